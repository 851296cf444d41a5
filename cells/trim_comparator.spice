* ----------------------------------------------------------------------------
* trim_comparator.spice    Sense resistors and StrongARM comparator
* ----------------------------------------------------------------------------

.subckt trim_comparator vdd vss clk irep iref cmp

* ----------------------------------------------------------------------------
* Sense resistors
* ----------------------------------------------------------------------------
* Every unit is the same rppd bar (0.5 um x 20 um, about 10.3 kohm), and
* RSP and RSM each hold 41 in parallel. RSM adds a short wide bar of about
* 1.6% of RSP in series, about half of a DAC step at 27 C; the kickback into
* the unequal capacitance at irep and iref can still end the search one code
* from the nearest. That bar is 1.6% of the total, so its own corner spread
* moves the ratio by less than 0.2%. One unit matches to about 0.7% sigma,
* so each side averages to about 0.11% and the pair to about 0.15%.

* RSP, vdd to irep, 41 units
xrsp1   vdd irep vss rppd w=0.5u l=20u   ; 10.3 kohm unit, 0.7 % sigma
xrsp2   vdd irep vss rppd w=0.5u l=20u
xrsp3   vdd irep vss rppd w=0.5u l=20u
xrsp4   vdd irep vss rppd w=0.5u l=20u
xrsp5   vdd irep vss rppd w=0.5u l=20u
xrsp6   vdd irep vss rppd w=0.5u l=20u
xrsp7   vdd irep vss rppd w=0.5u l=20u
xrsp8   vdd irep vss rppd w=0.5u l=20u
xrsp9   vdd irep vss rppd w=0.5u l=20u
xrsp10  vdd irep vss rppd w=0.5u l=20u
xrsp11  vdd irep vss rppd w=0.5u l=20u
xrsp12  vdd irep vss rppd w=0.5u l=20u
xrsp13  vdd irep vss rppd w=0.5u l=20u
xrsp14  vdd irep vss rppd w=0.5u l=20u
xrsp15  vdd irep vss rppd w=0.5u l=20u
xrsp16  vdd irep vss rppd w=0.5u l=20u
xrsp17  vdd irep vss rppd w=0.5u l=20u
xrsp18  vdd irep vss rppd w=0.5u l=20u
xrsp19  vdd irep vss rppd w=0.5u l=20u
xrsp20  vdd irep vss rppd w=0.5u l=20u
xrsp21  vdd irep vss rppd w=0.5u l=20u
xrsp22  vdd irep vss rppd w=0.5u l=20u
xrsp23  vdd irep vss rppd w=0.5u l=20u
xrsp24  vdd irep vss rppd w=0.5u l=20u
xrsp25  vdd irep vss rppd w=0.5u l=20u
xrsp26  vdd irep vss rppd w=0.5u l=20u
xrsp27  vdd irep vss rppd w=0.5u l=20u
xrsp28  vdd irep vss rppd w=0.5u l=20u
xrsp29  vdd irep vss rppd w=0.5u l=20u
xrsp30  vdd irep vss rppd w=0.5u l=20u
xrsp31  vdd irep vss rppd w=0.5u l=20u
xrsp32  vdd irep vss rppd w=0.5u l=20u
xrsp33  vdd irep vss rppd w=0.5u l=20u
xrsp34  vdd irep vss rppd w=0.5u l=20u
xrsp35  vdd irep vss rppd w=0.5u l=20u
xrsp36  vdd irep vss rppd w=0.5u l=20u
xrsp37  vdd irep vss rppd w=0.5u l=20u
xrsp38  vdd irep vss rppd w=0.5u l=20u
xrsp39  vdd irep vss rppd w=0.5u l=20u
xrsp40  vdd irep vss rppd w=0.5u l=20u
xrsp41  vdd irep vss rppd w=0.5u l=20u

* RSM, vdd to iref, 41 units and the half-step resistor
xrsm1   vdd rsm vss rppd w=0.5u l=20u
xrsm2   vdd rsm vss rppd w=0.5u l=20u
xrsm3   vdd rsm vss rppd w=0.5u l=20u
xrsm4   vdd rsm vss rppd w=0.5u l=20u
xrsm5   vdd rsm vss rppd w=0.5u l=20u
xrsm6   vdd rsm vss rppd w=0.5u l=20u
xrsm7   vdd rsm vss rppd w=0.5u l=20u
xrsm8   vdd rsm vss rppd w=0.5u l=20u
xrsm9   vdd rsm vss rppd w=0.5u l=20u
xrsm10  vdd rsm vss rppd w=0.5u l=20u
xrsm11  vdd rsm vss rppd w=0.5u l=20u
xrsm12  vdd rsm vss rppd w=0.5u l=20u
xrsm13  vdd rsm vss rppd w=0.5u l=20u
xrsm14  vdd rsm vss rppd w=0.5u l=20u
xrsm15  vdd rsm vss rppd w=0.5u l=20u
xrsm16  vdd rsm vss rppd w=0.5u l=20u
xrsm17  vdd rsm vss rppd w=0.5u l=20u
xrsm18  vdd rsm vss rppd w=0.5u l=20u
xrsm19  vdd rsm vss rppd w=0.5u l=20u
xrsm20  vdd rsm vss rppd w=0.5u l=20u
xrsm21  vdd rsm vss rppd w=0.5u l=20u
xrsm22  vdd rsm vss rppd w=0.5u l=20u
xrsm23  vdd rsm vss rppd w=0.5u l=20u
xrsm24  vdd rsm vss rppd w=0.5u l=20u
xrsm25  vdd rsm vss rppd w=0.5u l=20u
xrsm26  vdd rsm vss rppd w=0.5u l=20u
xrsm27  vdd rsm vss rppd w=0.5u l=20u
xrsm28  vdd rsm vss rppd w=0.5u l=20u
xrsm29  vdd rsm vss rppd w=0.5u l=20u
xrsm30  vdd rsm vss rppd w=0.5u l=20u
xrsm31  vdd rsm vss rppd w=0.5u l=20u
xrsm32  vdd rsm vss rppd w=0.5u l=20u
xrsm33  vdd rsm vss rppd w=0.5u l=20u
xrsm34  vdd rsm vss rppd w=0.5u l=20u
xrsm35  vdd rsm vss rppd w=0.5u l=20u
xrsm36  vdd rsm vss rppd w=0.5u l=20u
xrsm37  vdd rsm vss rppd w=0.5u l=20u
xrsm38  vdd rsm vss rppd w=0.5u l=20u
xrsm39  vdd rsm vss rppd w=0.5u l=20u
xrsm40  vdd rsm vss rppd w=0.5u l=20u
xrsm41  vdd rsm vss rppd w=0.5u l=20u
xrsms   rsm iref vss rppd w=40u l=0.33u   $ about 3.9 ohm, the half step

* ----------------------------------------------------------------------------
* Sense node capacitors
* ----------------------------------------------------------------------------
* The input pair pulls charge from both sense nodes as the tail switches, a
* dip of up to 150 mV on the bare 250 ohm nodes. RSM is 1.6% larger than
* RSP, so the two dips differ, and without these caps the threshold moved by
* 0.5 to 3 mV. Equal 2 pF caps to vdd take the kick as charge on matched caps
* and still settle a code step well within 10 ns (about 0.65 ns).

xcsp1   irep  vdd   cap_cmim w=18u l=18u   ; 0.49 pF unit, four a node
xcsp2   irep  vdd   cap_cmim w=18u l=18u
xcsp3   irep  vdd   cap_cmim w=18u l=18u
xcsp4   irep  vdd   cap_cmim w=18u l=18u
xcsm1   iref  vdd   cap_cmim w=18u l=18u
xcsm2   iref  vdd   cap_cmim w=18u l=18u
xcsm3   iref  vdd   cap_cmim w=18u l=18u
xcsm4   iref  vdd   cap_cmim w=18u l=18u

* ----------------------------------------------------------------------------
* Clock inversion
* ----------------------------------------------------------------------------
* The NMOS StrongARM evaluates on a high clock, so clk is inverted to strobe
* it on the falling edge of clk. Junction areas of every MOS below are left
* at zero, so the kit computes them from w and ng.

xmclkn  clkb  clk   vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=2   ; sharp strobe edge
xmclkp  clkb  clk   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=4   ; rise matched to the fall

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* A higher iref pulls outb low, which sets cmp.

* tail
* The tail is kept weak so that the pair stays near moderate inversion while
* it integrates. A strong tail (8 um) ran the pair at a large overdrive, and
* the low gain let the latch mismatch through as about 3 mV of offset.
xmtail  tail  clkb  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   ; sets the pair overdrive

* input pair
* Four repeated instances a side average the length error, which the kit
* draws once per instance.
xmina1  xa    irep  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8   ; 32 um2 a side, 0.7 mV VT sigma
xmina2  xa    irep  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8
xmina3  xa    irep  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8
xmina4  xa    irep  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8
xminb1  xb    iref  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8
xminb2  xb    iref  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8
xminb3  xb    iref  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8
xminb4  xb    iref  tail  vss  sg13_lv_nmos w=16u   l=0.5u  ng=8

* cross-coupled pair
xmlna   outa  outb  xa    vss  sg13_lv_nmos w=6u    l=0.6u  ng=2   ; 3.6 um2, latch offset under the pair gain
xmlnb   outb  outa  xb    vss  sg13_lv_nmos w=6u    l=0.6u  ng=2
xmlpa   outa  outb  vdd   vdd  sg13_lv_pmos w=6u    l=0.6u  ng=2   ; same area as the nmos
xmlpb   outb  outa  vdd   vdd  sg13_lv_pmos w=6u    l=0.6u  ng=2

* reset
xmrsa   outa  clkb  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; resets within 1 ns
xmrsb   outb  clkb  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xmrxa   xa    clkb  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; clears the pair drains between strobes
xmrxb   xb    clkb  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------
* Each latch output drives a buffer, never a nand2 directly. The load of a
* nand2 input depends on the state held on its other input, and driven
* directly it gave about 2 mV of hysteresis. Both buffers drive pin A, so the
* two sides stay equal. Both outputs return high in reset, and the pair of
* nand2 gates holds cmp until the next decision.

xbufa   outa_b  outa    vdd   vss   sg13g2_buf_1
xbufb   outb_b  outb    vdd   vss   sg13g2_buf_1
xnset   cmp     outb_b  cmpb  vdd  vss  sg13g2_nand2_1
xnrst   cmpb    outa_b  cmp   vdd  vss  sg13g2_nand2_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xcwclk  clk   vss  cparasitic c=3f
xcwclkb clkb  vss  cparasitic c=8f
xcwrep  irep  vss  cparasitic c=10f
xcwref  iref  vss  cparasitic c=10f
xcwtail tail  vss  cparasitic c=5f
xcwxa   xa    vss  cparasitic c=3f
xcwxb   xb    vss  cparasitic c=3f
xcwouta outa  vss  cparasitic c=3f
xcwoutb outb  vss  cparasitic c=3f
xcwbufa outa_b vss cparasitic c=3f
xcwbufb outb_b vss cparasitic c=3f
xcwcmp  cmp   vss  cparasitic c=3f
xcwcmpb cmpb  vss  cparasitic c=3f

.ends trim_comparator
