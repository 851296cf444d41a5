* ----------------------------------------------------------------------------
* lna_core.spice    Drawn core of the lower-band UWB LNA
* ----------------------------------------------------------------------------

.subckt lna_core vdd vss vss_in vss_out rf_in rf_out d1 x cc1_out g2 r2_top vdd_load d2 cc2_in
+ itrim ig2 ibuf irep trim_en

* Grounds
* vss carries the bias, the bulks and every substrate tie. The input stage and
* C1 return on vss_in, the follower sink and the decoupling on vss_out. The
* follower's load current then stays out of the leads under M1's gate and
* bulk, where it closed a loop from the output back to the input.

xinput  vss vss_in rf_in d1 x itrim input_stage
xgain   vdd vss vss_in d1 x cc1_out g2 ig2 r2_top vdd_load d2 gain_stage
xbuffer vdd vss vss_out cc2_in ibuf rf_out output_buffer
xbias   vdd vss itrim ig2 ibuf irep trim_en bias_mirrors
xdecap  vdd vss vss_out supply_decap

.ends lna_core
