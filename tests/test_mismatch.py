import numpy as np
import pytest

from kabir import mismatch


def _paths(amp, deg):
    return np.asarray(amp) * np.exp(1j * np.radians(np.asarray(deg) + 72.0 * np.arange(5)))


def test_sample_figures_known():
    """HRR3 worst on path 3 (40 dB), HRR7 worst on path 1 (35 dB), gain worst on path 2."""
    c1 = _paths([5.0, 5.0, 4.0, 5.0, 5.0], [0, 0, 0, 1.5, 0])
    c3 = _paths([0.01, 0.01, 0.01, 0.05, 0.01], [0] * 5)
    c7 = _paths([0.01, 5.0 / 10 ** (35 / 20), 0.01, 0.01, 0.01], [0] * 5)
    f = dict(mismatch.sample_figures(c1, c3, c7))
    assert f["hrr3_db"] == pytest.approx(40.0, abs=1e-9) and f["worst_path_hrr3"] == 3
    assert f["hrr7_db"] == pytest.approx(35.0, abs=1e-9) and f["worst_path_hrr7"] == 1
    assert f["cg_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-9) and f["worst_path_cg"] == 2
    assert f["phase_err_deg"] == pytest.approx(1.5, abs=1e-9) and f["worst_path_phase"] == 3


def test_sample_figures_reversed_order():
    """The same values on the paths in reverse order: the worst path follows."""
    c1 = _paths([5.0, 5.0, 4.0, 5.0, 5.0][::-1], [0, 1.5, 0, 0, 0])
    c3 = _paths([0.01, 0.05, 0.01, 0.01, 0.01], [0] * 5)
    c7 = _paths([0.01, 0.01, 0.01, 5.0 / 10 ** (35 / 20), 0.01], [0] * 5)
    f = dict(mismatch.sample_figures(c1, c3, c7))
    assert f["worst_path_hrr3"] == 1 and f["worst_path_hrr7"] == 3 and f["worst_path_cg"] == 2
    assert f["hrr3_db"] == pytest.approx(40.0, abs=1e-9)


def test_outside_signoff_fails(monkeypatch, capsys):
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(v, raising=False)
    assert mismatch.main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_HEADER is not set" in err


def test_missing_header_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main([]) == 1
    assert "no such file" in capsys.readouterr().err
