"""Test case for the model: core 0's current and out voltage and the whole circuit's pulse from one model bench run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from mintx.waveform import WaveformError, read_wrdata, uniform

STEP = 1e-12
START, STOP = 19.0e-9, 22.4e-9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.model_case")
    parser.add_argument("folder", type=Path, help="run folder of the model bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", required=True, help="the run, named in the file's header")
    args = parser.parse_args(argv)
    try:
        t_core, current, out = read_wrdata(args.folder / "core.txt", ["i(vprobe)", "v(out)"])
        t_whole, load = read_wrdata(args.folder / "whole.txt", "v(out_load)")
        times, current = uniform(t_core, current, STEP, START, STOP)
        out = uniform(t_core, out, STEP, START, STOP)[1]
        load = uniform(t_whole, load, STEP, START, STOP)[1]
    except WaveformError as err:
        sys.exit(f"model_case: {err}")
    header = (f"written by python3 -m benches.model_case from {args.label}\n"
              "time_s core_current_a out_v load_v (core 0 on the replayed taps beside the idle core 1, "
              "and the whole circuit's load)")
    np.savetxt(args.output, np.column_stack([times, current, out, load]), fmt="%.7g", header=header)


if __name__ == "__main__":
    main()
