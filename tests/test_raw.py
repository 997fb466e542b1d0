import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from kabir.raw import RawError, read_raw, write_raw


def _vectors(n=50):
    t = np.linspace(0, 1e-8, n)
    return {"time": t, "v(bb0p)": 0.3 + 0.1 * np.sin(t * 1e9), "bb0n": 0.3 - 0.1 * np.sin(t * 1e9),
            "i(vdd)": np.full(n, -1.2e-3)}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    vec = _vectors()
    path = tmp_path / "case.raw"
    write_raw(path, vec, binary=binary)
    got = read_raw(path)
    # ASCII keeps ngspice's 16 significant digits; binary is exact
    rtol = 0 if binary else 1e-15
    for name, v in vec.items():
        np.testing.assert_allclose(got[name], v, rtol=rtol, atol=0)
    # v(name) also under name; a bare name stays as given
    np.testing.assert_array_equal(got["bb0p"], got["v(bb0p)"])
    assert "v(bb0n)" not in got
    assert got["time"].dtype == float


def test_names_lower_case(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    path = tmp_path / "upper.raw"
    write_raw(path, {"TIME": t, "V(BB1P)": t * 2})
    got = read_raw(path)
    np.testing.assert_array_equal(got["bb1p"], t * 2)
    np.testing.assert_array_equal(got["time"], t)


@pytest.mark.parametrize("binary", [True, False])
def test_complex(tmp_path, binary):
    f = np.array([1e6, 2e6, 3e6])
    vec = {"frequency": f, "v(out)": np.array([1 + 2j, -0.5j, 3.0])}
    path = tmp_path / "ac.raw"
    write_raw(path, vec, binary=binary)
    got = read_raw(path)
    np.testing.assert_array_equal(got["frequency"], f)
    np.testing.assert_array_equal(got["out"], vec["v(out)"])


def test_ngspice_ascii_case():
    got = read_raw(os.path.join(CASES, "ngspice_ascii.txt"))
    np.testing.assert_allclose(got["time"], [0, 1e-12, 4.000000000000001e-12])
    np.testing.assert_allclose(got["bb0p"], [0, 0.025, 0.05])
    np.testing.assert_allclose(got["i(vdd)"], [-1.2e-3, -1.2e-3, -1.25e-3])


def test_current_vector_alias(tmp_path):
    """A `let` vector of current type is written as i(name) and read under name too."""
    t = np.linspace(0, 1e-9, 4)
    path = tmp_path / "cur.raw"
    write_raw(path, {"time": t, "i(idd)": t * 3, "v(vdd)": t + 1.2})
    got = read_raw(path)
    np.testing.assert_array_equal(got["idd"], t * 3)
    np.testing.assert_array_equal(got["vdd"], t + 1.2)


def test_ngspice_files(tmp_path):
    """Files written by ngspice itself, binary and ASCII, read alike and hold an RC step."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this check cannot run"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* rc step\nV1 in 0 PWL(0 0 1n 0 1.001n 1)\nR1 in bb0p 1k\nC1 bb0p 0 1p\n"
        ".control\nset num_threads=1\ntran 10p 6n\nwrite b.raw v(bb0p) v(in)\n"
        "let icap = -i(v1)\nset filetype=ascii\nwrite a.raw v(bb0p) v(in) icap\n.endc\n.end\n"
    )
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    b = read_raw(tmp_path / "b.raw")
    a = read_raw(tmp_path / "a.raw")
    np.testing.assert_allclose(a["time"], b["time"], rtol=1e-12)
    np.testing.assert_allclose(a["bb0p"], b["bb0p"], rtol=1e-9, atol=1e-15)
    # tau = 1 ns: 1 - exp(-5) at 5 ns after the step
    assert b["bb0p"][-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)
    # ngspice names a current-typed let vector i(icap); it is read as icap too
    assert a["icap"][-1] == pytest.approx(np.exp(-5) * 1e-3, rel=3e-2)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    p = tmp_path / "empty.raw"
    p.write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw: empty"):
        read_raw(p)


def test_garbled_number():
    with pytest.raises(RawError, match="garbled_header.txt.*No. Variables 'three' is not a number"):
        read_raw(os.path.join(CASES, "garbled_header.txt"))


def test_no_data_section():
    with pytest.raises(RawError, match="no_values_line.txt: garbled header"):
        read_raw(os.path.join(CASES, "no_values_line.txt"))


@pytest.mark.parametrize("drop", ["No. Variables", "No. Points", "Flags"])
def test_missing_header_line(tmp_path, drop):
    p = tmp_path / "h.raw"
    write_raw(p, _vectors(4), binary=False)
    text = "".join(line for line in p.read_text().splitlines(True) if not line.startswith(drop))
    p.write_text(text)
    with pytest.raises(RawError, match="garbled header"):
        read_raw(p)


def test_truncated_binary(tmp_path):
    p = tmp_path / "t.raw"
    write_raw(p, _vectors(20))
    p.write_bytes(p.read_bytes()[:-8])
    with pytest.raises(RawError, match="t.raw: truncated data"):
        read_raw(p)


def test_truncated_ascii(tmp_path):
    p = tmp_path / "ta.raw"
    write_raw(p, _vectors(20), binary=False)
    lines = p.read_text().splitlines(True)
    p.write_text("".join(lines[:-3]))
    with pytest.raises(RawError, match="ta.raw: truncated data"):
        read_raw(p)


def test_garbled_ascii_value(tmp_path):
    p = tmp_path / "g.raw"
    write_raw(p, _vectors(5), binary=False)
    p.write_text(p.read_text().replace("1.000000000000000e-08", "1.0x0e-08"))
    with pytest.raises(RawError, match="garbled data"):
        read_raw(p)


@pytest.mark.parametrize("binary", [True, False])
def test_nan(tmp_path, binary):
    vec = _vectors(10)
    vec["bb0n"][4] = np.nan
    p = tmp_path / "nan.raw"
    write_raw(p, vec, binary=binary)
    with pytest.raises(RawError, match="non-finite data.*'bb0n' at point 4"):
        read_raw(p)


def test_time_not_monotonic(tmp_path):
    vec = _vectors(10)
    vec["time"][6] = vec["time"][4]
    p = tmp_path / "time.raw"
    write_raw(p, vec)
    with pytest.raises(RawError, match="non-monotonic time at point 6"):
        read_raw(p)


def test_two_plots_last_by_default(tmp_path):
    a, b = tmp_path / "a.raw", tmp_path / "b.raw"
    write_raw(a, {"time": np.array([0.0, 1.0]), "x": np.array([1.0, 2.0])})
    write_raw(b, {"time": np.array([0.0, 1.0, 2.0]), "x": np.array([5.0, 6.0, 7.0])})
    both = tmp_path / "both.raw"
    both.write_bytes(a.read_bytes() + b.read_bytes())
    np.testing.assert_array_equal(read_raw(both)["x"], [5.0, 6.0, 7.0])
    np.testing.assert_array_equal(read_raw(both, plot=0)["x"], [1.0, 2.0])
