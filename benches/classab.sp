Soarelle follower peak source current and large-signal gain into equal bench capacitors
.include frame.sp
.include ../cells/soarelle_core.spice

* TOP LEVEL WITH THE FOLLOWERS BROKEN OUT
* Each follower drives its own bench capacitor through a 0 V source. The array's driven plates sit
* on VSS, so the two loads are equal. The current sources and class-AB sources are read through
* 0 V sources between the driver's current ports.
xbias VDD 0 EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia soarelle_bias
xdriver VDD 0 enable enable_b ib_drv EXC_P EXC_N drive_p drive_n vq fp fp fn fn fq fq sv sv
+ sp_o sp_i sn_o sn_i ap_o an_o soarelle_driver
xcore VDD 0 enable enable_b ib_cnv vq vocm 0 SENSE in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ ra ra rb rb cm cm soarelle_core
xtia VDD 0 enable enable_b ib_tia vocm in_p in_n OUT_P OUT_N dp dp dn dn cmfb cmfb soarelle_tia
vsource_p sp_o sp_i 0
vsource_n sn_o sn_i 0
vclassab_p ap_o drive_p 0
vclassab_n an_o drive_n 0
vout_p drive_p load_p 0
vout_n drive_n load_n 0
cload_p load_p 0 {cload}
cload_n load_n 0 {cload}
* 160 pF draws about 1.3 times the quiescent current at the peak of the 50 mV tone.
.param cload=160p

.options klu

.control
save v(EXC_P) v(EXC_N) v(drive_p) v(drive_n) i(vout_p) i(vout_n) i(vsource_p) i(vsource_n) i(vclassab_p) i(vclassab_n)
set wr_singlescale
set wr_vecnames
* QUIESCENT CURRENTS OF EACH FOLLOWER
* Its current source alone, which is the input device's current, and with its class-AB source the
* whole supply, at the operating point.
op
let isp = i(vsource_p)
let isn = i(vsource_n)
let iqp = isp + i(vclassab_p)
let iqn = isn + i(vclassab_n)
wrdata classab_quiescent.txt isp isn iqp iqn

* SMALL AND LARGE TONE
* The amplitudes are altered on the sources, with EXC_N's sign kept, because a reset would load
* the netlist again. Their values are held in variables, which outlive the plot of each run.
let tone_p = @vexc_p[sin]
let tone_n = @vexc_n[sin]
let offset = tone_p[0]
let tone_frequency = tone_p[2]
let sign_n = tone_n[1] / mag(tone_n[1])
let small_n = 5m * sign_n
let large_n = 50m * sign_n
set offset = $&offset
set tone_frequency = $&tone_frequency
set small_n = $&small_n
set large_n = $&large_n
alter @vexc_p[sin] = [ $offset 5m $tone_frequency ]
alter @vexc_n[sin] = [ $offset $small_n $tone_frequency ]
tran 0.25n 3u 0 1n
let excp = v(EXC_P)
let excn = v(EXC_N)
let drvp = v(drive_p)
let drvn = v(drive_n)
let ioutp = i(vout_p)
let ioutn = i(vout_n)
wrdata classab_small.txt excp excn drvp drvn ioutp ioutn

alter @vexc_p[sin] = [ $offset 50m $tone_frequency ]
alter @vexc_n[sin] = [ $offset $large_n $tone_frequency ]
tran 0.25n 3u 0 1n
let excp = v(EXC_P)
let excn = v(EXC_N)
let drvp = v(drive_p)
let drvn = v(drive_n)
let ioutp = i(vout_p)
let ioutn = i(vout_n)
wrdata classab_large.txt excp excn drvp drvn ioutp ioutn
.endc
.end
