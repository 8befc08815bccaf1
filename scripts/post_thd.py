#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_thd.py  distortion and swing of the settled 1 kHz tone
# ----------------------------------------------------------------------------

import measure

# the last two periods of the 1 kHz tone, 0.5 ms to 2.5 ms of the thd bench
WINDOW = 2e-3


def measure_thd():
    folder = measure.run_dir()
    f0 = measure.env_float("THD_F0", 1e3)
    length = measure.env_float("THD_WINDOW", WINDOW)

    periods = round(length * f0)
    if periods < 1 or abs(periods - length * f0) > 1e-6 * periods:
        raise measure.MeasureError(f"THD_WINDOW={length:.6g} s holds no whole number "
                                   f"of {f0:.6g} Hz periods")

    t, (v,) = measure.read_wrdata(folder / "thd.dat", count=1)
    thd = measure.thd_db(t, v, f0, periods)
    drift = measure.check_drift(t, v, f0, periods)
    times, values = measure.window(t, v, t[-1] - periods / f0, t[-1])
    fit = measure.sine_fit(times, values, f0)
    return {
        "thd_db":         thd,
        "vout_vpp":       2 * fit.amplitude,
        "drift_mean_uv":  1e6 * drift.mean,
        "drift_ampl_db":  drift.amplitude_db,
    }


if __name__ == "__main__":
    measure.main(measure_thd)
