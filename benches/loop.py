#!/usr/bin/env python3
"""SUSTEP loop at one corner (bench `loop`: rows lock, agreement and power; review case 3), by the specification's
two runs.

A lock on the whole transistor deck costs about 75 CPU-minutes a corner (docs/loop_cost.md), so the row is shown
by two runs of this one script, each figure named after its run:
  1. the set point at this corner: the band whose fine-128 frequency is nearest 3.2 GHz, and the ring at fine 0,
     64, 128, 192 and 255 in it, counted on the ring alone and scaled by one deck of the ring loaded as in the
     loop and settled after its wake (loaded_ring, benches/lib/tune.py);
  2. model_*: the settling run. The behavioural loop (model/) fitted at this corner: the loaded ring's periods in
     that band, the TDC's thresholds, the counter's delay and the retimer's delays, measured here; the same RTL by
     d_cosim. From the preset codes (the set point's table over SPI) the logic learns QOFF and closes; LOCK held
     for 50 periods and more, the run reads the kept word and QOFF back over the register port (SP_WORD,
     SP_QOFF, twice each); then a reference step of 1.5 TDC steps and 100 periods;
  3. warm_*: the whole transistor deck (benches/loop/loop.sp) started in lock: the same table, and the word and
     QOFF of run 2 restored over SPI, as a warm start restores what standby keeps; the wake, ALIGN, the loop
     closed and its lock-point walk done; then a 100 ps reference step and ten periods, which judge the lock;
  4. with --agreement (make agreement, outside the sign-off): run 3 goes on for the microsecond after the step,
     and agree_*: the same warm start and step in the model of run 2 (restored from the same read-back), and the
     comparison of the two phase-error responses. That microsecond costs about 35 CPU-minutes more a corner on
     transistors, and the sign-off reaches this bench only after some 40 other runs, so the whole sign-off would
     pass CI's time; row agreement stays open until it fits.
Figures:
  model_lock_ns       STANDBY low to LOCK's first rise in run 2
  model_locked        1 if LOCK is high and |phase error| <= one step over the 50 periods before the read-back
  model_step_phe, model_step_phe_max, model_settle_ns   run 2's answer to its step: the first reading, the
                      largest |phase error| after it, and the time to |phase error| <= one step for good
  model_word, model_qoff  the state read back (8.6 fine word, QOFF)
  warm_count_errors   closed periods of run 3 whose captured count is half a cycle or more off the DCO's edges
                      counted from the waveform (benches/lib/loopcheck.py)
  warm_step_phe       the first phase error read after the step (the error is there before the correction)
  warm_df_ratio       over the ten periods after the step: the ring's frequency change, period by period from
                      the deck's edges, against K_DCO times the mean fine code's change (1 = its tuning curve)
  warm_df_mhz_sum     the sum of those frequency changes: positive moves against a positive phase error
  warm_pm1_before     readings of +-1 in the closed periods before the step (the locked loop's hunting, R49)
  warm_word_offset_pct  the mean fine code the closed loop holds before the step less the word restored from
                      run 2, as a share of 3.2 GHz through K_DCO (how far the model's word is off the ring, R33)
  locked              1 when run 2 is locked and run 3 shows every count right, the error, the right sign and a
                      ratio within 0.7..1.3
  agree_pct           (--agreement) the largest difference of the phase-error responses of runs 3 and 4 to the step over the
                      microsecond after it, as a share of run 3's peak; each response is the reference's edge count
                      times N less the DCO's cycles at that edge (from the edges, not the TDC), less its value
                      before the step
  ckr_runts           CKR pulses shorter than 3 ns from STANDBY low to the end of run 3 (review case 3), judged
                      only when CKR made its expected edges (review R28)
  power_analog_mw, logic_mw, power_mw   both supplies over the last ten periods of run 3, plus the logic's power
                      (OpenSTA on its Yosys netlist with run 3's activity); power_mw printed only when locked
  devices, cpu_s, cpu_s_per_ns, model_cpu_s, fit_cpu_s
`--full` runs the whole transistor lock instead (make loop-full, outside the sign-off): the deck from the table
alone, QOFF learned on transistors, until LOCK has held 50 periods and a half.
Every run's length is a count of reference periods, never a time-out.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "model"))
import devices  # noqa: E402
import logic_power  # noqa: E402
import loopcheck  # noqa: E402
import spi  # noqa: E402
import tune  # noqa: E402

FREF = 100e6
N = 32
STEP = 1.5 / 6 / (N * FREF)   # run 2's reference step: 1.5 TDC steps at 3.2 GHz (78 ps), FREF's edges earlier
AGREE_STEP = 100e-12          # runs 3 and 4: the specification's 100 ps step (1.9 TDC steps)
MODEL_READ_AT = 220           # run 2: the read-back at this reference period after the wake (LOCK 109 to 130 after
                              # it at typ, slow and fast): the row judges the 50 periods before it
MODEL_STEP_AT = 270           # run 2: then a reference step, once the read-back is over
MODEL_AFTER = 100             # run 2: periods recorded after the step
WARM_STEP_AT = 44             # runs 3 and 4: the step at this period after the wake (closed about 17 after it,
                              # the lock-point walk done at most 12 + 2 later, as in the logic bench's warm start;
                              # 12 more for the pull-in of a word about 0.3% off the ring, docs/failures.md)
LOCK_PERIODS = 10             # run 3: periods after the step that judge the lock
AGREE_PERIODS = 100           # runs 3 and 4: the microsecond compared
FULL_AFTER_WAKE = 300         # --full: at most this many periods after the wake; it ends 50.5 after LOCK rises
HOLD_PERIODS = 50.5
GAINS_PERIODS = 26            # reference periods the logic takes to compute a set point's gains (see warm deck)
T_POWERED = 100e-9            # earliest wake: VCC is up at 25 ns and the bandgap within 1% 12 to 18 ns later
T_SPI, SCLK = 25e-9, 0.25e-9  # register writes from RESET_N's release at 4 GHz: the port is zero-delay RTL in
                              # d_cosim, so the rate changes only the standby part of the run, at 1.4 CPU-s a ns
CELLS = ["bias", "dco_core", "dco_buf", "cml_counter", "tdc", "retimer", "out_drv"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])


def cpu_now():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def fref_pwl(tstop, k_step=None, shift=0.0):
    """FREF 0/VDD with 100 ps edges, rising edge k at 2 ns + k*10 ns (crossing VDD/2 50 ps later), high 5 ns; edges
    from k_step on come `shift` early."""
    pts = ["0 0"]
    k = 0
    while 2e-9 + k * 10e-9 < tstop:
        t0 = 2e-9 + k * 10e-9 - (shift if k_step is not None and k >= k_step else 0.0)
        pts += [f"{t0:.7g} 0", f"{t0 + 100e-12:.7g} {{vdd}}", f"{t0 + 5e-9:.7g} {{vdd}}", f"{t0 + 5.1e-9:.7g} 0"]
        k += 1
    rows = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return "vfref frefs 0 pwl(" + "\n+ ".join(rows) + ")"


def fref_edges(t, v, vdd):
    return loopcheck.crossings(t, v, vdd / 2)


def read(path):
    with open(path) as f:
        names = [re.sub(r"^v\((.*)\)$", r"\1", n) for n in f.readline().split()]   # v(x) -> x
        rows = [list(map(float, line.split())) for line in f if len(line.split()) == len(names)]
    a = np.array(rows)
    return {n: a[:, i] for i, n in enumerate(names)}


def word(cols, prefix, nbits, idx, signed=False):
    w = sum((cols[f"{prefix}{k}"][idx] > VDD / 2).astype(int) << k for k in range(nbits))
    return np.where(w >= 1 << (nbits - 1), w - (1 << nbits), w) if signed else w


def per_edge(cols, edges):
    """The logic's outputs as computed from each reference edge: written on CKRD's fall 7 to 10 ns after the edge,
    so read 4 ns after the next edge. (phe, lock, closed, fine) arrays, one entry per edge but the last."""
    t = cols["time"]
    idx = np.minimum(np.searchsorted(t, edges[1:] + 4e-9), len(t) - 1)
    return (word(cols, "phe", 8, idx, True), cols["lock"][idx] > VDD / 2, cols["closed"][idx] > VDD / 2,
            word(cols, "fine", 8, idx))


# ---- 2. the settling run (model) ---------------------------------------------------------------------------------

def settle_model(band, periods, mr):
    """Run 2: fit the behavioural loop to this corner's blocks, run it, read the state back. Returns a dict."""
    mwork = WORK / "model"
    mwork.mkdir(exist_ok=True)
    mr.WORK = mwork
    mr.BUILD = mwork / "build"
    done = subprocess.run(["make", "-s", "-f", "model/model.mk", f"MODEL_BUILD={mr.BUILD}", "model-build"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit("the model did not build")
    mr.spiceinit()
    c0 = cpu_now()
    got, _ = mr.measure([(band, 128)], mr.TEMP, "dco_phases")
    thresholds = got[(band, 128)][1]
    if thresholds is None:
        raise SystemExit("the TDC's thresholds were not measured")
    # one band is all the N = 32 run uses (no band tracking): the law is flat through it, the table is the loaded ring
    fit = dict(law=[0.0, 0.0, periods[2]], kf=(periods[0] - periods[4]) / 255, tc=0.0, thresholds=thresholds,
               tables={band: list(periods)}, band={32: band})
    fine32 = int(round(min(255, max(0, mr.fine_for(1 / (N * FREF), periods)))))
    qoff, lag = tune.qoff(HEADER, NETLIST, mwork, VDD, band, fine32)
    tq = lag * mr.pwl5(fine32, periods)
    rt = mr.fit_retimer(fit)
    fit_cpu = cpu_now() - c0

    regs = mr.setpoint(fit, 0, N)
    writes = regs + [spi.ctrl(run=True, ff_en=True)]
    _, t_spi = spi.spi_pwl(writes, 10e-9, 1e-9, VDD)
    t_wake = math.ceil((t_spi + 10e-9) / 10e-9) * 10e-9 + 3e-9
    k_wake = int(round((t_wake - 2e-9) / 10e-9))
    k_step = k_wake + MODEL_STEP_AT
    k_read = k_wake + MODEL_READ_AT
    t_read = 2e-9 + k_read * 10e-9 + 1e-9
    reads = [("at", t_read), (0x20, None), (0x20, None), (0x21, None), (0x21, None)]
    spi_lines, t_end = spi.spi_pwl(writes + reads, 10e-9, 4e-9, VDD)
    if t_end > 2e-9 + k_step * 10e-9:
        raise SystemExit("the read-back runs into the step")
    tstop = 2e-9 + (k_step + MODEL_AFTER + 1) * 10e-9 + 5e-9
    c0 = cpu_now()
    cols = model_deck(mr, mwork, "settle", fit, tq, rt, spi_lines, t_wake, tstop, k_step, STEP)
    model_cpu = cpu_now() - c0
    t = cols["time"]
    # the logic's outputs a period, on the FREF grid the deck drives (edge k at 2 ns + k*10 ns, less the step)
    ks = np.arange(k_wake, k_step + MODEL_AFTER + 1)
    grid = 2e-9 + ks * 10e-9 - np.where(ks >= k_step, STEP, 0.0)
    phe, lock, closed, _ = per_edge(cols, grid)
    ks = ks[:-1]
    rises = [k for k in range(1, len(ks)) if lock[k] and not lock[k - 1]]
    out = dict(fit_cpu=fit_cpu, model_cpu=model_cpu, qoff_measured=qoff, regs=regs, deck=(fit, tq, rt))
    # the logic writes its outputs 7 to 10 ns after the edge it answers
    out["lock_ns"] = (grid[rises[0]] + 10e-9 - t_wake) * 1e9 if rises else float("nan")
    after = [k for k in range(len(ks)) if ks[k] >= k_step]
    bad = [k for k in after if not (closed[k] and abs(phe[k]) <= 1)]
    out["settle_ns"] = ((ks[bad[-1]] + 1 - k_step) * 10.0 if bad else 0.0) if after else float("nan")
    out["step_phe"] = int(phe[after[0]]) if after else 0
    out["step_phe_max"] = int(max(abs(phe[k]) for k in after[1:]))
    out["step_lock_held"] = int(all(lock[k] for k in after))
    tail = [k for k in range(len(ks)) if k_read - 50 <= ks[k] < k_read]
    out["locked"] = int(all(lock[k] for k in tail) and max(abs(phe[k]) for k in tail) <= 1)
    out["phe_max"] = int(max(abs(phe[k]) for k in tail))
    words = spi.miso_words(t, cols["sclk"], cols["csn"], cols["miso"], VDD / 2)
    if len(words) != len(writes) + 4:
        raise SystemExit(f"the settling run's register port gave {len(words)} frames, {len(writes) + 4} expected")
    w1, w2, q1, q2 = words[-4:]
    out["word"], out["word2"], out["qoff"], out["qoff2"] = w1, w2, q1, q2
    out["trace"] = list(zip(ks, phe, lock, closed))
    return out


def model_deck(mr, mwork, name, fit, tq, rt, spi_lines, t_wake, tstop, k_step, step):
    """One run of the behavioural loop (model/loop.sp) at this corner's fit; its columns."""
    save = mr.SAVE + ["v(sclk)", "v(csn)", "v(miso)"]
    text = Template((ROOT / "model" / "loop.sp").read_text()).substitute(
        VDD=VDD, VCC=os.environ["SIGNOFF_VCC"], ROOT=ROOT, LOGIC_MODEL=mr.logic_model_line(),
        FREF=fref_pwl(tstop, k_step, step), STANDBY=f"vstby standby 0 pwl(0 {{vdd}} {t_wake:.6g} {{vdd}} "
        f"{t_wake + 100e-12:.6g} 0)", TRST="5n", TRST_E="5.1n", NPINS=mr.pins([(0.0, N)]), SPI="\n".join(spi_lines),
        DTEMP="vdt dt 0 0", DCO_PARAMS=mr.dco_card(fit, tq),
        RT_PARAMS=f"tcq={rt['tcq']:.4g} tcmos={rt['tcmos']:.4g} tdly={rt['tdly']:.4g}",
        SAVE=" ".join(save), TSTEP="50p", TSTOP=f"{tstop:.6g}", TMAX=mr.MODEL_TMAX)
    text = text.replace("wrdata loop.dat", f"wrdata {name}.dat")
    tune.run(mwork, f"{name}.sp", text)
    return read(mwork / f"{name}.dat")


def warm_writes(regs, kept_word, kept_qoff):
    """The warm start's register writes: the set point's table, its kept word and QOFF, CTRL."""
    return regs + [(0x20, kept_word), (0x21, kept_qoff | 0x8000), spi.ctrl(run=True, ff_en=True)]


def model_warm(mr, regs, deck, kept_word, kept_qoff, after):
    """Run 4: the model warm-started as run 3, the same step at the same period after the wake, `after` periods
    after it. The model DCO's phase node gives its cycles at each reference edge of the grid the deck drives."""
    fit, tq, rt = deck
    mwork = WORK / "model"
    spi_lines, t_spi = spi.spi_pwl(warm_writes(regs, kept_word, kept_qoff), 10e-9, 1e-9, VDD)
    t_wake = math.ceil((t_spi + GAINS_PERIODS / FREF) / 10e-9) * 10e-9 + 3e-9
    k_wake = int(round((t_wake - 2e-9) / 10e-9))
    k_step = k_wake + WARM_STEP_AT
    tstop = 2e-9 + (k_step + after + 2) * 10e-9 + 5e-9
    c0 = cpu_now()
    cols = model_deck(mr, mwork, "warm", fit, tq, rt, spi_lines, t_wake, tstop, k_step, AGREE_STEP)
    cpu = cpu_now() - c0
    ks = np.arange(k_step - 4, k_step + after + 1)
    edges = 2e-9 + ks * 10e-9 - np.where(ks >= k_step, AGREE_STEP, 0.0) + 50e-12
    cyc = np.interp(edges, cols["time"], cols["ndco#phi"])
    return dict(cpu=cpu, response=loopcheck.step_response(cyc, 4, N))


# ---- 3. the warm start on transistors ------------------------------------------------------------------------------

def logic_line():
    vvp = WORK / "sustep_cosim.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "sustep_cosim", *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit("iverilog could not compile the logic")
    # The .vvp by its name in the run folder, where the deck runs: ngspice folds a .model line to lower case, so a
    # whole path through a folder with capitals would name no file (model/run.py, deck_path). "+vcd": the logic
    # dumps its activity into logic.vcd in the run folder, for its power (rtl/sustep_cosim.sv)
    return f'.model sustep_logic d_cosim simulation="ivlng" delay=10p\n+ sim_args=["{vvp.name}" "+vcd"]'


SAVE = (["v(standby)", "v(ckr)", "v(lock)", "v(closed)", "v(fref)", "v(p0)", "v(p3)", "i(vvcc)", "i(vvdd)"]
        + [f"v(phe{k})" for k in range(8)] + [f"v(fine{k})" for k in range(8)] + [f"v(band{k})" for k in range(5)])

FULL_RUN = """* the run ends 50 reference periods and a half after LOCK first rises, or at TSTOP if LOCK never rises
stop when v(lock) > {lock_th}
tran {tstep} {tstop} 0 {tmax} uic
let t_lock = time[length(time)-1]
if t_lock < {tstop_early}
  let t_end = t_lock + {hold}
  delete all
  stop when time > $&t_end
  resume
end"""


def transistor_run(writes, full, after=LOCK_PERIODS):
    """The whole transistor deck from a power-up; (t_wake, k_step or None, tstop, CPU seconds)."""
    # SCLK at 1 GHz: the register port is RTL at zero delay in d_cosim, so its rate changes only the length of the
    # standby part of this run (the port's own timing is the logic bench's and the flow's).
    spi_lines, t_spi = spi.spi_pwl(writes, T_SPI, SCLK, VDD)
    _, t_setpoint = spi.spi_pwl([w for w in writes if 0x10 <= w[0] <= 0x1f], T_SPI, SCLK, VDD)
    # The FREF domain computes the set point's gains from the last set-point write (rtl/sustep_gains.sv): the
    # loop's synchronised ready comes at most 24.5 periods after it (`make -C benches/logic/gains wait`); the
    # restore and CTRL writes do not restart it. STANDBY falls once the table is ready.
    t_wake = math.ceil(max(t_spi, t_setpoint + GAINS_PERIODS / FREF, T_POWERED) / 10e-9) * 10e-9 + 3e-9
    k_wake = int(round((t_wake - 2e-9) / 10e-9))
    if full:
        k_step = None
        tstop = t_wake + FULL_AFTER_WAKE / FREF
        run = FULL_RUN.format(lock_th=f"{VDD / 2:.4g}", tstep="20p", tstop=f"{tstop:.6g}", tmax=tune.TMAX,
                              tstop_early=f"{tstop - 1e-9:.6g}", hold=f"{HOLD_PERIODS / FREF:.6g}")
    else:
        k_step = k_wake + WARM_STEP_AT
        tstop = 2e-9 + (k_step + after + 2) * 10e-9 + 5e-9
        run = f"tran 20p {tstop:.6g} 0 {tune.TMAX} uic"
    npins = "\n".join(f"vn{k} n{k} 0 {VDD if (N >> k) & 1 else 0}" for k in range(6))
    text = Template((ROOT / "benches" / "loop" / "loop.sp").read_text()).substitute(
        HEADER=HEADER, NETLIST=NETLIST, ROOT=ROOT, LOGIC_MODEL=logic_line(), NPINS=npins, SPI="\n".join(spi_lines),
        FREF=fref_pwl(tstop + 10e-9, k_step, AGREE_STEP if k_step is not None else 0.0),
        TWAKE=f"{t_wake:.6g}", TWAKE_E=f"{t_wake + 100e-12:.6g}", TRST="20n", TRST_E="20.1n", RSHUNT=tune.RSHUNT,
        **{f"TKICK{k}{e}": f"{t_wake + tk + dt:.6g}" for k, tk in ((1, 5e-9), (2, 25e-9))
           for e, dt in (("", 0), ("E", 10e-12), ("F", 60e-12))},
        SAVE=" ".join(SAVE), OPTIONS=tune.OPTIONS, RUN=run)
    c0 = cpu_now()
    tune.run(WORK, "loop.sp", text)
    return t_wake, k_step, tstop, cpu_now() - c0


def ckr_check(cols, t_wake):
    """CKR pulses under 3 ns from the wake, and CKR's edges from 100 ns after the wake against two a period."""
    t = cols["time"]
    up = loopcheck.crossings(t, cols["ckr"], VDD / 2)
    down = loopcheck.crossings(t, cols["ckr"], VDD / 2, rising=False)
    edges = np.sort(np.concatenate([up, down]))
    edges = edges[edges > t_wake]
    runts = int(np.sum(np.diff(edges) < 3e-9))
    t_open = t_wake + 100e-9
    return runts, int(np.sum(edges > t_open)), 2 * int((t[-1] - t_open) / 10e-9)


def power(cols, t0, t1):
    """Both supplies' mean power from t0 to t1, mW (time-weighted: the points are not evenly spaced)."""
    t = cols["time"]
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1, side="right")
    tt = t[i0:i1]

    def mean(x):
        x = x[i0:i1]
        return float(np.sum((x[1:] + x[:-1]) / 2 * np.diff(tt)) / (tt[-1] - tt[0]))
    vcc = float(os.environ["SIGNOFF_VCC"])
    return -mean(cols["i(vvcc)"]) * vcc * 1e3, -mean(cols["i(vvdd)"]) * VDD * 1e3


def warm(regs, kept_word, kept_qoff, kdco, agree):
    after = AGREE_PERIODS if agree else LOCK_PERIODS
    t_wake, k_step, tstop, cpu = transistor_run(warm_writes(regs, kept_word, kept_qoff), full=False, after=after)
    cols = read(WORK / "loop.dat")
    t = cols["time"]
    dco = loopcheck.crossings(t, cols["p0"] - cols["p3"])
    if len(dco) < 100:
        raise SystemExit(f"the ring made {len(dco)} cycles in the warm start")
    edges = fref_edges(t, cols["fref"], VDD)
    edges = edges[(edges > max(t_wake, dco[0])) & (edges < dco[-1])]
    phe, lock, closed, _ = per_edge(cols, edges)
    edges_j = edges[:-1]                        # the edges whose outputs were read
    cyc = loopcheck.cycles_at(dco, edges_j)
    out = dict(t_wake=t_wake, cpu=cpu, t_end=t[-1])
    out["count_errors"], dev = loopcheck.count_errors(cyc, phe, closed, N)
    out["count_dev_max"] = max(dev)
    out["closed_periods"] = int(np.sum(closed))
    # the step: the first edge that comes half the step or more ahead of its place on the grid, against the edges
    # before it (each crosses VDD/2 about 50 ps after its grid time)
    late = edges_j - (2e-9 + np.round((edges_j - 2e-9) / 10e-9) * 10e-9)
    moved = np.nonzero(late < np.median(late[:8]) - AGREE_STEP / 2)[0]
    if not len(moved):
        raise SystemExit("the reference step is not in the record")
    j = int(moved[0])
    out["step_phe"] = int(phe[j])
    out["pre_closed"] = bool(all(closed[j - 4:j]))
    out["pre_phe_max"] = int(max(abs(phe[k]) for k in range(j - 4, j)))
    first_closed = int(np.nonzero(closed)[0][0]) if np.any(closed) else j
    out["pm1_before"] = int(sum(1 for k in range(first_closed, j) if abs(phe[k]) == 1))
    out["closed_after"] = bool(all(closed[j:j + LOCK_PERIODS + 1]))
    out["closed_all"] = bool(all(closed[j:]))
    if len(cyc) < j + after + 1:
        raise SystemExit(f"run 3 ends {len(cyc) - j - 1} periods after the step, {after} needed")
    out["response"] = loopcheck.step_response(cyc[j - 4:j + after + 1], 4, N)
    out["phe_after"] = [int(x) for x in phe[j:j + after + 1]]
    out["closed_ns"] = (edges_j[first_closed] - t_wake) * 1e9
    # the ring's frequency and mean fine code between reference edges
    fine = sum((cols[f"fine{k}"] > VDD / 2).astype(float) * (1 << k) for k in range(8))
    code = loopcheck.window_means(t, fine, edges_j)
    freq = np.diff(cyc) / np.diff(edges_j)
    # window k runs from edge k to k+1: the first window that ends on a moved edge is j - 1
    c = loopcheck.correction(freq, code, j - 1, kdco, periods=LOCK_PERIODS)
    out.update(df_ratio=c["ratio"], df_sum=c["df_sum"], dc_max=c["dc_max"])
    # the code the closed loop holds before the step against the word restored from the model (review R33)
    out["word_offset_pct"] = (np.mean(code[j - 5:j - 1]) - kept_word / 64) * kdco / (N * FREF) * 100
    out["trace"] = [(edges_j[k], int(phe[k]), int(lock[k]), int(closed[k]), float(code[k]) if k < len(code) else float("nan"),
                     float(freq[k]) if k < len(freq) else float("nan")) for k in range(len(edges_j))]
    out["runts"], out["ckr_edges"], out["ckr_expected"] = ckr_check(cols, t_wake)
    # power over the last periods (the ten after the step, or the last 20), the loop locked at 3.2 GHz
    k0 = max(j + 1, len(edges_j) - 21)
    p_cc, p_dd = power(cols, edges_j[k0], edges_j[-1])
    out["vcc_mw"], out["vdd_mw"], out["power_window"] = p_cc, p_dd, (edges_j[k0], edges_j[-1])
    return out


def full(regs):
    t_wake, _, _, cpu = transistor_run(regs + [spi.ctrl(run=True, ff_en=True)], full=True)
    cols = read(WORK / "loop.dat")
    t = cols["time"]
    edges = fref_edges(t, cols["fref"], VDD)
    edges = edges[edges > t_wake]
    phe, lock, closed, _ = per_edge(cols, edges)
    tail = range(max(0, len(phe) - 50), len(phe))
    rises = [k for k in range(1, len(lock)) if lock[k] and not lock[k - 1]]
    print(f"full_cpu_s = {cpu:.0f}")
    print(f"full_periods_after_wake = {(t[-1] - t_wake) * FREF:.1f}")
    print(f"full_lock_ns = {(edges[rises[0]] - t_wake) * 1e9 if rises else float('nan'):.1f}")
    print(f"full_phe_max = {max(abs(phe[k]) for k in tail)}")
    print(f"full_pm1_after_lock = {sum(1 for k in range(rises[0] if rises else len(phe), len(phe)) if abs(phe[k]) == 1)}")
    print(f"full_locked = {int(len(phe) >= 50 and all(lock[k] for k in tail) and max(abs(phe[k]) for k in tail) <= 1)}")


def loaded_ring(band):
    """The ring at fine 0, 64, 128, 192 and 255 in the band as the loop has it: each code on the ring alone (a short
    deck, benches/lib/tune.py's DECK), scaled by the ratio of the ring loaded as in the loop and settled after its
    wake (LOADED_DECK, 250 to 280 ns after the wake) to the ring alone, both at fine 128. The loads and the drift
    after the wake move every code alike to first order; one loaded deck costs about 10 CPU-minutes at typ."""
    alone = [tune.freq(HEADER, NETLIST, WORK, VDD, band, fine) for fine in (0, 64, 128, 192, 255)]
    ratio = tune.freq_loaded(HEADER, NETLIST, WORK, VDD, band, 128) / alone[2]
    print(f"loaded_ratio = {ratio:.6f}")
    return [f * ratio for f in alone]


def main():
    global NETLIST
    ap = argparse.ArgumentParser(description="SUSTEP loop by the specification's two runs (a sign-off bench)")
    ap.add_argument("--full", action="store_true", help="the whole transistor lock instead (make loop-full)")
    ap.add_argument("--agreement", action="store_true", help="run 3 for 1 us after the step, and the model's (make agreement)")
    a = ap.parse_args()
    if os.environ.get("SUSTEP_LOOP_FULL") == "1":
        a.full = True
    print(f"devices = {sum(devices.count(devices.subckts([NETLIST]), c) for c in CELLS)}")
    # self-heating off on every npn13G2 of this run's decks (benches/lib/tune.py, no_self_heating)
    NETLIST, n_npn = tune.no_self_heating(NETLIST, WORK)
    print(f"npn_selft_off = {n_npn}")
    c0 = cpu_now()
    band = tune.set_point(HEADER, NETLIST, WORK, VDD, N * FREF)[0]
    f0, f64, f128, f192, f255 = loaded_ring(band)
    regs = spi.setpoint_regs(0, N, band, f128, f64, f192)
    print(f"band = {band}")
    print(f"f_mid_ghz = {f128 / 1e9:.5f}")
    kdco = (f192 - f64) / 128
    print(f"kdco_mhz = {kdco / 1e6:.4f}")
    print(f"c_mid = {regs[2][1]}")
    print(f"dc = {regs[3][1]}")
    if a.full:
        full(regs)
        return
    periods = [1 / f for f in (f0, f64, f128, f192, f255)]
    print(f"setpoint_cpu_s = {cpu_now() - c0:.0f}")

    import run as mr                    # model/run.py: the model bench's fit and deck functions
    mr.NETLIST = NETLIST                # with self-heating off, as the transistor deck
    m = settle_model(band, periods, mr)
    if m["regs"] != regs:
        raise SystemExit(f"the model's table {m['regs']} is not the transistor deck's {regs}")
    print(f"fit_cpu_s = {m['fit_cpu']:.0f}")
    print(f"model_cpu_s = {m['model_cpu']:.0f}")
    print(f"model_lock_ns = {m['lock_ns']:.1f}")
    print(f"model_step_phe = {m['step_phe']}")
    print(f"model_settle_ns = {m['settle_ns']:.1f}")
    print(f"model_step_phe_max = {m['step_phe_max']}")
    print(f"model_step_lock_held = {m['step_lock_held']}")
    print(f"model_phe_max = {m['phe_max']}")
    print(f"model_locked = {m['locked']}")
    print(f"model_word = {m['word']}")
    print(f"model_word_again = {m['word2']}")
    print(f"model_qoff = {m['qoff'] & 7}")
    print(f"model_qoff_valid = {m['qoff'] >> 15}")
    print(f"model_qoff_measured = {m['qoff_measured']}")
    (WORK / "model_trace.csv").write_text("period,phe,lock,closed\n" + "".join(
        f"{k},{p},{int(lk)},{int(c)}\n" for k, p, lk, c in m["trace"]))
    read_ok = abs(m["word"] - m["word2"]) <= 64 and m["qoff"] == m["qoff2"] and m["qoff"] >> 15 == 1
    if not read_ok:
        raise SystemExit("the settling run's read-back is not a kept state (two reads more than a fine code apart, "
                         "or QOFF not valid)")

    w = warm(regs, m["word"], m["qoff"] & 7, kdco, a.agreement)
    print(f"cpu_s = {w['cpu']:.0f}")
    print(f"cpu_s_per_ns = {w['cpu'] / (w['t_end'] * 1e9):.3f}")
    print(f"warm_closed_ns = {w['closed_ns']:.1f}")
    print(f"warm_closed_periods = {w['closed_periods']}")
    print(f"warm_pm1_before = {w['pm1_before']}")
    print(f"warm_pre_phe_max = {w['pre_phe_max']}")
    print(f"warm_step_phe = {w['step_phe']}")
    print(f"warm_count_errors = {w['count_errors']}")
    print(f"warm_count_dev_max = {w['count_dev_max']:.2f}")
    print(f"warm_df_ratio = {w['df_ratio']:.3f}")
    print(f"warm_df_mhz_sum = {w['df_sum'] / 1e6:.3f}")
    print(f"warm_dc_max = {w['dc_max']:.2f}")
    print(f"warm_word_offset_pct = {w['word_offset_pct']:.3f}")
    (WORK / "warm_trace.csv").write_text("t_ns,phe,lock,closed,code,f_ghz\n" + "".join(
        f"{x[0] * 1e9:.3f},{x[1]},{x[2]},{x[3]},{x[4]:.4f},{x[5] / 1e9:.6f}\n" for x in w["trace"]))
    mw = model_warm(mr, regs, m["deck"], m["word"], m["qoff"] & 7, len(w["response"]) - 1)
    agree = loopcheck.agreement(w["response"], mw["response"])
    print(f"agree_model_cpu_s = {mw['cpu']:.0f}")
    print(f"agree_periods = {len(w['response']) - 1}")
    print(f"agree_peak_ps = {agree['peak'] / (N * FREF) * 1e12:.1f}")
    print(f"agree_diff_ps = {agree['diff'] / (N * FREF) * 1e12:.1f}")
    print(f"agree_closed = {int(w['closed_all'])}")
    (WORK / "agree_trace.csv").write_text("period,transistors_ps,model_ps,phe\n" + "".join(
        f"{k},{x / (N * FREF) * 1e12:.2f},{y / (N * FREF) * 1e12:.2f},{p}\n"
        for k, (x, y, p) in enumerate(zip(w["response"], mw["response"], w["phe_after"]))))
    if a.agreement and w["closed_all"]:
        print(f"agree_pct = {agree['pct']:.2f}")
    warm_ok = (w["count_errors"] == 0 and w["pre_closed"] and w["pre_phe_max"] <= 1 and w["step_phe"] >= 1
               and w["closed_after"] and w["df_sum"] > 0 and 0.7 <= w["df_ratio"] <= 1.3)
    print(f"warm_locked = {int(warm_ok)}")
    locked = int(m["locked"] == 1 and warm_ok)
    print(f"locked = {locked}")
    print(f"power_analog_mw = {w['vcc_mw'] + w['vdd_mw']:.4g}")
    print(f"vcc_mw = {w['vcc_mw']:.4g}")
    print(f"vdd_mw = {w['vdd_mw']:.4g}")
    # the same window for the logic, which its VCD holds (it ends at the logic's last event, before the deck's end)
    logic_mw = logic_power.logic_power_mw(str(WORK / "logic.vcd"), "sustep_cosim.u_ctrl", str(WORK),
                                          start_ns=w["power_window"][0] * 1e9, stop_ns=w["power_window"][1] * 1e9)
    print(f"logic_mw = {logic_mw:.4g}")
    if locked:
        print(f"power_mw = {w['vcc_mw'] + w['vdd_mw'] + logic_mw:.4g}")
    if abs(w["ckr_edges"] - w["ckr_expected"]) > 1:
        raise SystemExit(f"CKR made {w['ckr_edges']} edges from 100 ns after the wake, {w['ckr_expected']} expected: "
                         "its runts are not judged (review R28)")
    print(f"ckr_runts = {w['runts']}")


if __name__ == "__main__":
    main()
