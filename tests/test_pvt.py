import os
import subprocess
import sys
from pathlib import Path

import pytest

import pvt

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks" / "sicell" / "pvt.py"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
OTHER = "89abcdef0123456789abcdef0123456789abcdef"

LIMITS = """\
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27

[[spec]]
name = "offset"
figure = "offset.offset_abs_ua"
cell = "sicell"
max = 0.4
unit = "uA"

[[spec]]
name = "hd2_below_basic"
figure = "fft.hd2_below_basic_db"
cell = "sicell"
min = 8
unit = "dB"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_ua"
cell = "sicell"
max = 0.5
unit = "uA"
samples = 40
statistic = "sigma"
"""

CONFIG = """\
include = "signoff/limits.toml"

[library]
cells = ["sicell"]

[[spec]]
name = "static_hd2_below_basic"
figure = "pattern.static_hd2_below_basic_db"
cell = "sicell"
min = 8
unit = "dB"
samples = 40

[[spec]]
name = "static_hd2"
figure = "pattern.static_hd2_dbc"
cell = "sicell"
unit = "dBc"
stretch = true
"""

POINTS = [(temp, vdd) for temp in (27.0, 125.0) for vdd in (1.08, 1.2)]
CORNERS = ("tt", "ss")

# Figures of each row at tt and ss, in the order of POINTS, all within their limits
FIGURES = {
    "offset": ("uA", {"tt": [0.1, 0.2, 0.3, 0.25], "ss": [0.15, 0.35, 0.05, 0.1]}),
    "hd2_below_basic": ("dB", {"tt": [12.0, 11.0, 9.5, 10.0], "ss": [13.0, 9.0, 12.5, 11.5]}),
    "static_hd2": ("dBc", {"tt": [-60.0, -61.0, -55.0, -56.0], "ss": [-58.0, -59.0, -57.0, -50.0]}),
}
STATIC = {"tt": [20.0, 18.0, 14.0, 15.0], "ss": [19.0, 16.0, 11.0, 17.0]}


def where(corner, temp, vdd):
    return f"{corner} temp={temp!r} vdd={vdd!r}"


def log_folder(corner, temp, vdd):
    return f"{corner}_temp_{temp!r}_vdd_{vdd!r}"


def write_run(folder, corner, figures, static, commit=COMMIT):
    for bench in ("fft", "offset"):
        (folder / "spec" / bench).mkdir(parents=True)
    (folder / "source.txt").write_text(f"commit {commit} clean\n")
    lines = ["row,where,value,unit,netlist"]
    for row, (unit, values) in figures.items():
        for (temp, vdd), value in zip(POINTS, values[corner]):
            lines.append(f"{row},{where(corner, temp, vdd)},{value},{unit},layout")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for (temp, vdd), value in zip(POINTS, static[corner]):
        run = folder / "spec" / "pattern" / log_folder(corner, temp, vdd)
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"max_error_ua = 0.1\nstatic_hd2_below_basic_db = {value}\n")


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "config.toml").write_text(CONFIG)
    for corner in CORNERS:
        write_run(tmp_path / "runs" / corner, corner, FIGURES, STATIC)
    return tmp_path


def run(tree, folders=None):
    folders = folders or [f"runs/{corner}" for corner in CORNERS]
    command = [
        sys.executable, str(SCRIPT), *folders, "--corner", ",".join(CORNERS), "--at", "temp=27,125", "--at", "vdd=1.08,1.2",
        "--limits", "signoff/limits.toml", "--config", "signoff/config.toml", "-o", "pvt.rst",
    ]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=60, env=environment)


def written(tree):
    result = run(tree)
    assert result.returncode == 0, result.stderr
    return (tree / "pvt.rst").read_text()


def fails(tree, *words, folders=None):
    result = run(tree, folders)
    assert result.returncode == 1, result.stdout + result.stderr
    for word in words:
        assert word in result.stderr
    assert not (tree / "pvt.rst").exists()


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| ``{row}``"))


def set_value(tree, corner, row, temp, vdd, value):
    path = tree / "runs" / corner / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    start = f"{row},{where(corner, temp, vdd)},"
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    unit = lines[index].split(",")[3]
    lines[index] = f"{start}{value},{unit},layout"
    path.write_text("\n".join(lines) + "\n")


def test_rows_of_the_grid_are_the_binding_rows_without_a_statistic():
    configuration = pvt.read_configuration(ROOT / "signoff" / "si_memory.limits.toml", ROOT / "signoff" / "si_memory.toml")
    chosen = sorted(name for name, row in configuration.rows.items() if pvt.in_grid(row))
    assert chosen == sorted([
        "thd", "hd2_below_basic", "offset", "settling", "supply_current", "pattern", "static_hd2_below_basic", "cascade_thd", "cascade_offset",
    ])


def test_limits_come_from_the_files(tree):
    text = written(tree).replace("\n", " ")
    assert "at most 0.4" in text and "at least 8" in text
    (tree / "signoff" / "limits.toml").write_text(LIMITS.replace("max = 0.4", "max = 0.37"))
    assert "at most 0.37" in written(tree)


def test_worst_of_a_max_row_is_the_greatest(tree):
    line = table_line(written(tree), "offset")
    assert "| 0.35 " in line and "ss temp=27 vdd=1.2" in line and "| met" in line


def test_worst_of_a_max_row_in_the_other_order(tree):
    set_value(tree, "ss", "offset", 27.0, 1.2, 0.05)
    set_value(tree, "tt", "offset", 125.0, 1.08, 0.36)
    line = table_line(written(tree), "offset")
    assert "| 0.36 " in line and "tt temp=125 vdd=1.08" in line


def test_worst_of_a_min_row_is_the_least(tree):
    line = table_line(written(tree), "hd2_below_basic")
    assert "| 9.0 " in line and "ss temp=27 vdd=1.2" in line


def test_worst_of_a_min_row_in_the_other_order(tree):
    set_value(tree, "ss", "hd2_below_basic", 27.0, 1.2, 14.0)
    set_value(tree, "tt", "hd2_below_basic", 27.0, 1.08, 8.5)
    line = table_line(written(tree), "hd2_below_basic")
    assert "| 8.5 " in line and "tt temp=27 vdd=1.08" in line


def test_worst_of_the_sampled_row_comes_from_the_post_log(tree):
    line = table_line(written(tree), "static_hd2_below_basic")
    assert "| 11.0 " in line and "ss temp=125 vdd=1.08" in line


def test_stretch_and_statistic_rows_stay_out(tree):
    text = written(tree)
    assert "| ``static_hd2``" not in text and "| ``offset_sigma``" not in text
    assert "``offset_sigma`` needs mismatch samples and is not part of the grid" in text.replace("\n", " ")


def test_nothing_missed(tree):
    text = written(tree)
    assert "No row is missed at any point." in text
    assert "missed" not in text.split("Missed points")[0]


def test_just_over_a_max_is_missed(tree):
    set_value(tree, "tt", "offset", 125.0, 1.2, 0.4001)
    text = written(tree)
    assert "| missed" in table_line(text, "offset")
    missed = text.split("Missed points")[1]
    assert "0.4001" in missed and "tt temp=125 vdd=1.2" in missed


def test_just_under_a_min_is_missed(tree):
    set_value(tree, "ss", "hd2_below_basic", 125.0, 1.08, 7.999)
    text = written(tree)
    assert "| missed" in table_line(text, "hd2_below_basic")
    missed = text.split("Missed points")[1]
    assert "7.999" in missed and "ss temp=125 vdd=1.08" in missed


def test_just_under_a_min_in_the_post_log_is_missed(tree):
    log = tree / "runs" / "tt" / "spec" / "pattern" / log_folder("tt", 27.0, 1.08) / "post.log"
    log.write_text("static_hd2_below_basic_db = 7.99\n")
    assert "7.99" in written(tree).split("Missed points")[1]


def test_the_limit_itself_is_met(tree):
    set_value(tree, "tt", "offset", 125.0, 1.2, 0.4)
    set_value(tree, "ss", "hd2_below_basic", 125.0, 1.08, 8)
    assert "No row is missed at any point." in written(tree)


def test_commit_and_command_are_named(tree):
    text = written(tree)
    assert COMMIT[:12] in text
    assert "generated by blocks/sicell/pvt.py" in text and "Do not edit" in text
    assert "signoff sim signoff/si_memory.toml fft offset pattern --samples 0 --corner ss" in text


def test_missing_run_folder_fails(tree):
    fails(tree, "runs/sf", "no such run folder", folders=["runs/tt", "runs/ss", "runs/sf"])


def test_missing_corner_fails(tree):
    fails(tree, "has no figure at ss temp=27 vdd=1.08", folders=["runs/tt"])


def test_missing_values_fails(tree):
    (tree / "runs" / "ss" / "spec" / "values.csv").unlink()
    fails(tree, "values.csv", "no such file")


def test_garbled_values_fails(tree):
    path = tree / "runs" / "tt" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.25,uA", "0.2x5,uA"))
    fails(tree, "is not a number")


def test_values_without_header_fails(tree):
    path = tree / "runs" / "tt" / "spec" / "values.csv"
    path.write_text(path.read_text().split("\n", 1)[1])
    fails(tree, "header")


def test_row_without_a_figure_at_a_point_fails(tree):
    path = tree / "runs" / "ss" / "spec" / "values.csv"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"hd2_below_basic,{where('ss', 125.0, 1.2)},")]
    path.write_text("\n".join(kept) + "\n")
    fails(tree, "row hd2_below_basic has no figure at ss temp=125 vdd=1.2")


def test_missing_post_log_fails(tree):
    (tree / "runs" / "ss" / "spec" / "pattern" / log_folder("ss", 27.0, 1.2) / "post.log").unlink()
    fails(tree, "post.log", "no such file")


def test_garbled_post_log_fails(tree):
    log = tree / "runs" / "ss" / "spec" / "pattern" / log_folder("ss", 27.0, 1.2) / "post.log"
    log.write_text("static_hd2_below_basic_db = nan\n")
    fails(tree, "is not a number")


def test_post_log_without_the_figure_fails(tree):
    log = tree / "runs" / "tt" / "spec" / "pattern" / log_folder("tt", 125.0, 1.2) / "post.log"
    log.write_text("max_error_ua = 0.1\n")
    fails(tree, "prints static_hd2_below_basic_db 0 times")


def test_point_outside_the_grid_fails(tree):
    path = tree / "runs" / "tt" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt temp=125.0 vdd=1.2,0.25", "tt temp=85.0 vdd=1.2,0.25"))
    fails(tree, "no point of the grid")


def test_figure_twice_fails(tree):
    path = tree / "runs" / "tt" / "spec" / "values.csv"
    path.write_text(path.read_text() + f"offset,{where('tt', 27.0, 1.08)},0.1,uA,layout\n")
    fails(tree, "second figure")


def test_schematic_figure_fails(tree):
    path = tree / "runs" / "tt" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.25,uA,layout", "0.25,uA,schematic"))
    fails(tree, "not on our extraction")


def test_two_commits_fail(tree):
    (tree / "runs" / "ss" / "source.txt").write_text(f"commit {OTHER} clean\n")
    fails(tree, "2 sources", OTHER)


def test_modified_and_clean_runs_fail(tree):
    (tree / "runs" / "ss" / "source.txt").write_text(f"commit {COMMIT} modified\n")
    fails(tree, "2 sources")


def test_missing_source_fails(tree):
    (tree / "runs" / "tt" / "source.txt").unlink()
    fails(tree, "source.txt")


def test_garbled_at_fails(tree):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "runs/tt", "--corner", "tt", "--at", "temp=hot", "--limits", "signoff/limits.toml",
         "--config", "signoff/config.toml", "-o", "pvt.rst"],
        cwd=tree, capture_output=True, text=True, timeout=60, env=dict(os.environ, PYTHONPATH=str(ROOT)),
    )
    assert result.returncode == 1 and "temp=hot" in result.stderr


def test_unknown_corner_fails(tree):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "runs/tt", "--corner", "nokit", "--at", "temp=27", "--limits", "signoff/limits.toml",
         "--config", "signoff/config.toml", "-o", "pvt.rst"],
        cwd=tree, capture_output=True, text=True, timeout=60, env=dict(os.environ, PYTHONPATH=str(ROOT)),
    )
    assert result.returncode == 1 and "has no corner nokit" in result.stderr


def test_missing_limits_fails(tree):
    (tree / "signoff" / "limits.toml").unlink()
    fails(tree, "limits.toml")


def test_config_without_the_limits_fails(tree):
    (tree / "signoff" / "config.toml").write_text(CONFIG.replace("signoff/limits.toml", "signoff/other.toml"))
    fails(tree, "does not include limits.toml")
