# ----------------------------------------------------------------------------
# test_model_fit.py    Channel model fit from block waveforms
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from measure.model_fit import (COLUMNS, NAMES, blanking_width, coil_current, firing_delay, fit_frontend,
                               fit_transmitter, frontend, isolated_edges, largest_change, latch_delay, minimise,
                               model_firing_delay, parameter_file, read_parameter_file, schmitt_threshold)
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
FINE = 1e-12
PULSE = [0.8e-9, 0.6e-9, 0.3e-9, 3.0, 6.0, 60.0]


def grid(stop, step=FINE):
    return [number * step for number in range(int(stop / step) + 1)]


def placed(time, pulses):
    """Coil current of pulses (edge time, sense) on a time grid."""
    current = [0.0] * len(time)
    for moment, sense in pulses:
        first = next(index for index, value in enumerate(time) if value >= moment)
        shape = coil_current(PULSE, sense, len(time) - first, step=FINE)
        for offset, value in enumerate(shape):
            current[first + offset] += value
    return current


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

def test_drive_phase_follows_the_loop_equation():
    latency, drive, _, voltage, loop, _ = PULSE
    current = coil_current(PULSE, 1.0, 2000, step=FINE)
    expected = voltage / loop * (1 - math.exp(-drive * loop / 5e-9))
    assert max(current) == pytest.approx(expected, rel=0.01)
    assert current[int(latency / FINE) - 5] == 0.0


def test_falling_edge_mirrors_the_rising_one():
    rising = coil_current(PULSE, 1.0, 3000, step=FINE)
    falling = coil_current(PULSE, -1.0, 3000, step=FINE)
    assert falling == [-value for value in rising]


def test_frontend_passes_the_derivative_at_low_frequency():
    step = FINE
    ramp = [1e-3 * number for number in range(3000)]
    shape = frontend(ramp, 1e-6, 1e-12, 0.3, step=step)
    assert shape[-1] == pytest.approx(0.3 * 5e-9 * 1e-3 / step, rel=0.01)


def test_minimise_finds_a_quadratic_minimum():
    best, score = minimise(lambda point: (point[0] - 2.0) ** 2 + 3 * (point[1] + 1.0) ** 2, [0.0, 0.0], [1.0, 1.0])
    assert best == pytest.approx([2.0, -1.0], abs=1e-3)
    assert score < 1e-6


# ----------------------------------------------------------------------------
# Transmitter and front-end fits
# ----------------------------------------------------------------------------

def test_transmitter_fit_recovers_the_pulse():
    time = grid(16e-9)
    current = placed(time, [(1e-9, 1.0), (9e-9, -1.0)])
    values, rms = fit_transmitter(time, current, [1e-9, 9e-9], 3.3, step=4e-12)
    assert values["TX_T_LATENCY"] == pytest.approx(PULSE[0], abs=10e-12)
    assert values["TX_T_A"] == pytest.approx(PULSE[1], abs=10e-12)
    assert values["TX_T_B01"] == pytest.approx(PULSE[2], abs=10e-12)
    assert values["TX_V_DRIVE"] / values["TX_R_LOOP"] == pytest.approx(PULSE[3] / PULSE[4], rel=0.05)
    assert rms < 2e-3


def test_transmitter_fit_rejects_a_pulse_of_the_wrong_sign():
    time = grid(16e-9)
    current = placed(time, [(1e-9, -1.0), (9e-9, 1.0)])
    with pytest.raises(MeasureError, match="wrong sign"):
        fit_transmitter(time, current, [1e-9, 9e-9], 3.3, step=4e-12)


def test_transmitter_fit_rejects_a_flat_current():
    time = grid(16e-9)
    with pytest.raises(MeasureError, match="peaks at"):
        fit_transmitter(time, [0.0] * len(time), [1e-9, 9e-9], 3.3, step=4e-12)


def test_frontend_fit_recovers_gain_and_time_constants():
    step = 2e-12
    time = grid(20e-9, step)
    count = int(8e-9 / step)
    currents = [coil_current(PULSE, sense, count, step=step) for sense in (1.0, -1.0)]
    mid = [0.6] * len(time)
    e = list(mid)
    for moment, trace in zip((1e-9, 10e-9), currents):
        first = round(moment / step)
        for offset, value in enumerate(frontend(trace, 1.5e-9, 0.12e-9, 0.3, step=step)):
            e[first + offset] += 0.7 * value
    values, rms = fit_frontend(time, e, mid, [1e-9, 10e-9], currents, 0.3, step=step)
    assert values["FE_GAIN"] == pytest.approx(0.7, rel=0.02)
    assert values["FE_TAU_HP"] == pytest.approx(1.5e-9, rel=0.05)
    assert values["FE_TAU_LP"] == pytest.approx(0.12e-9, rel=0.05)
    assert rms < 5e-3


# ----------------------------------------------------------------------------
# Receiver timing
# ----------------------------------------------------------------------------

def step_signal(time, moment, before, after):
    return [before if value < moment else after for value in time]


def test_threshold_is_taken_at_the_firing_less_its_delay():
    time = grid(20e-9, 10e-12)
    mid = [0.6] * len(time)
    e = [0.6 + 0.016e9 * max(value - 5e-9, 0.0) for value in time]
    fire_n = step_signal(time, 11.5e-9, 1.2, 0.0)
    assert schmitt_threshold(time, e, mid, fire_n, 1.2, 1e-9, high=True) == pytest.approx(0.104, abs=1e-3)
    threshold = schmitt_threshold(time, e, mid, fire_n, 1.2, 1e-9, high=True, delay=0.5e-9)
    assert threshold == pytest.approx(0.096, abs=1e-3)


def test_threshold_on_the_wrong_side_fails():
    time = grid(20e-9, 10e-12)
    mid = [0.6] * len(time)
    e = [0.6 + 0.016e9 * max(value - 5e-9, 0.0) for value in time]
    fire_n = step_signal(time, 11.5e-9, 1.2, 0.0)
    with pytest.raises(MeasureError, match="wrong side"):
        schmitt_threshold(time, e, mid, fire_n, 1.2, 1e-9, high=False)


def test_firing_delay_of_each_sense():
    time = grid(10e-9, 5e-12)
    mid = [0.6] * len(time)
    e_up = step_signal(time, 2e-9, 0.6, 0.9)
    e_down = step_signal(time, 3e-9, 0.6, 0.3)
    fire_h_n = step_signal(time, 2.25e-9, 1.2, 0.0)
    fire_l_n = step_signal(time, 3.4e-9, 1.2, 0.0)
    assert firing_delay(time, e_up, mid, fire_h_n, 1.2, 1e-9, 0.1, high=True) == pytest.approx(0.25e-9, abs=10e-12)
    assert firing_delay(time, e_down, mid, fire_l_n, 1.2, 1e-9, 0.1, high=False) == pytest.approx(0.4e-9, abs=10e-12)


def test_firing_before_the_crossing_fails():
    time = grid(10e-9, 5e-12)
    mid = [0.6] * len(time)
    e_up = step_signal(time, 2e-9, 0.6, 0.9)
    fire_h_n = step_signal(time, 1.5e-9, 1.2, 0.0)
    with pytest.raises(MeasureError, match="before E crossed"):
        firing_delay(time, e_up, mid, fire_h_n, 1.2, 1e-9, 0.1, high=True)


def test_model_firing_delay_counts_from_the_model_crossing():
    step = 2e-12
    count = int(4e-9 / step)
    front = {"FE_GAIN": 0.7, "FE_TAU_HP": 1.5e-9, "FE_TAU_LP": 0.1e-9}
    current = coil_current(PULSE, 1.0, count, step=step)
    shape = frontend(current, 1.5e-9, 0.1e-9, 0.3, step=step)
    crossed = 10e-9 + next(index for index, value in enumerate(shape) if 0.7 * value > 0.1) * step

    time = grid(20e-9, 5e-12)
    fire_n = step_signal(time, crossed + 0.3e-9, 1.2, 0.0)
    delay = model_firing_delay(time, fire_n, 1.2, 10e-9, current, front, 0.3, 0.1, 1.0, step=step)
    assert delay == pytest.approx(0.3e-9, abs=10e-12)
    with pytest.raises(MeasureError, match="before the model"):
        model_firing_delay(time, step_signal(time, crossed - 0.1e-9, 1.2, 0.0), 1.2, 10e-9, current, front, 0.3,
                           0.1, 1.0, step=step)
    with pytest.raises(MeasureError, match="never crosses"):
        model_firing_delay(time, fire_n, 1.2, 10e-9, current, front, 0.3, 2.0, 1.0, step=step)


def test_blanking_counts_from_the_firing():
    time = grid(10e-9, 5e-12)
    fire_n = step_signal(time, 1.9e-9, 1.2, 0.0)
    blank = [1.2 if 2e-9 <= value < 3.2e-9 else 0.0 for value in time]
    assert blanking_width(time, fire_n, blank, 1.2, 1e-9) == pytest.approx(1.3e-9, abs=10e-12)
    with pytest.raises(MeasureError):
        blanking_width(time, fire_n, [0.0] * len(time), 1.2, 1e-9)


def test_latch_delay_of_each_sense():
    time = grid(10e-9, 5e-12)
    fire_n = step_signal(time, 2e-9, 1.2, 0.0)
    out = step_signal(time, 2.3e-9, 0.0, 1.2)
    assert latch_delay(time, fire_n, out, 1.2, 1e-9, rising=True) == pytest.approx(0.3e-9, abs=10e-12)
    with pytest.raises(MeasureError):
        latch_delay(time, fire_n, out, 1.2, 1e-9, rising=False)


def test_edges_in_either_order():
    time = grid(20e-9, 10e-12)
    rising_first = [3.3 if 2e-9 <= value < 12e-9 else 0.0 for value in time]
    falling_first = [0.0 if 2e-9 <= value < 12e-9 else 3.3 for value in time]
    assert isolated_edges(time, rising_first, 3.3) == pytest.approx((2e-9, 12e-9), abs=10e-12)
    assert isolated_edges(time, falling_first, 3.3) == pytest.approx((12e-9, 2e-9), abs=10e-12)


def test_edges_without_a_falling_edge_fail():
    time = grid(20e-9, 10e-12)
    with pytest.raises(MeasureError, match="no rising and falling edge"):
        isolated_edges(time, step_signal(time, 2e-9, 0.0, 3.3), 3.3)


# ----------------------------------------------------------------------------
# Inputs and parameter file
# ----------------------------------------------------------------------------

def test_garbled_block_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(CASES / "model_blocks_garbled.dat", COLUMNS)


def test_block_table_without_e_fails():
    with pytest.raises(MeasureError, match="no column e_node"):
        read_table(CASES / "model_blocks_no_e.dat", COLUMNS)


def test_parameter_file_lists_every_name_once():
    values = {name: float(number + 1) for number, name in enumerate(NAMES)}
    text = parameter_file(values, "slow_cold")
    lines = text.splitlines()
    assert lines[1].startswith("// slow_cold.svh")
    assert "Generated by bench/model.py" in lines[3]
    declared = [line for line in lines if line.startswith("localparam real ")]
    assert [line.split()[2] for line in declared] == NAMES
    assert len({line.index("=") for line in declared}) == 1
    assert "localparam real TX_T_A       = 2;" in text


def test_parameter_file_without_a_value_fails():
    values = {name: 1.0 for name in NAMES if name != "RX_W_B_L"}
    with pytest.raises(MeasureError, match="RX_W_B_L"):
        parameter_file(values, "tt")


def test_parameter_file_reads_back():
    values = {name: 1.5e-10 * (number + 1) for number, name in enumerate(NAMES)}
    back = read_parameter_file(parameter_file(values, "tt"))
    assert back.keys() == values.keys()
    assert all(abs(back[name] / values[name] - 1) < 1e-5 for name in NAMES)


def test_garbled_parameter_file_fails():
    text = parameter_file({name: 1.0 for name in NAMES}, "tt").replace("FE_GAIN      = 1;", "FE_GAIN      = one;")
    with pytest.raises(MeasureError, match="line .* is not a parameter"):
        read_parameter_file(text)


def test_parameter_file_without_a_line_fails():
    text = "\n".join(line for line in parameter_file({name: 1.0 for name in NAMES}, "tt").splitlines()
                     if "RX_T_D_L" not in line)
    with pytest.raises(MeasureError, match="RX_T_D_L"):
        read_parameter_file(text)


def test_largest_change_in_either_order():
    committed = {name: 2.0 for name in NAMES}
    fresh = dict(committed, FE_GAIN=2.1, RX_W_B_H=1.8, COUPLING=4.0)
    assert largest_change(fresh, committed) == ("RX_W_B_H", pytest.approx(10.0))
    assert largest_change(committed, fresh)[0] == "RX_W_B_H"
    assert largest_change(committed, fresh)[1] == pytest.approx(100 * 0.2 / 1.8)
    assert largest_change(committed, committed) == (NAMES[0], 0.0)
