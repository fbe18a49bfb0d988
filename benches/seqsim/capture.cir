* ERLA sequential check (SPEC S-6.4), capture test, written by erla/seqsim.py.
* The flip-flop (extracted, or the hand schematic), connected by port name; CLK and D from PWL
* sources whose edges are linear ramps of ${tedge} s (0-100 %) starting at the stated times;
* clock period ${period} s; output ${out} loaded by ${cload} F; ${out} sampled just before every
* next rising CLK edge (.meas FIND ... AT). SI units.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
${sources}
Vt tnow 0 PWL(0 0 ${tstop} ${tstop_ns})
${xdut}
Cload ${out} 0 ${cload}
.tran ${tstep} ${tstop}
.meas tran tlast MAX v(tnow)
${measures}
.end
