* ERLA flip-flop waveform bench (pictures only): the extracted flip-flop, CLK and D from PWL
* sources (linear ramps of ${tedge} s 0-100 %, erla.seqsim's capture stimulus), Q loaded by
* ${cload} F; writes time, CLK, D, Q and the labelled internal nodes. SI units.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
${sources}
${xdut}
Cload ${out} 0 ${cload}
.control
tran ${tstep} ${tstop}
wrdata ${wave} ${signals}
.endc
.end
