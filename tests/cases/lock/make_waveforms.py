"""Writes locked.npy and unlocked.npy beside this file: time and v(OUT_P) - v(OUT_N) over
the last 10.5 ns of two transient runs of designs/ilfd2.yaml at tt, code 3, from 50 mV peak on
each injection pin, at 24 GHz and at 27 GHz. Run from the project root:
    .venv/bin/python tests/cases/lock/make_waveforms.py
"""
import tempfile
from pathlib import Path

import numpy as np

from darlock import design as designs
from darlock import lock
from darlock.inductor import model
from darlock.size import benches, ilfd

HERE = Path(__file__).parent


def main():
    design = designs.load("designs/ilfd2.yaml")
    tank = model.build(design.inductor)
    corner = benches.corners(["tt"])[0]
    with tempfile.TemporaryDirectory() as scratch:
        vb, _ = ilfd.bias(design, tank, corner, 2e-3, Path(scratch) / "bias")
        for name, fin in (("locked", 24e9), ("unlocked", 27e9)):
            job = lock.Transient(str(Path(scratch) / name), design, tank, corner, vb, 3, fin, lock.pin_peak(0.2))
            waveform = lock.simulate(job)
            keep = waveform.time >= lock.SETTLE_S + lock.WINDOW_S - 10.5e-9
            np.save(HERE / f"{name}.npy", np.vstack([waveform.time[keep], waveform.output[keep]]).astype(np.float64))
            print(name, fin, keep.sum(), "points")


if __name__ == "__main__":
    main()
