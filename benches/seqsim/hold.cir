* ERLA sequential check (SPEC S-6.4), hold test, written by erla/seqsim.py.
* The flip-flop, connected by port name; CLK stopped high, then low, for ${hold} s per window
* while D moves to the opposite of the stored value; edges are linear ramps of ${tedge} s
* (0-100 %); output ${out} loaded by ${cload} F. Per window: MIN and MAX of v(${out}) and their
* times. Max time step ${tmax} s. SI units.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
${sources}
Vt tnow 0 PWL(0 0 ${tstop} ${tstop_ns})
${xdut}
Cload ${out} 0 ${cload}
.tran ${tstep} ${tstop} 0 ${tmax}
.meas tran tlast MAX v(tnow)
${measures}
.end
