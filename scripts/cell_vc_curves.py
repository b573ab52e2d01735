#!/usr/bin/env python3
"""Cell A's error at I2 = 10 uA against Vc, with the Vc string's taps, at five corners.

Writes doc/plots/cell_error_vc.png and prints the code the production Vc search lands on at each.
"""
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import records  # noqa: E402

ROOT = records.ROOT
from trim import TrimError, trim_vc  # noqa: E402

# label: process, temperature, supply, passive corner
CORNERS = {
    "tt 27 C 1.80 V": ("tt", 27, 1.80, "res_typical__cap_typical"),
    "ss 0 C 1.71 V, res and cap high": ("ss", 0, 1.71, "res_high__cap_high"),
    "ff 70 C 1.89 V, res and cap low": ("ff", 70, 1.89, "res_low__cap_low"),
    "ss 27 C 1.80 V": ("ss", 27, 1.80, "res_typical__cap_typical"),
    "ff 27 C 1.80 V": ("ff", 27, 1.80, "res_typical__cap_typical"),
}
MARKED = (3, 28)


def corner(settings):
    _, folder = records.blocksim("cell_vc", *settings)
    curve = np.loadtxt(folder / "errvc.txt")
    found, _ = records.blocksim("vcdac_dc", *settings)
    taps = [found[f"vc_code{code}"][0] for code in range(32)]
    return curve[:, 0], curve[:, 1], taps


def landing(vc, error, taps):
    # the production search itself, reading the curve at each tap
    def measure(kind, code, fine):
        return 1e-6 * np.interp(taps[code], vc, error)

    try:
        code, found, saturated, _ = trim_vc(measure)
    except TrimError as failure:
        return f"no code ({failure})"
    return f"code {code}, {found * 1e6:+.3f} uA" + (" (saturated)" if saturated else "")


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CORNERS, pool.map(corner, CORNERS.values())))

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for label, (vc, error, taps) in results.items():
        line, = axes.plot(vc, error, label=label)
        for code, marker in zip(MARKED, "os"):
            axes.plot(taps[code], np.interp(taps[code], vc, error), marker, color=line.get_color())
        print(f"{label}: {landing(vc, error, taps)}")

    axes.plot([], [], "o", color="grey", label=f"code {MARKED[0]}")
    axes.plot([], [], "s", color="grey", label=f"code {MARKED[1]}")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0.5, 1.1)
    axes.set_ylim(-0.8, 2.0)
    axes.set_xlabel("Vc (V)")
    axes.set_ylabel("I(tio) - sqrt(I1 I2) (uA)")
    axes.set_title("Cell A at I1 = 1 uA, I2 = 10 uA (cell_vc and vcdac_dc block benches, schematic)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = ROOT / "doc/plots/cell_error_vc.png"
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
