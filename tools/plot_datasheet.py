# ----------------------------------------------------------------------------
# plot_datasheet.py    Datasheet curves from the tt sparam and noise runs
# ----------------------------------------------------------------------------
# Writes the curves under doc/img from the data that the sparam, noise and
# trim_step benches at tt leave under build/signoff, and the tone sweep of
# make iip3-sweep under build/review (make plots runs them first).

import re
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
SWEEP = ROOT / "build" / "review" / "iip3_sweep" / "spec" / "iip3_sweep" / "ss_cold" / "command.log"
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


def trim_step_plot():
    folder = RUNS / "uwb_lna.sim.trim_step" / "spec" / "trim_step" / "tt"
    deck = (ROOT / "benches" / "trim_step.sp").read_text()
    currents = [float(value) for value in re.search(r"foreach iref_search (.+)", deck)[1].split()]
    errors = [float(value) for value in
              re.findall(r"^step_error_pct\s*=\s*(\S+)", (folder / "run.log").read_text(), re.MULTILINE)]
    if len(errors) != len(currents):
        raise ValueError(f"trim_step printed {len(errors)} errors for {len(currents)} currents")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.grid(True, color="0.8")
    axes.plot(1e3 * np.array(currents), errors, "o-")
    axes.set_xlabel("Tester current I_REF (mA)")
    axes.set_ylabel("I_S error after trim (%)")
    axes.set_title("Trim across one DAC step, tt, extracted core")
    figure.tight_layout()
    figure.savefig(IMAGES / "trim_step_tt.png", dpi=90)


def sweep_plot():
    rows = []
    for line in SWEEP.read_text().splitlines():
        fields = line.split()
        if len(fields) == 7 and re.fullmatch(r"-?\d+\.\d", fields[0]):
            rows.append([float(field) for field in fields])
    if len(rows) < 5:
        raise ValueError(f"{SWEEP}: {len(rows)} sweep rows")
    level, gain, _, third, margin, sink_margin, _ = np.array(rows).T
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for axes in (top, bottom):
        axes.grid(True, color="0.8")
    top.plot(level, gain, "o-", label="Gain")
    top.set_ylabel("Gain at 4 GHz (dB)")
    third_axes = top.twinx()
    third_axes.plot(level, third, "s--", color="C1", label="Third harmonic")
    third_axes.set_ylabel("Third harmonic (dBc)")
    top.set_title("Single tone at 4 GHz, ss_cold, extracted core")
    bottom.plot(level, margin, "o-", color="C2", label="M1")
    bottom.plot(level, sink_margin, "s--", color="C3", label="M5")
    bottom.axhline(0, color="0.4", linewidth=0.8)
    bottom.legend()
    bottom.set_ylabel("Least VDS - VDSAT (mV)")
    bottom.set_xlabel("Available input power (dBm)")
    figure.tight_layout()
    figure.savefig(IMAGES / "tone_sweep_ss_cold.png", dpi=90)


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    sparam_plot()
    noise_plot()
    trim_step_plot()
    sweep_plot()
