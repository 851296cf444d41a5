# ----------------------------------------------------------------------------
# plot_layout.py    Datasheet picture of the drawn core
# ----------------------------------------------------------------------------
# Writes doc/img/lna_core_layout.png from build/gds/lna_core.gds (make plots
# draws the GDS first).

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, image, pixels=700):
    if not Path(gds).is_file():
        raise SystemExit(f"plot_layout: {gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image), pixels, pixels)


if __name__ == "__main__":
    main(ROOT / "build" / "gds" / "lna_core.gds", ROOT / "doc" / "img" / "lna_core_layout.png")
