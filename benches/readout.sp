Soarelle readout of the full sensor model driven at its series resonance
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor c0={c0} rm={rm}
* series resonance of 12.7 mH and 20 fF
.param frequency=9.986269e6

.options klu

.control
save v(OUT_P) v(OUT_N) v.xsensor.vmeter#branch
tran 0.5n 12u 0 2n
let outp = v(OUT_P)
let outn = v(OUT_N)
let imotional = v.xsensor.vmeter#branch
set wr_singlescale
set wr_vecnames
wrdata readout.txt outp outn imotional
.endc
.end
