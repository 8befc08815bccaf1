#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_ripple.py  output disturbance under square supply ripple
# ----------------------------------------------------------------------------

import measure


def measure_ripple():
    folder = measure.run_dir()
    step = measure.env_float("RIPPLE_STEP_V", 0.02)
    t, (v,) = measure.read_wrdata(folder / "ripple.dat", count=1)
    return {"rej_db": measure.ripple_rejection_db(t, v, step)}


if __name__ == "__main__":
    measure.main(measure_ripple)
