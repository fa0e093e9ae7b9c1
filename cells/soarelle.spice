* LOOPS BROUGHT OUT
* Each loop of the macro closes through a pair of ports here, so the stability bench can open it.
* The internal enable is named enable, because ngspice would take en for the EN pin. The driver's
* current ports are joined here too, since no loop runs through them.
.subckt soarelle_loops VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N
+ fp_o fp_i fn_o fn_i fq_o fq_i sv_o sv_i ra_o ra_i rb_o rb_i cm_o cm_i dp_o dp_i dn_o dn_i cmfb_o cmfb_i
xbias VDD VSS EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia soarelle_bias
xdriver VDD VSS enable enable_b ib_drv EXC_P EXC_N DRIVE drive_n vq fp_o fp_i fn_o fn_i fq_o fq_i sv_o sv_i
+ sp sp sn sn DRIVE drive_n soarelle_driver
xcore VDD VSS enable enable_b ib_cnv vq vocm drive_n SENSE in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ ra_o ra_i rb_o rb_i cm_o cm_i soarelle_core
xtia VDD VSS enable enable_b ib_tia vocm in_p in_n OUT_P OUT_N dp_o dp_i dn_o dn_i cmfb_o cmfb_i soarelle_tia
.ends soarelle_loops

* MACRO
.subckt soarelle VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N
xloops VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N
+ fp fp fn fn fq fq sv sv ra ra rb rb cm cm dp dp dn dn cmfb cmfb soarelle_loops
.ends soarelle
