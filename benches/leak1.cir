* ERLA static (leakage) bench: inputs held at ${state}; a one-point sweep of an unused source
* gives a DC operating point that .meas can read. Currents through each held source (SI).
.lib ${models_lib} ${models}
.include ${dut_netlist}
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vdum dum 0 0
${sources}
${xdut}
.dc Vdum 0 1 1
.meas dc ivdd FIND i(vvdd) AT=0
${meas}
.end
