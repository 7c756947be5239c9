"""Crossing runs of the dline, core and pulse benches (make crossings), written to doc/crossings.rst."""

import argparse
import subprocess
import sys
from pathlib import Path

from benches.benchlib import trim_codes
from mintx.skew import TAU_TARGET
from mintx.window import CODES, passes, printed_figures, pulse_limits, run_folder, stage_delay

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the runs")
    parser.add_argument("report", type=Path)
    parser.add_argument("--label", required=True, help="the design that ran, named in the report")
    args = parser.parse_args()
    codes = trim_codes()
    limits = pulse_limits("signoff/mintx.limits.toml")
    corners = list(CROSSINGS)

    sweep = args.out / "dline"
    sim(sweep, ["dline"], corners, "code_at=" + ",".join(str(code) for code in CODES))
    best = {}
    taus = {}
    for corner in corners:
        taus[corner] = [stage_delay(printed_figures(run_folder(sweep, "dline", corner, code))) for code in CODES]
        found = [(abs(value - TAU_TARGET * 1e12), code) for code, value in enumerate(taus[corner]) if value]
        if not found:
            sys.exit(f"crossings: no stage delay measured at {corner}")
        best[corner] = min(found)[1]

    core = args.out / "core"
    sim(core, ["core"], corners)
    rows = []
    for corner in corners:
        nearest = codes[NEAREST[corner]][0]
        pulse = args.out / f"pulse_{corner}"
        sim(pulse, ["pulse"], [corner], f"code_at={nearest},{best[corner]}" if nearest != best[corner]
            else f"code_at={nearest}")
        core_row = printed_figures(core / "spec" / "core" / corner)
        for label, code in (("nearest", nearest), ("own", best[corner])):
            pulse_row = printed_figures(run_folder(pulse, "pulse", corner, code))
            try:
                verdict = "met" if passes(pulse_row, limits) else "missed"
            except ValueError:
                verdict = "no figures (run failed)"
            rows.append((corner, label, code, taus[corner][code], pulse_row, core_row, verdict))
            if label == "nearest" and nearest == best[corner]:
                break
    args.report.write_text(report(rows, args.label))


def value(row, name, form):
    return format(row[name], form) if name in row else "none"


def report(rows, label):
    out = ["Crossings", "=========", "",
           f"Written by ``benches/crossings.py`` from ``make crossings`` on {label}, outside CI, with the extracted",
           "core and the other leaves as schematics. Each crossing runs",
           "the dline bench at every code, the pulse bench at the nearest corner's code and at the code whose stage",
           "delay lies nearest 69 ps, and the core bench with its taps one stage delay apart. Both lines run at one",
           "code. The verdict holds the pulse figures to the specification's pulse rows.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - crossing", "     - code", "     - tau (ps)", "     - vpp (mV)", "     - f10 low (GHz)",
           "     - f10 high (GHz)", "     - low band (dB)", "     - ringing (%)", "     - core vpp (mV)",
           "     - core net charge (%)", "     - pulse rows"]
    for corner, label, code, delay, pulse, core, verdict in rows:
        out += [f"   * - {corner} ({CROSSINGS[corner]})", f"     - {code:03b} ({label})",
                f"     - {delay:.2f}" if delay else "     - none",
                f"     - {value(pulse, 'vpp_mv', '.0f')}", f"     - {value(pulse, 'f10_lo_ghz', '.2f')}",
                f"     - {value(pulse, 'f10_hi_ghz', '.2f')}", f"     - {value(pulse, 'lf_reject_db', '.1f')}",
                f"     - {value(pulse, 'ring_pct', '.2f')}", f"     - {value(core, 'vpp_mv', '.0f')}",
                f"     - {value(core, 'imbalance_pct', '.1f')}", f"     - {verdict}"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    main()
