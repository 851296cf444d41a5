UWB LNA noise figure after trim
* ----------------------------------------------------------------------------
* noise.sp    Noise figure after trim from .noise
* ----------------------------------------------------------------------------
* The source resistor is noiseless, so the input-referred noise holds the
* amplifier alone and F = 1 + vn^2 / (4 k 290 K 50 ohm).

.include ../cells/uwb_lna_analog.spice
.include include/bench_pins.inc
.include include/supply_leads.inc

.param vdd=1.2
.csparam vddc={vdd}

xdut vdd vss vss_in vss_out rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp uwb_lna_analog

* Ports
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50 noisy=0
cb1 p1 rf_in 100p
rs2 rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set iref_search = 1.5e-3
.include include/trim_search.ctl

noise v(rf_out) vs1 lin 36 3.1e9 4.85e9
* The integrated noise is the current plot, the spectrum the one before it
setplot previous
wrdata noise.dat inoise_spectrum
.endc

.end
