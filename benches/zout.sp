Soarelle driver output impedance over 10 to 13 MHz with the sensor on DRIVE and the array on drive_n
.include frame.sp
.include sensor.sp
.include ../cells/soarelle_core.spice

* TOP LEVEL WITH THE OUTPUTS BROKEN OUT
* A 0 V source between each follower and its load reads the current into the follower alone,
* while the load stays in place for the follower's loop.
xbias VDD 0 EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia soarelle_bias
xdriver VDD 0 enable enable_b ib_drv EXC_P EXC_N follower_p follower_n vq fp fp fn fn fq fq sv sv
+ sp sp sn sn follower_p follower_n soarelle_driver
xcore VDD 0 enable enable_b ib_cnv vq vocm drive_n SENSE in_p in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ ra ra rb rb cm cm soarelle_core
xtia VDD 0 enable enable_b ib_tia vocm in_p in_n OUT_P OUT_N dp dp dn dn cmfb cmfb soarelle_tia
xsensor DRIVE SENSE sensor c0={c0} rm={rm} lm={lm} cm={cm}
vfollower_p follower_p DRIVE 0
vfollower_n follower_n drive_n 0
itest_p 0 DRIVE dc 0 ac 0
itest_n 0 drive_n dc 0 ac 0
.param c0=3.75p code=0

.options klu

.control
save v(follower_p) v(follower_n) i(vfollower_p) i(vfollower_n)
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

  alter @itest_p[acmag] = 1
  ac lin 31 10e6 13e6
  let v_re = real(v(follower_p))
  let v_im = imag(v(follower_p))
  let i_re = -real(i(vfollower_p))
  let i_im = -imag(i(vfollower_p))
  set file = zout_p_{$condition}.txt
  wrdata $file v_re v_im i_re i_im
  alter @itest_p[acmag] = 0

  alter @itest_n[acmag] = 1
  ac lin 31 10e6 13e6
  let v_re = real(v(follower_n))
  let v_im = imag(v(follower_n))
  let i_re = -real(i(vfollower_n))
  let i_im = -imag(i(vfollower_n))
  set file = zout_n_{$condition}.txt
  wrdata $file v_re v_im i_re i_im
  alter @itest_n[acmag] = 0
end
.endc
.end
