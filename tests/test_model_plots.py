# =============================================================================
# test_model_plots.py   Plots from the model bench's run folders
# =============================================================================

import pytest

from model import bench, plots


def write_run(runs, corner, sweep_header="amplitude_dbfs sndr_db"):
    folder = plots.run_folder(runs, corner)
    folder.mkdir(parents=True)
    (folder / bench.SWEEP_FILE).write_text(f"# test\n{sweep_header}\n-5.0 80.0\n-4.0 81.0\n-3.0 79.0\n")
    (folder / bench.SPECTRUM_FILE).write_text("# test\nbin dbfs\n" + "".join(f"{k} {-120 + (k == 53) * 115}\n" for k in range(512)))


def test_one_corner_gives_two_plots(tmp_path):
    write_run(tmp_path / "runs", "tt")
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "model_spectrum.png").stat().st_size > 1000
    assert (tmp_path / "model_sndr.png").stat().st_size > 1000
    assert not (tmp_path / "model_corners.png").exists()


def test_three_corners_give_the_corner_plot(tmp_path):
    for corner in plots.CORNERS:
        write_run(tmp_path / "runs", corner)
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "model_corners.png").is_file()


@pytest.mark.parametrize("header", ["amplitude sndr", "amplitude_dbfs"])
def test_garbled_sweep_fails(tmp_path, header):
    write_run(tmp_path / "runs", "tt", header)
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path)]) == 1


def test_missing_run_fails(tmp_path):
    assert plots.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
