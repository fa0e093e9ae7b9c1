Soarelle feedthrough cancellation at code 30, motional branch open
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_open c0={c0}
.param code=30 ac_on=1

* The ratio of a linear response at one frequency, so AC at the operating point stands for the
* transient. At tt the two agreed within 0.3 dB (design notes, run time).
.control
save v(OUT_P) v(OUT_N)

* EXC_P ALONE
alterparam drive_n=0
reset
ac lin 1 10e6 10e6
let single = mag(v(OUT_P) - v(OUT_N))

* BOTH PHASES
alterparam drive_n=1
reset
ac lin 1 10e6 10e6
let both = mag(v(OUT_P) - v(OUT_N))
let pretrim_db = 20 * log10(ac1.single / both)
print pretrim_db
.endc
.end
