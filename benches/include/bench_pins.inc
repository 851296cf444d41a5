* ----------------------------------------------------------------------------
* bench_pins.inc    Static drive of the logic pins and tester sink
* ----------------------------------------------------------------------------
* Every logic pin is driven through 50 ohm, and cmp is loaded with the
* kit buffer that the search logic presents.

vc0 c0s 0 {vdd}
rc0 c0s code0 50
vc1 c1s 0 0
rc1 c1s code1 50
vc2 c2s 0 {vdd}
rc2 c2s code2 50
vc3 c3s 0 0
rc3 c3s code3 50
vten tens 0 0
rten tens trim_en 50
vclk clks 0 0
rclk clks clk 50
xcmpload cmp_load cmp vdd 0 sg13g2_buf_1
iiref iref 0 0
