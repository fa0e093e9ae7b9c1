Soarelle bias tree alone, output currents into copies of the block diodes after wake-up

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias 0 IBIAS dc 10u

* ENABLE THROUGH 100 OHM
ven en_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_source EN 100

xdut VDD 0 EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia soarelle_bias

* DRIVER DIODE
vdrv ib_drv drv_in 0
xnb_drv drv_c drv_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbc_drv drv_in drv_in drv_c 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* CONVEYOR DIODE
vcnv ib_cnv cnv_in 0
xnb_cnv cnv_in cnv_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TIA DIODE
vtia ib_tia tia_in 0
xnref_tia tia_in tia_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Gear integration, because the trapezoidal rule rings from one time step to the next on the
* currents in the 0 V sources, by 0.4 uA either way of the mean.
.options method=gear

* The boost pulse ends about 0.15 us after EN and the lines settle within 0.8 us, so the mean is
* taken from 2.2 to 3.2 us.
.control
save i(vdrv) i(vcnv) i(vtia)
tran 2n 3.2u 0 10n
meas tran drv avg i(vdrv) from=2.2u to=3.2u
meas tran cnv avg i(vcnv) from=2.2u to=3.2u
meas tran tia avg i(vtia) from=2.2u to=3.2u
let ib_drv_ua = drv*1e6
let ib_cnv_ua = cnv*1e6
let ib_tia_ua = tia*1e6
let worst_err_pct = abs(ib_drv_ua/10 - 1)*100
if abs(ib_cnv_ua/10 - 1)*100 > worst_err_pct
  let worst_err_pct = abs(ib_cnv_ua/10 - 1)*100
end
if abs(ib_tia_ua/10 - 1)*100 > worst_err_pct
  let worst_err_pct = abs(ib_tia_ua/10 - 1)*100
end
print ib_drv_ua ib_cnv_ua ib_tia_ua worst_err_pct
.endc
.end
