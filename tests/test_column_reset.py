"""Column logic reset test: both views on a few cases, and a missing reset that must be counted."""

from leopix import column_reset

MISSING_RESET = "      time_over_threshold <= '0;\n"


def figures(text):
    return {name: value for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def test_both_views_print_their_figures(tmp_path, capsys):
    assert column_reset.main(["--cases", "5", "--work", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["unknown_outputs"] == "0"
    assert int(found["checks"]) == int(found["rtl_checks"]) + int(found["gates_checks"]) > 0


def test_missing_reset_is_counted(tmp_path, capsys):
    rtl = column_reset.ROOT / "rtl"
    source = (rtl / "pixel_tdc.sv").read_text()
    assert MISSING_RESET in source
    pixel = tmp_path / "pixel.sv"
    pixel.write_text((rtl / "trim_sar.sv").read_text() + source.replace(MISSING_RESET, ""))

    assert column_reset.main(["--views", "rtl", "--pixel", str(pixel), "--cases", "10", "--work", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert int(figures(output)["unknown_outputs"]) > 0
    assert "DATA[0] is x" in output


def test_missing_rtl_fails(tmp_path, capsys):
    assert column_reset.main(["--views", "rtl", "--pixel", str(tmp_path / "missing.sv"), "--work", str(tmp_path)]) == 1
    assert "missing.sv is missing" in capsys.readouterr().err
