#!/usr/bin/env python3
"""SUSTEP whole transistor loop at one corner (bench `loop`: rows lock, power, agreement; review case 3).

Run by the sign-off tool (`signoff sim signoff/sustep.toml loop --corner typ`) with SIGNOFF_HEADER,
SIGNOFF_NETLIST (every block in cells/) and SIGNOFF_DIR. Every deck of this bench runs the netlist with npn13G2
self-heating off (selft=0 on each instance: benches/lib/tune.py, no_self_heating, says why and what it moves).
Steps:
  1. the DCO's band and gain at this corner: dco_core with dco_buf and bias, a short transient per code, the band
     whose fine-128 frequency is nearest 3.2 GHz by bisection; then fine 128, 64 and 192 in it with the counter
     and the TDC loading the ring as in the loop (benches/lib/tune.py, LOADED_DECK);
  2. the whole transistor deck (benches/loop/loop.sp) with the logic by d_cosim, from a power-up (no operating
     point): set point 0 preloaded over SPI in standby (band, C_mid, dC; no QOFF and no gains: the logic learns
     QOFF and computes the gains), STANDBY low, lock at N = 32;
  3. figures, from the run's waveforms sampled once a reference period:
     locked        1 if LOCK is high and |phase error| <= one TDC step over the last 50 reference periods
     lock_ns       STANDBY low to LOCK's last rise
     phe_max       largest |phase error| over the last 50 periods, in TDC steps
     ckr_runts     CKR pulses, high or low, shorter than 3 ns from STANDBY low to the end (review case 3), judged
                   only when CKR made its expected number of edges (two a reference period from 100 ns after the
                   wake): with fewer the bench fails (review R28)
     power_analog_mw  both supplies over the last 20 periods (the analog blocks alone)
     logic_mw      the logic's power over the same 20 periods: OpenSTA on its Yosys netlist at the kit's typical
                   Liberty, with this run's activity (benches/lib/logic_power.py: the run's VCD replayed on the
                   netlist)
     power_mw      power_analog_mw + logic_mw, printed only when locked is 1 (row power: locked at 3.2 GHz)
     band, c_mid, dc  the set point this bench measured and programmed
     devices       kit devices of the whole deck (at most 600: review R13)
     steps_per_cycle  time points a DCO cycle after the wake; cpu_s and cpu_s_per_ns: the whole deck's transient
The run's length is a count of reference periods: it ends HOLD_PERIODS after LOCK first rises, or AFTER_WAKE
periods after the wake if LOCK never rises; never a time-out.
The row `agreement` needs the model's phase-step response, which is not built: no `agree_pct` yet.
"""
import bisect
import math
import re
import os
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import devices  # noqa: E402
import logic_power  # noqa: E402
import spi  # noqa: E402
import tune  # noqa: E402

FREF = 100e6
N = 32
AFTER_WAKE = 150          # reference periods simulated after STANDBY falls, at most: the run ends HOLD_PERIODS after
                          # LOCK first rises. Counted from the whole runs at typ (this bench's decks, hand runs of
                          # 23d0055 and ddaa8f0): the loop closed 16 periods after the wake before the logic learnt
                          # QOFF and 34 after (LEARN about 18 periods); |phase error| was within 1 to 2 sixths 60
                          # periods after the wake; with LOCK's 32 periods that puts its rise near period 93, and
                          # the row's 50 periods after it end near 143
HOLD_PERIODS = 50.5       # periods kept after LOCK's first rise: the row judges the last 50
GAINS_PERIODS = 26        # reference periods the logic takes to compute a set point's gains (see run_loop)
T_POWERED = 100e-9        # earliest wake: the deck starts from a power-up (benches/loop/loop.sp); VCC is up at 25 ns
                          # and the bandgap's start-up switch has VBG within 1% 12 to 18 ns later (bench bias,
                          # startup_fast_ns, typ, slow, fast), 37 to 41 ns from time 0 in power-up hand runs of the
                          # QOFF deck (typ, slow, fast) and of this deck (fast), at cb3114e; 100 ns leaves twice that.
                          # Here the wake waits for the logic's gains (433 ns) in any case.
CELLS = ["bias", "dco_core", "dco_buf", "cml_counter", "tdc", "retimer", "out_drv"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
VCC = float(os.environ["SIGNOFF_VCC"])


def ngspice(deck_name, text):
    """Run one deck; (log text, CPU seconds of the ngspice process)."""
    import resource
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    body = tune.run(WORK, deck_name, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return body, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ---- 2. the whole loop -------------------------------------------------------------------------------------------

def logic():
    vvp = WORK / "sustep_cosim.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "sustep_cosim", *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit("iverilog could not compile the logic")
    # "+vcd": the logic dumps its activity into logic.vcd in the run folder, for its power (rtl/sustep_cosim.sv)
    return f'.model sustep_logic d_cosim simulation="ivlng" delay=10p\n+ sim_args=["{vvp}" "+vcd"]'


SAVE = (["v(standby)", "v(ckr)", "v(lock)", "v(closed)", "i(vvcc)", "i(vvdd)"]
        + [f"v(phe{k})" for k in range(8)] + [f"v(fine{k})" for k in range(8)] + [f"v(band{k})" for k in range(5)])


def run_loop(regs, t_end_after_wake=AFTER_WAKE / FREF):
    writes = regs + [spi.ctrl(run=True, ff_en=True)]
    # SCLK at 1 GHz: the register port is RTL run at zero delay in d_cosim, so its rate changes nothing but the
    # length of the standby part of this run (the port's own timing is the logic bench's and the flow's).
    spi_lines, t_spi = spi.spi_pwl(writes, 60e-9, 1e-9, VDD)
    _, t_setpoint = spi.spi_pwl([w for w in writes if w[0] >= 0x10], 60e-9, 1e-9, VDD)
    # The FREF domain computes the set point's gains from the last set-point write (rtl/sustep_gains.sv: three
    # products and two divisions, three bits a period): the loop's synchronised ready comes at most 24.5 periods
    # after the last set-point frame (`make -C benches/logic/gains wait`, ten FREF phases); QOFF and CTRL do not
    # restart it. STANDBY falls once the table is ready, in a FREF low half.
    t_wake = math.ceil(max(t_spi, t_setpoint + GAINS_PERIODS / FREF, T_POWERED) / 10e-9) * 10e-9 + 3e-9
    tstop = t_wake + t_end_after_wake
    npins = "\n".join(f"vn{k} n{k} 0 {VDD if (N >> k) & 1 else 0}" for k in range(6))
    text = Template((ROOT / "benches" / "loop" / "loop.sp").read_text()).substitute(
        HEADER=HEADER, NETLIST=NETLIST, ROOT=ROOT, LOGIC_MODEL=logic(), NPINS=npins, SPI="\n".join(spi_lines),
        TWAKE=f"{t_wake:.6g}", TWAKE_E=f"{t_wake + 100e-12:.6g}", TRST="20n", TRST_E="20.1n",
        RSHUNT=tune.RSHUNT,
        **{f"TKICK{k}{e}": f"{t_wake + tk + dt:.6g}" for k, tk in ((1, 5e-9), (2, 25e-9))
           for e, dt in (("", 0), ("E", 10e-12), ("F", 60e-12))}, SAVE=" ".join(SAVE), TSTEP="20p", TSTOP=f"{tstop:.6g}",
        TMAX=tune.TMAX,
        OPTIONS=tune.OPTIONS, LOCK_TH=f"{VDD / 2:.4g}", HOLD=f"{HOLD_PERIODS / FREF:.6g}",
        TSTOP_EARLY=f"{tstop - 1e-9:.6g}")
    _, cpu = ngspice("loop.sp", text)
    return t_wake, tstop, cpu


def read(path):
    with open(path) as f:
        names = [re.sub(r"^v\((.*)\)$", r"\1", n) for n in f.readline().split()]   # v(x) -> x
        rows = [list(map(float, line.split())) for line in f if len(line.split()) == len(names)]
    return names, rows


def analyse(t_wake):
    names, rows = read(WORK / "loop.dat")
    col = {n: i for i, n in enumerate(names)}
    t = [r[0] for r in rows]
    hi = VDD / 2

    def bits(r, prefix, n, signed=False):
        w = sum(1 << k for k in range(n) if r[col[f"{prefix}{k}"]] > hi)
        return w - (1 << n) if signed and w >= 1 << (n - 1) else w

    # once a reference period, 4 ns after FREF rises (at 2 ns + k * 10 ns): the logic writes on CKRD's fall,
    # 7 to 10 ns after FREF, so its outputs are steady here
    samples = []
    k = 0
    while True:
        ts = 2e-9 + k * 10e-9 + 4e-9
        if ts > t[-1]:
            break
        i = bisect.bisect_left(t, ts)
        r = rows[i]
        samples.append((t[i], bits(r, "phe", 8, True), r[col["lock"]] > hi, bits(r, "fine", 8), bits(r, "band", 5),
                        r[col["closed"]] > hi))
        k += 1
    tail = samples[-50:]
    phe_max = max(abs(s[1]) for s in tail)
    locked = int(all(s[2] for s in tail) and phe_max <= 1)
    rises = [b[0] for a, b in zip(samples, samples[1:]) if b[2] and not a[2]]
    lock_ns = (rises[-1] - t_wake) * 1e9 if rises and tail[-1][2] else float("nan")
    # CKR pulses from STANDBY low on: every interval between two crossings of VDD/2
    edges = [t[i] for i in range(1, len(rows)) if t[i] > t_wake
             and (rows[i][col["ckr"]] > hi) != (rows[i - 1][col["ckr"]] > hi)]
    runts = sum(1 for a, b in zip(edges, edges[1:]) if b - a < 3e-9)
    # CKR must make two edges a reference period from 100 ns after the wake (R28): else runts are not judged
    t_open = t_wake + 100e-9
    expected = 2 * int((t[-1] - t_open) / 10e-9)
    made = sum(1 for e in edges if e > t_open)
    steps = sum(1 for x in t if x > t_wake)
    cycles = N * FREF * (t[-1] - t_wake)
    # power over the last 20 reference periods
    t0 = t[-1] - 200e-9
    # time-weighted means (the time points are not evenly spaced)
    i0 = bisect.bisect_left(t, t0)
    span = t[-1] - t[i0]
    mean = lambda c: sum((t[i + 1] - t[i]) * (rows[i][c] + rows[i + 1][c]) / 2 for i in range(i0, len(t) - 1)) / span  # noqa: E731
    p_cc = -mean(col["i(vvcc)"]) * VCC
    p_dd = -mean(col["i(vvdd)"]) * VDD
    trace = WORK / "lock_trace.csv"
    trace.write_text("t_ns,phe,lock,fine,band,closed\n" + "".join(
        f"{s[0] * 1e9:.1f},{s[1]},{int(s[2])},{s[3]},{s[4]},{int(s[5])}\n" for s in samples))
    return dict(t_end=t[-1], locked=locked, lock_ns=lock_ns, phe_max=phe_max, ckr_runts=runts, ckr_edges=made, ckr_expected=expected,
                steps_per_cycle=steps / cycles,
                power_analog_mw=(p_cc + p_dd) * 1e3, vcc_mw=p_cc * 1e3, vdd_mw=p_dd * 1e3,
                fine_end=tail[-1][3], band_end=tail[-1][4])


def main():
    global NETLIST
    import argparse
    ap = argparse.ArgumentParser(description="SUSTEP whole transistor loop (a sign-off bench)")
    ap.add_argument("--after-wake", type=int, default=AFTER_WAKE, help="reference periods simulated after STANDBY falls")
    ap.add_argument("--band", type=float, help="skip the DCO measurement: band, f_mid, f64, f192 in Hz", nargs=4)
    a = ap.parse_args()
    print(f"devices = {sum(devices.count(devices.subckts([NETLIST]), c) for c in CELLS)}")
    # self-heating off on every npn13G2 of this run's decks (benches/lib/tune.py, no_self_heating)
    NETLIST, n_npn = tune.no_self_heating(NETLIST, WORK)
    print(f"npn_selft_off = {n_npn}")
    if a.band:
        band, f_mid, f64, f192 = int(a.band[0]), *map(float, a.band[1:])
    else:
        band, f_mid, f64, f192 = tune.set_point(HEADER, NETLIST, WORK, VDD, N * FREF, loaded=True)
    regs = spi.setpoint_regs(0, N, band, f_mid, f64, f192)
    # QOFF is not written: the logic learns it after the set point loads (review R19; a write to 0x02 is refused)
    print(f"band = {band}")
    print(f"f_mid_ghz = {f_mid / 1e9:.4f}")
    print(f"kdco_mhz = {(f192 - f64) / 128 / 1e6:.4f}")
    print(f"c_mid = {regs[2][1]}")
    print(f"dc = {regs[3][1]}")
    t_wake, tstop, cpu = run_loop(regs, a.after_wake / FREF)
    r = analyse(t_wake)
    print(f"cpu_s = {cpu:.0f}")
    print(f"cpu_s_per_ns = {cpu / (r['t_end'] * 1e9):.3f}")
    print(f"periods_after_wake = {(r['t_end'] - t_wake) * FREF:.1f}")
    # the logic's power over the same window as the analog blocks' (the last 20 reference periods)
    stop_ns = r["t_end"] * 1e9
    r["logic_mw"] = logic_power.logic_power_mw(str(WORK / "logic.vcd"), "sustep_cosim.u_ctrl", str(WORK),
                                               start_ns=stop_ns - 200.0, stop_ns=stop_ns)
    for name in ("locked", "lock_ns", "phe_max", "ckr_edges", "ckr_expected", "steps_per_cycle", "power_analog_mw",
                 "logic_mw", "vcc_mw", "vdd_mw", "fine_end", "band_end"):
        v = r[name]
        print(f"{name} = {v:.4g}" if isinstance(v, float) else f"{name} = {v}")
    if r["locked"] == 1:
        print(f"power_mw = {r['power_analog_mw'] + r['logic_mw']:.4g}")
    if abs(r["ckr_edges"] - r["ckr_expected"]) > 1:
        raise SystemExit(f"CKR made {r['ckr_edges']} edges from 100 ns after the wake, {r['ckr_expected']} expected: "
                         "its runts are not judged (review R28)")
    print(f"ckr_runts = {r['ckr_runts']}")


if __name__ == "__main__":
    main()
