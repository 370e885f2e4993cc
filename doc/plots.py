"""Datasheet plots from the AC files of the last sign-off run; run from the project's root."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kolgmc.measure import f3db, fit_lowpass2, read_ac  # noqa: E402

RUN = Path("build/signoff/kolgmc/spec/trim")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "fs_hot")
OUT = Path("doc")


def responses(corner):
    folder = RUN / corner
    if not (folder / "ac_0.txt").is_file():
        raise SystemExit(f"{folder} holds no AC files; run 'make signoff' first")
    return [read_ac(folder / f"ac_{code}.txt") for code in range(32)]


def main():
    data = {corner: responses(corner) for corner in CORNERS}
    fo = {corner: np.array([f3db(freq, h) for freq, h in curves]) for corner, curves in data.items()}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner, curves in data.items():
        q = [fit_lowpass2(freq, h, value / 10, value * 2)[1] for (freq, h), value in zip(curves, fo[corner])]
        top.semilogy(range(32), fo[corner] / 1e6, marker=".", label=corner)
        bottom.plot(range(32), q, marker=".", label=corner)
    top.axhspan(9.7, 10.3, color="0.85")
    top.set_ylabel("-3 dB frequency (MHz)")
    bottom.axhspan(0.6363, 0.7777, color="0.9")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("trim code")
    top.legend(fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("kolgmc trim map, extracted core, sign-off run")
    figure.tight_layout()
    figure.savefig(OUT / "trim_map.png", dpi=90)

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, curves in data.items():
        best = int(np.argmin(np.abs(fo[corner] - 10e6)))
        freq, h = curves[best]
        gain = 20 * np.log10(np.abs(h) / np.abs(h[np.argmin(np.abs(freq - 100e3))]))
        axis.semilogx(freq, gain, label=f"{corner}, code {best}")
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain against 100 kHz (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("kolgmc response at the best code, extracted core")
    figure.tight_layout()
    figure.savefig(OUT / "response.png", dpi=90)


main()
