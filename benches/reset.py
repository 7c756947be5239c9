"""Reset bench: the modulator's RTL and its synthesised netlist in Icarus, with unknown outputs counted."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.benchlib import ROOT

RTL = ROOT / "rtl/mintx_mod.sv"
TESTBENCH = ROOT / "tests/logic/reset_tb.sv"
SYNTH = ROOT / "benches/reset_synth.tcl"
TOP = "reset_tb"
SUMMARY = ("samples", "unknown_outputs", "reset_errors", "cycles")


class BenchError(Exception):
    pass


@dataclass
class Run:
    summary: dict
    settled: dict
    cells: int


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT unset")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise BenchError(f"no cell model {', '.join(missing)}")
    return models


def run(command, folder, name, seconds=60):
    """Run a tool in folder with its output in name.log; a non-zero exit is an error."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"{command[0]}: {err}") from err
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode:
        tail = [line for line in log.splitlines() if line.strip()][-3:]
        raise BenchError(f"{command[0]} failed on {name} (exit {done.returncode}): {' | '.join(tail)}")
    return done.stdout


def synthesise(folder, source=RTL):
    netlist = Path(folder).resolve() / "mintx_mod_gates.v"
    run(["yosys", "-q", "-p", f"tcl {SYNTH} {Path(source).resolve()} {netlist}"], folder, "synth")
    if not netlist.is_file():
        raise BenchError("yosys wrote no netlist")
    return netlist


def netlist_cells(path):
    """Instances in a yosys netlist, by cell name."""
    cells = {}
    for cell in re.findall(r"^\s*(\\?\$?[\w$]+)\s+\\?[\w$.\[\]]+\s*\(", Path(path).read_text(), re.M):
        if cell != "module":
            cells[cell] = cells.get(cell, 0) + 1
    return cells


def elaborated_cells(vvp):
    """Kit cells that Icarus elaborated, from the scopes of its compiled design."""
    return len(re.findall(r'^\S+ \.scope module, "[^"]*" "sg13g2_\w+"', Path(vvp).read_text(), re.M))


def parse_log(text):
    """The testbench's summary figures and its settled samples, as {ps: (data, pol)}."""
    summary = {}
    settled = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["settled"]:
            if len(words) != 4 or not words[1].isdigit() or any(len(bit) != 1 for bit in words[2:]):
                raise BenchError(f"garbled sample line: {line!r}")
            settled[int(words[1])] = (words[2].lower(), words[3].lower())
            continue
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found and found[1] in SUMMARY:
            if found[1] in summary:
                raise BenchError(f"{found[1]} printed twice")
            if not found[2].isdigit():
                raise BenchError(f"{found[1]} is not a count: {found[2]!r}")
            summary[found[1]] = int(found[2])
    missing = [name for name in SUMMARY if name not in summary]
    if missing:
        raise BenchError(f"testbench printed no {', '.join(missing)}")
    if not settled:
        raise BenchError("testbench printed no settled samples")
    return summary, settled


def simulate(folder, name, sources):
    """Compile the testbench with sources and run it once."""
    vvp = Path(folder).resolve() / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp), str(TESTBENCH), *map(str, sources)]
    run(command, folder, f"{name}_compile")
    summary, settled = parse_log(run(["vvp", "-n", str(vvp)], folder, name))
    return Run(summary, settled, elaborated_cells(vvp))


def mismatches(rtl, netlist):
    """Settled samples at which both runs are known and differ."""
    if rtl.keys() != netlist.keys():
        raise BenchError("the two runs were sampled at different times")
    known = ("0", "1")
    return sum(1 for time, values in rtl.items()
               if all(bit in known for bit in values + netlist[time]) and values != netlist[time])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        models = cell_models()
        netlist = synthesise(folder)
        cells = netlist_cells(netlist)
        foreign = sorted(cell for cell in cells if not cell.startswith("sg13g2_"))
        if foreign:
            raise BenchError(f"netlist holds cells outside the kit: {', '.join(foreign)}")
        rtl = simulate(folder, "rtl", [RTL])
        gates = simulate(folder, "netlist", [netlist, *models])

        # The RTL run must elaborate no kit cell and the netlist run every instance of the netlist.
        if rtl.cells:
            raise BenchError(f"the RTL run elaborated {rtl.cells} kit cells")
        if gates.cells != sum(cells.values()) or not gates.cells:
            raise BenchError(f"the netlist run elaborated {gates.cells} kit cells of {sum(cells.values())}")
        if rtl.summary["cycles"] != gates.summary["cycles"]:
            raise BenchError("the two runs simulated different numbers of cycles")
        differ = mismatches(rtl.settled, gates.settled)
    except BenchError as err:
        sys.exit(f"reset bench: {err}")

    print(f"reset bench: netlist of {', '.join(f'{count} {cell}' for cell, count in sorted(cells.items()))}",
          file=sys.stderr)
    print(f"unknown_outputs = {rtl.summary['unknown_outputs'] + gates.summary['unknown_outputs']}")
    print(f"unknown_outputs_rtl = {rtl.summary['unknown_outputs']}")
    print(f"unknown_outputs_netlist = {gates.summary['unknown_outputs']}")
    print(f"netlist_mismatches = {differ}")
    print(f"reset_errors = {rtl.summary['reset_errors'] + gates.summary['reset_errors']}")
    print(f"cycles = {rtl.summary['cycles']}")
    print(f"netlist_cells = {gates.cells}")

    # No limit reads reset_errors, so a known high output under reset fails the bench itself.
    if rtl.summary["reset_errors"] or gates.summary["reset_errors"]:
        sys.exit("reset bench: data or pol high under reset (see rtl.log and netlist.log)")


if __name__ == "__main__":
    main()
