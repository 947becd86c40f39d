#!/usr/bin/env python3
"""drv bench: out_drv on the real chain (rows out_swing, out_duty; buffer figures for the TDC read-out).

Run by `signoff sim signoff/sustep.toml drv --corner CORNER` from the project root, with SIGNOFF_HEADER
(models, .temp, .param vdd vcc), SIGNOFF_NETLIST (cells bias, dco_core, dco_buf, out_drv), SIGNOFF_DIR (run
folder) and SIGNOFF_VDD.

The deck is benches/drv/drv.sp: the bias cell (cells/bias.sp) biases every tail; dco_core runs at the code whose
frequency is nearest 3.2 GHz; dco_buf's ckd_p/ckd_n drive out_drv, as in the loop deck; out_drv drives 150 fF a
side. No source stands in or between the blocks; the loads beside out_drv's are capacitors: 15 fF on each ph
(a sense amplifier's input), 30 fF on each ckc side (the counter's first-stage clock pairs).

The code: benches/lib/tune.py's set_point() finds the band nearest 3.2 GHz at fine 128 and the frequencies at
fine 64, 128 and 192 (the loop's settings: trap, KLU, default trtol, 10 ps steps, the ring with dco_buf unloaded);
the first guess is the fine code nearest 3.2 GHz on the quadratic through them. The deck's probe measures the ring
there under this deck's loads and steps (0.7% faster at typ: 0.4% from the 100 steps a cycle, 0.3% from the
load capacitors on ph, ckc and CLK; hand runs at band 26, fine 53), and moves the fine code once toward 3.2 GHz by
the curve's local slope. f_ghz is then measured in the run.

Analyses of the deck (one ngspice process, trap, KLU, largest step T/100 at 3.2 GHz):
  probe  the ring at the first guess, 8 cycles from 2 ns (its log prints fprobe_ghz and fine_run).
  run  the ring kicked at 0.3 ns, settled by 1.5 ns; figures over 10 cycles from 2 ns; STANDBY high from 6 to
       23.5 ns (the tails off, the ring stopped); the wake, kicked again 1 ns after it, runs to 38.5 ns.
  top  band 31, fine 255 (the ring's top frequency at the corner), 10 cycles from 2 ns, no standby.
  sby  operating point with STANDBY high: the steady standby state and power.

Figures (3.2 GHz figures over the run's 10 cycles; swings are single-ended peak to peak, the least of the
sides or phases named):
  band, fine, f_ghz      the code run and the ring's frequency there (p0 - p3 over the 10 cycles)
  swing_mv               CLK_P and CLK_N (row out_swing)
  duty_pct               CLK_P - CLK_N: mean high time over mean period (row out_duty)
  p_swing_mv             the ring's p0 and p3 (dco_buf's input)
  ckd_swing_mv           ckd_p and ckd_n (out_drv's input); ckc_swing_mv ckc_p and ckc_n; ph_swing_mv ph0..ph5
  ph_cm_v                the mean of ph0..ph5
  ph_skew_ps             largest deviation of the six crossings of ph(k) - ph(k+3) from a T/6 grid about their
                         mean: the ring's own phase spacing and the buffer's, together
  ph/ckc/ckd/clk_delay_ps  from the rising crossing of p0 - p3 to the next rising crossing of each pair
  buf_power_mw           dco_buf, VCC and VDD
  drv_power_mw           out_drv, VCC and VDD (its own supply sources); drv_vcc_ma, drv_vdd_ua its currents
  drv_vbn_ua             out_drv's tails' base current, drawn from the bias cell's vbn (not in drv_power_mw)
  drv_tail_vce_min_v     least collector-to-emitter voltage of out_drv's tail npn13G2s (base on vbn): headroom
  buf_tail_vce_min_v     the same for dco_buf's tails
  ftop_ghz, ckc_swing_top_mv, ph_swing_top_mv, ph_skew_top_ps   the same at the ring's top code
  buf_standby_mw, drv_standby_mw   the standby operating point, both supplies of each block
  drv_standby_run_mw     out_drv over the run's last 5 ns of standby (its outputs still drift up to VCC there)
  ph_sby_max_v           ph0..ph5 at their highest from standby entry to the wake; ph_sby_op_v their mean at
                         the standby operating point; ph_wake_min_v their lowest after the wake
  lv_max_v               largest voltage between two terminals of dco_buf's sg13_lv devices, and of ph0..ph5
                         against VSS and VDD, over the run, the top run and the standby operating point
  drv_lv_max_v           the same for out_drv's sg13_lv devices
  cpu_s                  CPU of every ngspice this bench ran (the code search included)

`PDK=ihp-sg13g2 python3 benches/drv.py --mc N` (by hand, SIGNOFF_* set, PDK_ROOT set; the kit's .spiceinit is
copied into SIGNOFF_DIR): N seeded mismatch runs of the deck at typ with the kit's *_mismatch libraries, from
the band and first guess found on the nominal models (each seed's probe sets its fine code); prints duty and ph
skew per seed and their spread.
"""
import os
import re
import resource
import shutil
import sys
from string import Template

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True      # no __pycache__ in the tree
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import devices  # noqa: E402
import tune  # noqa: E402

F_RUN = 3.2e9                 # the rows' frequency
NCYC = 10                     # measured cycles
T_RUN = 1.0 / F_RUN
TMAX = T_RUN / 100            # 100 steps a cycle at 3.2 GHz
TMAX_TOP = 2e-12              # 85 to 125 a cycle at the ring's top (4.1 to 5.9 GHz)
T0 = 2e-9                     # the ring is settled 1.5 ns after its 0.3 ns kick
T_SBY0, T_SBY1 = 6e-9, 23.5e-9  # STANDBY rises / falls (100 ps edges)
T_STOP = 38.5e-9
T_TOP = 5e-9

TOP = {"dco_buf": ("xbuf.", "p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n vccb vddb 0"),
       "out_drv": ("xdrv.", "ckd_p ckd_n vbnd ten clk_p clk_n vccd vddd 0")}
PHS = [f"ph{k}" for k in range(6)]
SIG = [f"p{k}" for k in range(6)] + PHS + ["ckc_p", "ckc_n", "ckd_p", "ckd_n", "clk_p", "clk_n", "ten", "vbn",
                                          "vccb", "vddb", "vccd", "vddd"]
CUR = ["i(vccb)", "i(vddb)", "i(vccd)", "i(vddd)", "i(vbnd)"]


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def vname(n):
    return "0" if n == "0" else f"v({n})"


def run_deck(rundir, name, text):
    """ngspice -b on one deck; every 'name = value' it printed. Any error or failed measure stops the bench."""
    log = tune.run(rundir, name, text)
    if re.search(r"failed!|^Error", log, re.M):
        sys.stdout.write(log[-3000:])
        raise SystemExit(f"drv: a measure failed in {name}")
    vals = {}
    for m in re.finditer(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def load(path):
    if not os.path.exists(path):
        raise SystemExit(f"drv: {path} was not written")
    with open(path) as f:
        cols = [c.lower() for c in f.readline().split()]
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[1] != len(cols) or d.shape[0] == 0:
        raise SystemExit(f"drv: {path}: unreadable ({d.shape} for {len(cols)} names)")
    d = {c: d[:, i] for i, c in enumerate(cols)}
    d["0"] = np.zeros(len(next(iter(d.values()))))
    return d


def set_code(header, netlist, rundir, vdd):
    """Band nearest 3.2 GHz at fine 128 (tune.set_point), the fine code nearest 3.2 GHz on the quadratic through
    its frequencies at fine 64, 128 and 192 (the deck's first guess), and the curve's relative slope there."""
    band, f128, f64, f192 = tune.set_point(header, netlist, rundir, vdd, F_RUN)
    q = np.polyfit([64, 128, 192], [f64, f128, f192], 2)
    codes = np.arange(256)
    fine = int(codes[np.argmin(np.abs(np.polyval(q, codes) - F_RUN))])
    return band, fine, float(np.polyval(np.polyder(q), fine) / np.polyval(q, fine))


def deck(header, netlist, band, fine, krel, save):
    s = lambda t: f"{t * 1e9:.6g}n"  # noqa: E731
    tk = T_SBY1 + 0.1e-9 + 1e-9                  # the wake's kick
    return Template(open(os.path.join(ROOT, "benches", "drv", "drv.sp")).read()).substitute(
        HEADER=header, NETLIST=netlist, RSHUNT=tune.RSHUNT, OPTIONS=tune.OPTIONS, BAND=band, FINE=fine,
        KREL=f"{krel:.6g}", FRUN=f"{F_RUN:.6g}", TPROBE=s(T0 + 8.5 * T_RUN),
        TMAX=f"{TMAX * 1e12:.6g}p", TSTOP=s(T_STOP), T0=s(T0), T1=s(T0 + NCYC * T_RUN), NCYC=NCYC, NCYC1=NCYC + 1,
        TSBY0=s(T_SBY0), TSBY0E=s(T_SBY0 + 0.1e-9), TSBY1=s(T_SBY1), TSBY1E=s(T_SBY1 + 0.1e-9),
        TLATE=s(T_SBY1 - 5e-9), TKICK2=s(tk), TKICK2A=s(tk + 0.01e-9), TKICK2B=s(tk + 0.06e-9),
        TKICK2C=s(tk + 0.07e-9), TMAXTOP=f"{TMAX_TOP * 1e12:.6g}p", TTOP=s(T_TOP), SAVE=save)


def crossings(t, y, lo, hi, up):
    """Times in [lo, hi] where y crosses 0 going up (up) or down, by linear interpolation."""
    idx = np.where((y[:-1] < 0) & (y[1:] >= 0))[0] if up else np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    tc = t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])
    return tc[(tc >= lo) & (tc <= hi)]


def timing(w, T, t0):
    """Duty, delays and ph skew over NCYC cycles of period T from t0."""
    t1 = t0 + NCYC * T
    t = w["time"]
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

    ta = xs("p0", "p3", 1)
    for b in ("ph", "ckc", "ckd", "clk"):
        tb = xs("ph0" if b == "ph" else f"{b}_p", "ph3" if b == "ph" else f"{b}_n", 1, t1 + T)
        dl = [tb[tb > x][0] - x for x in ta if np.any(tb > x)]
        if len(dl) < NCYC - 1:
            raise SystemExit(f"drv: too few crossings for the delay p0 -> {b}")
        res[f"{b}_delay_ps"] = float(np.mean(dl)) * 1e12

    up = xs("clk_p", "clk_n", 1, t1 + T)
    dn = xs("clk_p", "clk_n", 0, t1 + T)
    highs = np.array([dn[dn > x][0] - x for x in up[:-1] if np.any(dn > x)])
    periods = np.diff(up)
    if len(periods) < NCYC - 2 or len(highs) != len(periods):
        raise SystemExit("drv: too few clk crossings")
    res["duty_pct"] = 100 * float(np.mean(highs) / np.mean(periods))
    return res


def lvmax(terms, d, mask=None):
    m = 0.0
    for nets in terms:
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                v = d[vname(nets[i])] - d[vname(nets[j])]
                m = max(m, float(np.max(np.abs(v if mask is None else v[mask]))))
    return m


def simulate(header, netlist, rundir, band, fine, krel):
    """The deck at one code; its printed values and its three waveform files."""
    lv = {c: devices.lv_terminals(netlist, c, p, nodes.split()) for c, (p, nodes) in TOP.items()}
    tails = {c: devices.tail_terminals(netlist, c, p, nodes.split()) for c, (p, nodes) in TOP.items()}
    nets = {n for c in TOP for terms in (lv[c], tails[c]) for tt in terms for n in tt}
    names = SIG + sorted(n for n in nets if n not in SIG and n != "0")
    save = " ".join(vname(n) for n in names) + " " + " ".join(CUR)
    vals = run_deck(rundir, "drv.sp", deck(header, netlist, band, fine, krel, save))
    data = {k: load(os.path.join(rundir, f"drv_{k}.txt")) for k in ("run", "top", "sby")}
    if data["run"]["time"][-1] < 0.999 * T_STOP or data["top"]["time"][-1] < 0.999 * T_TOP:
        raise SystemExit("drv: a transient stopped early")
    return vals, data, lv, tails


def figures(vals, data, lv, tails, band):
    w, top, s = data["run"], data["top"], data["sby"]
    f = vals["f_ghz"] * 1e9
    res = {"band": band, "fine": vals["fine_run"], "f_ghz": vals["f_ghz"]}
    res["swing_mv"] = 1e3 * min(vals["clkp_pp"], vals["clkn_pp"])
    res.update(timing(w, 1.0 / f, T0))
    res["p_swing_mv"] = 1e3 * min(vals["p0_pp"], vals["p3_pp"])
    res["ckd_swing_mv"] = 1e3 * min(vals["ckdp_pp"], vals["ckdn_pp"])
    res["ckc_swing_mv"] = 1e3 * min(vals["ckcp_pp"], vals["ckcn_pp"])
    res["ph_swing_mv"] = 1e3 * min(vals[f"{n}_pp"] for n in PHS)
    res["ph_cm_v"] = vals["ph_sum_avg"] / 6
    vcc = float(np.median(w["v(vccb)"]))
    vdd = float(np.median(w["v(vddb)"]))
    res["buf_power_mw"] = -1e3 * (vcc * vals["i_vccb"] + vdd * vals["i_vddb"])
    res["drv_power_mw"] = -1e3 * (vcc * vals["i_vccd"] + vdd * vals["i_vddd"])
    res["drv_vcc_ma"] = -1e3 * vals["i_vccd"]
    res["drv_vdd_ua"] = -1e6 * vals["i_vddd"] + 0.0     # + 0.0: no "-0" when it is none
    res["drv_vbn_ua"] = 1e6 * vals["i_vbnd"]
    t = w["time"]
    win = (t >= T0) & (t <= T0 + NCYC * T_RUN)
    for c, key in (("out_drv", "drv"), ("dco_buf", "buf")):
        res[f"{key}_tail_vce_min_v"] = min(float(np.min(w[vname(a)][win] - w[vname(b)][win])) for a, b in tails[c])

    ft = vals["ftop_ghz"] * 1e9
    rt = timing(top, 1.0 / ft, T0)
    tt = top["time"]
    wt = (tt >= T0) & (tt <= T0 + NCYC / ft)
    res["ftop_ghz"] = vals["ftop_ghz"]
    res["ckc_swing_top_mv"] = 1e3 * min(float(np.ptp(top[vname(n)][wt])) for n in ("ckc_p", "ckc_n"))
    res["ph_swing_top_mv"] = 1e3 * min(float(np.ptp(top[vname(n)][wt])) for n in PHS)
    res["ph_skew_top_ps"] = rt["ph_skew_ps"]

    vccs, vdds = float(s["v(vccb)"][0]), float(s["v(vddb)"][0])
    if s["v(ten)"][0] > 0.1 * vdds:
        raise SystemExit("drv: ten is not low at the standby operating point")
    res["buf_standby_mw"] = -1e3 * (vccs * s["i(vccb)"][0] + vdds * s["i(vddb)"][0])
    res["drv_standby_mw"] = -1e3 * (vccs * s["i(vccd)"][0] + vdds * s["i(vddd)"][0])
    res["drv_standby_run_mw"] = -1e3 * vals["drv_sby_run"]
    res["ph_sby_max_v"] = max(vals[f"{n}_sby"] for n in PHS)
    res["ph_sby_op_v"] = float(np.mean([s[vname(n)][0] for n in PHS]))
    res["ph_wake_min_v"] = min(vals[f"{n}_wake"] for n in PHS)
    ph_pairs = [[n, "0"] for n in PHS] + [[n, "vddb"] for n in PHS]
    res["lv_max_v"] = max(lvmax(lv["dco_buf"] + ph_pairs, d) for d in (w, top, s))
    res["drv_lv_max_v"] = max(lvmax(lv["out_drv"], d) for d in (w, top, s))
    return res


ORDER = ("band", "fine", "f_ghz", "swing_mv", "duty_pct", "p_swing_mv", "ckd_swing_mv", "ckc_swing_mv", "ph_swing_mv",
         "ph_cm_v", "ph_skew_ps", "ph_delay_ps", "ckc_delay_ps", "ckd_delay_ps", "clk_delay_ps", "buf_power_mw",
         "drv_power_mw", "drv_vcc_ma", "drv_vdd_ua", "drv_vbn_ua", "drv_tail_vce_min_v", "buf_tail_vce_min_v",
         "ftop_ghz", "ckc_swing_top_mv", "ph_swing_top_mv", "ph_skew_top_ps", "buf_standby_mw", "drv_standby_mw",
         "drv_standby_run_mw", "ph_sby_max_v", "ph_sby_op_v", "ph_wake_min_v", "lv_max_v", "drv_lv_max_v")


def mc(n, header, netlist, rundir, vdd):
    """Seeded mismatch runs at typ (by hand): the kit's *_mismatch libraries, seeds 1..n, from the nominal code."""
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    # by hand, ngspice loads the kit's OSDI models (r3_cmc of every resistor) only through the kit's .spiceinit
    # in its working folder; without it the mismatch resistors stop with "Unable to find definition of model"
    init = os.path.join(rundir, ".spiceinit")
    if not os.path.exists(init):
        shutil.copyfile(os.path.join(pdk, "..", ".spiceinit"), init)
    band, fine, krel = set_code(header, netlist, rundir, vdd)
    duty, skew = [], []
    for seed in range(1, n + 1):
        hdr = os.path.join(rundir, "mc_header.sp")
        open(hdr, "w").write(
            f".lib {pdk}/cornerMOSlv.lib mos_tt_mismatch\n.lib {pdk}/cornerMOShv.lib mos_tt_mismatch\n"
            f".lib {pdk}/cornerHBT.lib hbt_typ_mismatch\n.lib {pdk}/cornerRES.lib res_typ_mismatch\n"
            f".lib {pdk}/cornerCAP.lib cap_typ_mismatch\n.option seed={seed} reltol=1e-3 method=trap\n"
            ".temp 27\n.param vcc=2.5 vdd=1.2\n")
        r = figures(*simulate(hdr, netlist, rundir, band, fine, krel), band)
        duty.append(r["duty_pct"])
        skew.append(r["ph_skew_ps"])
        print(f"seed {seed}: f_ghz = {r['f_ghz']:.5g}, duty_pct = {r['duty_pct']:.4g}, "
              f"ph_skew_ps = {r['ph_skew_ps']:.4g}", flush=True)
    print(f"mc_runs = {n}\nmc_duty_mean_pct = {np.mean(duty):.4g}\nmc_skew_mean_ps = {np.mean(skew):.4g}\n"
          f"mc_skew_max_ps = {np.max(skew):.4g}")
    if n > 1:
        print(f"mc_duty_sigma_pct = {np.std(duty, ddof=1):.4g}")


def main():
    env = [os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")]
    if not all(env):
        raise SystemExit("drv: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    header, netlist, rundir = (os.path.abspath(p) for p in env[:3])
    vdd = float(env[3])
    os.makedirs(rundir, exist_ok=True)
    if len(sys.argv) == 3 and sys.argv[1] == "--mc":
        return mc(int(sys.argv[2]), header, netlist, rundir, vdd)

    band, fine, krel = set_code(header, netlist, rundir, vdd)
    res = figures(*simulate(header, netlist, rundir, band, fine, krel), band)
    res["cpu_s"] = cpu_s()
    for k in ORDER + ("cpu_s",):
        if not np.isfinite(res[k]):
            raise SystemExit(f"drv: {k} is not finite")
        print(f"{k} = {res[k]:.{6 if k in ('f_ghz', 'ftop_ghz', 'duty_pct') else 4}g}")


if __name__ == "__main__":
    main()
