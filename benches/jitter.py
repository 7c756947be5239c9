"""Jitter estimate along the path to the last lobe of each polarity: each stage's .noise at its switching
point over its edge slew.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate.
Each stage's input is held by a bench source at the level that puts its output at mid-supply, which
also shorts the noise of the stages before it. A line's bias network is common to its five stages, so
its part is added in amplitude over them first.
"""

import os
import re
import sys
from typing import NamedTuple

import numpy as np

from benches.benchlib import deck, environment, fixture, ngspice
from mintx.jitter import combine, device_noise, last_lobe, worst
from mintx.waveform import WaveformError, crossing, read_raw, read_wrdata


class Stage(NamedTuple):
    name: str
    forced: str
    output: str
    sense: int
    held: dict
    tied: tuple = ()


class Polarity(NamedTuple):
    pol: str
    data: str
    settled: str
    line: str
    nand_nor: str
    gate: str
    lobe: str
    sign: int
    stages: list


def core_net(name, netlist_text):
    """A net of mintx_core's triangle generator, named as in the schematic or in the flat extraction."""
    if ".subckt mintx_trigen" in netlist_text.lower():
        return f"xdut.xcore.xtrigen.{name}"
    return f"xdut.xcore.xtrigen_{name}"


def before(sense):
    """A node's level before an edge of this sense reaches it, as a fraction of vdd."""
    return (1 - sense) // 2


def polarity(which, netlist_text):
    """The last lobe's path after the trigger edge of one polarity.

    Each stage is its name, the forced input, the output, the sense of the output's edge, the nodes held
    at the level they have before the edge reaches them, and the nodes tied to the forced input. The
    held nodes are the outputs of the stages that follow; they keep the inverters after the stage under
    test out of their high-gain region, where the operating point has no unique solution.
    """
    if which == "pos":
        edge, line, tap, other, other_tap = 1, "xdut.xline_p", "xdut.bp", "xdut.xline_n", "xdut.bn"
        names, nand_nor, gate, lobe = ("d0cx", "dr0", "dc0"), "xdut.xcore.nd", "xdut.xcore.gd", "d"
        pol, data, settled = "0", "pulse(0 {vdd} 19.96875n 62.5p 62.5p 437.5p 1u)", "{vdd}"
        complex_gate = "nor_d"
    else:
        edge, line, tap, other, other_tap = -1, "xdut.xline_n", "xdut.bn", "xdut.xline_p", "xdut.bp"
        names, nand_nor, gate, lobe = ("a1cx", "ar1", "ac1"), "xdut.xcore.na", "xdut.xcore.ga", "a"
        pol, data, settled = "{vdd}", "pulse({vdd} 0 19.96875n 62.5p 62.5p 437.5p 1u)", "0"
        complex_gate = "nand_a"
    closer, release, stack = (core_net(name, netlist_text) for name in names)

    stages = [
        Stage("edge1", "data", "xdut.xedge.eb", -edge, {"xdut.e": before(edge)}),
        Stage("edge2", "xdut.xedge.eb", "xdut.e", edge, {f"{line}.n0": before(-edge), f"{other}.n0": before(-edge)}),
    ]
    forced, sense = "xdut.e", edge
    for index in range(5):
        sense = -sense
        held = {f"{line}.n{index + 1}": before(-sense), f"{tap}{index}": before(-sense)}
        stages.append(Stage(f"s{index}", forced, f"{line}.n{index}", sense, held))
        forced = f"{line}.n{index}"

    # A forced e drives both lines. Line N is forced there too, not behind the deskew at e_n, because
    # e_n forced against the edge inverter lost the operating point at slow.
    stages[2].held.update({f"{other}.n1": before(edge), f"{other_tap}0": before(edge)})

    # The closer drives the stack's closing input and the release gate through two second stages. The
    # release ends the lobe (it drives the output back, the stack only lets go), so it is the path. The
    # stack input is tied to it at the complex gate, which has no DC trip point with the stack off.
    stages += [
        Stage("tap4", forced, f"{tap}4", -sense, {f"{line}.n5": before(-sense), closer: before(sense)}),
        Stage("chain1", f"{tap}4", closer, sense, {release: before(-sense), stack: before(-sense)}),
        Stage("chain2", closer, release, -sense, {nand_nor: before(sense)}),
        Stage(complex_gate, release, nand_nor, sense, {}, (stack,)),
    ]
    return Polarity(pol, data, settled, line, nand_nor, gate, lobe, -edge, stages)


# devices of one starved stage or the dummy; every other device of the line or of mintx_bias sets the
# shared bias
STAGE_DEVICE = re.compile(r"\.xm[np](base|leg|switch|tap|dummy)\w*$")


def bench(body):
    return deck("mintx jitter stage", fixture() + body)


def transient(folder, vdd, name, path):
    nodes = list(dict.fromkeys([stage.output for stage in path.stages]
                               + [node for stage in path.stages for node in stage.tied]
                               + [path.gate, "out_load"]))
    probes = " ".join(f"v({node})" for node in nodes)
    ngspice(folder, f"edges_{name}", bench(f"""
vpol pol_src 0 {path.pol}
vdata data_src 0 {path.data}
.control
tran 10p 21n 19.5n
set wr_singlescale
set wr_vecnames
wrdata edges_{name}.txt {probes}
.endc"""))
    t, *waves = read_wrdata(folder / f"edges_{name}.txt", [f"v({node})" for node in nodes])
    wave = dict(zip(nodes, waves))

    slews = {}
    for stage in path.stages:
        found = crossing(t, wave[stage.output], vdd / 2, stage.sense, 20e-9)
        if found is None:
            sys.exit(f"{name}: {stage.output} never crosses mid-supply after the data edge")
        slews[stage.name] = found[1]

    # the last lobe's trailing half-peak on the load sets the output device's point and slew, and the
    # coupling network's: the gate's output and the output gate are taken at that instant
    try:
        time, slews[f"out_{path.lobe}"] = last_lobe(t, wave["out_load"], wave[path.gate], path.sign, 20e-9)
    except WaveformError as error:
        sys.exit(f"{name}: {error}")
    levels = {node: float(np.interp(time, t, wave[node])) for node in (path.nand_nor, path.gate)}
    slews[f"gate_{path.lobe}"] = abs(float(np.interp(time, t, np.gradient(wave[path.gate], t))))
    return slews, levels


def fixed_sources(path, stage):
    held = "".join(f"vhold{index} {node} 0 {{vdd*{level}}}\n" for index, (node, level) in enumerate(stage.held.items()))
    tied = "".join(f"vtie{index} {node} {stage.forced} 0\n" for index, node in enumerate(stage.tied))
    return f"vpol pol_src 0 {path.pol}\nvdata data_src 0 {path.settled}\n{held}{tied}"


def trip_level(folder, name, path, stage, vdd):
    run = f"dc_{name}_{stage.name}"
    ngspice(folder, run, bench(f"""
{fixed_sources(path, stage)}vforce {stage.forced} 0 0
.control
dc vforce 0 {vdd} 1m
set wr_singlescale
set wr_vecnames
wrdata {run}.txt v({stage.output})
.endc"""))
    level, response = read_wrdata(folder / f"{run}.txt", [f"v({stage.output})"], scale="v-sweep")
    count = np.count_nonzero(np.diff(np.sign(response - vdd / 2)))
    if count != 1:
        sys.exit(f"{run}: {stage.output} crosses mid-supply {count} times over the sweep of {stage.forced}")

    # every stage on the path inverts, so its output falls as the sweep rises
    found = crossing(level, response, vdd / 2, -1)
    if found is None:
        sys.exit(f"{run}: {stage.output} rises through mid-supply over the sweep of {stage.forced}; "
                 "an inverting stage was expected")
    return found[0]


def noise_parts(folder, name, path, stage, level):
    run = f"noise_{name}_{stage.name}"
    ngspice(folder, run, bench(f"""
{fixed_sources(path, stage)}vforce {stage.forced} 0 dc {level:.6f} ac 1
.control
op
noise v({stage.output}) vforce dec 20 1meg 100g 1
setplot noise1
set filetype=ascii
write {run}.raw
.endc"""))
    try:
        powers = device_noise(*read_raw(folder / f"{run}.raw"))
    except WaveformError as error:
        sys.exit(f"{run}: {error}")
    own = bias = 0.0
    for device, power in powers.items():
        shared = device.startswith("xdut.xbias.") or (device.startswith(path.line + ".")
                                                       and not STAGE_DEVICE.search(device))
        if shared:
            bias += power
        else:
            own += power
    return np.sqrt(own), np.sqrt(bias)


def estimate(folder, vdd, name, path):
    slews, levels = transient(folder, vdd, name, path)

    parts = []
    for stage in path.stages:
        level = trip_level(folder, name, path, stage, vdd)
        own, bias = noise_parts(folder, name, path, stage, level)
        parts.append((stage.name, own, slews[stage.name], None))
        if bias > 0:
            parts.append((f"{stage.name}_bias", bias, slews[stage.name], "bias"))

    gate, out = f"gate_{path.lobe}", f"out_{path.lobe}"
    own, bias = noise_parts(folder, name, path, Stage(gate, path.nand_nor, path.gate, 0, {}), levels[path.nand_nor])
    parts.append((gate, np.hypot(own, bias), slews[gate], None))
    own, bias = noise_parts(folder, name, path, Stage(out, path.gate, "out", 0, {}), levels[path.gate])
    parts.append((out, np.hypot(own, bias), slews[out], None))
    return combine(parts)


def main():
    _, netlist, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = netlist.read_text()

    totals, parts = {}, {}
    for name in ("pos", "neg"):
        totals[name], parts[name] = estimate(folder, vdd, name, polarity(name, netlist_text))

    _, total = worst(totals)
    print(f"jitter_rms_ps = {total:.4f}")
    for name in totals:
        print(f"jitter_{name}_ps = {totals[name]:.4f}")
    for name, each in parts.items():
        for part, value in each.items():
            print(f"part_{name}_{part}_ps = {value:.4f}")


if __name__ == "__main__":
    main()
