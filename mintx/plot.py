import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mintx.pulse import NS, pulse_spectrum  # noqa: E402
from mintx.waveform import WaveformError, read_value, read_wrdata, uniform  # noqa: E402


def plot_pulse(folder, output, title):
    t, v = read_wrdata(folder / "pulse.txt", "v(out_load)")
    t_edge = read_value(folder / "pulse_edge.txt", "t_edge")
    v = v - uniform(t, v, 1e-12, t_edge - NS, t_edge)[1].mean()
    freq, level = pulse_spectrum(t, v, t_edge, np.abs(v).max())
    level = level - level.max()

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    keep = (t > t_edge - 0.2 * NS) & (t < t_edge + 1.2 * NS)
    left.plot((t[keep] - t_edge) * 1e12, v[keep] * 1e3, lw=1.2)
    left.set_xlabel("time after data edge (ps)")
    left.set_ylabel("load voltage (mV)")
    left.grid(alpha=0.3)

    band = freq < 16e9
    right.plot(freq[band][::50] / 1e9, level[band][::50], lw=1.2)
    for edge in (3.1, 10.6):
        right.axvline(edge, color="grey", ls="--", lw=0.8)
    right.axhline(-10, color="grey", ls=":", lw=0.8)
    right.set_ylim(-40, 3)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("spectrum (dB to peak)")
    right.grid(alpha=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintx.plot", description="Plot the pulse bench's pulse and spectrum.")
    parser.add_argument("folder", type=Path, help="run folder holding pulse.txt and pulse_edge.txt")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", default="isolated pulse on the 50 ohm load")
    args = parser.parse_args(argv)
    try:
        plot_pulse(args.folder, args.output, args.title)
    except WaveformError as err:
        sys.exit(f"plot: {err}")


if __name__ == "__main__":
    main()
