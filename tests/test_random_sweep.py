import json
import sys
from dataclasses import fields
from pathlib import Path

import pytest

from lizprim import random_sweep, tech
from lizprim.__main__ import build, main, read_sweep
from lizprim.primitives import KINDS, Mos

FIXTURES = Path(__file__).parent / "fixtures"

SEEDS = [1, 7, 2024]
PASSING = "nmos_w1u00_l0u13_f2_d1"
FAILING = "ptap_ring_w2u00_h2u00_r0u30"
CELLS = [PASSING, FAILING]


def test_same_seed_gives_the_same_points():
    first, _, _ = random_sweep.draw_points(7, 40)
    second, _, _ = random_sweep.draw_points(7, 40)
    assert first == second


def test_two_seeds_give_different_points():
    first, _, _ = random_sweep.draw_points(7, 40)
    second, _, _ = random_sweep.draw_points(8, 40)
    assert first != second


@pytest.mark.parametrize("seed", SEEDS)
def test_every_drawn_point_is_legal_and_new(seed):
    points, _, _ = random_sweep.draw_points(seed, 40)

    assert len(points) == 40
    assert {kind for kind, _ in points} == set(KINDS)
    names = [build(kind, params).name for kind, params in points]
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("seed", SEEDS)
def test_drawn_values_keep_their_ranges(seed):
    points, _, _ = random_sweep.draw_points(seed, 40)
    for kind, params in points:
        for name, value in params.items():
            spread = random_sweep.TABLE[kind][name]
            if isinstance(spread, random_sweep.Length):
                assert spread.low - 1e-9 <= value <= spread.high + 1e-9, (kind, name, value)
                assert tech.on_grid(value), (kind, name, value)


def test_log_lengths_reach_both_ends():
    spread = random_sweep.Length(0.13, 6.0, log=True)
    generator = random_sweep.random.Random(1)
    values = [spread.draw(generator) for _ in range(2000)]

    assert min(values) < 0.2 and max(values) > 5.0
    assert all(0.13 - 1e-9 <= value <= 6.0 + 1e-9 for value in values)


def test_refusals_are_counted():
    # Rings below the pSD hole limits are refused, and the widths start under them
    _, refused, _ = random_sweep.draw_points(7, 40)
    assert refused["ring"] > 0
    assert set(refused) == set(KINDS)


def test_kind_without_a_table_entry_is_an_error():
    kinds = dict(KINDS, nokind=Mos)
    with pytest.raises(ValueError, match="kind nokind has no entry"):
        random_sweep.draw_points(7, 40, kinds=kinds)


def test_parameter_without_a_range_is_an_error():
    table = dict(random_sweep.TABLE, mos={k: v for k, v in random_sweep.TABLE["mos"].items() if k != "dummies"})
    with pytest.raises(ValueError, match="mos: the table gives no range for dummies"):
        random_sweep.draw_points(7, 40, table=table)


def test_unknown_parameter_is_an_error():
    table = dict(random_sweep.TABLE, mos=dict(random_sweep.TABLE["mos"], bends=random_sweep.Count(0, 2)))
    with pytest.raises(ValueError, match="mos: the table names bends"):
        random_sweep.draw_points(7, 40, table=table)


def test_table_that_draws_nothing_new_is_an_error():
    table = dict(random_sweep.TABLE, ring={name: random_sweep.Fixed(value) for name, value in
                                           (("type", "ptap"), ("width", 2.0), ("height", 2.0), ("ring_width", 0.3))})
    with pytest.raises(ValueError, match="ring: 1000 draws in a row were refused by the constructor or repeated"):
        random_sweep.draw_points(7, 10, table=table)


def test_table_that_draws_nothing_legal_is_an_error():
    table = dict(random_sweep.TABLE, ring=dict(random_sweep.TABLE["ring"], width=random_sweep.Fixed(0.1)))
    with pytest.raises(ValueError, match="ring: 1000 draws in a row were refused"):
        random_sweep.draw_points(7, 10, table=table)


def test_every_kind_names_every_parameter():
    for kind, maker in KINDS.items():
        assert set(random_sweep.TABLE[kind]) == {f.name for f in fields(maker)}


def test_written_sweep_reads_back(tmp_path):
    points, _, _ = random_sweep.draw_points(7, 40)
    path = tmp_path / "sweep.toml"
    random_sweep.write_sweep(points, path, "seed 7")

    assert read_sweep(path) == points


def test_written_sweep_draws(tmp_path):
    points, _, _ = random_sweep.draw_points(11, 5)
    random_sweep.write_sweep(points, tmp_path / "sweep.toml", "seed 11")

    assert main(["sweep", str(tmp_path / "sweep.toml"), "-o", str(tmp_path)]) == 0
    names = [build(kind, params).name for kind, params in points]
    assert all((tmp_path / "gds" / f"{name}.gds").is_file() for name in names)


# The score

# The recorded report is a real run of two cells, with two lef items of the ring cell turned to fail
def test_report_of_a_passing_and_a_failing_cell():
    verdicts, strays = random_sweep.read_report(FIXTURES / "random_report.json", CELLS)

    assert strays == []
    assert all(verdicts[check][PASSING] is None for check in random_sweep.SIGNOFF_CHECKS)
    assert verdicts["drc"][FAILING] is None
    assert verdicts["lvs"][FAILING] == "the schematic holds no device"
    assert verdicts["lef"][FAILING] == "pins: pin ring is on no metal of its net"


def test_score_gives_the_first_failing_check(capsys):
    verdicts, _ = random_sweep.read_report(FIXTURES / "random_report.json", CELLS)
    verdicts["grid"] = {PASSING: None, FAILING: None}
    verdicts["rings"] = {PASSING: None, FAILING: None}
    random_sweep.print_score(CELLS, verdicts)
    out = capsys.readouterr().out.splitlines()

    assert out[1:7] == ["grid          2    2", "rings         2    2", "drc           2    2",
                        "lvs           1    2", "pex           2    2", "lef           1    2"]
    assert out[-2:] == ["1 failing cells:", f"  {FAILING}  lvs: the schematic holds no device"]


def edited(tmp_path, change):
    report = json.loads((FIXTURES / "random_report.json").read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_first_reason_follows_the_report_order(tmp_path):
    def swap(report):
        items = report["checks"]["lef"]["items"]
        size = next(k for k, item in enumerate(items) if item["name"] == f"{FAILING}/size")
        pins = next(k for k, item in enumerate(items) if item["name"] == f"{FAILING}/pins")
        items[size], items[pins] = items[pins], items[size]

    verdicts, _ = random_sweep.read_report(edited(tmp_path, swap), CELLS)
    assert verdicts["lef"][FAILING].startswith("size: ")


def test_cell_without_an_item_fails():
    verdicts, _ = random_sweep.read_report(FIXTURES / "random_report.json", CELLS + ["nmos_absent"])
    assert all(verdicts[check]["nmos_absent"] == "no item in the report" for check in random_sweep.SIGNOFF_CHECKS)


def test_item_of_no_drawn_cell_is_kept():
    verdicts, strays = random_sweep.read_report(FIXTURES / "random_report.json", [PASSING])
    assert {item["name"].split("/")[0] for _, item in strays} == {FAILING}


def test_item_in_error_names_its_status(tmp_path):
    def error(report):
        report["checks"]["drc"]["items"][0]["status"] = "error"
        report["checks"]["drc"]["items"][0]["text"] = "KLayout timed out"

    verdicts, _ = random_sweep.read_report(edited(tmp_path, error), CELLS)
    assert verdicts["drc"][PASSING] == "error: KLayout timed out"


def test_garbled_report_fails():
    with pytest.raises(ValueError, match="is not JSON"):
        random_sweep.read_report(FIXTURES / "random_report_garbled.json", CELLS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        random_sweep.read_report(tmp_path / "report.json", CELLS)


@pytest.mark.parametrize("change, says", [
    (lambda report: report["checks"].pop("pex"), "no items for pex"),
    (lambda report: report["checks"]["lvs"].pop("items"), "no items for lvs"),
    (lambda report: report.pop("checks"), "has no checks"),
    (lambda report: report["checks"]["drc"]["items"][0].pop("status"), "has no name or status"),
    (lambda report: report.update(verdict="ERROR"), "could not be read"),
], ids=["no check", "no items", "no checks", "no status", "error"])
def test_incomplete_report_fails(change, says, tmp_path):
    with pytest.raises(ValueError, match=says):
        random_sweep.read_report(edited(tmp_path, change), CELLS)


# The sign-off run

@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "primitives.limits.toml"
    path.write_text('kind = "analog"\n')
    return path


def fake_signoff(tmp_path, text):
    path = tmp_path / "fake_signoff"
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(0o755)
    return str(path)


def test_signoff_configuration_stays_in_the_output(limits, tmp_path):
    out = tmp_path / "out"
    config = random_sweep.configuration(out, limits)

    assert config == out / "signoff" / "primitives.toml"
    assert (out / "signoff" / "primitives.limits.toml").read_text() == limits.read_text()
    assert 'include = ["signoff/primitives.limits.toml", "sweep/cells.toml"]' in config.read_text()


def test_signoff_crash_fails(limits, tmp_path):
    program = fake_signoff(tmp_path, 'echo "SIGNOFF ERROR primitives"\nexit 2\n')
    with pytest.raises(ValueError, match="exited with 2: SIGNOFF ERROR primitives"):
        random_sweep.run_signoff(tmp_path / "out", limits, program)


def test_signoff_missing_fails(limits, tmp_path):
    with pytest.raises(ValueError, match="does not start"):
        random_sweep.run_signoff(tmp_path / "out", limits, str(tmp_path / "absent"))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ValueError, match="limits file .* is missing"):
        random_sweep.run_signoff(tmp_path / "out", tmp_path / "absent.toml", "true")


def test_stale_report_is_not_read(limits, tmp_path):
    out = tmp_path / "out"
    stale = out / "build" / "signoff" / "primitives" / "report.json"
    stale.parent.mkdir(parents=True)
    stale.write_text((FIXTURES / "random_report.json").read_text())
    program = fake_signoff(tmp_path, 'echo "SIGNOFF FAIL primitives"\nexit 1\n')

    report = random_sweep.run_signoff(out, limits, program)
    with pytest.raises(ValueError, match="is missing"):
        random_sweep.read_report(report, CELLS)


FAKE_RUN = """import json, pathlib, tomllib
cells = tomllib.loads(pathlib.Path("sweep/cells.toml").read_text())["library"]["cells"]
checks = {}
for check in ("drc", "lvs", "pex", "lef"):
    items = [{"name": cell, "status": "pass", "text": "fine"} for cell in cells]
    if check == "lvs":
        items[0] = {"name": cells[0], "status": "fail", "text": "nets differ"}
    checks[check] = {"status": "fail", "items": items}
report = pathlib.Path("build/signoff/primitives/report.json")
report.parent.mkdir(parents=True)
report.write_text(json.dumps({"verdict": "FAIL", "checks": checks}))
print("SIGNOFF FAIL primitives")
raise SystemExit(1)
"""


def test_command_scores_a_failing_cell_without_failing(limits, tmp_path, capsys):
    (tmp_path / "run.py").write_text(FAKE_RUN)
    program = fake_signoff(tmp_path, f'exec {sys.executable} {tmp_path / "run.py"}\n')
    out = tmp_path / "out"

    assert random_sweep.main(["--seed", "11", "--count", "5", "-o", str(out), "--limits", str(limits), "--signoff", program]) == 0
    text = capsys.readouterr().out
    first = read_sweep(out / "sweep.toml")[0]
    assert "lvs           4    5" in text
    assert f"  {build(*first).name}  lvs: nets differ" in text
    assert (out / "signoff.log").read_text() == "SIGNOFF FAIL primitives\n"


def test_command_without_a_report_fails(limits, tmp_path, capsys):
    program = fake_signoff(tmp_path, 'echo "SIGNOFF FAIL primitives"\nexit 1\n')
    out = tmp_path / "out"

    assert random_sweep.main(["--seed", "11", "--count", "5", "-o", str(out), "--limits", str(limits), "--signoff", program]) == 1
    assert "report.json is missing" in capsys.readouterr().err
