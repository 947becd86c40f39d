#!/usr/bin/env python3
"""drv bench: dco_buf and out_drv (rows out_swing, out_duty; buffer figures for the TDC read-out).

Run by `signoff sim signoff/sustep.toml drv --corner CORNER` from the project root, with SIGNOFF_HEADER
(models, .temp, .param vdd vcc), SIGNOFF_NETLIST (cells dco_buf, out_drv) and SIGNOFF_DIR (run folder).

Fixtures, not blocks: benches/lib/bias_ideal.sp makes vbn from an ideal 0.5 mA. The ring is six B sources
shaped like the CML ring's nodes (a soft-limited sine, high at vcc, 0.4 V pp, p(k) lagging p(k-1) by T/6)
behind 250 Ohm (the ring's load impedance). Loads: 15 fF on each ph (a sense amplifier's input), 30 fF on
each ckc side (the counter's first-stage clock pairs), 150 fF on each clk.

Runs (ngspice -b, one at a time, trap, 100 steps a cycle):
  run  3.2 GHz: amplitude ramps in over 1 ns about the ring's balanced point vcc - 0.2 V; figures over
       10 cycles from 4.2 ns; at 7.5 ns ten falls and the ring stops (nodes to vcc over 1 ns): standby to
       25 ns; then ten rises, the ring restarts, and runs to 40 ns (wake).
  fmax 7 GHz (the ring's top frequency at fast), no standby: ckc and ph swing and ph skew there.
  sby  op with ten = 0 and the ring nodes at vcc: the steady standby state and power.
out_drv's own figures, both supplies (VCCD, VDDD: its sources alone): drv_power_mw over the 10 cycles at
3.2 GHz with drv_vcc_ma and drv_vdd_ua, its currents; drv_vbn_ua, its tails' base current from vbn (the bias
block's, not in drv_power_mw); drv_standby_mw from the standby op; drv_standby_run_mw over the last 5 ns of the
run transient's standby.
lv_max_v: the largest voltage between any two terminals of dco_buf's sg13_lv devices, and of ph0..ph5
against VSS and VDD, over the run transient (run, standby entry, standby, wake) and the standby op.

`PDK=ihp-sg13g2 python3 benches/drv.py --mc N` (by hand, SIGNOFF_* set, PDK_ROOT set; the kit's .spiceinit is
copied into SIGNOFF_DIR): N seeded mismatch runs of the
3.2 GHz part at typ with the kit's *_mismatch libraries; prints the ph skew's mean, sigma and worst.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NCYC = 10                                 # measured cycles
T_SBY0, T_SBY1 = 7.5e-9, 25e-9            # ten falls / rises in the run transient

DECK = """* drv bench: dco_buf + out_drv, {mode}
.include {header}
.include {netlist}
.include {root}/benches/lib/bias_ideal.sp
{extra}
* supplies: one source per block, so that each block's power is measured alone
VCCB vccb 0 {{vcc}}
VCCD vccd 0 {{vcc}}
VDDB vddb 0 {{vdd}}
VDDD vddd 0 {{vdd}}
VDDF vddf 0 {{vdd}}
* vbn fixture (ideal 0.5 mA unit reference)
XBIAS vbn vddf 0 bias_ideal
* ten
VTEN ten 0 {ten}
* ring fixture
.param f0={f0} amp=0.2 lim=1.5
{ring}

XBUF p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n vccb vddb 0 dco_buf
* out_drv's vbn through an ammeter: its tails' base current, which the bias block supplies
VBND vbn vbnd 0
XDRV ckd_p ckd_n vbnd ten clk_p clk_n vccd vddd 0 out_drv

* load fixtures
CLPH0 ph0 0 15f
CLPH1 ph1 0 15f
CLPH2 ph2 0 15f
CLPH3 ph3 0 15f
CLPH4 ph4 0 15f
CLPH5 ph5 0 15f
CLCKCP ckc_p 0 30f
CLCKCN ckc_n 0 30f
CLCLKP clk_p 0 150f
CLCLKN clk_n 0 150f

.control
set num_threads=1
{analysis}
quit
.endc
.end
"""

TOP = {"dco_buf": ("xbuf", "p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n vccb vddb 0"),
       "out_drv": ("xdrv", "ckd_p ckd_n vbnd ten clk_p clk_n vccd vddd 0")}
PHS = [f"ph{k}" for k in range(6)]
SIG = [f"p{k}" for k in range(6)] + PHS + ["ckc_p", "ckc_n", "ckd_p", "ckd_n", "clk_p", "clk_n", "ten",
                                          "vccb", "vddb", "vccd", "vddd"]
CUR = ["i(vccb)", "i(vddb)", "i(vccd)", "i(vddd)", "i(vbnd)"]


def ring_sources(run, standby):
    """Six B sources behind 250 Ohm. run: a running ring (with the standby schedule if standby);
    not run: the stopped ring, every node at vcc."""
    lines = []
    for k in range(6):
        if run:
            # mean vcc-amp (the ring's balanced point), amplitude ramped in over 1 ns; standby entry
            # takes mean and amplitude over 1 ns to the stopped ring (nodes at vcc); wake goes back.
            off = (f"(0.5-0.5*cos(pi*min(max(time-{T_SBY0},0)/1n,1)))"
                   f"*(1-(0.5-0.5*cos(pi*min(max(time-{T_SBY1},0)/1n,1))))") if standby else "0"
            env = f"(0.5-0.5*cos(pi*min(time/1n,1)))*(1-{off})"
            expr = (f"vcc-amp*(1-{off})+amp*{env}*tanh(lim*sin(2*pi*f0*time-{k}*pi/3))/tanh(lim)")
        else:
            expr = "vcc"
        lines.append(f"BR{k} r{k} 0 V={{{expr}}}")
        lines.append(f"RS{k} r{k} p{k} 250")
    return "\n".join(lines)


def lv_devices(netlist, cell):
    """sg13_lv instances of one cell: (name, [d g s b] as net names of the top deck)."""
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % cell, text, re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"drv: no subckt {cell} in {netlist}")
    ports = [p.lower() for p in m.group(1).split() if "=" not in p]
    inst, top = TOP[cell]
    pmap = dict(zip(ports, top.split()))
    devs = []
    for line in m.group(2).splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "xX" and f[5].lower().startswith("sg13_lv"):
            devs.append((f[0], [pmap.get(n.lower(), f"{inst}.{n.lower()}") for n in f[1:5]]))
    return devs


def vname(n):
    return "0" if n == "0" else f"v({n})"


def ngspice(rundir, name, deck):
    path = os.path.join(rundir, f"drv_{name}.sp")
    log = os.path.join(rundir, f"drv_{name}.log")
    open(path, "w").write(deck)
    r = subprocess.run(["ngspice", "-b", path, "-o", log], cwd=rundir,
                       stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    text = open(log).read() if os.path.exists(log) else ""
    if r.returncode != 0 or re.search(r"simulation\(s\) aborted|Timestep too small|^Error", text, re.M | re.I):
        sys.stderr.write(r.stderr[-2000:] + text[-3000:])
        raise SystemExit(f"drv: ngspice failed on {path} (rc {r.returncode})")


def load(path):
    if not os.path.exists(path):
        raise SystemExit(f"drv: {path} was not written")
    with open(path) as f:
        cols = [c.lower() for c in f.readline().split()]
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[1] != len(cols) or d.shape[0] == 0:
        raise SystemExit(f"drv: {path}: unreadable ({d.shape} for {len(cols)} names)")
    d = {c: d[:, i] for i, c in enumerate(cols)}
    n = len(next(iter(d.values())))
    d["0"] = np.zeros(n)
    return d


def simulate(rundir, kind, f0, header, netlist, names, extra=""):
    """kind: run (3.2 GHz with standby and wake), fmax (short, no standby), sby (standby op)."""
    T = 1.0 / f0
    out = os.path.join(rundir, f"drv_{kind}.txt")
    save = " ".join(vname(n) for n in names) + " " + " ".join(CUR)
    wr = f"set wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata {out} {save}"
    if kind == "sby":
        ten, ring, ana = "0", ring_sources(False, False), "op\n" + wr
    else:
        tstop = 40e-9 if kind == "run" else 2.2e-9 + (NCYC + 2) * T
        step = T / 100
        ten = (f"PWL(0 {{vdd}} {T_SBY0:.4e} {{vdd}} {T_SBY0 + 0.1e-9:.4e} 0 {T_SBY1:.4e} 0 "
               f"{T_SBY1 + 0.1e-9:.4e} {{vdd}})") if kind == "run" else "{vdd}"
        ring = ring_sources(True, kind == "run")
        ana = f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}\n" + wr
    deck = DECK.format(mode=kind, header=header, netlist=netlist, root=ROOT, extra=extra, ten=ten,
                       f0=f0, ring=ring, analysis=ana)
    ngspice(rundir, kind, deck)
    d = load(out)
    if kind != "sby" and d["time"][-1] < 0.999 * tstop:
        raise SystemExit(f"drv: {kind} transient stopped early")
    return d


def crossings(t, y, lo, hi, up):
    """Times in [lo, hi] where y crosses 0 going up (up) or down, by linear interpolation."""
    idx = np.where((y[:-1] < 0) & (y[1:] >= 0))[0] if up else np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    tc = t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])
    return tc[(tc >= lo) & (tc <= hi)]


def measure(w, f0, t0):
    """Figures of a running transient over NCYC cycles from t0."""
    T = 1.0 / f0
    t1 = t0 + NCYC * T
    t = w["time"]
    win = (t >= t0) & (t <= t1)
    res = {}

    def xs(a, b, up, hi=t1):
        return crossings(t, w[vname(a)] - w[vname(b)], t0, hi, up)

    # six differential crossings of the SH outputs: ph0-ph3 up, ph1-ph4 up, ph2-ph5 up, then down
    resid = []
    for i, (a, b, up) in enumerate([("ph0", "ph3", 1), ("ph1", "ph4", 1), ("ph2", "ph5", 1),
                                    ("ph0", "ph3", 0), ("ph1", "ph4", 0), ("ph2", "ph5", 0)]):
        tc = xs(a, b, up)
        if len(tc) < NCYC - 1:
            raise SystemExit(f"drv: {a}-{b} has {len(tc)} crossings in the window")
        resid.append(np.mean(np.mod(tc - i * T / 6 + T / 2, T)))   # phase residual, away from the wrap
    resid = np.array(resid)
    res["ph_skew_ps"] = float(np.max(np.abs(resid - resid.mean()))) * 1e12

    def delay(b):
        ta = xs("p0", "p3", 1)
        tb = xs(f"{b}_p" if b != "ph" else "ph0", f"{b}_n" if b != "ph" else "ph3", 1, t1 + T)
        dl = [tb[tb > x][0] - x for x in ta if np.any(tb > x)]
        if len(dl) < NCYC - 1:
            raise SystemExit(f"drv: too few crossings for the delay p0 -> {b}")
        return float(np.mean(dl)) * 1e12

    for b in ("ph", "ckc", "ckd", "clk"):
        res[f"{b}_delay_ps"] = delay(b)
    pp = {n: float(np.ptp(w[vname(n)][win])) for n in ("clk_p", "clk_n", "ckc_p", "ckc_n", "ckd_p", "ckd_n")}
    res["swing_mv"] = min(pp["clk_p"], pp["clk_n"]) * 1e3
    res["ckc_swing_mv"] = min(pp["ckc_p"], pp["ckc_n"]) * 1e3
    res["ckd_swing_mv"] = min(pp["ckd_p"], pp["ckd_n"]) * 1e3
    up = xs("clk_p", "clk_n", 1, t1 + T)
    dn = xs("clk_p", "clk_n", 0, t1 + T)
    highs = np.array([dn[dn > x][0] - x for x in up[:-1] if np.any(dn > x)])
    periods = np.diff(up)
    if len(periods) < NCYC - 2 or len(highs) != len(periods):
        raise SystemExit("drv: too few clk crossings")
    res["duty_pct"] = 100 * float(np.mean(highs) / np.mean(periods))
    res["ph_cm_v"] = float(np.mean([np.mean(w[vname(n)][win]) for n in PHS]))
    res["ph_swing_mv"] = min(float(np.ptp(w[vname(n)][win])) for n in PHS) * 1e3
    vcc = float(np.median(w["v(vccb)"]))
    vdd = float(np.median(w["v(vddb)"]))
    res["buf_power_mw"] = -1e3 * (vcc * np.mean(w["i(vccb)"][win]) + vdd * np.mean(w["i(vddb)"][win]))
    res["drv_power_mw"] = -1e3 * (vcc * np.mean(w["i(vccd)"][win]) + vdd * np.mean(w["i(vddd)"][win]))
    res["drv_vcc_ma"] = -1e3 * float(np.mean(w["i(vccd)"][win]))
    res["drv_vdd_ua"] = -1e6 * float(np.mean(w["i(vddd)"][win])) + 0.0   # + 0.0: no "-0" when it is none
    res["drv_vbn_ua"] = 1e6 * float(np.mean(w["i(vbnd)"][win]))
    return res


def lvmax(devs, d):
    m = 0.0
    for _, nets in devs:
        for i in range(4):
            for j in range(i + 1, 4):
                m = max(m, float(np.max(np.abs(d[vname(nets[i])] - d[vname(nets[j])]))))
    return m


def mc(n, header, netlist, rundir, names):
    """Seeded mismatch runs at typ (by hand): the kit's *_mismatch libraries, seeds 1..n."""
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    hdr = os.path.join(rundir, "mc_header.sp")
    # by hand, ngspice loads the kit's OSDI models (r3_cmc of every resistor) only through the kit's .spiceinit
    # in its working folder; without it the mismatch resistors stop with "Unable to find definition of model"
    init = os.path.join(rundir, ".spiceinit")
    if not os.path.exists(init):
        shutil.copyfile(os.path.join(pdk, "..", ".spiceinit"), init)
    open(hdr, "w").write(
        f".lib {pdk}/cornerMOSlv.lib mos_tt_mismatch\n.lib {pdk}/cornerHBT.lib hbt_typ_mismatch\n"
        f".lib {pdk}/cornerRES.lib res_typ_mismatch\n.lib {pdk}/cornerCAP.lib cap_typ_mismatch\n"
        ".temp 27\n.param vcc=2.5 vdd=1.2\n")
    skews, dly, duty = [], [], []
    for seed in range(1, n + 1):
        w = simulate(rundir, "fmax", 3.2e9, hdr, netlist, names, extra=f".options seed={seed}")
        r = measure(w, 3.2e9, 2.2e-9)
        skews.append(r["ph_skew_ps"])
        dly.append(r["ph_delay_ps"])
        duty.append(r["duty_pct"])
        print(f"seed {seed}: ph_skew_ps = {r['ph_skew_ps']:.4g}, ph_delay_ps = {r['ph_delay_ps']:.4g}, "
              f"duty_pct = {r['duty_pct']:.4g}", flush=True)
    s = np.array(skews)
    print(f"mc_runs = {n}\nmc_skew_mean_ps = {s.mean():.4g}\nmc_skew_sigma_ps = {s.std(ddof=1):.4g}\n"
          f"mc_skew_max_ps = {s.max():.4g}\nmc_delay_sigma_ps = {np.std(dly, ddof=1):.4g}\n"
          f"mc_duty_mean_pct = {np.mean(duty):.4g}\nmc_duty_sigma_pct = {np.std(duty, ddof=1):.4g}")


def main():
    env = [os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    if not all(env):
        raise SystemExit("drv: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    header, netlist, rundir = (os.path.abspath(p) for p in env)
    os.makedirs(rundir, exist_ok=True)
    lv_buf = lv_devices(netlist, "dco_buf")
    lv_drv = lv_devices(netlist, "out_drv")
    names = SIG + sorted({n for _, nets in lv_buf + lv_drv for n in nets if n not in SIG and n != "0"})

    if len(sys.argv) == 3 and sys.argv[1] == "--mc":
        return mc(int(sys.argv[2]), header, netlist, rundir, names)

    w = simulate(rundir, "run", 3.2e9, header, netlist, names)
    res = measure(w, 3.2e9, 4.2e-9)
    w7 = simulate(rundir, "fmax", 7e9, header, netlist, names)
    r7 = measure(w7, 7e9, 2.2e-9)
    res["ckc_swing_7g_mv"] = r7["ckc_swing_mv"]
    res["ph_swing_7g_mv"] = r7["ph_swing_mv"]
    res["ph_skew_7g_ps"] = r7["ph_skew_ps"]
    s = simulate(rundir, "sby", 3.2e9, header, netlist, names)

    vcc, vdd = float(s["v(vccb)"][0]), float(s["v(vddb)"][0])
    res["buf_standby_mw"] = -1e3 * (vcc * s["i(vccb)"][0] + vdd * s["i(vddb)"][0])
    res["drv_standby_mw"] = -1e3 * (vcc * s["i(vccd)"][0] + vdd * s["i(vddd)"][0])
    ph_pairs = [(n, "0") for n in PHS] + [(n, "vddb") for n in PHS]
    mph = max(float(np.max(np.abs(d[vname(a)] - d[vname(b)]))) for d in (w, w7, s) for a, b in ph_pairs)
    res["lv_max_v"] = max(lvmax(lv_buf, w), lvmax(lv_buf, w7), lvmax(lv_buf, s), mph)
    res["drv_lv_max_v"] = max(lvmax(lv_drv, w), lvmax(lv_drv, w7), lvmax(lv_drv, s))
    t = w["time"]
    sby = (t > T_SBY0) & (t < T_SBY1)
    wake = t > T_SBY1
    res["ph_sby_max_v"] = max(float(np.max(w[vname(n)][sby])) for n in PHS)
    late = (t > T_SBY1 - 5e-9) & (t < T_SBY1)     # the last 5 ns of the transient's standby
    res["drv_standby_run_mw"] = -1e3 * float(np.mean(w["v(vccd)"][late] * w["i(vccd)"][late]
                                                     + w["v(vddd)"][late] * w["i(vddd)"][late]))
    res["ph_sby_op_v"] = float(np.mean([s[vname(n)][0] for n in PHS]))
    res["ph_wake_min_v"] = min(float(np.min(w[vname(n)][wake])) for n in PHS)

    for k in ("swing_mv", "duty_pct", "ph_cm_v", "ph_swing_mv", "ph_skew_ps", "buf_power_mw", "drv_power_mw",
              "lv_max_v", "ph_delay_ps", "ckc_delay_ps", "ckd_delay_ps", "clk_delay_ps", "ckc_swing_mv",
              "ckd_swing_mv", "ckc_swing_7g_mv", "ph_swing_7g_mv", "ph_skew_7g_ps", "buf_standby_mw",
              "drv_standby_mw", "drv_vcc_ma", "drv_vdd_ua", "drv_vbn_ua", "drv_standby_run_mw", "drv_lv_max_v", "ph_sby_max_v", "ph_sby_op_v", "ph_wake_min_v"):
        if not np.isfinite(res[k]):
            raise SystemExit(f"drv: {k} is not finite")
        print(f"{k} = {res[k]:.4g}")


if __name__ == "__main__":
    main()
