* ----------------------------------------------------------------------------
* lna_core.spice    Drawn core of the lower-band UWB LNA
* ----------------------------------------------------------------------------

.subckt lna_core vdd vss rf_in rf_out d1 x cc1_out g2 r2_top d2 cc2_in
+ itrim ig2 ibuf irep trim_en

xinput  vss rf_in d1 x itrim input_stage
xgain   vss d1 x cc1_out g2 ig2 r2_top d2 gain_stage
xbuffer vdd vss cc2_in ibuf rf_out output_buffer
xbias   vdd vss itrim ig2 ibuf irep trim_en bias_mirrors

.ends lna_core
