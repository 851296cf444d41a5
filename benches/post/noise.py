# ----------------------------------------------------------------------------
# noise.py    Noise figure from the noise bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tools import rfmeasure as rf

BAND = (3.1e9, 4.85e9)


def main(folder):
    freq, vectors = rf.read_wrdata(folder / "noise.dat", ["inoise_spectrum"])
    figure = rf.noise_figure_db(rf.in_band(freq, vectors["inoise_spectrum"], *BAND))
    print(f"nf_max_db = {rf.worst(figure, 'max'):.4f}")
    print(f"nf_min_db = {rf.worst(figure, 'min'):.4f}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
