"""Write spice/ones.spice from the core bench's runs at tt, slow and fast (make ones)."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


def mean_current(log):
    found = re.findall(r"^i_ones_ua = (\S+)$", log.read_text(), re.M)
    if len(found) != 1:
        sys.exit(f"{log}: expected one line 'i_ones_ua = value', found {len(found)}")
    try:
        return float(found[0]) * 1e-6
    except ValueError:
        sys.exit(f"{log}: i_ones_ua is not a number: {found[0]!r}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the core bench's folder, holding tt/, slow/ and fast/")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    currents = {corner: mean_current(args.runs / corner / "run.log") for corner in CORNERS}
    values = " ".join(f"i_ones_{corner}={currents[corner]:.4e}" for corner in CORNERS)
    args.output.write_text(
        "* mean current from the core into out in a long run of ones, by corner (corner_id 0 tt, 1 slow, 2 fast)\n"
        "* written by benches/ones.py from the core bench (make ones), not by hand\n"
        f".param {values}\n"
        ".param i_ones={corner_id == 1 ? i_ones_slow : corner_id == 2 ? i_ones_fast : i_ones_tt}\n")


if __name__ == "__main__":
    main()
