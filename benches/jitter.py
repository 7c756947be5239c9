"""Jitter estimate along the path to lobe D: each stage's .noise at its switching point over its edge slew.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate.
Each stage's input is held by a bench source at the level that puts its output at mid-supply, which
also shorts the noise of the stages before it. A line's bias network is common to its five stages, so
its part is added in amplitude over them first.
"""

import os
import re
import sys

import numpy as np

from benches.benchlib import deck, environment, fixture, ngspice
from mintx.jitter import combine, device_noise
from mintx.waveform import crossing, read_raw, read_wrdata

LINE = "xdut.xline_p"
OTHER = "xdut.xline_n"


def core_net(name, netlist_text):
    """A net of mintx_core's triangle generator, named as in the schematic or in the flat extraction."""
    if ".subckt mintx_trigen" in netlist_text.lower():
        return f"xdut.xcore.xtrigen.{name}"
    return f"xdut.xcore.xtrigen_{name}"


def stages(netlist_text):
    """name, forced input, output, sense of the output's edge after a rising data edge, and the nodes
    held at the level they have before the edge reaches them. Those are the outputs of the stages that
    follow; they keep the inverters after the stage under test out of their high-gain region, where the
    operating point has no unique solution."""
    first, second = core_net("bp4x", netlist_text), core_net("bp4y", netlist_text)
    return [
        ("edge1", "data", "xdut.xedge.eb", -1, {"xdut.e": 0}),
        ("edge2", "xdut.xedge.eb", "xdut.e", 1, {f"{LINE}.n0": 1, f"{OTHER}.n0": 1}),
        ("s0", "xdut.e", f"{LINE}.n0", -1, {f"{LINE}.n1": 0, "xdut.bp0": 0, f"{OTHER}.n1": 0, "xdut.bn0": 0}),
        ("s1", f"{LINE}.n0", f"{LINE}.n1", 1, {f"{LINE}.n2": 1, "xdut.bp1": 1}),
        ("s2", f"{LINE}.n1", f"{LINE}.n2", -1, {f"{LINE}.n3": 0, "xdut.bp2": 0}),
        ("s3", f"{LINE}.n2", f"{LINE}.n3", 1, {f"{LINE}.n4": 1, "xdut.bp3": 1}),
        ("s4", f"{LINE}.n3", f"{LINE}.n4", -1, {f"{LINE}.n5": 0, "xdut.bp4": 0}),
        ("tap4", f"{LINE}.n4", "xdut.bp4", 1, {f"{LINE}.n5": 0, first: 1}),
        ("gate_inv1", "xdut.bp4", first, -1, {second: 0}),
        ("gate_inv2", first, second, 1, {"xdut.xcore.nd": 1}),
        ("nor_d", second, "xdut.xcore.nd", -1, {}),
    ]


# devices of one starved stage or the dummy; every other device of the line or of mintx_bias sets the
# shared bias
STAGE_DEVICE = re.compile(r"\.xm[np](base|leg|switch|tap|dummy)\w*$")


def bench(body):
    return deck("mintx jitter stage", fixture() + body)


def transient(folder, vdd, path):
    nodes = [output for _, _, output, _, _ in path] + ["xdut.xcore.gd", "out_load"]
    probes = " ".join(f"v({node})" for node in dict.fromkeys(nodes))
    ngspice(folder, "edges", bench(f"""
vdata data_src 0 pulse(0 {{vdd}} 19.96875n 62.5p 62.5p 437.5p 1u)
.control
tran 10p 21n 19.5n
set wr_singlescale
set wr_vecnames
wrdata edges.txt {probes}
.endc"""))
    t, *waves = read_wrdata(folder / "edges.txt", [f"v({node})" for node in dict.fromkeys(nodes)])
    wave = dict(zip(dict.fromkeys(nodes), waves))

    slews = {}
    for name, _, output, sense, _ in path:
        found = crossing(t, wave[output], vdd / 2, sense, 20e-9)
        if found is None:
            sys.exit(f"{output} never crosses mid-supply after the data edge")
        slews[name] = found[1]

    # lobe D's trailing half-peak on the load sets the output device's point and slew, and the
    # coupling network's: the NOR output and the output gate are taken at that instant. Lobe D is
    # the load's low point nearest the peak of gd, because lobe B is the deeper one.
    load = wave["out_load"] - wave["out_load"][t < 20e-9].mean()
    gate_peak = t[int(np.argmax(np.where(t > 20e-9, wave["xdut.xcore.gd"], -np.inf)))]
    near = (t > gate_peak - 50e-12) & (t < gate_peak + 100e-12)
    tip = int(np.argmin(np.where(near, load, np.inf)))
    found = crossing(t[tip:], load[tip:], load[tip] / 2, 1, t[tip])
    if found is None:
        sys.exit("lobe D has no trailing half-peak on the load")
    time, slews["out_d"] = found
    levels = {node: float(np.interp(time, t, wave[node])) for node in ("xdut.xcore.nd", "xdut.xcore.gd")}
    slews["gate_d"] = abs(float(np.interp(time, t, np.gradient(wave["xdut.xcore.gd"], t))))
    return slews, levels


def clamp_sources(held):
    return "".join(f"vhold{index} {node} 0 {{vdd*{level}}}\n" for index, (node, level) in enumerate(held.items()))


def trip_level(folder, name, forced, output, held, vdd):
    ngspice(folder, f"dc_{name}", bench(f"""
vdata data_src 0 {{vdd}}
vforce {forced} 0 0
{clamp_sources(held)}.control
dc vforce 0 {vdd} 1m
set wr_singlescale
set wr_vecnames
wrdata dc_{name}.txt v({output})
.endc"""))
    level, response = read_wrdata(folder / f"dc_{name}.txt", [f"v({output})"], scale="v-sweep")
    count = np.count_nonzero(np.diff(np.sign(response - vdd / 2)))
    if count != 1:
        sys.exit(f"{name}: {output} crosses mid-supply {count} times over the sweep of {forced}")

    # every stage on the path inverts, so its output falls as the sweep rises
    found = crossing(level, response, vdd / 2, -1)
    if found is None:
        sys.exit(f"{name}: {output} rises through mid-supply over the sweep of {forced}; an inverting stage was expected")
    return found[0]


def noise_parts(folder, name, forced, output, held, level):
    ngspice(folder, f"noise_{name}", bench(f"""
vdata data_src 0 {{vdd}}
vforce {forced} 0 dc {level:.6f} ac 1
{clamp_sources(held)}.control
op
noise v({output}) vforce dec 20 1meg 100g 1
setplot noise1
set filetype=ascii
write noise_{name}.raw
.endc"""))
    names, data = read_raw(folder / f"noise_{name}.raw")
    own = bias = 0.0
    for device, power in device_noise(names, data).items():
        shared = device.startswith("xdut.xbias.") or (device.startswith(LINE + ".")
                                                       and not STAGE_DEVICE.search(device))
        if shared:
            bias += power
        else:
            own += power
    return np.sqrt(own), np.sqrt(bias)


def main():
    _, netlist, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = stages(netlist.read_text())
    slews, levels = transient(folder, vdd, path)

    parts = []
    for name, forced, output, _, held in path:
        level = trip_level(folder, name, forced, output, held, vdd)
        own, bias = noise_parts(folder, name, forced, output, held, level)
        parts.append((name, own, slews[name], None))
        if bias > 0:
            parts.append((f"{name}_bias", bias, slews[name], "bias"))
    own, bias = noise_parts(folder, "gate_d", "xdut.xcore.nd", "xdut.xcore.gd", {}, levels["xdut.xcore.nd"])
    parts.append(("gate_d", np.hypot(own, bias), slews["gate_d"], None))
    own, bias = noise_parts(folder, "out_d", "xdut.xcore.gd", "out", {}, levels["xdut.xcore.gd"])
    parts.append(("out_d", np.hypot(own, bias), slews["out_d"], None))

    total, each = combine(parts)
    print(f"jitter_rms_ps = {total:.4f}")
    for name, value in each.items():
        print(f"part_{name}_ps = {value:.4f}")


if __name__ == "__main__":
    main()
