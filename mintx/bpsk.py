import sys

from mintx.judge import measure_bits, read_bits, wrong_bits
from mintx.waveform import WaveformError, post_command, read_wrdata


def run_figures(folder, column):
    t, v = read_wrdata(folder / "func_bpsk.txt", column)
    path = folder / "func_bpsk_bits.txt"
    t_bits, symbols = read_bits(path, (-1, 0, 1))
    if not (symbols == -1).any():
        raise WaveformError(f"{path}: no negative pulse in the pattern")

    swing, measures = measure_bits(t, v, t_bits, symbols)
    count, wrong = wrong_bits(swing, measures)
    for index, reason in wrong:
        print(f"bit {index}: {reason}", file=sys.stderr)

    # margins against the judge's limits, worst bit of each
    pulses = [measure for measure in measures if measure["bit"]]
    return {
        "bit_errors": count,
        "swing_min_pct": 100 * min(measure["swing"] for measure in pulses),
        "correlation_min": min(measure["bit"] * measure["correlation"] for measure in pulses),
        "quiet_max_pct": 100 * max(measure["loud"] for measure in measures),
    }


def main(argv=None):
    post_command("bpsk", "Count wrong bits of the func_bpsk bench's BPSK run.",
                 "func_bpsk.txt and func_bpsk_bits.txt", run_figures, argv)


if __name__ == "__main__":
    main()
