import math
import re
import subprocess
from pathlib import Path

import numpy as np

from mintx.waveform import WaveformError

LOAD_NAMES = ("step_s", "bit_s", "r_ohm", "c_f")
LOBES = ("a", "b", "c", "d")
LOBE_FIELDS = ("delay_s", "rise_s", "fall_s", "amp_a", "shape")
NAMES = LOAD_NAMES + tuple(f"{lobe}_{field}" for lobe in LOBES for field in LOBE_FIELDS)

# the harness takes plain decimals only, which float() alone would widen (inf, 1_0, nan)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)
FIELD = re.compile(r"[^ \t\n\r\v\f]+")


class ModelError(WaveformError):
    pass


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
    for lobe in LOBES:
        positive(f"{lobe}_rise_s")
        positive(f"{lobe}_fall_s")
        name = f"{lobe}_shape"
        if not params[name] >= 1:
            raise ModelError(f"{where(name)}: {name} must be >= 1, got {params[name]:.6g}")

    per_bit = params["bit_s"] / params["step_s"]
    if abs(per_bit - round(per_bit)) > 1e-6 * per_bit:
        raise ModelError(f"{where('bit_s')}: bit_s is {per_bit:.9g} steps, not a whole number")

    for lobe in LOBES:
        delay = params[f"{lobe}_delay_s"]
        start = delay - params[f"{lobe}_rise_s"]
        end = delay + params[f"{lobe}_fall_s"]
        if start < 0:
            raise ModelError(f"{where(lobe + '_delay_s')}: lobe {lobe} starts at {start:.6g} s, before the bit")
        if end > params["bit_s"]:
            raise ModelError(f"{where(lobe + '_delay_s')}: lobe {lobe} ends at {end:.6g} s, "
                             f"after bit_s {params['bit_s']:.6g} s")


def read_params(path):
    # bytes and whitespace as the harness sees them, so line numbers and fields agree
    try:
        text = Path(path).read_bytes().decode("latin-1")
    except OSError as err:
        raise ModelError(f"{path}: cannot read ({err.strerror})") from None
    params = {}
    lines = {}
    for number, line in enumerate(text.split("\n"), 1):
        fields = FIELD.findall(line.partition("#")[0])
        if not fields:
            continue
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


def write_params(path, params):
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
    Path(path).write_text(text)


def run(binary, params_path, bits, out_path):
    bits = np.asarray(bits).ravel()
    if not bits.size or not np.isin(bits, (0, 1)).all():
        raise ModelError(f"bits must be a non-empty sequence of 0 and 1, got {bits.size} values")
    params = read_params(params_path)

    out_path = Path(out_path)
    bits_path = out_path.with_suffix(".bits")
    digits = "".join("1" if bit else "0" for bit in bits)
    bits_path.write_text("\n".join(digits[start:start + 64] for start in range(0, len(digits), 64)) + "\n")

    try:
        result = subprocess.run([str(binary), str(params_path), str(bits_path), str(out_path)],
                                capture_output=True, text=True)
    except OSError as err:
        raise ModelError(f"{binary}: cannot run ({err.strerror}), build it with make model") from None
    if result.returncode != 0:
        raise ModelError(f"{binary} exited with {result.returncode}: {result.stderr.strip()}")

    steps = int(round(params["bit_s"] / params["step_s"])) * bits.size
    v = np.fromfile(out_path, dtype="<f8")
    if v.size != steps:
        raise ModelError(f"{out_path}: {v.size} values, {steps} expected")
    return params["step_s"] * np.arange(steps), v
