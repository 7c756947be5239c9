"""Crossing runs of the dline, core, pulse and pulse_neg benches (make crossings), written to doc/crossings.rst."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.benchlib import trim_codes
from mintx.skew import TAU_TARGET
from mintx.window import CODES, LINES, best_code, line_limits, passes, printed_figures, run_folder

CONFIG = "benches/crossings.toml"
JOBS = 8

# every corner of the supply and temperature ranges for each process, passives with their transistors,
# then the passives against the transistors
CROSSINGS = {
    "tt_low_cold": "tt, 1.08 V, -40 C",
    "tt_high_cold": "tt, 1.32 V, -40 C",
    "tt_low_hot": "tt, 1.08 V, 85 C",
    "tt_high_hot": "tt, 1.32 V, 85 C",
    "slow_hot": "ss, 1.08 V, 85 C, wcs",
    "ss_high_cold": "ss, 1.32 V, -40 C, wcs",
    "ss_high_hot": "ss, 1.32 V, 85 C, wcs",
    "fast_cold": "ff, 1.32 V, -40 C, bcs",
    "fast_hot_low": "ff, 1.08 V, 85 C, bcs",
    "ff_low_cold": "ff, 1.08 V, -40 C, bcs",
    "ss_bcs": "ss, 1.08 V, -40 C, bcs",
    "ff_wcs": "ff, 1.32 V, 85 C, wcs",
}
NEAREST = {"tt_low_cold": "tt", "tt_high_cold": "tt", "tt_low_hot": "tt", "tt_high_hot": "tt",
           "slow_hot": "slow", "ss_high_cold": "slow", "ss_high_hot": "slow", "ss_bcs": "slow",
           "fast_cold": "fast", "fast_hot_low": "fast", "ff_low_cold": "fast", "ff_wcs": "fast"}


def sim(out, benches, corners, at=None, jobs=JOBS):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    subprocess.run(command, stdout=subprocess.DEVNULL)


def own_code(taus, corner, line):
    found = [(abs(value - TAU_TARGET * 1e12), code) for code, value in enumerate(taus) if value]
    if not found:
        sys.exit(f"crossings: no stage delay of line {line} measured at {corner}")
    return min(found)[1]


def verdict(row, limits):
    try:
        return "met" if passes(row, limits) else "missed"
    except ValueError:
        return "no figures (run failed)"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the runs")
    parser.add_argument("report", type=Path)
    parser.add_argument("--label", required=True, help="the design that ran, named in the report")
    args = parser.parse_args()
    codes = trim_codes()
    try:
        limits = line_limits()
    except (ValueError, KeyError, OSError) as err:
        sys.exit(f"crossings: {err}")
    corners = list(CROSSINGS)

    sweep = args.out / "dline"
    sim(sweep, ["dline"], corners, "code_at=" + ",".join(str(code) for code in CODES))
    taus = {}
    tried = {}
    for corner in corners:
        rows = [printed_figures(run_folder(sweep, "dline", corner, code)) for code in CODES]
        for index, (line, spec) in enumerate(LINES.items()):
            taus[corner, line] = [row.get(spec["delay"]) for row in rows]
            own = own_code(taus[corner, line], corner, line)
            around = {code for code in (own - 1, own, own + 1) if code in CODES}
            tried[corner, line] = sorted(around | {codes[NEAREST[corner]][index]})

    core = args.out / "core"
    sim(core, ["core"], corners)

    # both lines run at one code, so each crossing's runs cover every code that either line tries
    def pulses(corner):
        at = sorted(set(tried[corner, "N"]) | set(tried[corner, "P"]))
        sim(args.out / f"pulse_{corner}", [spec["bench"] for spec in LINES.values()], [corner],
            "code_at=" + ",".join(str(code) for code in at), jobs=1)
    with ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(pulses, corners))

    rows = []
    best = {}
    for corner in corners:
        core_row = printed_figures(core / "spec" / "core" / corner)
        # line N sets the positive pulse and line P the negative one, each from its own trim word
        for index, (line, spec) in enumerate(LINES.items()):
            figures = {}
            for code in tried[corner, line]:
                figures[code] = printed_figures(run_folder(args.out / f"pulse_{corner}", spec["bench"], corner, code))
                label = "nearest" if code == codes[NEAREST[corner]][index] else "around"
                rows.append((corner, line, label, code, taus[corner, line][code], figures[code], core_row,
                             verdict(figures[code], limits[line])))
            chosen = best_code(figures, {code: taus[corner, line][code] for code in figures}, limits[line],
                               TAU_TARGET * 1e12)
            best[corner, line] = (chosen, taus[corner, line][chosen], figures[chosen],
                                  verdict(figures[chosen], limits[line]))
    args.report.write_text(report(rows, best, args.label))
    for (corner, line), (code, _, _, result) in best.items():
        print(f"{corner} line {line}: code {code:03b} {result}")


def value(row, name, form):
    return format(row[name], form) if name in row else "none"


def figure_cells(line, delay, pulse):
    return [f"     - {delay:.2f}" if delay else "     - none",
            f"     - {value(pulse, 'vpp_mv', '.0f')}", f"     - {value(pulse, 'f10_lo_ghz', '.2f')}",
            f"     - {value(pulse, 'f10_hi_ghz', '.2f')}", f"     - {value(pulse, 'lf_reject_db', '.1f')}",
            f"     - {value(pulse, 'ring_pct', '.2f')}",
            f"     - {value(pulse, 'pol_match', '.3f')}" if line == "P" else "     -"]


FIGURE_HEADINGS = ["     - tau (ps)", "     - vpp (mV)", "     - f10 low (GHz)", "     - f10 high (GHz)",
                   "     - low band (dB)", "     - ringing (%)", "     - pol match"]


def report(rows, best, label):
    out = ["Crossings", "=========", "",
           f"Written by ``benches/crossings.py`` from ``make crossings`` on {label}, outside CI, with the extracted",
           "core and the other leaves as schematics. The crossings are every corner of the supply and temperature",
           "ranges for typical, slow and fast transistors, with the passives following the transistors, and two",
           "with the passives against the transistors. Each crossing runs the dline bench at every code and the",
           "core bench with its taps one stage delay apart. For each line its own pulse bench (pulse for line N,",
           "pulse_neg for line P) runs at the nearest corner's code and at the codes around the one whose stage",
           "delay on that line lies nearest 69 ps. Both lines run at one code. The verdict holds each pulse to the",
           "specification's pulse rows, and the negative pulse to pol_match as well. A line's best code is the",
           "passing code nearest 69 ps, or where none passes, the code whose worst row misses by the least share",
           "of its limit.", "",
           "Best code of each line", "----------------------", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - crossing", "     - line", "     - code", *FIGURE_HEADINGS, "     - pulse rows"]
    for (corner, line), (code, delay, pulse, result) in best.items():
        out += [f"   * - {corner} ({CROSSINGS[corner]})", f"     - {line}", f"     - {code:03b}",
                *figure_cells(line, delay, pulse), f"     - {result}"]
    out += ["", "Every code run", "--------------", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - crossing", "     - line", "     - code", *FIGURE_HEADINGS,
            "     - core vpp (mV)", "     - core net charge (%)", "     - pulse rows"]
    for corner, line, label, code, delay, pulse, core, result in rows:
        out += [f"   * - {corner} ({CROSSINGS[corner]})", f"     - {line}", f"     - {code:03b} ({label})",
                *figure_cells(line, delay, pulse),
                f"     - {value(core, 'vpp_mv', '.0f')}", f"     - {value(core, 'imbalance_pct', '.1f')}",
                f"     - {result}"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    main()
