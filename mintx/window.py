"""The stage-delay window of each line and corner, from a sweep of the trim code on the dline and pulse benches."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CODES = range(8)
CORNERS = ("tt", "slow", "fast")

# each line times one polarity: its stage delay from the dline bench, its pulse from its own bench
LINES = {
    "N": {"delay": "tau_n_ps", "bench": "pulse", "limits": "signoff/mintx.limits.toml", "pulse": "positive"},
    "P": {"delay": "tau_p_ps", "bench": "pulse_neg", "limits": "signoff/mintx.toml", "pulse": "negative"},
}
COLUMNS = [("vpp_mv", "vpp (mV)", ".0f"), ("f10_lo_ghz", "f10 low (GHz)", ".2f"),
           ("f10_hi_ghz", "f10 high (GHz)", ".2f"), ("lf_reject_db", "low band (dB)", ".1f"),
           ("ring_pct", "ringing (%)", ".2f")]
MATCH_COLUMN = ("pol_match", "pol match", ".3f")


class NoWindow(ValueError):
    """No contiguous run of codes holds every row: a result of the sweep, not a broken input."""


def pulse_limits(limits_file, bench="pulse"):
    rows = tomllib.loads(Path(limits_file).read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
            for row in rows if row["figure"].startswith(bench + ".") and not row.get("stretch")}


def line_limits(root=Path(".")):
    """The rows that each line's pulse must hold. Line P's bench holds every row of the pulse bench and more."""
    limits = {line: pulse_limits(Path(root) / spec["limits"], spec["bench"]) for line, spec in LINES.items()}
    if not limits["N"]:
        raise ValueError("no pulse row found in the limits")
    missing = sorted(set(limits["N"]) - set(limits["P"]))
    if missing:
        raise ValueError(f"the negative pulse has no row on {', '.join(missing)}")
    return limits


def passes(figures, limits):
    if figures is None:
        return False
    for name, (low, high) in limits.items():
        if name not in figures:
            raise ValueError(f"figure {name} is missing")
        if (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            return False
    return True


def shortfall(figures, limits):
    """The largest miss of any row as a share of its limit, negative where every row holds with margin.

    A run with no figures, or one missing a row's figure, misses without bound.
    """
    if not figures:
        return math.inf
    worst = -math.inf
    for name, (low, high) in limits.items():
        if name not in figures:
            return math.inf
        if low is not None:
            worst = max(worst, (low - figures[name]) / abs(low))
        if high is not None:
            worst = max(worst, (figures[name] - high) / abs(high))
    return worst


def best_code(figures, taus, limits, target):
    """The passing code whose delay lies nearest target, or where none passes, the code that misses least.

    figures and taus are dicts by code.
    """
    if not figures:
        raise ValueError("no code was run")
    passing = [code for code in figures if shortfall(figures[code], limits) <= 0]
    if passing:
        return min(passing, key=lambda code: abs(taus[code] - target))
    return min(figures, key=lambda code: shortfall(figures[code], limits))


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
    if any(tau is None or not math.isfinite(tau) or tau <= 0 for tau in taus):
        raise ValueError(f"delays must be positive and finite, got {taus}")
    if any(later >= earlier for earlier, later in zip(taus, taus[1:])):
        raise ValueError(f"delays must fall as the code rises, got {taus}")
    ok = [passes(each, limits) for each in figures]
    if not any(ok):
        raise NoWindow("no code passes every pulse row")
    first = ok.index(True)
    last = len(ok) - 1 - ok[::-1].index(True)
    if not all(ok[first:last + 1]):
        raise NoWindow("the passing codes are not contiguous")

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


def nearest_code(low, high, taus):
    """The code nearest the centre of the window less one LSB, or of the window itself where nothing is left."""
    inner_low, inner_high = shrink(low, high, taus)
    centre = (inner_low + inner_high) / 2 if inner_low < inner_high else (low + high) / 2
    return min(range(len(taus)), key=lambda code: abs(taus[code] - centre)), inner_low, inner_high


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


def line_delays(rows, name, corner):
    taus = [row.get(name) for row in rows]
    missing = [f"{code:03b}" for code, tau in zip(CODES, taus) if tau is None]
    if missing:
        raise ValueError(f"the dline bench printed no {name} at {corner}, code {', '.join(missing)}")
    return taus


def pulse_sweep(runs, corner, bench="pulse"):
    """A pulse bench's figures by code; None where the post script found no pulse to measure."""
    rows = []
    for code, row in enumerate(sweep(runs, bench, corner)):
        post = run_folder(runs, bench, corner, code) / "post.log"
        if not row.get("vpp_mv") and post.is_file() and "lobes" in post.read_text():
            rows.append(None)
        else:
            rows.append(row)
    return rows


def line_result(taus, pulses, limits):
    """The window and code of one line at one corner, as a dict; 'failure' says why there is none."""
    result = {"taus": taus, "pulses": pulses}
    try:
        low, high, closed_low, closed_high = window(taus, pulses, limits)
    except NoWindow as err:
        result["failure"] = str(err)
        return result
    code, inner_low, inner_high = nearest_code(low, high, taus)
    result.update(low=low, high=high, closed_low=closed_low, closed_high=closed_high, inner_low=inner_low,
                  inner_high=inner_high, code=code)
    return result


def evaluate(runs, corners, limits):
    results = {}
    for corner in corners:
        lines_at = sweep(runs, "dline", corner)
        for line, spec in LINES.items():
            taus = line_delays(lines_at, spec["delay"], corner)
            pulses = pulse_sweep(runs, corner, spec["bench"])
            results[corner, line] = line_result(taus, pulses, limits[line])
    return results


def less(inner_low, inner_high):
    if inner_low < inner_high:
        return f"less one LSB {inner_low:.2f} to {inner_high:.2f} ps"
    return "empty less one LSB"


def summary(result):
    if "failure" in result:
        return f"no window ({result['failure']})"
    return (f"window {result['low']:.2f} ({'closed' if result['closed_low'] else 'open'}) to {result['high']:.2f} ps "
            f"({'closed' if result['closed_high'] else 'open'}), {less(result['inner_low'], result['inner_high'])}, "
            f"code {result['code']:03b} at {result['taus'][result['code']]:.2f} ps")


def cell(row, name, form):
    return format(row[name], form) if name in row else "none"


def code_table(result, columns):
    out = [".. list-table::", "   :header-rows: 1", "", "   * - code", "     - tau (ps)"]
    out += [f"     - {heading}" for _, heading, _ in columns]
    for code in CODES:
        row = result["pulses"][code]
        out += [f"   * - {code:03b}", f"     - {result['taus'][code]:.2f}"]
        if row is None:
            out += ["     - no pulse of four lobes"] + ["     -"] * (len(columns) - 1)
        else:
            out += [f"     - {cell(row, name, form)}" for name, _, form in columns]
    return out


def report(results, corners, label):
    out = ["Stage-delay window", "==================", "",
           f"Written by ``python3 -m mintx.window`` from ``make window`` on {label}: the dline bench on the schematic,",
           "and the pulse and pulse_neg benches on the whole circuit with the extracted core. Both lines run at one",
           "code. Line N times the positive pulse (pulse bench, pol low) and line P the negative pulse (pulse_neg",
           "bench, pol high), so each line's window comes from its own pulse and its own stage delay. A code lies",
           "in line P's window only where pol_match holds as well. A window edge marked open is the last code",
           "swept, where every row still passed.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - corner", "     - line", "     - window (ps)", "     - less one LSB (ps)", "     - code",
           "     - tau at the code (ps)"]
    for corner in corners:
        for line in LINES:
            result = results[corner, line]
            out += [f"   * - {corner}", f"     - {line}"]
            if "failure" in result:
                out += [f"     - none ({result['failure']})", "     -", "     -", "     -"]
                continue
            inner = (f"{result['inner_low']:.2f} to {result['inner_high']:.2f}"
                     if result["inner_low"] < result["inner_high"] else "empty")
            out += [f"     - {result['low']:.2f} to {result['high']:.2f}", f"     - {inner}",
                    f"     - {result['code']:03b}", f"     - {result['taus'][result['code']]:.2f}"]
    out.append("")
    for corner in corners:
        out += [corner, "-" * len(corner), ""]
        for line, spec in LINES.items():
            result = results[corner, line]
            columns = COLUMNS + [MATCH_COLUMN] if spec["bench"] == "pulse_neg" else COLUMNS
            out += [f"Line {line}, {spec['pulse']} pulse ({spec['bench']} bench):", ""]
            out += code_table(result, columns)
            out += ["", summary(result)[0].upper() + summary(result)[1:] + ".", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintx.window", description=__doc__)
    parser.add_argument("runs", type=Path, help="output folder of signoff sim over dline, pulse and pulse_neg "
                                                "with --at code_at")
    parser.add_argument("output", type=Path, help="reStructuredText table to write")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project, for the limits")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners swept, with commas between them")
    parser.add_argument("--label", required=True, help="the design that ran, named in the report")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    try:
        results = evaluate(args.runs, corners, line_limits(args.root))
    except (ValueError, KeyError, OSError) as err:
        sys.exit(f"window: {err}")
    args.output.write_text(report(results, corners, args.label))
    for (corner, line), result in results.items():
        print(f"{corner} line {line}: {summary(result)}")

    # an empty window is written to the report and still fails the target
    failed = [f"{corner} line {line}" for (corner, line), result in results.items() if "failure" in result]
    if failed:
        sys.exit(f"window: no window at {', '.join(failed)}")


if __name__ == "__main__":
    main()
