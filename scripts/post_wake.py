#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_wake.py  tone amplitude and common mode after PD falls
# ----------------------------------------------------------------------------

import math

import numpy as np

import measure

F0        = 1e3
WINDOW    = (0.4e-3, 1.4e-3)
REFERENCE = (3.0e-3, 4.0e-3)


def measure_wake():
    folder = measure.run_dir()
    t0 = measure.env_float("WAKE_T0", 0.2e-3)
    t, vectors = measure.read_wrdata(folder / "wake.dat")

    # accept the time vector written out as the first of three
    if len(vectors) == 3 and np.array_equal(vectors[0], t):
        vectors = vectors[1:]
    if len(vectors) != 2:
        raise measure.MeasureError(f"wake.dat: {len(vectors)} vectors, expected the "
                                   f"differential output and the common mode")
    differential, common = vectors

    # tone amplitude
    start, stop = t0 + WINDOW[0], t0 + WINDOW[1]
    ref_start, ref_stop = t0 + REFERENCE[0], t0 + REFERENCE[1]
    amplitude = measure.sine_fit(*measure.window(t, differential, start, stop), F0).amplitude
    final = measure.sine_fit(*measure.window(t, differential, ref_start, ref_stop), F0).amplitude
    if amplitude == 0 or final == 0:
        raise measure.MeasureError("no 1 kHz tone in the differential output")

    # common mode, tone residue included
    settled = measure.time_mean(*measure.window(t, common, ref_start, ref_stop))
    _, early = measure.window(t, common, start, stop)
    return {
        "amp_err_db": abs(20 * math.log10(amplitude / final)),
        "cm_err_mv":  1e3 * float(np.max(np.abs(early - settled))),
        "tone_mv":    1e3 * final,
    }


if __name__ == "__main__":
    measure.main(measure_wake)
