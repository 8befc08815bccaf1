#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_noise.py  integrated output noise, 100 Hz to 10 kHz
# ----------------------------------------------------------------------------

import measure

F_LO = 100.0
F_HI = 10e3


def measure_noise():
    folder = measure.run_dir()

    # onoise_spectrum is a real vector, so wrdata writes (f, density) pairs
    f, (density,) = measure.read_wrdata(folder / "noise.dat", count=1)
    figures = {"vn_uvrms": 1e6 * measure.integrate_noise(f, density, F_LO, F_HI)}

    # shares of the noise power, from the deck's noise2 summary
    for group, share in measure.noise_shares(folder / "noise_parts.txt").items():
        figures[f"noise_{group}_pct"] = share
    return figures


if __name__ == "__main__":
    measure.main(measure_noise)
