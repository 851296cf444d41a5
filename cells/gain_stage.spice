* ----------------------------------------------------------------------------
* gain_stage.spice    Current-reuse common-source stage M2
* ----------------------------------------------------------------------------

.subckt gain_stage vdd vss d1 x cc1_out g2 vg2 r2_top vdd_load d2

* M2, thirty equal units
* 300u/0.2u keeps VGS2 low enough at ss_hot for the vg2 feed to stay in
* saturation with X near 0.35 V. At 200u the feed lost 55 mV of margin
* there, and at 0.13u VGS2 needs about 0.13 V more.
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
xm2_21 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_22 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_23 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_24 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_25 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_26 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_27 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_28 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_29 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2_30 d2 g2 x vss sg13_lv_nmos w=10u l=0.2u ng=4

* Node x to RF ground
xc1 x vss cap_cmim w=60u l=60u       $ 5.4 pF, beside Cf, so M2's signal current stays on the chip

* Interstage coupling and gate bias
xcc1 d1 cc1_out cap_cmim w=38.9u l=38.9u    $ 2.3 pF, a near short at 3 GHz
xrg2 vg2 g2 vss rppd w=1u l=20u        $ about 5 kohm

* Shunt-peaking load
xr2 r2_top d2 vss rppd w=10u l=1.5u    $ about 46 ohm with L6 and L7 peaking, drops 0.14 V

* Load supply filter
* The follower's load current moves vdd through the supply lead, and L6
* carried that into d2 and on to the follower again, a loop that left K at
* 0.53 at ss with fast passives and 85 C. L6 therefore takes its supply
* through Rf and Cf.
xrf vdd vdd_load vss rppd w=10u l=0.5u     $ about 20 ohm, drops 60 mV
xcf vdd_load vss cap_cmim w=52u l=52u      $ 4 pF

.ends gain_stage
