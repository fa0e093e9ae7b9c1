.subckt soarelle_driver VDD VSS en en_b ib_drv EXC_P EXC_N DRIVE drive_n vq fp_o fp_i fn_o fn_i fq_o fq_i sv_o sv_i
+ sp_o sp_i sn_o sn_i ap_o an_o

* BIAS MIRROR
* The mirrors that set a designed current (the followers' sources and the class-AB bias) are
* cascoded by low-threshold devices with their gates on ib_drv, so each bottom drain stays at the
* diode's, 0.16 to 0.20 V, wherever the load puts the output. Uncascoded, pbd moved from 0.37 V at
* ss_cold to 0.93 V at ff_hot against the diode's 0.72 V, and the followers' current with it.
XNB nbc ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 10 uA unit
XNBC ib_drv ib_drv nbc VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ wide and low-threshold: its Vgs falls 0.16 V short of XNB's at ss_cold, above XNB's 0.1 V Vdsat
XNM0 nmc ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA in all
XNM1 nmc ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM2 nmc ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM3 nmc ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM4 nmc ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMC pbd ib_drv nmc VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ five XNBC at the same density; pbd keeps 0.2 V over nmc at ss_cold
* The diode drain sits 0.7 V above its gate, so its Vsd is near the followers' sources and
* their currents hold over corners. Its width sets the followers' idle current, 268 uA at tt.
XPB pbt pbd VDD VDD sky130_fd_pr__pfet_01v8 w=66.1 l=1 nf=8 ad=10.78 as=10.78 pd=77.02 ps=77.02
XRPB pbt pbd VSS sky130_fd_pr__res_high_po w=0.69 l=30

* GATE LINE FILTERS
* The mirror gain of 30 from ib_drv would put the reference noise on DRIVE and drive_n alike,
* where it does not cancel at SENSE, so each follower gets its own gate line filtered at about
* 2.5 MHz. Separate lines also keep the P load current off the N source.
XRFP pbd pbp VSS sky130_fd_pr__res_high_po w=0.35 l=25
XCFP pbp VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRFN pbd pbn VSS sky130_fd_pr__res_high_po w=0.35 l=25
XCFN pbn VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* The class-AB sources are wide and sit near weak inversion, for a large gm at a small idle current.
* The line carries 50 uA. At enable it charges both class-AB gates through their switches, and at
* rest it keeps each class-AB source at about 50 uA, enough for the gain at the 50 mV tone into
* 160 pF to hold within 1 % at ff_hot (at 40 uA it moved 1.18 %).
* Its mirror is cascoded like XNM's.
XNA0 nac ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA1 nac ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA2 nac ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA3 nac ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA4 nac ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAC pba ib_drv nac VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=10 ad=11.60 as=11.60 pd=85.80 ps=85.80 $ five XNBC
XPBA0 pba pba VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8 $ each class-AB source idles near 50 uA
XPBA1 pba pba VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XRFQ pbd pbq VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ same time constant with a smaller gate load
XCFQ pbq VDD sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* VQ REFERENCE
* 20 uA into thirteen units of the conveyor's A sink, so the A sink carries 260 uA at every corner.
* The series switch runs at the A switch's current density and matches its drop.
* This mirror has no cascode, since pr sits at 0.15 V at ss_cold. Its drain is above the diode's,
* so a unit would run about 10 % high, and the narrower units take that back.
XNR0 pr ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=3.64 l=1 ad=1.056 as=1.056 pd=7.86 ps=7.86 $ vq 0.396 V at tt
XNR1 pr ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=3.64 l=1 ad=1.056 as=1.056 pd=7.86 ps=7.86
XPRD pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRO vrr pr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRR0 vrr rr1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR1 rr1 rr2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR2 rr2 rr3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR3 rr3 rr4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR4 rr4 rr5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR5 rr5 rr6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR6 rr6 rr7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR7 rr7 rr8 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR8 rr8 rr9 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR9 rr9 rr10 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR10 rr10 rr11 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR11 rr11 rr12 VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XRR12 rr12 rrs VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
XNSR rrs en VSS VSS sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ one thirteenth of XNSA
* The reference noise would reach A and B unequally, so vq is filtered at about 400 kHz.
* The filter is bypassed while the precharge runs.
XRFV vrr vq VSS sky130_fd_pr__res_high_po w=0.35 l=110
XNBV vrr pre vq VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCV0 vq VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCV1 vq VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* PRECHARGE TIMER
* An RC from en, so the boost and the bias lines' settling do not move it. After a 1 us supply
* ramp with EN tied high it runs too, because the capacitor lags the ramp. After a 100 us ramp the
* lag is only 25 to 30 mV and it does not fire, which leaves the gates to settle through their own
* networks, far faster than the ramp. pre_b is low while it runs.
XRTM0 en tm1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XRTM1 tm1 tmr VSS sky130_fd_pr__res_high_po w=0.35 l=180
XCTM0 tmr VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCTM1 tmr VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XNTM tmr en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTI tl tmr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTI tl tmr VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPNA pre_b en VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPNB pre_b tl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNA pre_b en nna VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNB nna tl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPI pre pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPI pre pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The gate switches open over about 40 ns, so they leave little of the tone on the coupling
* capacitors. The class-AB gates are released first, on pre itself.
XRSN pre swn VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCSN swn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRSP pre_b swp VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCSP swp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* FAST BIAS
* pbf is pbd while the precharge runs and VDD afterwards.
XNFS pbd pre pbf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFU pbf pre VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE SERVO
* Holds the replica output sv_o at vq. The tail runs four times harder while the precharge runs,
* then drops back to keep the line quiet.
XPST0 st pbd VDD VDD sky130_fd_pr__pfet_01v8 w=5.12 l=1 ad=1.485 as=1.485 pd=10.82 ps=10.82 $ 4 uA
XPST1 st pbf VDD VDD sky130_fd_pr__pfet_01v8 w=15.36 l=1 ad=4.454 as=4.454 pd=31.3 ps=31.3 $ 12 uA more while precharging
XPIA sd vq st st sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XPIB so sv_i st st sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XNLD sd sd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, leaves the pair 0.2 V at ff_hot
XNLO so sd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCSO so VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ dominant pole of the servo
XCS1 so VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XPFL VSS so line line sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
XPFB line pbd VDD VDD sky130_fd_pr__pfet_01v8 w=76.8 l=1 nf=8 ad=12.53 as=12.53 pd=89.01 ps=89.01 $ 60 uA, charges the coupling capacitors at enable

* GATE BIAS AND COUPLING
* Corner near 750 kHz (tau 0.21 us) at typical, so a frozen tone error has decayed well before 2 us.
XRGP line gp VSS sky130_fd_pr__res_high_po w=0.69 l=43
XRGN line gn VSS sky130_fd_pr__res_high_po w=0.69 l=43
XNGP line swn pgp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, the line reaches 1.08 V at ss_cold
XPGP line swp pgp line sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPP pgp gp VSS sky130_fd_pr__res_high_po w=0.69 l=21 $ precharge through 10 kohm keeps most of the tone off the capacitor
XNGN line swn pgn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPGN line swp pgn line sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPN pgn gn VSS sky130_fd_pr__res_high_po w=0.69 l=21
XCCP0 gp EXC_P sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCP1 gp EXC_P sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCP2 gp EXC_P sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCP3 gp EXC_P sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCP4 gp EXC_P sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCN0 gn EXC_N sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCN1 gn EXC_N sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCN2 gn EXC_N sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCN3 gn EXC_N sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCCN4 gn EXC_N sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* POWER-DOWN CLAMPS
XPOFF0 pbd en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF1 pbp en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF2 pbn en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF3 pbq en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF4 pr en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF5 gap en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF6 gan en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF7 pba en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF0 ib_drv en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF1 sp_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF2 fp_o en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF3 fp_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF4 sn_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF5 fn_o en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF6 fn_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF7 xq en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF8 fq_o en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF9 fq_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF10 gp en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF11 gn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF12 line en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF13 so en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF14 sd en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF15 vrr en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF16 vq en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF17 sv_o en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P FOLLOWER
* The current source's drains leave on sp_o and the class-AB drains on ap_o. The parent joins
* sp_o to sp_i and ap_o to DRIVE, so a testbench can read each current through a 0 V source.
* Each follower runs on about 270 uA. The input device is a wide low-threshold device at about
* 0.35 uA/um with a gm of about 6 mS.
XPSPA sp_o pbp VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XPSPB sp_o pbp VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XPSPC sp_o pbp VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XPSPD sp_o pbp VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XNIPA sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIPB sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIPC sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIPD sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIPE sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIPF sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIPG sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIPH sp_i gp DRIVE VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XRZP sp_i zp VSS sky130_fd_pr__res_high_po w=2.85 l=3 $ zero near 150 MHz
XCP zp VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* The level shifter runs at 40 uA, since the class-AB coupling loads its output. The shunt is a
* low-threshold device, so the source keeps 0.2 V at ss_cold and 1.62 V.
XNLP0 VDD sp_i fp_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTP0 fp_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLP1 VDD sp_i fp_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTP1 fp_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLP2 VDD sp_i fp_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTP2 fp_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLP3 VDD sp_i fp_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTP3 fp_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSP DRIVE fp_i VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
* The class-AB source sits beside the loop, so the current it adds bypasses the input device.
* Its quasi-floating gate follows fp_i above about 400 kHz and rests on pba below.
XPAP0 ap_o gap VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XPAP1 ap_o gap VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XCAP0 fp_i gap sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCAP1 fp_i gap sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRAP pba gap VSS sky130_fd_pr__res_high_po w=0.35 l=80
XNPA pba pre pap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAPP pap gap VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm leaves little of the ripple on fp_i frozen at release

* N FOLLOWER
* Exact copy of the P follower, so the two gains match. sn_o joins sn_i and an_o joins drive_n.
XPSNA sn_o pbn VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XPSNB sn_o pbn VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XPSNC sn_o pbn VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XPSND sn_o pbn VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
XNINA sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNINB sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNINC sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNIND sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNINE sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNINF sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNING sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XNINH sn_i gn drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XRZN sn_i zn VSS sky130_fd_pr__res_high_po w=2.85 l=3
XCN zn VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XNLN0 VDD sn_i fn_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTN0 fn_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLN1 VDD sn_i fn_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTN1 fn_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLN2 VDD sn_i fn_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTN2 fn_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLN3 VDD sn_i fn_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTN3 fn_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSN drive_n fn_i VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
XPAN0 an_o gan VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XPAN1 an_o gan VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
XCAN0 fn_i gan sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCAN1 fn_i gan sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRAN pba gan VSS sky130_fd_pr__res_high_po w=0.35 l=80
XNPN pba pre pan VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAPN pan gan VSS sky130_fd_pr__res_high_po w=0.35 l=20

* REPLICA FOLLOWER
* One sixth of a follower with its gate on the line, its class-AB source included at rest.
XPSQ xq pbq VDD VDD sky130_fd_pr__pfet_01v8 w=58.67 l=1 nf=8 ad=9.571 as=9.571 pd=68.61 ps=68.61
XNIQA xq line sv_o VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
XNIQB xq line sv_o VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
XRZQ xq zq VSS sky130_fd_pr__res_high_po w=2.85 l=12 $ zero near 200 MHz
XCQ zq VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XNLQ0 VDD xq fq_o VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTQ0 fq_o ib_drv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSQ sv_o fq_i VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.67 l=0.5 ad=3.094 as=3.094 pd=21.92 ps=21.92
XPAQ sv_o pba VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

.ends soarelle_driver
