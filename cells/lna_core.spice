* ----------------------------------------------------------------------------
* lna_core.spice    Drawn core of the lower-band UWB LNA
* ----------------------------------------------------------------------------

.subckt lna_core vdd vss vss_in vss_out rf_in rf_out d1 x cc1_out g2 r2_top vdd_load d2 cc2_in
+ itrim ig2 ibuf irep trim_en

* Grounds
* vss is the RF ground. It carries the bias, the bulks, every substrate tie,
* the decoupling, C1 and Cf, so M2's signal current closes on the chip
* and the follower's returns through the vss lead. vss_in holds only L1 and
* Cg1, the reference of the common-gate input, and vss_out only the sink.
* With C1 and the decoupling on those two, M2's current flowed in the vss_in
* and vss leads, and K fell below 0 with ground leads of 0.4 nH.

xinput  vss vss_in rf_in d1 x itrim input_stage
xgain   vdd vss d1 x cc1_out g2 ig2 r2_top vdd_load d2 gain_stage
xbuffer vdd vss vss_out cc2_in ibuf rf_out output_buffer
xbias   vdd vss itrim ig2 ibuf irep trim_en bias_mirrors
xdecap  vdd vss supply_decap

.ends lna_core
