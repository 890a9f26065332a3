# =============================================================================
# test_datasheet_plots.py   Resolve-time table and plot of the datasheet
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

SUPPLIES = {"tt": 0.9, "ss_cold": 0.85, "ff_hot": 1.0}


def point(corner, cmpos, value):
    return {"corner": corner, "cmpos": cmpos, "common_mode_v": 0.0, "resolve_ns": value}


# -----------------------------------------------------------------------------
# Common mode and corners
# -----------------------------------------------------------------------------

def test_common_mode_spans_the_row():
    assert plots.common_mode(0.9, 0) == pytest.approx(0.2)
    assert plots.common_mode(0.9, 0.5) == pytest.approx(0.45)
    assert plots.common_mode(0.85, 1) == pytest.approx(0.65)
    assert plots.common_mode(1.0, 0.25) == pytest.approx(0.35)


def test_common_mode_outside_the_range_fails():
    with pytest.raises(plots.PlotError):
        plots.common_mode(0.9, 1.5)


def test_corner_supplies_come_from_the_limits():
    assert plots.corner_supplies(plots.read_limits()) == SUPPLIES
    assert plots.resolve_limit(plots.read_limits()) == 150


def test_a_missing_corner_supply_fails():
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.corner_supplies({"corner": [{"name": "tt", "vdd": 0.9}, {"name": "ss_cold", "vdd": 0.85}]})


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------

def test_values_give_each_corner_its_own_common_mode():
    points = plots.read_values(CASES / "datasheet_values.csv", SUPPLIES)
    assert len(points) == 9
    by_key = {(p["corner"], p["cmpos"]): p for p in points}
    assert by_key[("ss_cold", 1.0)]["common_mode_v"] == pytest.approx(0.65)
    assert by_key[("ss_cold", 1.0)]["resolve_ns"] == 46.0
    assert by_key[("ff_hot", 1.0)]["common_mode_v"] == pytest.approx(0.8)
    assert by_key[("tt", 0.0)]["resolve_ns"] == 51.2
    assert [p["cmpos"] for p in points if p["corner"] == "ss_cold"] == [0.0, 0.5, 1.0]


def test_a_vdd_setting_moves_the_common_mode():
    assert plots.parse_where("tt cmpos=1 vdd=0.85") == ("tt", {"cmpos": 1.0, "vdd": 0.85})


@pytest.mark.parametrize("where", ["", "cmpos=0.5", "tt", "tt cmpos=half"])
def test_a_garbled_where_fails(where):
    with pytest.raises(plots.PlotError):
        plots.parse_where(where)


def test_a_garbled_value_fails(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().replace("30.1", "n/a")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path / "values.csv", SUPPLIES)


def test_a_corner_without_points_fails(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in lines if "ff_hot" not in line) + "\n")
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.read_values(tmp_path / "values.csv", SUPPLIES)


def test_a_repeated_point_fails(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text() + "resolve,tt cmpos=0.5,31.0,ns,configured\n"
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_values(tmp_path / "values.csv", SUPPLIES)


def test_a_missing_or_foreign_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path / "none.csv", SUPPLIES)
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path / "other.csv", SUPPLIES)


# -----------------------------------------------------------------------------
# Slowest point of each corner
# -----------------------------------------------------------------------------

def test_slowest_in_both_orders():
    points = [point("tt", 0, 51.2), point("tt", 1, 22.4), point("ss_cold", 0, 12.5), point("ss_cold", 1, 46.0)]
    for order in (points, points[::-1]):
        worst = plots.slowest(order)
        assert worst["tt"]["cmpos"] == 0 and worst["tt"]["resolve_ns"] == 51.2
        assert worst["ss_cold"]["cmpos"] == 1 and worst["ss_cold"]["resolve_ns"] == 46.0


# -----------------------------------------------------------------------------
# Table and plot
# -----------------------------------------------------------------------------

def test_table_round_trip_and_plot(tmp_path):
    points = plots.read_values(CASES / "datasheet_values.csv", SUPPLIES)
    plots.write_table(points, tmp_path / "table.csv", "a test case")
    assert (tmp_path / "table.csv").read_text().startswith("# Generated by doc/plots.py from a test case")
    again = plots.read_table(tmp_path / "table.csv")
    assert [(p["corner"], p["cmpos"], p["resolve_ns"]) for p in again] == \
        [(p["corner"], p["cmpos"], p["resolve_ns"]) for p in points]
    plots.plot_resolve(again, 150, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_table_with_other_columns_fails(tmp_path):
    (tmp_path / "table.csv").write_text("corner,value\ntt,1\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(tmp_path / "table.csv")


def test_main_fails_on_a_missing_table(tmp_path, capsys):
    assert plots.main(["--table", str(tmp_path / "none.csv"), "--plot", str(tmp_path / "plot.png")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_main_writes_table_and_plot(tmp_path, capsys):
    shutil.copy(CASES / "datasheet_values.csv", tmp_path / "values.csv")
    status = plots.main(["--values", str(tmp_path / "values.csv"), "--run", "a test case",
                         "--table", str(tmp_path / "table.csv"), "--plot", str(tmp_path / "plot.png")])
    assert status == 0
    out = capsys.readouterr().out
    assert "ss_cold: slowest 46 ns at 0.650 V" in out
    assert "ff_hot: slowest 82.8 ns at 0.200 V" in out
    assert (tmp_path / "plot.png").exists()
