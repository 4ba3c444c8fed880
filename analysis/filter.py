# ============================================================================
# filter.py    Gain and filter figures from the F step response
# ============================================================================
from .step import step_figures
from .waveform import run_post

STEP = 200e-6
INPUT = 1e-3
CYCLE = 8e-6


def figures(wave):
    step = step_figures(wave["time"], wave["v(xdut.f)"], wave["v(vref)"], STEP, CYCLE)
    return {
        "gain": step["height"] / INPUT,
        "f_corner_khz": step["corner"] / 1e3,
        "tau_us": step["tau"] * 1e6,
        "response_1k_pct": step["response"] * 100,
        "f_offset_mv": step["offset"] * 1e3,
        "offset_uv": step["offset"] / step["height"] * INPUT * 1e6,
    }


if __name__ == "__main__":
    run_post("filter", "filter.dat", figures)
