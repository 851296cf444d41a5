* ----------------------------------------------------------------------------
* rf_line.spice    Drain line of four M1 fingers, fed from d1
* ----------------------------------------------------------------------------

.subckt rf_line vss d1 rf_in cc1_out
X0 d1__n1 xinput_g1 rf_in vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X1 rf_in xinput_g1 d1__n2 vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X2 d1__n3 xinput_g1 rf_in vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X3 rf_in xinput_g1 d1__n4 vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X4 d1 cc1_out cap_cmim l=38.9u w=38.9u
Rw0 d1 d1__n1 1
Rw1 d1__n1 d1__n2 1
Rw2 d1__n2 d1__n3 1
Rw3 d1__n3 d1__n4 1
Rw4 d1__n4 d1__n5 1
Rw5 rf_in rf_in__n1 0.5
Cw0 d1__n1 vss 1e-15
.ends rf_line
