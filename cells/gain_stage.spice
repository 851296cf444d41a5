* ----------------------------------------------------------------------------
* gain_stage.spice    Current-reuse common-source stage M2
* ----------------------------------------------------------------------------

.subckt gain_stage vss d1 x cc1_out g2 vg2 r2_top d2

* M2, twenty equal units
* 200u/0.2u keeps VGS near 0.52 V with the source 0.4 V up (0.13u needs
* 0.66 V), so the 1.08 V stack closes. gm is near 33 mS.
xm2_01 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_02 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_03 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_04 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_05 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_06 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_07 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_08 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_09 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_10 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_11 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_12 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_13 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_14 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_15 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_16 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_17 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_18 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_19 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_20 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4

* Node x to RF ground
xc1 x vss cap_cmim w=60u l=60u    $ 5.4 pF, 7.5 ohm at 3.9 GHz

* Interstage coupling and gate bias
xcc1 d1 cc1_out cap_cmim w=38.9u l=38.9u    $ 2.3 pF, a near short at 3 GHz
xrg2 vg2 g2 vss rppd w=1u l=20u        $ about 5 kohm

* Shunt-peaking load
xr2 r2_top d2 vss rppd w=10u l=1.5u    $ about 46 ohm with L6 and L7 peaking, drops 0.14 V

* Wire loads
xw1 g2 vss cparasitic c=5f
xw2 d2 vss cparasitic c=8f
xw3 x vss cparasitic c=10f

.ends gain_stage
