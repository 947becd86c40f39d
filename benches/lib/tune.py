"""The DCO's frequency at a code, as the loop sees it: dco_core with dco_buf and the bias cell, one short
transient a code at the corner of $SIGNOFF_HEADER, at the loop deck's own settings (trap, KLU, default trtol,
the same largest step), so the gain the loop is set from is the one it simulates (review R13). Shared by the
benches loop and readout."""
import re
import subprocess
import sys
from pathlib import Path

# The ring as the loop has it: bias, dco_core at one code and dco_buf. {standby} and {toff} are the STANDBY and toff
# sources: 0 and 0 (tails on at the operating point) for the ring alone; where latches share the deck, which have no
# single operating point with the tails on (known-here.md), toff at VDD and STANDBY falling early in the transient,
# so ten = not(STANDBY and toff) is low at the operating point and rises at the wake.
OPTIONS = "option klu vntol=1e-5 abstol=1e-10"   # trap from the header, default trtol: the loop deck's settings
# 1 Gohm from every node to ground: the nodes that float while the tails are off (follower outputs, switched
# CMOS grounds) get a DC value, and the standby operating point converges (without it, Newton went to NaN there
# and 1e44 V on dco_buf's follower outputs). At most 2.6 nA a node: 4 mV on a 3 fF dynamic node over 10 ns.
RSHUNT = ".options rshunt=1e9"
RING = """.include "{header}"
.include "{netlist}"
""" + RSHUNT + """
vvdd VDD 0 {{vdd}}
vvcc VCC 0 {{vcc}}
vsb standby 0 {standby}
vto toff 0 {toff}
xbias standby toff vbn ten bias_ok VCC VDD 0 bias
{codes}
xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 VCC VDD 0 dco_core
xbuf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCC VDD 0 dco_buf
"""

DECK = """* dco_core with its buffer and bias: frequency at one code
""" + RING + """* start-up kick: transient analysis has no noise; the first five cycles (amplitude still growing) are not counted
ikick 0 p0 pulse(0 100u 0.3n 10p 10p 50p 1)
.control
set num_threads=1
{options}
tran 2p 11n 0 {tmax}
let d = v(p0)-v(p3)
meas tran ta when d=0 rise=6
meas tran tb when d=0 rise=12
let fghz = 6/(tb-ta)/1e9
print fghz
.endc
"""


def run(work, name, text):
    """Run one deck in the folder work; the log's text, or exit on an ngspice failure."""
    work = Path(work)
    (work / name).write_text(text)
    log = work / (Path(name).stem + ".log")
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", name], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    body = log.read_text()
    if rc != 0 or re.search(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", body, re.M):
        sys.stdout.write(body[-3000:])
        raise SystemExit(f"ngspice failed on {name} (exit {rc}); see {log}")
    return body


def codes(band, fine, vdd, b="b", f="f"):
    lines = [f"v{b}{k} {b}{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(5)]
    return lines + [f"v{f}{k} {f}{k} 0 {vdd if (fine >> k) & 1 else 0}" for k in range(8)]


TMAX = "10p"   # the largest step. At longer steps the kit's npn13G2 (VBIC) fails to converge ("timestep too small",
               # the step cut to 1e-22 s) in CML latches and followers as they switch, whatever the truncation error
               # allows: measured here on the first counter (fails at 20 ps and above, runs at 12 ps and below) and
               # reported for switched HBTs as IHP-Open-PDK issue 765. The loop deck uses the same, so the frequency
               # measured here is the one the loop simulates.


def freq(header, netlist, work, vdd, band, fine, tmax=TMAX):
    log = run(work, "tune.sp", DECK.format(header=header, netlist=netlist, tmax=tmax, options=OPTIONS, standby="0", toff="0",
                                            codes="\n".join(codes(band, fine, vdd))))
    found = re.findall(r"^fghz\s*=\s*(\S+)", log, re.M)
    if not found:
        sys.stdout.write(log[-2000:])
        raise SystemExit(f"no frequency at band {band} fine {fine}: the ring did not oscillate")
    return float(found[-1]) * 1e9


def set_point(header, netlist, work, vdd, target):
    """The band whose fine-128 frequency is nearest the target (bisection: frequency rises with band), and the
    frequencies at fine 128, 64 and 192 in it."""
    f = lambda b, c: freq(header, netlist, work, vdd, b, c)  # noqa: E731
    lo, hi = 0, 31
    seen = {}
    for _ in range(6):                          # at most six bisection steps for 32 bands
        if lo > hi:
            break
        mid = (lo + hi) // 2
        seen[mid] = f(mid, 128)
        if seen[mid] < target:
            lo = mid + 1
        else:
            hi = mid - 1
    for b in (lo - 1, lo):                      # the two bands around the target
        if 0 <= b <= 31 and b not in seen:
            seen[b] = f(b, 128)
    band = min(seen, key=lambda b: abs(seen[b] - target))
    return band, seen[band], f(band, 64), f(band, 192)


QOFF_T0 = 60e-9   # STANDBY falls at 0.5 ns; the bias settles within 50 ns: q0 is judged after this
QOFF_DECK = """* dco_core, dco_buf and cml_counter: where q0 toggles, as the TDC sees it; the tails wake in the transient
""" + RING + """* the count register's clock held idle (ckr_cml low)
vrp ckr_cml_p 0 {{vcc - 0.4}}
vrn ckr_cml_n 0 {{vcc}}
xcnt ckc_p ckc_n ckr_cml_p ckr_cml_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n
+ cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 VCC VDD 0 cml_counter
ikick 0 p0 pulse(0 100u 5n 10p 10p 50p 1)
* the TDC's sense amplifiers load q0 as in the loop (about 10 fF a side with wiring)
cq0p q0_p 0 10f
cq0n q0_n 0 10f
.control
set num_threads=1
{options}
tran 2p {tstop} 0 {tmax}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata qoff.dat v(ph0) v(ph3) v(q0_p) v(q0_n)
.endc
"""


def crossings(t, v, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def qoff(header, netlist, work, vdd, band, fine, tmax=TMAX):
    """The sixth of the DCO period, counted from the rise of ph0 - ph3 at the TDC's inputs, in which q0 toggles
    as the TDC sees it: the value of the QOFF register (docs/blocks.md) for this corner and code."""
    standby = f"pwl(0 {vdd} 0.5n {vdd} 0.6n 0)"
    run(work, "qoff.sp", QOFF_DECK.format(header=header, netlist=netlist, tmax=tmax, options=OPTIONS, standby=standby, toff="{vdd}",
                                          tstop=f"{QOFF_T0 + 12e-9:.6g}", codes="\n".join(codes(band, fine, vdd))))
    with open(Path(work) / "qoff.dat") as f:
        names = [re.sub(r"^v\((.*)\)$", r"\1", n) for n in f.readline().split()]   # v(x) -> x
        rows = [list(map(float, line.split())) for line in f if len(line.split()) == len(names)]
    col = {n: i for i, n in enumerate(names)}
    t = [r[0] for r in rows]
    ph = [r[col["ph0"]] - r[col["ph3"]] for r in rows]
    q0 = [r[col["q0_p"]] - r[col["q0_n"]] for r in rows]
    ph_up = crossings(t, ph)
    q_edges = sorted(crossings(t, q0) + crossings(t, q0, rising=False))
    q_edges = [x for x in q_edges if x > QOFF_T0]               # past the wake
    if len(ph_up) < 10 or len(q_edges) < 4:
        raise SystemExit(f"qoff: the ring or the counter did not run (ph0-ph3 rises {len(ph_up)}, q0 edges {len(q_edges)})")
    period = (ph_up[-1] - ph_up[-9]) / 8
    lags = []
    for x in q_edges:
        before = [e for e in ph_up if e <= x]
        if before:
            lags.append(((x - before[-1]) / period) % 1.0)
    lags.sort()
    lag = lags[len(lags) // 2]
    return int(lag * 6) % 6, lag
