UWB LNA stack, feed and sink headroom after trim
* ----------------------------------------------------------------------------
* headroom.sp    Saturation margin of the stack, feed and sink
* ----------------------------------------------------------------------------
* VDS comes from labelled nets. VDSAT comes from bench twins of one M1 unit,
* one M2 unit, one finger of the vg2 feed and one M5 unit, whose terminals
* follow the same nets, because device probes inside the core do not survive
* extraction. The feed is a pMOS, so its VDS and VDSAT are taken as
* magnitudes.

.include ../cells/uwb_lna_analog.spice
.include include/bench_pins.inc
.include include/supply_leads.inc

.param vdd=1.2
.csparam vddc={vdd}

xdut vdd vss vss_in vss_out rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp uwb_lna_analog
rs1 p1 0 50
cb1 p1 rf_in 100p
rs2 rf_out 0 50

* Twins
* M1's gate is taken at itrim, which equals g1 at DC through Rg1, because
* the inner net takes another name in the extracted core.
ed1 td1 0 xdut.d1 0 1
eg1 tg1 0 xdut.itrim 0 1
es1 ts1 0 rf_in 0 1
xtw1 td1 tg1 ts1 0 sg13_lv_nmos w=12u l=0.2u ng=4
ed2 td2 0 xdut.d2 0 1
eg2 tg2 0 xdut.g2 0 1
es2 ts2 0 xdut.x 0 1
xtw2 td2 tg2 ts2 0 sg13_lv_nmos w=10u l=0.2u ng=4
edf tdf 0 xdut.ig2 0 1
egf tgf 0 xdut.vbp 0 1
xtwf tdf tgf vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1

* Follower sink twin
* s4 is read under its extracted name, so this bench needs the drawn core.
ed5 td5 0 xdut.xcore.xbuffer_s4 0 1
eg5 tg5 0 xdut.ibuf 0 1
es5 ts5 0 vss_out 0 1
xtw5 td5 tg5 ts5 vss sg13_lv_nmos w=35u l=0.13u ng=7

.control
set num_threads=1

set iref_search = 1.5e-3
.include include/trim_search.ctl

op
let vds_m1 = v(xdut.d1) - v(rf_in)
let vdsat_m1 = @n.xtw1.nsg13_lv_nmos[vdss]
let vds_m2 = v(xdut.d2) - v(xdut.x)
let vdsat_m2 = @n.xtw2.nsg13_lv_nmos[vdss]
let vds_feed = v(vdd) - v(xdut.ig2)
let vdsat_feed = abs(@n.xtwf.nsg13_lv_pmos[vdss])
let x_volts = v(xdut.x)
let vds_m5 = v(xdut.xcore.xbuffer_s4) - v(vss_out)
let vdsat_m5 = @n.xtw5.nsg13_lv_nmos[vdss]
print vds_m1 vdsat_m1 vds_m2 vdsat_m2 vds_feed vdsat_feed x_volts vds_m5 vdsat_m5 > headroom.txt

* Code ends, for the vg2 feed and node x
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=0
alter vc0 dc=0
op
let vds_feed = v(vdd) - v(xdut.ig2)
let vdsat_feed = abs(@n.xtwf.nsg13_lv_pmos[vdss])
let x_volts = v(xdut.x)
let vds_m1 = v(xdut.d1) - v(rf_in)
let vdsat_m1 = @n.xtw1.nsg13_lv_nmos[vdss]
print vds_m1 vdsat_m1 vds_feed vdsat_feed x_volts > headroom_code0.txt

alter vc3 dc=$&vddc
alter vc2 dc=$&vddc
alter vc1 dc=$&vddc
alter vc0 dc=$&vddc
op
let vds_feed = v(vdd) - v(xdut.ig2)
let vdsat_feed = abs(@n.xtwf.nsg13_lv_pmos[vdss])
let x_volts = v(xdut.x)
let vds_m1 = v(xdut.d1) - v(rf_in)
let vdsat_m1 = @n.xtw1.nsg13_lv_nmos[vdss]
print vds_m1 vdsat_m1 vds_feed vdsat_feed x_volts > headroom_code15.txt
.endc

.end
