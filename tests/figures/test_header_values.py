# ---------------------------------------------------------------------------
# test_header_values.py: supplies and temperature read from a bench header
# ---------------------------------------------------------------------------

import pytest

from .conftest import header_values, number

LIB = ".lib /opt/pdk/models/cornerMOShv.lib mos_tt\n"


def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    LIB + ".param vdd=1.2\n.param vddio=3.3\n.temp 25\n",
    LIB + ".param vddio=3.3 vdd=1.2\n.temp 25\n",
    LIB + ".PARAM vdd = 1.2 vddio = 3.3\n.TEMP 25\n",
])
def test_header_values_any_layout(tmp_path, text):
    values = header_values(header(tmp_path, text))
    assert (values["vdd"], values["vddio"], values["temp"]) == (1.2, 3.3, 25.0)


@pytest.mark.parametrize(("text", "message"), [
    (".param vdd=1.2\n.temp 25\n",                     "sets no vddio"),
    (".param vdd=1.2 vddio=3.3\n",                     "sets no temp"),
    (".param vdd=1.2 vddio=3.3v\n.temp 25\n",          "is no number"),
    (".param vdd=1.2 vddio=3.3\n.temp\n",              "is no number"),
    (".param vdd=1.2 vddio=3.3\n.param vdd=1.08\n.temp 25\n", "vdd is given twice"),
    (".param\n.param vdd=1.2 vddio=3.3\n.temp 25\n",   "no name=value"),
])
def test_header_values_refuse(tmp_path, text, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        header_values(header(tmp_path, text))


def test_header_values_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        header_values(tmp_path / "absent.spice")


@pytest.mark.parametrize(("text", "value"), [("1.12u", 1.12e-6), ("0.8", 0.8), ("5F", 5e-15)])
def test_number(text, value):
    assert number(text) == pytest.approx(value)
