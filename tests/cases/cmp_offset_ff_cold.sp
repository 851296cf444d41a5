Trim comparator offset over mismatch samples, ff 1.32 V -20 C
* ----------------------------------------------------------------------------
* cmp_offset_ff_cold.sp    Comparator offset and hysteresis, ff_cold mismatch
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.include sg13g2_stdcell.spice
.include ../../cells/trim_comparator.spice

.param vsup  = 1.32
.param iref0 = 1.5m
.temp -20
.option seed=13 method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* The first strobe (1 ns) is forced to a known decision by a 20 mV offset on
* irep, and the second strobe (11 ns) is the one under test, read 8 ns later.
* The short reset keeps the run brief and still leaves 7 time constants for
* the sense nodes.

vcell  vddc  0     {vsup}
vlogic vddl  0     {vsup}
vclk   clks  0     pwl(0 {vsup} 1n {vsup} 1.2n 0 6n 0 6.2n {vsup} 11n {vsup} 11.2n 0)
rclk   clks  clkin 50
xbclk  clk   clkin vddl 0 sg13g2_buf_1
vsign  sign  0     0
vwin   win   0     pwl(0 1 6n 1 6.3n 0)

* ----------------------------------------------------------------------------
* Four comparators, each with its own draw
* ----------------------------------------------------------------------------

xcmp1  vddc  0  clk  irep1 iref1 cmp1 trim_comparator
xcmp2  vddc  0  clk  irep2 iref2 cmp2 trim_comparator
xcmp3  vddc  0  clk  irep3 iref3 cmp3 trim_comparator
xcmp4  vddc  0  clk  irep4 iref4 cmp4 trim_comparator
xbcmp1 cmpo1 cmp1 vddl 0 sg13g2_buf_1
xbcmp2 cmpo2 cmp2 vddl 0 sg13g2_buf_1
xbcmp3 cmpo3 cmp3 vddl 0 sg13g2_buf_1
xbcmp4 cmpo4 cmp4 vddl 0 sg13g2_buf_1

iref1  iref1 0  {iref0}
iref2  iref2 0  {iref0}
iref3  iref3 0  {iref0}
iref4  iref4 0  {iref0}
irep1  irep1 0  {iref0*1.025}
irep2  irep2 0  {iref0*1.025}
irep3  irep3 0  {iref0*1.025}
irep4  irep4 0  {iref0*1.025}
bpre1  irep1 0  i=v(sign)*v(win)*80u
bpre2  irep2 0  i=v(sign)*v(win)*80u
bpre3  irep3 0  i=v(sign)*v(win)*80u
bpre4  irep4 0  i=v(sign)*v(win)*80u

.control
set num_threads=1
let n = 4

* sense resistors of every sample
op
let rsp = vector(4)*0
let rsm = vector(4)*0
let k = 0
while k < n
  let j = k + 1
  let rsp[k] = (v(vddc)-v(irep{$&j}))/(1.5m*1.025)
  let rsm[k] = (v(vddc)-v(iref{$&j}))/1.5m
  let k = k + 1
end
let ratio = rsm/rsp
let trip = vector(8)*0
let lo = vector(4)*0
let hi = vector(4)*0
let mid = vector(4)*0
let errors = 0
let vh = v(vddc)/2

* bisection on the sense difference, after each decision
* Results stay in the op1 plot, because every tran opens a plot of its own.
save xcmp1.outa xcmp1.outb xcmp2.outa xcmp2.outb xcmp3.outa xcmp3.outb xcmp4.outa xcmp4.outb
let side = 0
while side < 2
  let sgn = 1 - 2*side
  alter vsign dc = $&sgn
  let lo = lo*0 - 6m
  let hi = hi*0 + 6m
  let step = 0
  while step < 6
    let mid = (lo + hi)/2
    let k = 0
    while k < n
      let j = k + 1
      let ival = (mid[k] + 1.5m*rsm[k])/rsp[k]
      alter irep{$&j} dc = $&ival
      let k = k + 1
    end
    tran 50p 19n
    let k = 0
    while k < n
      let j = k + 1
      let va = -1
      let vb = -1
      meas tran va find v(xcmp{$&j}.outa) at=19n
      meas tran vb find v(xcmp{$&j}.outb) at=19n
      if (va lt 0) or (vb lt 0) or (abs(va - vb) lt op1.vh)
        let op1.errors = op1.errors + 1
      end
      if vb lt va
        let op1.hi[k] = op1.mid[k]
      else
        let op1.lo[k] = op1.mid[k]
      end
      let k = k + 1
    end
    setplot op1
    let step = step + 1
  end
  let k = 0
  while k < n
    let trip[k + 4*side] = (lo[k] + hi[k])/2
    let k = k + 1
  end
  let side = side + 1
end

* offset and hysteresis
let sumsq = 0
let k = 0
while k < n
  let after1 = trip[k]*1e3
  let after0 = trip[k+4]*1e3
  let off = (after1 + after0)/2
  let hyst = after1 - after0
  let rr = ratio[k]
  let rs = rsp[k]
  echo "sample $&k offset_mv $&off hysteresis_mv $&hyst rsp_ohm $&rs ratio $&rr"
  if (abs(after1) gt 5.8) or (abs(after0) gt 5.8)
    let errors = errors + 1
    echo "sample $&k trip outside the 6 mV search range FAIL"
  end
  let sumsq = sumsq + off^2
  let k = k + 1
end
let offset_rms_mv = sqrt(sumsq/n)
echo "offset_rms_mv = $&offset_rms_mv"
echo "errors        = $&errors"
.endc
.end
