Soarelle power-down supply current after EN falls from active, tone running
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_dc c0={c0}
.param en_start=1 en_end=0 t_en=2u

* The window opens 3 us after EN falls, five times the slowest power-down time constant of 0.6 us,
* so charge left on coupled gates is not missed.
.options klu

.control
save i(vdd)
tran 1n 6u 0 4n
meas tran supply avg i(vdd) from=5u to=6u
let ipd_ua = -supply*1e6
print ipd_ua
.endc
.end
