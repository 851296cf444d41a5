UWB LNA S-parameters and stability after trim
* ----------------------------------------------------------------------------
* sparam.sp    S-parameters and stability factor after trim
* ----------------------------------------------------------------------------
* Two ac runs (each port driven in turn through 50 ohm) give the four
* S-parameters, so no .sp analysis is used.

.include ../cells/uwb_lna_analog.spice
.include include/bench_pins.inc
.include include/supply_leads.inc

.param vdd=1.2
.param c_pad=0
.csparam vddc={vdd}

xdut vdd vss vss_in vss_out rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp uwb_lna_analog

* Ports
* The input port is DC-blocked in the bench. The output already has the
* on-chip coupling capacitor, so its port connects directly.
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
cb1 p1 rf_in 100p
vs2 s2 0 dc 0 ac 0

* Pad and route beyond the core, zero unless a run sets c_pad
cpad rf_in 0 {c_pad}
rs2 s2 rf_out 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* In-band figures come from a 10 MHz linear sweep holding both band edges,
* and K and mu from the wide log sweep.

* Untrimmed, at the blank code 0101
ac lin 176 3.1e9 4.85e9
wrdata untrimmed.dat v(p1) v(rf_out)

set iref_search = 1.5e-3
.include include/trim_search.ctl

* Trimmed, port 1 driven
ac lin 176 3.1e9 4.85e9
wrdata band_forward.dat v(p1) v(rf_out) v(rf_in) v(xdut.d1) v(xdut.xcore.xinput_g1) v(vss_in)

* L5 shorted, to show its peaking
let l5_value = @l.xdut.xl5.l1[inductance]
let r5_value = @r.xdut.xl5.r1[resistance]
set l5_value = "$&l5_value"
set r5_value = "$&r5_value"
alter @l.xdut.xl5.l1[inductance] = 1e-15
alter @r.xdut.xl5.r1[resistance] = 1e-6
ac lin 176 3.1e9 4.85e9
wrdata band_l5_shorted.dat v(p1) v(rf_out) v(rf_in) v(xdut.d1)
alter @l.xdut.xl5.l1[inductance] = $l5_value
alter @r.xdut.xl5.r1[resistance] = $r5_value

ac dec 40 1e8 20e9
wrdata forward.dat v(p1) v(rf_out) v(rf_in) v(xdut.d1)

* Trimmed, port 2 driven
alter vs1 ac=0
alter vs2 ac=1
ac lin 176 3.1e9 4.85e9
wrdata band_reverse.dat v(p1) v(rf_out)
ac dec 40 1e8 20e9
wrdata reverse.dat v(p1) v(rf_out)
.endc

.end
