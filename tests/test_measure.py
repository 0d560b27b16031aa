"""pytest cases for drytick.measure: a known-period waveform, swapped edges, a truncated trace."""
import numpy as np
import pytest

from drytick import measure
from drytick.measure import TraceError

F0 = 320e3


def ramp_wave(f=F0, t_end=60e-6, dt=5e-9, phase=0.3e-6):
    """A starved-ring-like trace: slow linear rise, fast fall, known period 1/f."""
    t = np.arange(0.0, t_end, dt)
    x = ((t + phase) * f) % 1.0
    v = np.where(x < 0.8, 1.2 * x / 0.8, 1.2 * (1.0 - x) / 0.2)
    return t, v


def test_known_period_frequency():
    t, v = ramp_wave()
    f = measure.frequency(t, v, 0.6, 10e-6, 55e-6, min_periods=10)
    assert f == pytest.approx(F0, rel=1e-4)


def test_known_period_each_period():
    t, v = ramp_wave(f=250e3)
    p = measure.periods(measure.crossings(t, v, 0.6, "fall"))
    assert np.allclose(p, 4e-6, rtol=1e-4)


def test_swapped_edges_refused():
    t, v = ramp_wave()
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    n = min(rises.size, falls.size)
    # the rising edge comes first here, so giving falls as rises puts each fall before its rise
    if falls[0] > rises[0]:
        good_r, good_f = rises[:n], falls[:n]
    else:
        good_r, good_f = rises[:n - 1], falls[1:n]
    measure.pulse_widths(good_r, good_f)           # the right order measures
    with pytest.raises(TraceError, match="out of order"):
        measure.pulse_widths(good_f, good_r)


def test_edges_out_of_order_refused():
    with pytest.raises(TraceError, match="out of order"):
        measure.periods([1e-6, 4e-6, 3e-6, 7e-6])


def test_truncated_trace_refused():
    t, v = ramp_wave(t_end=30e-6)
    with pytest.raises(TraceError, match="truncated"):
        measure.frequency(t, v, 0.6, 10e-6, 55e-6, min_periods=10)


def test_too_few_periods_refused():
    t, v = ramp_wave(t_end=60e-6)
    with pytest.raises(TraceError, match="fewer than"):
        measure.frequency(t, v, 0.6, 10e-6, 20e-6, min_periods=10)


def test_time_going_backwards_refused():
    t, v = ramp_wave()
    t = t.copy()
    t[100] = t[98]
    with pytest.raises(TraceError, match="does not increase"):
        measure.crossings(t, v, 0.6)


def test_read_wrdata(tmp_path):
    p = tmp_path / "tr.txt"
    p.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n")
    a = measure.read_wrdata(p)
    assert a.shape == (2, 3)
    assert a[1, 2] == 2.5
    (tmp_path / "bad.txt").write_text("0.0 x\n")
    with pytest.raises(TraceError, match="unparsed"):
        measure.read_wrdata(tmp_path / "bad.txt")
    with pytest.raises(TraceError, match="no trace file"):
        measure.read_wrdata(tmp_path / "missing.txt")


def test_read_wrdata_collapses_equal_printed_times(tmp_path):
    # two time points closer than the printed digits print as the same time; a time that goes
    # backwards is still refused by the measuring functions
    p = tmp_path / "tr.txt"
    p.write_text("0.0 0.0\n1.0 0.5\n1.0 0.6\n2.0 1.0\n")
    a = measure.read_wrdata(p)
    assert a[:, 0].tolist() == [0.0, 1.0, 2.0]
    assert a[1, 1] == 0.6
    p.write_text("0.0 0.0\n1.0 0.5\n0.5 0.6\n2.0 1.0\n")
    with pytest.raises(TraceError, match="does not increase"):
        measure.crossings(*measure.read_wrdata(p).T, 0.3)
