import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mintx.psd import MASK, PSD_LIMIT  # noqa: E402
from mintx.pulse import NS, pulse_spectrum  # noqa: E402
from mintx.waveform import WaveformError, read_value, read_wrdata, uniform  # noqa: E402
from mintx.window import CODES, CORNERS, stage_delay, sweep  # noqa: E402


def load_pulse(folder):
    t, v = read_wrdata(folder / "pulse.txt", "v(out_load)")
    t_edge = read_value(folder / "pulse_edge.txt", "t_edge")
    v = v - uniform(t, v, 1e-12, t_edge - NS, t_edge)[1].mean()
    freq, level = pulse_spectrum(t, v, t_edge, np.abs(v).max())
    return t - t_edge, v, freq, level


def plot_pulse(folders, output, title, labels=None):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for folder, label in zip(folders, labels or [None] * len(folders)):
        t, v, freq, level = load_pulse(folder)
        keep = (t > -0.2 * NS) & (t < 1.2 * NS)
        left.plot(t[keep] * 1e12, v[keep] * 1e3, lw=1.2, label=label)
        band = freq < 16e9
        right.plot(freq[band][::50] / 1e9, level[band][::50] - level.max(), lw=1.2, label=label)
    left.set_xlabel("time after data edge (ps)")
    left.set_ylabel("load voltage (mV)")
    left.grid(alpha=0.3)
    if labels:
        left.legend(fontsize=8)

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


def finish(figure, axis, xlabel, ylabel, title, output, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, **legend)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_psd(runs, output, title):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner in CORNERS:
        path = Path(runs) / corner / "psd.txt"
        if not path.is_file():
            raise WaveformError(f"{path} is missing")
        freq, psd = np.loadtxt(path, unpack=True)
        band = (freq > 0.05e9) & (freq < 14e9)
        axis.plot(freq[band] / 1e9, psd[band], lw=0.6, label=corner)
    axis.axhline(PSD_LIMIT, color="black", lw=1, label="limit")
    edges = [edge / 1e9 for edge, _ in MASK] + [14.0]
    levels = [level for _, level in MASK]
    axis.step(edges, levels + levels[-1:], where="post", color="grey", ls="--", lw=0.8, label="indoor mask")
    axis.set_xlim(0, 14)
    axis.set_ylim(-100, -35)
    finish(figure, axis, "frequency (GHz)", "PSD (dBm/MHz)", title, output, loc="lower center", ncol=5)


def plot_trim(runs, output, title):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        taus = [stage_delay(row) for row in sweep(runs, "dline", corner)]
        if None in taus:
            raise WaveformError(f"a dline run at {corner} printed no stage delay")
        axis.plot(CODES, taus, marker="o", lw=1.2, label=corner)
    axis.set_xticks(CODES)
    axis.set_xticklabels([f"{code:03b}" for code in CODES])
    finish(figure, axis, "trim code", "stage delay (ps)", title, output)


def plot_modes(folder, output, title):
    """A stretch of the logic bench: OOK, BPSK and PPM back to back, with data, pol and the model's output."""
    from benches.logic import MODES, schedule

    plan = schedule()
    modes = [symbol[0] for symbol in plan.symbols]
    start = next(index for index in range(len(modes) - 15)
                 if modes[index:index + 15] == ["ook"] * 5 + ["bpsk"] * 5 + ["ppm"] * 5)
    first = plan.symbols[start][2]
    last = plan.symbols[start + 14][2] + plan.symbols[start + 14][3]

    per_bit = 1000
    v = np.fromfile(folder / "link.f64", dtype="<f8")
    states = np.fromfile(folder / "link.levels", dtype=np.uint8)
    if v.size != states.size or v.size < last * per_bit:
        raise WaveformError(f"{folder} holds {v.size} output and {states.size} level values, too few for the plot")
    window = slice(first * per_bit, last * per_bit)
    t = np.arange(v.size)[window] * 1e-3

    figure, (logic, analog) = plt.subplots(2, 1, figsize=(9, 4.2), sharex=True, height_ratios=(1, 2))
    logic.plot(t, (states[window] & 1) + 1.5, lw=1, label="data")
    logic.plot(t, (states[window] >> 1) & 1, lw=1, label="pol")
    logic.set_yticks([])
    logic.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    for index in range(start, start + 15, 5):
        mode, _, slot, _ = plan.symbols[index]
        logic.text(slot, 2.7, f"{mode.upper()} ({MODES[mode]})", fontsize=8)
        for axis in (logic, analog):
            axis.axvline(slot, color="grey", lw=0.6, ls="--")
    logic.set_ylim(-0.3, 3.2)
    analog.plot(t, v[window] * 1e3, lw=0.8, color="black")
    analog.set_xlabel("time (ns)")
    analog.set_ylabel("model output (mV)")
    analog.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintx.plot", description="Plot the pulse, the PRBS spectrum, the trim curve and the modulator's modes.")
    parser.add_argument("kind", choices=("pulse", "corners", "psd", "trim", "modes"))
    parser.add_argument("source", type=Path, help="run folder (pulse), or the folder of the corners' runs")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        if args.kind == "pulse":
            plot_pulse([args.source], args.output, args.title)
        elif args.kind == "corners":
            plot_pulse([args.source / corner for corner in CORNERS], args.output, args.title, list(CORNERS))
        elif args.kind == "psd":
            plot_psd(args.source, args.output, args.title)
        elif args.kind == "modes":
            plot_modes(args.source, args.output, args.title)
        else:
            plot_trim(args.source, args.output, args.title)
    except (WaveformError, ValueError) as err:
        sys.exit(f"plot: {err}")


if __name__ == "__main__":
    main()
