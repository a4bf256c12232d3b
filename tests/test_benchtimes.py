"""The bench-time table (rastergray.benchtimes) on run folders written here with known file times."""
import os

import pytest

from rastergray import benchtimes


def folder(root, rel, seconds, log="command.log", text=""):
    d = root / rel
    d.mkdir(parents=True)
    (d / log).write_text(text)
    (d / "a.sp").write_text("")
    os.utime(d / "a.sp", (1000.0, 1000.0))
    os.utime(d / log, (1000.0 + seconds, 1000.0 + seconds))


def test_times_and_sweeps(tmp_path):
    folder(tmp_path, "spec/ramp/ss_cold", 300, text="trim_word = 17\nstatic sweeps: 4669 DC points, "
           "4 windows, 232 stairs, 102.5 s in windows\ncodes_in_order = 64\n")
    folder(tmp_path, "spec/ramp/tt", 120, text="static sweeps: 4669 DC points, 0 windows, 0 stairs, "
           "0.0 s in windows\n")
    folder(tmp_path, "spec/loops/tt", 9, log="run.log", text="phase_margin_deg = 69\n")
    folder(tmp_path, "faults/slip/codes_tt/tt", 60)
    (tmp_path / "faults/slip/run.log").write_text("the fault's own log, around its rerun\n")
    rows = {(b, n): (round(s), sw) for b, n, s, sw in benchtimes.runs(str(tmp_path))}
    assert len(rows) == 4 and ("fault slip", "-") not in rows
    assert rows[("ramp", "ss_cold")] == (300, (4669, 4, 232, 102.5))
    assert rows[("ramp", "tt")] == (120, (4669, 0, 0, 0.0))
    assert rows[("loops", "tt")] == (9, None)
    assert rows[("fault slip", "codes_tt/tt")] == (60, None)
    text = benchtimes.table(benchtimes.runs(str(tmp_path)), 8)
    assert "| ramp | ss_cold | 300 | 4669 | 4 | 232 | 102.5 |" in text
    assert "| loops | tt | 9 | - | - | - | - |" in text
    assert "4 runs, 8.2 thread-minutes; the longest run 300 s." in text
    # 489 s of thread time: 1.0 to 6.0 minutes on 8 cores, 4.1 to 9.1 on 2
    assert "On 8 cores the runs take 1.0 to 6.0 minutes" in text
    assert "On 2 cores the runs take 4.1 to 9.1 minutes" in text


def test_no_run_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        benchtimes.table(benchtimes.runs(str(tmp_path)), 8)
