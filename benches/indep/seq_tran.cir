* ERLA independent bench (erla/indep/seq.py), flip-flop transient: ${what}
* ${dut_what}
* Every switching input is driven like a cell: a linear ramp into a kit driver (own supply
* Vdrv_vdd) whose output carries a tuned capacitor per edge direction (Cr_<pin> on the rising
* edges, Cf_<pin> on the falling ones; switched over by indep_sw midway between two edges' 50 %
* crossings, the one not in use parked at the rail the pin will leave), then a 0 V sense source
* into the pin. Held inputs and tied
* pins are ideal. The DUT has its own supplies (Vdut_vdd, Vdut_vss); its output loaded by
* Cload = ${cload} F. The waveforms are written to ${wave} and measured in Python. SI units.
.lib ${models_lib} ${models}
.include ${kit_spice}
.include ${dut_netlist}
.temp ${temp}
.model indep_sw sw vt=0.5 vh=0.2 ron=1 roff=1e12
Vdut_vdd dvdd 0 ${vdd}
Vdut_vss dvss 0 0
Vdrv_vdd bvdd 0 ${vdd}
Vpark bpark 0 ${vdd}
${inputs}
${xdut}
Cload p_out 0 ${cload}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${tstep} ${tstop}
wrdata ${wave} ${vectors}
quit
.endc
.end
