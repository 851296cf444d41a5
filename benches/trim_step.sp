UWB LNA trim quantisation across one step
* ----------------------------------------------------------------------------
* trim_step.sp    Search result with I_REF swept across a step
* ----------------------------------------------------------------------------
* The tester current moves in 0.5% steps over 4%, more than one DAC step, and
* each search is followed by the stack current against 2 x I_REF. No
* mismatch is drawn, so only the quantisation and the systematic terms show.

.include ../cells/uwb_lna_analog.spice
.include include/bench_pins.inc

.param vdd=1.2
.csparam vddc={vdd}

vsup vdd 0 {vdd}
xdut vdd 0 0 0 rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp uwb_lna_analog
rs1 p1 0 50
cb1 p1 rf_in 100p
rs2 rf_out 0 50

.control
set num_threads=1
let r_l1 = 2*3.14159265*4e9*3.4e-9/10
set r_l1 = "$&r_l1"
foreach iref_search 1.470e-3 1.4775e-3 1.485e-3 1.4925e-3 1.500e-3 1.5075e-3 1.515e-3 1.5225e-3 1.530e-3
.include include/trim_search.ctl
  op
  let step_error_pct = 100*(v(rf_in)/$r_l1 - 2*$iref_search)/(2*$iref_search)
  print step_error_pct
end
.endc

.end
