import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "sicell"))

import sizing  # noqa: E402

# The loop that the pmos cascode gate's sink once closed through vbn, kept here to show that the bench sees it
OLD_SINK = ("XMNCP vcp vcn vss vss", "XMNCP vcp vbn vss vss")


def start(run_bench, folder, condition, change=None):
    deck = sizing.at_condition((ROOT / "benches" / "startup.sp").read_text(), condition)
    return sizing.read_figures(run_bench(folder, "startup.sp", deck, change), ["idd_ua", "basic_idd_ua"])


@pytest.mark.parametrize("condition", ["ss", "ss_cold"])
def test_both_cells_start_from_a_power_up_ramp(condition, tmp_path, run_bench):
    figures = start(run_bench, tmp_path, condition)
    sizing.check_alive({"idd_mean_ua": figures["idd_ua"], "basic_idd_mean_ua": figures["basic_idd_ua"]}, condition)


def test_the_old_bias_loop_stays_dead_at_ss(tmp_path, run_bench):
    figures = start(run_bench, tmp_path, "ss", OLD_SINK)
    assert figures["idd_ua"] < sizing.ALIVE_UA["idd_mean_ua"]
