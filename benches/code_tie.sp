UWB LNA sense difference and stack error at every code
* ----------------------------------------------------------------------------
* code_tie.sp    Sense difference and trim error against code
* ----------------------------------------------------------------------------
* The search compares the sense nodes with the replica on, so at 27 C and
* 1.2 V the difference shows how close each code lies to the decision. The
* stack error is then read under the same conditions with the replica off,
* as the trim rows judge it.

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

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include include/set_code.ctl

  * Search conditions
  alter vten dc=1.2
  alter iiref dc=1.5m
  op
  let sense_mv = 1000*(v(xdut.irep) - v(iref))
  echo "sense_mv_code$code = $&sense_mv"

  * Replica off
  alter vten dc=0
  alter iiref dc=0
  op
  let error_pct = 100*(v(rf_in)/$r_l1 - 3e-3)/3e-3
  echo "error_pct_code$code = $&error_pct"
end
.endc

.end
