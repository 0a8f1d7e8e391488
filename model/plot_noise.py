#!/usr/bin/env python3
"""Generates doc/img/phase_noise.png from the model's noise at the typical corner."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import analysis  # noqa: E402
from model.plant import load_params  # noqa: E402

CENTRE_HZ = 800e6
LABELS = {"ring": "ring", "control": "bias, DACs and V-to-I", "swing": "swing loop",
          "reference": "reference", "tdc": "TDC quantisation", "sigma_delta": "sigma-delta"}


def phase_noise_dbc(density_s2):
    """Single-sideband phase noise at 800 MHz from the one-sided time-error density."""
    return 10 * np.log10((2 * np.pi * CENTRE_HZ) ** 2 * np.asarray(density_s2) / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="?", default=str(ROOT / "tests" / "cases" / "model_params_tt.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "phase_noise.png"))
    args = parser.parse_args()
    params = load_params(args.params)
    if not params.get("noise"):
        sys.exit("parameters carry no noise")

    frequencies, parts = analysis.linear_noise(params)
    total = sum(parts.values())
    jitter, (simulated_f, simulated) = analysis.jitter_time_domain(params)
    linear_jitter, each = analysis.jitter_linear(params)

    # PLOT
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, density in parts.items():
        axes.semilogx(frequencies, phase_noise_dbc(density), lw=1,
                      label=f"{LABELS[name]} ({each[name] * 1e12:.1f} ps)")
    axes.semilogx(frequencies, phase_noise_dbc(total), "k--", lw=1.5,
                  label=f"linear sum ({linear_jitter * 1e12:.1f} ps)")
    shown = simulated_f > 0
    axes.semilogx(simulated_f[shown], phase_noise_dbc(simulated[shown]), color="0.6", lw=0.6,
                  label=f"bit-exact loop ({jitter * 1e12:.1f} ps)")
    axes.axvspan(analysis.BAND_LOW_HZ, analysis.BAND_HIGH_HZ, color="0.95", zorder=0)
    axes.set_xlim(1e3, 25e6)
    axes.set_ylim(-150, -60)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    source = "hand-typed test" if "hand-typed" in params.get("about", "").lower() else params.get("source", "")
    axes.set_title(f"Model estimate from {source} parameters at {params.get('corner', '')}, "
                   "rms jitter 10 kHz to 25 MHz in brackets", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"jitter_ps = {jitter * 1e12:.2f}")
    print(f"jitter_linear_ps = {linear_jitter * 1e12:.2f}")


if __name__ == "__main__":
    main()
