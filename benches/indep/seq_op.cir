* ERLA independent bench (erla/indep/seq.py), flip-flop at rest in state ${state}: one operating
* point. Inputs and tied pins held by ideal sources; the stored state forced by .nodeset on every
* node of the cell, each at the voltage a settled transient left it at in that state (clocked
* into it, then held: seq_settle). The currents of every source and the output voltage are
* printed as name = value lines (SI units).
* ${dut_what}
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vdut_vdd dvdd 0 ${vdd}
Vdut_vss dvss 0 0
${sources}
${xdut}
${nodeset}
.control
set numdgt=10
op
${prints}
quit
.endc
.end
