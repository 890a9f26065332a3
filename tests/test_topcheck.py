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
