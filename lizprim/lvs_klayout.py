"""The kit's KLayout LVS deck over every cell of a sweep, one runner process per cell."""

import argparse
import fnmatch
import os
import re
import shlex
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .gds import read_cells

RUNNER = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
DEFAULT_TIMEOUT_S = 300.0

# The runner exits 0 on a mismatch too, so these lines of the deck's log decide.
MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

REPORT_HEADER = "#%lvsdb-klayout"
REPORT_ERROR = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")

PYTHON_ERROR = re.compile(r"^Traceback|\w+(Error|Exception):")
LOG_PREFIX = re.compile(r"^\S+ \S+ \| [A-Z]+ *\| *(- )?(KLayout stderr: )?")


PENDING_KEY = "lvs-klayout:"

COMMAND_FILE = "command.txt"
RUNNER_OUTPUT_FILE = "runner.txt"

PASS, FAIL, UNCOMPARED = "PASS", "FAIL", "UNCOMPARED"


@dataclass
class Result:
    cell: str
    outcome: str
    reason: str = ""
    seconds: float = 0.0

    def line(self):
        return f"{self.outcome} {self.cell}" + (f": {self.reason}" if self.reason else "")


@dataclass
class Report:
    layout_circuits: int
    reference_circuits: int
    pairs: list
    errors: list


def read_report(path):
    """Circuits, circuit pairs and error entries of an LVS database, or ValueError if it is unusable."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no report {path.name}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"report {path.name} is empty")
    if text.splitlines()[0].strip() != REPORT_HEADER:
        raise ValueError(f"report {path.name} is garbled (no {REPORT_HEADER} header)")

    # KLayout reads an empty or foreign file without complaint and leaves the
    # reference netlist and the cross-reference unset, so both are checked here.
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        first = str(error).splitlines()[0]
        raise ValueError(f"report {path.name} is garbled ({first})") from None
    layout, reference, xref = database.netlist(), database.reference, database.xref()
    if layout is None or reference is None or xref is None:
        raise ValueError(f"report {path.name} is garbled (no layout netlist, reference netlist or cross-reference)")

    pairs = []
    for pair in xref.each_circuit_pair():
        first, second = pair.first(), pair.second()
        pairs.append((first.name if first else None, second.name if second else None, pair.status()))
    errors = [re.sub(r"\\(.)", r"\1", message) for message in REPORT_ERROR.findall(text)]
    return Report(len(list(layout.each_circuit())), len(list(reference.each_circuit())), pairs, errors)


def read_verdict(path):
    """True for the deck's match line and False for its mismatch line. Anything else is a ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no log {path.name}")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
    matches = sum(line.endswith(MATCH_LINE) for line in lines)
    mismatches = sum(line.endswith(MISMATCH_LINE) for line in lines)
    if matches + mismatches == 0:
        raise ValueError(f"log {path.name} states no verdict")
    if matches + mismatches > 1:
        raise ValueError(f"log {path.name} states {matches} matches and {mismatches} mismatches")
    return matches == 1


def count_devices(path):
    """The element lines of a netlist, which are all lines but comments, dot cards and continuations."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"netlist {Path(path).name} is unreadable ({error})") from None
    return sum(1 for line in lines if line.strip() and line.strip()[0] not in "*.+$")


def judge(cell, folder, netlist, stem=None):
    """The result of one finished runner, from its report and its log in folder."""
    folder = Path(folder)
    stem = stem or cell
    try:
        report = read_report(folder / f"{stem}.lvsdb")
        matched = read_verdict(folder / f"{stem}.log")
        devices = count_devices(netlist)
    except ValueError as error:
        return Result(cell, FAIL, str(error))

    # A cell without devices leaves no circuit on either side, and the deck then
    # compares nothing. It still states a verdict, which says nothing about the cell.
    # A layout without the netlist's devices looks the same in the report, because the
    # deck flattens the netlist's circuit away, so our netlist tells the two apart.
    if report.layout_circuits == 0 and report.reference_circuits == 0:
        said = "a match" if matched else "a mismatch"
        if devices:
            return Result(cell, FAIL, f"the runner kept no circuit of the layout or the netlist although the netlist lists {devices} device{'s' if devices > 1 else ''}, then stated {said}")
        return Result(cell, UNCOMPARED, f"the netlist lists no device, and the runner kept no circuit of either side and compared nothing, then stated {said}")

    unmatched = [f"{layout or '()'}/{reference or '()'} {status}" for layout, reference, status in report.pairs
                 if status != kdb.NetlistCrossReference.Match]
    details = unmatched + report.errors[:2]
    if not matched:
        if not details:
            details = ["every circuit pair of the report matches"]
        return Result(cell, FAIL, "netlists don't match (" + "; ".join(details) + ")")
    if details:
        return Result(cell, FAIL, "the log states a match but the report does not (" + "; ".join(details) + ")")
    if not any(layout == cell for layout, _, _ in report.pairs):
        return Result(cell, FAIL, f"the log states a match but the report pairs no circuit named {cell}")
    return Result(cell, PASS)


class Runs:
    """Runner processes in flight, so that an interrupt can end them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = False

    def start(self, command, folder, output):
        with self.lock:
            if self.stopped:
                return None
            # Each runner gets a session of its own because it starts klayout through a
            # shell, and a time-out must end that whole group, not only the Python runner.
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
            self.live.add(process)
            return process

    def finish(self, process):
        with self.lock:
            self.live.discard(process)

    def stop_all(self):
        with self.lock:
            self.stopped = True
            for process in self.live:
                end_group(process)


def end_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def last_error(path):
    """The last error line of a runner's output, or its last line."""
    try:
        lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return "no runner output"
    errors = [LOG_PREFIX.sub("", line) for line in lines if "ERROR" in line or PYTHON_ERROR.search(line)]
    chosen = errors or lines
    return chosen[-1] if chosen else "no runner output"


def run_cell(cell, views, output, runner, python, timeout_s, runs):
    started = time.monotonic()

    def result(outcome, reason=""):
        return Result(cell, outcome, reason, time.monotonic() - started)

    gds = (Path(views) / "gds" / f"{cell}.gds").resolve()
    netlist = (Path(views) / "cdl" / f"{cell}.cdl").resolve()
    if not gds.is_file():
        return result(FAIL, f"layout {gds} is missing")
    if not netlist.is_file():
        return result(FAIL, f"netlist {netlist} is missing")

    # Old results would be read as this run's, so they go first
    folder = (Path(output) / cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # The runner names its files after the layout file's name up to the first dot
    stem = gds.name.split(".")[0]
    for stale in [folder / f"{stem}.lvsdb", folder / f"{stem}.log", folder / f"{stem}_extracted.cir",
                  *folder.glob("lvs_run_*.log")]:
        stale.unlink(missing_ok=True)

    # Command line
    command = [python, str(runner), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={folder}",
               f"--topcell={cell}", "--run_mode=deep"]
    (folder / COMMAND_FILE).write_text(f"cd {shlex.quote(str(folder))} && {shlex.join(command)}\n")

    # Run
    with open(folder / RUNNER_OUTPUT_FILE, "w") as runner_output:
        try:
            process = runs.start(command, folder, runner_output)
        except OSError as error:
            return result(FAIL, f"runner could not start ({error})")
        if process is None:
            return result(FAIL, "interrupted before the run")
        try:
            code = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            end_group(process)
            process.wait()
            return result(FAIL, f"timed out after {timeout_s:g} s")
        finally:
            runs.finish(process)

    if code != 0:
        return result(FAIL, f"runner exited with {code} ({last_error(folder / RUNNER_OUTPUT_FILE)})")
    judged = judge(cell, folder, netlist, stem)
    judged.seconds = time.monotonic() - started
    return judged


def read_pending(path):
    """The rows of the pending list that name cells of this check, as (pattern, reason) pairs."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(PENDING_KEY):
            continue
        words = line.split(None, 1)
        pattern = words[0][len(PENDING_KEY):]
        if not pattern or len(words) < 2:
            raise ValueError(f"pending list {path}, line {number}: a row needs a cell pattern and a reason")
        rows.append((pattern, words[1].strip()))
    return rows


def listed(result, rows):
    """The reason of the first pending row whose pattern takes this cell, or None."""
    for pattern, reason in rows:
        if fnmatch.fnmatchcase(result.cell, pattern):
            return reason
    return None


def default_runner():
    root = os.environ.get("PDK_ROOT")
    return Path(root) / RUNNER if root else None


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m lizprim.lvs_klayout",
                                     description="Run the kit's KLayout LVS deck on every cell of a cell list.")
    parser.add_argument("cells", help="cell list: [library] cells = [...]")
    parser.add_argument("--views", default="build", help="folder holding gds/CELL.gds and cdl/CELL.cdl")
    parser.add_argument("-o", "--output", default="build/lvs-klayout", help="one folder per cell is made here")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)), help="runner processes at once (default: the cores this process may use)")
    parser.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S, help="seconds per cell")
    parser.add_argument("--runner", default=None, help="the kit's run_lvs.py (default: under $PDK_ROOT)")
    parser.add_argument("--pending", default=None, help="pending list whose lvs-klayout:CELL rows are known misses")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE") or "python3",
                        help="Python with the klayout module (default: $PYTHON_EXE or python3)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    started = time.monotonic()
    try:
        if args.jobs < 1:
            raise ValueError(f"--jobs {args.jobs} is not a positive count")
        if not args.timeout > 0:
            raise ValueError(f"--timeout {args.timeout:g} is not a positive time")
        runner = Path(args.runner) if args.runner else default_runner()
        if runner is None:
            raise ValueError("PDK_ROOT is not set and no --runner is given")
        if not runner.is_file():
            raise ValueError(f"runner {runner} is missing")
        cells = read_cells(args.cells)
        pending = read_pending(args.pending) if args.pending else []
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    runs = Runs()
    results = []
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    try:
        futures = [pool.submit(run_cell, cell, args.views, output, runner.resolve(), args.python, args.timeout, runs)
                   for cell in cells]
        for future in as_completed(futures):
            found = future.result()
            results.append(found)
            reason = listed(found, pending) if found.outcome != PASS else None
            print(found.line() + (f" [pending: {reason}]" if reason else ""), flush=True)
    except KeyboardInterrupt:
        runs.stop_all()
        pool.shutdown(wait=True, cancel_futures=True)
        print("error: interrupted", file=sys.stderr)
        return 130
    pool.shutdown()

    # Summary
    wall = time.monotonic() - started
    order = {cell: number for number, cell in enumerate(cells)}
    results.sort(key=lambda found: order[found.cell])
    counts = {outcome: sum(found.outcome == outcome for found in results) for outcome in (PASS, FAIL, UNCOMPARED)}
    times = [found.seconds for found in results]
    summary = (f"lvs-klayout: {counts[PASS]} pass, {counts[FAIL]} fail, {counts[UNCOMPARED]} uncompared "
               f"of {len(results)} {'cell' if len(results) == 1 else 'cells'}, {wall:.1f} s wall at -j {args.jobs}, "
               f"{min(times):.1f} to {max(times):.1f} s per cell")
    rows = [f"{found.cell}\t{found.outcome}\t{found.seconds:.1f}\t{found.reason}" for found in results]
    (output / "results.tsv").write_text("cell\toutcome\tseconds\treason\n" + "\n".join(rows) + "\n")
    print(summary)

    # A miss counts only when the pending list does not hold it, and a row must still hold one
    missed = [found.cell for found in results if found.outcome != PASS and listed(found, pending) is None]
    unused = [pattern for pattern, _ in pending
              if not any(found.outcome != PASS and fnmatch.fnmatchcase(found.cell, pattern) for found in results)]
    if missed:
        print(f"lvs-klayout: {len(missed)} {'cell is' if len(missed) == 1 else 'cells are'} not in the pending list: {', '.join(missed)}")
    for pattern in unused:
        print(f"lvs-klayout: the pending row {PENDING_KEY}{pattern} holds no failing cell, so it must be removed")
    return 0 if not missed and not unused else 1


if __name__ == "__main__":
    sys.exit(main())
