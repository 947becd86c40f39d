#!/usr/bin/env python3
"""SUSTEP datasheet plots from a bench's run folder (the bench's own tables; no waveforms are committed).

    python3 docs/plots.py lock   RUN_FOLDER    the loop bench's two runs (model_trace.csv, agree_trace.csv) -> docs/img/lock_typ.png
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
    """The loop bench's two runs: the model's settling run (phase error and LOCK a reference period) and the
    response of the transistor deck and the model to the 100 ps reference step."""
    folder = Path(folder)
    m = list(csv.DictReader(open(folder / "model_trace.csv")))
    a = list(csv.DictReader(open(folder / "agree_trace.csv")))
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.0))
    k = [int(r["period"]) - int(m[0]["period"]) for r in m]
    ax[0].step(k, [int(r["phe"]) for r in m], where="post", label="phase error (TDC steps)")
    ax[0].step(k, [2 * int(r["lock"]) for r in m], where="post", label="LOCK (2)")
    ax[0].step(k, [-2 * int(r["closed"]) for r in m], where="post", label="loop closed (-2)")
    ax[0].set_ylim(-8, 8)
    ax[0].set_xlabel("reference periods after the wake")
    ax[0].set_title("settling run: model fitted at the corner, from the preset codes", fontsize=9)
    ax[0].legend(loc="lower right", fontsize=7)
    ax[1].plot([int(r["period"]) for r in a], [float(r["transistors_ps"]) for r in a], label="transistors")
    ax[1].plot([int(r["period"]) for r in a], [float(r["model_ps"]) for r in a], "--", label="model")
    ax[1].set_ylabel("phase error (ps)")
    ax[1].set_xlabel("reference periods after the 100 ps step")
    ax[1].set_title("warm start: response to the reference step", fontsize=9)
    ax[1].legend(loc="upper right", fontsize=7)
    fig.suptitle(f"SUSTEP loop, N = 32 ({folder.as_posix().split('build/')[-1]})", fontsize=9)
    fig.tight_layout()
    out = ROOT / "docs" / "img" / "lock_typ.png"
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    {"lock": lock}[sys.argv[1]](sys.argv[2])
