* ERLA independent bench (erla/indep.py), written apart from the characterizer's decks.
* One edge of the DUT input ${inp}: ${stimulus}
* The input edge reaches pin ${inp} through Vsense (0 V), which measures the charge into the pin.
* The DUT has its own supplies (Vdut_vdd, Vdut_vss); the driver has its own (Vdrv_vdd).
* Output ${out} loaded by Cload = ${cload} F. Everything in SI units.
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
* charge into the pin, integrated on node qin (1 pF: volts = pC; Rqin gives it a DC path, time
* constant 1 ms; the operating point puts gate leakage x Rqin on it, so the charge is read as the
* difference from the quiet start)
Bqin 0 qin I=i(Vsense)
Cqin qin 0 1p
Rqin qin 0 1e9
Vclock tclk 0 PWL(0 0 ${tstop} ${tstop_ns})
.tran ${tstep} ${tstop}
.meas tran tlast MAX v(tclk)
.meas tran in_slew TRIG v(pin_in) VAL=${in_from} ${in_dir}=1 TARG v(pin_in) VAL=${in_to} ${in_dir}=1
.meas tran delay TRIG v(pin_in) VAL=${vhalf} ${in_dir}=1 TARG v(pin_out) VAL=${vhalf} ${out_dir}=1
.meas tran out_slew TRIG v(pin_out) VAL=${out_from} ${out_dir}=1 TARG v(pin_out) VAL=${out_to} ${out_dir}=1
.meas tran q_pin_end FIND v(qin) WHEN v(pin_in)=${vhalf} ${in_dir}=1
.meas tran q_pin_start FIND v(qin) AT=${tquiet}
.meas tran q_dd INTEG i(Vdut_vdd) FROM=0 TO=${tend}
.meas tran q_ss INTEG i(Vdut_vss) FROM=0 TO=${tend}
.meas tran y_start FIND v(pin_out) AT=${tquiet}
.meas tran y_end FIND v(pin_out) AT=${tend}
.end
