#!/usr/bin/env python3
"""SUSTEP datasheet plots from a bench's run folder (the bench's own tables; no waveforms are committed).

    python3 docs/plots.py lock   RUN_FOLDER    lock transient of the transistor loop (lock_trace.csv) -> docs/img/lock_typ.png
The tuning curves are the dco bench's own plot: python3 benches/dco.py --plot RUN_FOLDER/tuning.csv docs/img/dco_tuning_typ.png
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def lock(folder):
    rows = list(csv.DictReader(open(Path(folder) / "lock_trace.csv")))
    t = [float(r["t_ns"]) / 1e3 for r in rows]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True)
    ax[0].step(t, [int(r["phe"]) for r in rows], where="post")
    ax[0].set_ylabel("phase error\n(TDC steps)")
    ax[0].set_ylim(-8, 8)
    ax[1].step(t, [int(r["fine"]) for r in rows], where="post", label="fine")
    ax[1].set_ylabel("fine code")
    ax[2].step(t, [int(r["lock"]) for r in rows], where="post", label="LOCK")
    ax[2].step(t, [0.5 * int(r["closed"]) for r in rows], where="post", label="loop closed (0.5)")
    ax[2].set_ylabel("flags")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(loc="lower right", fontsize=8)
    fig.suptitle(f"SUSTEP transistor loop, N = 32, typ ({Path(folder).as_posix().split('build/')[-1]})", fontsize=9)
    fig.tight_layout()
    out = ROOT / "docs" / "img" / "lock_typ.png"
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    {"lock": lock}[sys.argv[1]](sys.argv[2])
