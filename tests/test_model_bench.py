# ---------------------------------------------------------------------------
# test_model_bench.py   summing-node error fit of the model bench
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import measure  # noqa: E402


def load_bench():
    # The bench imports the model as lerbio, the name of the layout script
    # too, so the model is put in its place for the load and the entry is
    # restored afterwards.
    before = sys.modules.pop("lerbio", None)
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    try:
        model_spec = importlib.util.spec_from_file_location("lerbio", ROOT / "model" / "lerbio.py")
        sys.modules["lerbio"] = importlib.util.module_from_spec(model_spec)
        model_spec.loader.exec_module(sys.modules["lerbio"])
        spec.loader.exec_module(module)
    finally:
        if before is not None:
            sys.modules["lerbio"] = before
        else:
            sys.modules.pop("lerbio", None)
    return module


bench = load_bench()


def ramp_record(k1=1e-3, k2=2e-3, k3=5e-2, count=120):
    swing = np.linspace(0.04, -0.08, count)
    error = 1e-5 + k1 * swing + k2 * swing ** 2 + k3 * swing ** 3
    return swing, error


def test_error_polynomial_recovers_known_coefficients():
    swing, error = ramp_record()
    coefficients = bench.error_polynomial(swing, error)
    assert coefficients[1] == pytest.approx(1e-3, rel=1e-6)
    assert coefficients[2] == pytest.approx(2e-3, rel=1e-4)
    assert coefficients[3] == pytest.approx(5e-2, rel=1e-4)


def test_error_polynomial_keeps_the_sign_of_the_curvature():
    swing, error = ramp_record(k2=-2e-3, k3=-5e-2)
    coefficients = bench.error_polynomial(swing, error)
    assert coefficients[2] == pytest.approx(-2e-3, rel=1e-4)
    assert coefficients[3] == pytest.approx(-5e-2, rel=1e-4)


def test_error_polynomial_scales_with_the_error():
    swing, error = ramp_record()
    once = bench.error_polynomial(swing, error)
    twice = bench.error_polynomial(swing, 2 * error)
    assert twice[3] == pytest.approx(2 * once[3], rel=1e-6)
    assert twice[3] != pytest.approx(once[3], rel=0.1)


def test_error_falling_with_out_fails():
    swing, error = ramp_record(k1=-1e-3)
    with pytest.raises(measure.MeasureError):
        bench.error_polynomial(swing, error)


def test_short_or_garbled_ramp_fails():
    swing, error = ramp_record(count=8)
    with pytest.raises(measure.MeasureError):
        bench.error_polynomial(swing, error)
    swing, error = ramp_record()
    error[5] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.error_polynomial(swing, error)
    with pytest.raises(measure.MeasureError):
        bench.error_polynomial(swing[:-1], error)
