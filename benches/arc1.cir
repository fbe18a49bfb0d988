* ERLA single-input combinational arc bench: input ${pin} rises (edge 1) then falls (edge 2),
* driver-shaped PWL (buf_1 output stretched to the slew); output ${out} loaded by ${cload} F.
* Measures (SI): delays d1/d2 (50 %), transitions s1/s2 (20-80 %), over each window the charge of
* both supplies (q1/q2: INTEG of i(vvdd), negative when VDD delivers; qs1/qs2: INTEG of i(vvss),
* positive when charge returns to VSS), output voltage at each window's ends, input charge up to
* the input's 50 % point.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vin ${pin} 0 PWL(${pwl})
Vt tnow 0 PWL(0 0 ${tstop} ${tstop_ns})
${xdut}
Cl ${out} 0 ${cload}
.tran ${tstep} ${tstop}
.meas tran tlast MAX v(tnow)
.meas tran d1 TRIG v(${pin}) VAL=${vmid} RISE=1 TARG v(${out}) VAL=${vmid} ${e1}=1
.meas tran s1 TRIG v(${out}) VAL=${v1a} ${e1}=1 TARG v(${out}) VAL=${v1b} ${e1}=1
.meas tran d2 TRIG v(${pin}) VAL=${vmid} FALL=1 TARG v(${out}) VAL=${vmid} ${e2}=1
.meas tran s2 TRIG v(${out}) VAL=${v2a} ${e2}=1 TARG v(${out}) VAL=${v2b} ${e2}=1
.meas tran q1 INTEG i(vvdd) FROM=${w1a} TO=${w1b}
.meas tran q2 INTEG i(vvdd) FROM=${w2a} TO=${w2b}
.meas tran qs1 INTEG i(vvss) FROM=${w1a} TO=${w1b}
.meas tran qs2 INTEG i(vvss) FROM=${w2a} TO=${w2b}
.meas tran y1a FIND v(${out}) AT=${w1a}
.meas tran y1b FIND v(${out}) AT=${w1b}
.meas tran y2a FIND v(${out}) AT=${w2a}
.meas tran y2b FIND v(${out}) AT=${w2b}
.meas tran qin1 INTEG i(vin) FROM=${w1a} TO=${h1}
.meas tran qin2 INTEG i(vin) FROM=${w2a} TO=${h2}
.end
