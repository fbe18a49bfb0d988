* ERLA functional check after extraction (SPEC S-6.4), written by erla/funcsim.py.
* The extracted cell, connected by port name, driven by one PWL source per input that steps
* through the vectors (one every ${period} s, linear edges of ${tedge} s); each output loaded by
* ${cload} F; every output sampled at the middle of every interval (.meas FIND ... AT).
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
${sources}
Vt tnow 0 PWL(0 0 ${tstop} ${tstop_ns})
${xdut}
${loads}
.tran ${tstep} ${tstop}
.meas tran tlast MAX v(tnow)
${measures}
.end
