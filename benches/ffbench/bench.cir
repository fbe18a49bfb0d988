* ERLA S-7 flip-flop bench (erla/ffbench): ${what}
* One clock buffer ${buffer} (Magic-extracted) driven by an ideal clock source drives the clock
* pins of ${n} DUTs ${dut} (Magic-extracted, style ${style}); each DUT's data pin from an ideal
* source, each output loaded by ${q_load} F. One VDD source feeds the buffer and every DUT.
* ${corner_text}. SI units; the waveforms of ${vectors} go to ${wave}.
.lib ${models_lib} ${models}
.include ${buf_netlist}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vck ck_src 0 PWL(${clock_pwl})
${xbuf}
${duts}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${tstep} ${tstop}
${measures}
wrdata ${wave} ${vectors}
quit
.endc
.end
