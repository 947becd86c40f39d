#!/usr/bin/env python3
"""SUSTEP read-out bench (row readout; design review R1 and R4).

DCO core, phase buffers, counter, TDC, retimer and bias as transistors at the corner of $SIGNOFF_HEADER; the
logic's own read-out (rtl/sustep_readout.sv, run in Icarus on what the chain captured at each CKRD rise) turns
each reference period's capture into R_V + eps. FREF's period is 10 ns plus a 64th of the DCO period, so 64
reference edges walk once over the DCO period. Two codes: the DCO's fastest (band 31, fine 255) and the code
nearest 3.2 GHz.

The ideal value of each period is the count of rising crossings of p0 - p3 before FREF's edge plus the fraction of
the DCO period since the last one. Read-out and ideal differ by a constant (the buffers' and the TDC's delays
and the counter's arbitrary start); a period is an error when its difference from the median difference is half
a DCO cycle or more (review R28: after the TDC's quantisation a one-cycle slip can read 5/6 of a cycle). QOFF, the sixth in which q0 toggles as the TDC sees it, is
the one the logic learns (rtl/sustep_qlearn.sv, run in the same Icarus bench on the captures in their order: review
R19); the one measured from the run (q0_p - q0_n against ph0 - ph3) is printed beside it and not used.

Every deck runs the netlist with npn13G2 self-heating off (benches/lib/tune.py, no_self_heating, says why), and
the two long decks start from a power-up (benches/readout/readout.sp).

Cost (the bench's 20 minutes a corner): the two long decks run side by side, one ngspice each; each is about 740 ns
at the 10 ps largest step, 690 ns of it after the wake, where every point costs about 4.3 Newton iterations of
some 580 kit devices (about 2 CPU-s a simulated ns at typ, against 0.8 before the wake). So the decks are as short as the circuit allows: the wake at 50 ns (T_POWERED), the stop 3 ns
after the last FREF edge's CKRD, output saved from 2 ns before the first FREF edge. The fastest code's short
frequency deck runs beside the set point's bisection, and the 3.2 GHz code's frequency, which only sets FREF's
sweep, comes from the set point's three fine codes; the frequencies printed are the ones the long decks ran at.

Prints: errors (both codes), errors_fast, errors_3g2, f_fast_ghz, f_3g2_ghz (each long deck's ring over the sweep),
qoff_learned_* and qoff_measured_*, the largest deviation from the median in DCO cycles (dev_fast, dev_3g2), and
cpu_fast_s, cpu_3g2_s (CPU seconds of each long deck) and cpu_s (the whole bench's ngspice runs).
"""
import bisect
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import threading
import time
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import tune  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
PERIODS = 64
T_POWERED = 50e-9   # STANDBY falls here: the decks start from a power-up; VCC is up at 25 ns and the bandgap's
                    # start-up switch has VBG within 1% 12 to 18 ns later (bench bias, startup_fast_ns, typ, slow,
                    # fast), 37 to 41 ns from time 0 in power-up hand runs of the QOFF deck (typ, slow, fast) and of
                    # the whole-loop deck (fast), at cb3114e. The counter's coupled nodes are held at their levels
                    # while the tails are off (cells/cml_counter.sp, review R30), so they need no time to settle;
                    # the first FREF edge comes 55 ns after the wake (prepare), past bias_ok's 23 to 34 ns
T_TAIL = 3e-9       # the deck stops this long after the last FREF edge: CKR at the next q0c rise (under a DCO
                    # period), CKRD 0.84 to 1.39 ns after CKR (cells/retimer.sp), the capture read 50 ps after it
T_LEAD = 2e-9       # output is saved from this long before the first FREF edge


def crossings(t, v, rising=True, level=0.0):
    """Interpolated times at which v crosses level (rising or falling)."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def read(path):
    with open(path) as f:
        names = [re.sub(r"^v\((.*)\)$", r"\1", n) for n in f.readline().split()]   # v(x) -> x
        cols = {n: [] for n in names}
        for line in f:
            parts = line.split()
            if len(parts) == len(names):
                for n, x in zip(names, parts):
                    cols[n].append(float(x))
    return cols


def count_deviations(ro, ideal):
    """Each period's read-out (n, k: n + k/6 cycles, n modulo 128) less its ideal count, less the median of those
    differences on the 128-cycle circle (unwrapped about the first); (deviations in cycles, errors: periods off by
    half a cycle or more)."""
    if not ro or len(ro) != len(ideal) or not all(math.isfinite(x) for x in ideal):
        raise ValueError(f"{len(ro)} read-out values for {len(ideal)} ideal counts, or an ideal count is not a number")
    diff = [((n + k / 6.0) - x) % 128 for (n, k), x in zip(ro, ideal)]
    # the median on the circle: unwrap about the first value
    ref = diff[0]
    un = [((d - ref + 64) % 128) - 64 for d in diff]
    med = statistics.median(un)
    signed = [u - med for u in un]
    return signed, sum(1 for d in signed if abs(d) >= 0.5)


def prepare(tag, band, fine, f):
    """The deck of one code, FREF's sweep set from the ring's frequency f there; returns (deck name, facts)."""
    period = 1.0 / f
    tper = 10e-9 + period / PERIODS
    tf0 = T_POWERED + 55e-9   # STANDBY falls at T_POWERED; bias_ok rises 23 to 34 ns later (bench bias), opens CKR
    tstop = tf0 + (PERIODS - 1) * tper + T_TAIL
    text = Template((ROOT / "benches" / "readout" / "readout.sp").read_text()).substitute(
        HEADER=HEADER, NETLIST=NETLIST, CODES="\n".join(tune.codes(band, fine, VDD)), TAG=tag,
        TWAKE=f"{T_POWERED:.6g}", TWAKE_E=f"{T_POWERED + 100e-12:.6g}", TKICK=f"{T_POWERED + 5e-9:.6g}",
        TF0=f"{tf0:.6g}", THIGH=f"{tper / 2 - 100e-12:.6g}", TPER=f"{tper:.9g}", TSTEP="10p",
        TSAVE=f"{tf0 - T_LEAD:.6g}", TSTOP=f"{tstop:.6g}", TMAX=tune.TMAX, OPTIONS=tune.OPTIONS, RSHUNT=tune.RSHUNT)
    name = f"readout_{tag}.sp"
    (WORK / name).write_text(text)
    return name, dict(tag=tag, f=f, tf0=tf0)


def fine_freq(f64, f128, f192, fine):
    """The ring's frequency at a fine code in the set point's band: the parabola through its three measured codes."""
    x = (fine - 128) / 64.0
    return f128 + x * (f192 - f64) / 2 + x * x * (f192 + f64 - 2 * f128) / 2


def wait_cpu(p):
    """Reap the process p if it has ended: (exit code, CPU seconds) or None while it runs."""
    pid, status, ru = os.wait4(p.pid, os.WNOHANG)
    if pid == 0:
        return None
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime


def run_both(names):
    """The two long runs at once, one ngspice (one thread) each: the bench's two codes are independent. As soon as
    one fails, the other is stopped: the bench has failed either way. Returns {deck name: CPU seconds}."""
    procs, cpu = [], {}
    for name in names:
        log = open(WORK / (Path(name).stem + ".log"), "w")
        procs.append((name, log, subprocess.Popen(["ngspice", "-b", name], cwd=WORK, stdout=log, stderr=subprocess.STDOUT)))
    failed = None
    while failed is None and any(p.returncode is None for _, _, p in procs):
        time.sleep(1)
        for name, log, p in procs:
            if p.returncode is None:
                done = wait_cpu(p)
                if done is None:
                    continue
                cpu[name] = done[1]
            elif name in cpu:
                continue
            rc = p.returncode
            log.flush()
            body = (WORK / (Path(name).stem + ".log")).read_text()
            if rc != 0 or re.search(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|no simulations run", body, re.M):
                sys.stdout.write(body[-3000:])
                failed = f"ngspice failed on {name} (exit {rc})"
                break
    for name, log, p in procs:
        if p.returncode is None:
            p.terminate()
            p.wait()
        log.close()
    if failed is None:
        for name, _, p in procs:
            body = (WORK / (Path(name).stem + ".log")).read_text()
            if p.returncode != 0 or re.search(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|no simulations run", body, re.M):
                sys.stdout.write(body[-3000:])
                failed = f"ngspice failed on {name} (exit {p.returncode})"
    if failed:
        raise SystemExit(failed)
    return cpu


def analyse(facts):
    tag, f, tf0 = facts["tag"], facts["f"], facts["tf0"]
    c = read(WORK / f"readout_{tag}.dat")
    t = c["time"]
    ring = [a - b for a, b in zip(c["p0"], c["p3"])]
    edges = crossings(t, ring)
    sa = [a - b for a, b in zip(c["ph0"], c["ph3"])]
    sa_edges = crossings(t, sa)
    q0 = [a - b for a, b in zip(c["q0_p"], c["q0_n"])]
    q0_edges = sorted(crossings(t, q0) + crossings(t, q0, rising=False))
    frefs = [x for x in crossings(t, c["fref"], level=VDD / 2) if x > tf0 - 1e-9]
    ckrds = crossings(t, c["ckrd"], level=VDD / 2)
    tdc_period = statistics.median(b - a for a, b in zip(edges[-40:], edges[-39:]))
    swept = [e for e in edges if e > tf0]
    f_run = 1.0 / statistics.median(b - a for a, b in zip(swept, swept[1:]))   # the ring over the sweep
    # QOFF: where in the period (sixths after the ph0-ph3 rise at the SA inputs) q0 toggles
    lags = []
    for tq in q0_edges:
        before = [e for e in sa_edges if e <= tq]
        if before and tq > tf0:
            lags.append((tq - before[-1]) / tdc_period)
    # measured for comparison only: the read-out uses the QOFF the logic learns from the captures (review R19)
    qoff_measured = int(math.floor(6 * statistics.median(lags))) % 6 if lags else 0
    # captures at each CKRD rise after a FREF edge
    lines, ideal = [], []
    for tf in frefs[:PERIODS]:
        after = [x for x in ckrds if x > tf]
        before = [e for e in edges if e <= tf]
        if not after or not before:
            continue
        nxt = [e for e in edges if e > tf]
        if not nxt:
            continue
        frac = (tf - before[-1]) / (nxt[0] - before[-1])
        i = min(bisect.bisect_left(t, after[0] + 50e-12), len(t) - 1)
        bit = lambda name: int(c[name][i] > VDD / 2)  # noqa: E731
        th = "".join(str(bit(f"th{k}")) for k in range(5, -1, -1))
        cnt = "".join(str(bit(f"cnt{k}")) for k in range(6, 0, -1))
        lines.append(f"{th} {bit('q0s')} {bit('q0bs')} {bit('q1s')} {cnt}\n")
        ideal.append(len(before) + frac)
    if len(lines) < PERIODS - 4:
        raise SystemExit(f"{tag}: only {len(lines)} reference periods were captured")
    cap = WORK / f"capture_{tag}.txt"
    cap.write_text("".join(lines))
    vvp = WORK / "readout_tb.vvp"
    if not vvp.exists():
        done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "readout_tb",
                               str(ROOT / "rtl" / "sustep_readout.sv"), str(ROOT / "rtl" / "sustep_qlearn.sv"),
                               str(ROOT / "benches" / "readout" / "readout_tb.sv")],
                              capture_output=True, text=True)
        if done.returncode != 0:
            sys.stdout.write(done.stdout + done.stderr)
            raise SystemExit("iverilog could not compile the read-out bench")
    out = subprocess.run(["vvp", "-n", str(vvp), f"+in={cap}"], capture_output=True, text=True)
    learned = re.search(r"^qoff_learned (\d+) (\d+)$", out.stdout, re.M)
    if not learned or learned.group(2) != "1":
        sys.stdout.write(out.stdout[-2000:] + out.stderr)
        raise SystemExit(f"{tag}: the logic's QOFF learning found no QOFF in the captures")
    qoff = int(learned.group(1))
    ro = [tuple(map(int, line.split()[1:])) for line in out.stdout.splitlines() if line.startswith("ro ")]
    if len(ro) != len(lines):
        sys.stdout.write(out.stdout + out.stderr)
        raise SystemExit(f"{tag}: the read-out gave {len(ro)} values for {len(lines)} captures")
    signed, errors = count_deviations(ro, ideal)
    dev = [abs(d) for d in signed]
    (WORK / f"readout_{tag}.csv").write_text("ideal,n,k,deviation\n" + "".join(
        f"{x:.4f},{n},{k},{d:.4f}\n" for (n, k), x, d in zip(ro, ideal, signed)))
    os.remove(WORK / f"readout_{tag}.dat")          # waveforms stay out of the run folder once read
    return dict(f=f_run, qoff=qoff, qoff_measured=qoff_measured, errors=errors, dev=max(dev), periods=len(lines))


def main():
    # self-heating off on every npn13G2 of this bench's decks (benches/lib/tune.py, no_self_heating)
    global NETLIST
    NETLIST, n_npn = tune.no_self_heating(NETLIST, WORK)
    print(f"npn_selft_off = {n_npn}")
    # the fastest code's frequency (for its FREF sweep) beside the set point's bisection: two ngspice at a time
    f_top = {}

    def top():
        (WORK / "top").mkdir(exist_ok=True)
        try:
            f_top["f"] = tune.freq(HEADER, NETLIST, WORK / "top", VDD, 31, 255)
        except SystemExit as e:
            f_top["error"] = str(e)
    th = threading.Thread(target=top)
    th.start()
    band, f_mid, f64, f192 = tune.set_point(HEADER, NETLIST, WORK, VDD, 3.2e9)
    th.join()
    if "f" not in f_top:
        raise SystemExit(f_top.get("error", "no frequency at the fastest code"))
    kf = (f192 - f64) / 128
    fine = max(0, min(255, int(round(128 + (3.2e9 - f_mid) / kf))))
    deck_fast, facts_fast = prepare("fast", 31, 255, f_top["f"])
    deck_mid, facts_mid = prepare("3g2", band, fine, fine_freq(f64, f_mid, f192, fine))
    cpu = run_both([deck_fast, deck_mid])
    fast = analyse(facts_fast)
    mid = analyse(facts_mid)
    print(f"f_fast_ghz = {fast['f'] / 1e9:.4f}")
    print(f"f_3g2_ghz = {mid['f'] / 1e9:.4f}")
    print(f"qoff_learned_fast = {fast['qoff']}")
    print(f"qoff_learned_3g2 = {mid['qoff']}")
    print(f"qoff_measured_fast = {fast['qoff_measured']}")
    print(f"qoff_measured_3g2 = {mid['qoff_measured']}")
    print(f"periods = {fast['periods'] + mid['periods']}")
    print(f"dev_fast = {fast['dev']:.3f}")
    print(f"dev_3g2 = {mid['dev']:.3f}")
    print(f"errors_fast = {fast['errors']}")
    print(f"errors_3g2 = {mid['errors']}")
    print(f"errors = {fast['errors'] + mid['errors']}")
    print(f"cpu_fast_s = {cpu[deck_fast]:.0f}")
    print(f"cpu_3g2_s = {cpu[deck_mid]:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
