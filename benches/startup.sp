UWB LNA bias start-up
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up from 0 V and from forced-off
* ----------------------------------------------------------------------------
* Two copies run side by side at the reset code. The first sees a supply
* ramp from 0 V in 1 us. The second has its supply up while bench devices
* hold the reference loop off (vbp at vdd, the nMOS gates at vss), and they
* release it at 4 us. The forced case is the one that proves the start-up,
* because a fast ramp can start the loop through capacitive coupling alone.
* The run starts from an operating point, which the hold devices keep off.

.include ../cells/uwb_lna_analog.spice

.param vdd=1.2

* Ramp case
vramp vdd_r 0 pwl(0 0 1u {vdd})
xramp vdd_r 0 0 0 rf_r out_r iref_r clk_r code0_r code1_r code2_r code3_r ten_r cmp_r uwb_lna_analog
rsr p_r 0 50
cbr p_r rf_r 100p
rlr out_r 0 50
rc3r code3_r 0 50
rc2r code2_r vdd_r 50
rc1r code1_r 0 50
rc0r code0_r vdd_r 50
rtenr ten_r 0 50
rclkr clk_r 0 50
xloadr cmpl_r cmp_r vdd_r 0 sg13g2_buf_1

* Forced case
vup vdd_f 0 {vdd}
xforced vdd_f 0 0 0 rf_f out_f iref_f clk_f code0_f code1_f code2_f code3_f ten_f cmp_f uwb_lna_analog
rsf p_f 0 50
cbf p_f rf_f 100p
rlf out_f 0 50
rc3f code3_f 0 50
rc2f code2_f vdd_f 50
rc1f code1_f 0 50
rc0f code0_f vdd_f 50
rtenf ten_f 0 50
rclkf clk_f 0 50
xloadf cmpl_f cmp_f vdd_f 0 sg13g2_buf_1
vhold hold 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
vholdn holdn 0 pwl(0 0 4u 0 4.01u {vdd})
xfp xforced.vbp holdn vdd_f vdd_f sg13_lv_pmos w=20u l=0.13u
xfn1 xforced.xbias.vnc hold 0 0 sg13_lv_nmos w=4u l=0.13u
xfn2 xforced.xbias.n1 hold 0 0 sg13_lv_nmos w=4u l=0.13u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_r) v(rf_f)
tran 10n 10u 0 20n
wrdata startup.dat v(rf_r) v(rf_f)
.endc

.end
