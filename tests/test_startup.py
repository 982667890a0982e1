import numpy as np
import pytest

from analysis import startup
from analysis.record import RecordError

PERIOD = 100e-9


def run(time_constants, length=6e-6, step=1e-9):
    time = np.arange(0, length, step)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    nodes = {}
    for name, tau in time_constants.items():
        nodes[name] = 0.9 - 0.9 * np.exp(-np.maximum(time - 1e-6, 0) / tau)
    return time, clock, nodes


def expected(tau, band=10e-3):
    # 0.9 exp(-t / tau) falls to the band at this time
    return tau * np.log(0.9 / band)


def test_known_exponential():
    time, clock, nodes = run({"a": 200e-9})
    settle = startup.settle_time(time, clock, nodes, 1e-6, 10e-3)
    assert settle == pytest.approx(expected(200e-9), abs=PERIOD)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_node_wins_in_either_order(order):
    time, clock, nodes = run({"fast": 100e-9, "slow": 400e-9})
    nodes = {name: nodes[name] for name in order}
    settle = startup.settle_time(time, clock, nodes, 1e-6, 10e-3)
    assert settle == pytest.approx(expected(400e-9), abs=PERIOD)


def test_node_still_moving_fails():
    time, clock, nodes = run({"a": 3e-6})
    with pytest.raises(RecordError, match="still moving"):
        startup.settle_time(time, clock, nodes, 1e-6, 10e-3)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time clk_src a\n0 0 0\n1e-9 1 0\n")
    assert startup.main(["b", "--file", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert startup.main(["a", "--file", str(tmp_path / "absent.txt")]) == 1
