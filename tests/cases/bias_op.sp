Bias operating point, output margins and supply current
* ----------------------------------------------------------------------------
* bias_op.sp    Reference current, output margins, supply current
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

* ----------------------------------------------------------------------------
* Blocks on their own supplies
* ----------------------------------------------------------------------------
* ig2 drives a source at vdd - 0.15 V, the vg2 position at 1.08 V, slow and
* cold. The DAC runs at code 15 into a source at vdd - 0.4 V, its least
* compliance, and a second one at code 15 into the M1D-like load.

vbias vddb 0 {vsup}
vdac  vddd 0 {vsup}
xbias vddb 0 vbp vbpc ig2 ibuf bias_gen
vg2   ig2  0 {vsup-0.15}
vm5   ibuf g5 0
xm5d  g5   g5   0    0  sg13_lv_nmos w=4u l=0.13u ng=2

xdac  vddd 0 vbp vbpc vddd vddd vddd vddd itrim trim_dac
vtrim itrim 0 {vsup-0.4}
xdacl vddd 0 vbp vbpc vddd vddd vddd vddd iload trim_dac
vml   iload g1 0
xm1d  g1   g1   s1   0  sg13_lv_nmos w=10u l=0.2u ng=4
xr1d  s1   0    0       rppd w=4u l=2u

.control
set num_threads=1
op
let iref_ua = @n.xbias.xmn1.nsg13_lv_nmos[ids] * 1e6
let ibase_ua = i(vml) * 1e6 / 1.30
let ig2_ua = i(vg2) * 1e6
let ibuf_ua = i(vm5) * 1e6
let isupply_ua = -i(vbias) * 1e6
let iinternal_ua = isupply_ua - ig2_ua - ibuf_ua
let ig2_margin_mv = 1000 * (abs(@n.xbias.xmg2.nsg13_lv_pmos[vds]) - @n.xbias.xmg2.nsg13_lv_pmos[vdss])
let compliance_pct = 100 * (i(vtrim) / i(vml) - 1)
let unit_margin_mv = 1000 * (abs(@n.xdac.xu3_1.nsg13_lv_pmos[vds]) - @n.xdac.xu3_1.nsg13_lv_pmos[vdss])
let casc_margin_mv = 1000 * (abs(@n.xdac.xc3_1.nsg13_lv_pmos[vds]) - @n.xdac.xc3_1.nsg13_lv_pmos[vdss])
let ref_casc_margin_mv = 1000 * (abs(@n.xbias.xmpc2.nsg13_lv_pmos[vds]) - @n.xbias.xmpc2.nsg13_lv_pmos[vdss])
let vg5 = v(g5)
let vg1 = v(g1)
let startup_leak_na = @n.xbias.xmsd.nsg13_lv_nmos[ids] * 1e9
let kick_inject_na = @n.xbias.xms.nsg13_lv_pmos[ids] * 1e9
echo "RESULT iref_uA              = $&iref_ua"
echo "RESULT ibase_uA             = $&ibase_ua"
echo "RESULT ig2_uA               = $&ig2_ua"
echo "RESULT ig2_margin_mV        = $&ig2_margin_mv"
echo "RESULT ibuf_uA              = $&ibuf_ua"
echo "RESULT vm5d_V               = $&vg5"
echo "RESULT isupply_uA           = $&isupply_ua"
echo "RESULT iinternal_uA         = $&iinternal_ua"
echo "RESULT dac15_compliance_pct = $&compliance_pct"
echo "RESULT dac_unit_margin_mV   = $&unit_margin_mv"
echo "RESULT dac_casc_margin_mV   = $&casc_margin_mv"
echo "RESULT ref_casc_margin_mV   = $&ref_casc_margin_mv"
echo "RESULT vitrim15_V           = $&vg1"
echo "RESULT startup_leak_nA      = $&startup_leak_na"
echo "RESULT kick_inject_nA       = $&kick_inject_na"
* the 50 mV ig2 margin applies at ss_cold, where vg2 sits highest
if ig2_margin_mv < 0 or unit_margin_mv < 0 or casc_margin_mv < 0 or ref_casc_margin_mv < 0
  echo "FAIL saturation"
end
.endc
.end
