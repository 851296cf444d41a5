* ----------------------------------------------------------------------------
* coil.spice    Lumped off-core coil, Q of 10 at 4 GHz
* ----------------------------------------------------------------------------
* The series resistance also carries the DC bias current, so every coil drop
* is part of the bias design.

.param coil_dc_ratio=1

* DC resistance as a fraction of the 4 GHz loss
* The part of the loss that a coil shows at RF only comes from rp across the
* inductance, which reads as (2 pi 4 GHz l)^2 / rp in series at 4 GHz and
* rises with frequency. At the default ratio of 1 rp is open, so the coil is
* the plain series model.
.subckt coil a b l=1n dc_ratio={coil_dc_ratio}
.param rloss={2*3.14159265*4e9*l/10}
l1 a   mid {l}
rp a   mid {(2*3.14159265*4e9*l)**2/max((1-dc_ratio)*rloss, 1e-9)}
r1 mid b   {dc_ratio*rloss}
.ends coil
