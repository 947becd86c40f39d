#!/usr/bin/env python3
"""SUSTEP model bench: the behavioural loop fitted to the transistor blocks at one corner (rows bandwidth,
phase_margin, relock, switch_ff, switch_no_ff, lock_flag).

Run by the sign-off tool (`signoff sim signoff/sustep.toml model --corner typ`) after `make -f model/model.mk
MODEL_BUILD=$SIGNOFF_DIR/build model-build`, with SIGNOFF_HEADER, SIGNOFF_NETLIST (every block in cells/),
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VCC and SIGNOFF_TEMP. Steps:
  1. the DCO as the loop has it (dco_core, dco_buf, bias; model/dco_fit.sp): the period at fine 128 in bands
     8, 16, 24 and 31; a quadratic in the band through them; for N = 18, 23, 24, 28 and 32 the band predicted
     for N*100 MHz, measured at fine 0, 64, 128, 192 and 255 (a band whose fine code for the target falls
     outside 32..224 is replaced by its neighbour, measured too); the crossings of the three buffered phase
     pairs (the TDC's thresholds) at the N = 32 code; two or three decks side by side, the codes split by band;
  2. beside the counter's delay (benches/lib/tune.py's QOFF deck: dco_core, dco_buf, cml_counter at the N = 32
     code): the N = 32 band at two more temperatures, 20 C up and 20 C down (both 20 C and 40 C away inside
     -40..125 C at the ends), the quadratic temperature law through the three; the retimer's delays
     (model/retimer_fit.sp);
  3. the fit written into the model DCO's card (model/dco.va) and the retimer's parameters in the run folder;
  4. the set points' table restored over SPI from these measurements (note: the logic's start-up band search is
     not built yet; the transistor loop bench does the same); no QOFF is written: the logic (rtl/, by d_cosim)
     learns QOFF and computes the gains and the feed-forward;
  5. model runs (model/loop.sp; A, B and C side by side, each one ngspice of one thread, so that the bench keeps
     within its minutes on a loaded machine):
     A  N = 32 lock; a 200 ns standby during which the temperature moves 20 C in the direction of the larger
        drift (inside -40..125 C) and relock; a second standby back to the fit's temperature and relock;
        N = 32 -> 24 with feed-forward and a 4 us record; the reference phase-modulated at N = 24 (step 6)
     B  the same lock and switch with feed-forward off
     C  set points 18, 23, 28 and 32 with feed-forward: a first load of each (the logic learns QOFF at a set
        point's first load), then every ordered pair of them once (12 switches, SWITCHES), each held
        SWITCH_HOLD; at each switch the reference's phase steps by 0.382 of the new set point's TDC step, so the
        switches start from different places in the TDC's zero step
  6. the z-domain loop from the gains the logic computes (the same integer arithmetic as rtl/sustep_gains.sv),
     the DCO's measured gain at the lock code and the latency from a FREF edge to the code that answers it
     (CKRD's fall as run A shows it, then the sigma-delta's 2.5 ckv8 periods after ckv8's first rise, at the
     worst phase of ckv8; or, where longer, the longest latency runs A and C measure at the code change at that
     N): bw_mhz and pm_deg, worst of N = 18, 24, 32; the same at 0.85 and 1.15 times the loop gain (review R9);
     checked against run A's phase modulation (half a DCO cycle of reference phase).
Figures (`name = number`): bw_mhz, pm_deg; relock_ns (the worse direction); settle_ff_ns, settle_noff_ns (switch
to the end of the last reference period whose frequency, from the DCO's phase, is off 2.4 GHz by more than 100
ppm); lockflag_ns (the latest of LOCK's last rise after each standby exit and after the switch; a window in
which LOCK never rose, so never fell, gives nan); phe_pm1_last2us (readings of +-1 in the last 2 us of the
record); switch_<from>_<to>_ns and switch_<from>_<to>_lock_ns (run C, settled as settle_ff_ns, and LOCK's last
rise), switch_all_max_ns (the worst of the twelve); and the fit, the gains and the check beside them. A figure
that could not be measured prints nan.
"""
import bisect
import cmath
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spi  # noqa: E402
import tune  # noqa: E402

FREF = 100e6
NS = (18, 24, 32)                      # the rows' set points (bandwidth, phase margin)
SWITCH_NS = (18, 23, 28, 32)           # run C's four set points
FIT_NS = tuple(sorted(set(NS) | set(SWITCH_NS)))
# run C: a first load of each set point (the logic learns its QOFF), times after the wake, and then every ordered
# pair of SWITCH_NS once (an Euler circuit from 32), each held SWITCH_HOLD
TOUR = ((18, 0.0), (23, 1.4e-6), (28, 2.1e-6), (32, 2.8e-6))
SWITCHES = (32, 18, 23, 28, 32, 23, 18, 28, 23, 32, 28, 18, 32)
SWITCH_AT = 3.8e-6
SWITCH_HOLD = 1.5e-6
FREF_STEP = 0.382                      # the reference's phase step at each of run C's switches, TDC steps
SCAN = (8, 16, 24, 31)                 # bands measured at fine 128 for the band law
FINES = (0, 64, 128, 192, 255)         # codes measured in a set point's band
ALPHA, RHO = 36, 18                    # the logic's reset values of ALPHA and RHO (rtl/sustep_spi.sv)
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
VCC = float(os.environ["SIGNOFF_VCC"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
BUILD = Path(os.environ.get("MODEL_BUILD", WORK / "build"))      # dco.osdi and sustep_cosim.vvp
os.environ["PDK"] = "ihp-sg13g2"       # the kit's .spiceinit names its models through $PDK


class At(Template):
    delimiter = "@"                    # model/dco_fit.sp: ngspice's own $ stays


def ngspice(name, text):
    """Run one deck in the run folder; (log text, CPU seconds of that ngspice, decks may run side by side). Any
    ngspice error fails the bench (the checks of benches/lib/tune.py's run)."""
    (WORK / name).write_text(text)
    log = WORK / (Path(name).stem + ".log")
    with open(log, "w") as out:
        p = subprocess.Popen(["ngspice", "-b", name], cwd=WORK, stdout=out, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    body = log.read_text()
    if p.returncode != 0 or re.search(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", body, re.M):
        sys.stdout.write(body[-3000:])
        raise SystemExit(f"ngspice failed on {name} (exit {p.returncode}); see {log}")
    return body, ru.ru_utime + ru.ru_stime


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    text = kit.read_text() + f"\nosdi '{(BUILD / 'dco.osdi').resolve()}'\n"
    (WORK / ".spiceinit").write_text(text)


# ---- 1. the DCO ---------------------------------------------------------------------------------------------------

def measure(codes, temp, name):
    """{(band, fine): (period s, thresholds (r1, r2, f0, f1, f2) in cycles or None)} at temperature temp."""
    text = At((ROOT / "model" / "dco_fit.sp").read_text()).substitute(
        HEADER=HEADER, NETLIST=NETLIST, RSHUNT=tune.RSHUNT, OPTIONS=tune.OPTIONS, TMAX=tune.TMAX, TSTOP="7n",
        TEMP=f"{temp:g}", CODES=" ".join(str(1000 * b + f) for b, f in codes))
    log, cpu = ngspice(name + ".sp", text)
    out = {}
    for m in re.finditer(r"^RES (\d+) \S+ (.*)\ntp = (\S+)$", log, re.M):
        c = int(m.group(1))
        ta, tb, r1, r2, f0, f1, f2 = map(float, m.group(2).split())
        if not 0 < ta < tb:
            raise SystemExit(f"{name}: no period at band {c // 1000} fine {c % 1000} (ta {ta}, tb {tb})")
        t = float(m.group(3)) / 6
        th = None
        if min(r1, r2, f0, f1, f2) > 0:
            th = tuple((x - ta) / t % 1.0 for x in (r1, r2, f0, f1, f2))
        out[(c // 1000, c % 1000)] = (t, th)
    missing = [bf for bf in codes if bf not in out]
    if missing:
        raise SystemExit(f"{name}: codes not measured: {missing}")
    return out, cpu


def measure_side(codes, temp, name, decks):
    """measure() with the codes split by band over up to `decks` decks run side by side; (results, CPU seconds)."""
    bands = sorted({b for b, _ in codes})
    parts = [[bf for bf in codes if bf[0] in bands[k::decks]] for k in range(decks)]
    out, cpu = {}, 0.0
    with ThreadPoolExecutor(decks) as pool:
        runs = [pool.submit(measure, part, temp, f"{name}{'abc'[k]}") for k, part in enumerate(parts) if part]
        for r in runs:
            got, c = r.result()
            out.update(got)
            cpu += c
    return out, cpu


def pwl5(f, ts):
    """Period at fine f from the periods ts at FINES, linear between them (as model/dco.va)."""
    if len(ts) != len(FINES):
        raise ValueError(f"{len(ts)} periods for {len(FINES)} fine codes")
    for i in range(4):
        if f < FINES[i + 1] or i == 3:
            return ts[i] + (ts[i + 1] - ts[i]) * (f - FINES[i]) / (FINES[i + 1] - FINES[i])


def fine_for(period, ts):
    """The (fractional) fine code whose period is `period`, extrapolated past the ends."""
    if len(ts) != len(FINES) or not all(a > b for a, b in zip(ts, ts[1:])):
        raise ValueError(f"the periods {ts} do not fall with the fine code at {FINES}")
    for i in range(4):
        a, b = ts[i], ts[i + 1]
        if b <= period <= a or i == 3 or (i == 0 and period > a):
            return FINES[i] + (FINES[i + 1] - FINES[i]) * (a - period) / (a - b)


def fit_dco():
    cpu = 0.0
    scan, c = measure_side([(b, 128) for b in SCAN], TEMP, "dco_scan", 2)
    cpu += c
    law = np.polyfit(SCAN, [scan[(b, 128)][0] for b in SCAN], 2)
    tables = {}
    band = {}
    thresholds, th_band = None, None
    for n in FIT_NS:
        tt = 1 / (n * FREF)
        band[n] = min(range(32), key=lambda b: abs(np.polyval(law, b) - tt))
    for _ in range(3):
        todo = sorted(set(band.values()) - set(tables))
        if todo:
            got, c = measure_side([(b, f) for b in todo for f in FINES], TEMP, f"dco_bands{len(tables)}", 3)
            cpu += c
            for b in todo:
                tables[b] = [got[(b, f)][0] for f in FINES]
                if b == band[32]:
                    thresholds, th_band = got[(b, 128)][1], b
        moved = False
        for n in FIT_NS:
            fc = fine_for(1 / (n * FREF), tables[band[n]])
            if fc < 32 and band[n] > 0:
                band[n] -= 1
                moved = True
            elif fc > 224 and band[n] < 31:
                band[n] += 1
                moved = True
        if not moved:
            break
    else:
        raise SystemExit(f"no band holds every target within fine 32..224: {band}")
    if th_band != band[32] or thresholds is None:
        got, c = measure([(band[32], 128)], TEMP, "dco_phases")
        cpu += c
        thresholds = got[(band[32], 128)][1]
    if thresholds is None:
        raise SystemExit("the TDC's thresholds were not measured")
    # the band law at fine 128 through every band measured, and the mean fine slope
    pts = {b: scan[(b, 128)][0] for b in SCAN}
    pts.update({b: ts[2] for b, ts in tables.items()})
    law = np.polyfit(list(pts), list(pts.values()), 2)
    kf = float(np.mean([(ts[0] - ts[4]) / 255 for ts in tables.values()]))
    return dict(law=[float(x) for x in law], kf=kf, tables=tables, band=band, thresholds=thresholds, tc=0.0,
                tc2=0.0, cpu=cpu)


def temp_offsets():
    """The two temperature offsets (K) of the law: 20 C down and up, or 20 and 40 C inward at an end of
    -40..125 C."""
    ds = [d for d in (-20.0, 20.0) if -40 <= TEMP + d <= 125]
    if len(ds) < 2:
        ds = [ds[0], 2 * ds[0]]
    return ds


def fit_temp(fit):
    """The temperature law at the N = 32 band, fine 128: T(dT) = T0*(1 + tc*dT + tc2*dT^2) through the fit's
    temperature and the two of temp_offsets() (review R37, R46: the ring's TC bends, a one-sided slope misses the
    other side by a factor of three). Writes tc and tc2 into fit; returns {offset: relative period change}, CPU."""
    b = fit["band"][32]
    t0 = fit["tables"][b][2]
    rel, cpu = {}, 0.0
    for d in temp_offsets():
        got, c = measure([(b, 128)], TEMP + d, f"dco_temp_{'m' if d < 0 else 'p'}{abs(d):.0f}")
        rel[d] = got[(b, 128)][0] / t0 - 1
        cpu += c
    (d1, r1), (d2, r2) = rel.items()
    fit["tc"], fit["tc2"] = (float(x) for x in np.linalg.solve([[d1, d1 * d1], [d2, d2 * d2]], [r1, r2]))
    return rel, cpu


def fit_retimer(fit):
    """The retimer's delays (model/retimer_fit.sp) with q0 at the N = 32 code: q0's rise to ckr_cml (tcq), ckr_cml to
    ckr (tcmos) and ckr to ckrd (tdly), each the mean of the rising and the falling edge."""
    b = fit["band"][32]
    qper = 2 * pwl5(fine_for(1 / (32 * FREF), fit["tables"][b]), fit["tables"][b])
    text = At((ROOT / "model" / "retimer_fit.sp").read_text()).substitute(
        HEADER=HEADER, NETLIST=NETLIST, BIAS=ROOT / "benches" / "lib" / "bias_ideal.sp", RSHUNT=tune.RSHUNT,
        OPTIONS=tune.OPTIONS, TMAX=tune.TMAX, QPER=f"{qper:.6g}", QHI=f"{qper / 2 - 30e-12:.6g}", VH=f"{VDD / 2:.6g}")
    log, cpu = ngspice("retimer_fit.sp", text)
    rise = re.search(r"^RT (\S+) (\S+) (\S+)", log, re.M)
    fall = re.search(r"^RTF (\S+) (\S+) (\S+)", log, re.M)
    if not rise or not fall:
        raise SystemExit("retimer_fit: no crossings printed")
    edge = lambda x: 0.115e-9 + math.floor((x - 0.115e-9) / qper) * qper   # noqa: E731  q0's last rise before x
    d = []
    for m in (rise, fall):
        c, k, dd = map(float, m.groups())
        if min(c, k, dd) <= 0:
            raise SystemExit(f"retimer_fit: a crossing was not found ({m.group(0)})")
        d.append((c - edge(c), k - c, dd - k))
    tcq, tcmos, tdly = (float(np.mean([x[i] for x in d])) for i in range(3))
    if not (0 < tcq < qper and 0 < tcmos < 2e-9 and 0 < tdly < 5e-9):
        raise SystemExit(f"retimer_fit: delays out of range: {tcq}, {tcmos}, {tdly}")
    return dict(tcq=tcq, tcmos=tcmos, tdly=tdly, cpu=cpu)


def dco_card(fit, tq):
    """The model DCO's parameters (model/dco.va) from the fit."""
    a2, a1, a0 = fit["law"]
    lines = [f"+ tb0={a0:.6e} tb1={a1:.6e} tb2={a2:.6e} kf={fit['kf']:.6e} tc={fit['tc']:.6e} "
             f"tc2={fit.get('tc2', 0.0):.6e} tq={tq:.6e}"]
    r1, r2, f0, f1, f2 = fit["thresholds"]
    lines.append(f"+ r1={r1:.5f} r2={r2:.5f} f0x={f0:.5f} f1x={f1:.5f} f2x={f2:.5f}")
    used = sorted(set(fit["band"].values()))                  # the set points' bands first, then any other measured
    slots = used + [b for b in sorted(fit["tables"]) if b not in used]
    for k, b in enumerate(slots[:6]):
        ts = fit["tables"][b]
        lines.append(f"+ s{k}={b} " + " ".join(f"s{k}t{i}={t:.6e}" for i, t in enumerate(ts)))
    return "\n".join(lines)


def freq(fit, n_or_band, fine):
    return 1 / pwl5(fine, fit["tables"][n_or_band])


def setpoint(fit, s, n):
    b = fit["band"][n]
    return spi.setpoint_regs(s, n, b, freq(fit, b, 128), freq(fit, b, 64), freq(fit, b, 192))


# ---- 5. the loop's gains and its z-domain response -------------------------------------------------------------------

def logic_q(c_mid, dc, n):
    """Q of rtl/sustep_gains.sv: 256*(4*C_mid^2 - dC^2) / (12 * N^2 * dC), an 18-bit quotient (saturating)."""
    q = ((4 * c_mid * c_mid - dc * dc) << 8) // (12 * n * n * dc)
    return min(q, (1 << 18) - 1)


def loop_gain(fit, n, latency):
    """The loop's open-loop gain L(z) per reference period as a function of f (Hz), with the gains the logic
    computes from the registers and the DCO's measured gain at the lock code. Phase error in DCO cycles:
      dW (fine codes) = (16*P*phe + I*sum) / 2^20, phe = 6*phiE (sixths), sum = 6*sum(phiE)
      df/fref         = dW * Kdco / fref
      DCO phase: the code answering FREF edge k acts from latency D = (m + tau)*Tref after it, so
      phiV(z) = z^-(m+1) * ((1 - tau) + tau*z^-1) / (1 - z^-1) * df/fref
    """
    regs = setpoint(fit, 0, n)
    c_mid, dc = regs[2][1], regs[3][1]
    q = logic_q(c_mid, dc, n)
    p, i = q * ALPHA, q * RHO
    b = fit["band"][n]
    ts = fit["tables"][b]
    fc = fine_for(1 / (n * FREF), ts)
    seg = min(3, max(0, bisect.bisect_right(FINES, fc) - 1))
    slope = (ts[seg + 1] - ts[seg]) / (FINES[seg + 1] - FINES[seg])      # s per code, negative
    t = 1 / (n * FREF)
    kdco = -slope / t ** 2                                              # Hz per fine code at the lock code
    d = latency * FREF
    m, tau = int(math.floor(d)), d - math.floor(d)

    def ell(f):
        z = cmath.exp(2j * math.pi * f / FREF)
        ctrl = (16 * p + i / (1 - 1 / z)) / 2 ** 20 * 6 * kdco / FREF
        return ctrl * z ** -(m + 1) * ((1 - tau) + tau / z) / (1 - 1 / z)
    return ell, dict(q=q, p=p, i=i, c_mid=c_mid, dc=dc, kdco=kdco, fine=fc, alpha_eff=16 * p * 6 * kdco / FREF / 2 ** 20)


def bw_pm(ell):
    """Closed-loop -3 dB frequency and phase margin of L(z), on a grid up to the Nyquist rate, each crossing
    interpolated between its two grid points (log frequency)."""
    fs = np.logspace(4, math.log10(0.499 * FREF), 4000)
    ls = np.array([ell(f) for f in fs])
    h = np.abs(ls / (1 + ls))
    ph = np.degrees(np.unwrap(np.angle(ls)))

    def first(y, level):
        i = np.nonzero(y < level)[0]
        if not len(i) or i[0] == 0:
            return None, None
        k = i[0]
        return k, (y[k - 1] - level) / (y[k - 1] - y[k])
    k, w = first(h, 1 / math.sqrt(2))
    bw = float(10 ** (math.log10(fs[k - 1]) * (1 - w) + math.log10(fs[k]) * w)) if k else float("nan")
    k, w = first(np.log(np.abs(ls)), 0.0)
    pm = float(180 + ph[k - 1] * (1 - w) + ph[k] * w) if k else float("nan")
    return bw, pm


# ---- 6. the model runs ------------------------------------------------------------------------------------------------

def deck_path(path, work):
    """A file as a deck run in `work` should name it on a .model line. ngspice folds a .model line to lower case,
    quoted strings too, so an absolute path through a folder with capitals names a file that is not there (d_cosim
    then loads no logic, and every measure after it finds nothing). The path is given relative to the deck's folder,
    and a name that the folding would change stops the bench."""
    rel = os.path.relpath(Path(path).resolve(), Path(work).resolve())
    if rel != rel.lower():
        raise SystemExit(f"{rel}: ngspice folds a .model line to lower case; keep this path in lower case")
    return rel


def logic_model_line():
    vvp = deck_path(BUILD / "sustep_cosim.vvp", WORK)
    return f'.model sustep_logic d_cosim simulation="ivlng" delay=10p\n+ sim_args=["{vvp}"]'


def pins(n_steps):
    """PWL sources of the N pins: n_steps = [(time, N), ...], the first at time 0."""
    lines = []
    for k in range(6):
        pts = []
        for j, (t, n) in enumerate(n_steps):
            v = "{vdd}" if (n >> k) & 1 else "0"
            if j:
                pts.append(f"{t:.6g} {pts[-1].split()[1]}")
                pts.append(f"{t + 100e-12:.6g} {v}")
            else:
                pts.append(f"0 {v}")
        lines.append(f"vn{k} n{k} 0 pwl({' '.join(pts)})")
    return "\n".join(lines)


# The model runs' largest step. The TDC's and the retimer's bridges judge their inputs at the analog time points, so a
# FREF edge is taken up to one step late (model/tdc.sp): 10 ps is a fifth of the TDC's step (T/6) at 3.2 GHz and under
# a sixth at 2.4 GHz. It costs half of 5 ps (about 200 CPU-s for run A at typ, 400 at 5 ps: hand runs of the decks of
# the sign-off run of 698da96), and the loop's figures move within its dead-zone limit cycle (run A at typ, 5 / 10 ps:
# relock 233 / 333 ns, lock flag 723 / 733 ns, the same latency to 0.1 ns; docs/blocks/model.md).
MODEL_TMAX = "10p"

SAVE = (["v(standby)", "v(ckrd)", "v(ckv8)", "v(lock)", "v(lol)", "v(closed)", "v(ndco#phi)"]
        + [f"v(band{k})" for k in range(5)] + [f"v(fine{k})" for k in range(8)] + [f"v(phe{k})" for k in range(8)])


def model_run(name, fit, tq, sps, ff, events, after, rt):
    """One behavioural loop run; (columns, absolute times, CPU seconds). sps: the set points' N, programmed in
    that order; the N pins start at the first. events, in time order, times after the first wake:
      ("standby", t, length, dtemp)  a standby during which V(dt) ramps to dtemp (K from the fit's temperature)
      ("n", t, N)                    the N pins change (just after a FREF rise)
      ("n", t, N, dly)               and the reference's edges move dly seconds later from the next one on
      ("pm", t, fm, am)              the reference phase-modulated from t on: am*sin(2*pi*fm*(t - t_on)), cycles
    after: simulated time after the last event."""
    writes = [r for s, n in enumerate(sps) for r in setpoint(fit, s, n)]
    writes += [spi.ctrl(run=True, ff_en=ff)]      # no QOFF: the logic learns it (review R19)
    # SCLK at 1 GHz: the register port is RTL at zero delay in d_cosim, so its rate changes nothing but the length
    # of the standby part of this run (the port's own timing is the logic bench's and the flow's)
    spi_lines, t_spi = spi.spi_pwl(writes, 10e-9, 1e-9, VDD)
    t_wake = math.ceil((t_spi + 10e-9) / 10e-9) * 10e-9 + 3e-9       # in the middle of a FREF low half
    grid = lambda t, off: math.ceil((t_wake + t) / 10e-9) * 10e-9 + off  # noqa: E731
    stby = [(0, "{vdd}"), (t_wake, "{vdd}"), (t_wake + 100e-12, "0")]
    dts = [(0, 0.0)]
    steps = [(0.0, sps[0])]
    fref = "vfref frefs 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)"
    dly = [(0.0, 0.0)]                                               # the reference's delay, ns
    tl = dict(t_wake=t_wake, events=[])
    t_last = t_wake
    for ev in events:
        if ev[0] == "standby":
            t_sb = grid(ev[1], 3e-9)                                 # in a FREF low half
            t_up = t_sb + math.ceil(ev[2] / 10e-9) * 10e-9
            stby += [(t_sb, "0"), (t_sb + 100e-12, "{vdd}"), (t_up, "{vdd}"), (t_up + 100e-12, "0")]
            dts += [(t_sb, dts[-1][1]), (t_up, ev[3])]
            tl["events"].append(("standby", t_sb, t_up, ev[3]))
            t_last = t_up
        elif ev[0] == "n":
            t_n = grid(ev[1], 2.5e-9)
            steps.append((t_n, ev[2]))
            if len(ev) > 3:                                          # moved in the low half after the pins
                dly += [(t_n + 5.5e-9, dly[-1][1]), (t_n + 6.5e-9, dly[-1][1] + ev[3] * 1e9)]
            tl["events"].append(("n", t_n, ev[2], dly[-1][1] * 1e-9))
            t_last = t_n
        elif ev[0] == "pm":
            t_on = grid(ev[1], 0.0)
            # 0/VDD, rising through VDD/2 where 1e8*(t - 2 ns) + am*sin(2*pi*fm*(t - t_on)) is an integer; edges of
            # about 100 ps (10 to 90%) from tanh(35*sin)
            fref = (f"bfref frefs 0 v = {{vdd}} * 0.5 * (1 + tanh(35 * sin(2 * pi * (1e8 * (time - 2n) "
                    f"+ {ev[3]:.6g} * sin(2 * pi * {ev[2]:.6g} * (time - {t_on:.6g})) * u(time - {t_on:.6g})))))")
            tl["events"].append(("pm", t_on, ev[2], ev[3]))
            t_last = t_on
    tstop = t_last + after
    tl["tstop"] = tstop
    pwl = lambda pts: " ".join(f"{t:.6g} {v}" for t, v in pts)  # noqa: E731
    if len(dly) > 1:
        if fref.startswith("bfref"):
            raise ValueError("a run takes either reference phase steps or phase modulation")
        # 0/VDD, rising through VDD/2 at 2 ns + k*10 ns + V(fdly) ns, edges as the phase-modulated reference's
        fref = (f"vfdly fdly 0 pwl({' '.join(f'{t:.9g} {v:.6g}' for t, v in dly)})\n"
                "bfref frefs 0 v = {vdd} * 0.5 * (1 + tanh(35 * sin(2 * pi * 1e8 * (time - 2n - v(fdly) * 1n))))")
    text = Template((ROOT / "model" / "loop.sp").read_text()).substitute(
        VDD=VDD, VCC=VCC, ROOT=ROOT, LOGIC_MODEL=logic_model_line(), FREF=fref,
        STANDBY=f"vstby standby 0 pwl({pwl(stby)})", TRST="5n", TRST_E="5.1n", NPINS=pins(steps),
        SPI="\n".join(spi_lines), DTEMP=f"vdt dt 0 pwl({pwl(dts)})", DCO_PARAMS=dco_card(fit, tq),
        RT_PARAMS=f"tcq={rt['tcq']:.4g} tcmos={rt['tcmos']:.4g} tdly={rt['tdly']:.4g}",
        SAVE=" ".join(SAVE), TSTEP="50p", TSTOP=f"{tstop:.6g}", TMAX=MODEL_TMAX)
    text = text.replace("wrdata loop.dat", f"wrdata {name}.dat")
    log = tune.run(WORK, f"{name}.sp", text)
    cpu = re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not cpu:
        raise SystemExit(f"{name}: ngspice printed no analysis time")
    return read(WORK / f"{name}.dat"), tl, float(cpu.group(1))


def read(path):
    with open(path) as f:
        names = f.readline().split()
        a = np.fromfile(f, sep=" ")
    a = a[:len(a) // len(names) * len(names)].reshape(-1, len(names))      # a cut last row dropped
    return {n: a[:, i] for i, n in enumerate(names)}


def samples(cols):
    """The logic's outputs once a reference period, 4 ns after FREF rises (2 ns + k*10 ns): they change on CKRD's
    fall, 9.1 to 9.9 ns after FREF. (t, phe, lock, fine, band, closed)."""
    t = cols["time"]
    vh = VDD / 2

    def word(prefix, nbits, i, signed=False):
        w = sum(1 << k for k in range(nbits) if cols[f"v({prefix}{k})"][i] > vh)
        return w - (1 << nbits) if signed and w >= 1 << (nbits - 1) else w
    out = []
    k = 0
    while 2e-9 + k * 10e-9 + 4e-9 <= t[-1]:
        i = int(np.searchsorted(t, 2e-9 + k * 10e-9 + 4e-9))
        out.append((t[i], word("phe", 8, i, True), cols["v(lock)"][i] > vh, word("fine", 8, i), word("band", 5, i),
                    cols["v(closed)"][i] > vh))
        k += 1
    return out


def phase_at(cols, ts):
    return np.interp(ts, cols["time"], cols["v(ndco#phi)"])


def lock_rise_after(sm, t0, t1):
    """Time from t0 to LOCK's last rise between t0 and t1, if LOCK is high at t1; else nan."""
    after = [s for s in sm if t0 < s[0] < t1]
    rises = [b[0] for a, b in zip(after, after[1:]) if b[2] and not a[2]]
    if rises and after[-1][2]:
        return (rises[-1] - t0) * 1e9
    return float("nan")


def relock(sm, t0, t1):
    """STANDBY low (t0) to |phase error| <= 1 TDC step, loop closed, for good (to t1); nan if not by t1."""
    after = [s for s in sm if t0 < s[0] < t1]
    bad = [s[0] for s in after if not (s[5] and abs(s[1]) <= 1)]
    if bad and bad[-1] >= after[-1][0]:
        return float("nan")
    return ((bad[-1] + 10e-9 if bad else after[0][0]) - t0) * 1e9


def settle(cols, t_sw, n, tstop, ppm=100e-6):
    """Switch to the end of the last reference period whose mean DCO frequency (phase advance over the period) is
    off n*FREF by more than ppm, to tstop; nan if the last period is off or there is no whole period."""
    ks = np.arange(int(math.ceil((t_sw - 2e-9) / 10e-9)), int((tstop - 2e-9) / 10e-9))
    te = 2e-9 + ks * 10e-9
    ph = phase_at(cols, te)
    f = np.diff(ph) / 10e-9
    if not len(f):
        return float("nan"), f
    bad = np.nonzero(np.abs(f / (n * FREF) - 1) > ppm)[0]
    if len(bad) and bad[-1] == len(f) - 1:
        return float("nan"), f
    return ((te[bad[-1] + 1] - t_sw) * 1e9 if len(bad) else 0.0), f


def latency(cols, t0, t1, delay=0.0):
    """Between t0 and t1, the mean delays from a FREF rise (2 ns + delay + k*10 ns) to CKRD's next fall and to the
    code change that answers it. rtl/sustep_sdm.sv takes CKRD as data on ckv8's first rise after the fall, loads
    the word on the second, computes the first code from it on the third and shows it from the fall of ckv8 that
    follows (the low half's code; the high half's follows on the next rise): the code changes on the fall after
    the third rise. Returns (to CKRD's fall, to the code change)."""
    t, ck, v8 = cols["time"], cols["v(ckrd)"], cols["v(ckv8)"]
    vh = VDD / 2

    def cross(v, rising):
        s = v > vh
        idx = np.nonzero((s[1:] & ~s[:-1]) if rising else (~s[1:] & s[:-1]))[0]
        return t[idx] + (vh - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])
    falls, rises, v8falls = cross(ck, False), cross(v8, True), cross(v8, False)
    dc, ds = [], []
    for k in range(int(math.ceil((t0 - 2e-9) / 10e-9)), int((t1 - 2e-9) / 10e-9) - 3):
        tf = 2e-9 + delay + k * 10e-9
        j = np.searchsorted(falls, tf)
        if j >= len(falls):
            break
        r = np.searchsorted(rises, falls[j])
        if r + 2 < len(rises):
            f = np.searchsorted(v8falls, rises[r + 2])
            if f < len(v8falls):
                dc.append(falls[j] - tf)
                ds.append(v8falls[f] - tf)
    return float(np.mean(dc)), float(np.mean(ds))


def latency_worst(t_ckrd, n):
    """The latency at N for the worst phase of ckv8 against FREF: CKRD's fall (t_ckrd: a constant plus one DCO period,
    q0's mean wait after FREF falls) and then u ckv8 periods to the code change (latency()): ckv8's first rise
    u0 in (0, 1] periods after the fall, then 2.5 periods. Where N/8 = p/q in lowest terms, ckv8 takes q phases
    against FREF in turn, and u's mean is 2.5 + a + (q - 1)/(2q) with a in (0, 1/q], set by the counter's state at
    the lock: at worst 3 + 1/(2q) (3.5 at N = 24 and 32, 3.125 at N = 18)."""
    q = 8 // math.gcd(n, 8)
    return t_ckrd + 1 / (n * FREF) + (3 + 1 / (2 * q)) * 8 / (n * FREF)


def largest(xs):
    """max(xs), nan if any is nan: an unmeasured figure is never passed over."""
    return float("nan") if any(math.isnan(x) for x in xs) else max(xs)


def least(xs):
    """min(xs), nan if any is nan."""
    return float("nan") if any(math.isnan(x) for x in xs) else min(xs)


def bw_worst(bws):
    """Of the bandwidths bws (Hz), the one nearest a limit of 3..5 MHz (outside it: the farthest out); nan if any is
    nan."""
    if any(math.isnan(b) for b in bws):
        return float("nan")
    return min(bws, key=lambda b: min(b / 1e6 - 3.0, 5.0 - b / 1e6))


def fit_sine(cols, t_on, t0, t1, fm, n):
    """The DCO's excess phase (cycles) at the FREF grid between t0 and t1 (whole modulation periods): the
    complex amplitude A + jB of A*sin(w(t - t_on)) + B*cos(w(t - t_on)), with an offset and a slope fitted beside it."""
    ts = 2e-9 + np.arange(int(math.ceil((t0 - 2e-9) / 10e-9)), int((t1 - 2e-9) / 10e-9)) * 10e-9
    e = phase_at(cols, ts) - n * FREF * ts
    w = 2 * math.pi * fm
    m = np.column_stack([np.sin(w * (ts - t_on)), np.cos(w * (ts - t_on)), np.ones_like(ts), ts - ts[0]])
    (a, b, _, _), *_ = np.linalg.lstsq(m, e, rcond=None)
    return complex(a, b)


# ---- the bench -------------------------------------------------------------------------------------------------

def main():
    spiceinit()
    out = {}

    def say(name, value, fmt="{:.4g}"):
        out[name] = value
        print(f"{name} = " + (fmt.format(value) if isinstance(value, float) else str(value)), flush=True)

    def cpu_children():
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime

    pairs = list(zip(SWITCHES, SWITCHES[1:]))
    if sorted(pairs) != sorted((a, b) for a in SWITCH_NS for b in SWITCH_NS if a != b) or SWITCHES[0] != TOUR[-1][0]:
        raise SystemExit("SWITCHES is not every ordered pair of SWITCH_NS once from the tour's last set point")
    wall0 = time.time()
    fit = fit_dco()
    for n in FIT_NS:
        b = fit["band"][n]
        say(f"band_n{n}", b)
        say(f"fine_n{n}", fine_for(1 / (n * FREF), fit["tables"][b]), "{:.1f}")
    b32 = fit["band"][32]
    say("f128_n32_ghz", 1e-9 / fit["tables"][b32][2], "{:.5f}")
    say("kdco_n32_mhz", 1e-6 * (1 / fit["tables"][b32][4] - 1 / fit["tables"][b32][0]) / 255)
    say("tdc_step_max_err_pct", 100 * max(abs(s - 1 / 6) * 6 for s in np.diff(
        sorted([0.0, *fit["thresholds"], 1.0]))), "{:.2f}")
    say("dco_fit_cpu_s", fit["cpu"], "{:.0f}")

    # 2. the counter's delay and QOFF at the N = 32 code; beside it the temperature law and the retimer's delays
    c0 = cpu_children()
    fine32 = int(round(fine_for(1 / (32 * FREF), fit["tables"][b32])))
    with ThreadPoolExecutor(1) as pool:
        job = pool.submit(tune.qoff, HEADER, NETLIST, WORK, VDD, b32, min(255, max(0, fine32)))
        rel, temp_cpu = fit_temp(fit)
        rt = fit_retimer(fit)
        qoff, lag = job.result()
    tq = lag * pwl5(fine32, fit["tables"][b32])
    say("tc_ppm_k", fit["tc"] * 1e6, "{:.2f}")
    say("tc2_ppm_k2", fit["tc2"] * 1e6, "{:.4f}")
    for d, r in rel.items():
        say(f"dtemp_{'m' if d < 0 else 'p'}{abs(d):.0f}_ppm", r * 1e6, "{:.1f}")     # period change, measured
        if abs(d) == 20:
            say(f"tc_{'down' if d < 0 else 'up'}_ppm_k", r / d * 1e6, "{:.2f}")
    # the relock's temperature step: 20 C the way the period moves more (inside -40..125 C)
    d1 = max((d for d in rel if abs(d) == 20), key=lambda d: abs(rel[d]))
    say("relock_dtemp_k", d1, "{:.0f}")
    say("temp_fit_cpu_s", temp_cpu, "{:.0f}")
    say("qoff_measured", qoff)      # for comparison with the QOFF the logic learns; not written
    say("tq_ps", tq * 1e12, "{:.1f}")
    say("qoff_cpu_s", cpu_children() - c0 - temp_cpu - rt["cpu"], "{:.0f}")
    say("rt_tcq_ps", rt["tcq"] * 1e12, "{:.1f}")
    say("rt_tcmos_ps", rt["tcmos"] * 1e12, "{:.1f}")
    say("rt_tdly_ns", rt["tdly"] * 1e9, "{:.3f}")
    say("rt_fit_cpu_s", rt["cpu"], "{:.0f}")
    say("fit_wall_s", time.time() - wall0, "{:.0f}")
    (WORK / "fit.json").write_text(json.dumps(dict(fit, tables={str(k): v for k, v in fit["tables"].items()},
                                                   tq=tq, qoff=qoff, retimer=rt, temp_rel=list(rel.items())),
                                              indent=1))

    # 5. the z-domain loop. The latency (FREF edge to the code change that answers it) is CKRD's fall (FREF's fall
    #    5 ns after its rise, then q0's next rise and the retimer) and about three ckv8 (DCO/8) periods: an estimate
    #    here for the phase-modulation run's frequency; the figures below use CKRD's fall measured in run A.
    est = {}
    for n in NS:
        ell, _ = loop_gain(fit, n, 5e-9 + 1 / (n * FREF) + rt["tcq"] + rt["tcmos"] + rt["tdly"] + 3.0 * 8 / (n * FREF))
        est[n] = bw_pm(ell)

    # A: N = 32 lock; a standby with a 20 C temperature change (d1) and relock, another standby back to the fit's
    #    temperature and relock; N = 32 -> 24 with feed-forward and a 4 us record; then the reference
    #    phase-modulated at the bandwidth estimated for N = 24.
    t_sb1, t_sb2, t_sw, t_pm = 1.8e-6, 3.2e-6, 4.6e-6, 8.6e-6
    fm = round(est[24][0] / 1e5) * 1e5
    # half a DCO cycle (3 TDC steps) of reference phase: at fm the phase error swings about that much, inside the
    # slip threshold (|phe| > 6) and the filter's +-7 saturation, so the check sees the linear loop (two cycles, 12
    # steps, took it past both: docs/blocks/model.md)
    am = 0.5 / 24
    # B: the same lock and switch without feed-forward
    # C: first loads of SWITCH_NS, then the twelve switches, the reference's phase stepped at each
    ev_c = [("n", t, n) for n, t in TOUR[1:]]
    ev_c += [("n", SWITCH_AT + k * SWITCH_HOLD, n, FREF_STEP / (6 * n * FREF)) for k, n in enumerate(SWITCHES[1:])]
    wall1 = time.time()
    with ThreadPoolExecutor(3) as pool:
        run_a = pool.submit(model_run, "run_ff", fit, tq, (32, 24), True,
                            [("standby", t_sb1, 200e-9, d1), ("standby", t_sb2, 200e-9, 0.0), ("n", t_sw, 24),
                             ("pm", t_pm, fm, am)], after=5.5 / fm, rt=rt)
        run_b = pool.submit(model_run, "run_noff", fit, tq, (32, 24), False, [("n", 2.4e-6, 24)], after=4e-6, rt=rt)
        run_c = pool.submit(model_run, "run_sw", fit, tq, SWITCH_NS, True, ev_c, after=SWITCH_HOLD, rt=rt)
        run_a, run_b, run_c = run_a.result(), run_b.result(), run_c.result()
    say("runs_wall_s", time.time() - wall1, "{:.0f}")
    cols, tl, cpu = run_a
    ev = tl["events"]
    sm = samples(cols)
    write_trace("run_ff", sm)
    say("run_ff_cpu_s", cpu, "{:.0f}")
    first = [s for s in sm if s[0] < ev[0][1]][-20:]
    say("locked_n32", int(all(s[2] for s in first) and max(abs(s[1]) for s in first) <= 1))
    say("lock_ns_n32", lock_rise_after(sm, tl["t_wake"], ev[0][1]), "{:.1f}")
    relocks, flags = [], []
    for k, (e, nxt) in enumerate(zip(ev[:2], ev[1:3])):
        tag = "up" if (e[3] - (ev[0][3] if k else 0.0)) > 0 else "down"
        r, lf = relock(sm, e[2], nxt[1]), lock_rise_after(sm, e[2], nxt[1])
        say(f"relock_{tag}_ns", r, "{:.1f}")
        say(f"lockflag_wake_{tag}_ns", lf, "{:.1f}")
        relocks.append(r)
        flags.append(lf)
    t_n, t_on = ev[2][1], ev[3][1]
    ff_ns, _ = settle(cols, t_n, 24, t_n + 4e-6)
    lf_sw = lock_rise_after(sm, t_n, t_n + 4e-6)
    last = [s for s in sm if t_n + 2e-6 < s[0] < t_n + 4e-6]
    say("lockflag_switch_ns", lf_sw, "{:.1f}")
    say("phe_pm1_last2us", sum(1 for s in last if abs(s[1]) == 1))
    say("phe_big_last2us", sum(1 for s in last if abs(s[1]) > 1))
    lat = {32: latency(cols, t_n - 600e-9, t_n), 24: latency(cols, t_n + 3e-6, t_n + 4e-6)}
    for n in (32, 24):
        say(f"ckrd_fall_ns_n{n}", lat[n][0] * 1e9, "{:.2f}")
        say(f"latency_run_ns_n{n}", lat[n][1] * 1e9, "{:.2f}")
    t_ckrd = float(np.mean([lat[n][0] - 1 / (n * FREF) for n in (32, 24)]))

    # C: each switch from N pins to the next switch (the last: SWITCH_HOLD); the code's latency in the last 500 ns
    #    at each set point
    cols_c, tl_c, cpu_c = run_c
    sm_c = samples(cols_c)
    write_trace("run_sw", sm_c)
    say("run_sw_cpu_s", cpu_c, "{:.0f}")
    evc = tl_c["events"]
    ends = [e[1] for e in evc[1:]] + [tl_c["tstop"]]
    path = [TOUR[0][0]] + [e[2] for e in evc]
    sw, lat_c = [], {}
    for k, (e, t_end) in enumerate(zip(evc, ends)):
        a, b = path[k], path[k + 1]
        ns_, _ = settle(cols_c, e[1], b, t_end)
        lk = lock_rise_after(sm_c, e[1], t_end)
        tag = "first" if k < len(TOUR) - 1 else "switch"
        say(f"{tag}_{a}_{b}_ns", ns_, "{:.1f}")
        say(f"{tag}_{a}_{b}_lock_ns", lk, "{:.1f}")
        if tag == "switch":
            sw.append(ns_)
        lat_c.setdefault(b, []).append(latency(cols_c, t_end - 500e-9, t_end, delay=e[3]))
    worst = largest
    say("switch_count", len(sw))
    say("switch_all_max_ns", worst(sw), "{:.1f}")

    # bandwidth and phase margin from the logic's gains, the DCO's gain at the lock code and the latency: the worst
    # phase of ckv8 (latency_worst, from CKRD's fall in run A), or the longest measured at the code change at that N
    # in runs A and C (each lock's counter state sets ckv8's phase and q0's wait), whichever is longer; every N of
    # the fit, the rows take N = 18, 24 and 32
    measured = {n: [x[1] for x in lat_c[n]] for n in SWITCH_NS}
    for n in (32, 24):
        measured.setdefault(n, []).append(lat[n][1])
    res = {}
    for n in FIT_NS:
        lw = latency_worst(t_ckrd, n)
        lm = max(measured.get(n, [float("nan")]))
        used = lw if math.isnan(lm) else max(lw, lm)
        ell, g = loop_gain(fit, n, used)
        bw, pm = bw_pm(ell)
        res[n] = (bw, pm, ell)
        say(f"latency_worst_ns_n{n}", lw * 1e9, "{:.2f}")
        say(f"latency_run_max_ns_n{n}", lm * 1e9, "{:.2f}")
        say(f"latency_ns_n{n}", used * 1e9, "{:.2f}")
        say(f"alpha_eff_n{n}", g["alpha_eff"], "{:.4f}")
        say(f"bw_mhz_n{n}", bw / 1e6, "{:.3f}")
        say(f"pm_deg_n{n}", pm, "{:.2f}")
    # worst of the three: the bandwidth nearest a limit of 3..5 MHz, the least phase margin
    say("bw_mhz", bw_worst([res[n][0] for n in NS]) / 1e6, "{:.4f}")
    say("pm_deg", least([res[n][1] for n in NS]), "{:.3f}")
    # review R9: the same at the loop gain 15% under and over (the DCO's gain, the logic's estimate of it)
    for tag, scale in (("m15", 0.85), ("p15", 1.15)):
        spread = [bw_pm(lambda f, ell=res[n][2]: scale * ell(f)) for n in NS]
        for n, (bw, pm) in zip(NS, spread):
            say(f"bw_mhz_n{n}_gain_{tag}", bw / 1e6, "{:.3f}")
            say(f"pm_deg_n{n}_gain_{tag}", pm, "{:.2f}")
        say(f"bw_mhz_gain_{tag}_min", least([b for b, _ in spread]) / 1e6, "{:.3f}")
        say(f"bw_mhz_gain_{tag}_max", largest([b for b, _ in spread]) / 1e6, "{:.3f}")
        say(f"pm_deg_gain_{tag}", least([p for _, p in spread]), "{:.2f}")
    # the check: the DCO's phase against the modulated reference's, over four modulation periods after 1.5
    t0 = t_on + 1.5 / fm
    h = fit_sine(cols, t_on, t0, t0 + 4 / fm, fm, 24) / (24 * am)
    ell24, _ = loop_gain(fit, 24, lat[24][1])          # the z-domain loop at the latency this lock has
    lz = ell24(fm)
    hz = lz / (1 + lz)
    say("pm_run_fm_mhz", fm / 1e6, "{:.2f}")
    say("pm_run_h_db", 20 * math.log10(abs(h)), "{:.2f}")
    say("pm_run_h_db_z", 20 * math.log10(abs(hz)), "{:.2f}")
    say("pm_run_h_deg", math.degrees(cmath.phase(h)), "{:.1f}")
    say("pm_run_h_deg_z", math.degrees(cmath.phase(hz)), "{:.1f}")

    # B
    cols, tl, cpu = run_b
    sm = samples(cols)
    write_trace("run_noff", sm)
    t_n = tl["events"][0][1]
    noff_ns, _ = settle(cols, t_n, 24, t_n + 4e-6)
    say("run_noff_cpu_s", cpu, "{:.0f}")
    say("lockflag_switch_noff_ns", lock_rise_after(sm, t_n, t_n + 4e-6), "{:.1f}")

    # the rows' figures
    say("relock_ns", largest(relocks), "{:.1f}")
    say("settle_ff_ns", ff_ns, "{:.1f}")
    say("settle_noff_ns", noff_ns, "{:.1f}")
    say("lockflag_ns", largest(flags + [lf_sw]), "{:.1f}")
    say("bench_wall_s", time.time() - wall0, "{:.0f}")


def write_trace(name, sm):
    (WORK / f"{name}_trace.csv").write_text("t_ns,phe,lock,fine,band,closed\n" + "".join(
        f"{s[0] * 1e9:.1f},{s[1]},{int(s[2])},{s[3]},{s[4]},{int(s[5])}\n" for s in sm))


if __name__ == "__main__":
    main()
