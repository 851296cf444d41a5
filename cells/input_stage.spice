* ----------------------------------------------------------------------------
* input_stage.spice    Common-gate input device M1
* ----------------------------------------------------------------------------

.subckt input_stage vss vss_in rf_in d1 x vb1

* M1, twenty equal units
* 240u/0.2u in all gives gm + gmb near 40 mS at 3 mA, so Rin is near 35 ohm
* with ro included, and its Cgs resonates with L1 near mid-band. Equal units average the per-instance length error
* against the ten-unit replica.
xm1_01 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_02 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_03 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_04 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_05 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_06 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_07 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_08 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_09 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_10 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_11 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_12 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_13 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_14 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_15 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_16 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_17 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_18 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_19 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1_20 d1 g1 rf_in vss sg13_lv_nmos w=12u l=0.2u ng=4

* Gate bias and RF ground
xrg1  vb1 g1 vss rppd w=0.5u l=77u         $ about 40 kohm, so Cg1 barely loads the replica gate line
xcg1  g1 g1_return cap_cmim w=48u l=48u    $ 3.5 pF, 12 ohm at 3.9 GHz

* Gate stoppers
* With a short vss lead beside long vss_in and vss_out leads, the vss_in lead
* resonates with M1's gate near 12.6 GHz, where the common-gate input shows
* a negative resistance (K -0.6). About 2 ohm in series with Cg1 damps it
* for about 0.1 dB of noise figure.
xrs1a g1_return vss_in vss rppd w=48u l=0.5u   $ about 4.2 ohm each, 2.1 ohm together
xrs1b g1_return vss_in vss rppd w=48u l=0.5u

* First-stage load
xr1 d1 x vss rppd w=2u l=5.57u    $ about 750 ohm across L4, damps the first-stage peak

.ends input_stage
