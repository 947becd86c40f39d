#!/usr/bin/env python3
"""Bench of cells/cml_counter.sp alone (signoff bench `counter`).

Fixtures, not blocks: an ideal smooth CML clock on ckc (raised cosine, 0.4 V per side below VCC);
ckr_cml from an ideal analog D flop that samples a window on the rising edge of q0c delayed by 40 ps
(the retimer's role), so ckr_cml rises about 40 ps after chosen q0c rising edges and stays high 2 to 3 ns;
vbn from benches/lib/bias_ideal.sp; load capacitors on the outputs.

Count runs (132 ckc edges at 3.2 GHz and again at the highest rate that must work: 7 GHz at fast, 4.6 GHz
at typ and slow; the counter starts from 0 by .ic, the AC-coupled SH outputs at their running levels):
count_errors counts the internal check (the register's data, its latches' inputs, at each group's closing
instant after every q0 rise: GROUPS lists the cell's three groups, bit 1, bits 2-3 and bits 4-6; a group's
instant is the later of its gates' crossings; bit 1 read on latch 1's node) and the captured cnt 1.5 ns after
each ckr_cml rise and just before its fall, against the ideal count.
Also printed: fmax_ghz (the top rate if it counted, then the highest of 1.15x and 1.3x the top rate at which
stages 0..2 still divide over 20 cycles), q0_delay_ps, q0b_delay_ps (at 3.2 GHz), ripple_ps (q0 fall to q6
crossing on the full carries 63->64 and 127->128, looked for over 8 periods: q6 changes once in 64 edges),
ripple_slack_ps (o6b, latch 6's data, to its group's closing), setup_slack_ps (each group: the last of its
bits' data to its closing, the least of the groups), hold_slack_ps (group 1's closing to k2's next change),
reg_close1_ps .. reg_close3_ps (ckr_cml to each group's closing), cnt_delay_ps (ckr_cml rise to the last cnt
bit crossing VDD/2), SH levels, power_mw (run, 3.2 GHz, VCC and VDD of the cell).

Standby case (review R15): a power-up deck (ten low, VDD up, VCC ramped at the README's 2.5 V a us, from
2.0 V: see VPU0) ending in 30 ns of standby, and a wake deck (standby operating point, ten high at 5 ns with
the clock running, ten low at 25 ns, standby to 70 ns).  Printed: sh_standby_v (the SH outputs' largest level
in standby after power-up), sh_powerup_max_v, sh_wake_max_v (the largest through wake and standby entry),
sh_min_v, standby_mw (the last 30 ns of the power-up deck), standby_after_run_mw (35 ns after standby entry),
lv_standby_v (largest sg13_lv terminal voltage over both decks).  lv_max_v: the largest voltage between two
terminals of any sg13_lv device of the cell (benches/lib/devices.py's lv_terminals walk) over every deck.
cpu_s, devices (kit devices of the cell).
COUNTER_KEEP=1 keeps the waveform files in $SIGNOFF_DIR for debugging; COUNTER_TOP_GHZ=f replaces the top
rate; COUNTER_DQ_PS replaces the fixture's 40 ps (design aids).
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.dont_write_bytecode = True          # no __pycache__ in the tree
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import devices  # noqa: E402  (benches/lib/devices.py: kit devices of a cell, and its sg13_lv terminals)

ROOT = os.getcwd()
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
RUN = os.environ.get("SIGNOFF_DIR")
CORNER = os.environ.get("SIGNOFF_CORNER", "typ")
BIAS = os.path.join(ROOT, "benches/lib/bias_ideal.sp")
if not (HEADER and NETLIST and RUN):
    sys.exit("counter.py: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")

VCC = float(os.environ.get("SIGNOFF_VCC", "2.5"))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
F_TOP = 7.0e9 if CORNER.startswith("fast") else 4.6e9     # highest rate that must count (R4)
if os.environ.get("COUNTER_TOP_GHZ"):                       # design aid: another top rate
    F_TOP = float(os.environ["COUNTER_TOP_GHZ"]) * 1e9
# fmax: a short list above the required rate, 20 cycles each, stages 0..2 checked
F_LIST = [F_TOP * 1.15, F_TOP * 1.3]
AMP = 0.2            # ckc: each side swings 0.4 V below VCC
T0 = 0.3e-9          # ckc starts after 0.3 ns of DC
DQ = float(os.environ.get("COUNTER_DQ_PS", "40")) * 1e-12   # ckr_cml fixture: q0c delayed by DQ clocks the
                                                            # ideal flop (the retimer: 40 to 95 ps)
TPU = 1e-6           # power-up: VCC ramp (README: at least 1 us, VDD first, tails off)
VPU0 = 2.0           # the ramp starts at 2.0 V, at the README slope (VCC a us): the operating point with every
                     # tail off did not converge from 1.5 V (typ) and 1.8 V (fast) (npn13G2, "timestep too small")
TPU_END = TPU * (1 - VPU0 / VCC)
TWAKE = (5e-9, 25e-9, 70e-9)   # wake deck: ten rises, ten falls, end

# the count register's closing groups, as cells/cml_counter.sp wires them: the bits of each group; group i's
# latches close when their nmos gate g<i>n has fallen and their pmos gate g<i>p has risen (the closing instant
# below is the later of the two VDD/2 crossings)
GROUPS = ((1,), (2, 3), (4, 5, 6))

PORTS = ("ckc_p ckc_n ckr_p ckr_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n "
         "cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 vcc vdd 0")


LV = devices.lv_terminals(NETLIST, "cml_counter", "xdut.", PORTS.split())
CPU = {}
LV_NODES = sorted({n for dev in LV for n in dev if n not in ("0", "vss")})


# ---------------------------------------------------------------- deck and run
def run(tag, f, ncyc, samples=(), mode="count", lv=False, probes=()):
    """One deck.  mode "count": tails on from .ic, ideal clock at f, ckr_cml pulses at the sample edges.
    mode "powerup": ten low, VDD up, VCC ramped at 2.5 V a us from VPU0 (README's power-up sequence: from 0 over
    at least 1 us), every CML input at VCC.  mode "wake": standby operating point (ten low, inputs at VCC), ten rises at 5 ns and the clock
    starts, ten falls at 25 ns and the clock stops, standby to 70 ns."""
    T = 1.0 / f
    tstop = T0 + (ncyc + 1.5) * T
    if samples:
        tstop = max(tstop, edge_time(max(a for a, b in samples), T) + 1.7e-9)
    lines = [f"* counter bench: {tag}",
             f".include {HEADER}", f".include {NETLIST}", f".include {BIAS}", "VDD vdd 0 {vdd}"]
    lines += ["XB vbn vddb 0 bias_ideal", f"VDDB vddb 0 {VDD}"]
    if mode == "powerup":
        tstop = TPU_END + 50e-9
        lines += [f"VCC vcc 0 PWL(0 {VPU0} {TPU_END:.4g} {{vcc}})", "Vten ten 0 0",
                  "Bckp ckc_p 0 V = v(vcc)", "Bckn ckc_n 0 V = v(vcc)",
                  "Brp ckr_p 0 V = v(vcc)", "Brn ckr_n 0 V = v(vcc)"]
    elif mode == "wake":
        tstop = TWAKE[2]
        ta, tb = TWAKE[0], TWAKE[1]
        lines += ["VCC vcc 0 {vcc}",
                  f"Vten ten 0 PWL(0 0 {ta:.4g} 0 {ta + 0.2e-9:.4g} {{vdd}} {tb:.4g} {{vdd}} {tb + 0.2e-9:.4g} 0)",
                  # the clock runs while ten is high (dco_buf's tails); ckr_cml low while the tails are on
                  f"Bg g 0 V = v(ten) / {{vdd}}",
                  f"Bckp ckc_p 0 V = {{vcc}} - {AMP}*(1 + cos(6.283185307*{f:.6g}*time)) * v(g)",
                  f"Bckn ckc_n 0 V = {{vcc}} - {AMP}*(1 - cos(6.283185307*{f:.6g}*time)) * v(g)",
                  f"Brp ckr_p 0 V = {{vcc}} - {2 * AMP} * v(g)", "Brn ckr_n 0 V = {vcc}"]
    else:
        lines += ["VCC vcc 0 {vcc}", "Vten ten 0 {vdd}",
                  # ideal smooth CML clock: low until T0, first rising crossing at T0 + T/4
                  f"Bckp ckc_p 0 V = {{vcc}} - {AMP}*(1 + cos(6.283185307*{f:.6g}*max(time-{T0:.6g}, 0)))",
                  f"Bckn ckc_n 0 V = {{vcc}} - {AMP}*(1 - cos(6.283185307*{f:.6g}*max(time-{T0:.6g}, 0)))"]
        # ckr fixture: window w (0/1 V) rises/falls T/8 before the chosen rising ckc edges; an ideal
        # master-slave analog flop clocked by q0c delayed 40 ps passes it to ckr_cml (smooth CML).
        pwl = ["0 0"]
        for (na, nb) in samples:
            ta = edge_time(na, T) - T / 8
            tb = edge_time(nb, T) - T / 8
            pwl += [f"{ta:.6g} 0", f"{ta + 2e-12:.6g} 1", f"{tb:.6g} 1", f"{tb + 2e-12:.6g} 0"]
        lines += ["Vw w 0 PWL(" + " ".join(pwl) + ")",
                  "Eq qa 0 q0c_p q0c_n 2", "Rqs qa qb 50", f"Tq qb 0 qc 0 Z0=50 TD={DQ:.4g}", "Rql qc 0 50",
                  "Sm w fm 0 qc swfix", "Em fmb 0 fm 0 1", "Sl fmb fs qc 0 swfix",
                  "Cfm fm 0 100f", "Cfs fs 0 100f",
                  ".model swfix sw vt=0 vh=0.02 ron=50 roff=1e12",
                  f"Brp ckr_p 0 V = {{vcc}} - {AMP}*(1 - tanh(8*(v(fs)-0.5)))",
                  f"Brn ckr_n 0 V = {{vcc}} - {AMP}*(1 + tanh(8*(v(fs)-0.5)))"]
    lines += [f"XDUT {PORTS} cml_counter",
              "Cl1 q0c_p 0 10f", "Cl2 q0c_n 0 10f",     # retimer's CML flop clock input
              "Cl3 q0_p 0 10f", "Cl4 q0_n 0 10f", "Cl5 q0b_p 0 10f", "Cl6 q0b_n 0 10f",
              "Cl7 q1_p 0 10f", "Cl8 q1_n 0 10f",       # sense-amplifier inputs and wire
              "Cl9 ckv8 0 10f"] + [f"Cc{k} cnt{k} 0 5f" for k in range(1, 7)]
    # initial count 0: CML stages 0 and 1: slaves low, stage 0's master high (ckc starts low), stage 1's
    # low; CMOS stages 2..6: o(k) = q(k) (p-type, k even) or not q(k) (n-type, k odd) for q = 0;
    # ckr_cml starts low: the AC-coupled converter's input (from ckr_cml_p) below its threshold, every group's
    # nmos gate high and pmos gate low (transparent); the latches hold not q(k) = high
    ic = ["v(q0c_p)={vcc-0.3}", "v(q0c_n)={vcc}", "v(xdut.m0p)={vcc}", "v(xdut.m0n)={vcc-0.3}",
          "v(xdut.r1p)={vcc-0.3}", "v(xdut.r1n)={vcc}", "v(xdut.m1p)={vcc-0.3}", "v(xdut.m1n)={vcc}"]
    for k in range(2, 7):
        if k % 2 == 0:      # p-type, o = q = 0, clock high: y high, x low
            ic += [f"v(xdut.o{k})=0", f"v(xdut.xf{k}.x)=0", f"v(xdut.xf{k}.y)={{vdd}}"]
        else:               # n-type, o = not q = 1, clock low: y low, x high
            ic += [f"v(xdut.o{k})={{vdd}}", f"v(xdut.xf{k}.x)={{vdd}}", f"v(xdut.xf{k}.y)=0"]
    ic += ["v(ckv8)={vdd}", "v(xdut.o4b)={vdd}", "v(xdut.o6b)={vdd}"]
    ic += ["v(xdut.k2)={vdd}", "v(xdut.xar.a)={0.42*vdd}"]
    ic += [f"v(xdut.g{i}n)={{vdd}}" for i in range(1, len(GROUPS) + 1)]
    ic += [f"v(xdut.g{i}p)=0" for i in range(1, len(GROUPS) + 1)]
    ic += [f"v(xdut.xl{k}.m)={{vdd}}" for k in range(1, 7)]
    # the AC-coupled SH outputs (tau about 11 ns) at their running levels for that state, vref -+ half the
    # coupled swing: q0 = 0, q0b = 1 (stage 0's master), q1 = 0
    ic += ["v(xdut.vref)={0.627*vdd}", "v(q0_p)={0.627*vdd-0.16}", "v(q0_n)={0.627*vdd+0.16}",
           "v(q0b_p)={0.627*vdd+0.16}", "v(q0b_n)={0.627*vdd-0.16}", "v(q1_p)={0.627*vdd-0.13}",
           "v(q1_n)={0.627*vdd+0.13}"]
    if mode == "count":
        lines.append(".ic " + " ".join(ic))
    vecs = ["v(ckc_p)", "v(ckc_n)", "v(ckr_p)", "v(ckr_n)", "v(q0_p)", "v(q0_n)", "v(q0b_p)",
            "v(q0b_n)", "v(q1_p)", "v(q1_n)", "v(q0c_p)", "v(q0c_n)", "v(ckv8)"]
    vecs += [f"v(cnt{k})" for k in range(1, 7)]
    vecs += ["v(xdut.r1p)", "v(xdut.r1n)", "v(xdut.k2)"] + [f"v(xdut.o{k})" for k in range(2, 7)]
    # the register: its data (latch inputs) and its groups' gate pairs
    vecs += ["v(xdut.o4b)", "v(xdut.o6b)"]
    vecs += [f"v(xdut.g{i}{c})" for i in range(1, len(GROUPS) + 1) for c in "np"]
    vecs += ["i(vcc)", "i(vdd)"] + list(probes)
    if lv:
        vecs += [f"v({n})" for n in LV_NODES]
    vecs = list(dict.fromkeys(vecs))
    dat = os.path.join(RUN, f"{tag}.dat")
    step = {"count": T / 50, "powerup": 1e-9, "wake": 10e-12}[mode]
    # KLU: 2.5x faster here; this bench runs no .noise.  rshunt: 1 Gohm from every node to ground stands
    # for leakage, so that the TSPC flops' dynamic nodes (no DC path while their clock is low) have an
    # operating point in standby; 5 fF x 1 Gohm = 5 us against at most 10 ns of holding.
    lines += [".option klu rshunt=1e9",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
              "wrdata " + dat + " " + " ".join(vecs), ".endc", ".end"]
    deck = os.path.join(RUN, f"{tag}.sp")
    open(deck, "w").write("\n".join(lines) + "\n")
    log = os.path.join(RUN, f"{tag}.log")
    t_start = os.times()
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT, cwd=RUN).returncode
    t_end = os.times()
    CPU[tag] = t_end.children_user + t_end.children_system - t_start.children_user - t_start.children_system
    if rc != 0 or not os.path.exists(dat):
        sys.exit(f"counter.py: ngspice failed on {tag} (rc {rc}), see {log}")
    txt = open(log).read()
    if re.search(r"^\s*(Error|ERROR)", txt, re.M) or "simulation(s) aborted" in txt or "Timestep too small" in txt:
        sys.exit(f"counter.py: ngspice reported an error on {tag}, see {log}")
    with open(dat) as fh:
        names = fh.readline().split()
    d = np.loadtxt(dat, skiprows=1)
    if not os.environ.get("COUNTER_KEEP"):
        os.remove(dat)      # no waveforms are kept
    return {n.lower(): d[:, i] for i, n in enumerate(names)}



def lv_max(w, t):
    """Largest voltage between any two terminals of the block's sg13_lv devices (LV) over a run."""
    worst = 0.0
    for dev in LV:
        v = [w[f"v({n})"] if n not in ("0", "vss") else np.zeros_like(t) for n in dev]
        for i in range(4):
            for j in range(i + 1, 4):
                worst = max(worst, float(np.max(np.abs(v[i] - v[j]))))
    return worst

def qstate(w):
    """q[6:0] as signed levels (positive = 1): CML stages differential; CMOS stages o(k) = q(k) for the
    p-type flops (k even), not q(k) for the n-type (k odd)."""
    q = [w["v(q0c_p)"] - w["v(q0c_n)"], w["v(xdut.r1p)"] - w["v(xdut.r1n)"]]
    return q + [(w[f"v(xdut.o{k})"] - VDD / 2) * (1 if k % 2 == 0 else -1) for k in range(2, 7)]


def edge_time(n, T):
    """Time of the n-th rising ckc crossing (n = 1, 2, ...)."""
    return T0 + T / 4 + (n - 1) * T


def crossings(t, y, sign):
    """Interpolated times where y crosses 0 upward (sign=+1) or downward (-1)."""
    a, b = y[:-1] * sign, y[1:] * sign
    i = np.where((a < 0) & (b >= 0))[0]
    return t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def at(t, y, tq):
    return np.interp(tq, t, y)


def closing(w, t, i):
    """Closing instants of register group i: at each rise of its pmos gate g<i>p through VDD/2, the later of
    that crossing and the same pulse's fall of the nmos gate g<i>n through VDD/2 (within 1 ns of it)."""
    up = crossings(t, w[f"v(xdut.g{i}p)"] - VDD / 2, +1)
    dn = crossings(t, w[f"v(xdut.g{i}n)"] - VDD / 2, -1)
    out = []
    for u in up:
        d = dn[(dn > u - 1e-9) & (dn < u + 1e-9)]
        out.append(max(u, d.max()) if len(d) else u)
    return np.array(out)


# ---------------------------------------------------------------- count check at one rate
def count_check(tag, f, ncyc):
    T = 1.0 / f
    # ckr_cml high on rising ckc edges na..nb (odd, q0 rises there): ~2 ns apart, covering
    # the full carries 127->128 (sample at 129) and 63->64 (sample at 65)
    gap = max(8, int(np.ceil(4.4e-9 / T)))   # ckr_cml high for about half of it (2 to 3 ns)
    gap += gap % 2                                      # even: every start stays odd
    must = [65, 129]                                    # after the full carries 63->64, 127->128
    pick = list(must)
    for s in range(5, ncyc, gap):
        if all(abs(s - p) >= gap for p in pick):
            pick.append(s)
    pick.sort()
    samples = [(s, s + 2 * (gap // 4) + 1) for s in pick]
    w = run(tag, f, ncyc, samples=samples, lv=True)
    t = w["time"]
    errors = 0
    # internal check: the register's data (its latches' inputs) at each group's closing instant, for every
    # odd edge (q0 rises): the fixture's q0c + DQ plus the register's own delay from ckr_cml to that group's
    # closing (the later of its gates' VDD/2 crossings: nmos gate falling, pmos gate rising), measured at the
    # ckr_cml pulses.
    # Each group (GROUPS) closes on its own gate pair; the latches' data are not q(k): k2, ckv8, o3, o4b, o5, o6b.
    qd = qstate(w)
    data = [None] + [w[v] for v in ("v(xdut.xl1.m)", "v(ckv8)", "v(xdut.o3)", "v(xdut.o4b)", "v(xdut.o5)",
                                    "v(xdut.o6b)")]
    qr = [None] + [VDD / 2 - y for y in data[1:]]
    ckr_lvl = w["v(ckr_p)"] - w["v(ckr_n)"]
    q0c = w["v(q0c_p)"] - w["v(q0c_n)"]
    q0c_up = crossings(t, q0c, +1)
    ckr_up0 = crossings(t, ckr_lvl, +1)
    closes = [closing(w, t, i) for i in range(1, len(GROUPS) + 1)]
    dreg = []
    for cl in closes:
        dg = [cl[cl > c].min() - c for c in ckr_up0 if (cl > c).any()]
        dreg.append(float(np.median(dg)) if dg else np.nan)
    group = {k: i for i, bits in enumerate(GROUPS) for k in bits}      # bit -> its group's index
    n_int = 0
    for n in range(3, ncyc, 2):
        te = edge_time(n, T)
        if at(t, ckr_lvl, te) > 0:
            continue            # the latches hold a CKR capture there
        up = q0c_up[(q0c_up > te) & (q0c_up < te + T)]
        if len(up) != 1 or not np.all(np.isfinite(dreg)):
            errors += 1
            continue
        ts = [up[0] + DQ + dreg[group[k]] for k in range(1, 7)]
        val = sum((1 << k) for k in range(1, 7) if at(t, qr[k], ts[k - 1]) > 0)
        if val != (n % 128) & 0x7E:
            errors += 1
        n_int += 1
    # captured cnt at ckr_cml rising + 1.5 ns, and still held just before ckr_cml falls (the latches are
    # transparent while it is low)
    ckr = w["v(ckr_p)"] - w["v(ckr_n)"]
    ckr_up = crossings(t, ckr, +1)
    ckr_dn = crossings(t, ckr, -1)
    cnt = [w[f"v(cnt{k})"] for k in range(1, 7)]
    delays = []
    n_cap = 0
    for i, tr in enumerate(ckr_up):
        n = int(np.floor((tr - DQ - T0 - T / 4) / T)) + 1    # last rising ckc edge before the q0c edge
        if n % 2 == 0:
            n -= 1
        ideal = (n % 128) >> 1
        dn = ckr_dn[ckr_dn > tr]
        t_end = dn[0] if len(dn) else t[-1]
        for tq in (tr + 1.5e-9, t_end - 20e-12):
            if tq > t[-1]:
                continue
            val = sum((1 << (k - 1)) for k in range(1, 7) if at(t, cnt[k - 1], tq) > VDD / 2)
            if val != ideal:
                errors += 1
            n_cap += 1
        # settling: last time any cnt bit crosses VDD/2 within 1.5 ns after tr
        last = tr
        for y in cnt:
            for s in (+1, -1):
                c = crossings(t, y - VDD / 2, s)
                c = c[(c > tr) & (c < tr + 1.5e-9)]
                if len(c):
                    last = max(last, c.max())
        delays.append(last - tr)
    # full carries (q0 falls at edges 64 and 128): ripple from q0's fall to q6's crossing (q6 changes once
    # between edges 64 and 128, so the window is 8 periods); ripple slack (o6b, latch 6's data, crossing to
    # its group's closing); setup slack (each group: the last of its bits' data crossings to its closing, the
    # least of the groups) and hold slack (group 1's closing to k2's next change, latch 1's data)
    xs = [None] + [np.sort(np.concatenate([crossings(t, y - VDD / 2, 1), crossings(t, y - VDD / 2, -1)]))
                   for y in data[1:]]
    k2 = w["v(xdut.k2)"] - VDD / 2
    k2x = np.sort(np.concatenate([crossings(t, k2, 1), crossings(t, k2, -1)]))
    rip, slack, setup, hold = [], [], [], []
    for n in (64, 128):
        if n >= ncyc:
            continue
        te = edge_time(n, T)
        c0 = crossings(t, qd[0], -1)
        c0 = c0[(c0 > te) & (c0 < te + T)]
        c6 = np.concatenate([crossings(t, qd[6], 1), crossings(t, qd[6], -1)])
        c6 = c6[(c6 > te) & (c6 < te + 8 * T)]
        if len(c0) and len(c6):
            rip.append(c6.min() - c0[0])
        # the capture after the carry (the fixture's ckr_cml pulse at edge n + 1): each group's next closing
        g = [c[(c > te) & (c < te + 8 * T)] for c in closes]
        x6 = xs[6][(xs[6] > te) & (xs[6] < te + 8 * T)]
        if len(g[group[6]]) and len(x6):
            slack.append(g[group[6]].min() - x6.min())
        for i, bits in enumerate(GROUPS):
            last = [xs[k][(xs[k] > te) & (xs[k] < te + 8 * T)] for k in bits]
            if len(g[i]) and all(len(x) for x in last):
                setup.append(g[i].min() - max(x.min() for x in last))
        if len(g[0]):
            nxt = k2x[k2x > g[0].min()]
            if len(nxt):
                hold.append(nxt.min() - g[0].min())
    lvmax = lv_max(w, t)
    return dict(w=w, errors=errors, n_int=n_int, n_cap=n_cap, cnt_delay=max(delays) if delays else np.nan,
                ripple=max(rip) if rip else np.nan, slack=min(slack) if slack else np.nan,
                setup=min(setup) if setup else np.nan, hold=min(hold) if hold else np.nan, dreg=dreg,
                lv=lvmax, T=T)


def divides(f):
    """Short run: do stages 0..2 divide correctly over 20 cycles at rate f?"""
    T = 1.0 / f
    ncyc = 20
    w = run(f"fmax_{f / 1e9:.1f}", f, ncyc)
    t = w["time"]
    for n in range(4, ncyc):
        tq = edge_time(n, T) + 0.75 * T
        q = qstate(w)
        val = sum((1 << k) for k in range(3) if at(t, q[k], tq) > 0)
        if val != n % 8:
            return False
    return True


def main():
    out = {}
    r32 = count_check("count_3g2", 3.2e9, 132)
    rtop = count_check(f"count_{F_TOP / 1e9:.1f}g", F_TOP, 132)
    w, T = r32["w"], r32["T"]
    t = w["time"]
    m = t > T0 + 8 * T
    p_run = -(VCC * np.mean(w["i(vcc)"][m]) + VDD * np.mean(w["i(vdd)"][m]))
    # delays at 3.2 GHz and at the top rate
    def delays(wv, Tv):
        tt = wv["time"]
        ck = wv["v(ckc_p)"] - wv["v(ckc_n)"]
        q0 = wv["v(q0_p)"] - wv["v(q0_n)"]
        q0b = wv["v(q0b_p)"] - wv["v(q0b_n)"]
        cku, ckd = crossings(tt, ck, 1), crossings(tt, ck, -1)
        dq, dqb = [], []
        for tc in cku[cku > T0 + 8 * Tv]:
            c = np.concatenate([crossings(tt, q0, 1), crossings(tt, q0, -1)])
            c = c[(c > tc) & (c < tc + Tv)]
            if len(c):
                dq.append(c.min() - tc)
        for tc in ckd[ckd > T0 + 8 * Tv]:
            c = np.concatenate([crossings(tt, q0b, 1), crossings(tt, q0b, -1)])
            c = c[(c > tc) & (c < tc + Tv)]
            if len(c):
                dqb.append(c.min() - tc)
        return (np.mean(dq) if dq else np.nan, np.mean(dqb) if dqb else np.nan)
    d32 = delays(w, T)
    dtop = delays(rtop["w"], rtop["T"])
    # standby: power-up (VCC ramp with the tails off) ending in standby; then wake and standby entry
    SH = ("q0_p", "q0_n", "q0b_p", "q0b_n", "q1_p", "q1_n")
    wp = run("powerup", 3.2e9, 0, mode="powerup", lv=True)
    tp = wp["time"]
    mp = tp > TPU_END + 20e-9                    # the last 30 ns: standby with VCC up
    p_sb = -(VCC * np.mean(wp["i(vcc)"][mp]) + VDD * np.mean(wp["i(vdd)"][mp]))
    sh_sb = max(float(np.max(wp[f"v({n})"][mp])) for n in SH)
    sh_pu = max(float(np.max(wp[f"v({n})"])) for n in SH)
    ww = run("wake", 3.2e9, 0, mode="wake", lv=True)
    tw = ww["time"]
    mw = tw > TWAKE[2] - 10e-9                   # the last 10 ns, 35 ns after standby entry
    p_sb2 = -(VCC * np.mean(ww["i(vcc)"][mw]) + VDD * np.mean(ww["i(vdd)"][mw]))
    sh_wake = max(float(np.max(ww[f"v({n})"])) for n in SH)
    sh_min = min(min(float(np.min(ww[f"v({n})"])), float(np.min(wp[f"v({n})"]))) for n in SH)
    lv_sb = max(lv_max(wp, tp), lv_max(ww, tw))
    # fmax over a short list (stages 0..2 dividing)
    fmax = F_TOP if rtop["errors"] == 0 else 0.0
    if fmax:
        for f in F_LIST:
            if divides(f):
                fmax = f
            else:
                break
    # SH levels at 3.2 GHz
    q0p = w["v(q0_p)"][m]
    q1p = w["v(q1_p)"][m]
    out["count_errors"] = r32["errors"] + rtop["errors"]
    out["count_errors_3g2"] = r32["errors"]
    out[f"count_errors_top"] = rtop["errors"]
    out["checks"] = r32["n_int"] + r32["n_cap"] + rtop["n_int"] + rtop["n_cap"]
    out["f_top_ghz"] = F_TOP / 1e9
    out["fmax_ghz"] = fmax / 1e9
    out["q0_delay_ps"] = d32[0] * 1e12
    out["q0b_delay_ps"] = d32[1] * 1e12
    out["q0_delay_top_ps"] = dtop[0] * 1e12
    out["q0b_delay_top_ps"] = dtop[1] * 1e12
    out["ripple_ps"] = max(r32["ripple"], rtop["ripple"]) * 1e12
    out["ripple_top_ps"] = rtop["ripple"] * 1e12
    out["ripple_slack_ps"] = min(r32["slack"], rtop["slack"]) * 1e12
    out["setup_slack_ps"] = min(r32["setup"], rtop["setup"]) * 1e12
    out["hold_slack_ps"] = min(r32["hold"], rtop["hold"]) * 1e12
    for i, d in enumerate(rtop["dreg"]):
        out[f"reg_close{i + 1}_ps"] = d * 1e12
    out["cnt_delay_ps"] = max(r32["cnt_delay"], rtop["cnt_delay"]) * 1e12
    out["sh_cm_v"] = float(np.mean(q0p))
    out["sh_swing_v"] = float(np.ptp(q0p))
    out["sh_q1_swing_v"] = float(np.ptp(q1p))
    out["sh_standby_v"] = sh_sb
    out["sh_powerup_max_v"] = sh_pu
    out["sh_wake_max_v"] = sh_wake
    out["sh_min_v"] = sh_min
    out["power_mw"] = p_run * 1e3
    out["standby_mw"] = p_sb * 1e3
    out["standby_after_run_mw"] = p_sb2 * 1e3
    out["lv_max_v"] = max(r32["lv"], rtop["lv"], lv_sb)
    out["lv_standby_v"] = lv_sb
    out["cpu_s"] = sum(CPU.values())
    out["devices"] = devices.count(devices.subckts([NETLIST]), "cml_counter")
    print("# CPU seconds per run: " + ", ".join(f"{k} {v:.0f}" for k, v in CPU.items()))
    bad = []
    for k, v in out.items():
        if isinstance(v, float) and not np.isfinite(v):
            bad.append(k)
            print(f"# {k} failed")
            continue
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if bad:
        sys.exit("counter.py: measurement failed: " + " ".join(bad))


if __name__ == "__main__":
    main()
