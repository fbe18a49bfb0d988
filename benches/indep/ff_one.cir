* ERLA independent check of the S-7 bench (erla/indep/ffbench_runs.py), one flip-flop: ${what}
* ${dut} (${dut_what}) on its own supply (Vdvdd, Vdvss); its clock and data pins each driven by an
* ideal PWL source (Vclk, Vd), tied pins on its own rails, each open output on its own net; Q
* loaded by ${q_load} F. ${corner_text}. The waveforms of ${vectors} go to ${wave} (SI units) and
* are measured in Python.
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
${options}
Vdvdd dvdd 0 ${vdd}
Vdvss dvss 0 0
Vclk ck 0 PWL(${clk_pwl})
Vd dd 0 PWL(${d_pwl})
${xdut}
Cq qq 0 ${q_load}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${tran}
wrdata ${wave} ${vectors}
quit
.endc
.end
