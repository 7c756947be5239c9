"""Jitter estimate along each polarity's path to its last lobe: each stage's .noise at its switching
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
from mintx.jitter import combine, device_noise, worst
from mintx.waveform import crossing, read_raw, read_wrdata

# pol 0 fires line N and core 0 at 20 ns, pol 1 line P and core 1 at 21 ns
EDGE = {"pos": 20e-9, "neg": 21e-9}


class Stage(NamedTuple):
    name: str
    forced: str
    output: str
    sense: int
    gain: int
    held: dict


def core_net(core, name, netlist_text):
    """A net of mintx_core's triangle generator, named as in the schematic or in the flat extraction."""
    if ".subckt mintx_trigen" in netlist_text.lower():
        return f"xdut.{core}.xtrigen.{name}"
    return f"xdut.{core}.xtrigen_{name}"


def line_stages(line, taps, rising):
    """s0..s4 and the tap 4 buffer of one line; rising is the direction of the line input's edge."""
    level = 1 if rising else 0
    stages, source = [], "xdut.e_n" if line == "xline_n" else "xdut.e_p"
    for index in range(5):
        output = f"xdut.{line}.n{index}"
        out_level = level if index % 2 == 0 else 1 - level
        stages.append(Stage(f"s{index}", source, output, -1 if out_level else 1, -1,
                            {f"xdut.{line}.n{index + 1}": 1 - out_level, f"xdut.{taps}{index}": 1 - out_level}))
        source = output
    return stages


def stages(polarity, netlist_text):
    """Each stage on the path: name, forced input, output, the sense of the output's edge after a
    rising data edge, the sign of its DC gain, and the nodes held at the level they have before the
    edge reaches them. Those are the outputs of the stages that follow; they keep the inverters after
    the stage under test out of their high-gain region, where the operating point has no unique
    solution. The latch's outputs are held at the polarity's levels for the same reason."""
    if polarity == "pos":
        latch = {"xdut.xedge.pol_b": 1, "xdut.xedge.pol_h": 0}
        # The pass gate has no gain and so no trip point of its own. e is held at mid-supply, where
        # e_n crosses it in the transient and both of the gate's devices conduct as they do then.
        entry = Stage("pass_gate", "xdut.xedge.e", "xdut.e_n", 1, 1, {"xdut.xline_n.n0": 1, "xdut.xline_p.n0": 0})
        line = line_stages("xline_n", "bn", rising=True)
        first, second = (core_net("xcore0", name, netlist_text) for name in ("bp4x", "bp4y"))
        gate = "xdut.xcore0.nd"
        tail = [
            Stage("tap4", "xdut.xline_n.n4", "xdut.bn4", 1, -1, {"xdut.xline_n.n5": 0, first: 1}),
            Stage("gate_inv1", "xdut.bn4", first, -1, -1, {second: 0}),
            Stage("gate_inv2", first, second, 1, -1, {gate: 1}),
            Stage("nor_d", second, gate, -1, -1, {}),
        ]
    else:
        latch = {"xdut.xedge.pol_b": 0, "xdut.xedge.pol_h": 1}
        entry = Stage("nand_e", "xdut.xedge.e", "xdut.e_p", -1, -1, {"xdut.xline_n.n0": 1, "xdut.xline_p.n0": 0})
        line = line_stages("xline_p", "bp", rising=False)
        first, second = (core_net("xcore1", name, netlist_text) for name in ("bn1x", "bn1y"))
        gate = "xdut.xcore1.na"
        tail = [
            Stage("tap4", "xdut.xline_p.n4", "xdut.bp4", -1, -1, {"xdut.xline_p.n5": 1, first: 0}),
            Stage("gate_inv1", "xdut.bp4", first, 1, -1, {second: 1}),
            Stage("gate_inv2", first, second, -1, -1, {gate: 0}),
            Stage("nand_a", second, gate, 1, -1, {}),
        ]
    path = [
        Stage("edge1", "data", "xdut.xedge.eb", -1, -1, {"xdut.xedge.e": 0}),
        Stage("edge2", "xdut.xedge.eb", "xdut.xedge.e", 1, -1, {"xdut.xline_n.n0": 1, "xdut.xline_p.n0": 0}),
        entry, *line, *tail,
    ]
    return [stage._replace(held={**latch, **stage.held}) for stage in path], latch


# the last lobe: its gate, the gate's sense, and the lobe's sign on the load
LOBE = {"pos": ("d", "xdut.xcore0", 1, -1), "neg": ("a", "xdut.xcore1", -1, 1)}

# devices of one starved stage or the dummy; every other device of the line or of mintx_bias sets the
# shared bias
STAGE_DEVICE = re.compile(r"\.xm[np](base|leg|switch|tap|dummy)\w*$")


def bench(body):
    return deck("mintx jitter stage", fixture() + body)


def transient(folder, vdd, paths):
    nodes = [stage.output for path in paths.values() for stage in path]
    nodes += [f"{LOBE[polarity][1]}.g{LOBE[polarity][0]}" for polarity in paths] + ["out_load"]
    nodes = list(dict.fromkeys(nodes))
    probes = " ".join(f"v({node})" for node in nodes)
    ngspice(folder, "edges", bench(f"""
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {{vdd}} 20.46875n {{vdd}} 20.53125n 0
+ 20.96875n 0 21.03125n {{vdd}} 21.46875n {{vdd}} 21.53125n 0)
vpol pol_src 0 pwl(0 0 20.71875n 0 20.78125n {{vdd}})
.control
tran 10p 22n 19.5n
set wr_singlescale
set wr_vecnames
wrdata edges.txt {probes}
.endc"""))
    t, *waves = read_wrdata(folder / "edges.txt", [f"v({node})" for node in nodes])
    wave = dict(zip(nodes, waves))
    load = wave["out_load"] - wave["out_load"][t < 20e-9].mean()

    slews, levels = {}, {}
    for polarity, path in paths.items():
        start = EDGE[polarity]
        found = {}
        for stage in path:
            crossed = crossing(t, wave[stage.output], vdd / 2, stage.sense, start - 0.1e-9)
            if crossed is None or crossed[0] > start + 0.9e-9:
                sys.exit(f"{polarity}: {stage.output} never crosses mid-supply after the data edge")
            found[stage.name] = crossed[1]

        # The last lobe's trailing half-peak on the load sets the output device's point and slew, and
        # the coupling network's: the gate's driver and the output gate are taken at that instant.
        # The lobe is the load's extremum of its own sign nearest the gate's tip, because the inner
        # lobe of the same sign is the larger one.
        letter, core, gate_sense, sign = LOBE[polarity]
        gate, driver = f"{core}.g{letter}", f"{core}.n{letter}"
        after = (t > start) & (t < start + 0.95e-9)
        gate_tip = t[int(np.argmax(np.where(after, gate_sense * wave[gate], -np.inf)))]
        near = (t > gate_tip - 50e-12) & (t < gate_tip + 100e-12)
        tip = int(np.argmax(np.where(near, sign * load, -np.inf)))
        crossed = crossing(t[tip:], load[tip:], load[tip] / 2, -sign, t[tip])
        if crossed is None or sign * load[tip] <= 0:
            sys.exit(f"{polarity}: lobe {letter.upper()} has no trailing half-peak on the load")
        time, found[f"out_{letter}"] = crossed
        levels[polarity] = {node: float(np.interp(time, t, wave[node])) for node in (driver, gate)}
        found[f"gate_{letter}"] = abs(float(np.interp(time, t, np.gradient(wave[gate], t))))
        slews[polarity] = found
    return slews, levels


def clamp_sources(held):
    return "".join(f"vhold{index} {node} 0 {{vdd*{level}}}\n" for index, (node, level) in enumerate(held.items()))


def trip_level(folder, tag, stage, vdd):
    ngspice(folder, f"dc_{tag}", bench(f"""
vdata data_src 0 {{vdd}}
vpol pol_src 0 0
vforce {stage.forced} 0 0
{clamp_sources(stage.held)}.control
dc vforce 0 {vdd} 1m
set wr_singlescale
set wr_vecnames
wrdata dc_{tag}.txt v({stage.output})
.endc"""))
    level, response = read_wrdata(folder / f"dc_{tag}.txt", [f"v({stage.output})"], scale="v-sweep")
    count = np.count_nonzero(np.diff(np.sign(response - vdd / 2)))
    if count != 1:
        sys.exit(f"{tag}: {stage.output} crosses mid-supply {count} times over the sweep of {stage.forced}")
    found = crossing(level, response, vdd / 2, stage.gain)
    if found is None:
        way = "rises" if stage.gain < 0 else "falls"
        sys.exit(f"{tag}: {stage.output} {way} through mid-supply over the sweep of {stage.forced}")
    return found[0]


def noise_parts(folder, tag, forced, output, held, level, line):
    ngspice(folder, f"noise_{tag}", bench(f"""
vdata data_src 0 {{vdd}}
vpol pol_src 0 0
vforce {forced} 0 dc {level:.6f} ac 1
{clamp_sources(held)}.control
op
noise v({output}) vforce dec 20 1meg 100g 1
setplot noise1
set filetype=ascii
write noise_{tag}.raw
.endc"""))
    names, data = read_raw(folder / f"noise_{tag}.raw")
    own = bias = 0.0
    for device, power in device_noise(names, data).items():
        shared = device.startswith("xdut.xbias.") or (device.startswith(f"xdut.{line}.")
                                                       and not STAGE_DEVICE.search(device))
        if shared:
            bias += power
        else:
            own += power
    return np.sqrt(own), np.sqrt(bias)


def polarity_parts(folder, polarity, path, latch, slews, levels, vdd):
    line = "xline_n" if polarity == "pos" else "xline_p"
    parts = []
    for stage in path:
        tag = f"{polarity}_{stage.name}"
        level = trip_level(folder, tag, stage, vdd)
        own, bias = noise_parts(folder, tag, stage.forced, stage.output, stage.held, level, line)
        parts.append((stage.name, own, slews[stage.name], None))
        if bias > 0:
            parts.append((f"{stage.name}_bias", bias, slews[stage.name], "bias"))

    letter, core, _, _ = LOBE[polarity]
    gate, driver = f"{core}.g{letter}", f"{core}.n{letter}"
    for name, forced, output in ((f"gate_{letter}", driver, gate), (f"out_{letter}", gate, "out")):
        own, bias = noise_parts(folder, f"{polarity}_{name}", forced, output, latch, levels[forced], line)
        parts.append((name, np.hypot(own, bias), slews[name], None))
    return combine(parts)


def main():
    _, netlist, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = netlist.read_text()
    paths, latches = {}, {}
    for polarity in EDGE:
        paths[polarity], latches[polarity] = stages(polarity, text)
    slews, levels = transient(folder, vdd, paths)

    totals, parts = {}, {}
    for polarity in EDGE:
        totals[polarity], parts[polarity] = polarity_parts(folder, polarity, paths[polarity], latches[polarity],
                                                           slews[polarity], levels[polarity], vdd)

    try:
        _, total = worst(totals)
    except ValueError as err:
        sys.exit(f"jitter bench: {err}")
    print(f"jitter_rms_ps = {total:.4f}")
    for polarity in EDGE:
        print(f"jitter_{polarity}_ps = {totals[polarity]:.4f}")
    for polarity in EDGE:
        for name, value in parts[polarity].items():
            print(f"part_{polarity}_{name}_ps = {value:.4f}")


if __name__ == "__main__":
    main()
