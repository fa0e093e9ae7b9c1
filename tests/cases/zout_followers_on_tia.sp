Soarelle driver output impedance over 10 to 13 MHz with the sensor on DRIVE and the array on drive_n
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice

* TOP LEVEL WITH THE OUTPUTS BROKEN OUT
* A 0 V source between each follower and its load reads the current into the follower alone,
* while the load stays in place for the follower's loop.
xbias VDD 0 EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia soarelle_bias
xdriver VDD 0 enable enable_b ib_drv EXC_P EXC_N out_p out_n vq fp fp fn fn fq fq sv sv
+ sp sp sn sn out_p out_n soarelle_driver
xcore VDD 0 enable enable_b ib_cnv vq vocm drive_n SENSE in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ ra ra rb rb cm cm soarelle_core
xtia VDD 0 enable enable_b ib_tia vocm in_p in_n OUT_P OUT_N dp dp dn dn cmfb cmfb soarelle_tia
xsensor DRIVE SENSE sensor c0={c0} rm={rm} lm={lm} cm={cm}
vout_p out_p DRIVE 0
vout_n out_n drive_n 0
itest_p 0 DRIVE dc 0 ac 0
itest_n 0 drive_n dc 0 ac 0
.param c0=3.75p code=0

.options klu

