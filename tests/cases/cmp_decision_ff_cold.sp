Trim comparator decisions at 50 MHz, ff 1.32 V -20 C
* ----------------------------------------------------------------------------
* cmp_decision_ff_cold.sp    Comparator decisions and timing, ff_cold
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include sg13g2_stdcell.spice
.include ../../cells/trim_comparator.spice

.param vsup  = 1.32
.param iref0 = 1.5m
.param ith   = 1.5375m
.param rsp   = 250
.temp -20
.option seed=3 method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* The cell has its own supply and ground sources, so its power is read apart
* from the buffers and the sense currents.

vcell  vddc  0     {vsup}
vgnd   vssc  0     0
vlogic vddl  0     {vsup}
vclk   clks  0     pulse({vsup} 0 10n 0.2n 0.2n 9.8n 20n)
rclk   clks  clkin 50
xbclk  clk   clkin vddl 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------

xcmp   vddc  vssc  clk  irep iref cmp trim_comparator
xbcmp  cmpo  cmp   vddl 0   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sense currents
* ----------------------------------------------------------------------------
* The replica current steps on every rising edge. A -50 mV strobe sets the
* latch first, then the sense difference alternates in sign (0.5, 1, 2, 5,
* 50 and 0.5 mV) about the threshold ith, so cmp toggles on every strobe.

iref   iref  0     {iref0}
irep   irep  0     pwl(
+ 0n    {ith-50m/rsp}
+ 20n   {ith-50m/rsp}    20.5n   {ith+0.5m/rsp}
+ 40n   {ith+0.5m/rsp}   40.5n   {ith-0.5m/rsp}
+ 60n   {ith-0.5m/rsp}   60.5n   {ith+1m/rsp}
+ 80n   {ith+1m/rsp}     80.5n   {ith-1m/rsp}
+ 100n  {ith-1m/rsp}     100.5n  {ith+2m/rsp}
+ 120n  {ith+2m/rsp}     120.5n  {ith-2m/rsp}
+ 140n  {ith-2m/rsp}     140.5n  {ith+5m/rsp}
+ 160n  {ith+5m/rsp}     160.5n  {ith-5m/rsp}
+ 180n  {ith-5m/rsp}     180.5n  {ith+50m/rsp}
+ 200n  {ith+50m/rsp}    200.5n  {ith-50m/rsp}
+ 220n  {ith-50m/rsp}    220.5n  {ith+0.5m/rsp}
+ 240n  {ith+0.5m/rsp}   240.5n  {ith-0.5m/rsp} )

.control
set num_threads=1

* threshold from the sense resistors
op
let rsp_ohm = (v(vddc)-v(irep))/@irep[current]
let rsm_ohm = (v(vddc)-v(iref))/@iref[current]
let ratio   = rsm_ohm/rsp_ohm
let ith_a   = 1.5m*ratio
let vh      = v(vddc)/2
let vsupply = v(vddc)
echo "rsp_ohm         = $&rsp_ohm"
echo "rsm_ohm         = $&rsm_ohm"
echo "ratio           = $&ratio"
alterparam ith = $&ith_a
alterparam rsp = $&rsp_ohm
reset

* decisions
save clk cmp cmpo i(vgnd)
tran 10p 270n
let delta = vector(13)*0
let delta[0] = -50
let delta[1] = 0.5
let delta[2] = -0.5
let delta[3] = 1
let delta[4] = -1
let delta[5] = 2
let delta[6] = -2
let delta[7] = 5
let delta[8] = -5
let delta[9] = 50
let delta[10] = -50
let delta[11] = 0.5
let delta[12] = -0.5
let errors = 0
let tworst = 0
let k = 0
while k < 13
  let tfall = 10n + 20n*k
  let tbefore = tfall + 9n
  let tafter = tfall + 11n
  let tdec = -1
  meas tran tdec trig v(clk) val=$&op1.vh fall=1 td=$&tfall targ v(cmp) val=$&op1.vh cross=1 td=$&tfall
  meas tran cbefore find v(cmpo) at=$&tbefore
  meas tran cafter find v(cmpo) at=$&tafter
  let got = cbefore gt op1.vh
  let held = (cafter gt op1.vh) eq got
  let dmv = delta[k]
  let wk = dmv gt 0
  let tns = tdec*1e9
  let late = (k gt 0) and ((tdec lt 0) or (tdec gt 8n))
  if k eq 0
    echo "strobe 0 delta_mv $&dmv cmp $&got warm-up"
    if got ne wk
      let errors = errors + 1
    end
  else
  if (got ne wk) or (held eq 0) or late
    let errors = errors + 1
    echo "strobe $&k delta_mv $&dmv cmp $&got held $&held t_dec_ns $&tns FAIL"
  else
    echo "strobe $&k delta_mv $&dmv cmp $&got t_dec_ns $&tns"
  end
  end
  if (k gt 0) and (tdec gt tworst)
    let tworst = tdec
  end
  let k = k + 1
end

* power and static current
meas tran iavg avg i(vgnd) from=10n to=250n
meas tran ireset find i(vgnd) at=229.5n
meas tran ieval find i(vgnd) at=239.5n
let power_uw = abs(iavg)*op1.vsupply*1e6
let t_dec_max_ns = tworst*1e9
echo "t_dec_max_ns    = $&t_dec_max_ns"
echo "power_uw        = $&power_uw"
echo "i_reset_a       = $&ireset"
echo "i_eval_a        = $&ieval"
echo "decision_errors = $&errors"
.endc
.end
