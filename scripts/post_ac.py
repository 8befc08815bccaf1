#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_ac.py  cutoff, shape and passband gain of the filter
# ----------------------------------------------------------------------------

import math

import measure


def measure_ac():
    folder = measure.run_dir()
    f, (response,) = measure.read_wrdata(folder / "ac.dat", complex_=True, count=1)
    error, cutoff = measure.shape_error_db(f, response)
    return {
        "f3db_hz":      cutoff,
        "shape_err_db": error,
        "gain_db":      20 * math.log10(abs(response[0])),
    }


if __name__ == "__main__":
    measure.main(measure_ac)
