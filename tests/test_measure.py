import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_columns(path, time, *vectors):
    rows = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(path, rows)
    return path


# linearity

def test_ideal_ramp_has_no_error():
    codes = np.arange(256)
    figures = measure.linearity(codes, 0.25 + codes * 1.953e-3)
    assert figures["dnl_lsb"] < 1e-9 and figures["inl_lsb"] < 1e-9
    assert figures["fs_v"] == pytest.approx(255 * 1.953e-3)


def test_half_lsb_jump_at_the_msb():
    codes = np.arange(256)
    out = codes * 1e-3 + np.where(codes >= 128, 0.5e-3, 0)
    figures = measure.linearity(codes, out)
    assert figures["dnl_lsb"] == pytest.approx(1.5 / (255.5 / 255) - 1, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(128.5 / (255.5 / 255) - 128, rel=1e-6)
    assert figures["worst_dnl_code"] == 128


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.6e-3), (-0.6e-3, 0.3e-3)])
def test_worst_dnl_in_both_orders(first, second):
    codes = np.arange(256)
    steps = np.full(255, 1e-3)
    steps[49] += first
    steps[199] += second
    out = np.concatenate([[0.0], np.cumsum(steps)])
    lsb = (255e-3 - 0.3e-3) / 255
    assert measure.linearity(codes, out)["dnl_lsb"] == pytest.approx(1 - 0.4e-3 / lsb, rel=1e-6)
    assert measure.linearity(codes, out)["worst_dnl_code"] == (50 if first < 0 else 200)


def staircase(step=0.025):
    """A code scale from 0 to 255.25 with OUT on a 1 mV/code line, off by 5 V away from the whole codes."""
    code = np.round(np.arange(0, 255.25 + step / 2, step), 10)
    return code, np.where(np.abs(code - np.round(code)) < 1e-6, code * 1e-3, 5.0)


def test_integer_codes_of_a_finer_scale():
    code, out = staircase()
    codes, values = measure.integer_codes(code, out)
    assert np.array_equal(codes, np.arange(256)) and np.max(values) == pytest.approx(0.255)
    assert measure.linearity(codes, values)["dnl_lsb"] < 1e-9


def test_integer_codes_interpolate_between_points():
    code = np.array([0.0, 0.04, 0.98, 1.02, 1.97, 2.01])
    codes, values, twice = measure.integer_codes(code, code * 1e-3, code * 2e-3)
    assert np.array_equal(codes, [0, 1, 2])
    assert values == pytest.approx([0, 1e-3, 2e-3]) and twice == pytest.approx([0, 2e-3, 4e-3])


def test_scale_with_a_gap_at_a_code_fails():
    code, out = staircase()
    keep = np.abs(code - 100) > 0.06
    with pytest.raises(measure.MeasureError, match="code 100"):
        measure.integer_codes(code[keep], out[keep])


def test_scale_that_falls_or_starts_late_fails():
    code, out = staircase()
    with pytest.raises(measure.MeasureError):
        measure.integer_codes(code[::-1], out[::-1])
    with pytest.raises(measure.MeasureError):
        measure.integer_codes(code[8:], out[8:])


def test_short_scale_fails_in_linearity():
    code, out = staircase()
    keep = code < 200.5
    with pytest.raises(measure.MeasureError):
        measure.linearity(*measure.integer_codes(code[keep], out[keep]))


def test_linearity_refuses_a_short_or_falling_sweep():
    with pytest.raises(measure.MeasureError):
        measure.linearity(np.arange(100), np.arange(100) * 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.linearity(np.arange(256), -np.arange(256) * 1e-3)


def test_linearity_flags_a_missing_code_step_as_not_monotonic():
    codes = np.arange(256)
    out = codes * 1e-3
    out[129] = out[128]
    assert measure.linearity(codes, out)["monotonic"] == 0


# step

def exponential_step(rise_tau, fall_tau, delay=1e-9):
    period = 31.25e-9
    time = np.arange(0, 500e-9, 10e-12)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    up, down = 4 * period, 10 * period
    msb = np.where((time > up + delay) & (time < down + delay), 1.2, 0.0)
    out = np.full_like(time, 0.25)
    rising = (time >= up + delay) & (time < down + delay)
    out[rising] = 0.748 - 0.498 * np.exp(-(time[rising] - up - delay) / rise_tau)
    level = 0.748 - 0.498 * np.exp(-(down - up) / rise_tau)
    falling = time >= down + delay
    out[falling] = 0.25 + (level - 0.25) * np.exp(-(time[falling] - down - delay) / fall_tau)
    return time, out, clock, msb, kicks(time, [(up + delay, 20e-3), (down + delay, -35e-3)])


def kicks(time, events, tau=1e-9):
    """SUM less VCM: a decaying kick of the given height after each event."""
    error = np.zeros_like(time)
    for start, height in events:
        error += np.where(time >= start, height * np.exp(-(time - start) / tau), 0)
    return error


def expected_settle(tau, delay=1e-9, swing=0.498):
    return delay + tau * math.log(swing / 0.98e-3)


@pytest.mark.parametrize("rise_tau, fall_tau", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_step_takes_the_slower_direction(tmp_path, rise_tau, fall_tau):
    time, out, clock, msb, sum_error = exponential_step(rise_tau, fall_tau)
    figures = measure.step(write_columns(tmp_path / "step.dat", time, out, clock, msb, sum_error), 0.98e-3, 150e-9)
    assert figures["t_settle_ns"] == pytest.approx(expected_settle(max(rise_tau, fall_tau)) * 1e9, rel=0.01)
    assert figures["t_rise_ns"] == pytest.approx(expected_settle(rise_tau) * 1e9, rel=0.01)
    assert figures["t_fall_ns"] == pytest.approx(expected_settle(fall_tau) * 1e9, rel=0.01)


@pytest.mark.parametrize("first, second", [(20e-3, -35e-3), (-35e-3, 20e-3)])
def test_sum_excursion_is_the_larger_kick_in_both_orders(tmp_path, first, second):
    time, out, clock, msb, _ = exponential_step(2e-9, 2e-9)
    edges = measure.update_edges(time, clock, msb, 0.6)
    sum_error = kicks(time, [(edges[0] + 1e-9, first), (edges[1] + 1e-9, second)])
    figures = measure.step(write_columns(tmp_path / "step.dat", time, out, clock, msb, sum_error), 0.98e-3, 150e-9)
    assert figures["sum_excursion_mv"] == pytest.approx(35, rel=0.01)


def test_settling_counts_from_the_clock_edge_not_the_data():
    time = np.arange(0, 100e-9, 10e-12)
    out = np.where(time < 20e-9, 0.25, 0.748 - 0.498 * np.exp(-(time - 20e-9) / 2e-9))
    assert measure.settling_time(time, out, 15e-9, 90e-9, 0.98e-3) == pytest.approx(5e-9 + 2e-9 * math.log(0.498 / 0.98e-3), rel=0.01)


def test_settling_window_outside_the_run_fails():
    time = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.zeros_like(time), 50e-9, 200e-9, 1e-3)


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.dat", 1)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / "garbled_wrdata.dat", 1)


def test_wrong_column_count_fails(tmp_path):
    time = np.arange(10.0)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(write_columns(tmp_path / "two.dat", time, time, time), 3)


def test_command_line_prints_figures(tmp_path, capsys):
    codes = np.arange(256.0)
    sum_error = np.where(codes == 200, -0.3e-3, 0.1e-3)
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                   "Note: Starting source stepping\nNote: Simulation executed from .control section\n")
    measure.main(["linearity", str(write_columns(tmp_path / "lin.dat", codes * 2e-6, codes, 0.25 + codes * 1.953e-3,
                                                 sum_error)), str(log)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dnl_lsb"]) < 1e-9 and float(figures["fs_v"]) == pytest.approx(0.498015)
    assert float(figures["sum_error_mv"]) == pytest.approx(0.3)
    assert int(figures["solver_fallbacks"]) == 2


def test_clean_log_has_no_fallbacks(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 256\nNote: Simulation executed from .control section\n")
    assert measure.solver_fallbacks(log) == 0


def test_unfinished_or_missing_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\n")
    with pytest.raises(measure.MeasureError):
        measure.solver_fallbacks(log)
    with pytest.raises(measure.MeasureError):
        measure.solver_fallbacks(tmp_path / "absent.log")


# self-test run

def bist_run(levels, pass_at=3903e-9, enable_at=503e-9, end=3950e-9):
    """OUT at each step's level, changing 1 ns after each test clock edge, window 0.35 to 0.45 V."""
    time = np.arange(0, end, 0.5e-9)
    clock = np.where(((time - 2e-9) % 100e-9) < 50e-9, 1.2, 0.0)
    clock[time < 2e-9] = 0.0
    enable = np.where(time > enable_at, 1.2, 0.0)
    out = np.full_like(time, 0.6)
    for number, level in enumerate(levels, 1):
        begin = enable_at if number == 1 else 2e-9 + (number + 4) * 100e-9 + 1e-9
        out[time > begin] = level
    passed = np.where(time > pass_at, 1.2, 0.0) if pass_at else np.zeros_like(time)
    return time, out, clock, enable, passed, np.zeros_like(time), np.full_like(time, 0.35), np.full_like(time, 0.45)


def good_levels():
    return [0.40] * 32 + [0.30, 0.50]


def run_bist(tmp_path, run):
    time, *vectors = run
    return measure.bist(write_columns(tmp_path / "bist.dat", time, *vectors))


def test_bist_counts_clocks_and_margin(tmp_path):
    levels = good_levels()
    levels[16] = 0.447
    lines, figures = run_bist(tmp_path, bist_run(levels))
    assert figures["pass_clocks"] == 34 and figures["pass_delay_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["margin_mv"] == pytest.approx(3.0, abs=0.01)
    assert len(lines) == 34 and "expected below" in lines[32] and "expected above" in lines[33]


@pytest.mark.parametrize("early, late", [(0.354, 0.444), (0.356, 0.446)])
def test_bist_margin_in_both_orders(tmp_path, early, late):
    levels = good_levels()
    levels[1], levels[29] = early, late
    _, figures = run_bist(tmp_path, bist_run(levels))
    assert figures["margin_mv"] == pytest.approx(4.0, abs=0.01)


def test_bist_guard_step_on_the_wrong_side_is_negative(tmp_path):
    levels = good_levels()
    levels[32] = 0.46
    _, figures = run_bist(tmp_path, bist_run(levels))
    assert figures["margin_mv"] == pytest.approx(-110.0, abs=0.01)


def test_bist_samples_before_the_edge(tmp_path):
    levels = good_levels()
    levels[9] = 0.449
    _, figures = run_bist(tmp_path, bist_run(levels))
    assert figures["margin_mv"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("pass_at, clocks", [(3803e-9, 33), (4003e-9, 35), (3902.5e-9, 34)])
def test_bist_counts_a_verdict_one_clock_early_or_late(tmp_path, pass_at, clocks):
    time, *vectors = bist_run(good_levels(), pass_at=pass_at, end=4100e-9)
    vectors[0] = np.where(time > 3700e-9, 0.40, vectors[0])
    assert measure.bist(write_columns(tmp_path / "bist.dat", time, *vectors))[1]["pass_clocks"] == clocks


def test_bist_without_pass_fails(tmp_path):
    time, *vectors = bist_run(good_levels(), pass_at=None)
    path = write_columns(tmp_path / "bist.dat", time, *vectors)
    assert "pass_clocks" not in measure.bist(path)[1]
    with pytest.raises(measure.MeasureError):
        measure.main(["bist", str(path)])


def test_bist_refuses_a_second_start(tmp_path):
    time, out, clock, enable, *rest = bist_run(good_levels())
    enable[(time > 1000e-9) & (time < 1100e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.bist(write_columns(tmp_path / "bist.dat", time, out, clock, enable, *rest))
