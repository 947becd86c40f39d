#!/usr/bin/env python3
"""The model bench's run A as a plot: the DCO's frequency per reference period (from the model's phase), the
fine code and the phase error with LOCK, from the first wake to the end (N = 32 lock, the two standbys with their
temperature steps, N = 32 -> 24, the phase-modulated reference).

    python3 model/plot.py RUN_FOLDER OUT.png      e.g. build/signoff/sustep.sim.model/spec/model/typ
"""
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    corner = folder.name
    with open(folder / "run_ff.dat") as f:
        names = f.readline().split()
        a = np.array([list(map(float, line.split())) for line in f if len(line.split()) == len(names)])
    t, phi = a[:, 0], a[:, names.index("v(ndco#phi)")]
    te = 2e-9 + np.arange(int((t[-1] - 2e-9) / 10e-9)) * 10e-9
    f = np.diff(np.interp(te, t, phi)) / 10e-9
    on = f > 0
    with open(folder / "run_ff_trace.csv") as fh:
        rows = [r for r in csv.DictReader(fh)]
    ts = np.array([float(r["t_ns"]) for r in rows]) / 1e3
    phe = np.array([int(r["phe"]) for r in rows])
    lock = np.array([int(r["lock"]) for r in rows])
    fine = np.array([int(r["fine"]) for r in rows])
    closed = np.array([int(r["closed"]) for r in rows])
    fig, ax = plt.subplots(3, 1, figsize=(7.5, 6), sharex=True)
    ax[0].plot(te[1:][on] * 1e6, f[on] / 1e9, ".", ms=1.5)
    ax[0].set_ylabel("f per FREF\nperiod (GHz)")
    ax[0].set_ylim(2.2, 3.4)
    ax[1].step(ts, fine, where="post", lw=0.8)
    ax[1].set_ylabel("fine code")
    ax[2].step(ts, np.clip(phe, -6, 6) * closed, where="post", lw=0.8, label="phase error (T/6), clipped to 6")
    ax[2].step(ts, 4 * lock, where="post", lw=0.8, label="LOCK")
    ax[2].set_ylim(-6.5, 6.5)
    ax[2].set_ylabel("phase error")
    ax[2].set_xlabel("time (us): N = 32 lock; standby, +/-20 C; standby back; N = 32 -> 24; FREF phase-modulated")
    ax[2].legend(loc="lower left", fontsize=7)
    for x in ax:
        x.grid(alpha=0.3)
    fig.suptitle(f"SUSTEP behavioural loop fitted at {corner} (model bench, run A)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=72)


if __name__ == "__main__":
    main()
