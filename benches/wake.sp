Soarelle wake-up from enable with the tone running and the motional branch as 300 ohm
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_dc c0={c0}
.param en_start=0 en_end=1 t_en=1u

.options klu

.control
save v(VDD) v(EN) v(OUT_P) v(OUT_N) v.xsensor.vmeter#branch v(xdut.xloops.in_p) v(xdut.xloops.in_n)
tran 0.5n 7.2u 0 2n
let en = v(EN)
let vdd = v(VDD)
let outp = v(OUT_P)
let outn = v(OUT_N)
let irm = v.xsensor.vmeter#branch
let inp = v(xdut.xloops.in_p)
let inn = v(xdut.xloops.in_n)
set wr_singlescale
set wr_vecnames
wrdata wake.txt en outp outn irm inp inn vdd
.endc
.end
