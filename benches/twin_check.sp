UWB LNA bench twins against the device probes
* ----------------------------------------------------------------------------
* twin_check.sp    Bench twins against the device probes
* ----------------------------------------------------------------------------
* Runs on the schematic only, where the probes of the core devices exist. The
* twins of the headroom bench must give the same VDSAT within 5 mV.

.include ../cells/uwb_lna_analog.spice
.include include/bench_pins.inc

.param vdd=1.2
.csparam vddc={vdd}

vsup vdd 0 {vdd}
xdut vdd 0 0 0 rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp uwb_lna_analog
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
ed5 td5 0 xdut.xcore.xbuffer.s4 0 1
eg5 tg5 0 xdut.ibuf 0 1
xtw5 td5 tg5 0 0 sg13_lv_nmos w=35u l=0.13u ng=7

.control
set num_threads=1

set iref_search = 1.5e-3
.include include/trim_search.ctl

op
let twin_m1 = @n.xtw1.nsg13_lv_nmos[vdss]
let probe_m1 = @n.xdut.xcore.xinput.xm1_01.nsg13_lv_nmos[vdss]
let twin_m2 = @n.xtw2.nsg13_lv_nmos[vdss]
let probe_m2 = @n.xdut.xcore.xgain.xm2_01.nsg13_lv_nmos[vdss]
let twin_m5 = @n.xtw5.nsg13_lv_nmos[vdss]
let probe_m5 = @n.xdut.xcore.xbuffer.xm5.nsg13_lv_nmos[vdss]
let twin_m1_error_mv = 1000*(twin_m1 - probe_m1)
let twin_m2_error_mv = 1000*(twin_m2 - probe_m2)
let twin_m5_error_mv = 1000*(twin_m5 - probe_m5)
print twin_m1 probe_m1 twin_m2 probe_m2 twin_m5 probe_m5
print twin_m1_error_mv twin_m2_error_mv twin_m5_error_mv
.endc

.end
