Soarelle follower peak source current and large-signal gain into equal bench capacitors
.include frame.sp
.include ../cells/soarelle_core.spice

* TOP LEVEL WITH THE FOLLOWERS BROKEN OUT
* Each follower drives its own bench capacitor through a 0 V source. The array's driven plates sit
* on VSS, so the two loads are equal.
xbias VDD 0 EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia soarelle_bias
xdriver VDD 0 enable enable_b ib_drv EXC_P EXC_N drive_p drive_n vq fp fp fn fn fq fq sv sv soarelle_driver
xcore VDD 0 enable enable_b ib_cnv vq vocm 0 SENSE in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ ra ra rb rb cm cm soarelle_core
xtia VDD 0 enable enable_b ib_tia vocm in_p in_n OUT_P OUT_N dp dp dn dn cmfb cmfb soarelle_tia
vout_p drive_p load_p 0
vout_n drive_n load_n 0
cload_p load_p 0 {cload}
cload_n load_n 0 {cload}
* 160 pF draws about 1.3 times the quiescent current at the peak of the 50 mV tone.
.param cload=160p

.options klu

.control
save v(EXC_P) v(EXC_N) v(drive_p) v(drive_n) i(vout_p) i(vout_n)
set wr_singlescale
set wr_vecnames
* QUIESCENT CURRENTS OF EACH FOLLOWER
* Its current source alone, which is the input device's current, and with its class-AB source the
* whole supply, at the operating point.
op
let isp = @m.xdriver.xpspa.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpspb.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpspc.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpspd.msky130_fd_pr__pfet_01v8[id]
let isn = @m.xdriver.xpsna.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpsnb.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpsnc.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpsnd.msky130_fd_pr__pfet_01v8[id]
let iqp = isp + @m.xdriver.xpap0.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpap1.msky130_fd_pr__pfet_01v8[id]
let iqn = isn + @m.xdriver.xpan0.msky130_fd_pr__pfet_01v8[id] + @m.xdriver.xpan1.msky130_fd_pr__pfet_01v8[id]
wrdata classab_quiescent.txt isp isn iqp iqn

* SMALL AND LARGE TONE
alterparam amp_p=5m
alterparam amp_n=5m
reset
tran 0.25n 3u 0 0.5n
let excp = v(EXC_P)
let excn = v(EXC_N)
let drvp = v(drive_p)
let drvn = v(drive_n)
let ioutp = i(vout_p)
let ioutn = i(vout_n)
wrdata classab_small.txt excp excn drvp drvn ioutp ioutn

alterparam amp_p=50m
alterparam amp_n=50m
reset
tran 0.25n 3u 0 0.5n
let excp = v(EXC_P)
let excn = v(EXC_N)
let drvp = v(drive_p)
let drvn = v(drive_n)
let ioutp = i(vout_p)
let ioutn = i(vout_n)
wrdata classab_large.txt excp excn drvp drvn ioutp ioutn
.endc
.end
