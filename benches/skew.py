"""Skew bench: one mismatch sample, each polarity searched over the codes of its own line."""

import os
import resource
import sys

from benches.benchlib import deck, environment, fixture, ngspice, skew_window, trim_codes
from mintx.skew import best_code, codes_to_add, polarity_times, skew, worse
from mintx.waveform import WaveformError, read_wrdata

SENSE = {"ga": -1, "gb": 1, "gc": -1, "gd": 1}

# Pol 0 fires line N and core 0 at 5 ns, and pol 1 line P and core 1 at 6 ns. The edges come 15 ns
# earlier than in the decks to halve the CPU time: from the converged operating point, a run with them
# at 20 ns gave the same tips to the femtosecond.
POLARITIES = {
    "pos": {"core": "xcore0", "slots": ("ga", "gb", "gc", "gd"), "edge": "xdut.e_n", "edge_sense": 1,
            "taps": ("xdut.bn0", "xdut.bn4"), "tap_sense": 1, "start": 4.9e-9, "stop": 5.95e-9},
    "neg": {"core": "xcore1", "slots": ("gd", "gc", "gb", "ga"), "edge": "xdut.e_p", "edge_sense": -1,
            "taps": ("xdut.bp0", "xdut.bp4"), "tap_sense": -1, "start": 5.9e-9, "stop": 6.95e-9},
}
LINE = {"pos": "n", "neg": "p"}

PROBES = [f"v(xdut.{setup['core']}.{gate})" for setup in POLARITIES.values() for gate in SENSE]
PROBES += [f"v({node})" for setup in POLARITIES.values() for node in (setup["edge"], *setup["taps"])]


def run_block(code, tag):
    return f"""
alterparam code_n={code}
alterparam code_p={code}
reset
tran 10p 6.95n 4.5n
set wr_singlescale
set wr_vecnames
wrdata gates_{tag}.txt {" ".join(PROBES)}
"""


def sample_deck(blocks):
    return deck("mintx skew sample", fixture(trim_file=False) + f"""
vdata data_src 0 pwl(
+ 0 0 4.96875n 0 5.03125n {{vdd}} 5.46875n {{vdd}} 5.53125n 0
+ 5.96875n 0 6.03125n {{vdd}} 6.46875n {{vdd}} 6.53125n 0)
vpol pol_src 0 pwl(0 0 5.71875n 0 5.78125n {{vdd}})
.param code_n=0 code_p=0
.save {" ".join(PROBES)}
.control
op
{"".join(blocks)}
.endc""")


def measure(folder, tag):
    """Each polarity's four tips in slot order from its own line input edge, and its line's stage delay."""
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    found = {}
    try:
        t, *waves = read_wrdata(folder / f"gates_{tag}.txt", PROBES)
        wave = dict(zip(PROBES, waves))
        for polarity, setup in POLARITIES.items():
            gates = [(wave[f"v(xdut.{setup['core']}.{gate})"], SENSE[gate]) for gate in setup["slots"]]
            taps = [wave[f"v({tap})"] for tap in setup["taps"]]
            found[polarity] = polarity_times(t, wave[f"v({setup['edge']})"], gates, taps, level,
                                             setup["edge_sense"], setup["tap_sense"], setup["start"], setup["stop"])
    except WaveformError as err:
        sys.exit(f"code run {tag}: {err}")
    return found


def run_deck(folder, name, codes):
    ngspice(folder, name, sample_deck([run_block(code, code) for code in codes]))
    return {code: measure(folder, code) for code in codes}


def main():
    _, _, folder = environment()
    tau_lo, tau_hi = skew_window()
    typical = dict(zip(POLARITIES, trim_codes()["tt"]))

    # Every tip of one sample comes from one deck. A second ngspice run of the same sample can move a
    # tip of the second pulse by about 2 ps (seen in signoff runs, never in a plain rerun), so tips
    # from two decks are never compared. A deck that only bounds the window lends its stage delays.
    codes = sorted({code + step for code in typical.values() for step in (-1, 0, 1)} & set(range(8)))
    results = run_deck(folder, "codes", codes)
    bounds = {}
    runs = len(codes)
    while True:
        taus = {polarity: {code: found[polarity][1] for code, found in {**bounds, **results}.items()}
                for polarity in POLARITIES}
        try:
            added = sorted({code for polarity in POLARITIES
                            for code in codes_to_add(taus[polarity], tau_lo, tau_hi)})
        except ValueError as err:
            sys.exit(f"skew bench: {err}")
        if not added:
            break
        extra = run_deck(folder, f"bounds_{'_'.join(map(str, added))}", added)
        runs += len(added)
        inside = any(tau_lo <= extra[code][polarity][1] <= tau_hi for code in added for polarity in POLARITIES)
        if inside:
            codes = sorted(set(results) | set(added))
            results = run_deck(folder, f"codes_{'_'.join(map(str, codes))}", codes)
            runs += len(codes)
            bounds = {}
        else:
            bounds.update(extra)

    best, untrimmed = {}, {}
    for polarity in POLARITIES:
        times = {code: found[polarity][0] for code, found in results.items()}
        delays = {code: found[polarity][1] for code, found in results.items()}
        try:
            best[polarity] = best_code(times, delays, tau_lo, tau_hi, name=f"{polarity} pulse")
        except ValueError as err:
            sys.exit(f"skew bench: {err}")
        untrimmed[polarity] = skew(*times[typical[polarity]])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"skew bench: {runs} transients took {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", file=sys.stderr)
    print(f"skew_ps = {worse(best['pos'].skew, best['neg'].skew) * 1e12:.3f}")
    print(f"skew_untrimmed_ps = {worse(untrimmed['pos'], untrimmed['neg']) * 1e12:.3f}")
    for polarity in POLARITIES:
        print(f"skew_{polarity}_ps = {best[polarity].skew * 1e12:.3f}")
        print(f"skew_untrimmed_{polarity}_ps = {untrimmed[polarity] * 1e12:.3f}")
    for polarity in POLARITIES:
        print(f"code_{LINE[polarity]} = {best[polarity].code}")
        print(f"tau_{LINE[polarity]}_ps = {best[polarity].tau * 1e12:.2f}")


if __name__ == "__main__":
    main()
