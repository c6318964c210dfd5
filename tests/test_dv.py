import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "sicell"))

from sizing import load_analysis, read_figures  # noqa: E402

cft = load_analysis()

BIAS = 20e-6
LEVELS = ["_m10", "_m5", "", "_p5", "_p10"]
NAMES = ["gm_n_us", "cell_dv_n1_mv", "cell_dv_n2_mv"] + [f"{figure}{level}" for level in LEVELS for figure in ("dv_n_mv", "dv_p_mv", "basic_error_ua")]


@pytest.fixture(scope="module")
def dv(tmp_path_factory, run_bench):
    return read_figures(run_bench(tmp_path_factory.mktemp("dv"), "dv.sp"), NAMES)


def predicted_error_ua(figures):
    """The analysis's DC error of the basic cell at zero input, from the bench's step and gm."""
    gm = figures["gm_n_us"] * 1e-6
    corner = cft.Corner(
        name="tt", bias=BIAS, amplitude=10e-6, k_n=gm * gm / (4 * BIAS), k_p=1e-4,
        step_n=figures["dv_n_mv"] * 1e-3, step_p=0.0, slope_n=0.0, slope_p=0.0,
        lambda_n=0.0, lambda_p=0.0, drain={}, vdd=1.2, load=0.6, vgs_n=0.4, vsg_p=0.7,
    )
    return cft.predict(corner, "basic")["dc_error_ua"]


def test_steps_stand_far_above_the_tolerance(dv):
    # vntol is 1 nV and reltol 1e-6 of about 0.4 V, so a step of a millivolt is a thousand times either
    for level in LEVELS:
        assert abs(dv[f"dv_n_mv{level}"]) > 1.0
        assert abs(dv[f"dv_p_mv{level}"]) > 1.0


def test_analysis_predicts_the_zero_input_error_within_20_percent(dv):
    simulated = dv["basic_error_ua"]
    predicted = predicted_error_ua(dv)

    assert simulated < 0 and predicted < 0
    assert abs(predicted - simulated) <= 0.2 * abs(simulated), f"{predicted:.3f} uA predicted, {simulated:.3f} uA simulated"


def test_halved_step_is_caught(dv):
    halved = dict(dv, dv_n_mv=dv["dv_n_mv"] / 2)
    assert abs(predicted_error_ua(halved) - dv["basic_error_ua"]) > 0.2 * abs(dv["basic_error_ua"])


def test_step_shrinks_as_the_input_rises(dv):
    # A higher gate voltage leaves the switch less overdrive, so less channel charge
    steps = [abs(dv[f"dv_n_mv{level}"]) for level in LEVELS]
    assert steps == sorted(steps, reverse=True)


def test_mn2_step_is_about_half_of_mn1s(dv):
    # Equal switch charge on twice the gate capacitance, which cell 2 of the compensation relies on
    assert dv["cell_dv_n1_mv"] < 0 and dv["cell_dv_n2_mv"] < 0
    assert 0.4 < dv["cell_dv_n2_mv"] / dv["cell_dv_n1_mv"] < 0.6
