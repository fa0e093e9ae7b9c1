Soarelle TIA alone, transimpedance of a differential input current
.include ../cells/soarelle_tia.spice

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias 0 ib_tia dc 10u

* ENABLE THROUGH 100 OHM
* The DC values hold the active levels for the operating point; the edges serve a transient.
ven en_source 0 dc {vdd} pwl(0 0 1n {vdd})
ren en_source enable 100
ven_b en_b_source 0 dc 0 pwl(0 {vdd} 1n 0)
ren_b en_b_source enable_b 100

* VOCM FROM A DIVIDER'S IMPEDANCE
vocm_source vocm_mid 0 {vdd/2}
rvocm vocm_mid vocm 45k
cvocm vocm 0 2p

* AMPLIFIER, LOOPS CLOSED, 1 PF A SIDE
xdut VDD 0 enable enable_b ib_tia vocm in_p in_n OUT_P OUT_N dp dp dn dn cmfb cmfb soarelle_tia
cload_p OUT_P 0 1p
cload_n OUT_N 0 1p

* DIFFERENTIAL TEST CURRENT
* The conveyor hands the TIA +i/2 and -i/2, so 0.5 A in the floating source is 1 A of
* differential current. Its outputs are high impedance, so the source sees 1 Mohm across it.
itest in_n in_p dc 0 ac 0.5
rtest in_p in_n 1meg

.control
save v(OUT_P) v(OUT_N)
ac lin 3 9e6 11e6
let tz = mag(v(OUT_P) - v(OUT_N))
meas ac tz_ohm find tz at=10e6
.endc
.end
