* ERLA S-7 bench (erla/ffbench/leakage.py): ${dut} clocked into the static state ${state} by
* ideal sources and held there; the voltage of every node at tstop goes to ${wave} (the .nodeset
* of the state's operating point, benches/leak1.cir). ${corner_text}. SI units.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
${sources}
${xdut}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${tstep} ${tstop} ${tstart}
wrdata ${wave} all
quit
.endc
.end
