Soarelle drawn core input impedance at A, C0 in place, motional branch open

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
ibias 0 ib_cnv dc 10u
ven enable 0 {vdd}
ven_b enable_b 0 0
vvocm vocm 0 {vdd/2}

* VQ REPLICA
* The driver's 20 uA into thirteen res_high_po units sets vq, so vq follows the resistor corner
* as it does in the macro. An ideal buffer carries it to the core.
ivq VDD q0 dc 20u
xrq1 q0 q1 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq2 q1 q2 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq3 q2 q3 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq4 q3 q4 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq5 q4 q5 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq6 q5 q6 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq7 q6 q7 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq8 q7 q8 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq9 q8 q9 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq10 q9 q10 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq11 q10 q11 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq12 q11 q12 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xrq13 q12 q13 0 sky130_fd_pr__res_high_po w=1.41 l=5.5
xsq q13 enable 0 0 sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
evq vq 0 q0 0 1

* ARRAY DRIVE AND C0
* The driver's outputs are ideal copies of vq, which leaves only the conveyor in the figure.
edrive_n drive_n 0 q0 0 1
edrive DRIVE 0 q0 0 1
c0 DRIVE A 5p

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

xdut VDD 0 enable enable_b ib_cnv vq vocm drive_n A in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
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
