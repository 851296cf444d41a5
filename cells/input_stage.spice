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
xrg1 vb1 g1 vss rppd w=0.5u l=77u   $ about 40 kohm, so Cg1 barely loads the replica gate line
xcg1 g1 vss_in cap_cmim w=40u l=40u   $ 2.4 pF, 17 ohm at 3.9 GHz

* Source capacitor
* Adds to Cgs so L1 stays small, because (gm + gmb) R_L1 sets how far M1
* departs from its replica over the resistor corners.
xcs rf_in vss_in cap_cmim w=8u l=8u      $ 0.1 pF, centres the match for 0 to 150 fF beyond the core with the drawn rf_in

* First-stage load
xr1 d1 x vss rppd w=2u l=5.07u    $ about 690 ohm across L4, damps the first-stage peak

.ends input_stage
