* ----------------------------------------------------------------------------
* uwb_lna_analog.spice    Analog top with coils and logic buffers
* ----------------------------------------------------------------------------
* Coil values are set with the core sizes. Each coil carries its own series
* loss (Q of 10 at 4 GHz), and L1 to L7 also carry the stack current.

.subckt uwb_lna_analog vdd vss vss_in vss_out rf_in rf_out iref clk code0 code1 code2 code3
+ trim_en cmp

* Logic pin buffers
xbc0 code0_i code0 vdd vss sg13g2_buf_1
xbc1 code1_i code1 vdd vss sg13g2_buf_1
xbc2 code2_i code2 vdd vss sg13g2_buf_1
xbc3 code3_i code3 vdd vss sg13g2_buf_1
xben trim_en_i trim_en vdd vss sg13g2_buf_1
xbck clk_i clk vdd vss sg13g2_buf_1
xbcm cmp cmp_i vdd vss sg13g2_buf_1

* Bias and trim
xbias vdd vss vbp vbpc ig2 ibuf bias_gen
xdac  vdd vss vbp vbpc code0_i code1_i code2_i code3_i itrim trim_dac
xcmp  vdd vss clk_i irep iref cmp_i trim_comparator

* Core
xcore vdd vss vss_in vss_out rf_in rf_out d1 x cc1_out g2 r2_top vdd_load d2 cc2_in itrim ig2 ibuf
+ irep trim_en_i lna_core

* Off-core coils
xl1 rf_in vss_in coil l=3.4n    $ resonates the input capacitance near 3.9 GHz
xl4 d1 x       coil l=2.3n    $ first-stage load, resonates d1 with Cgs2 and the drawn d1 and x wiring
xl5 cc1_out g2 coil l=0.05n   $ a short route, the drawn g2 wiring took over its peaking
xl6 vdd_load r2_top coil l=6.6n    $ with R2, a damped resonant load that lifts the band edges
xl7 d2 cc2_in  coil l=5.4n    $ series peaking into the follower gate

.ends uwb_lna_analog
