# ----------------------------------------------------------------------------
# stack.py    Stack-current reading shared by the bench posts
# ----------------------------------------------------------------------------
# The benches read the stack current from the DC drop across L1. Its loss
# follows cells/coil.spice and the L1 value of cells/uwb_lna_analog.spice.

import math

L1 = 3.4e-9
R_L1 = 2 * math.pi * 4e9 * L1 / 10
I_REF = 1.5e-3
I_NOM = 2 * I_REF
