import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import results_table as rt  # noqa: E402

GOOD = """row,where,value,unit,netlist
hrr3,tt,59.4,dB,extracted
hrr3,ss_cold,36.3,dB,extracted
eo_width,tt fclk=850000000.0,2.08,ps,schematic
eo_width,tt fclk=1750000000.0,1.76,ps,schematic
hrr3_mismatch,tt sample 1,40.39,dB,schematic
"""


def _write(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    return str(p)


def test_table_known(tmp_path):
    rows = rt.read_values(_write(tmp_path, GOOD))
    lines = rt.table(rows, ["hrr3", "eo_width"]).splitlines()
    assert lines[2] == "| hrr3 | dB | 59.4 | 36.3 | - | - | - | extracted |"
    assert lines[3] == "| eo_width | ps | 2.08 / 1.76 | - | - | - | - | schematic |"


def test_unknown_row_fails(tmp_path):
    with pytest.raises(ValueError, match="not in the file: hrr9"):
        rt.table(rt.read_values(_write(tmp_path, GOOD)), ["hrr9"])


@pytest.mark.parametrize("text, match", [
    ("row,where,value\nhrr3,tt,1\n", "header"),
    (GOOD + "hrr7,tt,fifty,dB,extracted\n", "could not convert"),
    (GOOD + "hrr7,tt_hot,50,dB,extracted\n", "unknown corner"),
    (GOOD + "hrr7,tt,50,dB\n", "fields"),
])
def test_garbled_fails(tmp_path, text, match):
    with pytest.raises(ValueError, match=match):
        rt.read_values(_write(tmp_path, text))


def test_missing_file_fails(tmp_path, capsys):
    assert rt.main([str(tmp_path / "none.csv")]) == 1
    assert "No such file" in capsys.readouterr().err
