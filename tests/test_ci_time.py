import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import ci_time  # noqa: E402


def _run(out, bench, corner, start, end, log="run.log"):
    d = out / "spec" / bench / corner
    d.mkdir(parents=True)
    for name, t in (("run.sp", start), (log, end)):
        (d / name).write_text("x")
        os.utime(d / name, (t, t))


def test_spans_and_table(tmp_path):
    """mixer: 10 and 30 minutes; taps: 1 minute; span from the first start to the last end."""
    _run(tmp_path, "mixer", "tt", 1000.0, 1600.0)
    _run(tmp_path, "mixer", "ss_cold", 1100.0, 2900.0)
    _run(tmp_path, "taps", "tt", 3000.0, 3060.0)
    _run(tmp_path, "mismatch", "tt_sample_1", 1000.0, 1180.0, log="command.log")
    spans = ci_time.run_spans(str(tmp_path))
    assert sorted(spans) == ["mismatch", "mixer", "taps"]
    text = ci_time.table(str(tmp_path))
    lines = text.splitlines()
    assert lines[2] == "| mixer | 2 | 10.0, 30.0 | 40.0 | |"  # the costlier bench first
    assert lines[3] == "| mismatch | 1 | 3.0, 3.0 | 3.0 | |"
    assert lines[4] == "| taps | 1 | 1.0, 1.0 | 1.0 | |"
    assert lines[5] == "| all | 4 | | 44.0 | span 34.3 min |"


def test_missing_folder_fails(tmp_path, capsys):
    assert ci_time.main([str(tmp_path / "none")]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_no_runs_fails(tmp_path):
    (tmp_path / "spec" / "mixer").mkdir(parents=True)
    with pytest.raises(ValueError, match="no run folder"):
        ci_time.run_spans(str(tmp_path))
