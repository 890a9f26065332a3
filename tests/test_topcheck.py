from pathlib import Path

import numpy as np
import pytest

from ampwell import topcheck

CONFIG = """include = "signoff/limits.toml"

[[bench]]
name = "dc_pos"
deck = "bench/dc_pos.sp"
post = "python3 -m ampwell.post ones --full-scale 0.5"
"""

LIMITS = """[[corner]]
name   = "tt"
params = { vddd = 1.2 }

[[corner]]
name   = "ff_hot"
params = { vddd = 1.32 }

[[spec]]
name   = "ones_pos"
figure = "dc_pos.ones_error"
max    = 0.02

[[spec]]
name   = "resolve"
figure = "quantiser.resolve_ns"
max    = 150
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "project.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / "runs" / "spec" / "dc_pos" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("restarts = 2\n")
    values = {"tt": 0.004, "ff_hot": 0.05}
    monkeypatch.setattr(topcheck, "figures", lambda post, folder, level: {"ones_error": values[folder.name]})
    return tmp_path


def run(project, pending):
    (project / "pending").write_text(pending)
    return topcheck.main(["--config", str(project / "signoff" / "project.toml"),
                          "--runs", str(project / "runs"), "--pending", str(project / "pending")])


def test_rows_of_other_benches_are_left_to_signoff(project):
    rows, posts, levels = topcheck.rows_and_posts(project / "signoff" / "project.toml")
    assert [row[0] for row in rows] == ["ones_pos"]
    assert levels == {"tt": 1.2, "ff_hot": 1.32}


def test_a_miss_fails_unless_listed(project, capsys):
    assert run(project, "") == 1
    assert "MISSED" in capsys.readouterr().out
    assert run(project, "topcheck.ones_pos.ff_hot   0.05 at ff_hot, cause open\n") == 0
    assert "listed miss" in capsys.readouterr().out


def test_a_listed_case_that_is_met_fails(project):
    assert run(project, "topcheck.ones_pos.ff_hot   x\ntopcheck.ones_pos.tt   x\n") == 1


def test_a_listed_case_that_does_not_exist_fails(project):
    assert run(project, "topcheck.ones_pos.ff_hot   x\ntopcheck.ones_pos.ss_cold   x\n") == 1


def test_a_missing_run_fails(project):
    (project / "runs" / "spec" / "dc_pos" / "tt" / "run.log").unlink()
    assert run(project, "topcheck.ones_pos.ff_hot   x\n") == 1


# -----------------------------------------------------------------------------
# Test-mode rows
# -----------------------------------------------------------------------------

TESTMODE_CONFIG = CONFIG + """
[[bench]]
name = "testmode"
deck = "bench/testmode.sp"
post = "python3 -m ampwell.post testmode"

[[spec]]
name    = "test_done_edge"
figure  = "testmode.tdone_edge_error"
max     = 0
corners = ["tt"]

[[spec]]
name    = "test_isolation"
figure  = "testmode.abs_code_lsb"
max     = 8
corners = ["tt"]
"""

TESTMODE_LIMITS = LIMITS + """
[[spec]]
name    = "test_mode"
figure  = "testmode.code_error_lsb"
max     = 0
corners = ["tt"]
"""

PERIOD = 390.625e-9
SPLIT = 200e-6


def shifted_levels(clocks, code=-6, done=1058, ones=509):
    """DOUT, SDO and TDONE in each clock, which starts with its rising edge.

    The DOUT of the 1024 clocks up to TDONE's first holds `ones` ones, and
    `code` is shifted out from clock `done` on.
    """
    dout = np.zeros(clocks, dtype=int)
    dout[done - 1023:done - 1023 + ones] = 1
    sdo, tdone = np.zeros(clocks, dtype=int), np.zeros(clocks, dtype=int)
    for k in range(12):
        tdone[done + k] = 1
        sdo[done + k] = (code & 0xFFF) >> (11 - k) & 1
    return {"dout": dout, "sdo": sdo, "tdone": tdone}


def write_segmented_run(folder, levels, clocks):
    """Two segments, joined at 200 us, holding each clock's levels over most of the clock."""
    folder.mkdir(parents=True)
    times = np.sort(np.concatenate([(np.arange(clocks) + offset) * PERIOD for offset in (0.1, 0.9)]))
    rows = {name: np.repeat(values[:clocks], 2) * 1.2 for name, values in levels.items()}
    for index, (start, end) in enumerate([(0, SPLIT), (SPLIT, np.inf)]):
        keep = (times >= start) & (times < end)
        lines = ["time v(dout) v(sdo) v(tdone)"]
        lines += [f"{time - start:.9e} {rows['dout'][k]:.3f} {rows['sdo'][k]:.3f} {rows['tdone'][k]:.3f}"
                  for k, time in zip(np.flatnonzero(keep), times[keep])]
        (folder / f"seg{index}").write_text("\n".join(lines) + "\n")
    (folder / "segments.txt").write_text(f"0 0.0\n1 {SPLIT!r}\n")
    (folder / "run.log").write_text("restarts = 1\n")


@pytest.fixture
def testmode_project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "project.toml").write_text(TESTMODE_CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(TESTMODE_LIMITS)
    (tmp_path / "pending").write_text("")
    monkeypatch.setenv("PYTHONPATH", str(Path(__file__).resolve().parents[1]))
    return tmp_path


def run_testmode(project, levels, clocks=1072):
    write_segmented_run(project / "runs" / "spec" / "testmode" / "tt", levels, clocks)
    return topcheck.main(["--config", str(project / "signoff" / "project.toml"), "--runs", str(project / "runs"),
                          "--pending", str(project / "pending"), "--bench", "testmode"])


def verdicts(output):
    return {line.split()[0]: line for line in output.splitlines() if line.startswith("test_")}


def test_testmode_rows_are_held_from_the_joined_segments(testmode_project, capsys):
    assert run_testmode(testmode_project, shifted_levels(1072)) == 0
    rows = verdicts(capsys.readouterr().out)
    assert sorted(rows) == ["test_done_edge", "test_isolation", "test_mode"]
    assert all(line.endswith("met") for line in rows.values())
    assert rows["test_isolation"].split()[2] == "6" and rows["test_mode"].split()[2] == "0"


@pytest.mark.parametrize("levels, missed", [
    (shifted_levels(1072, code=-8, ones=508), []),
    (shifted_levels(1072, code=10, ones=517), ["test_isolation"]),
    (shifted_levels(1072, code=-6, ones=510), ["test_mode"]),
    (shifted_levels(1072, code=-6, ones=509, done=1059), ["test_done_edge"]),
])
def test_each_testmode_row_is_judged_on_its_own_figure(testmode_project, capsys, levels, missed):
    assert run_testmode(testmode_project, levels) == (1 if missed else 0)
    rows = verdicts(capsys.readouterr().out)
    assert sorted(name for name, line in rows.items() if "MISSED" in line) == missed


@pytest.mark.parametrize("clocks, passed", [(1070, True), (1069, False), (1062, False), (1050, False)])
def test_a_testmode_run_that_stopped_before_the_last_bit_fails(testmode_project, capsys, clocks, passed):
    # the last shifted bit is sampled in clock 1069, after rising edge 1069
    assert run_testmode(testmode_project, shifted_levels(1072), clocks=clocks) == (0 if passed else 1)
    rows = verdicts(capsys.readouterr().out)
    assert len(rows) == 3 and all(("FAIL" in line) != passed for line in rows.values())


def test_only_the_named_benches_are_held(testmode_project, capsys):
    (testmode_project / "pending").write_text("topcheck.ones_pos.ff_hot   x\n")
    assert run_testmode(testmode_project, shifted_levels(1072)) == 0
    assert "ones_pos" not in capsys.readouterr().out
