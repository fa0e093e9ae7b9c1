* SUPPLY AND BIAS
* IBIAS comes from its own source, so the supply current leaves it out.
vdd VDD 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
ibias 0 IBIAS dc 10u

* EXCITATION FROM 50 OHM
vexc_p exc_p_source 0 dc {vdd/2} ac {ac_on*amp_p} sin({vdd/2} {amp_p} {frequency})
rexc_p exc_p_source EXC_P 50
vexc_n exc_n_source 0 dc {vdd/2} ac {ac_on*drive_n*amp_n} 180 sin({vdd/2} {-drive_n*amp_n} {frequency})
rexc_n exc_n_source EXC_N 50

* ENABLE AND TRIM THROUGH 100 OHM
ven en_source 0 pwl(0 {en_start*vdd*supply_start} {ramp} {en_start*vdd} {t_en} {en_start*vdd} {t_en+1n} {en_end*vdd})
ren en_source EN 100
vtrim0 trim0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim5 trim5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
rtrim0 trim0_source TRIM0 100
rtrim1 trim1_source TRIM1 100
rtrim2 trim2_source TRIM2 100
rtrim3 trim3_source TRIM3 100
rtrim4 trim4_source TRIM4 100
rtrim5 trim5_source TRIM5 100

* ADC INPUT MODEL
cadc_p OUT_P 0 1p
cadc_n OUT_N 0 1p

* DEFAULTS
* A deck sets its own values after this file, since the last .param wins. A deck that needs
* EXC_N off sets drive_n=0, so the amplitudes stay the bench's own (--at amp_n=49.5m reaches
* every run).
.param code=30 amp_p=50m amp_n=50m drive_n=1 ac_on=0 frequency=10e6
.param en_start=1 en_end=1 t_en=1u supply_start=1 ramp=1n
.param c0=5p rm=300 lm=12.7m cm=20f
