.subckt soarelle_tia VDD VSS en en_b ib_tia vocm in_p in_n OUT_P OUT_N dp_o dp_i dn_o dn_i cmfb_o cmfb_i

* BIAS
XNREF ib_tia ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 10 uA reference diode
XNPB pbias ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPPB pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 1.24 V source-gate for the folding sources
XNPC pcasc ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPPC pcasc pcasc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ puts pcasc near 0.39 V, folding nodes near 1.28 V
XPNC ncasc pbias VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNNC ncasc ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ puts ncasc near 1.12 V, sinks at 0.34 V

* INPUT PAIR
XINP1 dp_o in_p tail VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.18 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77 $ 280 uA a device, gm 11 mS a side
XINP2 dp_o in_p tail VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.18 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XINN1 dn_o in_n tail VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.18 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XINN2 dn_o in_n tail VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.18 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XTAIL1 tail ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=15.95 as=15.95 pd=113.19 ps=113.19 $ 1.1 mA tail in three parts
XTAIL2 tail ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=15.95 as=15.95 pd=113.19 ps=113.19
XTAIL3 tail ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=15.95 as=15.95 pd=113.19 ps=113.19

* FOLDING SOURCES
XPTP1 dp_i pbias VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=10 ad=14.355 as=14.355 pd=102.19 ps=102.19 $ 560 uA a side with XPTP2
XPTP2 dp_i pbias VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=10 ad=14.355 as=14.355 pd=102.19 ps=102.19
XPTN1 dn_i pbias VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=10 ad=14.355 as=14.355 pd=102.19 ps=102.19
XPTN2 dn_i pbias VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=10 ad=14.355 as=14.355 pd=102.19 ps=102.19
XPCP dp_i cmfb_i VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ about 135 uA a side under CMFB control
XPCN dn_i cmfb_i VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* CASCODES AND SINKS
XPKP OUT_N pcasc dp_i VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ wide to push the folding pole past 1 GHz
XPKN OUT_P pcasc dn_i VDD sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
XNKN OUT_N ncasc sink_n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XNKP OUT_P ncasc sink_p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XNSN sink_n ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ 140 uA, long for low noise
XNSP sink_p ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03

* FEEDBACK NETWORK
* Rf is about 2.2 kohm rather than 1.94 kohm, because the loop gain of about 50 at 10 MHz and the
* conveyor's loss at A take a few percent off the transimpedance. Slow transistors with
* low-resistance passives at -40 C set the macro's low end at the crossings. The length sits between the TIA
* alone at ff_cold, which read 1712 ohm at 3.45 um against its own row's 1720, and the macro at
* ss_hot, which read 2339 ohm at 3.56 um against 2400.
XRFP in_p OUT_N VSS sky130_fd_pr__res_high_po w=0.69 l=3.51
XRFN in_n OUT_P VSS sky130_fd_pr__res_high_po w=0.69 l=3.51
XCFP in_p OUT_N sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.22 pF lead against the input capacitance
XCFN in_n OUT_P sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* COMMON-MODE FEEDBACK
XRSP OUT_P cm VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm sense
XRSN OUT_N cm VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCSP OUT_P cm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN OUT_N cm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCMR cmfb_o vocm cm_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMS cm_dummy cm cm_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMT cm_tail ib_tia VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 uA
* The amplifier has its own gain, because Rf to the held input common mode left a loop gain of 2
* with a diode load. XPCD runs at the current density of XPCP, so the two drains match and the
* output common mode carries no systematic offset.
XPCD cm_dummy cm_dummy VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XPCO cmfb_o cm_dummy VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCCX VDD cmfb_o VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 4.5 pF, crossover below the input common-mode loop

* POWER-DOWN CLAMPS
XNOFF1 ib_tia en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF2 ncasc en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF3 OUT_P en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF4 OUT_N en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF1 pbias en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF2 pcasc en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF3 cmfb_o en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF4 cm_dummy en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends soarelle_tia
