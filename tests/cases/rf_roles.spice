* ----------------------------------------------------------------------------
* rf_roles.spice   Two fingers of each RF transistor and replica
* ----------------------------------------------------------------------------

.subckt rf_roles vss vss_in vss_out vdd rf_in d1 x g2 d2 ig2 ibuf
X0 d1 xinput_g1__a rf_in vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X1 rf_in xinput_g1__a d1 vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X2 xbias_d1r xbias_g1r xbias_s1r vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X3 xbias_s1r xbias_g1r xbias_d1r vss sg13_lv_nmos w=3u l=0.2u pre_layout=0
X4 d2 g2 x vss sg13_lv_nmos w=2.5u l=0.2u pre_layout=0
X5 x g2 d2 vss sg13_lv_nmos w=2.5u l=0.2u pre_layout=0
X6 irep ig2 xbias_xr vss sg13_lv_nmos w=2.5u l=0.2u pre_layout=0
X7 xbias_xr ig2 irep vss sg13_lv_nmos w=2.5u l=0.2u pre_layout=0
X8 xbuffer_s4 xbuffer_g4 vdd vss sg13_lv_nmos w=5.5u l=0.13u pre_layout=0
X9 vdd xbuffer_g4 xbuffer_s4 vss sg13_lv_nmos w=5.5u l=0.13u pre_layout=0
X10 xbuffer_s4 ibuf vss_out vss sg13_lv_nmos w=5u l=0.3u pre_layout=0
X11 vss_out ibuf xbuffer_s4 vss sg13_lv_nmos w=5u l=0.3u pre_layout=0
X12 ibuf ibuf vss vss sg13_lv_nmos w=4u l=0.3u pre_layout=0
X13 xinput_g1__p1 xinput_g1_return cap_cmim l=28.28u w=28.28u
X14 xinput_g1__p2 xinput_g1_return__b cap_cmim l=28.28u w=28.28u
Rw0 xinput_g1__a xinput_g1__p1 2
Rw1 xinput_g1__a xinput_g1__p2 2
Rw2 xinput_g1_return xinput_g1_return__b 0.1
.ends rf_roles
