* ERLA independent bench (erla/indep.py): the DUT at rest, inputs held by ideal sources
* (${state}); one operating point; the currents of every source and the outputs' voltages are
* printed as name = value lines (SI units).
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vdut_vdd dvdd 0 ${vdd}
Vdut_vss dvss 0 0
${sources}
${xdut}
.control
set numdgt=10
op
${prints}
quit
.endc
.end
