* soarelle_core, extracted by Magic
.subckt soarelle_core VDD VSS en en_b ib_cnv vq vocm drive_n A in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ra_o ra_i rb_o rb_i cm_o cm_i
X12 A xarray_bot4 sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
Cw0 A VSS 4.0e-13
Cw1 b A 2.0e-13
Cw2 A drive_n 2.0e-13
Cw3 A xarray_bot4 5.0e-14
Cw4 in_p VSS 1.0e-13
Cw5 xarray_bot0 xarray_bot1 3.4e-14
Cw6 xarray_bot5 xarray_bot4 1.7e-13
Cw7 xarray_bot4 xarray_bot5 1.0e-15
Cw8 xarray_bot3 VSS 2.0e-14
Cw9 xarray_bot2 drive_n 1.0e-15
.ends
.subckt soarelle_tia VDD VSS en en_b ib_tia vocm in_p in_n OUT_P OUT_N dp_o dp_i dn_o dn_i cmfb_o cmfb_i
CW3 A VSS 1e-12
.ends soarelle_tia
