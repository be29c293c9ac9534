import pytest

from tis import runtime

LOG = """No. of Data Rows : 1182
sim_time_ns = 400
Total analysis time (seconds) = 120.5
"""


def test_cpu_seconds_per_simulated_ns():
    figures = runtime.figures(LOG)
    assert figures["cpu_s"] == 120.5
    assert figures["cpu_s_per_ns"] == pytest.approx(0.30125)


@pytest.mark.parametrize("log", [
    "sim_time_ns = 400\n",
    "Total analysis time (seconds) = 1.0\n",
    LOG + LOG,
    "sim_time_ns = 0\nTotal analysis time (seconds) = 1.0\n",
])
def test_a_log_without_one_of_each_fails(log):
    with pytest.raises(ValueError):
        runtime.figures(log)


def test_a_small_signal_run_gives_its_cpu_seconds_only():
    assert runtime.figures("Total analysis time (seconds) = 2.5\n", simulated_time=False) == {"cpu_s": 2.5}
    with pytest.raises(ValueError):
        runtime.figures("no time here\n", simulated_time=False)
