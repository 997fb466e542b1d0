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


# ---- the per-sample transient (two tones) -------------------------------------------

import os  # noqa: E402

from conftest import IF, LO, mixer_case  # noqa: E402
from kabir import post  # noqa: E402
from kabir.blocks import BlockError  # noqa: E402


def _two_tone(**kw):
    """mixer_case with the tones of the per-sample transient: LO+IF, then 3LO+IF from
    180 ns, the 7LO+IF step past the end (350 ns)."""
    args = dict(t3=180e-9, t7=1.0, t_end=350e-9)
    args.update(kw)
    return mixer_case(**args)


def test_tran_figures_known():
    vec, exp = _two_tone()
    f = dict(mismatch.tran_figures(vec, LO, IF, 0.02))
    assert f["tran_hrr3_db"] == pytest.approx(exp["hrr3_db"], abs=0.01)  # 37 dB on path 4
    assert f["tran_worst_path_hrr3"] == exp["worst_path_hrr3"] == 4
    assert f["tran_cg_db"] == pytest.approx(exp["cg_db"], abs=0.01)
    assert f["tran_phase_err_deg"] == pytest.approx(exp["phase_err_deg"], abs=0.01)
    assert "tran_hrr7_db" not in f


def test_tran_figures_factor_two():
    """The 3LO+IF tone twice as large on every path: HRR3 6.02 dB lower."""
    vec, exp = _two_tone(hrr3=tuple(h - 20 * np.log10(2) for h in (40.0, 41.0, 42.0, 43.0, 37.0)))
    f = dict(mismatch.tran_figures(vec, LO, IF, 0.02))
    assert f["tran_hrr3_db"] == pytest.approx(37.0 - 6.0206, abs=0.01)


def test_tran_figures_worst_in_both_orders():
    for hrr3, k in (((37.0, 41.0, 42.0, 43.0, 44.0), 0), ((44.0, 43.0, 42.0, 41.0, 37.0), 4)):
        vec, _ = _two_tone(hrr3=hrr3)
        f = dict(mismatch.tran_figures(vec, LO, IF, 0.02))
        assert f["tran_hrr3_db"] == pytest.approx(37.0, abs=0.01) and f["tran_worst_path_hrr3"] == k


def test_tran_figures_swapped_pins():
    """One path's p and n pins swapped: HRR3 as before, the phase error shows 180 deg."""
    vec, exp = _two_tone()
    vec["bb2p"], vec["bb2n"] = vec["bb2n"], vec["bb2p"]
    f = dict(mismatch.tran_figures(vec, LO, IF, 0.02))
    assert f["tran_hrr3_db"] == pytest.approx(exp["hrr3_db"], abs=0.01)
    assert f["tran_phase_err_deg"] == pytest.approx(180.0, abs=0.01) and f["tran_worst_path_phase"] == 2


def test_tran_figures_window_past_end_fails():
    vec, _ = _two_tone(t_end=330e-9)
    with pytest.raises(post.PostError, match="leaves the data"):
        mismatch.tran_figures(vec, LO, IF, 0.02)


def test_tran_figures_missing_third_harmonic_fails():
    vec, _ = _two_tone(t3=1.0)
    with pytest.raises(post.PostError, match="never reaches 3"):
        mismatch.tran_figures(vec, LO, IF, 0.02)


def test_tran_figures_missing_vector_fails():
    vec, _ = _two_tone()
    del vec["tone"]
    with pytest.raises(post.PostError, match="missing vector 'tone'"):
        mismatch.tran_figures(vec, LO, IF, 0.02)


def test_tran_figures_phases_not_running_fails():
    vec, _ = _two_tone()
    vec["v(ph0)"] = np.zeros_like(vec["time"])
    with pytest.raises(post.PostError, match="do not run"):
        mismatch.tran_figures(vec, LO, IF, 0.02)


def test_tran_figures_wrong_lo_fails():
    vec, _ = _two_tone()
    with pytest.raises(post.PostError, match="does not match"):
        mismatch.tran_figures(vec, 2 * LO, IF, 0.02)


def test_tran_params_fit_the_windows():
    """The deck's two windows (phases start ~9 ns) fit between the tone steps and the end."""
    p = mismatch.TRAN_PARAMS
    t_ph = 9e-9
    assert t_ph + 100e-9 + 1 / IF < p["t3"]
    assert p["t3"] + 100e-9 + 1 / IF < p["tstop"] < p["t7"]


# ---- the sample's header, the seeds, the record --------------------------------------


def test_sample_header_tt(tmp_path):
    path = mismatch.sample_header("tt", 11, str(tmp_path / "h.spice"))
    text = open(path).read().splitlines()
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    assert text[0] == "* tt sample 11"
    assert f".lib {kit}/cornerMOSlv.lib mos_tt_mismatch" in text
    assert f".lib {kit}/cornerRES.lib res_typ_mismatch" in text
    assert ".option seed=11" in text and ".temp 27" in text and ".param vdd=1.2" in text


def test_sample_header_ss_cold(tmp_path):
    text = open(mismatch.sample_header("ss_cold", 3, str(tmp_path / "h.spice"))).read()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert ".option seed=3\n" in text and ".temp -40" in text and ".param vdd=1.08" in text


@pytest.mark.parametrize("corner, seed, msg", [("tt_typ", 1, "not one of"), ("tt", 0, "positive integer"),
                                                ("tt", 1.5, "positive integer")])
def test_sample_header_bad(tmp_path, corner, seed, msg):
    with pytest.raises(BlockError, match=msg):
        mismatch.sample_header(corner, seed, str(tmp_path / "h.spice"))


def test_parse_seeds():
    assert mismatch.parse_seeds("11") == [11]
    assert mismatch.parse_seeds("11,3") == [11, 3]
    for bad in ("", "x", "0", "3,3", "1;2", "-2"):
        with pytest.raises(BlockError):
            mismatch.parse_seeds(bad)


def test_device_quantity_rejects_a_garbled_name(tmp_path):
    for bad in ("delvto", "@n.xana.xm1", "v(bb0p)", "@n.x[delvto]; quit"):
        with pytest.raises(BlockError, match="@device"):
            mismatch.device_quantity(None, "blk_edges", bad)


def test_tran_main_without_cells_fails(tmp_path, capsys):
    assert mismatch.main(["--tran", "--seeds", "11", "--cells", str(tmp_path / "none.spice")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert mismatch.main(["--tran", "--seeds", "x", "--cells", str(tmp_path / "none.spice")]) == 1
    assert "positive integers" in capsys.readouterr().err


def test_record_text():
    r = {"hrr3_db": 35.2, "hrr7_db": 44.0, "model_hrr3_db": 35.5, "tran_hrr3_db": 34.7, "tran_minus_cf_hrr3_db": -0.5,
         "tran_minus_model_hrr3_db": -0.8, "worst_path_hrr3": 3, "model_worst_path_hrr3": 2, "tran_worst_path_hrr3": 4,
         "tran_cg_db": 14.1, "cpu_s": {"blk_taps": 60.0, "blk_tran": 780.0}}
    text = mismatch.record_text("tt", "/x/cells.spice", "/x/run", {11: r}, {4: "block run blk_edges failed"})
    assert "| 11 | 35.20 | 44.00 | 35.50 | 34.70 | -0.50 | -0.80 | 3, 2, 4 | 14.10 | 1.0, 13.0 |" in text
    assert "| 4 | failed: block run blk_edges failed" in text


def test_reuse_needs_this_samples_header(tmp_path):
    """--reuse reads nothing from a folder whose header is another sample's."""
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    with pytest.raises(BlockError, match="no finished runs of tt sample 11"):
        mismatch.tran_sample("tt", 11, str(cells), str(tmp_path / "tt_seed11"), LO, IF, reuse=True)
    mismatch.sample_header("tt", 12, str(tmp_path / "tt_seed11" / "header.spice"))
    with pytest.raises(BlockError, match="no finished runs of tt sample 11"):
        mismatch.tran_sample("tt", 11, str(cells), str(tmp_path / "tt_seed11"), LO, IF, reuse=True)
