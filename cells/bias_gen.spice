* ----------------------------------------------------------------------------
* bias_gen.spice    Constant-gm reference with start-up
* ----------------------------------------------------------------------------
* The pMOS unit is w=20u l=0.5u ng=4 for the source (gate vbp) and the same
* device for its cascode (gate vbpc). At 0.02 I_base it sits in weak
* inversion, where VDSAT stays near 0.1 V at every corner. trim_dac repeats
* exactly this pair.

.subckt bias_gen vdd vss vbp vbpc ig2 ibuf

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------

* pMOS mirror, 8 units a branch
xmp1  p1   vbp  vdd  vdd  sg13_lv_pmos w=160u l=0.5u ng=32
xmpc1 vnc  vbpc p1   vdd  sg13_lv_pmos w=160u l=0.5u ng=32
xmp2  p2   vbp  vdd  vdd  sg13_lv_pmos w=160u l=0.5u ng=32
xmpc2 vbp  vbpc p2   vdd  sg13_lv_pmos w=160u l=0.5u ng=32

* The rppd between vbp and vbpc sets the VDS of every unit source near
* VDSAT + 50 mV. Its drop is a multiple of the RS drop, so it follows VDSAT
* over process and temperature.
xrc   vbp  vbpc vss  rppd w=1u l=34u

* nMOS pair with cascodes, ratio 8
xmnc1 vnc  vnc  n1   vss  sg13_lv_nmos w=20u  l=1u ng=4
xmn1  n1   n1   vss  vss  sg13_lv_nmos w=20u  l=2u ng=4
xmnc2 vbpc vnc  n2   vss  sg13_lv_nmos w=160u l=1u ng=32
xmn2  n2   n1   rs   vss  sg13_lv_nmos w=160u l=2u ng=32
xrs   rs   vss  vss  rppd w=1u l=15.9u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* With the loop off, vbpc sits at vdd and vnc at vss, so the pull-down holds
* kick low and the kicker drives current into the nMOS diodes. The pull-down
* returns to vnc rather than vss, so it cuts itself off as the loop comes up
* (vbpc falls, vnc rises) and never fights the sense mirror. Once up, kick
* sits at vdd and both start-up paths are left with leakage only.
xmsu  kick vbp  vdd  vdd  sg13_lv_pmos w=2u    l=0.5u
xmsd  kick vbpc vnc  vss  sg13_lv_nmos w=0.15u l=20u
xms   vnc  kick vdd  vdd  sg13_lv_pmos w=1u    l=0.5u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* ig2, 34 units uncascoded for compliance at vg2
xmg2  ig2  vbp  vdd  vdd  sg13_lv_pmos w=680u l=0.5u ng=136

* ibuf, 68 cascoded units
xmb   pb   vbp  vdd  vdd  sg13_lv_pmos w=1360u l=0.5u ng=272
xmbc  ibuf vbpc pb   vdd  sg13_lv_pmos w=1360u l=0.5u ng=272

* ----------------------------------------------------------------------------
* Decoupling and wire loads
* ----------------------------------------------------------------------------

xcbp  vdd  vbp  cap_cmim w=30u l=30u
xcbpc vdd  vbpc cap_cmim w=30u l=30u

xw1   vbp  vss  cparasitic c=10f
xw2   vbpc vss  cparasitic c=10f
xw3   vnc  vss  cparasitic c=5f
xw4   n1   vss  cparasitic c=5f
xw5   rs   vss  cparasitic c=3f
xw6   kick vss  cparasitic c=2f
xw7   ig2  vss  cparasitic c=5f
xw8   ibuf vss  cparasitic c=5f

.ends bias_gen
