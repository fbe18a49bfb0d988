* ERLA flip-flop bench (erla.char.seq): the flip-flop ${cell} with its clock ${clk} and data ${data}
* driven by driver-shaped PWL edges (the kit's buf_1 output stretched to each edge's 20-80 % slew),
* tied inputs on the rails, output ${out} loaded by ${cload} F. What the run is for and what it
* measures is written by erla/char/seq.py into the measures below (SI units).
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
V${clk} ${clk} 0 PWL(${clk_pwl})
V${data} ${data} 0 PWL(${data_pwl})
Vt tnow 0 PWL(0 0 ${tstop} ${tstop_ns})
${xdut}
Cl ${out} 0 ${cload}
.tran ${tstep} ${tstop}
.meas tran tlast MAX v(tnow)
${measures}
.end
