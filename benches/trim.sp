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
* therefore reaches the DAC at the first step, and the search waits 3 us
* for the bias network to settle from that step, as it would have settled
* since power-up on the tester. Starting 30 ns after it ended one code high
* at ss and one code low at ff.
*
* The bias loop recovers from the supply step with a time constant of about
* 150 ns, so I_S is read about 1 us after the step.

.include ../cells/uwb_lna_analog.spice
.include include/trim_sar_cosim.inc

* Coil DC resistance over its 4 GHz loss, which a run can set
.csparam coil_ratio={coil_dc_ratio}

* ----------------------------------------------------------------------------
* Supply and device
* ----------------------------------------------------------------------------

vsup vdd 0 pwl(0 1.2 3140n 1.2 3150n {vdd})
xdut vdd 0 0 0 rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp
+    uwb_lna_analog

* RF ports
rs1 p1 0 50
cb1 p1 rf_in 100p
rs2 rf_out 0 50

* Tester sink
iiref iref 0 1.5m

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Seven clock pulses cover the start edge, the settle cycle and four bits,
* then the clock stops low before the supply step.

vclk clks 0 pulse(0 1.2 3010n 200p 200p 9.8n 20n 7)
rclk clks clk 50
vrst rsts 0 pwl(0 0 5n 0 5.2n 1.2)
rrst rsts rst_n 50
vstart starts 0 pwl(0 0 3015n 0 3015.2n 1.2)
rstart starts start 50

xlogic vdd 0 clk rst_n start cmp 0 0 0 0 0
+      code0 code1 code2 code3 trim_en done code_out trim_sar_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(vdd) v(rf_in) v(done) v(code0) v(code1) v(code2) v(code3) v(trim_en)
tran 1n 4200n 0 5n
wrdata trim.dat v(vdd) v(rf_in) v(done) v(code0) v(code1) v(code2) v(code3) v(trim_en)

rusage totalcputime
.endc

.end
