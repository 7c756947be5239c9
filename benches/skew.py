"""Skew bench: one mismatch sample, both trim words stepped together, best pair confirmed."""

import resource
import sys

import numpy as np

from benches.benchlib import deck, environment, fixture, ngspice, trim_codes
from mintx.skew import best_pair, skew
from mintx.waveform import read_wrdata

GATES = ("ga", "gb", "gc", "gd")
SENSE = {"ga": -1, "gb": 1, "gc": -1, "gd": 1}


def run_block(code_n, code_p, tag):
    probes = " ".join(f"v(xdut.xcore.{gate})" for gate in GATES)
    return f"""
alterparam code_n={code_n}
alterparam code_p={code_p}
reset
tran 10p 20.9n 19.5n
set wr_singlescale
set wr_vecnames
wrdata gates_{tag}.txt {probes}
"""


def extremum_time(t, v, sense):
    """Time of the triangle's tip, refined by a parabola through the three samples around it."""
    index = int(np.argmax(sense * v))
    if index in (0, len(v) - 1):
        sys.exit("triangle tip at the edge of the window")
    y0, y1, y2 = sense * v[index - 1: index + 2]
    t0, t1, t2 = t[index - 1: index + 2]
    denominator = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / denominator if denominator else 0.0
    return t1 + shift * (t2 - t0) / 2


def tip_times(folder, tag):
    columns = [f"v(xdut.xcore.{gate})" for gate in GATES]
    t, *waves = read_wrdata(folder / f"gates_{tag}.txt", columns)
    return {gate: extremum_time(t, v, SENSE[gate]) for gate, v in zip(GATES, waves)}


def sample_deck(blocks):
    return deck("mintx skew sample", fixture(trim_file=False) + f"""
vdata data_src 0 pulse(0 {{vdd}} 19.96875n 62.5p 62.5p 437.5p 1u)
.param code_n=0 code_p=0
.save {" ".join(f"v(xdut.xcore.{gate})" for gate in GATES)}
.control
op
{"".join(blocks)}
.endc""")


def main():
    _, _, folder = environment()
    codes = range(8)
    ngspice(folder, "codes", sample_deck([run_block(code, code, code) for code in codes]))
    tips = {code: tip_times(folder, code) for code in codes}
    times_n = [(tips[code]["ga"], tips[code]["gc"]) for code in codes]
    times_p = [(tips[code]["gb"], tips[code]["gd"]) for code in codes]

    code_n, code_p = best_pair(times_n, times_p)[:2]
    ngspice(folder, "confirm", sample_deck([run_block(code_n, code_p, "best")]))
    confirmed = tip_times(folder, "best")
    for gate, code, source in (("ga", code_n, times_n), ("gb", code_p, times_p)):
        drift = abs(confirmed[gate] - tips[code][gate])
        if drift > 0.2e-12:
            sys.exit(f"confirming run moved {gate} by {drift * 1e12:.2f} ps: mismatch draw not repeated")

    typical_n, typical_p = trim_codes()["tt"]
    trimmed = skew(confirmed["ga"], confirmed["gb"], confirmed["gc"], confirmed["gd"])
    untrimmed = skew(times_n[typical_n][0], times_p[typical_p][0], times_n[typical_n][1], times_p[typical_p][1])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"skew bench: nine transients took {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", file=sys.stderr)
    print(f"skew_ps = {trimmed * 1e12:.3f}")
    print(f"skew_untrimmed_ps = {untrimmed * 1e12:.3f}")
    print(f"code_n = {code_n}")
    print(f"code_p = {code_p}")
    print(f"tau_n_ps = {(confirmed['gc'] - confirmed['ga']) / 2 * 1e12:.2f}")
    print(f"tau_p_ps = {(confirmed['gd'] - confirmed['gb']) / 2 * 1e12:.2f}")


if __name__ == "__main__":
    main()
