import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PEAK_FREQUENCY = 6.85e9
SIGMA = np.sqrt(5) / (2 * np.pi * PEAK_FREQUENCY)


def _shape(x):
    return -(x ** 5 - 10 * x ** 3 + 15 * x) * np.exp(-x ** 2 / 2)


SHAPE_PEAK = np.abs(_shape(np.linspace(-1, 1, 200001))).max()


def fifth_derivative(t, centre, peak=0.15):
    return _shape((t - centre) / SIGMA) * peak / SHAPE_PEAK


def fifth_derivative_spectrum(f, peak=0.15):
    # Fourier magnitude of fifth_derivative() above, in V/Hz
    scale = peak / SHAPE_PEAK * SIGMA ** 6 * np.sqrt(2 * np.pi)
    return scale * (2 * np.pi * f) ** 5 * np.exp(-2 * np.pi ** 2 * SIGMA ** 2 * f ** 2)


def triangle_lobes(t, first, spacing=69e-12, half_base=48e-12, amplitudes=(0.55, -1, 1, -0.55), peak=0.15):
    v = np.zeros_like(t)
    for index, amplitude in enumerate(amplitudes):
        distance = np.abs(t - first - index * spacing)
        v += peak * amplitude * np.clip(1 - distance / half_base, 0, None)
    return v


def write_wrdata(path, t, columns):
    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    np.savetxt(path, table, fmt="%.8e", header=" ".join(names), comments="")


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def model_build():
    """make model once for the session: the model alone and the model behind mintx_mod, in build/model."""
    # An outer make's job server is not open to this one, so its flags are dropped.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-s", "-j2", "-f", "model/model.mk", "model"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build/model"
