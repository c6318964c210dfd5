import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "samples.py"


def write_runs(spec, values, bench="offset", figure="offset_ua", log="post.log"):
    """Sample folders as signoff sim leaves them: run.sp with its seed, and the printed figure."""
    for sample, value in enumerate(values, 1):
        folder = spec / bench / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={100 + sample} \n.temp 27\n")
        (folder / log).write_text(f"some line\n{figure} = {value}\n")
    nominal = spec / bench / "tt"
    nominal.mkdir(parents=True, exist_ok=True)
    (nominal / "run.log").write_text(f"{figure} = 99\n")
    return spec


def run(spec, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), *options], capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_sigma_and_mean_by_hand(tmp_path):
    found = figures(run(write_runs(tmp_path, [0.1, -0.3, 0.2]), "offset", "offset_ua", "--worst", "magnitude"))
    mean = 0.0
    sigma = math.sqrt((0.1 ** 2 + 0.3 ** 2 + 0.2 ** 2) / 2)
    assert float(found["mean"]) == pytest.approx(mean, abs=1e-9)
    assert float(found["sigma"]) == pytest.approx(sigma, rel=1e-5)
    assert found["samples"] == "3"


@pytest.mark.parametrize("values, worst, sample", [
    ([0.1, -0.3, 0.2], "magnitude", 2), ([-0.1, 0.3, -0.2], "magnitude", 2),
    ([12.5, 9.1, 14.0], "least", 2), ([9.1, 12.5, 14.0], "least", 1),
    ([-60.0, -55.0], "greatest", 2), ([-55.0, -60.0], "greatest", 1),
])
def test_worst_sample_in_either_order(tmp_path, values, worst, sample):
    found = figures(run(write_runs(tmp_path, values), "offset", "offset_ua", "--worst", worst))
    assert found["worst_sample"] == str(sample)
    assert found["worst_seed"] == str(100 + sample)
    assert float(found["worst"]) == pytest.approx(values[sample - 1])


def test_figure_in_the_decks_own_log_is_read(tmp_path):
    found = figures(run(write_runs(tmp_path, [1.0, 2.0], log="run.log"), "offset", "offset_ua", "--worst", "greatest"))
    assert float(found["worst"]) == 2.0


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "absent", "offset", "offset_ua", "--worst", "magnitude")
    assert result.returncode == 1 and "is not a folder of runs" in result.stderr


def test_single_sample_fails(tmp_path):
    result = run(write_runs(tmp_path, [0.1]), "offset", "offset_ua", "--worst", "magnitude")
    assert result.returncode == 1 and "holds 1 sample runs" in result.stderr


def test_sample_without_the_figure_fails(tmp_path):
    write_runs(tmp_path, [0.1, 0.2])
    (tmp_path / "offset" / "tt_sample_2" / "post.log").write_text("offset_abs_ua = 0.2\n")
    result = run(tmp_path, "offset", "offset_ua", "--worst", "magnitude")
    assert result.returncode == 1 and "tt_sample_2: no line 'offset_ua = number'" in result.stderr


@pytest.mark.parametrize("garble", ["nan", "0.1.2", "1_0", "inf"])
def test_garbled_figure_fails(tmp_path, garble):
    write_runs(tmp_path, [0.1, garble])
    result = run(tmp_path, "offset", "offset_ua", "--worst", "magnitude")
    assert result.returncode == 1 and "is not a number" in result.stderr


def test_figure_printed_twice_with_other_values_fails(tmp_path):
    write_runs(tmp_path, [0.1, 0.2])
    (tmp_path / "offset" / "tt_sample_1" / "run.log").write_text("offset_ua = 0.5\n")
    result = run(tmp_path, "offset", "offset_ua", "--worst", "magnitude")
    assert result.returncode == 1 and "different values" in result.stderr


def test_sample_without_a_seed_fails(tmp_path):
    write_runs(tmp_path, [0.1, 0.2])
    (tmp_path / "offset" / "tt_sample_1" / "run.sp").write_text("* run at tt\n")
    result = run(tmp_path, "offset", "offset_ua", "--worst", "magnitude")
    assert result.returncode == 1 and "0 '.option seed=' lines" in result.stderr


def test_worst_must_be_named(tmp_path):
    result = run(write_runs(tmp_path, [0.1, 0.2]), "offset", "offset_ua")
    assert result.returncode == 2
