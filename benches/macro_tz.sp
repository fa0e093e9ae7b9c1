Soarelle macro extracted whole, transimpedance of a test current into SENSE, sensor removed
.include frame.sp

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
itest 0 SENSE dc 0 ac 1

.options klu

.control
save v(OUT_P) v(OUT_N)
ac lin 3 9e6 11e6
let tz = mag(v(OUT_P) - v(OUT_N))
meas ac tz_ohm find tz at=10e6
.endc
.end
