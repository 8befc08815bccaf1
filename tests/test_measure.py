# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurements and post scripts
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.signal import butter, freqs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure
from measure import MeasureError

BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_wrdata(path, x, *vectors):
    """Write columns as ngspice wrdata does: x, y (real) or x, re, im (complex)."""
    lines = []
    for i, point in enumerate(x):
        fields = []
        for vector in vectors:
            value = vector[i]
            fields.append(point)
            if np.iscomplexobj(vector):
                fields += [value.real, value.imag]
            else:
                fields.append(value)
        lines.append("".join(f" {field: .8e}" for field in fields) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_time(stop, step, seed=1):
    """Time points with uneven steps, 0.3 to 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, size=int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def tone(t, amplitude, f0, harmonics=()):
    v = amplitude * np.sin(2 * np.pi * f0 * t)
    for order, level_db in harmonics:
        v += amplitude * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * f0 * t + 0.7 * order)
    return v


def butterworth_response(f, fc, gain=1.0):
    b, a = butter(4, 2 * np.pi * fc, analog=True)
    _, h = freqs(b, a, worN=2 * np.pi * f)
    return gain * h


def bump(f, centre, height_db, width_decades=0.05):
    """Gain factor with a Gaussian bump in dB over log f."""
    shape = np.exp(-0.5 * (np.log10(f / centre) / width_decades) ** 2)
    return 10 ** (height_db * shape / 20)


def two_pole(f, dc_gain, p1, p2):
    s = 2j * np.pi * f
    return dc_gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_margin(dc_gain, p1, p2):
    magnitude = lambda f: abs(two_pole(f, dc_gain, p1, p2)) - 1
    crossover = brentq(magnitude, p1, 1e12)
    return 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2)), crossover


def run_post(script, folder, **env):
    settings = dict(os.environ, SIGNOFF_DIR=str(folder), **env)
    result = subprocess.run([sys.executable, f"scripts/{script}"], cwd=ROOT, env=settings,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    reason = result.stderr.strip()
    assert len(reason.splitlines()) == 1
    assert words in reason


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

def test_read_real_pairs(tmp_path):
    x = np.linspace(0, 1, 11)
    write_wrdata(tmp_path / "a.dat", x, x ** 2, -x)
    read_x, (first, second) = measure.read_wrdata(tmp_path / "a.dat", count=2)
    assert np.allclose(read_x, x)
    assert np.allclose(first, x ** 2)
    assert np.allclose(second, -x)


def test_read_complex_triples(tmp_path):
    f = np.logspace(1, 3, 5)
    write_wrdata(tmp_path / "a.dat", f, 1 / (1 + 1j * f / 100))
    read_f, (h,) = measure.read_wrdata(tmp_path / "a.dat", complex_=True, count=1)
    assert np.allclose(read_f, f)
    assert np.allclose(h, 1 / (1 + 1j * f / 100))
    assert h[-1].imag < 0


def test_read_stored_ngspice_ac():
    f, (out, source) = measure.read_wrdata(CASES / "rc_ac.dat", complex_=True, count=2)
    expected = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-6)
    assert f[0] == 10 and len(f) == 16
    assert np.allclose(out, expected, rtol=1e-6)
    assert np.allclose(source, 1)


def test_read_stored_ngspice_noise():
    f, (density,) = measure.read_wrdata(CASES / "rc_noise.dat", count=1)
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert np.allclose(density, thermal / np.abs(1 + 2j * np.pi * f * 1e-3), rtol=1e-3)


def test_read_stored_ngspice_tran():
    t, (out, source) = measure.read_wrdata(CASES / "rc_tran.dat", count=2)
    w, tau = 2 * np.pi * 100, 1e-3
    gain, lag = 1 / math.hypot(1, w * tau), math.atan(w * tau)
    exact = gain * np.sin(w * t - lag) + gain * math.sin(lag) * np.exp(-t / tau)
    assert t[-1] == pytest.approx(20e-3)
    assert np.max(np.abs(source - np.sin(w * t))) < 1e-6
    assert np.max(np.abs(out - exact)) < 3e-3


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_writes_stored_format(tmp_path):
    shutil.copy(CASES / "rc_wrdata.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_wrdata.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    for name, complex_ in (("rc_ac.dat", True), ("rc_noise.dat", False), ("rc_tran.dat", False)):
        fresh_x, fresh = measure.read_wrdata(tmp_path / name, complex_=complex_)
        stored_x, stored = measure.read_wrdata(CASES / name, complex_=complex_)
        assert np.allclose(fresh_x, stored_x, rtol=1e-6)
        assert np.allclose(fresh, stored, rtol=1e-5, atol=1e-12)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_read_empty_file(tmp_path):
    (tmp_path / "a.dat").write_text("")
    with pytest.raises(MeasureError, match="no data"):
        measure.read_wrdata(tmp_path / "a.dat")


def test_read_text_in_number_column(tmp_path):
    (tmp_path / "a.dat").write_text(" 1.0 2.0\n 2.0 abc\n")
    with pytest.raises(MeasureError, match=":2: not a number"):
        measure.read_wrdata(tmp_path / "a.dat")


def test_read_ragged_line(tmp_path):
    (tmp_path / "a.dat").write_text(" 1.0 2.0\n 2.0 3.0 4.0\n")
    with pytest.raises(MeasureError, match=":2: 3 columns"):
        measure.read_wrdata(tmp_path / "a.dat")


def test_read_nan(tmp_path):
    (tmp_path / "a.dat").write_text(" 1.0 2.0\n 2.0 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_wrdata(tmp_path / "a.dat")


def test_read_x_not_increasing(tmp_path):
    (tmp_path / "a.dat").write_text(" 1.0 2.0\n 3.0 3.0\n 2.0 4.0\n")
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.read_wrdata(tmp_path / "a.dat")


def test_read_complex_as_real_fails():
    with pytest.raises(MeasureError, match="x columns differ"):
        measure.read_wrdata(CASES / "rc_ac.dat")


def test_read_real_as_complex_fails():
    with pytest.raises(MeasureError, match="do not form"):
        measure.read_wrdata(CASES / "rc_noise.dat", complex_=True)


def test_read_wrong_vector_count():
    with pytest.raises(MeasureError, match="2 vectors, expected 1"):
        measure.read_wrdata(CASES / "rc_tran.dat", count=1)


# ----------------------------------------------------------------------------
# THD and sine fit
# ----------------------------------------------------------------------------

HD2, HD3 = -46.0, -52.0
THD_EXPECTED = 10 * math.log10(10 ** (HD2 / 10) + 10 ** (HD3 / 10))


def test_thd_known_harmonics():
    t = uneven_time(20e-3, 5e-6)
    v = 0.45 + tone(t, 0.1, 1e3, [(2, HD2), (3, HD3), (11, -20)])
    assert measure.thd_db(t, v, 1e3, 10) == pytest.approx(THD_EXPECTED, abs=0.05)


def test_thd_takes_periods_from_the_end():
    t = uneven_time(20e-3, 5e-6)
    v = tone(t, 0.1, 1e3, [(2, HD2), (3, HD3)])
    v[t < 9.9e-3] += 0.5 * np.sin(2 * np.pi * 2e3 * t[t < 9.9e-3])
    assert measure.thd_db(t, v, 1e3, 10) == pytest.approx(THD_EXPECTED, abs=0.05)
    assert measure.thd_db(t, v, 1e3, 11) > -20


def test_thd_too_few_periods():
    t = uneven_time(9.5e-3, 5e-6)
    with pytest.raises(MeasureError, match="fewer than 10"):
        measure.thd_db(t, tone(t, 0.1, 1e3), 1e3, 10)


def test_sine_fit_amplitude_phase_offset():
    t = uneven_time(3e-3, 4e-6) + 1e-3
    noise = 1e-3 * np.random.default_rng(5).standard_normal(len(t))
    v = 0.45 + 0.08 * np.cos(2 * np.pi * 1e3 * t + 0.5) + noise
    fit = measure.sine_fit(t, v, 1e3)
    assert fit.amplitude == pytest.approx(0.08, rel=2e-3)
    assert fit.phase == pytest.approx(0.5, abs=0.01)
    assert fit.offset == pytest.approx(0.45, abs=2e-4)
    assert fit.residual == pytest.approx(1e-3, rel=0.1)


def test_sine_fit_clustered_steps():
    # dense steps over the first 30% only, where an unweighted fit leans on the harmonic
    t = np.union1d(np.linspace(0, 3e-3, 301), np.linspace(0, 0.9e-3, 1801))
    v = 0.1 * np.cos(2 * np.pi * 1e3 * t) + 0.01 * np.cos(2 * np.pi * 3e3 * t)
    assert measure.sine_fit(t, v, 1e3).amplitude == pytest.approx(0.1, rel=1e-3)


def test_sine_fit_too_few_samples():
    with pytest.raises(MeasureError, match="at least four"):
        measure.sine_fit([0, 1e-4, 2e-4], [0, 1, 0], 1e3)


# ----------------------------------------------------------------------------
# Drift across the analysed periods
# ----------------------------------------------------------------------------

def drifting_tone(mean_drift=0.0, amplitude_drift_db=0.0, stop=2.5e-3, f0=1e3):
    """Two analysed periods after 0.5 ms, on the 1 us grid that linearize writes.

    The mean ramps by mean_drift and the amplitude grows by amplitude_drift_db
    per period, over the whole record.
    """
    t = np.linspace(0, stop, round(stop / 1e-6) + 1)
    growth = math.log(10 ** (amplitude_drift_db / 20)) * f0
    v = 0.02 + tone(t, 0.1, f0, [(3, -40.0)]) * np.exp(growth * t) + mean_drift * f0 * t
    return t, v


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_known_answer(sign):
    t, v = drifting_tone(sign * 30e-6, sign * 0.005)
    drift = measure.period_drift(t, v, 1e3, 2)
    assert drift.mean == pytest.approx(sign * 30e-6, abs=0.5e-6)
    assert drift.amplitude_db == pytest.approx(sign * 0.005, abs=1e-4)


def test_drift_takes_periods_from_the_end():
    t, v = drifting_tone()
    v[t < 0.5e-3] += 5e-3 * (1 - t[t < 0.5e-3] / 0.5e-3)
    drift = measure.period_drift(t, v, 1e3, 2)
    assert abs(drift.mean) < 0.1e-6
    assert abs(drift.amplitude_db) < 1e-5


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_mean_just_over_refused(sign):
    t, v = drifting_tone(mean_drift=sign * 55e-6)
    with pytest.raises(MeasureError, match="record drifts: mean moves"):
        measure.check_drift(t, v, 1e3, 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_mean_just_under_passes(sign):
    t, v = drifting_tone(mean_drift=sign * 45e-6)
    assert measure.check_drift(t, v, 1e3, 2).mean == pytest.approx(sign * 45e-6, abs=0.5e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_amplitude_just_over_refused(sign):
    t, v = drifting_tone(amplitude_drift_db=sign * 0.011)
    with pytest.raises(MeasureError, match="record drifts: amplitude moves"):
        measure.check_drift(t, v, 1e3, 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_amplitude_just_under_passes(sign):
    t, v = drifting_tone(amplitude_drift_db=sign * 0.009)
    drift = measure.check_drift(t, v, 1e3, 2)
    assert drift.amplitude_db == pytest.approx(sign * 0.009, abs=1e-4)


def test_drift_needs_two_periods():
    t, v = drifting_tone()
    with pytest.raises(MeasureError, match="two or more whole periods"):
        measure.check_drift(t, v, 1e3, 1)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_white():
    f = np.logspace(1, 5, 41)
    density = np.full(len(f), 50e-9)
    expected = 50e-9 * math.sqrt(10e3 - 100)
    assert measure.integrate_noise(f, density, 100, 10e3) == pytest.approx(expected, rel=1e-9)


def test_noise_flicker_edges_between_points():
    f = np.logspace(np.log10(50), np.log10(20e3), 19)
    density = 1e-6 / np.sqrt(f)
    expected = 1e-6 * math.sqrt(math.log(10e3 / 100))
    assert measure.integrate_noise(f, density, 100, 10e3) == pytest.approx(expected, rel=1e-9)


def test_noise_stored_rc():
    f, (density,) = measure.read_wrdata(CASES / "rc_noise.dat", count=1)
    corner = 1 / (2 * math.pi * 1e-3)
    power = 4 * BOLTZMANN * 300.15 * 1e3 * corner * (math.atan(10e3 / corner) - math.atan(10 / corner))
    assert measure.integrate_noise(f, density, 10, 10e3) == pytest.approx(math.sqrt(power), rel=0.01)


def test_noise_band_not_covered():
    f = np.logspace(np.log10(200), 4, 10)
    with pytest.raises(MeasureError, match="do not cover"):
        measure.integrate_noise(f, np.full(len(f), 1e-8), 100, 10e3)


def test_noise_negative_density():
    f = np.logspace(2, 4, 5)
    with pytest.raises(MeasureError, match="negative"):
        measure.integrate_noise(f, [1e-8, 1e-8, -1e-8, 1e-8, 1e-8], 100, 10e3)


# ----------------------------------------------------------------------------
# Phase margin and loop gain
# ----------------------------------------------------------------------------

def test_phase_margin_two_pole():
    f = np.logspace(0, 9, 451)
    margin, crossover = measure.phase_margin(f, two_pole(f, 1000, 1e3, 1e6))
    expected, expected_crossover = two_pole_margin(1000, 1e3, 1e6)
    assert expected == pytest.approx(51.9, abs=0.05)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)


def test_phase_margin_past_180():
    f = np.logspace(0, 8, 401)
    delay = np.exp(-2j * np.pi * f * 0.25e-6)
    gain = two_pole(f, 1000, 1e3, 1e6) * delay
    margin, crossover = measure.phase_margin(f, gain)
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6)
                                  + 2 * math.pi * crossover * 0.25e-6)
    assert expected < -10
    assert margin == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("phases, worst_crossover", [((-60, -100), 10 ** 3.95),
                                                     ((-100, -60), 10 ** 2.05)])
def test_phase_margin_worst_of_two_crossings(phases, worst_crossover):
    x = np.linspace(1, 6, 251)
    level_db = -20 * (x - 2.05) * (x - 3.95)
    first, second = phases
    phase = first + (second - first) * (x - 2.05) / 1.9
    gain = 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = measure.phase_margin(10 ** x, gain)
    assert margin == pytest.approx(80, abs=0.05)
    assert crossover == pytest.approx(worst_crossover, rel=1e-3)


@pytest.mark.parametrize("first_imag", [1e-12, -1e-12])
def test_phase_margin_starting_at_minus_180(first_imag):
    # -25/(1 - jf/f1) starts on the negative real axis and crosses unity at
    # sqrt(624) f1 with a phase of 180 + atan(sqrt(624)) degrees, so the
    # margin is atan(sqrt(624)) whichever side of the axis the first point falls.
    f = np.logspace(0, 6, 301)
    gain = -25 / (1 - 1j * f / 100)
    gain[0] = gain[0].real + 1j * first_imag
    margin, crossover = measure.phase_margin(f, gain)
    assert margin == pytest.approx(math.degrees(math.atan(math.sqrt(624))), abs=0.2)
    assert crossover == pytest.approx(100 * math.sqrt(624), rel=5e-3)


def test_phase_margin_no_crossing():
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never crosses 1"):
        measure.phase_margin(f, two_pole(f, 0.5, 1e3, 1e5))


def test_phase_margin_garbled():
    f = np.logspace(0, 6, 61)
    gain = two_pole(f, 100, 1e3, 1e5)
    gain[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.phase_margin(f, gain)
    with pytest.raises(MeasureError, match="increasing"):
        measure.phase_margin(f[::-1], two_pole(f, 100, 1e3, 1e5))


def test_tian_matches_return_ratio():
    # gm from x to a, load at each node, bilateral Rf from a to y, break from y to x
    gm, rx, cx, ra, ca, rf, cy = 1e-3, 5e3, 2e-12, 20e3, 1e-12, 3e3, 0.5e-12
    f = np.logspace(2, 9, 8)
    v_node, i_probe, ratio = [], [], []
    for s in 2j * np.pi * f:
        # unknowns vx, vy, va, current y to x
        nodes = np.array([[1 / rx + s * cx, 0, 0, -1],
                          [0, s * cy + 1 / rf, -1 / rf, 1],
                          [gm, -1 / rf, 1 / ra + s * ca + 1 / rf, 0],
                          [1, -1, 0, 0]])
        v_node.append(np.linalg.solve(nodes, [0, 0, 0, 1])[0])
        i_probe.append(np.linalg.solve(nodes, [1, 0, 0, 0])[3])

        # Bode return ratio of gm, loop closed
        joined = np.array([[1 / rx + s * cx + s * cy + 1 / rf, -1 / rf],
                           [-1 / rf, 1 / ra + s * ca + 1 / rf]])
        ratio.append(-np.linalg.solve(joined, [0, -gm])[0])
    gain = measure.tian_loop_gain(v_node, i_probe)
    assert gain[0] == pytest.approx(gm * rx * ra / (rx + ra + rf), rel=1e-4)
    assert np.allclose(gain, ratio, rtol=1e-9)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

FC = 9.55e3
F_AC = np.logspace(1, 6, 101)     # 20 points a decade, bump centres on points


def test_butterworth4_points():
    assert measure.butterworth4(FC, FC) == pytest.approx(1 / math.sqrt(2))
    assert 20 * math.log10(measure.butterworth4(2 * FC, FC)) == pytest.approx(-24.10, abs=0.01)
    assert measure.butterworth4(10, FC) == pytest.approx(1, abs=1e-12)


def test_f3db_ideal_and_scaled():
    assert measure.f3db(F_AC, butterworth_response(F_AC, FC)) == pytest.approx(FC, rel=3e-4)
    assert measure.f3db(F_AC, butterworth_response(F_AC, FC, 0.8)) == pytest.approx(FC, rel=3e-4)


def test_f3db_never_falls():
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        measure.f3db(F_AC, butterworth_response(F_AC, 2e6))


def test_shape_error_ideal():
    error, cutoff = measure.shape_error_db(F_AC, butterworth_response(F_AC, FC))
    assert error < 0.02
    assert cutoff == pytest.approx(FC, rel=3e-4)


@pytest.mark.parametrize("centre", [10 ** 2.5, 10 ** 4.2])
def test_shape_error_bump(centre):
    response = butterworth_response(F_AC, FC) * bump(F_AC, centre, 0.3)
    error, _ = measure.shape_error_db(F_AC, response)
    assert error == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("low, high", [(0.3, 0.2), (0.2, 0.3)])
def test_shape_error_worst_of_two_bumps(low, high):
    response = butterworth_response(F_AC, FC) * bump(F_AC, 10 ** 2.5, low) * bump(F_AC, 10 ** 4.2, -high)
    error, _ = measure.shape_error_db(F_AC, response)
    assert error == pytest.approx(0.3, abs=0.02)


def test_shape_error_ignores_outside_band():
    response = butterworth_response(F_AC, FC) * bump(F_AC, 50, 1.0) * bump(F_AC, 40e3, 1.0)
    error, _ = measure.shape_error_db(F_AC, response)
    assert error < 0.02


def test_shape_error_counts_gain_error():
    error, _ = measure.shape_error_db(F_AC, butterworth_response(F_AC, FC, 0.9))
    assert error == pytest.approx(-20 * math.log10(0.9), abs=0.02)


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def test_ripple_rejection_peak_about_mean():
    t = np.union1d(uneven_time(4e-6, 2e-9), [0, 1e-6, 2e-6, 3e-6])
    phase = (t % 1e-6) / 1e-6
    v = 0.72 - 0.4e-3 * np.exp(-phase / 0.05)
    mean = 0.72 - 0.4e-3 * 0.05 * (1 - math.exp(-20))
    expected = 20 * math.log10(20e-3 / (mean - 0.72 + 0.4e-3))
    assert expected == pytest.approx(34.42, abs=0.01)
    assert measure.ripple_rejection_db(t, v, 20e-3) == pytest.approx(expected, abs=0.05)


def test_ripple_flat_output_fails():
    with pytest.raises(MeasureError, match="no disturbance"):
        measure.ripple_rejection_db([0, 1e-6, 2e-6], [0.5, 0.5, 0.5], 20e-3)


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

def test_post_ac(tmp_path):
    write_wrdata(tmp_path / "ac.dat", F_AC, butterworth_response(F_AC, FC, 0.95))
    result, figures = run_post("post_ac.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f3db_hz"] == pytest.approx(FC, rel=3e-4)
    assert figures["shape_err_db"] == pytest.approx(0.4455, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-0.4455, abs=0.001)


def test_post_ac_missing(tmp_path):
    result, _ = run_post("post_ac.py", tmp_path)
    assert_fails(result, "ac.dat: no such file")


def test_post_ac_without_run_dir():
    settings = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "scripts/post_ac.py"], cwd=ROOT, env=settings,
                            capture_output=True, text=True, timeout=60)
    assert_fails(result, "SIGNOFF_DIR is not set")


NOISE_PARTS = """\
onoise_total = 5.0e-05
onoise_total.m.xdut.xcore.xbq1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-05
onoise_total.m.xdut.xcore.xbq1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.9e-05
onoise_total.m.xdut.xcore.xbq2.xfb.xm4.msky130_fd_pr__nfet_01v8_lvt = 4.0e-05
onoise_total.m.xdut.xcore.xbq2.xfb.xm4.msky130_fd_pr__nfet_01v8_lvt.id = 3.9e-05
onoise_total_rsrcp = 0.0
onoise_total_rsrcp_thermal = 0.0
"""


def write_noise_parts(folder, text=NOISE_PARTS):
    (folder / "noise_parts.txt").write_text(text)


def test_post_noise(tmp_path):
    f = np.logspace(1, 5, 41)
    write_wrdata(tmp_path / "noise.dat", f, np.full(len(f), 1e-6))
    write_noise_parts(tmp_path)
    result, figures = run_post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vn_uvrms"] == pytest.approx(math.sqrt(9900), rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_shares_known_split(tmp_path, order):
    # 30 uV of pair noise and 40 uV of load noise in a 50 uV total: 36 % and
    # 64 % of the power, whichever order the lines come in
    head, *lines = NOISE_PARTS.splitlines()
    write_noise_parts(tmp_path, "\n".join([head] + lines[::order]) + "\n")
    shares = measure.noise_shares(tmp_path / "noise_parts.txt")
    assert shares["pairs"] == pytest.approx(36, abs=1e-9)
    assert shares["loads"] == pytest.approx(64, abs=1e-9)
    assert shares["cmfb"] == 0 and shares["source"] == 0 and shares["other"] == 0


def test_noise_shares_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.noise_shares(tmp_path / "noise_parts.txt")
    write_noise_parts(tmp_path, NOISE_PARTS.replace("4.0e-05", "4.0e-0x"))
    with pytest.raises(MeasureError, match="not a number"):
        measure.noise_shares(tmp_path / "noise_parts.txt")
    write_noise_parts(tmp_path, NOISE_PARTS.replace("onoise_total = 5.0e-05\n", ""))
    with pytest.raises(MeasureError, match="no onoise_total"):
        measure.noise_shares(tmp_path / "noise_parts.txt")


def test_post_noise_garbled(tmp_path):
    f = np.logspace(1, 5, 41)
    write_wrdata(tmp_path / "noise.dat", f, np.full(len(f), 1e-6 + 0j))
    write_noise_parts(tmp_path)
    result, _ = run_post("post_noise.py", tmp_path)
    assert_fails(result, "do not form")


def write_thd_record(path, f0=1e3, stop=20e-3):
    t = uneven_time(stop, 5e-6)
    v = tone(t, 0.1, f0, [(2, HD2), (3, HD3)])
    v[t < stop - 10e-3] *= 3
    write_wrdata(path, t, v)


def test_post_thd(tmp_path):
    write_thd_record(tmp_path / "thd.dat")
    result, figures = run_post("post_thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] == pytest.approx(THD_EXPECTED, abs=0.05)
    assert figures["vout_vpp"] == pytest.approx(0.2, rel=1e-3)


def test_post_thd_other_tone(tmp_path):
    write_thd_record(tmp_path / "thd.dat", f0=2e3)
    result, figures = run_post("post_thd.py", tmp_path, THD_F0="2000", THD_WINDOW="5e-3")
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] == pytest.approx(THD_EXPECTED, abs=0.05)


def test_post_thd_too_short(tmp_path):
    write_thd_record(tmp_path / "thd.dat", stop=1.5e-3)
    result, _ = run_post("post_thd.py", tmp_path)
    assert_fails(result, "fewer than 2")


def test_post_thd_third_harmonic(tmp_path):
    t, v = drifting_tone()
    v[t < 0.5e-3] *= 1 + 5 * (0.5e-3 - t[t < 0.5e-3]) / 0.5e-3
    write_wrdata(tmp_path / "thd.dat", t, v)
    result, figures = run_post("post_thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert figures["vout_vpp"] == pytest.approx(0.2, rel=1e-3)
    assert abs(figures["drift_mean_uv"]) < 0.1


@pytest.mark.parametrize("planted, words", [
    ({"mean_drift": 55e-6}, "mean moves +55.0 uV"),
    ({"mean_drift": -55e-6}, "mean moves -55.0 uV"),
    ({"amplitude_drift_db": 0.011}, "amplitude moves +0.0110 dB"),
    ({"amplitude_drift_db": -0.011}, "amplitude moves -0.0110 dB"),
])
def test_post_thd_drift_refused(tmp_path, planted, words):
    write_wrdata(tmp_path / "thd.dat", *drifting_tone(**planted))
    result, _ = run_post("post_thd.py", tmp_path)
    assert_fails(result, words)


@pytest.mark.parametrize("planted", [{"mean_drift": 45e-6}, {"amplitude_drift_db": -0.009}])
def test_post_thd_drift_under_bound(tmp_path, planted):
    write_wrdata(tmp_path / "thd.dat", *drifting_tone(**planted))
    result, figures = run_post("post_thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.05)


def test_post_thd_missing(tmp_path):
    result, _ = run_post("post_thd.py", tmp_path)
    assert_fails(result, "thd.dat: no such file")


def test_post_thd_garbled(tmp_path):
    t, v = drifting_tone()
    write_wrdata(tmp_path / "thd.dat", t, v)
    lines = (tmp_path / "thd.dat").read_text().splitlines()
    lines[1200] = lines[1200].replace("e-0", "x-0", 1)
    (tmp_path / "thd.dat").write_text("\n".join(lines) + "\n")
    result, _ = run_post("post_thd.py", tmp_path)
    assert_fails(result, "thd.dat:1201: not a number")


def write_wake_record(path, t0=0.2e-3, early_gain_db=-0.3, stop=None, with_time=False,
                      steps=((0.55e-3, -6e-3), (1.05e-3, 4e-3))):
    stop = t0 + 4.2e-3 if stop is None else stop
    t = np.union1d(uneven_time(stop, 4e-6), [t0 + delay for delay, _ in steps])
    rise = np.where(t < t0 + 2e-3, 10 ** (early_gain_db / 20), 1.0)
    differential = 0.1 * rise * np.sin(2 * np.pi * 1e3 * (t - t0) + 0.3)

    # residue of 0.5 mV, peaking with the sign of each step inside the window
    common = 0.72 + 0.5e-3 * np.sin(2 * np.pi * 1e3 * (t - t0 - 0.8e-3))
    for delay, height in steps:
        common += height * np.exp(-0.5 * ((t - t0 - delay) / 20e-6) ** 2)

    # larger steps just outside the window
    common += 20e-3 * np.exp(-0.5 * ((t - t0 - 0.2e-3) / 30e-6) ** 2)
    common += 15e-3 * np.exp(-0.5 * ((t - t0 - 1.7e-3) / 30e-6) ** 2)
    if with_time:
        write_wrdata(path, t, t, differential, common)
    else:
        write_wrdata(path, t, differential, common)


@pytest.mark.parametrize("early_gain_db", [-0.3, 0.3])
def test_post_wake(tmp_path, early_gain_db):
    write_wake_record(tmp_path / "wake.dat", early_gain_db=early_gain_db)
    result, figures = run_post("post_wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["amp_err_db"] == pytest.approx(0.3, abs=0.005)
    assert figures["cm_err_mv"] == pytest.approx(6.5, abs=0.01)
    assert figures["tone_mv"] == pytest.approx(100, abs=0.1)


def test_post_wake_worst_step_last(tmp_path):
    write_wake_record(tmp_path / "wake.dat", steps=((0.55e-3, -4e-3), (1.05e-3, 6e-3)))
    result, figures = run_post("post_wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cm_err_mv"] == pytest.approx(6.5, abs=0.01)


def test_post_wake_other_start(tmp_path):
    write_wake_record(tmp_path / "wake.dat", t0=0.7e-3)
    result, figures = run_post("post_wake.py", tmp_path, WAKE_T0="0.7e-3")
    assert result.returncode == 0, result.stderr
    assert figures["amp_err_db"] == pytest.approx(0.3, abs=0.005)
    assert figures["cm_err_mv"] == pytest.approx(6.5, abs=0.01)


def test_post_wake_time_written_out(tmp_path):
    write_wake_record(tmp_path / "wake.dat", with_time=True)
    result, figures = run_post("post_wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cm_err_mv"] == pytest.approx(6.5, abs=0.01)


def test_post_wake_one_vector(tmp_path):
    t = uneven_time(5e-3, 4e-6)
    write_wrdata(tmp_path / "wake.dat", t, np.sin(2 * np.pi * 1e3 * t))
    result, _ = run_post("post_wake.py", tmp_path)
    assert_fails(result, "1 vectors, expected")


def test_post_wake_too_short(tmp_path):
    write_wake_record(tmp_path / "wake.dat", stop=3.5e-3)
    result, _ = run_post("post_wake.py", tmp_path)
    assert_fails(result, "outside the record")


def write_loop(path, margin):
    """Two-pole loop gain whose second pole is placed for the given margin."""
    f = np.logspace(0, 9, 451)
    second = brentq(lambda p2: two_pole_margin(1000, 1e3, p2)[0] - margin, 1e5, 1e9)
    write_wrdata(path, f, two_pole(f, 1000, 1e3, second))


@pytest.mark.parametrize("margins", [(50, 70), (70, 50)])
def test_post_stability_two_loops(tmp_path, margins):
    write_loop(tmp_path / "loop_bq1_a.dat", margins[0])
    write_loop(tmp_path / "loop_bq2_b.dat", margins[1])
    result, figures = run_post("post_stability.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pm_bq1_a_deg"] == pytest.approx(margins[0], abs=0.2)
    assert figures["pm_bq2_b_deg"] == pytest.approx(margins[1], abs=0.2)
    assert figures["pm_min_deg"] == pytest.approx(50, abs=0.2)


def test_post_stability_no_loop(tmp_path):
    result, _ = run_post("post_stability.py", tmp_path)
    assert_fails(result, "no loop_*.dat")


def test_post_stability_no_crossing(tmp_path):
    write_loop(tmp_path / "loop_good.dat", 60)
    f = np.logspace(0, 6, 61)
    write_wrdata(tmp_path / "loop_weak.dat", f, two_pole(f, 0.5, 1e3, 1e5))
    result, _ = run_post("post_stability.py", tmp_path)
    assert_fails(result, "loop_weak.dat: |T| never crosses 1")


def write_ripple_record(path, peak):
    # ten times the steps in the high half, as ngspice takes around edges
    t = uneven_time(4e-6, 2e-9)
    high = np.sin(2 * np.pi * 1e6 * t + 0.1) > 0
    t = np.union1d(t, (t[high][:, None] + np.linspace(0, 2e-9, 10, endpoint=False)).ravel())
    t = t[t <= 4e-6]
    write_wrdata(path, t, 0.72 + peak * np.sign(np.sin(2 * np.pi * 1e6 * t + 0.1)))


def test_post_ripple(tmp_path):
    write_ripple_record(tmp_path / "ripple.dat", 0.2e-3)
    result, figures = run_post("post_ripple.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["rej_db"] == pytest.approx(40.0, abs=0.2)
    result, figures = run_post("post_ripple.py", tmp_path, RIPPLE_STEP_V="0.04")
    assert figures["rej_db"] == pytest.approx(46.02, abs=0.2)


def test_post_ripple_text(tmp_path):
    (tmp_path / "ripple.dat").write_text(" 0.0 0.72\n 1e-9 0.72x\n")
    result, _ = run_post("post_ripple.py", tmp_path)
    assert_fails(result, "ripple.dat:2: not a number")
