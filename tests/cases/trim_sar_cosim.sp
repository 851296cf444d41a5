trim_sar co-simulation: fuse load, reset value, five searches and readout
* ----------------------------------------------------------------------------
* trim_sar_cosim.sp    Co-simulated trim_sar against a behavioural comparator
* ----------------------------------------------------------------------------
* $ROOT is replaced by the project root before the run.

.param vdd=1.2
.include $ROOT/benches/include/trim_sar_cosim.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vss   vss 0 0

* Clock stopped during the first reset, then 50 MHz
vclk  clk 0 pulse(0 {vdd} 50n 200p 200p 9.8n 20n)

* Resets at 0, 1500 and 1600 ns
vrst  rst_n 0 pwl(0 0 20n 0 20.2n {vdd} 1500n {vdd} 1500.2n 0 1520n 0
+                 1520.2n {vdd} 1600n {vdd} 1600.2n 0 1620n 0 1620.2n {vdd})

* Start pulses 300 ns apart, each seen by the edge at 110 + 300 k ns
vstart start 0 pulse(0 {vdd} 105n 200p 200p 20n 300n 5)

* Fuses 0110 with fuse_valid, none, then 1010 with fuse_valid. Neither fuse
* code is the blank code 0101, so each load is told apart from no load.
vfv   fuse_valid 0 pwl(0 {vdd} 1490n {vdd} 1490.2n 0 1590n 0 1590.2n {vdd})
vf0   fuse0 0 0
vf1   fuse1 0 {vdd}
vf2   fuse2 0 pwl(0 {vdd} 1580n {vdd} 1580.2n 0)
vf3   fuse3 0 pwl(0 0 1580n 0 1580.2n {vdd})

* Target codes 0.3, 3.6, 11.3, 14.8 and 6.2, one per search
vtarget target 0 pwl(0 0.3 320n 0.3 320.2n 3.6 620n 3.6 620.2n 11.3
+                    920n 11.3 920.2n 14.8 1220n 14.8 1220.2n 6.2)

* ----------------------------------------------------------------------------
* Behavioural comparator
* ----------------------------------------------------------------------------
* The threshold is half a step above the target, as the analog side places
* it, so the search lands on the nearest code.

bvalue value 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)) / {vdd}
bcmp   cmp   0 v = {vdd} * (0.5 + 0.5*tanh(40*(v(value) - v(target) - 0.5)))

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

xlogic vdd vss clk rst_n start cmp fuse0 fuse1 fuse2 fuse3 fuse_valid
+      code0 code1 code2 code3 trim_en done code_out trim_sar_logic

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 50p 1700n

* Levels within 20% of vdd of mid-supply count as unknown
let vhalf = v(vdd)[0]/2
let unknown_outputs = 0
let failures = 0

* Fuse load with the clock stopped
meas tran f0 find v(code0) at=40n
meas tran f1 find v(code1) at=40n
meas tran f2 find v(code2) at=40n
meas tran f3 find v(code3) at=40n
meas tran fdone find v(done) at=40n
meas tran fen find v(trim_en) at=40n
meas tran fout find v(code_out) at=40n
let fuse_load_code = (f0 gt vhalf) + 2*(f1 gt vhalf) + 4*(f2 gt vhalf) + 8*(f3 gt vhalf)
let fuse_load_done = fdone gt vhalf
let unknown_outputs = unknown_outputs + (abs(f0 - vhalf) lt 0.6*vhalf) + (abs(f1 - vhalf) lt 0.6*vhalf)
let unknown_outputs = unknown_outputs + (abs(f2 - vhalf) lt 0.6*vhalf) + (abs(f3 - vhalf) lt 0.6*vhalf)
let unknown_outputs = unknown_outputs + (abs(fdone - vhalf) lt 0.6*vhalf) + (abs(fen - vhalf) lt 0.6*vhalf)
let unknown_outputs = unknown_outputs + (abs(fout - vhalf) lt 0.6*vhalf)
let failures = failures + (fuse_load_code ne 6) + (fuse_load_done ne 1) + (fen gt vhalf)
echo "fuse_load_code = $&fuse_load_code"
echo "fuse_load_done = $&fuse_load_done"

* Searches
* done rises on the edge at 210 + 300 k ns, and code_out then gives code3
* to code0 in the cycles that follow, so the bits are read 5 ns after each
* edge and the first bit comes round again at 295 ns.
let expected = vector(5)
let expected[0] = 0
let expected[1] = 4
let expected[2] = 11
let expected[3] = 15
let expected[4] = 6
let search_code = vector(5)
let search_ns = vector(5)
let readout_code = vector(5)
let max_search_ns = 0
let k = 0
while k lt 5
  let tstart = 105n + 300n*k
  let tcheck = 290n + 300n*k
  let tbusy = 150n + 300n*k
  let tdone = 1
  meas tran tdone when v(done)=$&vhalf rise=1 td=$&tstart
  meas tran c0 find v(code0) at=$&tcheck
  meas tran c1 find v(code1) at=$&tcheck
  meas tran c2 find v(code2) at=$&tcheck
  meas tran c3 find v(code3) at=$&tcheck
  meas tran cdone find v(done) at=$&tcheck
  meas tran cen find v(trim_en) at=$&tcheck
  meas tran ben find v(trim_en) at=$&tbusy
  let tread = 215n + 300n*k
  meas tran s3 find v(code_out) at=$&tread
  let tread = tread + 20n
  meas tran s2 find v(code_out) at=$&tread
  let tread = tread + 20n
  meas tran s1 find v(code_out) at=$&tread
  let tread = tread + 20n
  meas tran s0 find v(code_out) at=$&tread
  let tread = tread + 20n
  meas tran s4 find v(code_out) at=$&tread
  let search_code[k] = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)
  let search_ns[k] = (tdone - tstart)/1n
  let readout_code[k] = (s0 gt vhalf) + 2*(s1 gt vhalf) + 4*(s2 gt vhalf) + 8*(s3 gt vhalf)
  let unknown_outputs = unknown_outputs + (abs(s0 - vhalf) lt 0.6*vhalf) + (abs(s1 - vhalf) lt 0.6*vhalf)
  let unknown_outputs = unknown_outputs + (abs(s2 - vhalf) lt 0.6*vhalf) + (abs(s3 - vhalf) lt 0.6*vhalf)
  let unknown_outputs = unknown_outputs + (abs(s4 - vhalf) lt 0.6*vhalf)
  let failures = failures + (readout_code[k] ne expected[k]) + ((s4 gt vhalf) ne (s3 gt vhalf))
  let unknown_outputs = unknown_outputs + (abs(c0 - vhalf) lt 0.6*vhalf) + (abs(c1 - vhalf) lt 0.6*vhalf)
  let unknown_outputs = unknown_outputs + (abs(c2 - vhalf) lt 0.6*vhalf) + (abs(c3 - vhalf) lt 0.6*vhalf)
  let unknown_outputs = unknown_outputs + (abs(cdone - vhalf) lt 0.6*vhalf) + (abs(cen - vhalf) lt 0.6*vhalf)
  let failures = failures + (search_code[k] ne expected[k]) + (search_ns[k] gt 200)
  let failures = failures + (cdone lt vhalf) + (cen gt vhalf) + (ben lt vhalf)
  if search_ns[k] gt max_search_ns
    let max_search_ns = search_ns[k]
  end
  let code_k = search_code[k]
  echo "search_code_$&k = $&code_k"
  let code_k = readout_code[k]
  echo "readout_code_$&k = $&code_k"
  let k = k + 1
end
echo "max_search_ns = $&max_search_ns"

* Reset without fuses (blank code 0101), then with fuses 1010
meas tran r0 find v(code0) at=1560n
meas tran r1 find v(code1) at=1560n
meas tran r2 find v(code2) at=1560n
meas tran r3 find v(code3) at=1560n
meas tran rdone find v(done) at=1560n
let reset_code = (r0 gt vhalf) + 2*(r1 gt vhalf) + 4*(r2 gt vhalf) + 8*(r3 gt vhalf)
let reset_done = rdone gt vhalf
meas tran g0 find v(code0) at=1660n
meas tran g1 find v(code1) at=1660n
meas tran g2 find v(code2) at=1660n
meas tran g3 find v(code3) at=1660n
meas tran gdone find v(done) at=1660n
let fuse_reload_code = (g0 gt vhalf) + 2*(g1 gt vhalf) + 4*(g2 gt vhalf) + 8*(g3 gt vhalf)
let fuse_reload_done = gdone gt vhalf
let failures = failures + (reset_code ne 5) + (reset_done ne 0)
let failures = failures + (fuse_reload_code ne 10) + (fuse_reload_done ne 1)
echo "reset_code = $&reset_code"
echo "reset_done = $&reset_done"
echo "fuse_reload_code = $&fuse_reload_code"
echo "fuse_reload_done = $&fuse_reload_done"
echo "unknown_outputs = $&unknown_outputs"
echo "failures = $&failures"
.endc

.end
