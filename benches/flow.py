"""Flow bench: mintx_mod through the stock OpenROAD flow, then OpenSTA at each Liberty corner alone."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/ihp-sg13g2/mintx_mod/base"
LOGS = WORK / "logs/ihp-sg13g2/mintx_mod/base"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_FIGURES = ("setup_slack", "hold_slack", "pol_arrival", "data_rise_min", "data_rise_max", "data_fall_max")
LATCHES = ("follow", "pol_held")
CLOCK_PINS = {"sg13g2_dfrbpq_1": "CLK", "sg13g2_dllrq_1": "GATE_N"}

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+|[^()\s]*)\s*\)")
FIGURE = re.compile(r"^figure (\w+) (\S+)$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def read_text(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text()


def instances(path):
    """Every cell of a gate-level netlist as (cell, name, {pin: net})."""
    found = []
    for cell, name, body in INSTANCE.findall(read_text(path)):
        pins = {pin: net.lstrip("\\") for pin, net in CONNECTION.findall(body)}
        found.append((cell, name.lstrip("\\"), pins))
    if not found:
        raise BenchError(f"no cells in {path.name}")
    return found


def check_synthesis(netlist):
    """Both latches are sg13g2_dllrq_1 reset by rst_n, and clk reaches nothing but clock pins."""
    cells = instances(netlist)
    sequential = [(cell, name, pins) for cell, name, pins in cells if re.match(r"sg13g2_(df|dl|sdf|lgcp|slgcp)", cell)]
    for cell, name, pins in sequential:
        if cell not in CLOCK_PINS:
            raise BenchError(f"synthesis gave {cell} for {name}")
        if pins.get(CLOCK_PINS[cell]) != "clk" or pins.get("RESET_B") != "rst_n":
            raise BenchError(f"{name} ({cell}) has {pins}, not clk and rst_n")
    latches = sorted(name for cell, name, _ in sequential if cell == "sg13g2_dllrq_1")
    if len(latches) != len(LATCHES) or not all(any(latch in name for name in latches) for latch in LATCHES):
        raise BenchError(f"latches after synthesis: {latches}")
    for cell, name, pins in cells:
        for pin, net in pins.items():
            if net == "clk" and pin != CLOCK_PINS.get(cell):
                raise BenchError(f"clk reaches {name}/{pin} ({cell})")


def logic_cells(netlist, lef_path):
    """Count and area of the cells that the LEF classes as plain CORE (no fill, decap or antenna)."""
    lef = read_text(lef_path)
    sizes = {}
    for macro, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", lef, re.MULTILINE | re.DOTALL):
        kind = re.search(r"^\s*CLASS ([^;]*);", body, re.MULTILINE)
        size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+)", body, re.MULTILINE)
        if kind and size and kind.group(1).split() == ["CORE"]:
            sizes[macro] = float(size.group(1)) * float(size.group(2))
    known = re.findall(r"^MACRO (\S+)", lef, re.MULTILINE)
    count, area = 0, 0.0
    for cell, name, _ in instances(netlist):
        if cell not in known:
            raise BenchError(f"{name} is a {cell}, which the LEF lacks")
        if cell in sizes:
            count += 1
            area += sizes[cell]
    return count, area


def metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except (KeyError, json.JSONDecodeError) as error:
        raise BenchError(f"{path.name} has no {key}: {error}")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path.name}: {key} = {value!r}")
    return value


def sdc_value(name):
    found = re.findall(rf"^set {name} ([-0-9.]+)\s*$", read_text(ROOT / "flow/constraint.sdc"), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"flow/constraint.sdc sets {name} {len(found)} times")
    return float(found[0])


def run_sta(corner, liberty, folder):
    openroad = os.environ.get("OPENROAD_EXE") or str(Path(environment("FLOW_HOME")).parent / "tools/install/OpenROAD/bin/openroad")
    env = dict(os.environ,
               STA_LIBERTY=str(liberty),
               STA_ODB=str(RESULTS / "6_final.odb"),
               STA_CORNER=corner,
               STA_SDC=str(ROOT / "flow/constraint.sdc"),
               STA_SPEF=str(RESULTS / "6_final.spef"))
    done = subprocess.run([openroad, "-no_init", "-exit", str(ROOT / "flow/sta.tcl")], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"sta_{corner}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"OpenSTA at {corner} exited with {done.returncode} (sta_{corner}.log)")
    return parse_sta(log, corner)


def parse_sta(log, corner):
    figures = {}
    for line in log.splitlines():
        if line.startswith("figure"):
            match = FIGURE.match(line)
            if not match:
                raise BenchError(f"unparsed line at {corner}: {line!r}")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing or len(figures) != len(STA_FIGURES):
        raise BenchError(f"OpenSTA at {corner} gave {sorted(figures)}, missing {missing}")
    for name, value in figures.items():
        # an unconstrained group reads as an infinite slack
        if not math.isfinite(value) or abs(value) > 100:
            raise BenchError(f"{name} at {corner} = {value}")
    return figures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["sh", str(ROOT / "flow/run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the flow exited with {done.returncode} (flow.log)")

    check_synthesis(RESULTS / "1_2_yosys.v")

    timing = {corner: run_sta(corner, library / name, folder) for corner, name in CORNERS.items()}

    # pol's output delay assumes data never rises earlier than this at each corner
    for corner, values in timing.items():
        assumed = sdc_value(f"data_rise_min_{corner}")
        if values["data_rise_min"] < assumed:
            raise BenchError(f"data rises {values['data_rise_min']:.4f} ns after the clock edge at {corner}, "
                             f"before the SDC's {assumed} ns")

    lef = Path(environment("FLOW_HOME")) / "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"
    count, area = logic_cells(RESULTS / "6_final.v", lef)
    figures = {}
    for corner, values in timing.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack"]
    figures["drc_violations"] = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
    figures["cell_count"] = count
    figures["area_um2"] = round(area, 3)
    for corner, values in timing.items():
        for name in ("pol_arrival", "data_rise_min", "data_rise_max", "data_fall_max"):
            figures[f"{name}_{corner}_ns"] = values[name]
    figures["flow_setup_ws_ns"] = metric(LOGS / "6_report.json", "finish__timing__setup__ws")
    figures["flow_hold_ws_ns"] = metric(LOGS / "6_report.json", "finish__timing__hold__ws")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow bench: {error}")
