Soarelle start-up from a supply ramp with EN tied high and no tone
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_dc c0={c0}
* EN follows the supply, since its source steps only at t_en, after the run.
.param supply_start=0 ramp=1u t_en=1 amp_p=0 amp_n=0

* Trapezoidal steps of 20 ns ring point to point in the supply current, so gear is used. The run
* ends 22 us after the ramp, since the figure looks 20 us past its end. A slow ramp takes steps of
* a two-thousandth of its length, which its figure does not resolve.
.option method=gear
.options klu
.tran 5n {ramp+22u} 0 {max(20n, ramp/2000)}

.control
save v(VDD) v(OUT_P) v(OUT_N) i(vdd)
run
let vdd = v(VDD)
let outp = v(OUT_P)
let outn = v(OUT_N)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd outp outn idd
.endc
.end
