* ERLA independent bench (erla/indep/common.py): one input edge alone, to tune its driver. The
* circuit of the bench that uses it (driver, Ctune = ${ctune} F, ${label} and its loads in the
* fixture below), measuring only the pin's 20-80 % slew (and, when asked, when the pin passed 1 %, 50 % and
* 99 % of its swing); the run stops once the edge has passed.
* ${stimulus}
.lib ${models_lib} ${models}
.include ${kit_spice}
.include ${dut_netlist}
.temp ${temp}
Vdut_vdd dvdd 0 ${vdd}
Vdut_vss dvss 0 0
Vdrv_vdd bvdd 0 ${vdd}
${driver}
Ctune drv 0 ${ctune}
Vsense drv pin_in 0
${fixture}
Vclock tclk 0 PWL(0 0 ${tstop} ${tstop_ns})
.tran ${tstep} ${tstop}
.meas tran tlast MAX v(tclk)
.meas tran in_slew TRIG v(pin_in) VAL=${in_from} ${in_dir}=1 TARG v(pin_in) VAL=${in_to} ${in_dir}=1
${marks}
.end
