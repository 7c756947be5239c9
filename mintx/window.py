"""The stage-delay window of a corner, from a sweep of the trim code on the dline and pulse benches."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CODES = range(8)
CORNERS = ("tt", "slow", "fast")


def pulse_limits(limits_file):
    rows = tomllib.loads(Path(limits_file).read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
            for row in rows if row["figure"].startswith("pulse.") and not row.get("stretch")}


def passes(figures, limits):
    if figures is None:
        return False
    for name, (low, high) in limits.items():
        if name not in figures:
            raise ValueError(f"figure {name} is missing")
        if (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            return False
    return True


def _edge(tau_in, figures_in, tau_out, figures_out, limits):
    """Interpolated stage delay, between a passing and a failing code, where the first row fails.

    A failing code whose pulse gave no figures bounds the window at the passing code.
    """
    if figures_out is None:
        return tau_in
    fraction = 1.0
    for name, (low, high) in limits.items():
        inside, outside = figures_in[name], figures_out[name]
        if low is not None and outside < low:
            fraction = min(fraction, (inside - low) / (inside - outside))
        if high is not None and outside > high:
            fraction = min(fraction, (high - inside) / (outside - inside))
    return tau_in + fraction * (tau_out - tau_in)


def window(taus, figures, limits):
    """(low, high, closed_low, closed_high): the delays over which every pulse row passes.

    taus and figures are by code, with the delay falling as the code rises. An edge that no failing
    code bounds is the last swept delay and is returned as open.
    """
    if len(taus) != len(figures) or len(taus) < 2:
        raise ValueError("need a delay and a set of figures for each of at least two codes")
    if any(not math.isfinite(tau) or tau <= 0 for tau in taus):
        raise ValueError(f"delays must be positive and finite, got {taus}")
    if any(later >= earlier for earlier, later in zip(taus, taus[1:])):
        raise ValueError(f"delays must fall as the code rises, got {taus}")
    ok = [passes(each, limits) for each in figures]
    if not any(ok):
        raise ValueError("no code passes every pulse row")
    first = ok.index(True)
    last = len(ok) - 1 - ok[::-1].index(True)
    if not all(ok[first:last + 1]):
        raise ValueError("the passing codes are not contiguous")

    # the slow end of the window is the low code
    high = _edge(taus[first], figures[first], taus[first - 1], figures[first - 1], limits) if first else taus[0]
    low = _edge(taus[last], figures[last], taus[last + 1], figures[last + 1], limits) if last < len(taus) - 1 \
        else taus[-1]
    return low, high, last < len(taus) - 1, first > 0


def shrink(low, high, taus):
    """The window less one LSB at each end, the LSB being the step between the codes nearest that end."""
    def lsb(at):
        steps = [(abs(a - at) + abs(b - at), a - b) for a, b in zip(taus, taus[1:])]
        return min(steps)[1]
    return low + lsb(low), high - lsb(high)


def printed_figures(folder):
    """Every 'name = number' line that a run printed, its post script's lines included."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        log = Path(folder) / name
        if log.is_file():
            figures.update(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M))
    return {name: float(value) for name, value in figures.items()}


def stage_delay(row):
    """The mean of the two lines' stage delays that the dline bench printed, or None."""
    if "tau_n_ps" in row and "tau_p_ps" in row:
        return (row["tau_n_ps"] + row["tau_p_ps"]) / 2
    return None


def run_folder(runs, bench, corner, code):
    return Path(runs) / "spec" / bench / f"{corner}_code_at_{code}.0"


def sweep(runs, bench, corner):
    rows = []
    for code in CODES:
        folder = run_folder(runs, bench, corner, code)
        if not (folder / "run.log").is_file():
            raise ValueError(f"{folder / 'run.log'} is missing")
        rows.append(printed_figures(folder))
    return rows


def pulse_sweep(runs, corner):
    """The pulse bench's figures by code; None where the post script found no pulse to measure."""
    rows = []
    for code, row in enumerate(sweep(runs, "pulse", corner)):
        post = run_folder(runs, "pulse", corner, code) / "post.log"
        if not row.get("vpp_mv") and post.is_file() and "lobes" in post.read_text():
            rows.append(None)
        else:
            rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintx.window", description=__doc__)
    parser.add_argument("runs", type=Path, help="output folder of signoff sim over dline and pulse with --at code_at")
    parser.add_argument("output", type=Path, help="reStructuredText table to write")
    parser.add_argument("--limits", type=Path, default=Path("signoff/mintx.limits.toml"))
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners swept, with commas between them")
    parser.add_argument("--label", required=True, help="the design that ran, named in the report")
    args = parser.parse_args(argv)

    limits = pulse_limits(args.limits)
    lines = []
    try:
        for corner in args.corners.split(","):
            lines_at = sweep(args.runs, "dline", corner)
            pulses = pulse_sweep(args.runs, corner)
            taus = [stage_delay(row) for row in lines_at]
            if None in taus:
                raise ValueError(f"the dline bench printed no stage delay of both lines at {corner}")
            low, high, closed_low, closed_high = window(taus, pulses, limits)
            inner_low, inner_high = shrink(low, high, taus)
            # where the LSB exceeds half the window, nothing is left of it and its own centre is taken
            centre = (inner_low + inner_high) / 2 if inner_low < inner_high else (low + high) / 2
            best = min(CODES, key=lambda code: abs(taus[code] - centre))
            lines.append((corner, taus, pulses, low, high, closed_low, closed_high, inner_low, inner_high, best))
    except (ValueError, KeyError) as err:
        sys.exit(f"window: {err}")
    args.output.write_text(report(lines, args.label))
    for corner, _, _, low, high, _, _, inner_low, inner_high, best in lines:
        print(f"{corner}: window {low:.2f} to {high:.2f} ps, {less(inner_low, inner_high)}, nearest code {best}")


def less(inner_low, inner_high):
    if inner_low < inner_high:
        return f"less one LSB {inner_low:.2f} to {inner_high:.2f} ps"
    return "empty less one LSB"


def report(lines, label):
    out = ["Stage-delay window", "==================", "",
           f"Written by ``python3 -m mintx.window`` from ``make window`` on {label}: the dline bench on the schematic,",
           "the pulse bench on the whole circuit with the extracted core. Both lines run at one code.",
           "The stage delay is the mean of the two lines', from the dline bench. A window edge marked open",
           "is the last code swept, where every pulse row still passed.", ""]
    for corner, taus, pulses, low, high, closed_low, closed_high, inner_low, inner_high, best in lines:
        out += [corner, "-" * len(corner), "",
                ".. list-table::", "   :header-rows: 1", "",
                "   * - code", "     - tau (ps)", "     - vpp (mV)", "     - f10 low (GHz)", "     - f10 high (GHz)",
                "     - low band (dB)", "     - ringing (%)"]
        for code in CODES:
            row = pulses[code]
            if row is None:
                out += [f"   * - {code:03b}", f"     - {taus[code]:.2f}", "     - no pulse of four lobes", "     -",
                        "     -", "     -", "     -"]
                continue
            out += [f"   * - {code:03b}", f"     - {taus[code]:.2f}", f"     - {row['vpp_mv']:.0f}",
                    f"     - {row['f10_lo_ghz']:.2f}", f"     - {row['f10_hi_ghz']:.2f}",
                    f"     - {row['lf_reject_db']:.1f}", f"     - {row['ring_pct']:.2f}"]
        out += ["", f"Window {low:.2f} ({'closed' if closed_low else 'open'}) to {high:.2f} ps "
                    f"({'closed' if closed_high else 'open'}), {less(inner_low, inner_high)}. "
                    f"Code {best:03b} is nearest its centre.", ""]
    return "\n".join(out)


if __name__ == "__main__":
    main()
