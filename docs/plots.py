#!/usr/bin/env python3
"""SUSTEP datasheet plots from a bench's run folder (the bench's own tables; no waveforms are committed).

    python3 docs/plots.py lock   RUN_FOLDER    lock transient of the transistor loop (lock_trace.csv) -> docs/img/lock_typ.png
    python3 docs/plots.py tuning RUN_FOLDER    tuning curves of the dco bench (tuning.csv)            -> docs/img/dco_tuning_typ.png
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


def tuning(folder):
    rows = list(csv.DictReader(open(Path(folder) / "tuning.csv")))
    bands = sorted({int(r["band"]) for r in rows})
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for b in bands:
        pts = sorted((int(r["fine"]), float(r["f_GHz"])) for r in rows if int(r["band"]) == b)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=0.8)
    ax.axhspan(1.8, 3.2, color="0.9")
    ax.set_xlabel("fine code")
    ax.set_ylabel("f (GHz)")
    ax.set_title("DCO tuning, every band, typ (dco bench)", fontsize=9)
    fig.tight_layout()
    out = ROOT / "docs" / "img" / "dco_tuning_typ.png"
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    {"lock": lock, "tuning": tuning}[sys.argv[1]](sys.argv[2])
