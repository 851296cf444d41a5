# ----------------------------------------------------------------------------
# plot_datasheet.py    Datasheet curves from the tt sparam and noise runs
# ----------------------------------------------------------------------------
# Writes doc/img/sparam_tt.png and doc/img/noise_tt.png from the data that
# `signoff sim signoff/uwb_lna.toml sparam --corner tt` and the noise bench
# leave under build/signoff (make plots runs the benches first).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import rfmeasure as rf

RUNS = ROOT / "build" / "signoff"
IMAGES = ROOT / "doc" / "img"
BAND = (3.1, 4.85)


def shade_band(axes):
    axes.axvspan(*BAND, color="0.92", zorder=0)


def sparam_plot():
    from benches.post.sparam import s_parameters
    folder = RUNS / "uwb_lna.sim.sparam" / "spec" / "sparam" / "tt"
    freq, s11, s21, s12, s22, _ = s_parameters(folder / "forward.dat", folder / "reverse.dat")
    ghz = freq / 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for axes in (top, bottom):
        shade_band(axes)
        axes.grid(True, color="0.8")
    top.plot(ghz, rf.db20(s21), label="S21")
    top.plot(ghz, rf.db20(s11), label="S11")
    top.plot(ghz, rf.db20(s22), label="S22")
    top.plot(ghz, rf.db20(s12), label="S12")
    top.set_ylabel("dB")
    top.set_ylim(-60, 25)
    top.legend(loc="lower right", ncol=2)
    top.set_title("S-parameters after trim, tt, extracted core")
    bottom.semilogy(ghz, rf.rollett_k(s11, s21, s12, s22), label="K")
    bottom.semilogy(ghz, rf.edwards_sinsky_mu(s11, s21, s12, s22), label="mu")
    bottom.set_ylabel("Stability factor")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.legend(loc="upper right")
    bottom.set_xlim(0, 12)
    figure.tight_layout()
    figure.savefig(IMAGES / "sparam_tt.png", dpi=90)


def noise_plot():
    folder = RUNS / "uwb_lna.sim.noise" / "spec" / "noise" / "tt"
    freq, vectors = rf.read_wrdata(folder / "noise.dat", ["inoise_spectrum"])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    shade_band(axes)
    axes.grid(True, color="0.8")
    axes.plot(freq / 1e9, rf.noise_figure_db(vectors["inoise_spectrum"]))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure after trim, tt, extracted core")
    figure.tight_layout()
    figure.savefig(IMAGES / "noise_tt.png", dpi=90)


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    sparam_plot()
    noise_plot()
