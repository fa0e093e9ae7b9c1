Soarelle conveyor input impedance at SENSE, C0 in place, motional branch open
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE sensor_open c0={c0}
itest 0 SENSE dc 0 ac 1

.options klu

.control
save v(SENSE)
ac dec 20 1e6 12e6
let zin = mag(v(SENSE))
meas ac zin_sweep max zin
set wr_singlescale
set wr_vecnames
wrdata zin.txt zin
* The figure adds an explicit 12 MHz point, run on its own.
ac lin 3 11.8e6 12e6
let zin_end = mag(v(SENSE))
let zin_max_ohm = ac1.zin_sweep
if zin_end[2] > zin_max_ohm
  let zin_max_ohm = zin_end[2]
end
print zin_max_ohm
.endc
.end
