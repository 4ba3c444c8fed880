# ============================================================================
# test_analysis.py    Known answers for the waveform measurements
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from analysis.decision import STEPS, decision_time, figures as decision_figures
from analysis.step import first_crossing, settling_time, step_figures
from analysis.waveform import WaveformError, read_table, window_mean

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def first_order(tau, t_step, height, offset=0.0, stop=600e-6, points=60001):
    time = np.linspace(0, stop, points)
    rise = np.where(time > t_step, 1 - np.exp(-(time - t_step) / tau), 0.0)
    return time, offset + height * rise


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


# waveform tables

def test_read_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-5, 20)
    write_table(tmp_path / "w.dat", {"time": time, "v(a)": 2 * time})
    wave = read_table(tmp_path / "w.dat")
    assert np.allclose(wave["v(a)"], 2 * time)


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "missing.dat"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(WaveformError):
        read_table(os.path.join(CASES, name))


def test_read_table_keeps_the_later_of_repeated_points(tmp_path):
    time = np.array([0, 1, 2, 2, 3, 4, 4, 5, 6, 7, 8, 9]) * 1e-6
    value = np.array([0, 1, 2, 7, 3, 4, 9, 5, 6, 7, 8, 9], dtype=float)
    write_table(tmp_path / "w.dat", {"time": time, "v(a)": value})
    wave = read_table(tmp_path / "w.dat")
    assert np.all(np.diff(wave["time"]) > 0)
    assert wave["v(a)"][2] == 7 and wave["v(a)"][4] == 9
    assert wave["v(a)"].size == 10


def test_step_figures_with_repeated_points(tmp_path):
    tau = 32e-6
    time, output = first_order(tau, 200e-6, 0.1, offset=0.302, points=6001)
    repeat = np.sort(np.concatenate([np.arange(6001), np.arange(0, 6001, 40)]))
    write_table(tmp_path / "w.dat", {"time": time[repeat], "v(f)": output[repeat],
                                     "v(vref)": np.full(repeat.size, 0.3)})
    wave = read_table(tmp_path / "w.dat")
    figures = step_figures(wave["time"], wave["v(f)"], wave["v(vref)"], 200e-6, 8e-6)
    assert figures["tau"] == pytest.approx(tau, rel=0.01)
    assert figures["height"] == pytest.approx(0.1, rel=1e-3)
    assert np.isfinite(figures["corner"])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert window_mean(time, time, 2.5, 7.5) == pytest.approx(5.0)
    with pytest.raises(WaveformError):
        window_mean(time, time, 5, 11)


# step response

@pytest.mark.parametrize("height", [0.1, -0.1])
def test_step_figures_first_order(height):
    tau = 32e-6
    time, output = first_order(tau, 200e-6, height, offset=0.302)
    reference = np.full_like(time, 0.3)
    figures = step_figures(time, output, reference, 200e-6, 8e-6)
    corner = 1 / (2 * np.pi * tau)
    assert figures["offset"] == pytest.approx(2e-3, abs=1e-6)
    assert figures["height"] == pytest.approx(height, rel=1e-3)
    assert figures["tau"] == pytest.approx(tau, rel=0.01)
    assert figures["corner"] == pytest.approx(corner, rel=0.02)
    assert figures["response"] == pytest.approx(1 / np.hypot(1, 1e3 / corner), rel=0.005)


def staircase(t_step, delay, period, pole, stop=600e-6):
    """F of a sampled first-order low-pass: a jump of (1 - pole) * pole**k at each
    transfer, 1 ns long, on a 100 ns grid with two points at each jump."""
    jumps = t_step + delay + period * np.arange(int((stop - t_step - delay) / period))
    time = np.union1d(np.arange(0, stop, 100e-9), np.concatenate([jumps, jumps + 1e-9]))
    sizes = (1 - pole) * pole ** np.arange(jumps.size)
    ramps = np.clip((time[:, None] - jumps[None, :]) / 1e-9, 0, 1)
    return time, ramps @ sizes


def held_response(f, delay, period, pole):
    turn = np.exp(-2j * np.pi * f * period)
    return abs((1 - pole) * np.exp(-2j * np.pi * f * delay) / (1 - pole * turn))


def test_step_figures_of_a_staircase():
    delay, period, pole = 2.3e-6, 4e-6, np.exp(-4 / 20)
    time, rise = staircase(100e-6, delay, period, pole)
    output = 0.3 + 0.1 * rise
    figures = step_figures(time, output, np.full_like(time, 0.3), 100e-6, 8e-6)
    assert figures["response"] == pytest.approx(held_response(1e3, delay, period, pole), rel=1e-3)
    frequencies = np.logspace(3, 5, 20001)
    magnitude = held_response(frequencies, delay, period, pole)
    corner = frequencies[np.nonzero(magnitude < 1 / np.sqrt(2))[0][0]]
    assert figures["corner"] == pytest.approx(corner, rel=0.005)


def test_step_figures_needs_a_step():
    time = np.linspace(0, 600e-6, 1000)
    flat = np.full_like(time, 0.3)
    with pytest.raises(WaveformError):
        step_figures(time, flat, flat, 200e-6, 8e-6)


def averaged_settle(tau, height, band, cycle=8e-6):
    # a one-cycle running mean of an exponential tail is the tail times this gain
    gain = tau / cycle * (np.exp(cycle / tau) - 1)
    return tau * np.log(height * gain / band)


def test_settling_time_of_an_exponential():
    tau = 30e-6
    time, output = first_order(tau, 100e-6, 0.05, stop=500e-6, points=200001)
    settle = settling_time(time, output, 100e-6, 500e-6, 0.6e-3)
    assert settle == pytest.approx(averaged_settle(tau, 0.05, 0.6e-3), rel=0.01)


def test_settling_time_ignores_chopper_ripple():
    tau = 30e-6
    time, output = first_order(tau, 100e-6, 0.05, stop=500e-6, points=200001)
    ripple = 1e-3 * np.sign(np.sin(2 * np.pi * 250e3 * time))
    settle = settling_time(time, output + ripple, 100e-6, 500e-6, 0.6e-3)
    assert settle == pytest.approx(averaged_settle(tau, 0.05, 0.6e-3), rel=0.02)


def test_settling_time_fails_when_unsettled():
    time, output = first_order(300e-6, 100e-6, 0.05, stop=500e-6)
    with pytest.raises(WaveformError):
        settling_time(time, output, 100e-6, 500e-6, 0.6e-3)


def test_first_crossing_tells_edges_apart():
    time = np.linspace(0, 4, 401)
    square = np.where((time > 1) & (time < 3), 1.2, 0.0)
    assert first_crossing(time, square, 0.6, 0, rising=True) == pytest.approx(1.0, abs=0.011)
    assert first_crossing(time, square, 0.6, 0, rising=False) == pytest.approx(3.0, abs=0.011)
    with pytest.raises(WaveformError):
        first_crossing(time, square, 0.6, 3.5, rising=True)


# decision

def decision_wave(tau_up, tau_down):
    (rise, fall, _), (_, end, _) = STEPS
    time = np.linspace(0, end, int(end / 10e-9) + 1)
    up = np.where(time > rise, 1 - np.exp(-(time - rise) / tau_up), 0.0)
    down = np.where(time > fall, 1 - np.exp(-(time - fall) / tau_down), 0.0)
    level = 0.42 + 0.06 * up - 0.06 * down
    out = np.where(level < 0.45, 1.2, 0.0)
    return {"time": time, "v(xdut.f)": level, "v(out)": out}


@pytest.mark.parametrize("taus", [(20e-6, 30e-6), (30e-6, 20e-6)])
def test_decision_picks_the_slower_step(taus):
    wave = decision_wave(*taus)
    up = decision_time(wave, *STEPS[0])[0]
    down = decision_time(wave, *STEPS[1])[0]
    slow = averaged_settle(max(taus), 0.06, 0.6e-3)
    assert max(up, down) == pytest.approx(slow, rel=0.01)
    assert (up > down) == (taus[0] > taus[1])


def test_decision_reads_a_slow_step_against_its_extrapolated_level():
    # 40 us leaves 0.15 mV of tail at the window's end, which a level read there
    # would take as settled, and the decision would read about 12 us short
    wave = decision_wave(40e-6, 20e-6)
    up = decision_time(wave, *STEPS[0])[0]
    assert up == pytest.approx(averaged_settle(40e-6, 0.06, 0.6e-3), rel=0.01)


def test_decision_fails_when_a_window_ends_unsettled():
    wave = decision_wave(70e-6, 20e-6)
    with pytest.raises(WaveformError):
        decision_time(wave, *STEPS[0])


def test_decision_trip_edge_matters():
    wave = decision_wave(20e-6, 20e-6)
    settle, trip = decision_time(wave, *STEPS[0])[1:]
    assert trip == pytest.approx(20e-6 * np.log(2), rel=0.01)
    assert trip < settle


def with_reference(wave):
    """VREF rising 5 mV over the record, so that F alone reads wrong."""
    end = STEPS[-1][1]
    wave["v(vref)"] = 0.3 + 5e-3 * wave["time"] / end
    return wave


def expected_levels_mv():
    (rise, fall, _), (_, end, _) = STEPS
    middle = lambda stop: 5 * (stop - 4e-6) / end
    up = 120 + 60 * (1 - np.exp(-(fall - 4e-6 - rise) / 20e-6)) - middle(fall)
    down = 120 + 60 * np.exp(-(end - 4e-6 - fall) / 30e-6) - middle(end)
    return up, down


def test_settled_level_at_the_end_of_each_window():
    levels = decision_figures(with_reference(decision_wave(20e-6, 30e-6)))["f_settled_mv"]
    assert levels == pytest.approx(expected_levels_mv(), abs=1e-3)


def test_decision_post_prints_each_window_in_order(tmp_path):
    write_table(tmp_path / "decision.dat", with_reference(decision_wave(20e-6, 30e-6)))
    run = subprocess.run([sys.executable, "-m", "analysis.decision"], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0
    printed = [line.split(" = ") for line in run.stdout.splitlines()]
    levels = [float(value) for key, value in printed if key == "f_settled_mv"]
    assert levels == pytest.approx(expected_levels_mv(), abs=1e-3)
    assert [key for key, _ in printed].count("t_decision_us") == 1


def test_decision_post_needs_the_reference(tmp_path):
    wave = decision_wave(20e-6, 30e-6)
    write_table(tmp_path / "decision.dat", wave)
    run = subprocess.run([sys.executable, "-m", "analysis.decision"], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_settled_level_needs_the_whole_window():
    wave = with_reference(decision_wave(20e-6, 30e-6))
    end = STEPS[-1][1]
    short = {name: column[wave["time"] < end - 5e-6] for name, column in wave.items()}
    with pytest.raises(WaveformError):
        decision_figures(short)


# command-line runs fail on bad input

@pytest.mark.parametrize("module", ["analysis.filter", "analysis.decision"])
def test_post_scripts_fail_without_data(module, tmp_path):
    run = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_filter_figures_refer_offset_to_the_input():
    from analysis.filter import figures

    tau = 32e-6
    time, output = first_order(tau, 200e-6, 0.1, offset=0.2995, stop=460e-6)
    wave = {"time": time, "v(xdut.f)": output, "v(vref)": np.full_like(time, 0.3)}
    result = figures(wave)
    assert result["gain"] == pytest.approx(100, rel=1e-3)
    assert result["f_offset_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert result["offset_uv"] == pytest.approx(-5.0, rel=1e-2)
