* REGULATED-CASCODE CURRENT CONVEYOR
.subckt soarelle_conveyor VDD VSS en en_b ib_cnv vq vocm A B in_p in_n ra_o ra_i rb_o rb_i cm_o cm_i

* BIAS
XNB ib_cnv ib_cnv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRIF ib_cnv ibf VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 80 ns filter for the mirror gates
XCIF VSS ibf VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNBP pb ibf VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA, a low mirror ratio keeps the tail quiet
XRB VDD sbp VSS sky130_fd_pr__res_high_po w=1.41 l=12 $ 0.12 V, leaves tail headroom at ss_cold with VQ 0.47 V
XPB pb pb sbp VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03
XRPF pb pbf VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ 320 ns, tail noise reaches A and B through unequal sink conductances
XCPF VDD pbf VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* FAST SETTLING AFTER ENABLE
* The pbf, pff and ldf filters are bypassed until dl crosses the inverter threshold. The tail
* and load currents set A's offset against vq, and the 300 ohm motional branch turns every
* millivolt of it into 3 uA, so the slow filters would otherwise hold up the wake-up.
XRDL1 en dl1 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRDL2 dl1 dl2 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRDL3 dl2 dl3 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRDL4 dl3 dl4 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRDL5 dl4 dl5 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRDL6 dl5 dl VSS sky130_fd_pr__res_high_po w=0.35 l=80
XCDL1 VSS dl VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XCDL2 VSS dl VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XCDL3 VSS dl VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPDL fast dl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDL fast dl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNST1 pb en pbs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNST2 pbs fast pbf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSF1 pf en pfs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSF2 pfs fast pff VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSL1 ld en lds VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSL2 lds fast ldf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN CLAMPS
XNOFF1 ib_cnv en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF2 ibf en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF3 rd en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF4 ld en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF5 ldf en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF6 oa en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF7 ob en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF8 ra_o en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF9 rb_o en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF10 dl en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rearms the bypass after a short power-down
XPOFF1 pb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF2 pbf en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF3 rc en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF4 cmy en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF5 cm_o en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT SINKS
XRSA A sa VSS sky130_fd_pr__res_high_po w=1.41 l=4.6 $ 300 uA at vq, room for 237 uA peak into A
XNSA sa en VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ wide, its channel noise adds to the sink's
XRSB B sb VSS sky130_fd_pr__res_high_po w=1.41 l=10.3 $ 155 uA, B source swings by i/2 around it
XNSB sb en VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* COMMON-GATE DEVICES
XCGA in_p ra_i A VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03
XCGB in_n rb_i B VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03

* REGULATION AMPLIFIERS
* The vq device and the tail are shared, so their noise moves A and B together. It cancels only
* where the two admittances match, because A's sink conducts about twice B's.
XRT1 VDD st1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT1 sp pbf st1 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77 $ 1.3 mA shared tail, the input pairs' noise goes as 1/gm
XRT2 VDD st2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT2 sp pbf st2 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT3 VDD st3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT3 sp pbf st3 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT4 VDD st4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT4 sp pbf st4 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT5 VDD st5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT5 sp pbf st5 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT6 VDD st6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT6 sp pbf st6 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT7 VDD st7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT7 sp pbf st7 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT8 VDD st8 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT8 sp pbf st8 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT9 VDD st9 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT9 sp pbf st9 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT10 VDD st10 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT10 sp pbf st10 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT11 VDD st11 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT11 sp pbf st11 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT12 VDD st12 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT12 sp pbf st12 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT13 VDD st13 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT13 sp pbf st13 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT14 VDD st14 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT14 sp pbf st14 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT15 VDD st15 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT15 sp pbf st15 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRT16 VDD st16 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPT16 sp pbf st16 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPR1 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPR2 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPR3 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPR4 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87 $ centres the offset of A against vq over corners
XPR5 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPR6 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPR7 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPR8 rd vq sp sp sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XPAA1 oa A sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAA2 oa A sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAA3 oa A sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAA4 oa A sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAA5 oa A sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAA6 oa A sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAB1 ob B sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAB2 ob B sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAB3 ob B sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAB4 ob B sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAB5 ob B sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPAB6 ob B sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNLA1 oa ldf la VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNLA2 oa ldf la VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNLA3 oa ldf la VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNLA4 oa ldf la VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRLDA la VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.5 $ 0.18 V of degeneration leaves XNLA 0.13 V of Vds at ss_cold
XRLDA2 la VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.5
XNLB1 ob ldf lb VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNLB2 ob ldf lb VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNLB3 ob ldf lb VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNLB4 ob ldf lb VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRLDB lb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.5
XRLDB2 lb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.5
XRLA oa na VSS sky130_fd_pr__res_high_po w=1.41 l=1.5 $ lead zero, a longer one costs phase at ss_cold
XRLB ob nb VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
XCNA VDD na VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=10 ad=5.22 as=5.22 pd=36.58 ps=36.58
XCNB VDD nb VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=10 ad=5.22 as=5.22 pd=36.58 ps=36.58
XCNA2 VDD na VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCNB2 VDD nb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LOAD REPLICA
XNRD1 rd rd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNRD2 rd rd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNRD3 rd rd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNRD4 rd rd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XNRC rc rd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03
XPRC rc rc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRD ld rc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNLD ld ld ldd VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03
XRLDD ldd VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.1 $ its ratio to XRLDA sets A's offset against vq, centred between ss_cold and ff_hot
XRLF ld ldf VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ 160 ns filter on the load bias
XCLF VSS ldf VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* GATE FOLLOWERS
XPFA VSS oa fa fa sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87
XPFB VSS ob fb fb sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87
XRLSA ra_o fa VSS sky130_fd_pr__res_high_po w=1.41 l=2.5 $ extra shift keeps XPAA saturated at ff_hot
XRLSB rb_o fb VSS sky130_fd_pr__res_high_po w=1.41 l=2.5
XRSFA VDD sfa VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPSA ra_o pbf sfa VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRSFB VDD sfb VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPSB rb_o pbf sfb VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRSFA2 VDD sfa2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPSA2 ra_o pbf sfa2 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XRSFB2 VDD sfb2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.4
XPSB2 rb_o pbf sfb2 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77

* OUTPUT SOURCES
* The fixed source mirrors IBIAS, because a resistor to VDD moved the output offset by 70 mV over supply.
XNBF pf ibf VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRBF VDD sbf VSS sky130_fd_pr__res_high_po w=1.41 l=100 $ 0.45 V drop, as large as ss_cold allows
XPBF pf pf sbf VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XRPFF pf pff VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ 0.8 us filter, the fixed source noise goes straight to in_p
XCPFF VDD pff VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XCPFF2 VDD pff VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XCPFF3 VDD pff VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPFS vf en_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ keeps the lvt source off in power-down
XRFA vf fs VSS sky130_fd_pr__res_high_po w=1.41 l=14
XPFX1 in_p pff fs VDD sky130_fd_pr__pfet_01v8_lvt w=57 l=1 nf=6 ad=9.6425 as=9.6425 pd=68.53 ps=68.53
XPFX2 in_p pff fs VDD sky130_fd_pr__pfet_01v8_lvt w=57 l=1 nf=6 ad=9.6425 as=9.6425 pd=68.53 ps=68.53
XPOFF6 pf en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFF7 pff en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSWA ea en_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ keeps the lvt source off in power-down
XPSWB eb en_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XRDA ea da VSS sky130_fd_pr__res_high_po w=1.41 l=11.6
XRDB eb db VSS sky130_fd_pr__res_high_po w=1.41 l=11.6
XPDA1 in_p cm_i da VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPDA2 in_p cm_i da VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPDB1 in_n cm_i db VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77
XPDB2 in_n cm_i db VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.08 as=15.08 pd=107.77 ps=107.77

* INPUT COMMON-MODE AMPLIFIER
XNT1 ct1 ibf VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA, sets the loop's crossover at ss_hot
XNT2 ct2 ibf VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNC1 cmy in_p ct1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XNC2 cm_o vocm ct1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XNC3 cmy in_n ct2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XNC4 cm_o vocm ct2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XPCY cmy cmy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCZ cm_o cmy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCCM VDD ccm VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.8 pF, dominant pole of the input common-mode loop
XRCM cm_o ccm VSS sky130_fd_pr__res_high_po w=1.41 l=60 $ lead zero

.ends soarelle_conveyor
