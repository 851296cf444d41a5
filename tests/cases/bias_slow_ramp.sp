Bias start-up on a 10 ms supply ramp
* ----------------------------------------------------------------------------
* bias_slow_ramp.sp    Start-up on a slow supply ramp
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
* Supply ramp from 0 V in 10 ms
* ----------------------------------------------------------------------------
* The ramp is slow enough that no coupling through the decoupling and gate
* capacitance can start the loop, so only the start-up circuit does.

vramp vdd1 0 pwl(0 0 10m {vsup})
xcase1 vdd1 it1 i21 ib1 bench

.control
set num_threads=1
save v(it1) v(i21) v(ib1) v(vdd1)
tran 1u 11m 0 5u uic

* output current over its settled value (11 ms), start-up supply
let worst = 1
foreach node it1 i21 ib1
  meas tran settled find v($node) at=11m
  meas tran early find v($node) at=10.2m
  let ratio = early / settled
  let settled_ua = settled * 1000
  let level = 0.4 * settled
  meas tran vstart find v(vdd1) when v($node)=$&level rise=1
  echo "RESULT $node ratio $&ratio settled_uA $&settled_ua vdd_at_40pct_V $&vstart"
  if abs(ratio - 1) > abs(worst - 1)
    let worst = ratio
  end
end
echo "RESULT worst_ratio = $&worst"
if abs(worst - 1) > 0.01
  echo "FAIL start-up"
end
.endc
.end
