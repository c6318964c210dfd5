from types import ModuleType
from typing import NamedTuple

import pytest

# Each script's record() and refused() come from its own test file
import test_cascade
import test_fft
import test_offset
import test_pattern
import test_step


class Script(NamedTuple):
    tests: ModuleType
    columns: int
    row: int
    header: str
    garbles: dict
    outside: list


# The garbles of a script's line at row, each with what the script says of that line
SCRIPTS = {
    "fft": Script(
        test_fft, columns=4, row=200, header=" time i(vout) time i(vout_basic)",
        garbles={
            "word": ("1.0e-06 2.0e-05 garbled 2.0e-05", "not a line of numbers"),
            "underscore": ("1.0e-06 2.0e-05 1.0e-06 2_0", "not a line of numbers"),
            "short": ("1.0e-06 2.0e-05 1.0e-06", "3 columns where line 1 has 4"),
            "nan": ("1.0e-06 nan 1.0e-06 2.0e-05", "column 2 is not finite"),
            "infinity": ("1.0e-06 2.0e-05 1.0e-06 -inf", "column 4 is not finite"),
        },
        outside=[["--cell-column", "1"], ["--cell-column", "3"], ["--basic-column", "6"]],
    ),
    "offset": Script(
        test_offset, columns=2, row=10, header=" time i(vo)",
        garbles={
            "word": ("2.5e-06 2.5e-07 garbled", "not a line of numbers"),
            "underscore": ("2.5e-06 2_5", "not a line of numbers"),
            "short": ("2.5e-06", "1 columns where line 1 has 2"),
            "nan": ("2.5e-06 nan", "column 2 is not finite"),
            "infinity": ("2.5e-06 -inf", "column 2 is not finite"),
        },
        outside=[["--column", "1"], ["--column", "3"], ["--column", "4"]],
    ),
    "cascade": Script(
        test_cascade, columns=2, row=200, header=" time i(vo)",
        garbles={
            "word": ("9.0e-06 1.0e-05 garbled", "not a line of numbers"),
            "underscore": ("9.0e-06 1_0", "not a line of numbers"),
            "short": ("9.0e-06", "1 columns where line 1 has 2"),
            "nan": ("9.0e-06 nan", "column 2 is not finite"),
            "infinity": ("9.0e-06 inf", "column 2 is not finite"),
        },
        outside=[["--column", "1"], ["--column", "3"], ["--column", "4"]],
    ),
    "pattern": Script(
        test_pattern, columns=6, row=100, header=" time i(vin1) time i(vo1) time i(vo2)",
        garbles={
            "word": ("1.0e-06 2.0e-05 garbled 2.0e-05 1.0e-06 2.0e-05", "not a line of numbers"),
            "underscore": ("1.0e-06 2.0e-05 1.0e-06 2.0e-05 1.0e-06 2_0", "not a line of numbers"),
            "short": ("1.0e-06 2.0e-05 1.0e-06 2.0e-05", "4 columns where line 1 has 6"),
            "nan": ("1.0e-06 nan 1.0e-06 2.0e-05 1.0e-06 2.0e-05", "column 2 is not finite"),
            "infinity": ("1.0e-06 2.0e-05 1.0e-06 2.0e-05 1.0e-06 -inf", "column 6 is not finite"),
        },
        outside=[["--cell-column", "1"], ["--cell-column", "3"], ["--basic-column", "8"]],
    ),
    "step": Script(
        test_step, columns=4, row=1000, header=" time i(vo1) time i(vo2)",
        garbles={
            "word": ("3.1e-06 1.0e-05 garbled 1.0e-05", "not a line of numbers"),
            "underscore": ("3.1e-06 1.0e-05 3.1e-06 1_0", "not a line of numbers"),
            "short": ("3.1e-06 1.0e-05 3.1e-06", "3 columns where line 1 has 4"),
            "nan": ("3.1e-06 nan 3.1e-06 1.0e-05", "column 2 is not finite"),
            "infinity": ("3.1e-06 1.0e-05 3.1e-06 inf", "column 4 is not finite"),
        },
        outside=[["--cell-column", "1"], ["--cell-column", "3"], ["--basic-column", "6"]],
    ),
}

GARBLES = [(name, kind) for name, script in SCRIPTS.items() for kind in script.garbles]
OUTSIDE = [(name, options) for name, script in SCRIPTS.items() for options in script.outside]


@pytest.mark.parametrize("name", SCRIPTS)
def test_missing_file_fails(tmp_path, name):
    missing = tmp_path / "missing.txt"
    SCRIPTS[name].tests.refused(missing, says=f"cannot read {missing}")


@pytest.mark.parametrize("name", SCRIPTS)
def test_empty_file_fails(tmp_path, name):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    SCRIPTS[name].tests.refused(empty, says=f"{empty} is empty")


@pytest.mark.parametrize("name, kind", GARBLES)
def test_garbled_line_fails(tmp_path, name, kind):
    script = SCRIPTS[name]
    garble, says = script.garbles[kind]
    path = script.tests.record(tmp_path)
    lines = path.read_text().splitlines()
    lines[script.row] = garble
    path.write_text("\n".join(lines) + "\n")
    script.tests.refused(path, says=f"{path}:{script.row + 1}: {says}")


@pytest.mark.parametrize("name", SCRIPTS)
def test_header_line_fails(tmp_path, name):
    script = SCRIPTS[name]
    path = script.tests.record(tmp_path)
    path.write_text(script.header + "\n" + path.read_text())
    script.tests.refused(path, says="no header")


@pytest.mark.parametrize("name, options", OUTSIDE, ids=[f"{name} {' '.join(options)}" for name, options in OUTSIDE])
def test_column_outside_the_record_fails(tmp_path, name, options):
    script = SCRIPTS[name]
    says = f"{' '.join(options)} is no value column of a record of {script.columns} columns"
    script.tests.refused(script.tests.record(tmp_path), *options, says=says)
