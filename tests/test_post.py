# =============================================================================
# test_post.py   Bench post-processing from waveform tables
# =============================================================================

import numpy as np
import pytest

from ampwell import post, waveform
from test_density import first_order_bits

HIGH = 1.2


def write_levels(path, columns, count):
    """Each column holds one level per clock, changing 2 ns after the rising edge."""
    period = waveform.PERIOD
    rows = [[0.0] + [0.0] * len(columns)]
    for k in range(1, count + 1):
        for offset in (2e-9, 2.2e-9):
            rows.append([k * period + offset] + [HIGH * values[k - 1] if offset > 2.1e-9 else rows[-1][i + 1]
                                                 for i, values in enumerate(columns.values())])
    rows.append([(count + 0.9) * period] + rows[-1][1:])
    names = ["time"] + [f"v({name})" for name in columns]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def decisions(values):
    """bit and DOUT columns for write_levels: DOUT shows after rising edge k + 1
    the bit that stood before falling edge k, which is the level in clock k."""
    values = np.asarray(values, dtype=int).copy()
    values[0] = 0  # the clock before the first rising edge holds the starting row
    return {"bit": np.append(values[1:], 0), "dout": values}


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


@pytest.mark.parametrize("full_scale", [0.5, -0.5])
def test_ones_figures(tmp_path, capsys, full_scale):
    write_levels(tmp_path / "bits.txt", decisions(first_order_bits(full_scale, 300)), 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones", "--full-scale", str(full_scale)]) == 0
    values = figures(capsys)
    assert values["ones_density"] == pytest.approx((1 + full_scale) / 2, abs=0.008)
    assert values["ones_error"] < 0.008
    assert values["dout_mismatches"] == 0


def test_ones_reads_the_bit_and_counts_dout_that_differs(tmp_path, capsys):
    columns = decisions(first_order_bits(0.5, 300))
    columns["dout"][[0, 40, 41, 200]] ^= 1  # the first clock is in reset and not compared
    write_levels(tmp_path / "bits.txt", columns, 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones", "--full-scale", "0.5"]) == 0
    values = figures(capsys)
    assert values["ones_error"] < 0.008 and values["dout_mismatches"] == 3
    # the density comes from the bit, not from DOUT
    columns["bit"][:] = 0
    write_levels(tmp_path / "bits.txt", columns, 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones", "--full-scale", "0.5"]) == 0
    values = figures(capsys)
    assert values["ones_density"] == 0 and values["dout_mismatches"] > 100


def test_ones_without_the_bit_fails(tmp_path):
    write_levels(tmp_path / "bits.txt", {"dout": first_order_bits(0.5, 300)}, 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones", "--full-scale", "0.5"]) == 1


def test_ones_with_the_wrong_sign_reads_large(tmp_path, capsys):
    write_levels(tmp_path / "bits.txt", decisions(first_order_bits(0.5, 300)), 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones", "--full-scale", "-0.5"]) == 0
    assert figures(capsys)["ones_error"] == pytest.approx(0.5, abs=0.008)


def test_ones_on_a_short_run_fails(tmp_path):
    write_levels(tmp_path / "bits.txt", decisions(first_order_bits(0.5, 200)), 200)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones", "--full-scale", "0.5"]) == 1


def test_ones_without_a_table_fails(tmp_path):
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones", "--full-scale", "0.5"]) == 1


def test_ones_without_a_level_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    write_levels(tmp_path / "bits.txt", decisions(first_order_bits(0.5, 300)), 300)
    assert post.main(["--folder", str(tmp_path), "ones", "--full-scale", "0.5"]) == 1


def test_testmode_figures(tmp_path, capsys):
    count, first = 1070, 1057
    rng = np.random.default_rng(7)
    dout = (rng.random(count) < 0.6).astype(int)
    code = int(2 * dout[first - 1023:first + 1].sum() - 1024)
    sdo, tdone = np.zeros(count, dtype=int), np.zeros(count, dtype=int)
    for k in range(12):
        sdo[first + k] = (code & 0xFFF) >> (11 - k) & 1
        tdone[first + k] = 1
    write_levels(tmp_path / "test.txt", {"dout": dout, "sdo": sdo, "tdone": tdone}, count)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "testmode"]) == 0
    values = figures(capsys)
    assert values["code_lsb"] == code and values["counted_lsb"] == code
    assert values["code_error_lsb"] == 0 and values["abs_code_lsb"] == abs(code)


def test_ones_takes_the_input_from_the_sweep(tmp_path, capsys, monkeypatch):
    write_levels(tmp_path / "bits.txt", decisions(first_order_bits(-0.5, 300)), 300)
    monkeypatch.setenv("SIGNOFF_FS", "-0.5")
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones"]) == 0
    assert figures(capsys)["ones_error"] < 0.008
    monkeypatch.setenv("SIGNOFF_FS", "0.5")
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones"]) == 0
    assert figures(capsys)["ones_error"] == pytest.approx(0.5, abs=0.008)


def test_ones_without_an_input_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FS", raising=False)
    write_levels(tmp_path / "bits.txt", decisions(first_order_bits(0.5, 300)), 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "ones"]) == 1


@pytest.mark.parametrize("first, error", [(1057, 0), (1056, 1), (1058, 1), (1026, 31)])
def test_testmode_holds_tdone_to_its_edge(tmp_path, capsys, first, error):
    count = 1075
    dout = np.zeros(count, dtype=int)
    sdo, tdone = np.zeros(count, dtype=int), np.zeros(count, dtype=int)
    tdone[first:first + 12] = 1
    write_levels(tmp_path / "test.txt", {"dout": dout, "sdo": sdo, "tdone": tdone}, count)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "testmode"]) == 0
    values = figures(capsys)
    assert values["tdone_edge"] == first + 1 and values["tdone_edge_error"] == error


def test_testmode_reports_a_code_that_differs(tmp_path, capsys):
    count, first = 1070, 1057
    dout = np.ones(count, dtype=int)
    sdo, tdone = np.zeros(count, dtype=int), np.zeros(count, dtype=int)
    tdone[first:first + 12] = 1
    sdo[first + 2] = 1
    write_levels(tmp_path / "test.txt", {"dout": dout, "sdo": sdo, "tdone": tdone}, count)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "testmode"]) == 0
    values = figures(capsys)
    assert values["code_lsb"] == 512 and values["counted_lsb"] == 1024 and values["code_error_lsb"] == 512


# -----------------------------------------------------------------------------
# DOUT, bit and latch held to the decision
# -----------------------------------------------------------------------------

def held_columns(values):
    """bit, DOUT, the quantiser's outputs and the latch, all agreeing."""
    columns = decisions(values)
    columns["xdut.setp"] = columns["bit"].copy()
    columns["xdut.setn"] = 1 - columns["bit"]
    columns["xdut.d"] = columns["bit"].copy()
    columns["vdd"] = np.ones_like(columns["bit"])
    return columns


def held_figures(tmp_path, capsys, columns, full_scale=0.5):
    write_levels(tmp_path / "bits.txt", columns, 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "held", "--full-scale", str(full_scale)]) == 0
    return figures(capsys)


@pytest.mark.parametrize("full_scale", [0.5, -0.5])
def test_held_agrees_everywhere(tmp_path, capsys, full_scale):
    values = held_figures(tmp_path, capsys, held_columns(first_order_bits(full_scale, 300)), full_scale)
    assert values == {"undecided": 0, "latch_mismatches": 0, "bit_mismatches": 0, "dout_mismatches": 0,
                      "dout_ones_error": pytest.approx(0, abs=0.008)}


def test_held_counts_each_stage_that_differs(tmp_path, capsys):
    columns = held_columns(first_order_bits(0.5, 300))
    columns["xdut.d"][[10, 20]] ^= 1           # the latch against the quantiser, and the bit against the latch
    columns["bit"][30] ^= 1                    # the bit alone, which DOUT then differs from as well
    columns["dout"][[50, 60, 70]] ^= 1         # DOUT alone
    values = held_figures(tmp_path, capsys, columns)
    assert values["latch_mismatches"] == 2
    assert values["bit_mismatches"] == 3
    assert values["dout_mismatches"] == 4


def test_held_counts_an_undecided_quantiser(tmp_path, capsys):
    columns = held_columns(first_order_bits(0.5, 300)).copy()
    for name in ("xdut.setp", "xdut.setn"):
        columns[name] = columns[name].astype(float)
        columns[name][100] = 0.3
    values = held_figures(tmp_path, capsys, columns)
    assert values["undecided"] == 1


def test_held_reads_the_ones_error_at_dout(tmp_path, capsys):
    columns = held_columns(first_order_bits(0.5, 300))
    assert held_figures(tmp_path, capsys, columns, -0.5)["dout_ones_error"] == pytest.approx(0.5, abs=0.008)
    columns["dout"][:] = 0
    assert held_figures(tmp_path, capsys, columns)["dout_ones_error"] == pytest.approx(0.75, abs=0.008)


def test_held_without_the_latch_fails(tmp_path):
    columns = held_columns(first_order_bits(0.5, 300))
    del columns["xdut.d"]
    write_levels(tmp_path / "bits.txt", columns, 300)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "held", "--full-scale", "0.5"]) == 1


# -----------------------------------------------------------------------------
# Long runs
# -----------------------------------------------------------------------------

def long_dout(count):
    """All ones over the settling clocks, then one clock in four high."""
    dout = (np.arange(count) % 4 == 0).astype(int)
    dout[:32] = 1
    return dout


def test_reach_figures(tmp_path, capsys):
    count = 420
    write_levels(tmp_path / "bits.txt", {"dout": long_dout(count)}, count)
    end = f"{count * waveform.PERIOD:.6e}"
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "reach", "--end", end]) == 0
    values = figures(capsys)
    assert values["clocks"] == count
    # the settling clocks, all high, are left out
    assert values["dout_density"] == pytest.approx(0.25, abs=0.005)


def test_reach_reads_dout_low_as_zero(tmp_path, capsys):
    count = 420
    write_levels(tmp_path / "bits.txt", {"dout": 1 - long_dout(count)}, count)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "reach", "--end", "1e-6"]) == 0
    assert figures(capsys)["dout_density"] == pytest.approx(0.75, abs=0.005)


def test_reach_on_a_run_that_stopped_fails(tmp_path):
    count = 420
    write_levels(tmp_path / "bits.txt", {"dout": long_dout(count)}, count)
    end = f"{(count + 2) * waveform.PERIOD:.6e}"
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "reach", "--end", end]) == 1


def test_reach_without_dout_fails(tmp_path):
    write_levels(tmp_path / "bits.txt", {"bit": long_dout(420)}, 420)
    assert post.main(["--folder", str(tmp_path), "--high", str(HIGH), "reach", "--end", "1e-6"]) == 1


def test_reach_without_a_level_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    write_levels(tmp_path / "bits.txt", {"dout": long_dout(420)}, 420)
    assert post.main(["--folder", str(tmp_path), "reach", "--end", "1e-6"]) == 1
