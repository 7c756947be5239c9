"""Crossing runs of the dline, core, pulse and pulse_neg benches (make crossings), written to doc/crossings.rst."""

import argparse
import subprocess
import sys
from pathlib import Path

from benches.benchlib import trim_codes
from mintx.skew import TAU_TARGET
from mintx.window import CODES, LINES, line_limits, passes, printed_figures, run_folder

CONFIG = "benches/crossings.toml"
CROSSINGS = {
    "slow_hot": "ss, 1.08 V, 85 C, wcs",
    "fast_cold": "ff, 1.32 V, -40 C, bcs",
    "fast_hot_low": "ff, 1.08 V, 85 C, bcs",
    "ss_bcs": "ss, 1.08 V, -40 C, bcs",
    "ff_wcs": "ff, 1.32 V, 85 C, wcs",
}
NEAREST = {"slow_hot": "slow", "fast_cold": "fast", "fast_hot_low": "fast", "ss_bcs": "slow", "ff_wcs": "fast"}


def sim(out, benches, corners, at=None):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", "8", "--out", str(out)]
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
    best = {}
    for corner in corners:
        rows = [printed_figures(run_folder(sweep, "dline", corner, code)) for code in CODES]
        for line, spec in LINES.items():
            taus[corner, line] = [row.get(spec["delay"]) for row in rows]
            best[corner, line] = own_code(taus[corner, line], corner, line)

    core = args.out / "core"
    sim(core, ["core"], corners)
    rows = []
    for corner in corners:
        core_row = printed_figures(core / "spec" / "core" / corner)
        # line N sets the positive pulse and line P the negative one, each from its own trim word
        for index, (line, spec) in enumerate(LINES.items()):
            nearest = codes[NEAREST[corner]][index]
            pulse = args.out / f"{spec['bench']}_{corner}"
            at = ",".join(str(code) for code in sorted({nearest, best[corner, line]}))
            sim(pulse, [spec["bench"]], [corner], f"code_at={at}")
            for label, code in (("nearest", nearest), ("own", best[corner, line])):
                pulse_row = printed_figures(run_folder(pulse, spec["bench"], corner, code))
                rows.append((corner, line, label, code, taus[corner, line][code], pulse_row, core_row,
                             verdict(pulse_row, limits[line])))
                if label == "nearest" and nearest == best[corner, line]:
                    break
    args.report.write_text(report(rows, args.label))


def value(row, name, form):
    return format(row[name], form) if name in row else "none"


def report(rows, label):
    out = ["Crossings", "=========", "",
           f"Written by ``benches/crossings.py`` from ``make crossings`` on {label}, outside CI, with the extracted",
           "core and the other leaves as schematics. Each crossing runs the dline bench at every code, the core",
           "bench with its taps one stage delay apart, and for each line its own pulse bench (pulse for line N,",
           "pulse_neg for line P) at the nearest corner's code and at the code whose stage delay on that line lies",
           "nearest 69 ps. Both lines run at one code. The verdict holds each pulse to the specification's pulse",
           "rows, and the negative pulse to pol_match as well.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - crossing", "     - line", "     - code", "     - tau (ps)", "     - vpp (mV)",
           "     - f10 low (GHz)", "     - f10 high (GHz)", "     - low band (dB)", "     - ringing (%)",
           "     - pol match", "     - core vpp (mV)", "     - core net charge (%)", "     - pulse rows"]
    for corner, line, label, code, delay, pulse, core, result in rows:
        out += [f"   * - {corner} ({CROSSINGS[corner]})", f"     - {line}", f"     - {code:03b} ({label})",
                f"     - {delay:.2f}" if delay else "     - none",
                f"     - {value(pulse, 'vpp_mv', '.0f')}", f"     - {value(pulse, 'f10_lo_ghz', '.2f')}",
                f"     - {value(pulse, 'f10_hi_ghz', '.2f')}", f"     - {value(pulse, 'lf_reject_db', '.1f')}",
                f"     - {value(pulse, 'ring_pct', '.2f')}",
                f"     - {value(pulse, 'pol_match', '.3f')}" if line == "P" else "     -",
                f"     - {value(core, 'vpp_mv', '.0f')}", f"     - {value(core, 'imbalance_pct', '.1f')}",
                f"     - {result}"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    main()
