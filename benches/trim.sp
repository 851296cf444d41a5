UWB LNA trim accuracy with the co-simulated search
* ----------------------------------------------------------------------------
* trim.sp    Trim accuracy with the real search
* ----------------------------------------------------------------------------
* The run starts from an operating point at 1.2 V with the clock low, so
* the comparator evaluates in the operating point and its latches start
* from a definite state. The search runs at 27 C and 1.2 V,
* then the supply moves to {vdd}.
*
* The logic outputs are low in the operating point, because the
* co-simulation first runs at the start of the transient. The reset code
* therefore reaches the DAC at the first step, and the search waits 2 us
* for the bias network to settle from that step, as it would have settled
* since power-up on the tester. Starting 30 ns after it ended one code high
* at ss and one code low at ff. Without the clock, every bias node is within
* 10 uV of its final value 1.07 us after that step and within 0.1 uV after
* 2 us at tt, ss and ff, and the comparator input at each bit decision
* lies within 1 uV of its value after a 3 us wait.
*
* The bias loop recovers from the supply step with a time constant of 150
* to 190 ns, so I_S is read 1.06 us after the step. At ss and 1.08 V it is
* then still about 0.12% short of its value 3 us after the step, and its
* drift over the 200 ns before reaches 0.25%, half of what the post allows.
* A read at 0.8 us would be 0.47% short there.

.include ../cells/uwb_lna_analog.spice
.include include/trim_sar_cosim.inc

* Coil DC resistance over its 4 GHz loss, which a run can set
.csparam coil_ratio={coil_dc_ratio}

* Integration
* With XSPICE devices present ngspice cuts the truncation tolerance to 1, and
* reltol 1e-4 puts the charge floor of that check (reltol times chgtol) ten
* times below the stock 1e-17 C. This run restores both stock values and
* takes the trapezoidal rule, which needs a quarter of the Newton
* iterations. The comparator input at each bit decision then lies within
* 0.03 mV of a gear run at reltol 2e-5 at tt, ss and ff. Gear at the old
* settings is up to 0.12 mV off, and gear at a tolerance of 7 up to 0.49 mV,
* against a last-bit margin of 0.2 mV at ss.
.option method=trap xtrtol=7 chgtol=1e-13

* ----------------------------------------------------------------------------
* Supply and device
* ----------------------------------------------------------------------------

vsup vdd 0 pwl(0 1.2 2140n 1.2 2150n {vdd})
xdut vdd 0 0 0 rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp
+    uwb_lna_analog

* RF ports
rs1 p1 0 50
cb1 p1 rf_in 100p
rs2 rf_out 0 50

* Tester sink
iiref iref 0 1.5m

* Window marks
* The corners of this source put timepoints at the start of the two 20 ns
* windows that the post averages, 200 ns apart and the last ending with the
* run, so they must move with the end of the run. The 50 ns steps of the settled
* tail would leave the windows nearly empty.
vmark mark 0 pwl(0 0 2980n 0 3000n 0 3180n 0)

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Seven clock pulses cover the start edge, the settle cycle and four bits,
* then the clock stops low before the supply step.

vclk clks 0 pulse(0 1.2 2010n 200p 200p 9.8n 20n 7)
rclk clks clk 50
vrst rsts 0 pwl(0 0 5n 0 5.2n 1.2)
rrst rsts rst_n 50
vstart starts 0 pwl(0 0 2015n 0 2015.2n 1.2)
rstart starts start 50

xlogic vdd 0 clk rst_n start cmp 0 0 0 0 0
+      code0 code1 code2 code3 trim_en done code_out trim_sar_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The clock's corners and the window marks place the timepoints that
* matter, so the 50 ns cap on the step binds only in the waits.
save v(vdd) v(rf_in) v(done) v(code0) v(code1) v(code2) v(code3) v(trim_en)
tran 1n 3200n 0 50n
wrdata trim.dat v(vdd) v(rf_in) v(done) v(code0) v(code1) v(code2) v(code3) v(trim_en)

rusage totalcputime
.endc

.end
