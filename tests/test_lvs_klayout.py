import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lizprim import lvs_klayout
from lizprim.lvs_klayout import FAIL, PASS, UNCOMPARED, Runs, judge, main, read_cells, run_cell
from lizprim.primitives import Mos, Ring

HERE = Path(__file__).parent
CASES = HERE / "cases"
CELL = "nmos_w0u30_l0u13_f1_d1"
RING = "ptap_ring_w5u00_h3u00_r0u30"
RECORDED = {}


def edited(source, target, cell, change):
    """Copy a cell's views to another folder with its netlist lines changed."""
    for view in ("gds", "cdl"):
        (target / view).mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "gds" / f"{cell}.gds", target / "gds")
    lines = (source / "cdl" / f"{cell}.cdl").read_text().splitlines()
    changed = [change(line) for line in lines]
    assert changed != lines
    (target / "cdl" / f"{cell}.cdl").write_text("\n".join(changed) + "\n")


def rename_gate(line):
    return line.replace(" g ", " GATE ") if line.startswith((".subckt", "M1 ")) else line


def widen(line):
    return line.replace("w=0.3u", "w=0.35u") if line.startswith("M1 ") else line


@pytest.fixture(scope="module", autouse=True)
def recordings(tmp_path_factory):
    """The kit runner's report and log for a match, a changed width, a renamed port and a ring.

    They are made here rather than committed, because a report holds the extracted netlist."""
    root = tmp_path_factory.mktemp("recorded")
    good = root / "good"
    Mos(type="nmos", w=0.3, fingers=1, dummies=1).draw().write(good)
    Ring("ptap", 5.0, 3.0).draw().write(good)
    edited(good, root / "mismatch", CELL, widen)
    edited(good, root / "port", CELL, rename_gate)

    cases = {"match": (good, CELL), "mismatch": (root / "mismatch", CELL), "port": (root / "port", CELL), "no_circuit": (good, RING)}
    runner = lvs_klayout.default_runner()
    python = os.environ.get("PYTHON_EXE") or sys.executable

    def record(kind):
        views, cell = cases[kind]
        run_cell(cell, views, root / "runs" / kind, runner, python, 120, Runs())
        return kind, root / "runs" / kind / cell / cell

    folder = root / "files"
    folder.mkdir()
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        for kind, stem in pool.map(record, cases):
            shutil.copy(stem.with_suffix(".lvsdb"), folder / f"lvs_klayout_{kind}.lvsdb")
            shutil.copy(stem.with_suffix(".log"), folder / f"lvs_klayout_{kind}_log.txt")
    RECORDED["folder"] = folder
    return folder


def place(folder, report=None, log=None, stem=CELL):
    """Put a report and a log where the runner would leave them."""
    folder.mkdir(parents=True, exist_ok=True)
    if report is not None:
        shutil.copy(report, folder / f"{stem}.lvsdb")
    if log is not None:
        shutil.copy(log, folder / f"{stem}.log")
    return folder


def fixture(name):
    return RECORDED["folder"] / name


def netlist(tmp_path, primitive=None):
    """Our kit-form netlist of a primitive, as the runner is given it."""
    cell = (primitive or Mos(type="nmos", w=0.3, fingers=1, dummies=1)).draw()
    path = tmp_path / f"{cell.name}.cdl"
    path.write_text(cell.spice(kit_form=True))
    return path


# Recorded runner results

def test_recorded_match_passes(tmp_path):
    folder = place(tmp_path, fixture("lvs_klayout_match.lvsdb"), fixture("lvs_klayout_match_log.txt"))

    assert judge(CELL, folder, netlist(tmp_path)).outcome == PASS


def test_recorded_mismatch_fails(tmp_path):
    folder = place(tmp_path, fixture("lvs_klayout_mismatch.lvsdb"), fixture("lvs_klayout_mismatch_log.txt"))

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert "netlists don't match" in result.reason
    assert "NoMatch" in result.reason


def test_port_mismatch_fails_although_the_report_pairs_match(tmp_path):
    folder = place(tmp_path, fixture("lvs_klayout_port.lvsdb"), fixture("lvs_klayout_port_log.txt"))

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert "Port mismatch 'g' vs. 'GATE'" in result.reason


@pytest.mark.parametrize(
    "report, log, words",
    [
        ("lvs_klayout_mismatch.lvsdb", "lvs_klayout_match_log.txt", "the log states a match but the report does not"),
        ("lvs_klayout_match.lvsdb", "lvs_klayout_mismatch_log.txt", "every circuit pair of the report matches"),
    ],
    ids=["log-match-report-mismatch", "log-mismatch-report-match"],
)
def test_log_and_report_that_disagree_fail(report, log, words, tmp_path):
    folder = place(tmp_path, fixture(report), fixture(log))

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert words in result.reason


@pytest.mark.parametrize("log", ["lvs_klayout_no_circuit_log.txt", "lvs_klayout_match_log.txt"])
def test_ring_without_devices_is_uncompared_whatever_the_log_says(log, tmp_path):
    folder = place(tmp_path / "out", fixture("lvs_klayout_no_circuit.lvsdb"), fixture(log), stem=RING)

    result = judge(RING, folder, netlist(tmp_path, Ring("ptap", 5.0, 3.0)))
    assert result.outcome == UNCOMPARED
    assert "compared nothing" in result.reason


def test_nothing_compared_against_a_netlist_with_devices_fails(tmp_path):
    folder = place(tmp_path / "out", fixture("lvs_klayout_no_circuit.lvsdb"), fixture("lvs_klayout_no_circuit_log.txt"), stem=RING)
    with_device = tmp_path / "with_device.cdl"
    with_device.write_text(f".subckt {RING} ring\nM1 ring ring ring ring sg13_lv_nmos w=0.3u l=0.13u ng=1\n.ends {RING}\n")

    result = judge(RING, folder, with_device)
    assert result.outcome == FAIL
    assert "although the netlist lists 1 device," in result.reason


def test_match_of_another_cell_fails(tmp_path):
    folder = place(tmp_path, fixture("lvs_klayout_match.lvsdb"), fixture("lvs_klayout_match_log.txt"), stem="other")

    result = judge("other", folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert "pairs no circuit named other" in result.reason


# Unusable reports and logs

def test_missing_report_fails(tmp_path):
    folder = place(tmp_path, None, fixture("lvs_klayout_match_log.txt"))

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert f"no report {CELL}.lvsdb" in result.reason


def test_empty_report_fails(tmp_path):
    folder = place(tmp_path, None, fixture("lvs_klayout_match_log.txt"))
    (folder / f"{CELL}.lvsdb").write_text("")

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert "is empty" in result.reason


@pytest.mark.parametrize("report", [CASES / "lvs_klayout_garbled_report.txt", CASES / "lvs_klayout_foreign_report.txt"],
                         ids=["garbled", "foreign"])
def test_garbled_report_fails(report, tmp_path):
    folder = place(tmp_path, report, fixture("lvs_klayout_match_log.txt"))

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert "is garbled" in result.reason


def test_header_only_report_fails(tmp_path):
    folder = place(tmp_path, None, fixture("lvs_klayout_match_log.txt"))
    (folder / f"{CELL}.lvsdb").write_text("#%lvsdb-klayout\n")

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert "is garbled" in result.reason


def test_cut_report_fails(tmp_path):
    folder = place(tmp_path, None, fixture("lvs_klayout_match_log.txt"))
    whole = fixture("lvs_klayout_match.lvsdb").read_text()
    (folder / f"{CELL}.lvsdb").write_text(whole[: len(whole) // 2])

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert "is garbled" in result.reason


@pytest.mark.parametrize(
    "log, words",
    [
        (None, f"no log {CELL}.log"),
        (CASES / "lvs_klayout_no_verdict_log.txt", "states no verdict"),
        (CASES / "lvs_klayout_two_verdicts_log.txt", "states 1 matches and 1 mismatches"),
    ],
    ids=["missing", "no-verdict", "two-verdicts"],
)
def test_log_without_one_verdict_fails(log, words, tmp_path):
    folder = place(tmp_path, fixture("lvs_klayout_match.lvsdb"), log)

    result = judge(CELL, folder, netlist(tmp_path))
    assert result.outcome == FAIL
    assert words in result.reason


# Cell lists

@pytest.mark.parametrize(
    "text, words",
    [
        (None, "is missing"),
        ("[library\ncells = [", "is not TOML"),
        ("[library]\ncells = []\n", "holds no cells"),
        ("[other]\ncells = [\"a\"]\n", "holds no cells"),
        ("[library]\ncells = [\"a\", 3]\n", "3 is not a cell name"),
        ("[library]\ncells = [\"../a\"]\n", "'../a' is not a cell name"),
        ("[library]\ncells = [\"a\", \"b\", \"a\"]\n", "a listed twice"),
    ],
    ids=["missing", "garbled", "empty", "no-library", "not-a-name", "path", "twice"],
)
def test_bad_cell_list_refused(text, words, tmp_path, capsys):
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)

    with pytest.raises(ValueError, match=words):
        read_cells(path)
    assert main([str(path), "--views", str(tmp_path), "-o", str(tmp_path / "out"), "--runner", __file__]) != 0
    assert words in capsys.readouterr().err


@pytest.mark.parametrize(
    "options, words",
    [
        (["--jobs", "0"], "--jobs 0 is not a positive count"),
        (["--timeout", "0"], "--timeout 0 is not a positive time"),
        (["--runner", "nowhere/run_lvs.py"], "runner nowhere/run_lvs.py is missing"),
    ],
    ids=["jobs", "timeout", "runner"],
)
def test_bad_options_refused(options, words, tmp_path, capsys):
    path = tmp_path / "cells.toml"
    path.write_text('[library]\ncells = ["a"]\n')
    options = options if "--runner" in options else options + ["--runner", __file__]

    assert main([str(path), "--views", str(tmp_path), "-o", str(tmp_path / "out"), *options]) != 0
    assert words in capsys.readouterr().err


def test_no_kit_and_no_runner_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = tmp_path / "cells.toml"
    path.write_text('[library]\ncells = ["a"]\n')

    assert main([str(path), "--views", str(tmp_path), "-o", str(tmp_path / "out")]) != 0
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# Runs with a stand-in runner

FAKE_RUNNER = """
import os, shutil, subprocess, sys, time
options = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
folder, cell = options["run_dir"], options["topcell"]
mode = {mode!r}
if mode == "sleep":
    child = subprocess.Popen(["sleep", "30"])
    with open(os.path.join(folder, "pids.txt"), "w") as pids:
        pids.write(f"{{os.getpid()}} {{child.pid}}")
    time.sleep(30)
elif mode == "crash":
    print("ERROR: the deck stopped")
    sys.exit(3)
elif mode == "quiet":
    pass
else:
    kind = "match" if "good" in options["netlist"] else "mismatch"
    shutil.copy(os.path.join({fixtures!r}, f"lvs_klayout_{{kind}}.lvsdb"), os.path.join(folder, cell + ".lvsdb"))
    shutil.copy(os.path.join({fixtures!r}, f"lvs_klayout_{{kind}}_log.txt"), os.path.join(folder, cell + ".log"))
"""


def fake_runner(tmp_path, mode):
    path = tmp_path / f"fake_{mode}.py"
    path.write_text(FAKE_RUNNER.format(mode=mode, fixtures=str(RECORDED["folder"])))
    return path


def views(tmp_path, netlist="good", layout=True):
    folder = tmp_path / f"views_{netlist}"
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cdl").mkdir(parents=True, exist_ok=True)
    if layout:
        (folder / "gds" / f"{CELL}.gds").write_text("stand-in")
    if netlist:
        (folder / "cdl" / f"{CELL}.cdl").write_text(f"* {netlist}\n")
    return folder


def ended(pid):
    """True once a process is gone or only waits to be reaped."""
    stat = Path(f"/proc/{pid}/stat")
    for _ in range(50):
        try:
            if stat.read_text().rsplit(")", 1)[1].split()[0] == "Z":
                return True
        except (FileNotFoundError, ProcessLookupError):
            return True
        time.sleep(0.1)
    return False


def test_time_out_fails_and_ends_the_runner_and_its_children(tmp_path):
    runner = fake_runner(tmp_path, "sleep")
    out = tmp_path / "out"

    started = time.monotonic()
    result = run_cell(CELL, views(tmp_path), out, runner, sys.executable, 2.0, Runs())
    assert time.monotonic() - started < 10
    assert result.outcome == FAIL
    assert result.reason == "timed out after 2 s"

    pids = [int(word) for word in (out / CELL / "pids.txt").read_text().split()]
    assert all(ended(pid) for pid in pids)


def test_runner_crash_fails_with_its_error(tmp_path):
    result = run_cell(CELL, views(tmp_path), tmp_path / "out", fake_runner(tmp_path, "crash"), sys.executable, 30, Runs())

    assert result.outcome == FAIL
    assert result.reason == "runner exited with 3 (ERROR: the deck stopped)"


def test_runner_that_cannot_start_fails(tmp_path):
    result = run_cell(CELL, views(tmp_path), tmp_path / "out", fake_runner(tmp_path, "copy"), str(tmp_path / "nopython"), 30, Runs())

    assert result.outcome == FAIL
    assert "runner could not start" in result.reason


@pytest.mark.parametrize("netlist, layout, words", [("good", False, "layout"), (None, True, "netlist")], ids=["gds", "cdl"])
def test_missing_view_fails_without_a_run(netlist, layout, words, tmp_path):
    folder = views(tmp_path, netlist, layout)

    result = run_cell(CELL, folder, tmp_path / "out", fake_runner(tmp_path, "crash"), sys.executable, 30, Runs())
    assert result.outcome == FAIL
    assert result.reason.startswith(f"{words} ") and result.reason.endswith(" is missing")
    assert not (tmp_path / "out" / CELL / "command.txt").exists()


def test_stale_results_are_not_read_as_new(tmp_path):
    out = tmp_path / "out"
    place(out / CELL, fixture("lvs_klayout_match.lvsdb"), fixture("lvs_klayout_match_log.txt"))

    result = run_cell(CELL, views(tmp_path), out, fake_runner(tmp_path, "quiet"), sys.executable, 30, Runs())
    assert result.outcome == FAIL
    assert result.reason == f"no report {CELL}.lvsdb"


def test_run_writes_its_command_and_reads_its_own_results(tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[library]\ncells = ["{CELL}"]\n')
    runner = fake_runner(tmp_path, "copy")
    out = tmp_path / "out"

    assert main([str(cells), "--views", str(views(tmp_path)), "-o", str(out), "--runner", str(runner),
                 "--python", sys.executable, "-j", "1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == f"PASS {CELL}"
    assert printed[-1].startswith("lvs-klayout: 1 pass, 0 fail, 0 uncompared of 1 cell, ")
    command = (out / CELL / "command.txt").read_text()
    assert f"--topcell={CELL}" in command and "--run_mode=deep" in command
    assert (out / "results.tsv").read_text().splitlines()[1].startswith(f"{CELL}\tPASS\t")


def test_one_failing_cell_fails_the_run(tmp_path, capsys):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[library]\ncells = ["{CELL}", "nocell"]\n')

    assert main([str(cells), "--views", str(views(tmp_path)), "-o", str(tmp_path / "out"),
                 "--runner", str(fake_runner(tmp_path, "copy")), "--python", sys.executable, "-j", "2"]) != 0
    printed = capsys.readouterr().out
    assert f"PASS {CELL}\n" in printed
    assert "FAIL nocell: layout " in printed
    assert "1 pass, 1 fail, 0 uncompared of 2 cells" in printed


# The kit's runner itself

@pytest.fixture(scope="module")
def kit_views(tmp_path_factory):
    """A small good MOS and a ring, and the MOS again with one device's w changed in its netlist."""
    good = tmp_path_factory.mktemp("kit_good")
    Mos(type="nmos", w=0.3, fingers=1, dummies=1).draw().write(good)
    Ring("ptap", 5.0, 3.0).draw().write(good)

    bad = tmp_path_factory.mktemp("kit_bad")
    edited(good, bad, CELL, widen)
    return good, bad


def test_kit_runner_passes_a_good_cell_and_leaves_a_ring_uncompared(kit_views, tmp_path, capsys):
    good, _ = kit_views
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[library]\ncells = ["{CELL}", "{RING}"]\n')

    assert main([str(cells), "--views", str(good), "-o", str(tmp_path / "out"), "-j", "2", "--timeout", "120"]) != 0
    printed = capsys.readouterr().out
    assert f"PASS {CELL}\n" in printed
    assert f"UNCOMPARED {RING}: " in printed


def test_kit_runner_fails_a_changed_width(kit_views, tmp_path, capsys):
    _, bad = kit_views
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[library]\ncells = ["{CELL}"]\n')

    assert main([str(cells), "--views", str(bad), "-o", str(tmp_path / "out"), "-j", "1", "--timeout", "120"]) != 0
    assert f"FAIL {CELL}: netlists don't match" in capsys.readouterr().out


def test_kit_runner_is_found_under_the_kit():
    assert lvs_klayout.default_runner() is not None
    assert lvs_klayout.default_runner().is_file()
    assert os.environ.get("PDK_ROOT")


# Known misses from the pending list

def pending_list(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def run_with_pending(tmp_path, cells, pending, netlist="bad"):
    listing = tmp_path / "cells.toml"
    listing.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
    return main([str(listing), "--views", str(views(tmp_path, netlist)), "-o", str(tmp_path / "out"),
                 "--runner", str(fake_runner(tmp_path, "copy")), "--python", sys.executable, "-j", "1",
                 "--pending", str(pending)])


def test_listed_miss_is_printed_and_passes(tmp_path, capsys):
    pending = pending_list(tmp_path, "plan:other   not built\nlvs-klayout:nmos_*   tool: a reason\n")

    assert run_with_pending(tmp_path, [CELL], pending) == 0
    printed = capsys.readouterr().out
    assert f"FAIL {CELL}: netlists don't match" in printed
    assert "[pending: tool: a reason]" in printed


def test_miss_not_listed_fails(tmp_path, capsys):
    pending = pending_list(tmp_path, "lvs-klayout:pmos_*   tool: a reason\n")

    assert run_with_pending(tmp_path, [CELL], pending) != 0
    assert f"not in the pending list: {CELL}" in capsys.readouterr().out


def test_row_that_holds_no_failing_cell_fails(tmp_path, capsys):
    pending = pending_list(tmp_path, "lvs-klayout:nmos_*   tool: a reason\n")

    assert run_with_pending(tmp_path, [CELL], pending, netlist="good") != 0
    assert "the pending row lvs-klayout:nmos_* holds no failing cell" in capsys.readouterr().out


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("lvs-klayout:nmos_*\n", "needs a cell pattern and a reason"),
    ("lvs-klayout:   tool: no pattern\n", "needs a cell pattern and a reason"),
], ids=["missing", "no-reason", "no-pattern"])
def test_bad_pending_list_refused(text, words, tmp_path, capsys):
    pending = pending_list(tmp_path, text) if text is not None else tmp_path / "absent"

    assert run_with_pending(tmp_path, [CELL], pending) != 0
    assert words in capsys.readouterr().err
