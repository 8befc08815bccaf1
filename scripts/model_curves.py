#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_curves.py  model and transistor curves of one model bench run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plots import PlotError, read_columns


def columns(path, names):
    try:
        return read_columns(path, names)
    except PlotError as error:
        raise SystemExit(f"model_curves: {error}")


def main(run, out):
    f, model_db, transistor_db = columns(Path(run) / "model_ac.csv",
                                         ["f_hz", "model_db", "transistor_db"])
    fn, model_nv = columns(Path(run) / "model_noise.csv", ["f_hz", "model_nv"])

    figure, (gain, noise) = plt.subplots(1, 2, figsize=(11, 4.5))
    gain.semilogx(f, transistor_db, label="transistors")
    gain.semilogx(f, model_db, "--", label="model")
    gain.set_ylim(-100, 5)
    gain.set_xlabel("frequency (Hz)")
    gain.set_ylabel("differential gain (dB)")
    noise.loglog(fn, model_nv, label="model")
    noise.set_xlabel("frequency (Hz)")
    noise.set_ylabel("output noise (nV/sqrt(Hz))")
    for axis in (gain, noise):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_curves.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
