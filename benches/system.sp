UWB LNA whole circuit from power-up through trim to a 4 GHz tone
* ----------------------------------------------------------------------------
* system.sp    Start-up, search and gain of the whole circuit
* ----------------------------------------------------------------------------

* This deck is run twice by benches/post/system.py, each time in its own
* ngspice process behind the corner's model header and the cells, because
* the Icarus engine behind d_cosim runs only once in a process. Phase 1 is
* the search at 27 C with vdd set to 1.2 V, phase 2 the tone at the corner
* with the code found loaded through the fuses.

.include $ROOT/cells/uwb_lna_analog.spice
.include $ROOT/benches/include/trim_sar_cosim.inc

.param system_phase=1
.param fuse_code=0
.csparam vddc={vdd}
.csparam phase={system_phase}
.csparam fuse={fuse_code}

* ----------------------------------------------------------------------------
* Supply and device
* ----------------------------------------------------------------------------

vsup vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 0 0 rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp
+    uwb_lna_analog

* Tone, -40 dBm available from 50 ohm, then the output load
vrf src 0 sin(0 6.3246m 4g 4u)
rs1 src p1 50
cb1 p1 rf_in 100p
rl rf_out 0 50

* Tester sink, ramped with the supply
iiref iref 0 pwl(0 0 1u 1.5m)

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The search starts 6 us after the supply ramp begins, because the bias
* start-up takes up to 3 us at ss_cold and the replica must have settled.
* The clock stops after the three edges that follow done, which shift the
* last readout bit onto code_out by 6.19 us.

vclk clks 0 pulse(0 1.2 6.01u 200p 200p 9.8n 20n 10)
rclk clks clk 50
vrst rsts 0 pwl(0 0 2.5u 0 2.5002u 1.2)
rrst rsts rst_n 50
vstart starts 0 pwl(0 0 6.015u 0 6.0152u 1.2)
rstart starts start 50

vfv fuse_valid 0 0
vf0 fuse0 0 0
vf1 fuse1 0 0
vf2 fuse2 0 0
vf3 fuse3 0 0

xlogic vdd 0 clk rst_n start cmp fuse0 fuse1 fuse2 fuse3 fuse_valid
+      code0 code1 code2 code3 trim_en done code_out trim_sar_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if phase eq 1

* ----------------------------------------------------------------------------
* Search at 27 C and 1.2 V
* ----------------------------------------------------------------------------

  option temp=27
  alter @vrf[sin] = [ 0 0 4g 4u ]
  save v(vdd) v(start) v(done) v(trim_en) v(code0) v(code1) v(code2) v(code3) v(code_out)
  tran 2n 6.2u 0 10n
  wrdata search.dat v(vdd) v(start) v(done) v(trim_en) v(code0) v(code1) v(code2) v(code3) v(code_out)

else

* ----------------------------------------------------------------------------
* Tone at the corner, code from the fuses
* ----------------------------------------------------------------------------

  alter @iiref[pwl] = [ 0 0 1u 0 ]
  alter @vclk[pulse] = [ 0 0 0 200p 200p 9.8n 20n ]
  alter @vstart[pwl] = [ 0 0 1u 0 ]
  let remainder = fuse
  let level = vddc*(remainder ge 8)
  alter vf3 dc=$&level
  let remainder = remainder - 8*(remainder ge 8)
  let level = vddc*(remainder ge 4)
  alter vf2 dc=$&level
  let remainder = remainder - 4*(remainder ge 4)
  let level = vddc*(remainder ge 2)
  alter vf1 dc=$&level
  let remainder = remainder - 2*(remainder ge 2)
  let level = vddc*(remainder ge 1)
  alter vf0 dc=$&level
  alter vfv dc=$&vddc

  save v(vdd) v(src) v(rf_out) v(rf_in) i(vsup) v(done) v(trim_en) v(code0) v(code1) v(code2) v(code3)
  tran 2n 4.005u
  wrdata tone.dat v(vdd) v(src) v(rf_out) v(rf_in) i(vsup) v(done) v(trim_en) v(code0) v(code1) v(code2) v(code3)

end

rusage totalcputime
.endc

.end
