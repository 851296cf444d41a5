DAC settling after code steps at one bit a 20 ns cycle
* ----------------------------------------------------------------------------
* dac_settle.sp    itrim settling 10 ns after each code change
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
.csparam vnominal={vsup}
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, code buffers and blocks
* ----------------------------------------------------------------------------
* Codes 8, 0, 15, 7, 8 with edges at 40, 60, 80 and 100 ns, so the full
* scale and the major carry are both crossed in each direction.

vdd   vdd  0  {vsup}
vin0  in0  0  pwl(0 0 40n 0 40.1n 0 60n 0 60.1n {vsup} 100n {vsup} 100.1n 0)
vin1  in1  0  pwl(0 0 40n 0 40.1n 0 60n 0 60.1n {vsup} 100n {vsup} 100.1n 0)
vin2  in2  0  pwl(0 0 40n 0 40.1n 0 60n 0 60.1n {vsup} 100n {vsup} 100.1n 0)
vin3  in3  0  pwl(0 {vsup} 40n {vsup} 40.1n 0 60n 0 60.1n {vsup} 80n {vsup} 80.1n 0 100n 0 100.1n {vsup})
xbuf0 code0 in0 vdd 0 sg13g2_buf_1
xbuf1 code1 in1 vdd 0 sg13g2_buf_1
xbuf2 code2 in2 vdd 0 sg13g2_buf_1
xbuf3 code3 in3 vdd 0 sg13g2_buf_1

xbias vdd 0 vbp vbpc ig2 ibuf bias_gen
xdac  vdd 0 vbp vbpc code0 code1 code2 code3 itrim trim_dac

* ----------------------------------------------------------------------------
* Loads like M1D, M2D and M5D
* ----------------------------------------------------------------------------

vmt   itrim g1   0
xm1d  g1   g1   s1   0  sg13_lv_nmos w=10u l=0.2u ng=4
xr1d  s1   0    0       rppd w=4u l=2u
vm2   ig2  g2   0
xm2d  g2   g2   x2   0  sg13_lv_nmos w=6u l=0.13u ng=2
xrx   x2   0    0       rppd w=1u l=14.6u
vm5   ibuf g5   0
xm5d  g5   g5   0    0  sg13_lv_nmos w=4u l=0.13u ng=2

.control
set num_threads=1
save i(vmt) v(vbp)
tran 20p 120n 0 20p
let early = vector(4)
let edges = vector(4)
let edges[0] = 40n
let edges[1] = 60n
let edges[2] = 80n
let edges[3] = 100n
let index = 0
while index < 4
  let sample = edges[index] + 10n
  meas tran value find i(vmt) at=$&sample
  let early[index] = value
  let index = index + 1
end
meas tran vbp_min min v(vbp) from=40n to=120n
meas tran vbp_max max v(vbp) from=40n to=120n
let vbp_ripple_mv = 1000 * (vbp_max - vbp_min)

* settled values from operating points at each code
let codes = vector(4)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 7
let codes[3] = 8
let worst = 0
let index = 0
while index < 4
  let code = codes[index]
  let b0 = (code - 2*floor(code/2)) * vnominal
  let b1 = (floor(code/2) - 2*floor(code/4)) * vnominal
  let b2 = (floor(code/4) - 2*floor(code/8)) * vnominal
  let b3 = floor(code/8) * vnominal
  alter @vin0[pwl] = [ 0 $&b0 1 $&b0 ]
  alter @vin1[pwl] = [ 0 $&b1 1 $&b1 ]
  alter @vin2[pwl] = [ 0 $&b2 1 $&b2 ]
  alter @vin3[pwl] = [ 0 $&b3 1 $&b3 ]
  op
  set settled = "$&vmt#branch"
  setplot tran1
  let settled = $settled
  let error_pct = 100 * abs(early[index] - settled) / settled
  let settled_ua = settled * 1e6
  echo "code $&code  itrim_uA $&settled_ua  error_at_10ns_pct $&error_pct"
  if error_pct > worst
    let worst = error_pct
  end
  let index = index + 1
end
echo "RESULT settle_error_pct = $&worst"
echo "RESULT vbp_ripple_mV    = $&vbp_ripple_mv"
if worst > 1
  echo "FAIL settling"
end
.endc
.end
