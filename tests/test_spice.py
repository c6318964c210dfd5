import shutil
import time

import pytest

from lizprim import spice

DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def deck(folder, text, name="deck.sp"):
    spice.prepare(folder)
    (folder / name).write_text(text)
    return name


# Runs that pass

def test_divider_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    output = spice.run(tmp_path, deck(tmp_path, DIVIDER), 30)
    assert "v(b) = 7.500000e-01" in output.splitlines()
    assert "v(b) = 7.500000e-01" in (tmp_path / "deck.log").read_text()


def test_spiceinit_is_the_kits_then_one_thread_then_the_extra_lines(tmp_path):
    spice.prepare(tmp_path, ["osdi 'model.osdi'"])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    kit = spice.kit_spiceinit().read_text().rstrip("\n").splitlines()
    assert lines == [*kit, "set num_threads=1", "osdi 'model.osdi'"]


def test_a_line_that_only_holds_the_word_passes(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path, "echo 'max_error_ua = 0.1'\necho 'errors: none' >&2")
    assert spice.run(tmp_path, "deck.sp", 10) == "max_error_ua = 0.1\n"


# Runs that fail

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    name = deck(tmp_path, DIVIDER)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(tmp_path, name, 30)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    name = deck(tmp_path, DIVIDER)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.prepare(tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.run(tmp_path, name, 30)


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="no .spiceinit under"):
        spice.prepare(tmp_path / "run")


def test_unknown_model_fails(tmp_path):
    name = deck(tmp_path, DIVIDER.replace("R2 b 0 3k", "M1 b a 0 0 nomodel"))
    with pytest.raises(spice.SpiceError, match="ngspice failed on deck.sp: Error on line"):
        spice.run(tmp_path, name, 30)


def test_error_on_standard_error_fails_at_exit_code_zero(tmp_path):
    # ngspice reports an OSDI file it cannot load and carries on to exit with 0
    spice.prepare(tmp_path, [f"osdi '{tmp_path / 'none.osdi'}'"])
    (tmp_path / "deck.sp").write_text(DIVIDER)
    with pytest.raises(spice.SpiceError, match="Error opening osdi lib"):
        spice.run(tmp_path, "deck.sp", 30)


@pytest.mark.parametrize("line", ["Error: no such vector", "  ERROR: fatal error in ngspice", "fatal: out of memory"])
def test_error_line_fails(tmp_path, line, fake_ngspice):
    fake_ngspice(tmp_path, f"echo 'v(b) = 1'\necho '{line}'")
    with pytest.raises(spice.SpiceError, match=line.strip()):
        spice.run(tmp_path, "deck.sp", 10)


@pytest.mark.parametrize("change, found", [
    (("R2 b 0 3k", "R2 b 0"), "is not a valid resistor instance line"),
    (("print v(b)", "frobnicate"), "no such command available"),
    (("print v(b)", "print v(nonode)"), "vector nonode is not available"),
])
def test_deck_that_ngspice_only_warns_about_fails(tmp_path, change, found):
    name = deck(tmp_path, DIVIDER.replace(*change))
    with pytest.raises(spice.SpiceError, match=found):
        spice.run(tmp_path, name, 30)


def test_time_out_fails(tmp_path):
    # A billion time points, which take far longer than the second allowed
    name = deck(tmp_path, DIVIDER.replace("op", "tran 1p 1m"))
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match="ran past its time-out of 1 s"):
        spice.run(tmp_path, name, 1)
    assert time.monotonic() - started < 5


def test_non_zero_exit_fails(tmp_path):
    name = deck(tmp_path, DIVIDER.replace("print v(b)", "print v(b)\nquit 3"))
    with pytest.raises(spice.SpiceError, match="it exited with 3"):
        spice.run(tmp_path, name, 30)
