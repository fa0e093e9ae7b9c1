Soarelle large-signal current into SENSE, 167 uA peak on 70 uA of DC, against a small one
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_open c0={c0}
itest 0 test_in dc 0 sin({idc} {ipeak} {frequency})
vtest test_in SENSE 0
.param amp_p=0 amp_n=0 idc=0 ipeak=10u

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(OUT_P) v(OUT_N) i(vtest)

* SMALL SIGNAL
tran 0.5n 3u 0 2n
let outp = v(OUT_P)
let outn = v(OUT_N)
let itest = i(vtest)
wrdata swing_small.txt outp outn itest

* LARGE SIGNAL
* Altered on the source, because a reset would load the netlist again
let test_tone = @itest[sin]
let test_frequency = test_tone[2]
alter @itest[sin] = [ 70u 167u $&test_frequency ]
tran 0.5n 3u 0 2n
let outp = v(OUT_P)
let outn = v(OUT_N)
let itest = i(vtest)
wrdata swing_large.txt outp outn itest
.endc
.end
