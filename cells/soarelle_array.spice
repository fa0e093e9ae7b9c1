* TRIM DECODE AND SWITCHED ARRAY
.subckt soarelle_array VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 drive_n A B

* SWITCH DRIVERS
XNI0 trim_b0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, long channel for leakage at ff 85 C
XPI0 trim_b0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS0 sel0 trim_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS0 sel0 trim_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1 trim_b1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI1 trim_b1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1 sel1 trim_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1 sel1 trim_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2 trim_b2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2 trim_b2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 sel2 trim_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2 sel2 trim_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI3 trim_b3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI3 trim_b3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS3 sel3 trim_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS3 sel3 trim_b3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI4 trim_b4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI4 trim_b4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS4 sel4 trim_b4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS4 sel4 trim_b4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI5 trim_b5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI5 trim_b5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS5 sel5 trim_b5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS5 sel5 trim_b5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT SWITCHES
XND0 bot0 sel0 drive_n VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2^k x 0.75 um, RC under 0.2 ns at ss_cold
XNG0 bot0 trim_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
XND1 bot1 sel1 drive_n VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNG1 bot1 trim_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XND2 bot2 sel2 drive_n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNG2 bot2 trim_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XND3 bot3 sel3 drive_n VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNG3 bot3 trim_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XND4 bot4 sel4 drive_n VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
XNG4 bot4 trim_b4 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
XND5 bot5 sel5 drive_n VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45
XNG5 bot5 trim_b5 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45

* FIXED PART
XCF_0 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 $ 72 units, 3.54 pF at code 0 with the extracted wiring and fringe
XCF_1 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_2 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_3 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_4 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_5 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_6 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_7 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_8 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_9 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_10 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_11 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_12 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_13 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_14 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_15 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_16 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_17 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_18 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_19 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_20 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_21 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_22 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_23 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_24 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_25 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_26 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_27 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_28 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_29 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_30 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_31 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_32 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_33 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_34 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_35 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_36 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_37 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_38 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_39 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_40 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_41 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_42 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_43 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_44 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_45 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_46 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_47 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_48 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_49 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_50 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_51 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_52 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_53 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_54 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_55 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_56 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_57 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_58 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_59 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_60 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_61 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_62 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_63 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_64 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_65 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_66 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_67 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_68 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_69 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_70 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCF_71 A drive_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

* BIT 0
XCB0_0 A bot0 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

* BIT 1
XCB1_0 A bot1 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB1_1 A bot1 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

* BIT 2
XCB2_0 A bot2 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB2_1 A bot2 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB2_2 A bot2 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB2_3 A bot2 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

* BIT 3
XCB3_0 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB3_1 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB3_2 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB3_3 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB3_4 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB3_5 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB3_6 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB3_7 A bot3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

* BIT 4
XCB4_0 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_1 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_2 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_3 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_4 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_5 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_6 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_7 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_8 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_9 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_10 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_11 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_12 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_13 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_14 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB4_15 A bot4 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

* BIT 5
XCB5_0 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_1 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_2 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_3 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_4 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_5 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_6 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_7 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_8 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_9 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_10 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_11 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_12 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_13 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_14 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_15 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_16 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_17 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_18 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_19 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_20 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_21 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_22 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_23 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_24 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_25 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_26 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_27 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_28 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_29 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_30 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCB5_31 A bot5 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

* DUMMY ON B
XCDA_0 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 $ copy of the 135 array units
XCDA_1 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_2 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_3 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_4 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_5 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_6 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_7 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_8 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_9 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_10 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_11 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_12 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_13 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_14 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_15 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_16 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_17 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_18 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_19 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_20 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_21 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_22 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_23 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_24 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_25 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_26 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_27 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_28 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_29 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_30 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_31 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_32 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_33 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_34 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_35 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_36 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_37 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_38 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_39 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_40 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_41 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_42 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_43 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_44 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_45 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_46 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_47 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_48 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_49 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_50 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_51 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_52 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_53 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_54 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_55 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_56 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_57 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_58 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_59 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_60 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_61 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_62 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_63 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_64 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_65 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_66 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_67 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_68 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_69 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_70 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_71 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_72 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_73 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_74 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_75 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_76 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_77 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_78 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_79 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_80 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_81 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_82 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_83 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_84 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_85 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_86 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_87 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_88 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_89 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_90 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_91 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_92 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_93 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_94 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_95 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_96 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_97 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_98 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_99 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_100 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_101 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_102 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_103 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_104 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_105 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_106 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_107 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_108 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_109 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_110 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_111 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_112 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_113 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_114 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_115 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_116 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_117 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_118 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_119 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_120 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_121 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_122 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_123 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_124 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_125 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_126 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_127 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_128 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_129 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_130 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_131 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_132 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_133 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDA_134 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_0 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 $ 109 units for nominal C0 of 5 pF
XCDS_1 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_2 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_3 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_4 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_5 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_6 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_7 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_8 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_9 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_10 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_11 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_12 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_13 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_14 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_15 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_16 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_17 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_18 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_19 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_20 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_21 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_22 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_23 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_24 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_25 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_26 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_27 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_28 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_29 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_30 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_31 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_32 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_33 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_34 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_35 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_36 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_37 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_38 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_39 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_40 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_41 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_42 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_43 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_44 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_45 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_46 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_47 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_48 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_49 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_50 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_51 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_52 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_53 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_54 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_55 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_56 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_57 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_58 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_59 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_60 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_61 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_62 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_63 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_64 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_65 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_66 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_67 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_68 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_69 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_70 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_71 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_72 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_73 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_74 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_75 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_76 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_77 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_78 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_79 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_80 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_81 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_82 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_83 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_84 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_85 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_86 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_87 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_88 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_89 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_90 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_91 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_92 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_93 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_94 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_95 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_96 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_97 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_98 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_99 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_100 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_101 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_102 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_103 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_104 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_105 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_106 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_107 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCDS_108 B VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

.ends soarelle_array
