"""Skew bench: one mismatch sample, both trim words stepped together, best pair confirmed."""

import os
import resource
import sys

from benches.benchlib import deck, environment, fixture, ngspice, skew_window, trim_codes
from mintx.skew import best_pair, skew
from mintx.waveform import crossing, read_wrdata, tip_time

GATES = ("ga", "gb", "gc", "gd")
SENSE = {"ga": -1, "gb": 1, "gc": -1, "gd": 1}
GATE_PROBES = [f"v(xdut.xcore.{gate})" for gate in GATES]
TAP_PROBES = [f"v(xdut.{tap})" for tap in ("bn0", "bn4", "bp0", "bp4")]


def run_block(code_n, code_p, tag):
    probes = " ".join(GATE_PROBES + TAP_PROBES)
    return f"""
alterparam code_n={code_n}
alterparam code_p={code_p}
reset
tran 10p 20.9n 19.5n
set wr_singlescale
set wr_vecnames
wrdata gates_{tag}.txt {probes}
"""


def tip_times(folder, tag):
    """The four triangle tips, and each line's stage delay from its taps b0 and b4 (both rise)."""
    t, *waves = read_wrdata(folder / f"gates_{tag}.txt", GATE_PROBES + TAP_PROBES)
    times = {gate: tip_time(t, v, SENSE[gate]) for gate, v in zip(GATES, waves)}
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    rises = [crossing(t, v, level, 1) for v in waves[len(GATES):]]
    if None in rises:
        sys.exit("a tap never rises through mid-supply")
    b0_n, b4_n, b0_p, b4_p = (time for time, _ in rises)
    times["tau_n"] = (b4_n - b0_n) / 4
    times["tau_p"] = (b4_p - b0_p) / 4
    return times


def sample_deck(blocks):
    return deck("mintx skew sample", fixture(trim_file=False) + f"""
vdata data_src 0 pulse(0 {{vdd}} 19.96875n 62.5p 62.5p 437.5p 1u)
.param code_n=0 code_p=0
.save {" ".join(GATE_PROBES + TAP_PROBES)}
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

    taus_n = [tips[code]["tau_n"] for code in codes]
    taus_p = [tips[code]["tau_p"] for code in codes]
    tau_lo, tau_hi = skew_window()
    code_n, code_p = best_pair(times_n, times_p, taus_n, taus_p, tau_lo, tau_hi)[:2]

    # The confirming run repeats one diagonal run first: with the same seed the mismatch draw is the
    # same and the repeat matches to the femtosecond. The best pair then differs from its diagonal
    # runs only by the coupling of the two lines through e, the bias and the port.
    ngspice(folder, "confirm", sample_deck([run_block(code_n, code_n, "repeat"), run_block(code_n, code_p, "best")]))
    repeat = tip_times(folder, "repeat")
    drift = max(abs(repeat[gate] - tips[code_n][gate]) for gate in GATES)
    if drift > 0.01e-12:
        sys.exit(f"repeated run moved a tip by {drift * 1e12:.3f} ps: mismatch draw not repeated")
    confirmed = tip_times(folder, "best")
    coupling = max(abs(confirmed[gate] - tips[code][gate])
                   for gate, code in (("ga", code_n), ("gc", code_n), ("gb", code_p), ("gd", code_p)))

    typical_n, typical_p = trim_codes()["tt"]
    trimmed = skew(confirmed["ga"], confirmed["gb"], confirmed["gc"], confirmed["gd"])
    untrimmed = skew(times_n[typical_n][0], times_p[typical_p][0], times_n[typical_n][1], times_p[typical_p][1])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"skew bench: ten transients took {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", file=sys.stderr)
    print(f"skew_ps = {trimmed * 1e12:.3f}")
    print(f"skew_untrimmed_ps = {untrimmed * 1e12:.3f}")
    print(f"code_n = {code_n}")
    print(f"code_p = {code_p}")
    print(f"tau_n_ps = {confirmed['tau_n'] * 1e12:.2f}")
    print(f"tau_p_ps = {confirmed['tau_p'] * 1e12:.2f}")
    print(f"path_coupling_ps = {coupling * 1e12:.3f}")


if __name__ == "__main__":
    main()
