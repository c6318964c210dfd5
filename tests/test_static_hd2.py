import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks" / "sicell" / "sizing.toml"
# The pattern bench's static HD2 stands in for the fft's over the mismatch samples, so the two
# must agree at tt (T1)
TOLERANCE_DB = 1.5


def post(script, record):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(record)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.fixture(scope="module")
def figures(tmp_path_factory, run_bench):
    folder = tmp_path_factory.mktemp("static_hd2")
    found = {}
    for name in ("fft", "pattern"):
        run_bench(folder / name, f"{name}.sp", sizes=SIZES)
        found.update(post(f"{name}.py", folder / name / f"{name}.txt"))
    return found


@pytest.mark.parametrize("static, fft", [("static_hd2_dbc", "hd2_dbc"), ("basic_static_hd2_dbc", "basic_hd2_dbc")])
def test_static_hd2_meets_the_fft_at_tt(figures, static, fft):
    difference = figures[static] - figures[fft]
    assert abs(difference) <= TOLERANCE_DB, f"{static} {figures[static]:.2f} dBc against {fft} {figures[fft]:.2f} dBc"
