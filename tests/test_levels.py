"""tools/levels.py: the IM3 slope and the run folders it reads."""

import os
import sys

import numpy as np
import pytest

from conftest import iip3_case

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import levels  # noqa: E402


def _scaled(fund_db, im3_db, a1, im_lo, im_hi):
    """iip3_case's vectors with the fundamentals scaled by fund_db and the IM3 tones by im3_db."""
    v, _ = iip3_case(a1=tuple(a * 10 ** (fund_db / 20) for a in a1),
                     im_lo=tuple(x * 10 ** (im3_db / 20) for x in im_lo),
                     im_hi=tuple(x * 10 ** (im3_db / 20) for x in im_hi))
    return v


A1 = (0.2, 0.21, 0.19, 0.2, 0.205)
IM_LO = (2e-3, 1e-3, 1.5e-3, 1e-3, 1e-3)
IM_HI = (1e-3, 1.5e-3, 1e-3, 1.2e-3, 4e-3)


def test_im3_slope_third_order():
    """4 dB more per tone: the fundamental 4 dB (slope 1), IM3 12 dB (slope 3); IIP3 the same
    at both levels. A slope of 2 in IM3 (a factor of 2 off) would read 2."""
    lo = _scaled(0, 0, A1, IM_LO, IM_HI)
    hi = _scaled(4, 12, A1, IM_LO, IM_HI)
    s = levels.im3_slopes(lo, hi, -34.0, -30.0)
    assert np.allclose(s["fund_slope"], 1.0, atol=1e-3)
    assert np.allclose(s["im3_slope"], 3.0, atol=1e-3)
    assert np.allclose(s["iip3_lo"], s["iip3_hi"], atol=1e-3)
    want = [-34.0 + (20 * np.log10(A1[k]) - 20 * np.log10(max(IM_LO[k], IM_HI[k]))) / 2 for k in range(5)]
    assert np.allclose(s["iip3_lo"], want, atol=0.01)


def test_im3_slope_compressed():
    """A clipping stage: the fundamental grows 3 dB and IM3 5 dB for 4 dB of input."""
    lo = _scaled(0, 0, A1, IM_LO, IM_HI)
    hi = _scaled(3, 5, A1, IM_LO, IM_HI)
    s = levels.im3_slopes(lo, hi, -34.0, -30.0)
    assert np.allclose(s["fund_slope"], 0.75, atol=1e-3)
    assert np.allclose(s["im3_slope"], 1.25, atol=1e-3)


def test_im3_slope_levels_swapped():
    lo = _scaled(0, 0, A1, IM_LO, IM_HI)
    with pytest.raises(levels.LevelsError, match="low then high"):
        levels.im3_slopes(lo, lo, -30.0, -34.0)


def test_runs_parse(tmp_path):
    for name in ("tt_emf_0.002", "tt_emf_0.0356", "ss_hot_emf_0.0356"):
        (tmp_path / name).mkdir()
    got = levels.runs(str(tmp_path), "tt")
    assert sorted(got) == [0.002, 0.0356]
    assert got[0.0356].endswith("tt_emf_0.0356")


def test_runs_missing(tmp_path):
    with pytest.raises(levels.LevelsError, match="no ff_cold_emf_"):
        levels.runs(str(tmp_path), "ff_cold")


def test_runs_garbled_name(tmp_path):
    (tmp_path / "tt_emf_0.02x").mkdir()
    with pytest.raises(levels.LevelsError, match="not a CORNER_emf_VALUE"):
        levels.runs(str(tmp_path), "tt")


def test_record_missing_dir(tmp_path, capsys):
    assert levels.main(["--dir", str(tmp_path / "none")]) == 1
    assert "levels: error" in capsys.readouterr().err
