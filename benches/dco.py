#!/usr/bin/env python3
"""DCO core bench (rows range_low, range_high, band_overlap, fine_step; review R14, R16, R18).

Run by `signoff sim signoff/sustep.toml dco --corner CORNER` from the project root with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. The DCO core runs on the bias cell (cells/bias.sp, woken as in
benches/lib/tune.py: STANDBY and toff low, so ten is high at the operating point) and is loaded on every
ring node by dco_buf's input as the loop sees it: one npn13G2 Nx=1 emitter follower with a unit tail per
node. Bias cell and followers are on their own supplies, so the core's power is measured alone.

Frequency: v(p0) - v(p3) rising crossings, counted over `ncyc` cycles after `nskip` start-up cycles,
trapezoidal integration at ~50 steps a cycle and never a step above tune.TMAX (10 ps), KLU and the loop
decks' tolerances (tune.OPTIONS, tune.RSHUNT). All codes of a pass run in one ngspice session (alterparam
on the code sources, reset, tran); the next point's window is sized from the last measured period.

Figures printed as `name = number`:
  fmin_ghz, fmax_ghz   lowest / highest f over all band and fine codes (band b at fine 0 and 255)
  fmax_margin_pct      fmax over 3.2 GHz (architecture: >= 25% at slow on the schematic, R18)
  overlap_pct          least, over adjacent band pairs reaching into 1.8..3.2 GHz, of
                       (f(b,255) - f(b+1,0)) / min(fine range of b, of b+1)
  fine_step_mhz        band whose f(128) is nearest 3.2 GHz: the largest of the mean step
                       |f(255) - f(0)| / 255 and the carry steps 63->64, 127->128, 191->192
  f_tc_T_ppm_k         that band at fine 128: (f(T) - f(T0)) / f(T0) / (T - T0), T = T0 - 20 and T0 + 20 C
                       where inside -40..125 C (T0 the corner's temperature), one time grid for the three
                       (a fourth pass, `option temp` set after each reset)
  f_tc_ppm_k           the worse (larger magnitude) of those (R16: |TC| <= 30 ppm/K)
  power_mw             core alone (VCC, VDD and code lines), band 16 / fine 128, tails on, operating point
  standby_mw           the same with STANDBY and toff high (tails off, codes kept)
  wake_30ns_ppm, wake_90ns_ppm   that band at fine 128 woken in the transient: f over 64 cycles from 30 and 90 ns
                       after STANDBY falls, against f from 250 ns (the plates behind the cmims settling)

measure(header, netlist, workdir, points) is importable: it returns f in Hz (None if not measured) for
a list of (band, fine) codes.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
import tune  # noqa: E402  (the loop decks' OPTIONS, RSHUNT and TMAX)

RSHUNT = tune.RSHUNT
TMAX_S = tune.TMAX.replace("p", "e-12")
F_LO, F_HI = 1.8e9, 3.2e9
STEPS_PER_CYCLE = 50

DECK_HEAD = """* dco bench: dco_core on the bias cell, with dco_buf's input load on every ring node
.include {header}
.include {netlist}
""" + RSHUNT + """
.param bc=16 fc=128 sb=0
* core supplies (measured) and fixture supplies (bias cell and load followers: not the core's power)
VCCC vccc 0 {{vcc}}
VDDC vddc 0 {{vdd}}
VCCF vccf 0 {{vcc}}
VDDF vddf 0 {{vdd}}
* the bias cell as the loop has it: STANDBY and toff low, so ten = not(STANDBY and toff) is high and every
* tail is on at the operating point (benches/lib/tune.py); sb=1 puts both high for the standby figure
Vsb standby 0 {{vdd*sb}}
Vto toff 0 {{vdd*sb}}
Xbias standby toff vbn ten bias_ok vccf vddf 0 bias
* codes: CMOS levels from the corner's VDD
Vb0 b0 0 {{vdd*(floor(bc/1)%2)}}
Vb1 b1 0 {{vdd*(floor(bc/2)%2)}}
Vb2 b2 0 {{vdd*(floor(bc/4)%2)}}
Vb3 b3 0 {{vdd*(floor(bc/8)%2)}}
Vb4 b4 0 {{vdd*(floor(bc/16)%2)}}
Vf0 f0 0 {{vdd*(floor(fc/1)%2)}}
Vf1 f1 0 {{vdd*(floor(fc/2)%2)}}
Vf2 f2 0 {{vdd*(floor(fc/4)%2)}}
Vf3 f3 0 {{vdd*(floor(fc/8)%2)}}
Vf4 f4 0 {{vdd*(floor(fc/16)%2)}}
Vf5 f5 0 {{vdd*(floor(fc/32)%2)}}
Vf6 f6 0 {{vdd*(floor(fc/64)%2)}}
Vf7 f7 0 {{vdd*(floor(fc/128)%2)}}
XDUT b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 vccc vddc 0 dco_core
* fixture: dco_buf's input, one Nx=1 emitter follower with a unit tail (0.5 mA) on each ring node
.subckt fx_ef b vbn ten VCC VSS
XQ VCC b e VSS npn13G2 Nx=1
XQT e vbn et VSS npn13G2 Nx=1
XRE et es VSS rppd w=1u l=2u
XMS es ten VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends fx_ef
XF0 p0 vbn ten vccf 0 fx_ef
XF1 p1 vbn ten vccf 0 fx_ef
XF2 p2 vbn ten vccf 0 fx_ef
XF3 p3 vbn ten vccf 0 fx_ef
XF4 p4 vbn ten vccf 0 fx_ef
XF5 p5 vbn ten vccf 0 fx_ef
* start-up kick: the ring leaves its balanced operating point at once
.ic v(p0)={{vcc}} v(p3)={{vcc-0.4}}
"""

# pass 5: the wake. The same deck with STANDBY and toff high at the operating point (tails off, codes kept) and
# falling at 1 ns; the ring at bsel, fine 128, counted over 64 cycles from 30, 90 and 250 ns after the wake. A wake
# lowers the ring's common mode, and every cap_cmim plate behind a ring node takes that step and recovers through
# its bias network (the ring ran 0.7% fast for hundreds of ns before vfb's run divider, docs/blocks/dco_core.md).
WAKE_FROM = (30e-9, 90e-9, 250e-9)
WAKE_CTRL = """.control
set num_threads=1
{options}
alterparam bc={band}
alterparam fc=128
reset
tran 2p {tstop} 0 {tmax}
let d = v(p0)-v(p3)
{meas}
.endc
.end
"""


def wake(header, netlist, workdir, band, f_guess):
    """Frequencies (Hz) over 64 cycles from each of WAKE_FROM after the wake; ValueError where one is not measured."""
    head = DECK_HEAD.format(header=header, netlist=netlist)
    for line, wake_line in (("Vsb standby 0 {vdd*sb}", "Vsb standby 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"),
                            ("Vto toff 0 {vdd*sb}", "Vto toff 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"),
                            (".ic v(p0)={vcc} v(p3)={vcc-0.4}", "* the ring starts from the tails' own turn-on\n"
                             "Ikick 0 p0 pulse(0 100u 3n 10p 10p 50p 1)")):
        if line not in head:
            raise SystemExit(f"dco bench: the wake deck found no line '{line}' in DECK_HEAD")
        head = head.replace(line, wake_line)
    meas = []
    for i, t0 in enumerate(WAKE_FROM):
        meas.append(f"meas tran wa{i} when d=0 rise=1 from={t0 + 1e-9:.4g}\n"
                    f"meas tran wb{i} when d=0 rise=65 from={t0 + 1e-9:.4g}\necho WAKE {i} $&wa{i} $&wb{i}")
    tstop = WAKE_FROM[-1] + 1e-9 + 70 / f_guess
    deck = os.path.join(workdir, "wake.sp")
    with open(deck, "w") as fh:
        fh.write(head + WAKE_CTRL.format(options=tune.OPTIONS, band=band, tstop=f"{tstop:.4g}", tmax=tune.TMAX,
                                         meas="\n".join(meas)))
    log = os.path.join(workdir, "wake.log")
    with open(log, "w") as lf:
        subprocess.run(["ngspice", "-b", deck], stdout=lf, stderr=subprocess.STDOUT, cwd=workdir)
    return wake_freqs(open(log).read())


def wake_freqs(text):
    """The wake deck's log: the frequency (Hz) over 64 cycles from each of WAKE_FROM, from its `WAKE i t1 t2` lines.
    A window whose line is missing or not two rising times in order raises ValueError."""
    out = [None] * len(WAKE_FROM)
    for m in re.finditer(r"^WAKE (\d+) (\S+) (\S+)\s*$", text, re.M):
        i = int(m.group(1))
        try:
            t1, t2 = float(m.group(2)), float(m.group(3))
        except ValueError:
            raise ValueError(f"wake window {i}: times not numbers: {m.group(0)!r}") from None
        if i >= len(out) or not t2 > t1 > 0:
            raise ValueError(f"wake window {i}: not two rising times in order: {m.group(0)!r}")
        out[i] = 64 / (t2 - t1)
    missing = [WAKE_FROM[i] for i, v in enumerate(out) if v is None]
    if missing:
        raise ValueError(f"wake windows not measured from {missing} s")
    return out


def wake_ppm(freqs):
    """Each window's frequency against the last (the settled ring), in ppm: positive while the ring runs fast."""
    return [(f - freqs[-1]) / freqs[-1] * 1e6 for f in freqs[:-1]]


def _bits(code, n):
    return [(code >> k) & 1 for k in range(n)]


def _control(points, ncyc, nskip, f_guess, temps, power, slack=3, track=True):
    """ngspice control block: one tran per point, results echoed as RES lines; with power, the core's power
    at band 16 / fine 128 with the tails on (PWR) and in standby (PSB), from DC operating points."""
    c = [".control", "set num_threads=1", "option method=trap reltol=1e-3", tune.OPTIONS]
    if power:
        pw = ("-(i(VCCC)*v(vccc) + i(VDDC)*v(vddc))"
              " - (i(Vb0)*v(b0)+i(Vb1)*v(b1)+i(Vb2)*v(b2)+i(Vb3)*v(b3)+i(Vb4)*v(b4))"
              " - (i(Vf0)*v(f0)+i(Vf1)*v(f1)+i(Vf2)*v(f2)+i(Vf3)*v(f3)+i(Vf4)*v(f4)"
              "+i(Vf5)*v(f5)+i(Vf6)*v(f6)+i(Vf7)*v(f7))")
        c += ["alterparam bc=16", "alterparam fc=128", "alterparam sb=0", "reset", "op",
              "let pw = " + pw, 'echo "PWR $&pw"', "destroy all",
              "alterparam sb=1", "reset", "op",
              "let pw = " + pw, 'echo "PSB $&pw"', "destroy all",
              "alterparam sb=0"]
    c.append("set tpv = %.6e" % (1.0 / f_guess))
    for i, (b, f) in enumerate(points):
        temp = temps[i] if temps else None
        c += ["alterparam bc=%d" % b, "alterparam fc=%d" % f, "reset"]
        if temp is not None:
            c.append("option temp=%g" % temp)
        # ~50 steps a cycle, never a step longer than tune.TMAX (the kit's npn13G2 needs it)
        c += [
              "let ts = $tpv/%d" % STEPS_PER_CYCLE,
              "let tm = ts",
              "if tm > %s" % TMAX_S, "let tm = %s" % TMAX_S, "end",
              "let te = $tpv*%d" % (nskip + ncyc + slack),
              "tran $&ts $&te 0 $&tm",
              "let t1 = -1", "let t2 = -1",
              "meas tran t1 when v(p0)=v(p3) rise=%d" % nskip,
              "meas tran t2 when v(p0)=v(p3) rise=%d" % (nskip + ncyc),
              'echo "RES %d $&t1 $&t2"' % i,
              "destroy all"]
        if track:   # the next point's window from this one's period; else one time grid for every point
            c[-1:-1] = ["if t2 > 0", "let tpn = (t2-t1)/%d" % ncyc, 'set tpv = "$&tpn"', "end"]
    c += ["quit", ".endc", ".end"]
    return "\n".join(c) + "\n"


def run_deck(header, netlist, workdir, name, points, ncyc=6, nskip=3, f_guess=3e9,
             temps=None, power=False, track=True):
    """Write and run one ngspice session over `points`; return (freqs in Hz or None, (power, standby) in W
    or None)."""
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as fh:
        fh.write(DECK_HEAD.format(header=header, netlist=netlist))
        fh.write(_control(points, ncyc, nskip, f_guess, temps, power, track=track))
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", deck], stdout=lf, stderr=subprocess.STDOUT,
                           cwd=workdir)
    text = open(log).read()
    if r.returncode != 0:
        print("ngspice failed (%d), see %s" % (r.returncode, log), file=sys.stderr)
    freqs = [None] * len(points)
    for m in re.finditer(r"^RES (\d+) (\S+) (\S+)", text, re.M):
        i, t1, t2 = int(m.group(1)), float(m.group(2)), float(m.group(3))
        if t1 > 0 and t2 > t1:
            freqs[i] = ncyc / (t2 - t1)
    pw = None
    m1 = re.search(r"^PWR (\S+)", text, re.M)
    m2 = re.search(r"^PSB (\S+)", text, re.M)
    if m1 and m2:
        pw = (float(m1.group(1)), float(m2.group(1)))
    return freqs, pw


def measure(header, netlist, workdir, points, ncyc=6, nskip=3, f_guess=3e9, name="measure"):
    """Frequencies (Hz, None where not measured) of dco_core at (band, fine) codes, in one session."""
    freqs, _ = run_deck(header, netlist, workdir, name, points, ncyc, nskip, f_guess)
    return freqs


def figures(tab, fine_tab):
    """Specification figures from tab[(b, f)] and the fine-step table of the chosen band."""
    fmin = min(v for v in tab.values())
    fmax = max(v for v in tab.values())
    ov = []
    for b in range(31):
        lo_top, hi_bot = tab[(b, 255)], tab[(b + 1, 0)]
        span_lo, span_hi = min(tab[(b, 0)], tab[(b + 1, 0)]), max(tab[(b, 255)], tab[(b + 1, 255)])
        if span_hi < F_LO or span_lo > F_HI:
            continue
        rng = min(abs(tab[(b, 255)] - tab[(b, 0)]), abs(tab[(b + 1, 255)] - tab[(b + 1, 0)]))
        ov.append((lo_top - hi_bot) / rng * 100.0)
    return fmin, fmax, min(ov) if ov else float("nan")


def _measure_all(header, netlist, wd, name, pts, ncyc, nskip, f_guess, temps=None, power=False, track=True):
    """One session over pts; points not measured (window too short, or the session died) run once more,
    each from its nearest measured neighbour's period, with a longer window."""
    fr, pw = run_deck(header, netlist, wd, name, pts, ncyc, nskip, f_guess, temps, power, track)
    miss = [i for i, v in enumerate(fr) if v is None]
    if miss:
        print("%s: %d points not measured, retrying" % (name, len(miss)), file=sys.stderr)
        for i in miss:
            near = [j for j in range(len(pts)) if fr[j] is not None]
            g = fr[min(near, key=lambda j: abs(j - i))] if near else f_guess
            t = [temps[i]] if temps else None
            v, p2 = run_deck(header, netlist, wd, "%s_retry%d" % (name, i), [pts[i]], ncyc, nskip + 1,
                             g, t, power and pw is None)
            fr[i] = v[0]
            if pw is None:
                pw = p2
    return fr, pw


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    wd = os.environ["SIGNOFF_DIR"]
    temp0 = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # pass 1: every band at fine 0 and 255, in rising frequency order
    pts = [(b, f) for b in range(32) for f in (0, 255)]
    fr, pw = _measure_all(header, netlist, wd, "tuning", pts, 6, 2, 1.2e9, power=True)
    tab = dict(zip(pts, fr))

    def write_table():
        with open(os.path.join(wd, "tuning.csv"), "w") as fh:
            fh.write("band,fine,f_GHz\n")
            for (b, f), v in sorted(tab.items()):
                fh.write("%d,%d,%s\n" % (b, f, "" if v is None else "%.6f" % (v / 1e9)))

    write_table()
    if any(v is None for v in fr) or pw is None:
        print("not measured: %s%s" % ([p for p in pts if tab[p] is None],
                                       "" if pw is not None else ", power"), file=sys.stderr)
        sys.exit(1)

    # pass 2: mid code (fine 128) of the three bands whose period midpoint is nearest 3.2 GHz,
    # then f against temperature at the nearest one's mid code
    def tmid(b):
        return 0.5 / tab[(b, 0)] + 0.5 / tab[(b, 255)]
    cand = sorted(range(32), key=lambda b: abs(1.0 / tmid(b) - 3.2e9))[:3]
    mpts = [(b, 128) for b in cand]
    mfr, _ = _measure_all(header, netlist, wd, "mid", mpts, 6, 2, 1.0 / tmid(cand[0]))
    if any(v is None for v in mfr):
        print("mid codes not measured: %s" % list(zip(mpts, mfr)), file=sys.stderr)
        sys.exit(1)
    tab.update(zip(mpts, mfr))
    bsel = min(cand, key=lambda b: abs(tab[(b, 128)] - 3.2e9))

    # pass 3: fine steps in that band over a longer window
    fcodes = [0, 63, 64, 127, 128, 191, 192, 255]
    ffr, _ = _measure_all(header, netlist, wd, "fine", [(bsel, f) for f in fcodes], 16, 2, tab[(bsel, 0)])
    if any(v is None for v in ffr):
        print("fine points not measured: %s" % ffr, file=sys.stderr)
        sys.exit(1)
    fine = dict(zip(fcodes, ffr))

    # pass 4: that band at fine 128 at the corner's temperature T0 and at T0 -20 C and +20 C where inside
    # -40..125 C, on one time grid (a slope of 30 ppm/K over 20 C is 0.06% of f: the grid must not move)
    tside = [t for t in (temp0 - 20.0, temp0 + 20.0) if -40.0 <= t <= 125.0]
    temps = [temp0] + tside
    tfr, _ = _measure_all(header, netlist, wd, "temp", [(bsel, 128)] * len(temps), 16, 2, fine[128], temps,
                          track=False)
    if any(v is None for v in tfr):
        print("temperature points not measured: %s" % list(zip(temps, tfr)), file=sys.stderr)
        sys.exit(1)
    write_table()
    with open(os.path.join(wd, "tuning.csv"), "a") as fh:
        fh.write("# band %d, fine steps over 16 cycles\n" % bsel)
        for f in fcodes:
            fh.write("%d,%d,%.6f\n" % (bsel, f, fine[f] / 1e9))
    mean_step = abs(fine[255] - fine[0]) / 255.0
    carries = {c: abs(fine[c + 1] - fine[c]) for c in (63, 127, 191)}
    fine_step = max([mean_step] + list(carries.values()))
    # temperature slope: each 20 C side against the corner's own f(128); the worse side is the figure
    slopes = {t: (v - tfr[0]) / tfr[0] / (t - temp0) * 1e6 for t, v in zip(tside, tfr[1:])}
    tc = max(slopes.values(), key=abs)

    try:
        wf = wake(header, netlist, wd, bsel, fine[128])
    except ValueError as e:
        print("%s, see wake.log" % e, file=sys.stderr)
        sys.exit(1)

    fmin, fmax, ovl = figures(tab, fine)
    for t0, v in zip(WAKE_FROM[:-1], wake_ppm(wf)):
        print("wake_%dns_ppm = %.0f" % (round(t0 * 1e9), v))
    print("band_3g2 = %d" % bsel)
    print("f_mid_3g2_ghz = %.4f" % (fine[128] / 1e9))
    print("fine_range_pct = %.3f" % ((fine[255] - fine[0]) / fine[128] * 100))
    print("mean_step_mhz = %.4f" % (mean_step / 1e6))
    for c, v in carries.items():
        print("carry_%d_mhz = %.4f" % (c, v / 1e6))
    print("fmin_ghz = %.4f" % (fmin / 1e9))
    print("fmax_ghz = %.4f" % (fmax / 1e9))
    print("overlap_pct = %.2f" % ovl)
    print("fine_step_mhz = %.4f" % (fine_step / 1e6))
    print("fmax_margin_pct = %.1f" % ((fmax / 3.2e9 - 1) * 100))
    for t, v in slopes.items():
        print("f_tc_%s_ppm_k = %.1f" % (("m%d" % -t) if t < 0 else ("%d" % t), v))
    print("f_tc_ppm_k = %.1f" % tc)
    print("power_mw = %.3f" % (pw[0] * 1e3))
    print("standby_mw = %.4f" % (pw[1] * 1e3))

def plot(csv, png):
    """Tuning curves from a tuning.csv: each band's fine range (0..255) against band, and the fine steps."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tab, fine, bsel = {}, {}, None
    for line in open(csv):
        if line.startswith("# band"):
            bsel = int(line.split()[2].rstrip(","))
            continue
        if line[0].isdigit():
            b, f, v = line.strip().split(",")
            if v:
                (fine if bsel is not None else tab)[(int(b), int(f))] = float(v)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for b in range(32):
        a1.plot([b, b], [tab[(b, 0)], tab[(b, 255)]], "b-", lw=3)
        if (b, 128) in tab:
            a1.plot(b, tab[(b, 128)], "k.", ms=4)
    a1.axhspan(1.8, 3.2, color="g", alpha=0.12, label="1.8 to 3.2 GHz")
    a1.set_xlabel("band code")
    a1.set_ylabel("f (GHz), fine 0 to 255")
    a1.legend(loc="upper left", fontsize=8)
    a1.grid(alpha=0.3)
    codes = sorted(f for (_, f) in fine)
    fv = [fine[(bsel, f)] for f in codes]
    a2.plot(codes, fv, "bo-", ms=4)
    a2.set_xlabel("fine code, band %d" % bsel)
    a2.set_ylabel("f (GHz)")
    a2.grid(alpha=0.3)
    fig.suptitle("dco_core tuning, typ (schematic with wire loads, dco_buf input load)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3])
    else:
        main()
