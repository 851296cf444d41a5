* ----------------------------------------------------------------------------
* coil.spice    Lumped off-core coil, Q of 10 at 4 GHz
* ----------------------------------------------------------------------------
* The series resistance also carries the DC bias current, so every coil drop
* is part of the bias design.

.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*4e9*l/10}
.ends coil
