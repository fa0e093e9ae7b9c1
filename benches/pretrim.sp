Soarelle feedthrough cancellation at code 30, motional branch open
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_open c0={c0}
.param code=30 ac_on=1

.options klu

* The ratio of a linear response at one frequency, so AC at the operating point stands for the
* transient. EXC_N is switched by its AC magnitude, because a reset would load the netlist again.
.control
save v(OUT_P) v(OUT_N)
let exc_n = @vexc_n[acmag]

* EXC_P ALONE
alter @vexc_n[acmag] = 0
ac lin 1 10e6 10e6
let single = mag(v(OUT_P) - v(OUT_N))

* BOTH PHASES
alter @vexc_n[acmag] = $&exc_n
ac lin 1 10e6 10e6
let both = mag(v(OUT_P) - v(OUT_N))
let pretrim_db = 20 * log10(ac1.single / both)
print pretrim_db
.endc
.end
