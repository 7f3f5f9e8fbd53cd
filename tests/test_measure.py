import numpy as np
import pytest

from taubuck import measure


def test_crossings_interpolate_and_keep_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([1.75, 3.75])
    with pytest.raises(ValueError):
        measure.crossings(time, signal, 0.5, "up")


def test_first_crossing_missing_edge_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros(5), 0.5, "rise", "en")


def test_bursts_group_close_pulses():
    starts = [0.0, 1e-6, 2e-6, 10e-6, 11e-6, 20e-6]
    assert measure.bursts(starts, 3e-6) == pytest.approx([0.0, 10e-6, 20e-6])
    assert measure.bursts([], 3e-6).size == 0


def sawtooth(periods, low, high, period=20e-6, rise=2e-6, points=4000):
    """Output that rises from low to high in a burst and droops back over each period."""
    time = np.linspace(0, periods * period, periods * points + 1)
    phase = np.mod(time, period)
    out = np.where(phase < rise, low + (high - low) * phase / rise,
                   high - (high - low) * (phase - rise) / (period - rise))
    return time, out


def test_valleys_and_ripple_of_a_sawtooth():
    time, out = sawtooth(4, 0.59, 0.62)
    starts = np.arange(4) * 20e-6
    assert measure.valleys(time, out, starts, after=10e-6) == pytest.approx([0.59] * 3, abs=1e-5)
    spans = measure.cycles(starts, 0.0)
    assert measure.ripple(time, out, spans) == pytest.approx(0.03, abs=1e-5)


@pytest.mark.parametrize("order", [(0.02, 0.04), (0.04, 0.02)])
def test_ripple_takes_the_largest_cycle_in_either_order(order):
    first, second = (sawtooth(1, 0.6 - swing, 0.6) for swing in order)
    time = np.concatenate((first[0], second[0][1:] + first[0][-1]))
    out = np.concatenate((first[1], second[1][1:]))
    spans = [(0.0, 20e-6), (20e-6, 40e-6)]
    assert measure.ripple(time, out, spans) == pytest.approx(0.04, abs=1e-5)


def test_valleys_pick_the_lower_of_unequal_dips_in_either_order():
    time = np.linspace(0, 40e-6, 4001)
    for a, b in ((0.58, 0.595), (0.595, 0.58)):
        out = np.full_like(time, 0.61)
        out[(time > 9e-6) & (time < 10e-6)] = a
        out[(time > 29e-6) & (time < 30e-6)] = b
        found = measure.valleys(time, out, [10e-6, 30e-6], after=0.0)
        assert found == pytest.approx([a, b])
        assert found.min() == pytest.approx(0.58)


def test_efficiency_is_output_over_input():
    time = np.linspace(0, 40e-6, 401)
    spans = [(0.0, 20e-6), (20e-6, 40e-6)]
    value = measure.efficiency(time, np.full_like(time, 1e-4), np.full_like(time, 0.7e-4), spans)
    assert value == pytest.approx(70.0)


def test_efficiency_counts_the_capacitor_energy_with_its_sign():
    time = np.linspace(0, 10e-6, 101)
    out = np.linspace(0.6, 0.61, 101)
    spans = [(0.0, 10e-6)]
    gained = 0.5 * 100e-9 * (0.61 ** 2 - 0.6 ** 2)
    energy_in = 1e-4 * 10e-6
    value = measure.efficiency(time, np.full_like(time, 1e-4), np.full_like(time, 0.5e-4), spans, out, 100e-9)
    assert value == pytest.approx(100 * (0.5e-4 * 10e-6 + gained) / energy_in)
    falling = measure.efficiency(time, np.full_like(time, 1e-4), np.full_like(time, 0.5e-4), spans, out[::-1], 100e-9)
    assert falling < 50.0 < value


def test_efficiency_without_cycles_fails():
    time = np.linspace(0, 1, 3)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(time, time, time, [])


def test_current_at_keeps_sign():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([2e-3, 0.0, -2e-3])
    assert measure.current_at(time, current, [0.5, 1.5]) == pytest.approx([1e-3, -1e-3])


def test_overlap_counts_only_time_with_both_on():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    first = np.array([1, 1, 1, 0, 0])
    second = np.array([0, 1, 1, 1, 0])
    assert measure.overlap(time, first, second) == pytest.approx(2.0)
    assert measure.overlap(time, first, 1 - first) == 0.0
