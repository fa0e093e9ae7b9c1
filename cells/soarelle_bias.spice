.subckt soarelle_bias VDD VSS EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia

* ENABLE BUFFERS
XNI1 enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPI1 enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNI2 enable enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPI2 enable enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* REFERENCE
* IBIAS keeps flowing into its diode in power-down. Only the mirror gate nr is switched off.
* Low-threshold cascodes hold the bottom drains of XNR and XNM at the same 0.16 to 0.20 V, so
* the copies hold while pg moves from 0.31 V at ss_cold to 0.86 V at ff_hot: ib_drv reads 9.89 to
* 10.02 uA over the corners, against 9.41 to 10.15 uncascoded.
XNR nrc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as the driver and conveyor diodes
XNRC IBIAS IBIAS nrc VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as the driver's XNBC
XNP IBIAS enable nr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM nmc nr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMC pg nr nmc VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPD pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* OUTPUT MIRRORS
XPOD ib_drv pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
XPOC ib_cnv pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPOT ib_tia pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WAKE-UP BOOST
* For about 0.15 us after enable each line gets another 30 uA from a switched mirror, which
* charges the block's own mirror gates quickly. The pulse ends when dly falls through the NAND.
* The boost copies are short, since their current need not match. With w 48 l 2 their gates held
* pg back on its 10 uA after a fast supply ramp, and start-up read 1.985 us at ss_cold.
XPDL dly enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDL dly enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow discharge sets the pulse length
XCDL dly VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XPK1 kick_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK2 kick_b dly VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK1 kick_b enable nk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK2 nk dly VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBD bk_drv pg VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ about 30 uA
XPSD ib_drv kick_b bk_drv VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBC bk_cnv pg VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XPSC ib_cnv kick_b bk_cnv VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBT bk_tia pg VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XPST ib_tia kick_b bk_tia VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VOCM DIVIDER
XPV vt enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long channel, a short one leaks 0.3 uA at ff 85 C
XRV1 vt vocm VSS sky130_fd_pr__res_high_po w=0.35 l=90 $ 10 uA in the divider
XRV2 vocm vb VSS sky130_fd_pr__res_high_po w=0.35 l=90
XNV vb enable VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCV1 vocm VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 pF with XCV2 filters the divider noise at 1.7 MHz
XCV2 vocm VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* POWER-DOWN CLAMPS
XNG nr enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU pg enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO vocm enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends soarelle_bias
