* ERLA independent bench (erla/indep.py): the input edge alone, to tune the driver. Same circuit
* as edge.cir (driver, Ctune = ${ctune} F, DUT and its load), measuring only the 20-80 % slew at
* pin ${inp}; the run stops once the edge has passed.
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
${xdut}
Cload pin_out 0 ${cload}
Vclock tclk 0 PWL(0 0 ${tstop} ${tstop_ns})
.tran ${tstep} ${tstop}
.meas tran tlast MAX v(tclk)
.meas tran in_slew TRIG v(pin_in) VAL=${in_from} ${in_dir}=1 TARG v(pin_in) VAL=${in_to} ${in_dir}=1
.end
