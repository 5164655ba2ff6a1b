"""The datasheet's curves from the model (model/loop.py), written as small PNGs.

    PYTHONPATH=. python3 scripts/datasheet_plots.py docs        (make datasheet)

docs/ds_spectrum.png: the ideal loop's output spectrum for a -6 dBFS tone, 65536 points, Hann
window, with the noise transfer function |1 - z^-1|^2 scaled to the quantisation noise of a one-bit
quantiser of effective gain 8 (architecture, Signal path).
docs/ds_sqnr_osr.png: the ideal loop's SQNR against OSR 32-256 at -6 dBFS from the same one record
(tone bin 53), with its least-squares line; bench model_ideal takes its slope from the in-band noise
averaged over 63 such records (tone bins 3-127), since one record's slope moves with the bin.
Both come from the ideal model alone: no block run feeds them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.loop import hann, modulate, sndr_db, tone  # noqa: E402

N = 65536
K = 53                       # 2.07 kHz at 2.56 MHz, odd and coprime with N
FS = 2.56e6
OSRS = (32, 64, 128, 256)


def spectrum(out):
    d, _, _ = modulate(tone(N, K, 0.5))
    w = hann(N)
    spec = np.abs(np.fft.rfft(d * w)) ** 2
    spec /= spec[K - 1:K + 2].sum()                  # the tone's power (three bins) at 0 dB
    f = np.arange(spec.size) * FS / N
    # Quantisation error of power 1/3 (uniform over +-1) through |NTF|^2 = |1 - z^-1|^4. Per bin of
    # the Hann-windowed record, white noise of power s^2 gives s^2 N 3/8; the tone of amplitude 1/2
    # gives (N/8)^2 1.5 over its three bins. So the floor, relative to the tone, is s^2 |NTF|^2 16/N.
    ntf2 = np.abs(1 - np.exp(-2j * np.pi * f / FS)) ** 4
    floor = (1 / 3) * ntf2 * 16 / N
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.semilogx(f[1:], 10 * np.log10(spec[1:] + 1e-30), lw=0.5, color="tab:blue", label="model output")
    ax.semilogx(f[1:], 10 * np.log10(floor[1:] + 1e-30), lw=1.0, color="tab:red",
                label="NTF $|1-z^{-1}|^2$, one-bit noise")
    ax.axvline(FS / (2 * 128), color="k", lw=0.8, ls="--", label="10 kHz band edge")
    ax.set_xlim(FS / N, FS / 2)
    ax.set_ylim(-180, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dB relative to the tone")
    ax.set_title(f"Ideal loop, -6 dBFS at {K * FS / N / 1e3:.2f} kHz, SQNR {sndr_db(d, K, 128):.1f} dB "
                 "(model)", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "ds_spectrum.png")
    plt.close(fig)


def sqnr_osr(out):
    d, _, _ = modulate(tone(N, K, 0.5))
    sq = [sndr_db(d, K, osr) for osr in OSRS]
    x = np.log2(OSRS)
    slope, icept = np.polyfit(x, sq, 1)
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    ax.plot(OSRS, sq, "o", color="tab:blue", label="ideal loop, one record")
    ax.plot(OSRS, slope * x + icept, "-", color="tab:gray", lw=0.8,
            label=f"least squares: {slope:.2f} dB per octave")
    ax.set_xscale("log", base=2)
    ax.set_xticks(OSRS)
    ax.set_xticklabels([str(o) for o in OSRS])
    ax.set_xlabel("OSR")
    ax.set_ylabel("SQNR (dB), -6 dBFS")
    ax.set_title("SQNR against OSR (model)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "ds_sqnr_osr.png")
    plt.close(fig)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 scripts/datasheet_plots.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[0])
    if not out.is_dir():
        print(f"datasheet_plots: {out} is not a folder", file=sys.stderr)
        return 1
    spectrum(out)
    sqnr_osr(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
