import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import kd1s  # noqa: E402

SIZE = 2


def branches():
    grid = np.linspace(-0.1, 0.1, 41)
    direct = 80e-6 * np.tanh(grid / 0.05)
    mirror = 60e-6 * np.tanh(grid / 0.03)
    return kd1s.Branches(tuple(grid), tuple(direct), tuple(mirror), 2 * math.pi * 45e6)


def run(product, voltage, remaining, since_change=0.0, last_input=np.inf, previous=None):
    model = branches()
    kernel = kd1s.load_kernel()
    curves = np.ascontiguousarray(np.concatenate([part for pair in model.curves for part in pair]))
    vector = np.zeros(SIZE + 3)
    vector[SIZE + 2] = 1.0
    scalars = np.zeros(kd1s.SCALARS)
    scalars[:kd1s.HAS_PREVIOUS + 1] = (last_input, since_change, remaining, voltage, *(previous or (0.0, 0.0)),
                                       previous is not None)
    product = np.ascontiguousarray(product, dtype=float)
    code = kernel.substeps(product.ctypes.data, SIZE, vector.ctypes.data, 0.0, curves.ctypes.data, model.points,
                           model.start, model.step, model.direct_gm, model.mirror_gm, model.linear_input,
                           kd1s.SUBSTEP, kd1s.SETTLE_AFTER_EDGE, scalars.ctypes.data)
    return code, scalars, vector, model


def holding(voltage):
    """A product that keeps the state and puts the pair's input at voltage through the constant column."""
    product = np.zeros((SIZE + 1, SIZE + 3))
    product[:SIZE, :SIZE] = np.eye(SIZE)
    product[SIZE, SIZE + 2] = voltage
    return product


def test_linear_return_gives_the_python_deviation():
    code, scalars, _, model = run(holding(0.0), 1e-4, 5 * kd1s.SUBSTEP, since_change=2e-9)
    assert code == kd1s.LINEAR
    assert (scalars[kd1s.DEVIATION_DIRECT], scalars[kd1s.DEVIATION_MIRROR]) == model.deviation(1e-4)
    assert scalars[kd1s.REMAINING] == 5 * kd1s.SUBSTEP


def test_full_steps_stop_at_the_short_last_one():
    voltage = 0.06
    code, scalars, vector, model = run(holding(voltage), voltage, 3.05 * kd1s.SUBSTEP)
    assert code == kd1s.PARTIAL_STEP
    assert scalars[kd1s.REMAINING] == pytest.approx(1.05 * kd1s.SUBSTEP, rel=1e-9)
    assert scalars[kd1s.SINCE_CHANGE] == pytest.approx(2 * kd1s.SUBSTEP, rel=1e-9)
    deviation = model.deviation(voltage)
    # the second step holds the deviation extrapolated from the first, equal here
    assert vector[SIZE] == pytest.approx(1.5 * deviation[0] - 0.5 * deviation[0], rel=1e-12)
    assert scalars[kd1s.LAST_INPUT] == voltage


def test_extrapolation_takes_the_previous_deviation_with_its_sign():
    voltage = -0.07
    previous = (1e-6, -2e-6)
    code, scalars, vector, model = run(holding(voltage), voltage, 1.0 * kd1s.SUBSTEP, previous=previous)
    assert code == kd1s.DONE
    direct, mirror = model.deviation(voltage)
    assert vector[SIZE] == pytest.approx(1.5 * direct - 0.5 * previous[0], rel=1e-12)
    assert vector[SIZE + 1] == pytest.approx(1.5 * mirror - 0.5 * previous[1], rel=1e-12)
    assert scalars[kd1s.PREVIOUS_DIRECT] == direct


def test_state_follows_the_product():
    product = holding(0.08)
    product[0, SIZE] = 2.0
    code, scalars, vector, model = run(product, 0.08, 2 * kd1s.SUBSTEP)
    assert code == kd1s.DONE
    direct = model.deviation(0.08)[0]
    assert vector[0] == pytest.approx(2 * 2.0 * direct, rel=1e-12)
    assert vector[1] == 0.0


def test_a_missing_kernel_fails(tmp_path):
    with pytest.raises(kd1s.ModelError, match="not built"):
        kd1s.load_kernel(str(tmp_path / "substep.so"))
