# ============================================================================
# step.py    Filter figures from a step response
# ============================================================================
import numpy as np

from .waveform import WaveformError, window_mean


def step_figures(time, output, reference, t_step, cycle, frequency=1e3):
    """Time constant, -3 dB corner and response at one frequency of a settled step.

    The output is averaged over whole filter cycles before the step and at the end
    of the record.  The response is the Fourier transform of the step's derivative,
    so the record must end settled.
    """
    relative = output - reference
    before = window_mean(time, relative, t_step - 8 * cycle, t_step)
    after = window_mean(time, relative, time[-1] - 8 * cycle, time[-1])
    height = after - before
    if abs(height) < 1e-6:
        raise WaveformError("no step at the output")

    # time constant: first crossing of 63.2 %
    shape = (relative - before) / height
    late = time > t_step
    crossing = np.nonzero(late & (shape >= 1 - np.exp(-1)))[0]
    if crossing.size == 0:
        raise WaveformError("output never reaches 63 % of its step")
    k = crossing[0]
    t63 = np.interp(1 - np.exp(-1), shape[k - 1:k + 1], time[k - 1:k + 1])
    tau = t63 - t_step

    # frequency response from the step, integrated exactly over each linear piece: F
    # moves in steps at each transfer, and a sampled derivative overstates those
    grid = np.concatenate([[t_step], time[late]])
    rise = np.diff(np.interp(grid, time, shape))
    start = grid[:-1] - t_step
    span = np.diff(grid)

    def response(f):
        phase = 2 * np.pi * f * span
        held = np.ones_like(phase, dtype=complex)
        moving = phase > 0
        held[moving] = (1 - np.exp(-1j * phase[moving])) / (1j * phase[moving])
        return np.sum(rise * np.exp(-2j * np.pi * f * start) * held)

    frequencies = np.logspace(2, 6, 400)
    magnitude = np.abs([response(f) for f in frequencies])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise WaveformError("no -3 dB point below 1 MHz")
    j = below[0]
    corner = np.exp(np.interp(-3.0103, 20 * np.log10(magnitude[j - 1:j + 1][::-1]),
                              np.log(frequencies[j - 1:j + 1][::-1])))

    return {
        "offset": before,
        "height": height,
        "tau": tau,
        "corner": corner,
        "response": abs(response(frequency)),
    }


def running_mean(time, output, cycle, width=400):
    """One-cycle running mean of output on a uniform grid, NaN for the first cycle."""
    grid = np.arange(time[0], time[-1], cycle / width)
    smooth = np.interp(grid, time, output)
    kernel = np.ones(width) / width
    averaged = np.convolve(smooth, kernel, mode="full")[:grid.size]
    averaged[:width] = np.nan
    return grid, averaged


def tail_fit(time, output, t_step, t_end, cycle=8e-6, start=0.5):
    """Final level, time constant and fit error of a single-pole tail a + b*exp(-t/tau),
    fitted to the one-cycle running mean over the window from `start` of the way
    after t_step to t_end."""
    grid, averaged = running_mean(time, output, cycle)
    late = (grid >= t_step + start * (t_end - t_step)) & (grid <= t_end) & np.isfinite(averaged)
    if np.count_nonzero(late) < 10:
        raise WaveformError("no tail to fit before the end of the window")
    t = grid[late] - t_step
    y = averaged[late]
    span = t_end - t_step
    best = None
    for tau in np.geomspace(cycle / 4, 20 * span, 800):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        error = np.sqrt(np.mean((basis @ coefficients - y) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    error, tau, (final, amplitude) = best
    if not cycle / 4 < tau < 20 * span:
        raise WaveformError("the tail is not exponential")
    return final, tau, error, amplitude * np.exp(-span / tau)


def settling_time(time, output, t_step, t_end, band, cycle=8e-6, extrapolate=False):
    """Time from t_step until output, averaged over one filter cycle, stays within
    band of its final level.

    The final level is the mean over the last cycle before t_end, and then the last
    quarter of the window must be inside the band.  With extrapolate, it is the level
    that the tail fitted over the window's second half approaches, so the window may
    end soon after the output settles: the fit must then match within a tenth of the
    band, the tail left at t_end must be under half the band, and the output must stay
    inside the band for the last two cycles.
    """
    grid, averaged = running_mean(time, output, cycle)
    if extrapolate:
        final, _, error, left = tail_fit(time, output, t_step, t_end, cycle)
        if error > 0.1 * band or abs(left) > 0.5 * band:
            raise WaveformError("output not settled by the end of its window")
        latest = t_end - 2 * cycle
    else:
        final = window_mean(time, output, t_end - cycle, t_end)
        latest = t_end - 0.25 * (t_end - t_step)
    inside = (grid > t_step + cycle) & (grid <= t_end)
    outside = np.nonzero(inside & ~(np.abs(averaged - final) <= band))[0]
    if outside.size == 0:
        return cycle
    k = outside[-1]
    if grid[k] > latest:
        raise WaveformError("output not settled by the end of its window")
    return grid[k + 1] - t_step


def first_crossing(time, signal, level, after, rising):
    """First time after `after` that signal crosses level in the given direction."""
    above = signal >= level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if edges.size == 0:
        raise WaveformError("no crossing of %g after %g s" % (level, after))
    k = edges[0]
    return np.interp(level, signal[k:k + 2] if rising else signal[k:k + 2][::-1],
                     time[k:k + 2] if rising else time[k:k + 2][::-1])
