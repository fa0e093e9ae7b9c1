Soarelle input-referred current noise at 10 MHz
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

* A sensor of 1 aF and 1 Pohm stands for no sensor, so one netlist serves all three runs.
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor c0={sensor_c0} rm={sensor_rm}
itest 0 SENSE dc 0 ac 1
.param sensor_c0=1e-18 sensor_rm=1e15

.control
set filetype=ascii
noise v(OUT_P,OUT_N) itest lin 3 9e6 11e6 1
let in_pa = noise1.inoise_spectrum[1]*1e12
print in_pa
setplot noise1
write noise_contributions.raw

* NOISELESS SENSOR IN PLACE
* Taken at the series resonance of 12.7 mH and 20 fF (9.986 MHz, the middle point), where the
* motional branch is Rm alone; at 10 MHz it is still 300 + j2190 ohm.
alterparam sensor_c0=5p
alterparam sensor_rm=300
reset
noise v(OUT_P,OUT_N) itest lin 3 9.976269e6 9.996269e6
let in_300_pa = noise3.inoise_spectrum[1]*1e12
print in_300_pa
alterparam sensor_rm=1k
reset
noise v(OUT_P,OUT_N) itest lin 3 9.976269e6 9.996269e6
let in_1k_pa = noise5.inoise_spectrum[1]*1e12
print in_1k_pa

* DENSITY CURVE, SENSOR REMOVED
alterparam sensor_c0=1e-18
alterparam sensor_rm=1e15
reset
* The decade sweep of .noise stops at its last whole step below the stop frequency, so it is
* taken past 30 MHz.
noise v(OUT_P,OUT_N) itest dec 20 1e6 32e6
setplot noise7
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
