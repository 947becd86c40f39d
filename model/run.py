#!/usr/bin/env python3
"""SUSTEP behavioural loop: fill model/loop.sp, run ngspice once, print the figures.

    python3 model/run.py [--n 32] [--folder build/work/model/loop] [--vvp build/model/sustep_cosim.vvp]

Needs build/model/dco.osdi and the .vvp (make -f model/model.mk). The run folder gets the kit's
.spiceinit plus an osdi line for the DCO. Figures are printed as `name = number` lines:
locked (LOCK high and |phe| <= 1 over the last 50 reference periods), lock_ns (STANDBY low to the last
rise of LOCK), phe_max (largest |phase error| over the last 50 reference periods, in TDC steps of T/6),
closed_ns, f_end_ghz (mean DCO frequency over the last 50 periods), fine_end, phe_nonzero (readings other
than 0 in the last 100 periods), with --standby relock_ns and lockflag_ns from the second wake, and the
run's CPU seconds. Options: --plot FILE.png (lock transient), --tmax, --no-ff, --standby START LENGTH (ns)
with --dtemp K and --tc 1/K, --deck-only.
"""
import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spi  # noqa: E402

FREF = 100e6
BUILD = Path(os.environ.get("MODEL_BUILD", ROOT / "build" / "model"))   # dco.osdi and sustep_cosim.vvp


class DcoLaw:
    """The model DCO's period law (model/dco.va): T = tp0 - kb*band - kf*fine at tnom, times
    (1 + tc*(temp - tnom)). Period linear in code, frequency not."""

    def __init__(self, tp0=833e-12, kb=18.9e-12, kf=0.118e-12, tc=0.0):
        self.tp0, self.kb, self.kf, self.tc = tp0, kb, kf, tc

    def period(self, band, fine, dtemp=0.0):
        return (self.tp0 - self.kb * band - self.kf * fine) * (1 + self.tc * dtemp)

    def freq(self, band, fine, dtemp=0.0):
        return 1.0 / self.period(band, fine, dtemp)

    def band_for(self, f):
        """The band whose fine code for f lies nearest mid code 128."""
        return min(range(32), key=lambda b: abs((self.tp0 - self.kb * b - 1 / f) / self.kf - 128))

    def setpoint(self, s, n):
        """Register writes of set point s for N, from the law (what start-up calibration would count)."""
        b = self.band_for(n * FREF)
        return b, spi.setpoint_regs(s, n, b, self.freq(b, 128), self.freq(b, 64), self.freq(b, 192))

    def params(self):
        return f"tp0={self.tp0:.6g} kb={self.kb:.6g} kf={self.kf:.6g} tc={self.tc:.6g}"


def logic_model_line(vvp=None, delay="10p"):
    """The d_cosim model card that model/ctrl_cosim.sp expects (sustep_logic)."""
    vvp = Path(vvp) if vvp else BUILD / "sustep_cosim.vvp"
    return (f'.model sustep_logic d_cosim simulation="ivlng" delay={delay}\n'
            f'+ sim_args=["{vvp.resolve()}"]')


def npin_sources(n, vdd_expr="{vdd}"):
    return "\n".join(f"vn{k} n{k} 0 {vdd_expr if (n >> k) & 1 else 0}" for k in range(6))


def digital_bits(prefix, nbits):
    return [f"v({prefix}{k})" for k in range(nbits)]


def make_deck(n=32, law=None, vvp=None, vdd=1.2, vcc=2.5, tsclk=4e-9, tstop=None, tmax=5e-12,
              tstep=50e-12, ff_en=True, standby=None, dtemp=0.0):
    """Fill the template; returns (deck text, timeline dict).

    standby: None, or (start, length) of a second standby after the first lock, during which the DCO's
    temperature moves by dtemp kelvin (a ramp over the standby)."""
    law = law or DcoLaw()
    band, regs = law.setpoint(0, n)
    t_rst = 5e-9
    writes = regs + [spi.ctrl(run=True, ff_en=ff_en)]
    spi_lines, t_spi_end = spi.spi_pwl(writes, 10e-9, tsclk, vdd, nodes=("sclk", "csn", "mosi"))
    t_wake = math.ceil((t_spi_end + 10e-9) / 10e-9) * 10e-9 + 3e-9   # in the middle of a FREF low half
    stby = f"0 {{vdd}} {t_wake:.6g} {{vdd}} {t_wake + 100e-12:.6g} 0"
    dt_src = "vdt dt 0 0"
    t_sb = t_wake2 = None
    if standby:
        t_sb = math.ceil(standby[0] / 10e-9) * 10e-9 + 3e-9
        t_wake2 = t_sb + math.ceil(standby[1] / 10e-9) * 10e-9
        stby += f" {t_sb:.6g} 0 {t_sb + 100e-12:.6g} {{vdd}} {t_wake2:.6g} {{vdd}} {t_wake2 + 100e-12:.6g} 0"
        dt_src = f"vdt dt 0 pwl(0 0 {t_sb:.6g} 0 {t_wake2:.6g} {dtemp:.6g})"
    tstop = tstop or (t_wake2 + 1.0e-6 if standby else t_wake + 2.5e-6)
    save = (["v(standby)", "v(reset_n)", "v(ten)", "v(bias_ok)", "v(fref)", "v(ckrd)", "v(lock)",
             "v(lol)", "v(closed)", "v(toff)"] + digital_bits("band", 5) + digital_bits("fine", 8)
            + digital_bits("phe", 8) + ["v(ndco#phi)"])
    subs = dict(
        VDD=vdd, VCC=vcc, ROOT=ROOT, LOGIC_MODEL=logic_model_line(vvp), TFREF="2n",
        STANDBY=f"vstby standby 0 pwl({stby})", TRST=f"{t_rst:.6g}",
        TRST_E=f"{t_rst + 100e-12:.6g}", NPINS=npin_sources(n), SPI="\n".join(spi_lines),
        DTEMP=dt_src, DCO_PARAMS=law.params(), SAVE=" ".join(save), TSTEP=f"{tstep:.6g}",
        TSTOP=f"{tstop:.6g}", TMAX=f"{tmax:.6g}")
    text = Template((ROOT / "model" / "loop.sp").read_text()).substitute(subs)
    return text, dict(n=n, band=band, regs=regs, t_wake=t_wake, tstop=tstop, t_spi_end=t_spi_end,
                      vdd=vdd, save=save, t_sb=t_sb, t_wake2=t_wake2)


def prepare_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init = kit.read_text() if kit.exists() else ""
    init += f"\nosdi '{(BUILD / 'dco.osdi').resolve()}'\n"
    (folder / ".spiceinit").write_text(init)


def run_ngspice(folder, deck):
    (folder / "loop.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "loop.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return rc, cpu


def read_data(path, names):
    cols = {k: [] for k in names}
    with open(path) as f:
        header = f.readline().split()
        idx = {h: i for i, h in enumerate(header)}
        keys = ["time"] + names
        where = [idx.get(k.replace("v(", "").replace(")", ""), idx.get(k)) for k in keys]
        if any(w is None for w in where):
            raise SystemExit(f"missing columns in {path}: header {header}")
        cols["time"] = []
        for line in f:
            v = line.split()
            if len(v) != len(header):
                continue
            for k, w in zip(keys, where):
                cols[k].append(float(v[w]))
    return cols


def word(cols, prefix, nbits, i, vh, signed=False):
    w = sum((1 << k) for k in range(nbits) if cols[f"v({prefix}{k})"][i] > vh)
    return w - (1 << nbits) if signed and w >= 1 << (nbits - 1) else w


def analyse(cols, tl, last=50):
    """Figures of the lock run."""
    t = cols["time"]
    vh = tl["vdd"] / 2
    dt = t[1] - t[0]
    # sample the logic's outputs once a reference period, 4 ns after FREF's rising edge at 2 ns + k*10 ns:
    # they change on CKRD's fall, 9.1 to 9.9 ns after FREF rises (CKR follows FREF by one to two q0
    # periods, CKRD by 2 ns more, and falls half a period later), so 4 ns is far from any change
    samples = []
    k = 0
    while True:
        ts = 2e-9 + k * 10e-9 + 4e-9
        i = int(round(ts / dt))
        if i >= len(t):
            break
        samples.append((t[i], word(cols, "phe", 8, i, vh, signed=True), cols["v(lock)"][i] > vh,
                        word(cols, "fine", 8, i, vh), word(cols, "band", 5, i, vh), cols["v(closed)"][i] > vh))
        k += 1
    tail = samples[-last:]
    phe_max = max(abs(s[1]) for s in tail)
    lock_end = tail[-1][2]
    locked = int(lock_end and all(s[2] for s in tail) and phe_max <= 1)
    lock_rise = None
    for a, b in zip(samples, samples[1:]):
        if b[2] and not a[2]:
            lock_rise = b[0]
    lock_ns = (lock_rise - tl["t_wake"]) * 1e9 if (lock_rise is not None and lock_end) else float("nan")
    closed = [s[0] for s in samples if s[5]]
    closed_ns = (closed[0] - tl["t_wake"]) * 1e9 if closed else float("nan")
    # mean DCO frequency over the last `last` reference periods, from the model's own phase
    phi = cols["v(ndco#phi)"]
    i1, i0 = len(t) - 1, len(t) - 1 - int(round(last * 10e-9 / dt))
    f_end = (phi[i1] - phi[i0]) / (t[i1] - t[i0])
    # dead zone (review R8): readings of phe other than 0 over the last 100 periods
    out = {"phe_nonzero": sum(1 for s in samples[-100:] if s[1] != 0)}
    if tl.get("t_wake2"):
        # second wake: time to |phe| <= 1 for good (closed), and to LOCK's last rise
        after = [s for s in samples if s[0] > tl["t_wake2"]]
        bad = [s[0] for s in after if not (s[5] and abs(s[1]) <= 1)]
        out["relock_ns"] = ((bad[-1] + 10e-9 if bad else after[0][0]) - tl["t_wake2"]) * 1e9 if after else float("nan")
        rises = [b[0] for a, b in zip(after, after[1:]) if b[2] and not a[2]]
        out["lockflag_ns"] = (rises[-1] - tl["t_wake2"]) * 1e9 if rises and lock_end else float("nan")
    return dict(out, locked=locked, lock_ns=lock_ns, phe_max=phe_max, closed_ns=closed_ns, f_end=f_end,
                fine_end=tail[-1][3], band_end=tail[-1][4], samples=samples)


def plot(cols, r, tl, path):
    """Lock transient: DCO frequency (from the model's phase, over each reference period), fine code and
    phase error, from STANDBY low on."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, phi = cols["time"], cols["v(ndco#phi)"]
    dt = t[1] - t[0]
    per = int(round(10e-9 / dt))
    tf = [t[i] * 1e9 for i in range(per, len(t), per)]
    ff = [(phi[i] - phi[i - per]) / (t[i] - t[i - per]) / 1e9 for i in range(per, len(t), per)]
    sm = r["samples"]
    closed = [s[0] for s in sm if s[5]]
    t0 = (closed[0] * 1e9 if closed else tl["t_wake"] * 1e9) - 100
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(tf, ff, lw=1)
    ax[0].set_ylabel("f (GHz), per\nFREF period")
    ax[0].axhline(tl["n"] * FREF / 1e9, color="k", lw=0.5, ls="--")
    ax[1].step([s[0] * 1e9 for s in sm], [s[3] for s in sm], where="post", lw=1)
    ax[1].set_ylabel("fine code")
    ax[2].step([s[0] * 1e9 for s in sm], [max(-4, min(4, s[1])) if s[5] else 0 for s in sm], where="post", lw=1,
               label="phe (clipped to 4)")
    ax[2].step([s[0] * 1e9 for s in sm], [3 * s[2] for s in sm], where="post", lw=1, label="LOCK")
    ax[2].set_ylim(-4.5, 4.5)
    ax[2].set_ylabel("phase error\n(T/6 steps)")
    ax[2].set_xlabel("time (ns); STANDBY falls at %.0f ns, the loop closes at %.0f ns"
                     % (tl["t_wake"] * 1e9, t0 + 100))
    ax[2].legend(loc="upper right", fontsize=8)
    for a in ax:
        a.set_xlim(t0, t[-1] * 1e9)
        a.grid(alpha=0.3)
    ax[0].set_ylim(tl["n"] * FREF / 1e9 - 0.2, tl["n"] * FREF / 1e9 + 0.2)
    fig.suptitle(f"SUSTEP behavioural loop, N = {tl['n']}, typ: lock transient", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, default=32)
    ap.add_argument("--folder", default=str(ROOT / "build" / "work" / "model" / "loop"))
    ap.add_argument("--vvp", default=None, help="compiled logic (default build/model/sustep_cosim.vvp)")
    ap.add_argument("--tmax", type=float, default=5e-12)
    ap.add_argument("--tstop", type=float, default=None)
    ap.add_argument("--no-ff", action="store_true")
    ap.add_argument("--deck-only", action="store_true")
    ap.add_argument("--standby", type=float, nargs=2, metavar=("START_NS", "LENGTH_NS"),
                    help="a second standby after the first lock")
    ap.add_argument("--dtemp", type=float, default=0.0, help="temperature change during that standby, K")
    ap.add_argument("--tc", type=float, default=0.0, help="the DCO's relative period slope, 1/K")
    ap.add_argument("--plot", default=None, help="write the lock transient as this PNG")
    a = ap.parse_args()
    folder = Path(a.folder)
    law = DcoLaw(tc=a.tc)
    sb = (a.standby[0] * 1e-9, a.standby[1] * 1e-9) if a.standby else None
    deck, tl = make_deck(n=a.n, law=law, vvp=a.vvp, tmax=a.tmax, tstop=a.tstop, ff_en=not a.no_ff,
                         standby=sb, dtemp=a.dtemp)
    prepare_folder(folder)
    (folder / "loop.sp").write_text(deck)
    if a.deck_only:
        print(f"deck = {folder / 'loop.sp'}")
        return
    rc, cpu = run_ngspice(folder, deck)
    if rc != 0 or not (folder / "loop.dat").exists():
        sys.stderr.write((folder / "loop.log").read_text()[-3000:])
        raise SystemExit(f"ngspice failed (rc {rc}), see {folder / 'loop.log'}")
    cols = read_data(folder / "loop.dat", tl["save"])
    r = analyse(cols, tl)
    print(f"n = {a.n}")
    print(f"band = {tl['band']}")
    print(f"locked = {r['locked']}")
    print(f"lock_ns = {r['lock_ns']:.1f}")
    print(f"phe_max = {r['phe_max']}")
    print(f"closed_ns = {r['closed_ns']:.1f}")
    print(f"f_end_ghz = {r['f_end'] / 1e9:.6f}")
    print(f"fine_end = {r['fine_end']}")
    for k in ("phe_nonzero", "relock_ns", "lockflag_ns"):
        if k in r:
            print(f"{k} = {r[k]:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    trace = folder / "lock_trace.csv"
    trace.write_text("t_ns,phe,lock,fine,band,closed\n" + "".join(
        f"{s[0] * 1e9:.1f},{s[1]},{int(s[2])},{s[3]},{s[4]},{int(s[5])}\n" for s in r["samples"]))
    if a.plot:
        plot(cols, r, tl, Path(a.plot))


if __name__ == "__main__":
    main()
