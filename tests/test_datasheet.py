import io
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

import datasheet

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks" / "sicell" / "datasheet.py"
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
COMMIT = "0123456789abcdef0123456789abcdef01234567"

# Run folders, copied from signoff's runs
RUNS = {
    "signoff": FIXTURES / "si_memory",
    "crossing-cold": FIXTURES / "crossing-ss-cold",
    "crossing-hot": FIXTURES / "crossing-ff-hot",
    "fft512": FIXTURES / "fft512",
    "fft-mc": FIXTURES / "fft-mc",
    "mc500": FIXTURES / "mc500",
}


@pytest.fixture
def tree(tmp_path):
    for option, source in RUNS.items():
        shutil.copytree(source, tmp_path / "build" / option)
        (tmp_path / "build" / option / "source.txt").write_text(f"commit {COMMIT} clean\n")
    shutil.copytree(FIXTURES / "signoff", tmp_path / "signoff")
    shutil.copytree(FIXTURES / "xschem", tmp_path / "xschem")
    return tmp_path


def run(tree):
    command = [sys.executable, str(SCRIPT)]
    for option in RUNS:
        command += [f"--{option}", f"build/{option}"]
    command += [
        "--limits", "signoff/si_memory.limits.toml", "--config", "signoff/si_memory.toml",
        "--outside", "signoff/si_memory_outside.toml", "--netlist", "xschem/sicell.spice",
        "--netlist", "xschem/sicell_basic.spice", "-o", "datasheet.rst",
    ]
    return subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=60)


def written(tree):
    result = run(tree)
    assert result.returncode == 0, result.stderr
    return (tree / "datasheet.rst").read_text()


def fails(tree, *words):
    result = run(tree)
    assert result.returncode == 1, result.stdout + result.stderr
    for word in words:
        assert word in result.stderr
    assert not (tree / "datasheet.rst").exists()
    return result.stderr


def values(tree, option):
    return tree / "build" / option / "spec" / "values.csv"


def edit(tree, option, old, new):
    path = values(tree, option)
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def without(tree, option, start):
    path = values(tree, option)
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines), f"no line of {path} starts with {start!r}"
    path.write_text("".join(kept))


def section(text, title):
    lines = text.splitlines()

    def heading(index):
        below = lines[index + 1] if index + 1 < len(lines) else ""
        return lines[index] and not lines[index].startswith("+") and below and set(below) <= set("-~=") and len(below) == len(lines[index])

    start = next(index for index, line in enumerate(lines) if line == title and heading(index))
    end = next((index for index in range(start + 2, len(lines)) if heading(index)), len(lines))
    return "\n".join(lines[start:end])


def cells(text, title, name, run=None):
    """The cells of a row's first table line in a section, and in the given run where the table has runs."""
    for line in section(text, title).splitlines():
        found = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and found[0] in (name, f"``{name}``") and run in (None, found[1]):
            return found
    raise AssertionError(f"no table line of {name} under {title}")


# Real runs

def test_real_runs_render_in_order(tree):
    text = written(tree)
    first = text.splitlines()[0]
    assert first.startswith(".. This file is generated") and "Do not edit it" in first
    assert "python3 blocks/sicell/datasheet.py --signoff build/signoff" in text.splitlines()[2]
    titles = ["The design", "Ports", "Corners", "Specification", "Binding rows", "Stretch rows", "Mismatch", "Crossings", "Long FFT", "Runs"]
    places = [text.index(f"\n{title}\n") for title in titles]
    assert places == sorted(places)


def test_docutils_parses_without_warnings(tree):
    import docutils.core

    stream = io.StringIO()
    docutils.core.publish_doctree(written(tree), settings_overrides={"warning_stream": stream, "report_level": 1, "halt_level": 5})
    assert stream.getvalue() == ""


def test_figures_are_printed_as_signoff_wrote_them(tree):
    text = written(tree)
    assert cells(text, "Binding rows", "offset_sigma")[3].startswith("0.42087508042995736")
    assert cells(text, "Binding rows", "thd")[3:8] == ["-60.9309", "-61.9792", "-57.2962", "-64.3946", "-57.5813"]
    assert "9269.3701 (the bounding box of sicell)" in cells(text, "Stretch rows", "area")[3]


def test_real_sign_off_rows(tree):
    text = written(tree)
    assert cells(text, "Binding rows", "static_hd2_below_basic")[3].startswith("9.261 (seed 34,")
    assert cells(text, "Stretch rows", "output_noise")[8] == "not measured"
    assert cells(text, "Stretch rows", "area")[4] == "missed"
    assert cells(text, "Stretch rows", "hd2")[8] == "printed"
    assert "signoff 1.6c gave the sign-off run the verdict SIGNOFF OPEN" in text
    assert "faults (open, failing ratio\\_1p5)" not in text and "faults (open, failing ratio_1p5)" in text


def test_real_mismatch_matches_the_sample_logs(tree):
    # benches/samples.py read 17.6153, 3.8127 and 8.6998 at seed 9 from the run logs of the same fft-mc run
    found = cells(written(tree), "Mismatch", "hd2_below_basic_samples")
    assert found[1:7] == ["fft-mc", "40", "17.615", "3.8127", "8.6998", "9"]


def test_real_crossings(tree):
    text = written(tree)
    assert cells(text, "Crossings", "offset")[3:5] == ["0.0069, met", "0.8425, missed"]
    assert cells(text, "Crossings", "basic_pattern")[3:5] == ["2.5206", "1.5494"]


def test_runs_name_folder_commit_and_tree(tree):
    (tree / "build" / "fft-mc" / "source.txt").write_text(f"commit {'f' * 40} modified\n")
    text = written(tree)
    assert cells(text, "Runs", "sign-off") == ["sign-off", "build/signoff", COMMIT[:12], "clean"]
    assert cells(text, "Runs", "fft-mc") == ["fft-mc", "build/fft-mc", "f" * 12, "modified"]


# Limits

@pytest.mark.parametrize("value, verdict", [("-45.999", "missed"), ("-46", "met"), ("-46.001", "met")])
def test_max_row_just_past_and_inside(tree, value, verdict):
    edit(tree, "signoff", "thd,ss,-61.9792", f"thd,ss,{value}")
    assert cells(written(tree), "Binding rows", "thd")[8] == verdict


@pytest.mark.parametrize("value, verdict", [("7.999", "missed"), ("8", "met"), ("8.001", "met")])
def test_min_row_just_past_and_inside(tree, value, verdict):
    edit(tree, "signoff", "hd2_below_basic,fs,14.6717", f"hd2_below_basic,fs,{value}")
    assert cells(written(tree), "Binding rows", "hd2_below_basic")[8] == verdict


def summary(tree, option):
    return tree / "build" / option / "samples" / "offset.offset_ua.txt"


def edit_summary(tree, option, old, new):
    path = summary(tree, option)
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("value, verdict", [("0.5001", "missed"), ("0.4999", "met")])
def test_statistic_row_just_past_and_inside(tree, value, verdict):
    edit(tree, "mc500", "0.4269562327973313", value)
    edit_summary(tree, "mc500", "sigma = 0.426956", f"sigma = {value}")
    found = cells(written(tree), "Mismatch", "offset_sigma", run="mc500")
    assert found[4] == value and found[9] == verdict


# Summaries of the statistic rows' samples

def test_statistic_row_shows_the_mean_and_worst_seed_of_its_summary(tree):
    found = cells(written(tree), "Mismatch", "offset_sigma", run="sign-off")
    assert found[2:7] == ["40", "-0.0541525", "0.420875", "-0.9288", "28"]
    assert cells(written(tree), "Mismatch", "offset_sigma", run="mc500")[5:7] == ["-1.2713", "406"]


# signoff's sigma is 0.42695623, and samples.py's must lie within 1e-5 of it, 4.27e-6
@pytest.mark.parametrize("sigma", ["0.426961", "0.426951"])
def test_summary_sigma_just_past_signoffs_fails(tree, sigma):
    edit_summary(tree, "mc500", "sigma = 0.426956", f"sigma = {sigma}")
    fails(tree, "offset.offset_ua.txt:4: gives the sigma", "signoff's is 0.4269562327973313")


def test_summary_sigma_within_its_rounding_is_read(tree):
    edit_summary(tree, "mc500", "sigma = 0.426956", "sigma = 0.42696")
    assert cells(written(tree), "Mismatch", "offset_sigma", run="mc500")[4] == "0.42696"


def test_missing_summary_fails(tree):
    summary(tree, "signoff").unlink()
    fails(tree, "samples/offset.offset_ua.txt: no such file")


@pytest.mark.parametrize("old, new, words", [
    ("mean = -0.0902636", "mean = about -0.09", ["offset.offset_ua.txt:3: is not a line 'NAME = NUMBER'"]),
    ("worst_seed = 406\n", "", ["has no worst_seed"]),
    ("samples = 500", "samples = 499", ["summarises 499 samples, and the run holds 500"]),
    ("over 500 samples", "over 40 samples", ["offset.offset_ua.txt:1: does not begin with the line"]),
])
def test_garbled_summary_fails(tree, old, new, words):
    edit_summary(tree, "mc500", old, new)
    fails(tree, *words)


@pytest.mark.parametrize("value, verdict", [("0.4001", "missed"), ("0.3999", "met")])
def test_crossing_just_past_and_inside(tree, value, verdict):
    edit(tree, "crossing-cold", "offset,ss temp=-40.0 vdd=1.08,0.0069", f"offset,ss temp=-40.0 vdd=1.08,{value}")
    assert cells(written(tree), "Crossings", "offset")[3] == f"{value}, {verdict}"


# Worst, mean and sigma

@pytest.mark.parametrize("third, seventh, seed", [("9.25", "9.5", 3), ("9.5", "9.25", 7)])
def test_worst_sample_in_both_orders(tree, third, seventh, seed):
    edit(tree, "fft-mc", "tt sample 3,22.5443", f"tt sample 3,{third}")
    edit(tree, "fft-mc", "tt sample 7,16.4375", f"tt sample 7,{seventh}")
    edit(tree, "fft-mc", "tt sample 9,8.6998", "tt sample 9,12.5")
    found = cells(written(tree), "Mismatch", "hd2_below_basic_samples")
    assert found[5:7] == ["9.25", str(seed)]


def bound(minimum=None, maximum=None):
    return datasheet.Row("row", "bench.row", min=minimum, max=maximum)


@pytest.mark.parametrize("row, numbers, expected", [
    (bound(maximum=1.0), ["0.5", "0.75"], "0.75"), (bound(maximum=1.0), ["0.75", "0.5"], "0.75"),
    (bound(minimum=8.0), ["9", "12"], "9"), (bound(minimum=8.0), ["12", "9"], "9"),
    (bound(minimum=0.0, maximum=1.0), ["0.125", "0.5"], "0.125"), (bound(minimum=0.0, maximum=1.0), ["0.5", "0.875"], "0.875"),
])
def test_worst_of_unequal_values_in_both_orders(row, numbers, expected):
    figures = [datasheet.Figure(row, "tt", text, float(text), "layout", line) for line, text in enumerate(numbers, 2)]
    assert datasheet.worst(figures).text == expected


def test_mean_and_sigma_by_hand(tree):
    path = values(tree, "fft-mc")
    lines = [line for line in path.read_text().splitlines(keepends=True) if "sample" not in line]
    lines += [f"hd2_below_basic_samples,tt sample {seed},{10 + 2 * (seed % 2)},dB,layout\n" for seed in range(1, 41)]
    path.write_text("".join(lines))

    # Twenty of 10 and twenty of 12: mean 11, and each sample 1 from it, so sigma = sqrt(40 / 39)
    sigma = (40 / 39) ** 0.5
    assert sigma == pytest.approx(statistics.stdev([10, 12] * 20))
    assert cells(written(tree), "Mismatch", "hd2_below_basic_samples")[3:7] == ["11", f"{sigma:.5g}", "10", "2"]


# Stretch rows and binding rows without a figure

def test_stretch_row_without_figure_is_not_measured(tree):
    without(tree, "signoff", "hd3,")
    found = cells(written(tree), "Stretch rows", "hd3")
    assert found[3:9] == ["", "", "", "", "", "not measured"]


def test_binding_row_without_figure_fails(tree):
    without(tree, "signoff", "settling,")
    fails(tree, "si_memory.limits.toml:73: binding row settling has no figure at tt, ss, ff, sf, fs")


def test_binding_row_without_one_corner_fails(tree):
    without(tree, "signoff", "pattern,ff,")
    fails(tree, "si_memory.limits.toml:91: binding row pattern has no figure at ff in build/signoff/spec/values.csv")


def test_sample_row_short_of_samples_fails(tree):
    without(tree, "signoff", "static_hd2_below_basic,tt sample 40,")
    fails(tree, "si_memory.toml:42: binding row static_hd2_below_basic has 39 samples at tt, not 40")


def test_statistic_of_another_sample_count_fails(tree):
    edit(tree, "mc500", "sigma of 500 samples", "sigma of 40 samples")
    fails(tree, "offset_sigma has no sigma of 500 samples at tt")


def test_long_fft_without_a_corner_fails(tree):
    without(tree, "fft512", "thd_512,sf,")
    fails(tree, "si_memory_outside.toml:12: binding row thd_512 has no figure at sf")


def test_crossings_swapped_fail(tree):
    build = tree / "build"
    shutil.move(build / "crossing-cold", build / "swap")
    shutil.move(build / "crossing-hot", build / "crossing-cold")
    shutil.move(build / "swap", build / "crossing-hot")
    fails(tree, "crossing-cold/spec/values.csv:2: row offset is at 'ff temp=125.0 vdd=1.08'")


def test_crossing_without_a_row_the_other_gives_fails(tree):
    without(tree, "crossing-hot", "basic_pattern,")
    fails(tree, "crossing-hot/spec/values.csv: has no figure of row basic_pattern")


# Missing and garbled inputs

@pytest.mark.parametrize("path, words", [
    ("build/mc500", "build/mc500: no such run folder"),
    ("build/signoff/report.json", "build/signoff/report.json: no such file"),
    ("build/fft512/spec/values.csv", "build/fft512/spec/values.csv: no such file"),
    ("build/crossing-hot/source.txt", "build/crossing-hot/source.txt: no such file"),
    ("signoff/si_memory_outside.toml", "signoff/si_memory_outside.toml: no such file"),
    ("xschem/sicell_basic.spice", "xschem/sicell_basic.spice: no such file"),
])
def test_missing_input_fails(tree, path, words):
    target = tree / path
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    fails(tree, words)


@pytest.mark.parametrize("text, words", [
    ("", "values.csv:1: is empty"),
    ("row,where,value,unit,netlist\n", "values.csv:1: holds a header and no figures"),
    ("row,where,value,unit\nthd,tt,-60,dB\n", "values.csv:1: has the header"),
    ("row,where,value,unit,netlist\nthd,tt,-60,dB\n", "values.csv:2: has 4 fields, not 5"),
    ("row,where,value,unit,netlist\n\nthd,tt,-60,dB,layout\n", "values.csv:2: has 0 fields, not 5"),
    ('row,where,value,unit,netlist\nthd,"tt,-60,dB,layout\n', "values.csv:2: is not CSV"),
])
def test_garbled_values_file_fails(tree, text, words):
    values(tree, "signoff").write_text(text)
    fails(tree, words)


@pytest.mark.parametrize("old, new, words", [
    ("thd,ff,-57.2962", "thd,ff,-57.29.62", "values.csv:4: the value '-57.29.62' of row thd is not a number"),
    ("thd,ff,-57.2962", "thd,ff,nan", "values.csv:4: the value 'nan' of row thd is not a number"),
    ("thd,ff,-57.2962", "thd,ff,", "values.csv:4: the value '' of row thd is not a number"),
    ("settling,tt,20.1219,ns", "settling,tt,20.1219,us", "values.csv:18: row settling is in 'us'"),
    ("offset,sf,", "offset,xx,", "values.csv:15: where 'xx' of row offset names no corner"),
    ("hd2,tt,", "thd_512,tt,", "is named by no row of signoff/si_memory.toml"),
    ("basic_hd3,fs,", "bogus,fs,", "row 'bogus' is named by no row"),
    ("basic_hd3,fs,-75.2228,dBc,layout", "basic_hd3,fs,-75.2228,dBc,", "values.csv:60: row basic_hd3 gives the netlist ''"),
    ("static_hd2_below_basic,tt sample 5,", "static_hd2_below_basic,tt,", "values.csv:65: row static_hd2_below_basic has 40 samples"),
])
def test_garbled_values_line_fails(tree, old, new, words):
    edit(tree, "signoff", old, new)
    fails(tree, words)


def test_short_line_in_the_middle_fails(tree):
    edit(tree, "fft-mc", "hd2,tt,-60.9293,dBc,layout\n", "hd2,tt,-60.9293\n")
    fails(tree, "fft-mc/spec/values.csv:5: has 3 fields, not 5")


@pytest.mark.parametrize("text, words", [
    ('{"verdict": "OPEN", "version": "1.6c",\n "checks": {', "report.json:2: is not JSON"),
    ("not json", "report.json:1: is not JSON"),
    ('{"version": "1.6c", "name": "si_memory", "checks": {}}', "report.json: has no verdict"),
    ('{"verdict": "OPEN", "version": "1.6c", "name": "si_memory"}', "report.json: has no checks"),
    ('{"verdict": "OPEN", "name": "si_memory", "checks": {}}', "report.json: has no version"),
    ('{"verdict": "OPEN", "version": "1.6c", "name": "si_memory", "checks": ["spec"]}', "not a table of checks"),
    ('{"verdict": "OPEN", "version": "1.6c", "name": "primitives", "checks": {}}', "is the report of 'primitives'"),
])
def test_garbled_report_fails(tree, text, words):
    (tree / "build" / "signoff" / "report.json").write_text(text)
    fails(tree, words)


@pytest.mark.parametrize("text", [
    "",
    f"commit {COMMIT} dirty\n",
    f"commit {COMMIT[:12]} clean\n",
    f"commit {COMMIT.upper()} clean\n",
    f"commit {COMMIT} clean\ncommit {COMMIT} clean\n",
    f"{COMMIT} clean\n",
])
def test_garbled_source_fails(tree, text):
    (tree / "build" / "fft512" / "source.txt").write_text(text)
    fails(tree, "fft512/source.txt:1: is not one line")


def test_source_without_newline_is_read(tree):
    (tree / "build" / "fft512" / "source.txt").write_text(f"commit {COMMIT} modified")
    assert "modified" in section(written(tree), "Runs")


# Ports

def test_schematic_figure_is_marked(tree):
    edit(tree, "signoff", "supply_current,sf,191.494,uA,layout", "supply_current,sf,191.494,uA,schematic")
    assert cells(written(tree), "Binding rows", "supply_current")[6] == "191.494 (on the"


def test_ports_follow_the_netlist(tree):
    text = written(tree)
    assert cells(text, "Ports", "vdd")[1] == "inout"
    assert cells(text, "Ports", "iout")[1] == "output"


def test_bench_conditions_follow_the_binding_rows(tree):
    rows = section(written(tree), "Binding rows")
    assert "supply current is measured at zero input" in rows
    assert "step from -10 to +10 uA" in rows


def test_phi1_names_its_edges_and_no_complement_clock(tree):
    text = section(written(tree), "Ports")
    assert "edges of about 100 ps" in text
    assert "phi1b" not in text


@pytest.mark.parametrize("old, new, words", [
    (" vdd vss\n*.PININFO", " vdd vss trim\n*.PININFO", "sicell.spice:3: the .subckt ports"),
    ("vss:B", "vss:B trim:I", "sicell.spice:3: the .subckt ports"),
    ("phi1:I", "phi1:X", "sicell.spice:3: port phi1 has the direction 'X'"),
    ("*.PININFO iin:I", "* iin:I", "sicell.spice:2: has no *.PININFO line"),
    ("phi1", "phi2", "sicell.spice:2: port phi2 is not one that the datasheet knows"),
])
def test_garbled_ports_fail(tree, old, new, words):
    path = tree / "xschem" / "sicell.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    fails(tree, words)


def test_cells_with_other_ports_fail(tree):
    path = tree / "xschem" / "sicell_basic.spice"
    path.write_text(path.read_text().replace("phi1:I vdd:B", "phi1:O vdd:B"))
    fails(tree, "sicell_basic.spice: the ports of sicell_basic differ")


def test_a_cell_that_the_configuration_does_not_list_fails(tree):
    path = tree / "xschem" / "sicell_basic.spice"
    path.write_text(path.read_text().replace(".subckt sicell_basic", ".subckt sicell_plain"))
    fails(tree, "signoff/si_memory.toml: lists the cells sicell, sicell_basic")


def test_configuration_that_includes_other_limits_fails(tree):
    path = tree / "signoff" / "si_memory.toml"
    path.write_text(path.read_text().replace('include = "signoff/si_memory.limits.toml"', 'include = "signoff/nokit.limits.toml"'))
    fails(tree, "signoff/si_memory.toml: includes ['signoff/nokit.limits.toml'], and not si_memory.limits.toml")


def test_garbled_configuration_fails(tree):
    path = tree / "signoff" / "si_memory.limits.toml"
    path.write_text(path.read_text().replace('name = "offset"', 'name = "offset'))
    fails(tree, "signoff/si_memory.limits.toml: is not TOML", "at line 55")


def test_limits_without_a_typical_corner_fails(tree):
    path = tree / "signoff" / "si_memory.limits.toml"
    path.write_text(path.read_text().replace('process = "tt"', 'process = "ff"'))
    fails(tree, "signoff/si_memory.toml: has no corner of process tt")


def test_statistic_that_the_datasheet_does_not_print_fails(tree):
    path = tree / "signoff" / "si_memory.limits.toml"
    path.write_text(path.read_text().replace('statistic = "sigma"', 'statistic = "3sigma"'))
    for option in ("signoff", "mc500"):
        path = values(tree, option)
        path.write_text(path.read_text().replace("sigma of", "3sigma of"))
    fails(tree, "si_memory.limits.toml:63: row offset_sigma takes the statistic 3sigma")
