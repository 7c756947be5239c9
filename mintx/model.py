import math
import re
import subprocess
from pathlib import Path

import numpy as np

from mintx.waveform import WaveformError

LOAD_NAMES = ("step_s", "bit_s", "r_ohm", "c_f")
# pos fires with pol low, neg with pol high
SETS = ("pos", "neg")
LOBES = ("a", "b", "c", "d")
LOBE_FIELDS = ("delay_s", "rise_s", "fall_s", "amp_a", "shape")
NAMES = LOAD_NAMES + tuple(f"{set_name}_{lobe}_{field}"
                           for set_name in SETS for lobe in LOBES for field in LOBE_FIELDS)

# the harness takes plain decimals only, which float() alone would widen (inf, 1_0, nan)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)
FIELD = re.compile(r"[^ \t\n\r\v\f]+")
# the harness reads at most 18 digits, so every count fits a 64-bit long
STEPS = re.compile(r"\d{1,18}", re.ASCII)


class ModelError(WaveformError):
    pass


def _fields(text):
    # bytes and whitespace as the harness sees them, so line numbers and fields agree
    for number, line in enumerate(text.split("\n"), 1):
        fields = FIELD.findall(line.partition("#")[0])
        if fields:
            yield number, fields


def _read_text(path):
    try:
        return Path(path).read_bytes().decode("latin-1")
    except OSError as err:
        raise ModelError(f"{path}: cannot read ({err.strerror})") from None


def _check(path, params, lines):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")

    def where(name):
        return f"{path}:{lines[name]}" if name in lines else str(path)

    def positive(name):
        if not params[name] > 0:
            raise ModelError(f"{where(name)}: {name} must be > 0, got {params[name]:.6g}")

    for name in LOAD_NAMES:
        positive(name)
    for set_name in SETS:
        for lobe in LOBES:
            prefix = f"{set_name}_{lobe}_"
            positive(prefix + "rise_s")
            positive(prefix + "fall_s")
            name = prefix + "shape"
            if not params[name] >= 1:
                raise ModelError(f"{where(name)}: {name} must be >= 1, got {params[name]:.6g}")

    per_bit = params["bit_s"] / params["step_s"]
    if abs(per_bit - round(per_bit)) > 1e-6 * per_bit:
        raise ModelError(f"{where('bit_s')}: bit_s is {per_bit:.9g} steps, not a whole number")

    for set_name in SETS:
        for lobe in LOBES:
            name = f"{set_name}_{lobe}"
            delay = params[name + "_delay_s"]
            start = delay - params[name + "_rise_s"]
            end = delay + params[name + "_fall_s"]
            if start < 0:
                raise ModelError(f"{where(name + '_delay_s')}: lobe {name} starts at {start:.6g} s, "
                                 "before the edge")
            if end > params["bit_s"]:
                raise ModelError(f"{where(name + '_delay_s')}: lobe {name} ends at {end:.6g} s, "
                                 f"after bit_s {params['bit_s']:.6g} s")


def read_params(path):
    params = {}
    lines = {}
    for number, fields in _fields(_read_text(path)):
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value, found {len(fields)} fields")
        name, value = fields
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown name '{name}'")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} repeated (first on line {lines[name]})")
        if not NUMBER.fullmatch(value):
            raise ModelError(f"{path}:{number}: {name} value '{value}' is not a number")
        if not math.isfinite(float(value)):
            raise ModelError(f"{path}:{number}: {name} value '{value}' is not finite")
        params[name] = float(value)
        lines[name] = number
    _check(path, params, lines)
    return params


def write_params(path, params, comment=None):
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise ModelError(f"{path}: unknown name '{unknown[0]}'")
    values = {}
    for name, value in params.items():
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} value '{value}' is not finite")
        values[name] = value
    _check(path, values, {})

    # repr keeps every digit, so the file reads back to the same doubles
    text = "".join(f"{name} {values[name]!r}\n" for name in NAMES)
    if comment:
        text = "".join(f"# {line}\n" for line in comment.splitlines()) + text
    Path(path).write_text(text)


def steps_per_bit(params):
    return int(round(params["bit_s"] / params["step_s"]))


def read_stimulus(path, per_bit):
    """The harness's STIM file as (steps, data, pol) holds, with its checks and messages."""
    holds = []
    step = 0
    last_edge = None
    data_before = 0
    for number, fields in _fields(_read_text(path)):
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: expected steps, data and pol, found {len(fields)} fields")
        steps, data, pol = fields
        if not STEPS.fullmatch(steps) or int(steps) == 0:
            raise ModelError(f"{path}:{number}: steps '{steps}' is not a positive whole number")
        if data not in ("0", "1"):
            raise ModelError(f"{path}:{number}: data '{data}' is not 0 or 1")
        if pol not in ("0", "1"):
            raise ModelError(f"{path}:{number}: pol '{pol}' is not 0 or 1")
        hold = (int(steps), int(data), int(pol))

        # data is low before the first step
        if hold[1] and not data_before:
            if last_edge is not None and step - last_edge < per_bit:
                raise ModelError(f"{path}:{number}: rising edge {step - last_edge} steps after the one before, "
                                 f"bit_s is {per_bit} steps")
            last_edge = step
        data_before = hold[1]
        step += hold[0]
        holds.append(hold)
    if not holds:
        raise ModelError(f"{path}: no steps")
    return holds


def _merged(holds):
    merged = []
    for steps, data, pol in holds:
        if merged and merged[-1][1:] == (data, pol):
            merged[-1] = (merged[-1][0] + steps, data, pol)
        else:
            merged.append((steps, data, pol))
    return merged


def _bits(bits):
    bits = np.asarray(bits).ravel()
    if not bits.size or not np.isin(bits, (0, 1)).all():
        raise ModelError(f"bits must be a non-empty sequence of 0 and 1, got {bits.size} values")
    return [int(bit) for bit in bits]


def ook_stimulus(bits, per_bit):
    """RZ OOK with pol low: data high for the first half of a one."""
    high = per_bit // 2
    holds = []
    for bit in _bits(bits):
        holds += [(high, bit, 0), (per_bit - high, 0, 0)]
    return _merged(holds)


def bpsk_stimulus(bits, per_bit):
    """BPSK: data high for the first half of every bit, pol low for a one and high for a zero.

    pol takes the next bit's level when data falls, so it never moves while data is high.
    """
    high = per_bit // 2
    levels = [1 - bit for bit in _bits(bits)]
    holds = []
    for index, pol in enumerate(levels):
        following = levels[index + 1] if index + 1 < len(levels) else pol
        holds += [(high, 1, pol), (per_bit - high, 0, following)]
    return _merged(holds)


def run(binary, params_path, stimulus, out_path):
    params = read_params(params_path)

    out_path = Path(out_path)
    stimulus_path = out_path.with_suffix(".stim")
    try:
        text = "".join(" ".join(str(field) for field in hold) + "\n" for hold in stimulus)
    except TypeError:
        raise ModelError("stimulus must be a sequence of (steps, data, pol)") from None
    stimulus_path.write_text(text)
    holds = read_stimulus(stimulus_path, steps_per_bit(params))

    try:
        result = subprocess.run([str(binary), str(params_path), str(stimulus_path), str(out_path)],
                                capture_output=True, text=True)
    except OSError as err:
        raise ModelError(f"{binary}: cannot run ({err.strerror}), build it with make model") from None
    if result.returncode != 0:
        raise ModelError(f"{binary} exited with {result.returncode}: {result.stderr.strip()}")

    steps = sum(hold[0] for hold in holds)
    v = np.fromfile(out_path, dtype="<f8")
    if v.size != steps:
        raise ModelError(f"{out_path}: {v.size} values, {steps} expected")
    return params["step_s"] * np.arange(steps), v
