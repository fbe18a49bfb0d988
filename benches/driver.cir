* ERLA driver-shape bench: the kit's buf_1 (schematic netlist) driven by an ideal linear ramp,
* loaded by a capacitor; its output edges are written to ${wave} for the input waveform shaper.
.lib ${models_lib} ${models}
.include ${buf_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vin a 0 PWL(0 0 ${t1} 0 ${t2} ${vdd} ${t3} ${vdd} ${t4} 0)
Vt tnow 0 PWL(0 0 ${tstop} ${tstop_ns})
${xbuf}
Cl x 0 ${cload}
.control
tran ${tstep} ${tstop}
meas tran tlast MAX v(tnow)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ${wave} v(x)
quit
.endc
.end
