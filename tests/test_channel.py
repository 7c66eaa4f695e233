# ----------------------------------------------------------------------------
# test_channel.py    Error count and timing of the channel
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.channel import WINDOW, delays, errors, main, match, slope_ratio
from measure.waveform import Edge, MeasureError, edges, read_table

CASES = Path(__file__).parent / "cases"


def square(times, swing, end, ramp=100e-12):
    """Time and value lists of a signal that toggles at each time, from low."""
    time, value, level = [0.0], [0.0], 0
    for moment in times:
        time += [moment, moment + ramp]
        value += [level * swing, (1 - level) * swing]
        level = 1 - level
    time.append(end)
    value.append(level * swing)
    return time, value


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_edges_are_timed_at_mid_swing():
    time, value = square([1e-9, 3e-9], 3.3, 6e-9)
    level, found = edges(time, value, 3.3)
    assert level is False
    assert [edge.rising for edge in found] == [True, False]
    assert found[0].time == pytest.approx(1.05e-9, abs=1e-15)
    assert found[1].time == pytest.approx(3.05e-9, abs=1e-15)


def test_ringing_about_mid_swing_is_no_edge():
    time = [0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 5e-9]
    value = [0, 0, 0.65, 0.55, 0.62, 0.0]
    assert edges(time, value, 1.2) == (False, [])


def test_level_at_start_and_edges_before_it_are_dropped():
    time, value = square([1e-9, 3e-9], 1.2, 6e-9)
    level, found = edges(time, value, 1.2, start=2e-9)
    assert level is True
    assert found == [Edge(pytest.approx(3.05e-9), False)]


def test_start_after_the_end_fails():
    time, value = square([1e-9], 1.2, 2e-9)
    with pytest.raises(MeasureError):
        edges(time, value, 1.2, start=5e-9)


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def run(in_times, out_times, end=40e-9):
    time, value = square(in_times, 3.3, end)
    in_level, in_edges = edges(time, value, 3.3)
    time, value = square(out_times, 1.2, end)
    out_level, out_edges = edges(time, value, 1.2)
    return match(in_level, in_edges, out_level, out_edges)


def test_delayed_copy_has_no_error():
    assert errors(run([2e-9, 4e-9, 8e-9], [3e-9, 5.2e-9, 9e-9])) == 0


def test_missing_out_edge_counts_twice_for_the_level_it_leaves():
    # OUT never falls: the falling IN edge is missed and the next rise has no partner either
    result = run([2e-9, 4e-9, 8e-9], [3e-9])
    assert len(result.missed) == 2
    assert errors(result) == 2


def test_glitch_on_out_counts_its_two_edges():
    result = run([2e-9], [3e-9, 20e-9, 20.3e-9])
    assert len(result.extra) == 2
    assert errors(result) == 2


def test_inverted_out_is_wrong_everywhere():
    # OUT = NOT IN from the start
    time, value = square([2e-9, 8e-9], 3.3, 20e-9)
    in_level, in_edges = edges(time, value, 3.3)
    out_time, out_value = square([0.5e-9, 3e-9, 9e-9], 1.2, 20e-9)
    out_level, out_edges = edges(out_time, out_value, 1.2, start=1e-9)
    result = match(in_level, in_edges, out_level, out_edges)
    assert result.wrong_start
    assert errors(result) == 5


def test_late_out_edge_is_an_error():
    assert errors(run([2e-9], [2e-9 + WINDOW + 0.5e-9])) == 2
    assert errors(run([2e-9], [2e-9 + WINDOW - 0.5e-9])) == 0


def test_out_edge_before_in_edge_is_an_error():
    assert errors(run([5e-9], [4e-9])) == 2


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def test_worst_delay_and_distortion_in_either_order():
    for out_times in ([3e-9, 7.2e-9], [3.2e-9, 7e-9]):
        worst, distortion = delays(run([2e-9, 6e-9], out_times))
        assert worst == pytest.approx(1.2e-9, abs=1e-15)
        assert distortion == pytest.approx(0.2e-9, abs=1e-15)


def test_delay_needs_a_received_edge():
    with pytest.raises(MeasureError):
        delays(run([2e-9], []))


# ----------------------------------------------------------------------------
# Slope ratio
# ----------------------------------------------------------------------------

def triangle(start, rise, fall, peak):
    return [start, start + rise, start + rise + fall], [0.0, peak, 0.0]


def pulses(*shapes):
    time, value = [0.0], [0.0]
    for shape in shapes:
        time += shape[0]
        value += shape[1]
    time.append(time[-1] + 1e-9)
    value.append(0.0)
    return time, value


def test_slope_ratio_of_one_pulse():
    time, current = pulses(triangle(1e-9, 0.4e-9, 0.2e-9, 0.15))
    assert slope_ratio(time, current) == pytest.approx(2.0, rel=1e-9)


def test_slope_ratio_takes_the_worst_pulse_in_either_order():
    fast_fall = triangle(1e-9, 0.4e-9, 0.2e-9, 0.15)
    slow_fall = triangle(5e-9, 0.2e-9, 0.4e-9, -0.15)
    for first, second in ((fast_fall, slow_fall), (slow_fall, fast_fall)):
        shifted = ([moment + 8e-9 for moment in second[0]], second[1])
        assert slope_ratio(*pulses(first, shifted)) == pytest.approx(0.5, rel=1e-9)


def test_overshoot_lobe_is_not_a_drive_pulse():
    drive = triangle(1e-9, 0.4e-9, 0.2e-9, 0.15)
    overshoot = triangle(1.7e-9, 0.3e-9, 0.6e-9, -0.05)
    assert slope_ratio(*pulses(drive, overshoot)) == pytest.approx(2.0, rel=1e-9)


def test_slope_ratio_of_a_pulse_cut_by_the_end_fails():
    with pytest.raises(MeasureError):
        slope_ratio([0, 1e-9, 2e-9], [0.0, 0.1, 0.1])


def test_slope_ratio_of_no_current_fails():
    with pytest.raises(MeasureError):
        slope_ratio([0, 1e-9], [0.0, 0.0])


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def test_table_columns_by_name():
    time, table = read_table(CASES / "channel_ok.dat", ["data_out", "data_in"])
    assert time[2] == 1.1e-9
    assert table["data_in"][2] == 3.3
    assert table["data_out"][4] == 1.2


@pytest.mark.parametrize("name", ["channel_garbled.dat", "channel_short_row.dat", "absent.dat"])
def test_bad_table_fails(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["data_in", "data_out"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "channel_ok.dat", ["data_in", "out"])


def test_time_must_increase(tmp_path):
    path = tmp_path / "back.dat"
    path.write_text(" time a\n 0 0\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        read_table(path, ["a"])


def command(capsys, *words):
    code = main([*words, "--input", "data_in", "--output", "data_out", "--in-swing", "3.3", "--out-swing", "1.2"])
    return code, capsys.readouterr().out


def test_command_prints_figures(capsys):
    code, out = command(capsys, "delay", str(CASES / "channel_ok.dat"))
    assert code == 0
    assert "edges = 2" in out
    assert "errors = 0" in out
    assert "tpd_ns = 1.2000" in out
    assert "pwd_ps = 200.00" in out


def test_command_delay_with_a_missed_edge_prints_errors_and_fails(capsys, tmp_path):
    path = tmp_path / "missed.dat"
    rows = [(0, 0, 0), (1e-9, 0, 0), (1.1e-9, 3.3, 0), (2.3e-9, 3.3, 1.2), (4e-9, 3.3, 1.2),
            (4.1e-9, 0, 1.2), (9e-9, 0, 1.2)]
    path.write_text(" time data_in data_out\n" + "".join(f" {t} {a} {b}\n" for t, a, b in rows))
    code, out = command(capsys, "delay", str(path))
    assert code == 1
    assert "errors = 1" in out
    assert "tpd_ns" not in out


def test_command_counter_figures(capsys):
    code, out = command(capsys, "counter", str(CASES / "channel_ok.dat"))
    assert code == 0
    assert "false_edges = 0" in out
    assert "slope_ratio = " in out


def test_command_fails_on_garbled_input(capsys):
    code, out = command(capsys, "errors", str(CASES / "channel_garbled.dat"))
    assert code == 1
    assert "errors" not in out


def test_command_fails_with_too_few_edges(capsys):
    code, out = command(capsys, "errors", str(CASES / "channel_ok.dat"), "--least-edges", "64")
    assert code == 1
