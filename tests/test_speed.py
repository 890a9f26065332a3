# =============================================================================
# test_speed.py   CPU time per clock
# =============================================================================

import pytest

from ampwell import speed


def test_per_clock_divides_by_the_clock_count():
    assert speed.per_clock(24.0, 20) == pytest.approx(1.2)
    assert speed.per_clock(24.0, 10) == pytest.approx(2.4)


@pytest.mark.parametrize("seconds, clocks", [(1.0, 0), (0.0, 20)])
def test_empty_runs_fail(seconds, clocks):
    with pytest.raises(ValueError):
        speed.per_clock(seconds, clocks)


def run_folder(tmp_path):
    folder = tmp_path / "build" / "signoff" / "sim" / "spec" / "speed" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("speed\n.end\n")
    return folder


def test_a_missing_deck_fails(tmp_path):
    assert speed.main([str(tmp_path), "--clocks", "20"]) == 1


def test_a_failing_simulator_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    assert speed.main([str(run_folder(tmp_path)), "--clocks", "20", "--ngspice", str(fake)]) == 1


RUSAGE = "echo Transient iterations = 20700\necho Accepted timepoints = 3400\necho Rejected timepoints = 1100\n"


def test_iterations_are_read_from_rusage():
    counts = speed.iterations("Total iterations = 99\nTransient iterations = 20700\nAccepted timepoints = 3400\nRejected timepoints = 1100\n")
    assert counts == {"newton": 20700, "accepted": 3400, "rejected": 1100}


def test_iterations_of_a_chain_of_segments_add_up():
    log = "Transient iterations = 100\nAccepted timepoints = 30\nRejected timepoints = 5\n" * 3
    assert speed.iterations(log) == {"newton": 300, "accepted": 90, "rejected": 15}
    with pytest.raises(RuntimeError):
        speed.iterations(log + "Transient iterations = 100\n")


def test_a_log_without_rusage_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    assert speed.main([str(run_folder(tmp_path)), "--clocks", "20", "--ngspice", str(fake)]) == 1


def test_a_busy_simulator_is_timed(tmp_path, capsys):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 200000 ]; do i=$((i+1)); done\n" + RUSAGE)
    fake.chmod(0o755)
    assert speed.main([str(run_folder(tmp_path)), "--clocks", "20", "--ngspice", str(fake)]) == 0
    output = capsys.readouterr().out
    total = float(output.split("cpu_s =")[1].split()[0])
    each = float(output.split("cpu_s_per_clock =")[1].split()[0])
    assert total > 0 and each == pytest.approx(total / 20, abs=0.01)
    assert "newton_per_clock = 1035.0" in output and "rejected_points = 1100" in output


def test_a_relative_folder_still_finds_the_start_up_file(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    (tmp_path / "build" / "signoff" / "sim" / "spice").mkdir()
    fake = tmp_path / "ngspice"
    fake.write_text('#!/bin/sh\ntest -d "$SPICE_USERINIT_DIR" || exit 1\ni=0\nwhile [ $i -lt 20000 ]; do i=$((i+1)); done\n' + RUSAGE)
    fake.chmod(0o755)
    monkeypatch.chdir(tmp_path)
    assert speed.main([str(folder.relative_to(tmp_path)), "--clocks", "20", "--ngspice", str(fake)]) == 0
