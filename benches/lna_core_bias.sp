LNA core bias point, alone
* ----------------------------------------------------------------------------
* lna_core_bias.sp    Input-stage current of the core by itself
* ----------------------------------------------------------------------------
* The bias inputs come from bench sources on vdd, as the DAC and the
* reference feed them, each with 100 kohm of output resistance. The replica
* is off (trim_en low) and irep is loaded with the comparator's sense
* resistor. vss_in returns through a 0 V source so that its current is the
* coil current of L1 at DC.

.include ../cells/lna_core.spice
.include ../cells/coil.spice

.param vdd=1.2

vsup vdd 0 {vdd}
vsin vss_in 0 0

xdut vdd 0 vss_in 0 rf_in rf_out d1 x cc1_out g2 r2_top vdd_load d2 cc2_in
+ itrim ig2 ibuf irep trim_en lna_core

* Off-core coils
xl1 rf_in vss_in coil l=3.4n
xl4 d1 x       coil l=2.2n
xl5 cc1_out g2 coil l=0.05n
xl6 vdd_load r2_top coil l=5.7n
xl7 d2 cc2_in  coil l=5.0n

* RF ports
rin  rf_in  pin 50
cin  pin    0   100p
rout rf_out 0   50

* Bias sources
iitrim vdd itrim 143u
ritrim vdd itrim 100k
iig2   vdd ig2   100u
rig2   vdd ig2   100k
iibuf  vdd ibuf  200u
ribuf  vdd ibuf  100k

* Replica off, sense load
vten ten 0 0
rten ten trim_en 50
rrep vdd irep 250

.control
set num_threads=1
op
let i_l1_ma = i(vsin) * 1000
print i_l1_ma
.endc

.end
