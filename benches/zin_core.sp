Soarelle drawn core input impedance at A, C0 in place, motional branch open

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
ibias 0 ib_cnv dc 10u
ven en 0 {vdd}
ven_b en_b 0 0
vvq vq 0 0.4
vvocm vocm 0 {vdd/2}

* ARRAY DRIVE AND C0
* The driver's outputs are ideal sources at VQ, which leaves only the conveyor in the figure.
vdrive_n drive_n 0 0.4
vdrive drive 0 0.4
c0 drive A 5p

* TRIM CODE 30
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 {vdd}
vtrim2 TRIM2 0 {vdd}
vtrim3 TRIM3 0 {vdd}
vtrim4 TRIM4 0 {vdd}
vtrim5 TRIM5 0 0

* TIA INPUTS
* 100 ohm to VOCM stands for the TIA's virtual ground and keeps the input common-mode loop closed.
rin_p in_p vocm 100
rin_n in_n vocm 100

xdut VDD 0 en en_b ib_cnv vq vocm drive_n A in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ ra ra rb rb cm cm soarelle_core
itest 0 A dc 0 ac 1

.control
save v(A)
ac dec 20 1e6 12e6
let zin = mag(v(A))
meas ac zin_sweep max zin
* The decade sweep stops short of 12 MHz, so the end point is run on its own.
ac lin 3 11.8e6 12e6
let zin_end = mag(v(A))
let zin_max_ohm = ac1.zin_sweep
if zin_end[2] > zin_max_ohm
  let zin_max_ohm = zin_end[2]
end
print zin_max_ohm
.endc
.end
