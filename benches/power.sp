Soarelle active power with the tone running and the motional branch as 300 ohm
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_dc c0={c0}

.options klu

.control
save i(vdd) v(VDD)
tran 1n 3u 0 4n
let power = -i(vdd)*v(VDD)
meas tran average_power avg power from=2u to=3u
let p_mw = average_power*1e3
print p_mw
.endc
.end
