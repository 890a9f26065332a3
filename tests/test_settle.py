# =============================================================================
# test_settle.py   Settling time into a band
# =============================================================================

import numpy as np
import pytest

from ampwell import post, settle


def test_exponential_settling_time():
    at = np.arange(0, 30e-6, 0.1e-6)
    errors = 0.3 * np.exp(-at / 2e-6)
    value, settled = settle.settle_time(at, errors, 0.03, 1e-6)
    assert settled
    assert value == pytest.approx(2e-6 * np.log(10) - 1e-6, abs=0.11e-6)


def test_late_excursion_moves_the_time():
    at = np.arange(0, 20e-6, 1e-6)
    errors = np.zeros(at.size)
    errors[3] = 0.05
    assert settle.settle_time(at, errors, 0.03, 0)[0] == pytest.approx(4e-6)
    errors[12] = -0.05
    assert settle.settle_time(at, errors, 0.03, 0)[0] == pytest.approx(13e-6)


def test_not_settled_is_reported():
    at = np.arange(10) * 1e-6
    value, settled = settle.settle_time(at, np.full(at.size, 0.1), 0.03, 1e-6)
    assert not settled and value == pytest.approx(8e-6, abs=1e-12)


@pytest.mark.parametrize("at, errors, band", [([], [], 0.03), ([0, 1], [0], 0.03), ([0, 1], [0, 0], 0)])
def test_bad_inputs_fail(at, errors, band):
    with pytest.raises(ValueError):
        settle.settle_time(at, errors, band, 0)


def test_startup_figure_takes_the_worse_integrator(tmp_path, capsys):
    period = 390.625e-9
    time = np.arange(0, 80 * period, period / 20)
    quick = 0.2 * np.exp(-time / 1e-6)
    slow = -0.2 * np.exp(-time / 4e-6)
    vcm = 0.45
    header = "time v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)"
    for first, second in ((quick, slow), (slow, quick)):
        rows = "\n".join(f"{t:.9e} {vcm:.6e} {vcm + a + 0.01:.6e} {vcm + a - 0.01:.6e} {vcm + b + 0.02:.6e} {vcm + b - 0.02:.6e}"
                         for t, a, b in zip(time, first, second))
        (tmp_path / "cm.txt").write_text(f"{header}\n{rows}\n")
        assert post.main(["--folder", str(tmp_path), "startup"]) == 0
        value = float(capsys.readouterr().out.split("settle_us =")[1].split()[0])
        assert value == pytest.approx(4 * np.log(0.2 / 0.03) - 1, abs=0.4)
