DAC sweep of all 16 codes with real bias and loads
* ----------------------------------------------------------------------------
* dac_sweep.sp    itrim per code, step and supply sensitivity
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

* ----------------------------------------------------------------------------
* Supply, code buffers and blocks
* ----------------------------------------------------------------------------

vdd   vdd  0  {vsup}
vin0  in0  0  0
vin1  in1  0  0
vin2  in2  0  0
vin3  in3  0  0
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

* code sweep at three supplies
let supplies = vector(3)
let supplies[0] = vnominal
let supplies[1] = 1.08
let supplies[2] = 1.32
let current = vector(48)
let vgate = vector(16)
let pass = 0
while pass < 3
  let vs = supplies[pass]
  alter vdd dc = $&vs
  let code = 0
  while code < 16
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b3 = floor(code/8)
    alter vin0 dc = $&b0 * $&vs
    alter vin1 dc = $&b1 * $&vs
    alter vin2 dc = $&b2 * $&vs
    alter vin3 dc = $&b3 * $&vs
    op
    let current[16*pass + code] = i(vmt)
    if pass = 0
      let vgate[code] = v(g1)
    end
    destroy
    let code = code + 1
  end
  let pass = pass + 1
end

* table and figures
let ibase = (current[15] - current[0]) / 0.6
let worst_step = 1
let worst_supply = 0
let worst_fit = 0
echo "code   itrim_uA   step_uA   step_lsb   vitrim_V   supply_pct"
let code = 0
while code < 16
  let inom = current[code]
  let ilow = current[16 + code]
  let ihigh = current[32 + code]
  let supply_pct = 100 * (ihigh - ilow) / inom
  if abs(supply_pct) > abs(worst_supply)
    let worst_supply = supply_pct
  end
  let fit = abs(inom / (ibase * (0.70 + 0.04 * code)) - 1)
  if fit > worst_fit
    let worst_fit = fit
  end
  let step = 0
  let step_lsb = 0
  if code > 0
    let step = inom - current[code - 1]
    let step_lsb = step / (0.04 * ibase)
    if step_lsb < worst_step
      let worst_step = step_lsb
    end
  end
  let inom_ua = inom * 1e6
  let step_ua = step * 1e6
  let vgcode = vgate[code]
  echo "$&code   $&inom_ua   $&step_ua   $&step_lsb   $&vgcode   $&supply_pct"
  let code = code + 1
end
let ibase_ua = ibase * 1e6
let itrim8_ua = current[8] * 1e6
let worst_fit_pct = worst_fit * 100
echo "RESULT ibase_uA          = $&ibase_ua"
echo "RESULT itrim8_uA         = $&itrim8_ua"
echo "RESULT min_step_lsb      = $&worst_step"
echo "RESULT worst_fit_pct     = $&worst_fit_pct"
echo "RESULT worst_supply_pct  = $&worst_supply"
if worst_step <= 0
  echo "FAIL not monotonic"
end
.endc
.end
