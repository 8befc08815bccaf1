#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_stability.py  phase margin of every loop_NAME.dat
# ----------------------------------------------------------------------------

import re

import measure


def measure_stability():
    folder = measure.run_dir()
    paths = sorted(folder.glob("loop_*.dat"))
    if not paths:
        raise measure.MeasureError(f"no loop_*.dat in {folder}")

    figures = {}
    for path in paths:
        name = path.stem[len("loop_"):]
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise measure.MeasureError(f"{path.name}: loop name must be letters, digits "
                                       f"and underscores")
        f, (gain,) = measure.read_wrdata(path, complex_=True, count=1)
        try:
            margin, _ = measure.phase_margin(f, gain)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{path.name}: {error}")
        figures[f"pm_{name}_deg"] = margin

    figures["pm_min_deg"] = min(figures.values())
    return figures


if __name__ == "__main__":
    measure.main(measure_stability)
