#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_section.py  natural frequency and Q of one section
# ----------------------------------------------------------------------------

import math
import sys

import measure


def measure_section():
    if len(sys.argv) != 2:
        raise measure.MeasureError("usage: post_section.py RESPONSE.dat")
    folder = measure.run_dir()
    f, (H,) = measure.read_wrdata(folder / sys.argv[1], complex_=True, count=1)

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
