Soarelle readout of the full sensor model driven at its series resonance
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor c0={c0} rm={rm} lm={lm} cm={cm}
* series resonance of Lm and Cm
.param frequency={1/(2*3.141592653589793*sqrt(lm*cm))}

.options klu

.control
save v(OUT_P) v(OUT_N) v.xsensor.vmeter#branch
tran 0.5n 12u 0 2n
let outp = v(OUT_P)
let outn = v(OUT_N)
let imotional = v.xsensor.vmeter#branch
let tone = @vexc_p[sin]
let tone_frequency = 0 * time + tone[2]
set wr_singlescale
set wr_vecnames
wrdata readout.txt outp outn imotional tone_frequency
.endc
.end
