#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_bq1.py  natural frequency and Q of the first section
# ----------------------------------------------------------------------------

import math

import measure


def measure_section():
    folder = measure.run_dir()
    f, (H,) = measure.read_wrdata(folder / "bq1.dat", complex_=True, count=1)

    # the first fit only places the band, the second reads the section
    f0, _, _ = measure.biquad_fit(f, H, 20e3)
    f0, q, gain = measure.biquad_fit(f, H, 2 * f0)
    return {
        "f0_hz":   f0,
        "q":       q,
        "gain_db": 20 * math.log10(abs(gain)),
    }


if __name__ == "__main__":
    measure.main(measure_section)
