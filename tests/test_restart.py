import numpy as np
import pytest

from ampwell import post, restart, waveform

CHECKPOINT = """* Intermediate Transient Solution
* Circuit: * run at tt
* Recorded at simulation time: 9.00615e-06
.ic v(ibias) = 0.397091
.ic v(xdut.x1p) = 0.45
.ic v(n.xdut.xm1.nsg13_lv_nmos#gp) = 0.1
"""

DECK = """* deck
.param t0=0
VCLK clk 0 pulse(1.2 0 {195n - t0} 1n 1n 194n 390n)
.nodeset v(xdut.d)=0.9
.ic v(xdut.xint1.vgp)=0.1
.control
tran 10n 1u
.endc
.end
"""


def test_checkpoint_gives_time_and_nodes_without_internal_ones(tmp_path):
    (tmp_path / "c.ic").write_text(CHECKPOINT)
    time, nodes = restart.read_checkpoint(tmp_path / "c.ic")
    assert time == pytest.approx(9.00615e-06)
    assert nodes == {"ibias": 0.397091, "xdut.x1p": 0.45}


@pytest.mark.parametrize("text", [
    CHECKPOINT.replace("* Recorded at simulation time: 9.00615e-06\n", ""),
    CHECKPOINT.replace("0.45", "nan"),
    CHECKPOINT.replace(".ic v(ibias) = 0.397091", ".ic v(ibias) 0.397091"),
    "* Recorded at simulation time: 1e-6\n",
])
def test_bad_checkpoint_fails(tmp_path, text):
    (tmp_path / "c.ic").write_text(text)
    with pytest.raises(restart.RestartError):
        restart.read_checkpoint(tmp_path / "c.ic")


def test_missing_checkpoint_fails(tmp_path):
    with pytest.raises(restart.RestartError):
        restart.read_checkpoint(tmp_path / "none.ic")


def test_restart_deck_drops_control_and_nodesets_and_shifts_time():
    text = restart.restart_deck(DECK, 2.5e-5, "checkpoint1.ic")
    assert ".control" not in text and "tran 10n" not in text
    assert ".nodeset" not in text and ".ic v(xdut.xint1.vgp)" not in text
    assert ".param t0=2.5e-05" in text and ".param t0=0\n" not in text
    assert ".include checkpoint1.ic" in text
    assert text.rstrip().endswith(".end") and text.count(".end\n") == 1


def test_restart_deck_needs_the_time_parameter():
    with pytest.raises(restart.RestartError):
        restart.restart_deck(DECK.replace(".param t0=0\n", ""), 1e-6, "c.ic")


def test_next_segment_writes_deck_and_list(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "checkpoint.ic").write_text(CHECKPOINT)
    assert restart.main(["start", "--folder", str(tmp_path)]) == 0
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "9.00615e-06"]) == 0
    assert restart.read_segments(tmp_path / "segments.txt") == [(0, 0.0), (1, 9.00615e-06)]
    assert (tmp_path / "checkpoint1.ic").read_text() == ".ic v(ibias)=0.397091\n.ic v(xdut.x1p)=0.45\n"
    # a retry from the same checkpoint starts at the same time; going back fails
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "9.00615e-06"]) == 0
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "1e-6"]) == 1
    assert restart.main(["next", "--folder", str(tmp_path)]) == 1


def test_first_segment_runs_again_from_the_decks_own_start(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert restart.main(["start", "--folder", str(tmp_path)]) == 0
    assert restart.main(["first", "--folder", str(tmp_path)]) == 0
    text = (tmp_path / "start.sp").read_text()
    assert ".ic v(xdut.xint1.vgp)=0.1" in text and ".nodeset v(xdut.d)=0.9" in text
    assert ".control" not in text and ".param t0=0\n" in text
    assert text.rstrip().endswith(".end") and text.count(".end\n") == 1
    assert restart.read_segments(tmp_path / "segments.txt") == [(0, 0.0), (1, 0.0)]
    # once a later segment has started, the first one is not run again
    (tmp_path / "checkpoint.ic").write_text(CHECKPOINT)
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "4e-06"]) == 0
    assert restart.main(["first", "--folder", str(tmp_path)]) == 1


def test_a_deck_with_logic_in_icarus_is_not_continued(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.replace("* deck", "* deck\n.model rtl d_cosim simulation=\"ivlng\""))
    (tmp_path / "checkpoint.ic").write_text(CHECKPOINT)
    assert restart.main(["start", "--folder", str(tmp_path)]) == 0
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "9.00615e-06"]) == 1
    assert restart.main(["first", "--folder", str(tmp_path)]) == 1
    assert not (tmp_path / "restart.sp").exists() and not (tmp_path / "start.sp").exists()


def test_a_deck_with_logic_in_verilator_is_continued(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.replace("* deck", "* deck\n* not Icarus (ivlng)\n.model rtl d_cosim simulation=\"/x/testctl_segment.so\""))
    (tmp_path / "checkpoint.ic").write_text(CHECKPOINT)
    assert restart.main(["start", "--folder", str(tmp_path)]) == 0
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "4e-06"]) == 0
    assert "testctl_segment.so" in (tmp_path / "restart.sp").read_text()


def carried_run(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "checkpoint.ic").write_text(CHECKPOINT)
    (tmp_path / "state.txt").write_text("stale\n")
    assert restart.main(["start", "--folder", str(tmp_path), "--carry", "state.txt"]) == 0
    assert not (tmp_path / "state.txt").exists()


def test_a_carried_file_is_kept_with_each_checkpoint_and_put_back_for_a_retry(tmp_path):
    carried_run(tmp_path)
    command = ["next", "--folder", str(tmp_path), "--carry", "state.txt", "--t0"]
    (tmp_path / "state.txt").write_text("at 4 us\n")
    assert restart.main(command + ["4e-06"]) == 0
    assert (tmp_path / "checkpoint1-state.txt").read_text() == "at 4 us\n"
    # segment 1 runs on and stops; its retry starts from the state at 4 us
    (tmp_path / "state.txt").write_text("at 6 us, stopped\n")
    assert restart.main(command + ["4e-06"]) == 0
    assert (tmp_path / "state.txt").read_text() == "at 4 us\n"
    assert not (tmp_path / "checkpoint2-state.txt").exists()
    # the retry reaches 8 us, and a second stop there goes back to 8 us, not 4 us
    (tmp_path / "state.txt").write_text("at 8 us\n")
    assert restart.main(command + ["8e-06"]) == 0
    (tmp_path / "state.txt").write_text("at 9 us, stopped\n")
    assert restart.main(command + ["8e-06"]) == 0
    assert (tmp_path / "state.txt").read_text() == "at 8 us\n"
    assert (tmp_path / "checkpoint3-state.txt").read_text() == "at 8 us\n"
    assert restart.read_segments(tmp_path / "segments.txt") == [(0, 0.0), (1, 4e-06), (2, 4e-06), (3, 8e-06), (4, 8e-06)]


def test_a_carried_file_is_removed_for_the_decks_own_start(tmp_path):
    carried_run(tmp_path)
    (tmp_path / "state.txt").write_text("at 3 us, stopped\n")
    assert restart.main(["first", "--folder", str(tmp_path), "--carry", "state.txt"]) == 0
    assert not (tmp_path / "state.txt").exists()


def test_a_carried_file_that_is_missing_fails(tmp_path):
    carried_run(tmp_path)
    assert restart.main(["next", "--folder", str(tmp_path), "--carry", "state.txt", "--t0", "4e-06"]) == 1
    assert not (tmp_path / "restart.sp").exists()
    (tmp_path / "state.txt").write_text("at 4 us\n")
    assert restart.main(["next", "--folder", str(tmp_path), "--carry", "state.txt", "--t0", "4e-06"]) == 0
    (tmp_path / "checkpoint1-state.txt").unlink()
    assert restart.main(["next", "--folder", str(tmp_path), "--carry", "state.txt", "--t0", "4e-06"]) == 1


def test_a_carried_file_must_lie_in_the_run_folder(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert restart.main(["start", "--folder", str(tmp_path), "--carry", "../state.txt"]) == 1


def test_without_carried_files_a_restart_writes_what_it_did(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "checkpoint.ic").write_text(CHECKPOINT)
    (tmp_path / "state.txt").write_text("left alone\n")
    assert restart.main(["start", "--folder", str(tmp_path)]) == 0
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "4e-06"]) == 0
    assert restart.main(["next", "--folder", str(tmp_path), "--t0", "4e-06"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "checkpoint.ic", "checkpoint1.ic", "checkpoint2.ic", "restart.sp", "run.sp", "segments.txt", "state.txt"]
    assert (tmp_path / "state.txt").read_text() == "left alone\n"


@pytest.mark.parametrize("text", ["", "0 0\n2 1e-6\n", "0 0\n1 x\n", "0 0\n1 2e-6\n2 1e-6\n", "0\n"])
def test_bad_segment_list_fails(tmp_path, text):
    (tmp_path / "segments.txt").write_text(text)
    with pytest.raises(restart.RestartError):
        restart.read_segments(tmp_path / "segments.txt")


def write_segment(path, times, values):
    rows = "\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(times, values))
    path.write_text(f"time v(x)\n{rows}\n")


def test_segments_join_at_each_restart(tmp_path):
    # segment 0 ran to 5 s and stopped; segment 1 continued from its checkpoint at 3 s
    write_segment(tmp_path / "seg0", np.arange(0, 5.5, 0.5), np.zeros(11))
    write_segment(tmp_path / "seg1", np.arange(0, 4.5, 0.5), np.ones(9))
    (tmp_path / "segments.txt").write_text("0 0.0\n1 3.0\n")
    table = waveform.read_segments(tmp_path)
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(7.0)
    assert np.all(np.diff(table["time"]) > 0)
    assert np.interp(2.4, table["time"], table["v(x)"]) == 0
    assert np.interp(3.5, table["time"], table["v(x)"]) == 1
    # the restart's operating point at its own time 0 is left out
    assert 3.0 not in table["time"]


def test_segments_with_a_missing_table_fail(tmp_path):
    write_segment(tmp_path / "seg0", [0, 1, 2], [0, 0, 0])
    (tmp_path / "segments.txt").write_text("0 0.0\n1 1.0\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_segments(tmp_path)


def power_table(current_vdd, current_ref):
    time = np.linspace(0, 120e-6, 1201)
    table = {"time": time}
    for name in post.SOURCES:
        level = {"vdd": 0.9, "vddd": 1.2}.get(name, 0.45)
        table[f"v({name})" if name in ("vdd", "vddd") else f"v({name}_s)"] = np.full(time.size, level)
        table[f"i(v{name})"] = np.zeros(time.size)
    table["i(vvdd)"] = np.full(time.size, current_vdd)
    table["i(vvrefp)"] = np.full(time.size, current_ref)
    return table


def test_power_adds_every_source_with_its_sign():
    # a source delivering power carries a negative branch current in ngspice
    assert post.supplied_power(power_table(-100e-6, 0)) == pytest.approx(90e-6)
    assert post.supplied_power(power_table(-100e-6, -20e-6)) == pytest.approx(99e-6)
    assert post.supplied_power(power_table(100e-6, 0)) == pytest.approx(-90e-6)


def test_power_needs_the_whole_window():
    table = power_table(-100e-6, 0)
    short = {name: values[:900] for name, values in table.items()}
    with pytest.raises(waveform.WaveformError):
        post.supplied_power(short)
