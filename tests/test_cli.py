import klayout.db as kdb
import pytest

from lizprim.__main__ import main


def test_draw_refuses_narrow_mos(tmp_path, capsys):
    assert main(["draw", "mos", "--w", "0.145", "-o", str(tmp_path)]) != 0

    error = capsys.readouterr().err
    assert "w=0.145" in error
    assert "Act.a" in error
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize(
    "arguments, words",
    [
        (["--width", "1.0"], "no parameter width"),
        (["--ring", "maybe"], "ring=maybe is not on or off"),
        (["--fingers", "2.5"], "fingers=2.5 is not a whole number"),
        (["--w", "wide"], "w=wide is not a number"),
        (["--w"], "parameters come in pairs"),
    ],
)
def test_draw_refuses_bad_parameters(arguments, words, tmp_path, capsys):
    assert main(["draw", "mos", *arguments, "-o", str(tmp_path)]) != 0
    assert words in capsys.readouterr().err


@pytest.mark.parametrize(
    "arguments",
    [
        ["mos", "--type", "pmos", "--w", "2.0", "--l", "0.5", "--fingers", "3", "--ring-width", "1.0"],
        ["mos", "--w", "1.0", "--dummies", "2", "--ring", "off"],
        ["switch", "--type", "tgate", "--w", "1.0", "--dummy", "on"],
        ["ring", "--type", "ntap", "--width", "5.0", "--height", "3.0"],
    ],
    ids=["mos", "mos-no-ring", "tgate", "ring"],
)
def test_draw_writes_every_view(arguments, tmp_path, capsys):
    assert main(["draw", *arguments, "-o", str(tmp_path)]) == 0
    name = capsys.readouterr().out.strip()

    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    assert layout.top_cell().name == name
    assert f".subckt {name} " in (tmp_path / "spice" / f"{name}.spice").read_text()
    assert f"MACRO {name}\n" in (tmp_path / "lef" / f"{name}.lef").read_text()
