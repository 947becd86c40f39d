#!/usr/bin/env python3
"""Datasheet plots of the drv bench (by hand): python3 benches/drv/plot.py RUN_DIR OUT_DIR
RUN_DIR holds drv_run.txt from a run of benches/drv.py; writes dco_buf_waves.png and dco_buf_standby.png."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

run, out = sys.argv[1], sys.argv[2]
with open(f"{run}/drv_run.txt") as f:
    cols = [c.lower() for c in f.readline().split()]
d = np.loadtxt(f"{run}/drv_run.txt", skiprows=1)
w = {c: d[:, i] for i, c in enumerate(cols)}
t = w["time"] * 1e9

m = (t >= 5.0) & (t <= 5.0 + 2 / 3.2)
fig, ax = plt.subplots(4, 1, figsize=(6, 6.5), sharex=True)
for a, (n1, n2, lab) in zip(ax, [("p0", "p3", "ring p0, p3 (dco_core)"), ("ph0", "ph3", "ph0, ph3 (SH)"),
                                 ("ckc_p", "ckc_n", "ckc_p, ckc_n"), ("clk_p", "clk_n", "CLK_P, CLK_N (150 fF)")]):
    a.plot(t[m], w[f"v({n1})"][m], label=n1)
    a.plot(t[m], w[f"v({n2})"][m], label=n2, ls="--")
    a.set_ylabel("V")
    a.set_title(lab, fontsize=9)
    a.grid(alpha=0.3)
ax[-1].set_xlabel("time (ns)")
fig.suptitle("dco_buf and out_drv at 3.2 GHz, typ", fontsize=10)
fig.tight_layout()
fig.savefig(f"{out}/dco_buf_waves.png", dpi=80)

fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
for k in range(6):
    ax[0].plot(t, w[f"v(ph{k})"], lw=0.5)
ax[0].axhline(1.32, color="r", ls=":", label="sg13_lv limit 1.32 V")
ax[0].set_ylabel("ph0..ph5 (V)")
ax[0].legend(fontsize=8, loc="upper right")
ax[1].plot(t, w["v(ten)"], label="ten")
ax[1].plot(t, w["v(p0)"] - 1.3, label="p0 - 1.3 V")
ax[1].set_ylabel("V")
ax[1].legend(fontsize=8)
ax[1].set_xlabel("time (ns)")
for a in ax:
    a.grid(alpha=0.3)
fig.suptitle("SH outputs through run, standby (STANDBY high, ten = 0, the ring stopped) and wake, typ", fontsize=9)
fig.tight_layout()
fig.savefig(f"{out}/dco_buf_standby.png", dpi=80)
