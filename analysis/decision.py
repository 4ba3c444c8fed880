# ============================================================================
# decision.py    One search decision from the decision bench
# ============================================================================
from .step import first_crossing, settling_time
from .waveform import run_post, window_mean

# code steps of the bench: (time, end of its window, F rising)
# The windows end about six time constants after the step at ss_cold, so the settled
# level is extrapolated from each window's tail rather than read at its end.
STEPS = ((160e-6, 400e-6, True), (400e-6, 640e-6, False))
BAND = 0.6e-3
THRESHOLD = 0.6
CYCLE = 8e-6


def decision_time(wave, start, end, rising, band=BAND, threshold=THRESHOLD):
    """Trim step to settled F and tripped comparator, whichever is later."""
    time = wave["time"]
    settle = settling_time(time, wave["v(xdut.f)"], start, end, band, extrapolate=True)
    trip = first_crossing(time, wave["v(out)"], threshold, start, rising=not rising) - start
    return max(settle, trip), settle, trip


def settled_level(wave, end, cycle=CYCLE):
    """F - VREF over the last filter cycle before end, the level that the settling
    time is measured against."""
    time = wave["time"]
    return window_mean(time, wave["v(xdut.f)"] - wave["v(vref)"], end - cycle, end)


def figures(wave):
    results = [decision_time(wave, *step) for step in STEPS]
    return {
        "t_decision_us": max(r[0] for r in results) * 1e6,
        "t_settle_us": max(r[1] for r in results) * 1e6,
        "t_trip_us": max(r[2] for r in results) * 1e6,
        "f_settled_mv": [settled_level(wave, end) * 1e3 for _, end, _ in STEPS],
    }


if __name__ == "__main__":
    run_post("decision", "decision.dat", figures)
