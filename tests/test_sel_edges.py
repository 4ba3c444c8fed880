# ============================================================================
# test_sel_edges.py    Known answers for the select-edge measurement
# ============================================================================
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "sel_edges.sp")
SCRIPT = os.path.join(ROOT, "benches", "lib", "sel_edges.ctl")


def measure(tmp_path, lag1, lag2, swing=1.2):
    text = open(DECK).read().replace("CONTROL_SCRIPT", SCRIPT)
    text = re.sub(r"^\.param .*$", f".param lag1={lag1} lag2={lag2} swing={swing}", text, flags=re.M)
    (tmp_path / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    figures = dict(re.findall(r"^(sel_\w+) = (\S+)$", done.stdout, flags=re.M))
    return done.returncode, done.stdout, {name: float(value) for name, value in figures.items()}


# the phase's 50 % point falls 0.1 ns after the select source's, so each lag reads 0.1 ns short
@pytest.mark.parametrize("lag1, lag2", [("3n", "7n"), ("7n", "3n")])
def test_least_lag_in_both_orders(tmp_path, lag1, lag2):
    code, _, figures = measure(tmp_path, lag1, lag2)
    assert code == 0
    assert figures["sel_after_ns"] == pytest.approx(2.9, abs=0.1)
    assert figures["sel_before_us"] == pytest.approx(2.013, abs=0.001)


def test_edge_inside_its_phase_reads_negative(tmp_path):
    code, _, figures = measure(tmp_path, "3n", "-2n")
    assert code == 0
    assert figures["sel_after_ns"] == pytest.approx(-2.1, abs=0.1)


def test_missing_edges_fail(tmp_path):
    code, output, figures = measure(tmp_path, "3n", "7n", swing=0)
    assert code != 0
    assert "select edges missing" in output
    assert "sel_after_ns" not in figures
