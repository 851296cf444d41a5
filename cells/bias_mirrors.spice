* ----------------------------------------------------------------------------
* bias_mirrors.spice    M1D, switched replica stack, M2D and M5D
* ----------------------------------------------------------------------------

.subckt bias_mirrors vdd vss itrim ig2 ibuf irep trim_en

* M1 gate reference
* An M1 unit narrowed to 11.0u, because its VDS (its VGS) sits well above
* M1's 0.3 V and raises its current against the 1/20 share. Its source
* resistor is 21 x R_L1, so its VGS follows M1 with the L1 drop included.
xm1d itrim itrim s1d vss sg13_lv_nmos w=11.0u l=0.2u ng=4
xr1d s1d vss vss rppd w=2u l=1.24u    $ about 179 ohm, 21 x R_L1

* Replica stack, half of M1 and M2 (ten and fifteen units)
* Its gates are taken at itrim ahead of Rg1, so it settles within a clock.
* The degeneration (2 x R_L1) and the drain resistor (2 x R_L4) make its VGS
* and VDS follow M1 with the coil drops included.
xm1r_01 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_02 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_03 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_04 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_05 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_06 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_07 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_08 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_09 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xm1r_10 d1r g1r s1r vss sg13_lv_nmos w=12u l=0.2u ng=4
xr1s s1r vss vss rppd w=20u l=1.05u   $ about 17.1 ohm, 2 x R_L1
xr4r d1r xr vss rppd w=18.7u l=0.5u   $ about 11.1 ohm, 2 x R_L4
xm2r_01 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_02 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_03 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_04 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_05 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_06 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_07 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_08 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_09 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_10 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_11 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_12 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_13 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_14 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4
xm2r_15 irep ig2 xr vss sg13_lv_nmos w=10u l=0.2u ng=4

* Replica enable
* The switch sits in the M1R gate line, so no drop is put in series with the
* replica. It is on the itrim side because that node is held by M1D and the
* DAC and recovers from the charge of the gate line within a nanosecond,
* while vg2 recovers over hundreds of nanoseconds.
xinv trim_en_b trim_en vdd vss sg13g2_inv_1
xmsw g1r trim_en itrim vss sg13_lv_nmos w=4u l=0.13u ng=2    $ a few kohm, settles the 0.3 pF gate line in 1 ns
xmpd g1r trim_en_b vss vss sg13_lv_nmos w=1u l=0.13u         $ holds M1R off in use

* M2 gate reference
* X is set by ig2 through RX, and M2D (a unit of M2 at 1/30 of its width)
* adds VGS2 on top.
xm2d ig2 ig2 xd vss sg13_lv_nmos w=10u l=0.2u ng=2
xrx xd vss vss rppd w=1u l=12.5u      $ about 3.4 kohm, sets X near 0.34 V at tt
xcg2 ig2 vss cap_cmim w=82u l=82u     $ 10 pF, holds vg2 when the replica turns on

* Buffer sink reference
xm5d ibuf ibuf vss vss sg13_lv_nmos w=4u l=0.13u ng=1    $ 1/35 of M5
xcb5 ibuf vss cap_cmim w=26u l=26u     $ 1 pF

.ends bias_mirrors
