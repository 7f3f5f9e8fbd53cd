import numpy as np
import pytest

from taubuck import post
from test_post import figures

RAIL = 1.2
VIN = 3.0


# strobe delay and width after each opening (s), repeated as needed: the least delay comes first,
# the greatest last, and the least width last
DELAYS = [3e-9, 6e-9, 4e-9, 8e-9, 5e-9, 7e-9, 4e-9, 6e-9, 5e-9, 7e-9, 9e-9]
WIDTHS = [30e-9, 22e-9, 26e-9, 18e-9, 24e-9, 20e-9, 28e-9, 25e-9, 21e-9, 27e-9, 12e-9]


def flip_run(path, currents, flip, delays=DELAYS, widths=WIDTHS, strobes=True, reads=None, extra_strobe=None):
    """One SW2 opening a microsecond at each given current (A). The latch reads late, and holds
    it until the next strobe, wherever the current is below the flip point, or as reads gives."""
    delays = np.resize(delays, len(currents))
    widths = np.resize(widths, len(currents))
    time = np.arange(0, (len(currents) + 1) * 1e-6, 1e-9)
    sw2g = np.zeros_like(time)
    il = np.zeros_like(time)
    strobe = np.zeros_like(time)
    late = np.zeros_like(time)
    for index, current in enumerate(currents):
        start = 0.5e-6 + index * 1e-6
        opening = start + 300e-9
        phase_b = (time >= start) & (time < opening + 10e-9)
        # the gate falls through VIN/2 at the opening, where the current is the one given
        sw2g[phase_b] = VIN * np.clip((opening + 2e-9 - time[phase_b]) / 4e-9, 0, 1)
        il[phase_b] = current + 6e3 * (opening - time[phase_b])
        sample = opening + delays[index]
        if strobes:
            # 1 ns edges that cross half the rail at the sample and at the end of the width
            edges = (np.clip((time - sample) / 1e-9 + 0.5, 0, 1)
                     * np.clip((sample + widths[index] - time) / 1e-9 + 0.5, 0, 1))
            strobe = np.maximum(strobe, RAIL * edges)
        if extra_strobe == index:
            strobe[(time >= opening + 100e-9) & (time < opening + 110e-9)] = RAIL
        reads_late = current < flip if reads is None else reads[index]
        late[time >= sample + 5e-9] = RAIL if reads_late else 0.0
    columns = {"time": time, "vin": np.full_like(time, VIN), "il": il, "sw2g": sw2g,
               "strobe": strobe, "late": late, "vlogic": np.full_like(time, RAIL)}
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    return path


BISECTION = [-300e-6, 310e-6, -3e-6, 150e-6, 72e-6, 36e-6, 18e-6, 9e-6, 14e-6, 16e-6, 15e-6]


def test_flip_between_the_closest_pair(tmp_path, capsys):
    path = flip_run(tmp_path / "w.txt", BISECTION, flip=14.5e-6)
    assert post.main(["post", "latch_flip", str(path)]) == 0
    found = figures(capsys)
    assert found["latch_flip_ua"] == pytest.approx([14.5], abs=0.05)
    assert found["latch_bracket_ua"] == pytest.approx([1.0], abs=0.05)
    assert found["strobe_delay_ns"] == pytest.approx([3.0, 9.0], abs=0.1)
    assert found["strobe_width_ns"] == pytest.approx([12.0], abs=0.1)


@pytest.mark.parametrize("delays, widths", [(DELAYS, WIDTHS), (DELAYS[::-1], WIDTHS[::-1])])
def test_strobe_figures_in_either_order(tmp_path, capsys, delays, widths):
    # the least delay, the greatest delay and the least width each come first in one case and last
    # in the other, and the least width never goes with the least delay
    path = flip_run(tmp_path / "w.txt", BISECTION, flip=14.5e-6, delays=delays, widths=widths)
    assert post.main(["post", "latch_flip", str(path)]) == 0
    found = figures(capsys)
    assert found["strobe_delay_ns"] == pytest.approx([3.0, 9.0], abs=0.1)
    assert found["strobe_width_ns"] == pytest.approx([12.0], abs=0.1)


def test_least_width_between_others(tmp_path, capsys):
    widths = [25e-9, 30e-9, 15e-9, 40e-9, 20e-9, 35e-9, 22e-9, 28e-9]
    path = flip_run(tmp_path / "w.txt", BISECTION[:8], flip=14.5e-6, widths=widths)
    assert post.main(["post", "latch_flip", str(path)]) == 0
    assert figures(capsys)["strobe_width_ns"] == pytest.approx([15.0], abs=0.1)


def test_negative_flip_keeps_its_sign(tmp_path, capsys):
    currents = [-300e-6, 310e-6, 5e-6, -80e-6, -40e-6, -20e-6, -30e-6, -25e-6]
    path = flip_run(tmp_path / "w.txt", currents, flip=-27e-6)
    assert post.main(["post", "latch_flip", str(path)]) == 0
    found = figures(capsys)
    assert found["latch_flip_ua"] == pytest.approx([-27.5], abs=0.05)
    assert found["latch_bracket_ua"] == pytest.approx([5.0], abs=0.05)


def test_reading_out_of_order_shows_a_negative_bracket(tmp_path, capsys):
    # 20 uA reads late and 10 uA early: the flip is their middle and the bracket is negative
    currents = [-300e-6, 300e-6, 20e-6, 10e-6]
    path = flip_run(tmp_path / "w.txt", currents, flip=0.0, reads=[True, False, True, False])
    assert post.main(["post", "latch_flip", str(path)]) == 0
    found = figures(capsys)
    assert found["latch_flip_ua"] == pytest.approx([15.0], abs=0.05)
    assert found["latch_bracket_ua"] == pytest.approx([-10.0], abs=0.05)


def test_every_opening_on_one_side_fails(tmp_path, capsys):
    path = flip_run(tmp_path / "w.txt", [50e-6, 80e-6, 120e-6], flip=200e-6)
    assert post.main(["post", "latch_flip", str(path)]) == 1
    assert "reads late" in capsys.readouterr().err


def test_opening_without_a_strobe_fails(tmp_path, capsys):
    path = flip_run(tmp_path / "w.txt", BISECTION, flip=14.5e-6, strobes=False)
    assert post.main(["post", "latch_flip", str(path)]) == 1
    assert "strobe" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "w.txt"
    np.savetxt(path, np.array([[0.0, 1.0], [1e-9, 1.0]]), header="time vin", comments="")
    assert post.main(["post", "latch_flip", str(path)]) == 1
    assert "missing vectors" in capsys.readouterr().err


def test_second_strobe_in_a_pulse_fails(tmp_path, capsys):
    path = flip_run(tmp_path / "w.txt", BISECTION, flip=14.5e-6, extra_strobe=3)
    assert post.main(["post", "latch_flip", str(path)]) == 1
    assert "2 strobes" in capsys.readouterr().err
