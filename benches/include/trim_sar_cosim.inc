* ----------------------------------------------------------------------------
* trim_sar_cosim.inc    Co-simulated trim_sar logic between analog bridges
* ----------------------------------------------------------------------------
* The including deck must define .param vdd (the corner supply), because the
* output levels follow it. The logic is build/rtl/trim_sar.vvp from make rtl.

.subckt trim_sar_logic vdd vss clk rst_n start cmp fuse0 fuse1 fuse2 fuse3
+ fuse_valid code0 code1 code2 code3 trim_en done code_out

* Input bridges
* Both thresholds sit at vdd/2. A gap between them would pass an unknown
* level on every edge, and 0 to X already counts as a clock edge in Verilog.
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss)
+    %vd(fuse3 vss) %vd(fuse2 vss) %vd(fuse1 vss) %vd(fuse0 vss)
+    %vd(fuse_valid vss)]
+   [d_clk d_rst_n d_start d_cmp d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_fuse_valid]
+   trim_sar_in
.model trim_sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p

* Logic
* Bits are listed MSB first, inputs[8] (clk) down to inputs[0] (fuse_valid),
* and outputs[6] (code_out) down to outputs[0] (code0).
acore [d_clk d_rst_n d_start d_cmp d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_fuse_valid]
+     [d_code_out d_done d_trim_en d_code3 d_code2 d_code1 d_code0]
+     trim_sar_vvp
.model trim_sar_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=10p

* Output bridges
* An unknown output is driven to mid-supply, so a check of the rail levels
* sees it.
aout [d_code_out d_done d_trim_en d_code3 d_code2 d_code1 d_code0]
+    [%vd(code_out vss) %vd(done vss) %vd(trim_en vss) %vd(code3 vss)
+     %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+    trim_sar_out
.model trim_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

.ends trim_sar_logic
