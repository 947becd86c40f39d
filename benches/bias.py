#!/usr/bin/env python3
"""Bench of the bias cell alone (signoff bench `bias`): power-up, wake, run, standby, wake.

The deck below is the circuit under test: cells/bias.sp with a tail load on vbn of 91 unit tails
(docs/blocks.md, Tails): one unit measured alone and ten tails of Nx=9 (R_E w=9u, switch w=36u), all
switched by ten, collectors at VCC through 20 ohm (the case in which every tail returns avalanche base
current into vbn: the buffer must sink).  Sequence, in one transient under trap with KLU at the default
trtol, as the whole-loop deck runs:
    0..0.1 us   VDD up, STANDBY and toff high (ten low)
    0.2..1.2 us VCC ramped from 0 to its corner value (the power-up sequence of cells/bias.sp)
    1.5 us      STANDBY falls: wake 0 (ten rises, 91 units switch on); 1.6 us the logic clears toff
    1.75 us     STANDBY rises, 1.76 us toff rises: ten falls (standby entry)
    1.95 us     STANDBY falls: wake 1
The same transient runs again with the collectors at 1.2 V (the tails then draw base current: the
buffer must source), for vbn and the unit current in that case (`_lowc` figures), and a third time up to
the first wake with STANDBY low from the start (`pu_` figures: VCC and vbg when bias_ok rises).
The first two runs keep the step under 0.1 ns for the figures; a fourth repeats the first with the step
left to the truncation error (largest 10 ns), as in the whole-loop deck (`free_` figures); a fifth is the
whole-loop deck's power-up: every node at 0 V ('uic'), VDD up, STANDBY high, then VCC ramped from 0 to
its value in 20 ns, 0.2 to 0.22 us, run to 0.6 us with the step under 0.1 ns (`startup_fast_` figures);
last, the operating point with every supply up and STANDBY high, from which the whole-loop deck started
before it had its power-up (`op_`; ngspice's sparse solver, see KLU_OP).  Each run is an ngspice of its
own, one after the other (RUNS).

Prints vbn_v, unit_ua (steady run), load_mv (the unit's current through one ring load: it must hold over
corners), bias_ok_ns (STANDBY falling to bias_ok, worse wake of the first two
runs), tail_settle_ns (STANDBY falling to the unit within 2% of its final current, worse wake),
startup_ok (VBG up before the first wake, bias_ok low until it and up within 50 ns after it), vbn_dev_mv
(largest move of vbn from its value before a switching event, within 100 ns of it; wakes alone:
vbn_wake_dev_mv), power_mw and standby_uw (the bias alone, VCC and VDD), lv_max_v (largest voltage
between two terminals of any sg13_lv device of the cell, over the first two runs and the fifth), devices,
startup_fast_ns (the fifth run: VCC reaching its value to VBG within 1% of its final value for good, the
final value being VBG's mean over 0.5 to 0.6 us) with startup_fast_peak_pct (VBG's highest point in that
run, % of its final value), and a few more.  Exits non-zero if ngspice or a measurement fails.
Run: signoff sim signoff/sustep.toml bias --corner typ|slow|fast
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.dont_write_bytecode = True          # no __pycache__ in the tree
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import devices  # noqa: E402

T_VCC0, T_VCC1 = 0.2e-6, 1.2e-6      # VCC ramp
T_FAST1, T_FAST_END = 0.22e-6, 0.6e-6  # fast power-up: VCC ramped from T_VCC0 to T_FAST1
T_FAST_FIN = (0.5e-6, 0.6e-6)        # fast power-up: VBG's final value
T_WAKE0 = 1.5e-6                     # STANDBY falls
T_TOFF_CLR = 1.6e-6                  # the logic clears toff
T_STBY, T_TOFF = 1.75e-6, 1.76e-6    # standby entry: STANDBY, then toff (ten falls)
T_WAKE1 = 1.95e-6                    # STANDBY falls again
T_END = 2.15e-6
T_RUN = (1.65e-6, 1.745e-6)          # steady run: vbn, unit current, power
T_SB = (1.85e-6, 1.945e-6)           # standby power
EDGE = 100e-12                      # STANDBY (pad buffer) and toff (logic cell) edges

PORTS = "standby toff vbn ten bias_ok vccb vddb 0"
WAVES = ("wave_vcc.txt", "wave_lowc.txt", "wave_pu.txt", "wave_free.txt", "wave_fast.txt")


def fail(msg):
    print(f"bias bench: {msg}", file=sys.stderr)
    sys.exit(1)


def deck(header, netlist, lv_nodes, run):
    """The deck of one run (RUNS): the same circuit, with the run's parameters and analysis."""
    e = EDGE
    saves = " ".join(f"v({n})" for n in lv_nodes)
    par, analysis = RUNS[run]
    solver = "* the sparse solver (KLU_OP)" if run == "op" else ".options klu"
    return f"""* SUSTEP bias bench, run {run}: tail load on vbn
.include {header}
.include {netlist}
{solver}
.param {par}

* supplies of the cell alone (its power), and of the tail fixture
* (dc0 = 1: every supply and input at its full value from t = 0, for the operating point the loop deck
* started from; tvcc1: the end of VCC's ramp, 1 us after its start, or 20 ns in the fast power-up)
VCCB vccb 0 PWL(0 {{vcc*dc0}} {T_VCC0} {{vcc*dc0}} {{tvcc1}} {{vcc}})
VDDB vddb 0 PWL(0 {{vdd*dc0}} 0.1u {{vdd}})
VCCF vccf 0 PWL(0 {{vcc*dc0}} {T_VCC0} {{vcc*dc0}} {{tvcc1}} {{vcc}})
* the tails' collector supply: VCC, or 1.2 V in the second run
BCF vcf 0 V = min(V(vccf), {{vcol}})

* STANDBY pin and the logic's toff request (CMOS)
* (sbpu = 0: STANDBY low from the start, for the power-up check)
VSB standby 0 PWL(0 {{vdd*dc0}} 0.1u {{vdd*sbpu}} {T_WAKE0} {{vdd*sbpu}} {T_WAKE0 + e} 0
+ {T_STBY} 0 {T_STBY + e} {{vdd}} {T_WAKE1} {{vdd}} {T_WAKE1 + e} 0)
VTO toff 0 PWL(0 {{vdd*dc0}} 0.1u {{vdd}} {T_TOFF_CLR} {{vdd}} {T_TOFF_CLR + e} 0
+ {T_TOFF} 0 {T_TOFF + e} {{vdd}})

XB {PORTS} bias

* tail load: one unit measured alone, its collector through one ring load (dco_core's recipe, 205 ohm:
* the voltage across it is the unit's share of a CML swing), and ten tails of nine units (Nx=9, R_E w=9u,
* switch w=36u), each through 20 ohm
VMU vcf cl 0
XLP cl cu 0 rppd w=4u l=3.62u
XLH cl cu 0 rhigh w=4u l=3.02u
XQU cu vbn eu 0 npn13G2 Nx=1
XREU eu su 0 rppd w=1u l=2u
XMSU su ten 0 0 sg13_lv_nmos w=4u l=0.13u
""" + "".join(f"""RL{k} vcf c{k} 20
XQ{k} c{k} vbn e{k} 0 npn13G2 Nx=9
XRE{k} e{k} s{k} 0 rppd w=9u l=2u
XMS{k} s{k} ten 0 0 sg13_lv_nmos w=36u l=0.13u
""" for k in range(10)) + f"""* wiring of ten to the blocks' switches (estimate)
CTW ten 0 0.3p

.control
{analysis.format(saves=saves)}
quit
.endc
.end
"""


# Each run in an ngspice of its own (one after the other): at slow, a fourth or fifth transient after
# 'reset' in one ngspice stopped at its first step (NaN in an npn13G2's temperature), where the same run
# alone, or after one other, went through (hand runs); its own ngspice starts from a clean state.
# KLU_OP: with KLU, the operating point of this deck at slow failed by chance (gmin and source stepping),
# for the former cell as for this one: hand runs at slow, +-1 and +-2 C and +-1% VCC, failed at 2 and at
# 3 of 8 such points; with the sparse solver, 0 of 24 at the three corners, and 0 of 24 with KLU without
# the ten Nx=9 tails.  The solution is the same; the transients keep KLU, as the whole-loop deck does.
# {run: (.param line, analysis)}
WR = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\nwrdata"
WAVE = "v(standby) v(ten) v(bias_ok) v(vbn) v(xb.vbg) i(vmu) i(vccb) i(vddb) v(cl) v(cu) {saves}"
RUNS = {
    # power-up (VCC in 1 us), wake, run, standby, wake; collectors at VCC
    "vcc": (f"vcol={{vcc}} sbpu=1 dc0=0 tvcc1={T_VCC1}", f"tran 0.1n {T_END}\n{WR} wave_vcc.txt {WAVE}"),
    # the same with the collectors at 1.2 V
    "lowc": (f"vcol=1.2 sbpu=1 dc0=0 tvcc1={T_VCC1}", f"tran 0.1n {T_END}\n{WR} wave_lowc.txt {WAVE}"),
    # power-up with STANDBY low: bias_ok must wait for the bandgap and VCC
    "pu": (f"vcol={{vcc}} sbpu=0 dc0=0 tvcc1={T_VCC1}",
           f"tran 1n {T_WAKE0} 0 10n\n{WR} wave_pu.txt v(bias_ok) v(xb.vbg) v(vccb)"),
    # the first run again with the step left to the truncation error (largest 10 ns), as in the loop deck
    "free": (f"vcol={{vcc}} sbpu=1 dc0=0 tvcc1={T_VCC1}",
             f"tran 1n {T_END} 0 10n\n{WR} wave_free.txt {WAVE}"),
    # the whole-loop deck's power-up: every node at 0 V, VDD up, then VCC ramped in 20 ns (STANDBY high)
    "fast": (f"vcol={{vcc}} sbpu=1 dc0=0 tvcc1={T_FAST1}",
             f"tran 0.1n {T_FAST_END} 0 0.1n uic\n{WR} wave_fast.txt "
             "v(standby) v(ten) v(bias_ok) v(vbn) v(xb.vbg) v(vccb) {saves}"),
    # operating point with the supplies up and STANDBY high (tails off), the whole-loop deck's former start;
    # with ngspice's sparse solver, not KLU (KLU_OP)
    "op": (f"vcol={{vcc}} sbpu=1 dc0=1 tvcc1={T_VCC1}", "op\nprint v(vbn) v(xb.vbg)"),
}


def crossings(t, v, level):
    """Times where v crosses level (linear interpolation) and whether each is rising."""
    s = v > level
    i = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, s[i + 1]


def avg(t, v, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        fail(f"no samples in {t0}..{t1}")
    return np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0])


def load(path, t_end=T_END, what=None):
    """The waveforms of a wrdata file by lower-case name; fails if the transient ended before t_end."""
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    w = {n.lower(): d[:, i] for i, n in enumerate(names)}
    if w["time"][-1] < t_end * 0.999:
        fail(f"{what or os.path.basename(path)}: transient stopped early at {w['time'][-1]:.4g} s")
    return w


def lv_max(w, lv):
    """The largest voltage between two terminals of any sg13_lv device (lv: their four nodes each) over a run."""
    worst = 0.0
    for dev4 in lv:
        v = [w[f"v({n})"] if n != "0" else np.zeros_like(w["time"]) for n in dev4]
        for i in range(4):
            for j in range(i + 1, 4):
                worst = max(worst, float(np.abs(v[i] - v[j]).max()))
    return worst


def analyse(w, vdd, vcc, lv):
    t = w["time"]
    sb, ten, ok, vbn, vbg = (w[k] for k in ("v(standby)", "v(ten)", "v(bias_ok)", "v(vbn)", "v(xb.vbg)"))
    iu = w["i(vmu)"]
    r = {}
    tsb, rsb = crossings(t, sb, vdd / 2)
    wakes = tsb[~rsb]
    tten, rten = crossings(t, ten, vdd / 2)
    tok, rok = crossings(t, ok, vdd / 2)
    if len(wakes) != 2 or len(tten[rten]) != 2 or len(tten[~rten]) != 1:
        fail(f"STANDBY or ten edges not as planned ({len(wakes)} wakes, {len(tten)} ten edges)")
    ok_up, ok_dn = tok[rok], tok[~rok]
    # start-up: bias_ok low through the ramp and until wake 0, then up within 50 ns; VBG up by wake 0
    vbg_fin = avg(t, vbg, *T_RUN)
    up = t[np.abs(vbg - vbg_fin) > 0.02 * vbg_fin]
    r["vbg_v"] = vbg_fin
    r["vbg_up_us"] = (up[up < T_WAKE0][-1] - T_VCC0) * 1e6 if len(up[up < T_WAKE0]) else 0.0
    r["startup_ok"] = int(len(ok_up) == 2 and ok_up[0] > wakes[0] and ok_up[0] < wakes[0] + 50e-9
                          and ok[t < wakes[0]].max() < vdd / 2 and r["vbg_up_us"] < (T_WAKE0 - T_VCC0) * 1e6)
    if len(ok_up) != 2 or len(ok_dn) != 1:
        fail(f"bias_ok has {len(ok_up)} rising and {len(ok_dn)} falling edges, expected 2 and 1")
    r["bias_ok_ns"] = max(ok_up[k] - wakes[k] for k in range(2)) * 1e9
    r["bias_ok_fall_ps"] = (ok_dn[0] - tten[~rten][0]) * 1e12
    r["vbn_v"] = avg(t, vbn, *T_RUN)
    r["unit_ua"] = avg(t, iu, *T_RUN) * 1e6
    r["load_mv"] = avg(t, w["v(cl)"] - w["v(cu)"], *T_RUN) * 1e3
    r["vbn_standby_v"] = avg(t, vbn, *T_SB)
    # settling of the unit after each wake: last sample outside 2% of the current at the window's end
    settle = []
    for tw, tend in ((wakes[0], T_STBY), (wakes[1], T_END)):
        final = avg(t, iu, tend - 30e-9, tend - 1e-9)
        m = (t >= tw) & (t <= tend)
        out = np.nonzero(np.abs(iu[m] - final) > 0.02 * abs(final))[0]
        if len(out) == 0:
            fail("the unit current never left its 2% band after a wake: check the fixture")
        settle.append(t[m][out[-1]] - tw)
    r["tail_settle_ns"] = max(settle) * 1e9
    # vbn's largest move from its value just before each switching event (wakes, ten falling)
    dev = {}
    for te in (wakes[0], tten[~rten][0], wakes[1]):
        before = np.interp(te - 1e-9, t, vbn)
        m = (t >= te) & (t <= te + 100e-9)
        dev[te] = np.abs(vbn[m] - before).max()
    r["vbn_dev_mv"] = max(dev.values()) * 1e3
    r["vbn_wake_dev_mv"] = max(dev[wakes[0]], dev[wakes[1]]) * 1e3
    # power of the bias alone
    ic, idd = -w["i(vccb)"], -w["i(vddb)"]
    r["power_mw"] = (vcc * avg(t, ic, *T_RUN) + vdd * avg(t, idd, *T_RUN)) * 1e3
    r["standby_uw"] = (vcc * avg(t, ic, *T_SB) + vdd * avg(t, idd, *T_SB)) * 1e6
    r["standby_vcc_ua"] = avg(t, ic, *T_SB) * 1e6
    r["lv_max_v"] = lv_max(w, lv)
    return r


def powerup(path, vdd, vbg_final):
    """Power-up with STANDBY low (ten high from the start): VCC and vbg (% of final) when bias_ok rises."""
    w = load(path, T_WAKE0, "power-up run")
    t = w["time"]
    up = np.nonzero((w["v(bias_ok)"] > vdd / 2) & (t > 0.1e-6))[0]
    if len(up) == 0:
        fail("bias_ok never rose in the power-up run with STANDBY low")
    k = up[0]
    return w["v(vccb)"][k], 100 * w["v(xb.vbg)"][k] / vbg_final


def fast_startup(path, vcc, lv):
    """Fast power-up (VCC ramped in 20 ns, from every node at 0 V): VCC reaching its value to VBG within 1% of
    its final value for good (ns), VBG's highest point (% of final) and the largest sg13_lv voltage."""
    w = load(path, T_FAST_END, "fast power-up")
    t, vbg = w["time"], w["v(xb.vbg)"]
    if np.interp(T_FAST1, t, w["v(vccb)"]) < 0.999 * vcc:
        fail("VCC not at its value at the end of the fast ramp: check the deck")
    fin = avg(t, vbg, *T_FAST_FIN)
    out = t[np.abs(vbg - fin) > 0.01 * fin]
    if len(out) == 0 or out[-1] > T_FAST_FIN[0]:
        fail("VBG not within 1% of its final value before the fast power-up's last 0.1 us")
    return (out[-1] - T_FAST1) * 1e9, 100 * vbg.max() / fin, lv_max(w, lv)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and rundir):
        fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    os.makedirs(rundir, exist_ok=True)
    lv = devices.lv_terminals(netlist, "bias", "xb.", PORTS.split())
    if not lv:
        fail("no sg13_lv device found in the bias cell")
    lv_nodes = sorted({n for d in lv for n in d if n != "0"} - {"standby", "ten", "bias_ok", "vbn"})
    for name in WAVES:
        if os.path.exists(os.path.join(rundir, name)):
            os.remove(os.path.join(rundir, name))
    logs = {}
    for run in RUNS:                                  # one ngspice after the other
        with open(os.path.join(rundir, f"bias_{run}.sp"), "w") as f:
            f.write(deck(header, netlist, lv_nodes, run))
        p = subprocess.run(["ngspice", "-b", f"bias_{run}.sp"], cwd=rundir,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = f"bias_{run}.log"
        with open(os.path.join(rundir, log), "w") as f:
            f.write(p.stdout)
        if p.returncode != 0:
            fail(f"ngspice failed (rc {p.returncode}); see {rundir}/{log}")
        for bad in ("Error", "error:", "timestep too small"):
            if bad in p.stdout or (bad.islower() and bad in p.stdout.lower()):
                fail(f"ngspice reported '{bad}'; see {rundir}/{log}")
        logs[run] = p.stdout
    for name in WAVES:
        if not os.path.exists(os.path.join(rundir, name)):
            fail(f"ngspice wrote no {name}; see {rundir}")

    a = analyse(load(os.path.join(rundir, "wave_vcc.txt")), vdd, vcc, lv)
    b = analyse(load(os.path.join(rundir, "wave_lowc.txt")), vdd, vcc, lv)
    pu = powerup(os.path.join(rundir, "wave_pu.txt"), vdd, a["vbg_v"])
    fr = analyse(load(os.path.join(rundir, "wave_free.txt")), vdd, vcc, lv)
    fast_ns, fast_peak, fast_lv = fast_startup(os.path.join(rundir, "wave_fast.txt"), vcc, lv)
    op = dict(re.findall(r"^(v\(vbn\)|v\(xb\.vbg\)) = (\S+)", logs["op"], re.M))
    if len(op) != 2:
        fail(f"no operating point with the supplies up; see {rundir}/ngspice.log")
    for name in WAVES:
        os.remove(os.path.join(rundir, name))      # no waveforms are kept


    print(f"vbn_v = {a['vbn_v']:.4f}")
    print(f"unit_ua = {a['unit_ua']:.1f}")
    print(f"load_mv = {a['load_mv']:.1f}")
    print(f"bias_ok_ns = {max(a['bias_ok_ns'], b['bias_ok_ns']):.2f}")
    print(f"bias_ok_fall_ps = {max(a['bias_ok_fall_ps'], b['bias_ok_fall_ps']):.0f}")
    print(f"tail_settle_ns = {a['tail_settle_ns']:.2f}")
    print(f"startup_ok = {min(a['startup_ok'], b['startup_ok'])}")
    print(f"vbn_dev_mv = {a['vbn_dev_mv']:.1f}")
    print(f"vbn_wake_dev_mv = {a['vbn_wake_dev_mv']:.1f}")
    print(f"power_mw = {a['power_mw']:.3f}")
    print(f"standby_uw = {a['standby_uw']:.1f}")
    print(f"lv_max_v = {max(a['lv_max_v'], b['lv_max_v'], fast_lv):.3f}")
    print(f"devices = {devices.count(devices.subckts([netlist]), 'bias')}")
    print(f"vbg_v = {a['vbg_v']:.4f}")
    print(f"vbg_up_us = {max(a['vbg_up_us'], b['vbg_up_us']):.3f}")
    print(f"vbn_standby_v = {a['vbn_standby_v']:.4f}")
    print(f"standby_vcc_ua = {a['standby_vcc_ua']:.1f}")
    print(f"vbn_lowc_v = {b['vbn_v']:.4f}")
    print(f"unit_lowc_ua = {b['unit_ua']:.1f}")
    print(f"vbn_dev_lowc_mv = {b['vbn_dev_mv']:.1f}")
    print(f"vbn_wake_dev_lowc_mv = {b['vbn_wake_dev_mv']:.1f}")
    print(f"tail_settle_lowc_ns = {b['tail_settle_ns']:.2f}")
    print(f"power_lowc_mw = {b['power_mw']:.3f}")
    print(f"pu_bias_ok_vcc_v = {pu[0]:.3f}")
    print(f"pu_bias_ok_vbg_pct = {pu[1]:.1f}")
    print(f"free_bias_ok_ns = {fr['bias_ok_ns']:.2f}")
    print(f"free_unit_ua = {fr['unit_ua']:.1f}")
    print(f"op_vbn_v = {float(op['v(vbn)']):.4f}")
    print(f"op_vbg_v = {float(op['v(xb.vbg)']):.4f}")
    print(f"startup_fast_ns = {fast_ns:.1f}")
    print(f"startup_fast_peak_pct = {fast_peak:.1f}")


if __name__ == "__main__":
    main()
