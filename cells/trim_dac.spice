* ----------------------------------------------------------------------------
* trim_dac.spice    Fixed part and 4-bit binary current steering
* ----------------------------------------------------------------------------
* Every source is the bias_gen pMOS unit pair (w=20u l=0.5u ng=4, source on
* vbp, cascode on vbpc), one unit giving 0.02 I_base. The fixed part holds 35
* units, bit k holds 2^(k+1) units, each repeated as its own instance so the
* binary weights average their own mismatch draws.

.subckt trim_dac vdd vss vbp vbpc code0 code1 code2 code3 itrim

* ----------------------------------------------------------------------------
* Fixed part, 0.70 I_base
* ----------------------------------------------------------------------------

xuf   pf     vbp  vdd  vdd  sg13_lv_pmos w=700u l=0.5u ng=140
xcf   itrim  vbpc pf   vdd  sg13_lv_pmos w=700u l=0.5u ng=140

* ----------------------------------------------------------------------------
* Bit 0, 2 units
* ----------------------------------------------------------------------------

xu0_1  p0_1  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc0_1  c0    vbpc p0_1  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu0_2  p0_2  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc0_2  c0    vbpc p0_2  vdd  sg13_lv_pmos w=20u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Bit 1, 4 units
* ----------------------------------------------------------------------------

xu1_1  p1_1  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc1_1  c1    vbpc p1_1  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu1_2  p1_2  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc1_2  c1    vbpc p1_2  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu1_3  p1_3  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc1_3  c1    vbpc p1_3  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu1_4  p1_4  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc1_4  c1    vbpc p1_4  vdd  sg13_lv_pmos w=20u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Bit 2, 8 units
* ----------------------------------------------------------------------------

xu2_1  p2_1  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_1  c2    vbpc p2_1  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu2_2  p2_2  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_2  c2    vbpc p2_2  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu2_3  p2_3  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_3  c2    vbpc p2_3  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu2_4  p2_4  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_4  c2    vbpc p2_4  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu2_5  p2_5  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_5  c2    vbpc p2_5  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu2_6  p2_6  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_6  c2    vbpc p2_6  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu2_7  p2_7  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_7  c2    vbpc p2_7  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu2_8  p2_8  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc2_8  c2    vbpc p2_8  vdd  sg13_lv_pmos w=20u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Bit 3, 16 units
* ----------------------------------------------------------------------------

xu3_1  p3_1  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_1  c3    vbpc p3_1  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_2  p3_2  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_2  c3    vbpc p3_2  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_3  p3_3  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_3  c3    vbpc p3_3  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_4  p3_4  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_4  c3    vbpc p3_4  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_5  p3_5  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_5  c3    vbpc p3_5  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_6  p3_6  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_6  c3    vbpc p3_6  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_7  p3_7  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_7  c3    vbpc p3_7  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_8  p3_8  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_8  c3    vbpc p3_8  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_9  p3_9  vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_9  c3    vbpc p3_9  vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_10 p3_10 vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_10 c3    vbpc p3_10 vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_11 p3_11 vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_11 c3    vbpc p3_11 vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_12 p3_12 vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_12 c3    vbpc p3_12 vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_13 p3_13 vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_13 c3    vbpc p3_13 vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_14 p3_14 vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_14 c3    vbpc p3_14 vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_15 p3_15 vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_15 c3    vbpc p3_15 vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xu3_16 p3_16 vbp  vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
xc3_16 c3    vbpc p3_16 vdd  sg13_lv_pmos w=20u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Switches are 1u x 0.13u a unit, about 60 mV on-drop. The dump side goes to
* a diode like M1D, so a bit node moves little when its bit changes and the
* cascodes kick little charge into vbpc during the search.

xi0   code0n code0 vdd vss sg13g2_inv_1
xi1   code1n code1 vdd vss sg13g2_inv_1
xi2   code2n code2 vdd vss sg13g2_inv_1
xi3   code3n code3 vdd vss sg13g2_inv_1

xs0   c0   code0n itrim vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
xd0   c0   code0  dump  vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
xs1   c1   code1n itrim vdd  sg13_lv_pmos w=4u  l=0.13u ng=1
xd1   c1   code1  dump  vdd  sg13_lv_pmos w=4u  l=0.13u ng=1
xs2   c2   code2n itrim vdd  sg13_lv_pmos w=8u  l=0.13u ng=2
xd2   c2   code2  dump  vdd  sg13_lv_pmos w=8u  l=0.13u ng=2
xs3   c3   code3n itrim vdd  sg13_lv_pmos w=16u l=0.13u ng=4
xd3   c3   code3  dump  vdd  sg13_lv_pmos w=16u l=0.13u ng=4

* Dump load
xmdump dump dump sdump vss sg13_lv_nmos w=11.4u l=0.2u ng=4
xrdump sdump vss vss rppd w=2u l=1.24u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xw0   c0     vss  cparasitic c=3f
xw1   c1     vss  cparasitic c=4f
xw2   c2     vss  cparasitic c=6f
xw3   c3     vss  cparasitic c=10f
xw4   itrim  vss  cparasitic c=10f
xw5   code0n vss  cparasitic c=2f
xw6   code1n vss  cparasitic c=2f
xw7   code2n vss  cparasitic c=2f
xw8   code3n vss  cparasitic c=2f
xw9   vbp    vss  cparasitic c=10f
xw10  vbpc   vss  cparasitic c=10f
xw11  dump   vss  cparasitic c=5f

.ends trim_dac
