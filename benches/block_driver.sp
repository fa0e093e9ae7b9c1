Soarelle driver alone: P over N follower gain at 10 MHz under equal sensor loads

* SUPPLY, BIAS AND ENABLE
* The AC analysis takes its operating point from the sources' values at time zero, so enable
* stands at its active level there, where the precharge timer has run out.
vdd VDD 0 {vdd}
idrv 0 ib_drv dc 10u
ven en_source 0 pwl(0 {vdd} 1u {vdd})
ren en_source enable 100
ven_b en_b_source 0 pwl(0 0 1u 0)
ren_b en_b_source enable_b 100

* EXCITATION FROM 50 OHM, IN ANTIPHASE
vexc_p exc_p_source 0 dc {vdd/2} ac 1
rexc_p exc_p_source EXC_P 50
vexc_n exc_n_source 0 dc {vdd/2} ac 1 180
rexc_n exc_n_source EXC_N 50

* DRIVER WITH EVERY PORT PAIR JOINED
xdriver VDD 0 enable enable_b ib_drv EXC_P EXC_N DRIVE drive_n vq fp fp fn fn fq fq sv sv
+ sp sp sn sn DRIVE drive_n soarelle_driver

* EQUAL LOADS
* The sensor's C0 and its motional branch at resonance on each output, returned to a buffered
* copy of vq, so the loads draw no current from vq itself. A 1 uF block stands for the motional
* capacitance, which keeps DC out of the 300 ohm.
ehold hold 0 vq 0 1
c0_p DRIVE hold 5p
rm_p DRIVE block_p 300
cblock_p block_p hold 1u
c0_n drive_n hold 5p
rm_n drive_n block_n 300
cblock_n block_n hold 1u

.control
save v(DRIVE) v(drive_n) v(EXC_P) v(EXC_N)
ac lin 1 10e6 10e6
let gain_p = v(DRIVE) / v(EXC_P)
let gain_n = v(drive_n) / v(EXC_N)
let ratio = gain_p / gain_n
let gain_err_pct = 100 * abs(mag(ratio) - 1)
let phase_err_deg = abs(ph(ratio)) * 57.29578
print gain_err_pct phase_err_deg
.endc
.end
