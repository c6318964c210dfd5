import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "sicell"))

import netlist  # noqa: E402
import sizing  # noqa: E402

SIZES = Path(__file__).parent / "cases" / "sicell_sizes.toml"
# The loop that the pmos cascode gate's sink once closed through vbn, kept here to show that the bench sees it
OLD_SINK = ("XMNCP vcp vcn vss vss", "XMNCP vcp vbn vss vss")


def start(folder, condition, change=None):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    sizes = netlist.read_sizes(SIZES)
    cell = netlist.sicell(sizes)
    basic = netlist.sicell_basic(sizes)
    if change:
        assert change[0] in cell and change[0] in basic
        cell, basic = cell.replace(*change), basic.replace(*change)
    (folder / "sicell.spice").write_text(cell)
    (folder / "sicell_basic.spice").write_text(basic)
    (folder / "startup.sp").write_text(sizing.at_condition((ROOT / "benches" / "startup.sp").read_text(), condition))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return sizing.read_figures(run.stdout, ["idd_ua", "basic_idd_ua"])


@pytest.mark.parametrize("condition", ["ss", "ss_cold"])
def test_both_cells_start_from_a_power_up_ramp(condition, tmp_path):
    figures = start(tmp_path, condition)
    sizing.check_alive({"idd_mean_ua": figures["idd_ua"], "basic_idd_mean_ua": figures["basic_idd_ua"]}, condition)


def test_the_old_bias_loop_stays_dead_at_ss(tmp_path):
    figures = start(tmp_path, "ss", OLD_SINK)
    assert figures["idd_ua"] < sizing.ALIVE_UA["idd_mean_ua"]
