* ERLA independent bench (erla/indep/seq.py), flip-flop clocked through its static states, each
* held for a while, with ideal linear-ramp inputs; the voltage of every node at the end of each
* hold is written to ${wave} (the .nodeset of seq_op.cir). ${dut_what}. SI units.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vdut_vdd dvdd 0 ${vdd}
Vdut_vss dvss 0 0
${sources}
${xdut}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${tstep} ${tstop}
wrdata ${wave} ${vectors}
quit
.endc
.end
