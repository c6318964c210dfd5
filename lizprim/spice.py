"""Batch runs of ngspice with the kit's start-up file."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_SPICEINIT = Path(KIT) / "libs.tech" / "ngspice" / ".spiceinit"
ERROR = re.compile(r"\s*(error|fatal)\b", re.I)
# Lines of a broken deck that ngspice only warns about, and then exits with 0
IGNORED = re.compile(r"is not a valid .* line, ignored|no such command available|vector \S+ is not available")


class SpiceError(RuntimeError):
    pass


def kit_spiceinit():
    """The kit's .spiceinit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's .spiceinit is not found")
    path = Path(root) / KIT_SPICEINIT
    if not path.is_file():
        raise SpiceError(f"no .spiceinit under {path.parent}")
    return path


def prepare(folder, lines=()):
    """The run folder with the kit's .spiceinit, one ngspice thread and the extra lines after them."""
    path = kit_spiceinit()
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice's own threads come on top of the one that OMP_NUM_THREADS leaves the models.
    (folder / ".spiceinit").write_text("\n".join([text.rstrip("\n"), "set num_threads=1", *lines]) + "\n")
    return folder


def run(folder, deck, timeout, log=None):
    """Run one deck of the folder in batch mode and give its standard output. The log in the folder,
    named after the deck unless given, holds the standard output and then the standard error."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set, so the kit's .spiceinit cannot load its models")
    folder = Path(folder)
    log = folder / (log or Path(deck).stem + ".log")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    # The standard output goes straight to the log, so that a long run can be followed there.
    # The standard error is kept apart, because a message there could land inside a printed number.
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.PIPE, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        append(log, expired.stderr)
        raise SpiceError(f"ngspice failed on {deck}: it ran past its time-out of {timeout:g} s, see {log}") from None
    except OSError as error:
        raise SpiceError(f"cannot run ngspice on {deck}: {error.strerror}") from None
    stdout = log.read_text(errors="replace")
    stderr = append(log, result.stderr)

    # A line that names an error fails the run even where ngspice exits with 0
    errors = [line.strip() for line in (stdout + stderr).splitlines() if ERROR.match(line) or IGNORED.search(line)]
    if errors:
        raise SpiceError(f"ngspice failed on {deck}: {errors[0]}, see {log}")
    if result.returncode:
        raise SpiceError(f"ngspice failed on {deck}: it exited with {result.returncode}, see {log}")
    return stdout


def append(log, data):
    """The standard error as text, added to the log."""
    text = (data or b"").decode(errors="replace")
    with open(log, "a") as output:
        output.write(text)
    return text
