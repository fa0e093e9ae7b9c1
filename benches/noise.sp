Soarelle input-referred current noise at 10 MHz
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

* The sensor's values are the bench's. It is removed for the first and last runs by altering C0
* and Rm, which needs no reset, so the netlist is loaded once.
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor c0={c0} rm=300 lm={lm} cm={cm}
itest 0 SENSE dc 0 ac 1

.control
set filetype=ascii
let c0_value = @c.xsensor.c0[capacitance]
let resonance = 1 / (2 * pi * sqrt(@l.xsensor.lm[inductance] * @c.xsensor.cm[capacitance]))
let below = resonance - 10e3
let above = resonance + 10e3

* SENSOR REMOVED
alter @c.xsensor.c0[capacitance] = 1e-18
alter @r.xsensor.rm[resistance] = 1e15
noise v(OUT_P,OUT_N) itest lin 3 9e6 11e6 1
let in_pa = noise1.inoise_spectrum[1]*1e12
print in_pa
setplot noise1
write noise_contributions.raw

* NOISELESS SENSOR IN PLACE
* Taken at the series resonance of Lm and Cm (9.986 MHz for 12.7 mH and 20 fF, the middle point),
* where the motional branch is Rm alone; at 10 MHz it is still 300 + j2190 ohm.
alter @c.xsensor.c0[capacitance] = $&c0_value
alter @r.xsensor.rm[resistance] = 300
noise v(OUT_P,OUT_N) itest lin 3 $&below $&above
let in_300_pa = noise3.inoise_spectrum[1]*1e12
print in_300_pa
alter @r.xsensor.rm[resistance] = 1k
noise v(OUT_P,OUT_N) itest lin 3 $&below $&above
let in_1k_pa = noise5.inoise_spectrum[1]*1e12
print in_1k_pa

* DENSITY CURVE, SENSOR REMOVED
alter @c.xsensor.c0[capacitance] = 1e-18
alter @r.xsensor.rm[resistance] = 1e15
* The decade sweep of .noise stops at its last whole step below the stop frequency, so it is
* taken past 30 MHz.
noise v(OUT_P,OUT_N) itest dec 20 1e6 32e6
setplot noise7
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
