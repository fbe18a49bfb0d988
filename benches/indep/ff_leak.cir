* ERLA independent check of the S-7 bench (erla/indep/ffbench_runs.py), leakage of ${dut} in state
* ${state}: clocked into it by ideal PWL sources (Vclk, Vd), then held until ${tstop} s (a long
* transient, gear integration, no .op); the supply and source currents at the end are printed by
* .meas (SI units). ${dut_what}. ${corner_text}.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
.options method=gear
Vdvdd dvdd 0 ${vdd}
Vdvss dvss 0 0
Vclk ck 0 PWL(${clk_pwl})
Vd dd 0 PWL(${d_pwl})
Vt tnow 0 PWL(0 0 ${tstop} ${tstop_ns})
${xdut}
Cq qq 0 ${q_load}
.tran ${tstep} ${tstop} 0 ${tmax}
.meas tran tlast MAX v(tnow)
${measures}
.end
