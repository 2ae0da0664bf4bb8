import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "study/gain_check/hand_gain.py"


def load():
    spec = importlib.util.spec_from_file_location("hand_gain", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_gain_equals_gm_over_output_conductance():
    # one ngspice operating point and one AC run of the committed oscillator at tt and 27 C
    found = load().hand_gain("tt", 27)
    assert found["ac_gain"] == pytest.approx(found["hand_gain"], rel=0.05)
    assert found["ac_gain"] > 2.5
