Soarelle loop stability by Tian's method, every loop opened in turn
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice
.include ../cells/soarelle.spice

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N
+ fp_o fp_i fn_o fn_i fq_o fq_i sv_o sv_i ra_o ra_i rb_o rb_i cm_o cm_i dp_o dp_i dn_o dn_i cmfb_o cmfb_i soarelle_loops
xsensor DRIVE SENSE sensor_dc c0={c0}

* PROBES
* Each loop is closed through a zero-volt source from its driving side to the side it feeds,
* with a current source into the driving side; both carry AC only in their own run.
vprobe_fp fp_i fp_o dc 0 ac 0
iprobe_fp 0 fp_o dc 0 ac 0
vprobe_fn fn_i fn_o dc 0 ac 0
iprobe_fn 0 fn_o dc 0 ac 0
vprobe_fq fq_i fq_o dc 0 ac 0
iprobe_fq 0 fq_o dc 0 ac 0
vprobe_sv sv_i sv_o dc 0 ac 0
iprobe_sv 0 sv_o dc 0 ac 0
vprobe_ra ra_i ra_o dc 0 ac 0
iprobe_ra 0 ra_o dc 0 ac 0
vprobe_rb rb_i rb_o dc 0 ac 0
iprobe_rb 0 rb_o dc 0 ac 0
vprobe_cm cm_i cm_o dc 0 ac 0
iprobe_cm 0 cm_o dc 0 ac 0
vprobe_cmfb cmfb_i cmfb_o dc 0 ac 0
iprobe_cmfb 0 cmfb_o dc 0 ac 0
vprobe_dp dp_i dp_o dc 0 ac 0
iprobe_dp 0 dp_o dc 0 ac 0
vprobe_dn dn_i dn_o dc 0 ac 0
iprobe_dn 0 dn_o dc 0 ac 0
.param c0=3.75p code=0

.options klu

.control
save v(fp_o) v(fp_i) i(vprobe_fp) v(fn_o) v(fn_i) i(vprobe_fn) v(fq_o) v(fq_i) i(vprobe_fq) v(sv_o) v(sv_i) i(vprobe_sv) v(ra_o) v(ra_i) i(vprobe_ra) v(rb_o) v(rb_i) i(vprobe_rb)
save v(cm_o) v(cm_i) i(vprobe_cm) v(cmfb_o) v(cmfb_i) i(vprobe_cmfb) v(dp_o) v(dp_i) i(vprobe_dp) v(dn_o) v(dn_i) i(vprobe_dn)
set wr_singlescale
set wr_vecnames
* C0 3.75 pF with code 0, then C0 6.25 pF with code 63, altered in place because a reset would
* load the netlist again
let supply = @vdd[pwl]
let full = supply[3]
foreach condition 1 2
  if $condition = 2
    alter @c.xsensor.c0[capacitance] = 6.25p
    foreach bit 0 1 2 3 4 5
      alter vtrim{$bit} dc = $&full
    end
  end

  * SINGLE-ENDED LOOPS
  foreach loop fp fn fq sv ra rb cm cmfb
    alter @vprobe_{$loop}[acmag] = 1
    ac dec 20 1e3 10e9
    let vx_re = real(v({$loop}_o))
    let vx_im = imag(v({$loop}_o))
    let vy_re = real(v({$loop}_i))
    let vy_im = imag(v({$loop}_i))
    set file = stab_{$loop}_{$condition}.v.txt
    wrdata $file vx_re vx_im vy_re vy_im
    alter @vprobe_{$loop}[acmag] = 0
    alter @iprobe_{$loop}[acmag] = 1
    ac dec 20 1e3 10e9
    let ip_re = real(i(vprobe_{$loop}))
    let ip_im = imag(i(vprobe_{$loop}))
    alter @iprobe_{$loop}[acmag] = 0
    set file = stab_{$loop}_{$condition}.i.txt
    wrdata $file ip_re ip_im
  end

  * DIFFERENTIAL LOOP OF THE TIA
  alter @vprobe_dp[acmag] = 1
  alter @vprobe_dn[acmag] = 1
  alter @vprobe_dn[acphase] = 180
  ac dec 20 1e3 10e9
  let vx_re = real(v(dp_o) - v(dn_o))
  let vx_im = imag(v(dp_o) - v(dn_o))
  let vy_re = real(v(dp_i) - v(dn_i))
  let vy_im = imag(v(dp_i) - v(dn_i))
  set file = stab_tia_{$condition}.v.txt
  wrdata $file vx_re vx_im vy_re vy_im
  alter @vprobe_dp[acmag] = 0
  alter @vprobe_dn[acmag] = 0
  alter @iprobe_dp[acmag] = 1
  alter @iprobe_dn[acmag] = 1
  alter @iprobe_dn[acphase] = 180
  ac dec 20 1e3 10e9
  let ip_re = real(i(vprobe_dp) - i(vprobe_dn))
  let ip_im = imag(i(vprobe_dp) - i(vprobe_dn))
  alter @iprobe_dp[acmag] = 0
  alter @iprobe_dn[acmag] = 0
  set file = stab_tia_{$condition}.i.txt
  wrdata $file ip_re ip_im
end
.endc
.end
