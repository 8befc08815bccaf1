# ----------------------------------------------------------------------------
# test_biquad.py  known-answer tests of the section fit
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import measure
from measure import MeasureError
from test_measure import write_wrdata


def section(f, f0, q, gain=1.0, extra_pole=None):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    w0 = 2 * math.pi * f0
    H = gain / (1 + s / (w0 * q) + (s / w0) ** 2)
    if extra_pole is not None:
        H = H / (1 + s / (2 * math.pi * extra_pole))
    return H


FREQ = np.logspace(1, 6, 251)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f0, q", [(9.55e3, 0.541), (9.55e3, 1.306), (4e3, 2.0)])
def test_fit_exact_section(f0, q):
    fit_f0, fit_q, gain = measure.biquad_fit(FREQ, section(FREQ, f0, q, 0.98), 2 * f0)
    assert fit_f0 == pytest.approx(f0, rel=1e-3)
    assert fit_q == pytest.approx(q, rel=1e-3)
    assert gain == pytest.approx(0.98, rel=1e-3)


def test_fit_tells_low_from_high_q():
    low = measure.biquad_fit(FREQ, section(FREQ, 9.55e3, 0.541), 20e3)[1]
    high = measure.biquad_fit(FREQ, section(FREQ, 9.55e3, 1.306), 20e3)[1]
    assert low == pytest.approx(0.541, rel=1e-3)
    assert high == pytest.approx(1.306, rel=1e-3)


def test_fit_far_pole_moves_little():
    f0, q, _ = measure.biquad_fit(FREQ, section(FREQ, 9.55e3, 0.541, extra_pole=2e6), 20e3)
    assert f0 == pytest.approx(9.55e3, rel=0.01)
    assert q == pytest.approx(0.541, rel=0.01)


def test_fit_inverted_section_fails():
    # a swapped sign in the damping term gives a right-half-plane pair
    H = section(FREQ, 9.55e3, -0.541)
    with pytest.raises(MeasureError, match="stable"):
        measure.biquad_fit(FREQ, H, 20e3)


def test_fit_too_few_points():
    with pytest.raises(MeasureError, match="five points"):
        measure.biquad_fit(FREQ, section(FREQ, 9.55e3, 0.541), 11)


def test_fit_zero_point():
    H = section(FREQ, 9.55e3, 0.541)
    H[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        measure.biquad_fit(FREQ, H, 20e3)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def run_post(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "post_section.py"), *arguments],
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


@pytest.mark.parametrize("name, f0, q", [("bq1.dat", 9.3e3, 0.55), ("bq2.dat", 9.7e3, 1.306)])
def test_post_section(tmp_path, name, f0, q):
    write_wrdata(tmp_path / name, FREQ, section(FREQ, f0, q, 0.99))
    result = run_post(tmp_path, name)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f0_hz"] == pytest.approx(f0, rel=1e-3)
    assert values["q"] == pytest.approx(q, rel=1e-3)
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.99), abs=1e-3)


def test_post_section_reads_the_named_file(tmp_path):
    write_wrdata(tmp_path / "bq1.dat", FREQ, section(FREQ, 9.3e3, 0.55))
    write_wrdata(tmp_path / "bq2.dat", FREQ, section(FREQ, 9.7e3, 1.306))
    first = figures(run_post(tmp_path, "bq1.dat").stdout)
    second = figures(run_post(tmp_path, "bq2.dat").stdout)
    assert first["q"] == pytest.approx(0.55, rel=1e-3)
    assert second["q"] == pytest.approx(1.306, rel=1e-3)


def test_post_section_missing(tmp_path):
    result = run_post(tmp_path, "bq2.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_post_section_without_file_name_fails(tmp_path):
    write_wrdata(tmp_path / "bq1.dat", FREQ, section(FREQ, 9.3e3, 0.55))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_post_section_real_data_fails(tmp_path):
    # magnitudes alone (a real vector) are not a section response
    H = np.abs(section(FREQ, 9.3e3, 0.55))
    write_wrdata(tmp_path / "bq1.dat", FREQ, H)
    result = run_post(tmp_path, "bq1.dat")
    assert result.returncode != 0
