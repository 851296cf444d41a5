# ----------------------------------------------------------------------------
# stack.py    Stack-current reading shared by the bench posts
# ----------------------------------------------------------------------------
# The benches read the stack current from the DC drop across L1. Its loss
# follows cells/coil.spice and the L1 value of cells/uwb_lna_analog.spice.

import math
import os

L1 = 3.4e-9
R_L1 = 2 * math.pi * 4e9 * L1 / 10
I_REF = 1.5e-3
I_NOM = 2 * I_REF

# Default of coil_dc_ratio in cells/coil.spice
COIL_DC_RATIO = 1.0


def l1_dc_resistance():
    """DC resistance of L1 in this run, which may set coil_dc_ratio."""
    for name in ("SIGNOFF_COIL_DC_RATIO", "SIGNOFF_coil_dc_ratio"):
        if name in os.environ:
            return R_L1 * float(os.environ[name])
    return R_L1 * COIL_DC_RATIO
