* soarelle_fold, a netlist written here in the shape Magic gives, for the finger folding
.subckt soarelle_fold VDD VSS a g b
X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=8 l=0.15
X1 b g a VSS sky130_fd_pr__nfet_01v8 ad=5 pd=7 as=6 ps=8 w=8 l=0.15
X2 a g b VSS sky130_fd_pr__nfet_01v8 ad=1.5k pd=20 as=0.5 ps=9 w=8 l=0.15
X3 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=4 l=0.15
X4 a g b VDD sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=2 ps=4 w=8 l=0.15
X5 a VSS sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
X6 a b VSS sky130_fd_pr__res_high_po_0p35 l=80
Cw0 a VSS 1.5e-15
Cw1 b g 2e-16
.ends soarelle_fold
