"""Tests of the datasheet plot scripts."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run(script, *args):
    """Run a plot script; returns (exit status, stdout, stderr)."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), *args],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    return dict(line.split(" = ", 1) for line in stdout.splitlines() if " = " in line)


def case(*parts):
    return os.path.join(CASES, *parts)


def check_png(path):
    with open(path, "rb") as handle:
        assert handle.read(8) == PNG_SIGNATURE
    assert 5_000 < os.path.getsize(path) < 80_000


def two_pole_margin(a0, p1, p2):
    """Phase margin of a0 / ((1 + jf/p1)(1 + jf/p2)): |T| = 1 solves a quadratic in f^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))


# ---- plot_bode ----------------------------------------------------------

def test_bode_of_a_real_run_matches_the_bench_margin(tmp_path):
    output = tmp_path / "bode.png"
    status, stdout, stderr = run("plot_bode.py", case("plot_bode_tt.txt"), str(output), "test run")
    assert status == 0, stderr
    check_png(output)
    values = figures(stdout)
    # compare with ngspice's own meas on the full file: 87.01 deg for case 4
    assert values["worst_case"] == "4"
    assert float(values["phase_margin_deg"]) == pytest.approx(87.01, abs=0.2)
    # skip case 1's turn through -180 deg below 1 kHz, where the bench's servo acts
    assert values["gain_margin_db"] == "none"


def test_bode_two_poles_give_the_analytic_phase_margin(tmp_path):
    # read 1000 / ((1 + jf/10 kHz)(1 + jf/p2)), p2 = 40, 30, 25, 50 MHz
    status, stdout, stderr = run("plot_bode.py", case("plot_bode_two_pole.txt"), str(tmp_path / "b.png"), "test")
    assert status == 0, stderr
    values = figures(stdout)
    assert values["worst_case"] == "3"
    assert float(values["phase_margin_deg"]) == pytest.approx(two_pole_margin(1000, 1e4, 25e6), abs=0.5)
    assert float(values["case4_phase_margin_deg"]) == pytest.approx(two_pole_margin(1000, 1e4, 50e6), abs=0.5)


def test_bode_three_equal_poles_give_the_analytic_gain_margin(tmp_path):
    # read 4 / (1 + jf/1 MHz)^3: -180 deg at sqrt(3) MHz, where |T| = 4/8
    status, stdout, stderr = run("plot_bode.py", case("plot_bode_three_pole.txt"), str(tmp_path / "b.png"), "test")
    assert status == 0, stderr
    values = figures(stdout)
    crossover = math.sqrt(4 ** (2 / 3) - 1)
    assert float(values["phase_margin_deg"]) == pytest.approx(180 - 3 * math.degrees(math.atan(crossover)), abs=0.5)
    assert float(values["gain_margin_db"]) == pytest.approx(20 * math.log10(2), abs=0.3)


@pytest.mark.parametrize("name", ["plot_bode_garbled.txt", "garbled_empty.txt", "no_such_file.txt"])
def test_bode_fails_on_a_bad_file(tmp_path, name):
    output = tmp_path / "b.png"
    status, _, stderr = run("plot_bode.py", case(name), str(output), "test")
    assert status == 1
    assert stderr.startswith("plot_bode: ")
    assert not output.exists()


# ---- plot_response ------------------------------------------------------

def test_response_writes_a_png_with_its_band(tmp_path):
    output = tmp_path / "response.png"
    status, stdout, stderr = run("plot_response.py", case("plot_response_caps.txt"), case("plot_response_figures.log"),
                                 str(output), "test run", "--points", case("plot_response_points.csv"))
    assert status == 0, stderr
    check_png(output)
    values = figures(stdout)
    assert float(values["f_low_3db_hz"]) < float(values["peak_hz"]) < float(values["f_high_3db_hz"])
    # expect the -3 dB band of a high-Q bandpass to give about the pole's Q
    assert float(values["q_3db"]) == pytest.approx(float(values["q_pole"]), rel=0.03)


@pytest.mark.parametrize("caps, log", [
    ("plot_response_caps_garbled.txt", "plot_response_figures.log"),
    ("plot_response_caps.txt", "plot_response_figures_no_settle.log"),
    ("no_such_file.txt", "plot_response_figures.log"),
    ("plot_response_caps.txt", "no_such_file.log"),
])
def test_response_fails_on_a_bad_file(tmp_path, caps, log):
    output = tmp_path / "r.png"
    status, _, stderr = run("plot_response.py", case(caps), case(log), str(output), "test")
    assert status == 1
    assert stderr.startswith("plot_response: ")
    assert not output.exists()


def test_response_fails_on_garbled_points(tmp_path):
    output = tmp_path / "r.png"
    status, _, stderr = run("plot_response.py", case("plot_response_caps.txt"), case("plot_response_figures.log"),
                            str(output), "test", "--points", case("plot_corners_no_trim.csv"))
    assert status == 1 and "frequency_hz" in stderr
    assert not output.exists()


# ---- plot_corners -------------------------------------------------------

def test_corners_writes_a_png_from_a_run(tmp_path):
    output = tmp_path / "corners.png"
    status, stdout, stderr = run("plot_corners.py", case("plot_corners_run", "values.csv"), str(output), "test run")
    assert status == 0, stderr
    check_png(output)
    values = figures(stdout)
    # leave out the 12 MHz stretch row (Q error 4.5% at ff_hot)
    assert "6 corners and samples" in stdout
    assert values["q_after_worst_at"] == "tt sample 1"
    assert float(values["f0_after_worst_pct"]) == pytest.approx(0.6006)
    # compare ff_hot's Q before trim, 5.3539, with 5
    assert float(values["q_before_worst_pct"]) == pytest.approx(7.078, abs=1e-3)
    # take sample 1's untrimmed figures from its log; sample 2 has none
    assert "no untrimmed f0 for tt sample 2" in stdout
    assert "no untrimmed f0 for tt sample 1" not in stdout


@pytest.mark.parametrize("name", ["plot_corners_garbled.csv", "plot_corners_no_trim.csv", "no_such_file.csv"])
def test_corners_fails_on_a_bad_file(tmp_path, name):
    output = tmp_path / "c.png"
    status, _, stderr = run("plot_corners.py", case(name), str(output), "test")
    assert status == 1
    assert stderr.startswith("plot_corners: ")
    assert not output.exists()
