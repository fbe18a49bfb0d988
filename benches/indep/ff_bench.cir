* ERLA independent check of the S-7 bench (erla/indep/ffbench_runs.py), the whole bench: ${what}
* An ideal clock source (Vsrc, linear edges) drives the clock buffer ${buffer} (${buf_what}), whose
* output ck drives the clock pins of ${n} DUTs ${dut} (${dut_what}); each DUT's data pin from its
* own ideal PWL source, its Q loaded by ${q_load} F, tied pins on the rails, open outputs on their
* own nets. One supply Vsup for everything. ${corner_text}. The waveforms of ${vectors} go to
* ${wave} (SI units) and are measured in Python.
.lib ${models_lib} ${models}
.include ${buf_netlist}
.include ${dut_netlist}
.temp ${temp}
Vsup sup 0 ${vdd}
Vrail0 rail0 0 0
Vsrc src 0 PWL(${src_pwl})
${xbuf}
${duts}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${tstep} ${tstop}
wrdata ${wave} ${vectors}
quit
.endc
.end
