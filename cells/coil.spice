* ----------------------------------------------------------------------------
* coil.spice    Lumped off-core coil, Q of 10 at 4 GHz
* ----------------------------------------------------------------------------
* The series resistance also carries the DC bias current, so every coil drop
* is part of the bias design.

.param coil_dc_ratio=1

* DC resistance as a fraction of the 4 GHz loss
* The rest of the loss sits in rac, which lac shunts at DC. lac is ten times
* rac in reactance at 4 GHz, so rac reads within 1% of its value there and
* adds about 0.1 rac of reactance. A tiny floor keeps both finite at a ratio
* of 1.
.subckt coil a b l=1n dc_ratio={coil_dc_ratio}
.param rloss={2*3.14159265*4e9*l/10}
.param racv={max((1-dc_ratio)*rloss, 1e-6)}
l1  a   mid {l}
r1  mid ac  {dc_ratio*rloss}
rac ac  b   {racv}
lac ac  b   {10*racv/(2*3.14159265*4e9)}
.ends coil
