import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lizprim.primitives import Mos

KIT = "ihp-sg13g2"

# Diode-connected 2/0.5 um devices at 20 uA, tt, 27 C, from the kit facts of the architecture.
# Those are single-finger figures, and the two-finger cell reads 6 mV higher (nmos) and 9 mV
# lower (pmos). Doubling the width moves the nmos by about 60 mV, so 3 % still catches a factor of 2.
EXPECTED_MV = {"nmos": 456, "pmos": 707}
TOLERANCE = 0.03

DECK = """diode gate voltage
.lib cornerMOSlv.lib mos_tt
.include dut.spice
Vdd vdd 0 1.2
{source}
Xdut {pins} {name}
.control
op
let volts = {probe}
echo "volts = $&volts"
.endc
.end
"""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / KIT / "libs.tech" / "ngspice"
    assert (models / ".spiceinit").is_file(), f"no .spiceinit under {models}"
    return models


def simulate(mos, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    models = kit_root()
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    (folder / "dut.spice").write_text(mos.draw().spice())
    if mos.type == "nmos":
        text = DECK.format(source="I1 vdd x 20u", pins="x x 0 0", name=mos.name, probe="v(x)")
    else:
        text = DECK.format(source="I1 x 0 20u", pins="x x vdd vdd", name=mos.name, probe="v(vdd)-v(x)")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    found = re.search(r"^volts = ([-+0-9.eE]+)$", run.stdout, re.M)
    assert run.returncode == 0 and found, f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    return float(found.group(1)) * 1000


@pytest.mark.parametrize("type_", ["nmos", "pmos"])
def test_subcircuit_matches_kit_facts(type_, tmp_path):
    measured = simulate(Mos(type_, 1.0, 0.5, 2, 1), tmp_path)
    expected = EXPECTED_MV[type_]
    assert abs(measured - expected) <= TOLERANCE * expected, f"{measured:.1f} mV against {expected} mV"


def test_doubled_width_is_caught(tmp_path):
    measured = simulate(Mos("nmos", 2.0, 0.5, 2, 1), tmp_path)
    assert abs(measured - EXPECTED_MV["nmos"]) > TOLERANCE * EXPECTED_MV["nmos"]
