* ERLA waveform bench (pictures only): a cell's input driven by a linear ramp of the figure
* slew (20-80 %), each output loaded by the figure load; writes time, input and outputs.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vin ${pin} 0 PULSE(0 ${vdd} ${delay} ${tr} ${tr} ${width} ${period})
${xdut}
${loads}
.control
tran ${tstep} ${tstop}
wrdata ${out} ${signals}
.endc
.end
