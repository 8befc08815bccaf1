# ----------------------------------------------------------------------------
# measure.py  waveform and spectrum measurements for the NIPAF benches
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import Akima1DInterpolator, CubicSpline
from scipy.optimize import brentq


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, complex_=False, count=None):
    """Read an ngspice wrdata file written without wr_singlescale.

    ngspice writes (x, y) column pairs for real vectors and (x, re, im)
    triples for complex ones, one group per vector. Returns the x column
    and an array of shape (vectors, points).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if width is None:
                width = len(fields)
            elif len(fields) != width:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, "
                                   f"expected {width}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'")
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: value not finite in '{line.strip()}'")
            rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    if len(rows) < 2:
        raise MeasureError(f"{path}: only one row")

    group = 3 if complex_ else 2
    kind = "(x, re, im)" if complex_ else "(x, y)"
    if width % group:
        raise MeasureError(f"{path}: {width} columns do not form {kind} groups")

    data = np.array(rows)
    x = data[:, 0]
    for column in range(group, width, group):
        if not np.array_equal(data[:, column], x):
            raise MeasureError(f"{path}: x columns differ, so the file does not "
                               f"hold {kind} groups")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: x column is not strictly increasing")

    if complex_:
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        values = data[:, 1::2]
    values = values.T
    if count is not None and len(values) != count:
        raise MeasureError(f"{path}: {len(values)} vectors, expected {count}")
    return x, values


def window(t, v, start, stop):
    """Samples of v over [start, stop], with the end points interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s is outside the "
                           f"record ({t[0]:.6g} s to {t[-1]:.6g} s)")
    start = max(start, t[0])
    stop = min(stop, t[-1])
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


def time_mean(t, v):
    """Time average of v over uneven steps."""
    t = np.asarray(t, dtype=float)
    return float(np.sum(time_weights(t) * np.asarray(v, dtype=float)) / (t[-1] - t[0]))


def time_weights(t):
    """Trapezoid weights, so that sums over uneven steps act as integrals."""
    steps = np.diff(t)
    weights = np.zeros(len(t))
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


# ----------------------------------------------------------------------------
# Distortion and tone fit
# ----------------------------------------------------------------------------

def thd_db(t, v, f0, periods, samples_per_period=256):
    """THD of harmonics 2 to 10 over the last whole periods of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, not {periods}")
    periods = int(periods)
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        held = (t[-1] - t[0]) * f0
        raise MeasureError(f"record holds {held:.3g} periods of {f0:.6g} Hz, "
                           f"fewer than {periods}")

    # uniform resampling
    # A cubic spline rings where two time points lie very close together, so
    # the Akima interpolant is used.
    first = max(np.searchsorted(t, start) - 3, 0)
    curve = Akima1DInterpolator(t[first:], v[first:])
    points = periods * samples_per_period
    grid = start + np.arange(points) * (span / points)
    grid[0] = max(grid[0], t[first])
    spectrum = np.abs(np.fft.rfft(curve(grid)))

    fundamental = spectrum[periods]
    harmonics = spectrum[2 * periods:10 * periods + 1:periods]
    if fundamental == 0:
        raise MeasureError(f"no tone at {f0:.6g} Hz")
    return 20 * math.log10(math.sqrt(np.sum(harmonics ** 2)) / fundamental)


class SineFit(NamedTuple):
    amplitude: float
    phase: float        # rad, v = offset + amplitude cos(2 pi f0 t + phase)
    offset: float
    residual: float     # rms


def sine_fit(t, v, f0):
    """Least-squares fit of offset + A cos + B sin at a known frequency."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 4 or len(t) != len(v):
        raise MeasureError(f"sine fit needs at least four paired samples, got {len(t)}")

    weights = time_weights(t)
    scale = np.sqrt(weights)
    angle = 2 * math.pi * f0 * t
    basis = np.column_stack((np.ones_like(t), np.cos(angle), np.sin(angle)))
    (offset, a, b), *_ = np.linalg.lstsq(basis * scale[:, None], v * scale, rcond=None)

    residual = v - basis @ (offset, a, b)
    rms = math.sqrt(np.sum(weights * residual ** 2) / np.sum(weights))
    return SineFit(math.hypot(a, b), math.atan2(-b, a), float(offset), rms)


class Drift(NamedTuple):
    mean: float         # V, last period less first
    amplitude_db: float


def period_drift(t, v, f0, periods):
    """Change of mean and tone amplitude from the first to the last period.

    The record's last whole periods are taken, as thd_db takes them, and
    each end period gets its own sine fit.
    """
    if int(periods) != periods or periods < 2:
        raise MeasureError(f"drift needs two or more whole periods, not {periods}")
    stop = np.asarray(t, dtype=float)[-1]
    first = sine_fit(*window(t, v, stop - periods / f0, stop - (periods - 1) / f0), f0)
    last = sine_fit(*window(t, v, stop - 1 / f0, stop), f0)
    if first.amplitude == 0 or last.amplitude == 0:
        raise MeasureError(f"no tone at {f0:.6g} Hz in the first or last period")
    return Drift(last.offset - first.offset, 20 * math.log10(last.amplitude / first.amplitude))


def check_drift(t, v, f0, periods, mean_max=50e-6, amplitude_max_db=0.01):
    """Refuse a record that is still settling across its analysed periods.

    A rectangular window of few periods reads a drift as distortion, about
    0.1 dB of THD for 90 uV across two periods.
    """
    drift = period_drift(t, v, f0, periods)
    if abs(drift.mean) > mean_max:
        raise MeasureError(f"record drifts: mean moves {1e6 * drift.mean:+.1f} uV from the "
                           f"first to the last period, more than {1e6 * mean_max:.0f} uV")
    if abs(drift.amplitude_db) > amplitude_max_db:
        raise MeasureError(f"record drifts: amplitude moves {drift.amplitude_db:+.4f} dB from "
                           f"the first to the last period, more than {amplitude_max_db:g} dB")
    return drift


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrate_noise(f, density, f_lo, f_hi):
    """RMS of a noise density in V/sqrt(Hz) over [f_lo, f_hi].

    The power density is taken as a power law between points (straight in
    log-log), which is exact for white and 1/f segments on a log sweep.
    """
    f = np.asarray(f, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(f) < 2 or len(f) != len(power):
        raise MeasureError("noise data need at least two paired points")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("noise frequencies must be positive and increasing")
    if np.any(np.asarray(density) < 0):
        raise MeasureError("negative noise density")
    if not f_lo < f_hi:
        raise MeasureError(f"empty band {f_lo:.6g} Hz to {f_hi:.6g} Hz")
    if f[0] > f_lo * (1 + 1e-6) or f[-1] < f_hi * (1 - 1e-6):
        raise MeasureError(f"noise data ({f[0]:.6g} Hz to {f[-1]:.6g} Hz) do not "
                           f"cover {f_lo:.6g} Hz to {f_hi:.6g} Hz")

    # band edges
    f_lo = max(f_lo, f[0])
    f_hi = min(f_hi, f[-1])
    inside = (f > f_lo) & (f < f_hi)
    freqs = np.concatenate(([f_lo], f[inside], [f_hi]))
    powers = np.array([power_at(f, power, x) for x in freqs])

    total = 0.0
    for f1, f2, p1, p2 in zip(freqs[:-1], freqs[1:], powers[:-1], powers[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def power_at(f, power, x):
    """Power density at x, interpolated in log-log."""
    index = int(np.clip(np.searchsorted(f, x), 1, len(f) - 1))
    f1, f2 = f[index - 1], f[index]
    p1, p2 = power[index - 1], power[index]
    if p1 <= 0 or p2 <= 0:
        return p1 + (p2 - p1) * (x - f1) / (f2 - f1)
    share = math.log(x / f1) / math.log(f2 / f1)
    return p1 * (p2 / p1) ** share


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

def phase_margin(f, T):
    """Least phase margin over every unity crossing of |T|, in degrees.

    T is the return ratio (closed loop 1/(1 + T)). The phase is unwrapped
    from the lowest frequency, and each margin 180 + phase is folded into
    (-180, 180]. A loop whose return ratio starts near -180 degrees (a common-
    mode loop around an inner positive loop) may come out at +180 or -180 at
    the first point, and the fold gives the same margin for both. Returns the
    margin and the crossover frequency of the worst crossing.
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if len(f) < 2 or len(f) != len(T):
        raise MeasureError("loop gain needs at least two paired points")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain frequencies must be positive and increasing")
    if not np.all(np.isfinite(T)) or np.any(T == 0):
        raise MeasureError("loop gain holds zero or non-finite points")

    level = np.log(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    logf = np.log(f)

    margins = []
    for i in range(len(f) - 1):
        g1, g2 = level[i], level[i + 1]
        if g1 * g2 > 0 or g1 == g2:
            continue
        share = g1 / (g1 - g2)
        crossing = logf[i] + share * (logf[i + 1] - logf[i])
        angle = phase[i] + share * (phase[i + 1] - phase[i])
        margin = (180 + angle + 180) % 360 - 180
        margins.append((margin, math.exp(crossing)))

    if not margins:
        raise MeasureError(f"|T| never crosses 1 ({np.abs(T).min():.3g} to "
                           f"{np.abs(T).max():.3g} over {f[0]:.6g} Hz to {f[-1]:.6g} Hz)")
    return min(margins)


def tian_loop_gain(v_node, i_probe):
    """Loop gain from the two injections at one break point.

    The break holds a voltage source from the return side y to the forward
    side x (vprobe x y dc 0) and a current source into x (iprobe 0 x).
    v_node is v(x) with 1 V AC on vprobe. i_probe is the current from y to
    x through vprobe, which is -i(vprobe), with 1 A AC on iprobe.
    """
    v_node = np.asarray(v_node, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)

    # Middlebrook's voltage and current ratios
    voltage_ratio = -(v_node - 1) / v_node
    current_ratio = -i_probe / (1 + i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def butterworth4(f, fc):
    """Magnitude of a unity-gain fourth-order Butterworth low-pass."""
    return 1 / np.sqrt(1 + (np.asarray(f, dtype=float) / fc) ** 8)


def f3db(f, H):
    """First -3 dB point against the gain at the lowest frequency."""
    f = np.asarray(f, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(H)))
    if len(f) < 2 or len(f) != len(level) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("response needs paired points at positive, increasing frequencies")
    if not np.all(np.isfinite(level)):
        raise MeasureError("response holds zero or non-finite points")

    target = level[0] - 10 * math.log10(2)
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise MeasureError(f"response never falls 3 dB below its {f[0]:.6g} Hz gain "
                           f"up to {f[-1]:.6g} Hz")

    # local cubic in log f
    # A straight line between points reads the knee of a fourth-order roll-off
    # 0.7% low at 20 points a decade, which is 0.2 dB of shape error at 2 fc.
    i = below[0]
    logf = np.log(f)
    first, last = max(i - 3, 0), min(i + 3, len(f))
    curve = CubicSpline(logf[first:last], level[first:last])
    return math.exp(brentq(lambda x: curve(x) - target, logf[i - 1], logf[i]))


def shape_error_db(f, H, f_lo=100.0):
    """Largest dB error against a unity-gain Butterworth at the measured cutoff.

    The band runs from f_lo to twice the cutoff. Returns the error and the
    cutoff.
    """
    f = np.asarray(f, dtype=float)
    cutoff = f3db(f, H)
    f_hi = 2 * cutoff
    if f[0] > f_lo * (1 + 1e-6) or f[-1] < f_hi * (1 - 1e-6):
        raise MeasureError(f"response ({f[0]:.6g} Hz to {f[-1]:.6g} Hz) does not "
                           f"cover {f_lo:.6g} Hz to {f_hi:.6g} Hz")

    band = (f >= f_lo * (1 - 1e-6)) & (f <= f_hi * (1 + 1e-6))
    level = 20 * np.log10(np.abs(np.asarray(H)[band]))
    ideal = 20 * np.log10(butterworth4(f[band], cutoff))
    return float(np.max(np.abs(level - ideal))), cutoff



def biquad_fit(f, H, f_hi):
    """Natural frequency, Q and DC gain of a second-order low-pass.

    Fits 1/H = (1 + s/(w0 Q) + (s/w0)^2)/K by linear least squares over the
    points up to f_hi, where the section's own two poles dominate. Returns
    (f0, Q, K).
    """
    f = np.asarray(f, dtype=float)
    H = np.asarray(H, dtype=complex)
    if len(f) != len(H) or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("response needs paired points at positive, increasing frequencies")
    if not np.all(np.isfinite(H)) or np.any(H == 0):
        raise MeasureError("response holds zero or non-finite points")

    band = f <= f_hi * (1 + 1e-9)
    if np.count_nonzero(band) < 5:
        raise MeasureError(f"fewer than five points up to {f_hi:.6g} Hz")
    s = 2j * math.pi * f[band]
    inverse = 1 / H[band]

    # real coefficients a0 + a1 s + a2 s^2, each point weighted by 1/|1/H|
    basis = np.stack([np.ones_like(s), s, s ** 2], axis=1) / np.abs(inverse)[:, None]
    target = inverse / np.abs(inverse)
    matrix = np.concatenate([basis.real, basis.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.array([1, 1 / (2 * math.pi * f_hi), 1 / (2 * math.pi * f_hi) ** 2])
    (a0, a1, a2), *_ = np.linalg.lstsq(matrix * scale, vector, rcond=None)
    a0, a1, a2 = a0 * scale[0], a1 * scale[1], a2 * scale[2]
    if a0 <= 0 or a1 <= 0 or a2 <= 0:
        raise MeasureError(f"response is not a stable second-order low-pass "
                           f"(1/H coefficients {a0:.4g}, {a1:.4g}, {a2:.4g})")

    w0 = math.sqrt(a0 / a2)
    return w0 / (2 * math.pi), a0 / (a1 * w0), 1 / a0

# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------

def ripple_rejection_db(t, v, step):
    """Ripple step over the peak output disturbance about its time average."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v) or t[-1] <= t[0]:
        raise MeasureError("ripple record needs at least two paired samples")
    peak = np.max(np.abs(v - time_mean(t, v)))
    if peak == 0:
        raise MeasureError("output shows no disturbance at all")
    return 20 * math.log10(step / peak)


# ----------------------------------------------------------------------------
# Post-script support
# ----------------------------------------------------------------------------


NOISE_LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")
NOISE_DEVICE = re.compile(r"^onoise_total\.m\..*\.msky130_fd_pr__\w+$")
NOISE_RESISTOR = re.compile(r"^onoise_total_r\S*$")
NOISE_GROUPS = (
    ("pairs", re.compile(r"\.x(in|fb|int|damp)\.xm[12]\.")),
    ("loads", re.compile(r"\.x(in|fb|int|damp)\.xm[34]\.")),
    ("cmfb",  re.compile(r"\.xcm[ab]\.")),
    ("bias",  re.compile(r"\.(xbias|xvcm)\.")),
    ("source", re.compile(r"_rsrc[pn]$")),
)


def noise_shares(path):
    """Share of the integrated output noise power of each device group, in %.

    Reads the noise2 summary that ngspice prints (name = value, rms volts),
    takes each device's total (the lines without a per-mechanism suffix) and
    adds powers per group. Whatever matches no group is counted as other.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    total = None
    power = {name: 0.0 for name, _ in NOISE_GROUPS}
    power["other"] = 0.0
    for line in path.read_text().splitlines():
        match = NOISE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {text!r}") from None
        if name == "onoise_total":
            total = value
            continue
        device = NOISE_DEVICE.match(name)
        resistor = NOISE_RESISTOR.match(name) and not name.endswith(("_thermal", "_1overf"))
        if not (device or resistor):
            continue
        group = next((g for g, pattern in NOISE_GROUPS if pattern.search(name)), "other")
        power[group] += value ** 2
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no onoise_total line")
    return {group: 100 * p / total ** 2 for group, p in power.items()}


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def env_float(name, default):
    text = os.environ.get(name)
    if text is None or text == "":
        return default
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name}={text!r} is not a number")


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measurement, with a one-line reason on failure."""
    tool = Path(sys.argv[0]).stem
    try:
        report(measure())
    except (MeasureError, OSError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        sys.exit(1)
