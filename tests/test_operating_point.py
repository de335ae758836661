import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kinota.operating_point import bias_misses, fallback_lines, integrator_misses, logic_misses
from kinota.raw import Raw, RawFileError

CONVERGED_LOG = """\
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
"""

FALLBACK_LOG = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_settled_reset_state_passes():
    # second integrator of the stress bench at tt
    assert integrator_misses("x2", 0.6257, 0.6257, 0.1433, 0.6) == []
    assert bias_misses(0.60065, 0.6) == []
    assert logic_misses("bit", 1.9e-6, 1.2) == []
    assert logic_misses("bit", 1.19, 1.2) == []


def test_output_pair_apart_and_low_tail():
    misses = integrator_misses("x1", 0.75, 0.45, 0.05, 0.6)
    assert len(misses) == 2
    assert "0.3 V apart" in misses[0]
    assert "tail at 0.05 V" in misses[1]


def test_common_mode_off():
    assert integrator_misses("x1", 0.7, 0.7, 0.14, 0.6) == ["x1: output common mode 0.1 V from vcm"]


def test_bias_loop_and_latch_off():
    assert bias_misses(0.0, 0.6) == ["bias generator: vres -0.6 V from vbg"]
    assert logic_misses("bit", 0.6, 1.2) == ["bit: at 0.6 V, between the logic levels"]


@pytest.mark.parametrize("garbled", [None, math.nan, math.inf, "", "0.6V", [0.6]])
def test_missing_or_garbled_value_fails(garbled):
    assert integrator_misses("x1", garbled, 0.6, 0.14, 0.6) == ["x1: no value for outp"]
    assert bias_misses(garbled, 0.6) == ["bias generator: no value for vres or vbg"]
    assert logic_misses("bit", garbled, 1.2) == ["bit: no value for its level or vdd"]


def test_fallback_in_log():
    assert fallback_lines(CONVERGED_LOG) == []
    assert fallback_lines(FALLBACK_LOG) == ["Note: Transient op started"]
    lost = "Error: The operating point could not be simulated successfully."
    assert fallback_lines(lost) == [lost]


def settle_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "settle.py"
    spec = importlib.util.spec_from_file_location("settle_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reset_state(**changes):
    first = {"v(x2p)": 0.626, "v(x2n)": 0.626, "v(xint2.xcore.tail)": 0.143, "v(vcm)": 0.6,
             "v(xbias.vres)": 0.6006, "v(vbg)": 0.6, "v(bit)": 2e-6, "v(vdd)": 1.2}
    first.update(changes)
    vectors = {name: np.array([value, 0.0]) for name, value in first.items() if value is not None}
    return Raw("settle", "Transient Analysis", ["real"], list(vectors), vectors)


def test_settle_bench_refuses_a_wrong_start():
    bench = settle_bench()
    assert bench.operating_point_misses(CONVERGED_LOG, reset_state()) == []
    assert bench.operating_point_misses(FALLBACK_LOG, reset_state()) == ["Note: Transient op started"]
    assert bench.operating_point_misses(CONVERGED_LOG, reset_state(**{"v(xbias.vres)": 0.2})) == [
        "bias generator: vres -0.4 V from vbg"]
    with pytest.raises(RawFileError):
        bench.operating_point_misses(CONVERGED_LOG, reset_state(**{"v(bit)": None}))
