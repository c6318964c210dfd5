import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "sicell"))

from sizing import load_analysis, read_figures  # noqa: E402

cft = load_analysis()

BIAS = 20e-6
LEVELS = ["_m10", "_m5", "", "_p5", "_p10"]
COPIES = ["mn1", "mn2", "mp1", "mp2", "inverter_p", "inverter_n"]
NAMES = (["gm_n_us", "cell_dv_n1_mv", "cell_dv_n2_mv", "cell_dv_p2_mv", "cell_gm_n_us", "cell_gm_p_us",
          "cell_closed_ua", "cell_feedthrough_ua", "reference_current_error"]
         + [f"{copy}_current_error" for copy in COPIES]
         + [f"{figure}{level}" for level in LEVELS for figure in ("dv_n_mv", "dv_p_mv", "basic_error_ua")])
# The analysis's feedthrough part of the compensated cell's offset against the dv bench's held output
# less its tracked one. The square law puts the PMOS samplers' curvature about a third too high.
FEEDTHROUGH_TOLERANCE = 0.4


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


@pytest.fixture(scope="module")
def offset_bench(tmp_path_factory, run_bench):
    """The offset bench's figure (uA, sink positive) on the same sizes, through its post script."""
    folder = tmp_path_factory.mktemp("offset")
    run_bench(folder, "offset.sp")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py"), str(folder / "offset.txt")],
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    return read_figures(post.stdout, ["offset_ua"])["offset_ua"]


def compensated_corner(figures):
    """The compensated cell's inputs at tt from the dv bench, at zero input with no step slope. Each copy's
    current error stands for lambda times its drain entry, so lambda is 1."""
    gm_n, gm_p = figures["cell_gm_n_us"] * 1e-6, figures["cell_gm_p_us"] * 1e-6
    step_n, step_p = figures["cell_dv_n1_mv"], figures["dv_p_mv"]
    return cft.Corner(
        name="tt", bias=BIAS, amplitude=10e-6, k_n=gm_n * gm_n / (4 * BIAS), k_p=gm_p * gm_p / (4 * BIAS),
        step_n=step_n * 1e-3, step_p=step_p * 1e-3, slope_n=0.0, slope_p=0.0, lambda_n=1.0, lambda_p=1.0,
        drain={copy: (figures[f"{copy}_current_error"], 0.0, 0.0) for copy in COPIES},
        vdd=1.2, load=0.6, vgs_n=0.4, vsg_p=0.7,
        ratio_n2=figures["cell_dv_n2_mv"] / (step_n / 2), ratio_p2=figures["cell_dv_p2_mv"] / (step_p / 2),
        reference_error=figures["reference_current_error"],
    )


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


def test_compensated_offset_has_the_offset_benchs_sign(dv, offset_bench):
    predicted = cft.predict(compensated_corner(dv), "compensated")["dc_error_ua"]
    print(f"compensated cell's offset at tt: {predicted:.3f} uA predicted, {offset_bench:.3f} uA simulated")

    assert cft.same_sign(predicted, offset_bench), f"{predicted:.3f} uA predicted, {offset_bench:.3f} uA simulated"


def test_flipped_offset_fails_the_comparison(dv, offset_bench):
    predicted = cft.predict(compensated_corner(dv), "compensated")["dc_error_ua"]
    assert not cft.same_sign(-predicted, offset_bench)


def test_compensated_feedthrough_within_40_percent(dv):
    predicted = cft.predict(compensated_corner(dv), "compensated")["dc_error_feedthrough_ua"]
    simulated = dv["cell_feedthrough_ua"]
    print(f"compensated cell's feedthrough at tt: {predicted:.3f} uA predicted, {simulated:.3f} uA simulated")

    assert cft.same_sign(predicted, simulated)
    assert abs(predicted - simulated) <= FEEDTHROUGH_TOLERANCE * abs(simulated), f"{predicted:.3f} uA predicted, {simulated:.3f} uA simulated"


def test_mp2_at_exactly_half_of_mp1s_step_is_caught(dv):
    # The derivation before Mp2's own step ratio, which left the feedthrough part near zero
    corner = compensated_corner(dv)
    halved = cft.predict(cft.Corner(**dict(corner.__dict__, ratio_p2=1.0)), "compensated")["dc_error_feedthrough_ua"]
    assert abs(halved - dv["cell_feedthrough_ua"]) > FEEDTHROUGH_TOLERANCE * abs(dv["cell_feedthrough_ua"])


def test_closed_output_is_the_sum_of_the_current_errors(dv):
    # With the switches closed the steps leave no trace, so the analysis's conductance part and the
    # reference error together must give the bench's output, up to the square law's own rounding
    corner = compensated_corner(dv)
    closed = cft.predict(cft.Corner(**dict(corner.__dict__, step_n=0.0, step_p=0.0)), "compensated")["dc_error_ua"]
    assert closed == pytest.approx(dv["cell_closed_ua"], abs=0.01)


def test_mp2_step_is_about_half_of_mp1s(dv):
    assert dv["dv_p_mv"] < 0 and dv["cell_dv_p2_mv"] < 0
    assert 0.4 < dv["cell_dv_p2_mv"] / dv["dv_p_mv"] < 0.6
