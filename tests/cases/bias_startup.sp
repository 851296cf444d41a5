Bias start-up from zero supply and from the forced-off state
* ----------------------------------------------------------------------------
* bias_startup.sp    Start-up from 0 V and from forced-off
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/bias_gen.spice
.include ../../cells/trim_dac.spice

.temp 27
.param vsup=1.2
.option seed=1
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Bias with its loads, code 8
* ----------------------------------------------------------------------------

.subckt bench vdd itrim ig2 ibuf
xbuf0 code0 0   vdd 0 sg13g2_buf_1
xbuf1 code1 0   vdd 0 sg13g2_buf_1
xbuf2 code2 0   vdd 0 sg13g2_buf_1
xbuf3 code3 vdd vdd 0 sg13g2_buf_1
xbias vdd 0 vbp vbpc ig2a ibufa bias_gen
xdac  vdd 0 vbp vbpc code0 code1 code2 code3 itrima trim_dac
vmt   itrima g1   0
xm1d  g1   g1   s1   0  sg13_lv_nmos w=10u l=0.2u ng=4
xr1d  s1   0    0       rppd w=4u l=2u
vm2   ig2a g2   0
xm2d  g2   g2   x2   0  sg13_lv_nmos w=6u l=0.13u ng=2
xrx   x2   0    0       rppd w=1u l=14.6u
vm5   ibufa g5  0
xm5d  g5   g5   0    0  sg13_lv_nmos w=4u l=0.13u ng=2
* currents as voltages, 1 V per mA
bt    itrim 0 v=i(vmt)*1000
b2    ig2   0 v=i(vm2)*1000
b5    ibuf  0 v=i(vm5)*1000
.ends bench

* ----------------------------------------------------------------------------
* Case 1, supply ramp from 0 V in 1 us
* ----------------------------------------------------------------------------

vramp vdd1 0 pwl(0 0 1u {vsup})
xcase1 vdd1 it1 i21 ib1 bench

* ----------------------------------------------------------------------------
* Case 2, supply up, loop forced off until 4 us
* ----------------------------------------------------------------------------
* Bench devices hold vbp at vdd and both nMOS gates of the core at vss, so
* every loop device is off. They open at 4 us and leave only junction loads.

vup   vdd2 0 {vsup}
vhold hold 0 pwl(0 {vsup} 4u {vsup} 4.01u 0)
vholdn holdn 0 pwl(0 0 4u 0 4.01u {vsup})
xfp   xcase2.vbp       holdn vdd2 vdd2 sg13_lv_pmos w=20u l=0.13u
xfn1  xcase2.xbias.vnc hold  0 0 sg13_lv_nmos w=4u l=0.13u
xfn2  xcase2.xbias.n1  hold  0 0 sg13_lv_nmos w=4u l=0.13u
xcase2 vdd2 it2 i22 ib2 bench

.control
set num_threads=1
save v(it1) v(i21) v(ib1) v(it2) v(i22) v(ib2) v(xcase2.vbp) v(xcase2.xbias.vnc) i(vup)
tran 10n 30u 0 20n uic

* output current over its settled value (30 us)
let worst = 1
foreach node it1 i21 ib1 it2 i22 ib2
  meas tran settled find v($node) at=30u
  if $node eq it1 or $node eq i21 or $node eq ib1
    meas tran early find v($node) at=5u
  else
    meas tran early find v($node) at=9u
  end
  let level = 0.99 * settled
  meas tran t99 when v($node)=$&level rise=last
  let t99_us = t99 * 1e6
  let ratio = early / settled
  let settled_ua = settled * 1000
  echo "RESULT $node ratio $&ratio settled_uA $&settled_ua t99_us $&t99_us"
  if abs(ratio - 1) > abs(worst - 1)
    let worst = ratio
  end
end
* settling of the loop after release, overshoot and late wander
meas tran peak max v(it2) from=4u to=30u
meas tran late_max max v(it2) from=20u to=30u
meas tran late_min min v(it2) from=20u to=30u
meas tran final2 find v(it2) at=30u
let overshoot_pct = 100 * (peak / final2 - 1)
let wander_pct = 100 * (late_max - late_min) / final2
echo "RESULT release_overshoot_pct = $&overshoot_pct"
echo "RESULT late_wander_pct = $&wander_pct"
meas tran ihold find i(vup) at=3.9u
meas tran iforced_off find v(it2) at=3.9u
echo "RESULT worst_ratio = $&worst"
if abs(worst - 1) > 0.01
  echo "FAIL start-up"
end
.endc
.end
