UWB LNA trim error with the operating-point search
* ----------------------------------------------------------------------------
* trim_op.sp    Replica-to-stack trim error on operating points
* ----------------------------------------------------------------------------
* The code is found on operating points at 27 C and 1.2 V, as the clocked
* search finds it, and the stack current is then read at the run's supply.
* A run takes seconds, so it serves the long mismatch runs.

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

set iref_search = 1.5e-3
.include include/trim_search.ctl

op
let r_l1 = 2*3.14159265*4e9*3.4e-9/10
let signed_error_pct = 100*(v(rf_in)/r_l1 - 3e-3)/3e-3
let error_pct = abs(signed_error_pct)
let trim_code = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
print trim_code signed_error_pct error_pct
.endc

.end
