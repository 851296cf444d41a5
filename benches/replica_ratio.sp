UWB LNA replica tracking at codes 0, 8 and 15
* ----------------------------------------------------------------------------
* replica_ratio.sp    Stack current against the replica current
* ----------------------------------------------------------------------------
* I_S is read from the L1 drop and I_rep from the RSP drop, with a bench twin
* of one RSP unit giving the resistor value at this corner.

.include ../cells/uwb_lna_analog.spice
.include include/bench_pins.inc

.param vdd=1.2
.csparam vddc={vdd}

vsup vdd 0 {vdd}
xdut vdd 0 0 0 rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp uwb_lna_analog
rs1 p1 0 50
cb1 p1 rf_in 100p
rs2 rf_out 0 50

* RSP unit twin
vtw tw 0 0.4
xtw tw 0 0 rppd w=0.5u l=20u

.control
set num_threads=1
alter vten dc=$&vddc
alter iiref dc=1.5m
foreach code 0 8 15
  .include include/set_code.ctl
  op
  let r_l1 = 2*3.14159265*4e9*3.4e-9/10
  let i_stage = v(rf_in)/r_l1
  let r_unit = -0.4/i(vtw)
  let i_rep = (v(vdd) - v(xdut.irep))*41/r_unit
  let ratio_code = i_stage/(2*i_rep)
  echo "code $code"
  print i_stage i_rep ratio_code v(xdut.irep) v(iref) v(xdut.x)
end
.endc

.end
