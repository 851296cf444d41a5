* ----------------------------------------------------------------------------
* output_buffer.spice    Source follower into 50 ohm
* ----------------------------------------------------------------------------

.subckt output_buffer vdd vss vss_out cc2_in vb5 rf_out

* Follower
* 264u/0.13u gives gm near 60 mS at 7 mA, so the gain into 50 ohm is near 0.7.
* Its gate capacitance is tuned out by L7.
xm4 vdd g4 s4 vss sg13_lv_nmos w=264u l=0.13u ng=48

* Current sink
* Mirrors M5D 35 to 1. s4 sits one VGS of M4 below vdd, about 0.40 V above
* vss_out at 1.08 V on both slow corners. ss_hot is the tight case, because
* the reference raises the sink current with temperature (7.0 mA there, 4.7 mA
* at ss_cold) while the mobility falls. At the least length VDSAT is 0.25 V
* at ss_hot, 0.20 V at ss_cold and 0.24 V at tt, which leaves 157 mV of
* VDS - VDSAT at ss_hot. At 0.3u the same width left 80 mV there. A wider
* sink at 0.2u reached the same margin but cost 0.2 dB of S21 at ss_cold,
* through its larger drain on s4 and the longer s4 lines of its row.
xm5 s4 vb5 vss_out vss sg13_lv_nmos w=140u l=0.13u ng=28

* AC-coupled gate, biased to vdd
* A DC-coupled follower would leave the sink without headroom.
xcc2 cc2_in g4 cap_cmim w=26u l=26u    $ 1 pF
xrg4 vdd g4 vss rppd w=1u l=40u        $ about 10 kohm

* Output coupling
xcout s4 rf_out cap_cmim w=58u l=58u   $ 5 pF, 10 ohm at 3.1 GHz

.ends output_buffer
