#!/usr/bin/env python3
"""SUSTEP bench `tdc`: DCO core, phase buffers and TDC at 3.2 GHz (rows tdc_mismatch, tdc_corners).

Figures (specification, row tdc_*):
  step_err_pct   largest |step - T/6| / (T/6) of the six TDC steps, over fine codes 64, 128, 192
  offset_ps_max  largest decision offset in time of the nine decisions (three phase flops at both
                 edges of their pair, three q flops), about the six phase decisions' mean
  power_mw       the tdc cell's VDD power with FREF at 100 MHz (also printed as tdc_power_mw)
  tdc_standby_mw the tdc cell's power in standby (operating point, FREF low, tails off)
  buf_power_mw   dco_buf's power (VCC and VDD) in the chain at fine 128, FREF low
  buf_standby_mw dco_buf's power in standby (operating point, STANDBY = TOFF = 1, so ten = 0)
  devices        the tdc cell's kit devices (benches/lib/devices.py on $SIGNOFF_NETLIST)
  ph_swing_mv    the least peak-to-peak swing of ph0..ph5 at the tdc's pins, under the real load: with
                 FREF low (SAs in reset) at fine 64, 128, 192 and with FREF high (decisions held) at 192

Method (architecture.md, "Model, benches and sign-off"):
  1. Chain deck (one ngspice process): bias + dco_core + dco_buf + tdc, FREF held low. A binary search
     on the band at fine 128 finds the band whose frequency is nearest 3.2 GHz; then at fine 64, 128
     and 192 the rising crossing times of d(k) = ph(k) - ph(k+3) at the tdc's pins are measured over
     several periods. At fine 128 one period of ph0..ph5 is kept as a Fourier series for step 2. At
     the end FREF rises and the swing is measured again with the decisions held.
  2. Offset deck (one ngspice process): the tdc cell driven pair by pair with that waveform, through
     the buffer's source resistance, all three pairs crossing together at a fixed FREF edge. Phase
     flop k (k = 0, 1, 2) compares ph(k) with ph(k+3) and gives th(k) and th(k+3) = not th(k), so it
     decides two thermometer edges with one offset: th(k)'s on a rising d(k) (FREF edge A) and th(k+3)'s
     on a falling d(k), i.e. a rising d(k+3) (edge B). Each of these nine decisions (six thermometer
     edges, three q flops at edge A) is found by bisection (a fixed count of transients) on the delay
     between FREF and its input pair. Its offset is its input crossing time at the flip less the FREF
     edge.
  3. Step edge k = crossing time of d(k) in the chain + offset of decision k; the six steps are the
     differences of consecutive edges (p(k) lags p(k-1) by T/6), T the measured period.
  4. Power: dco_buf and tdc have supplies of their own in the chain deck; at its end an operating point
     with the bias cell's STANDBY and TOFF high (every tail off) gives both blocks' standby power.

The tails are biased by the bias cell (cells/bias.sp, STANDBY = TOFF = 0) when it is in $SIGNOFF_NETLIST
(review R18), else by benches/lib/bias_ideal.sp; the bench prints which ("bias_cell = 1" or 0).

Until cells/dco_core.sp and cells/dco_buf.sp are both in $SIGNOFF_NETLIST, step 1 runs on a FIXTURE:
ideal six-phase SH sines at 3.2 GHz (0.25 V pp, the level's worst slope, common mode 0.75 V) through
50 ohm. The bench says so in its output ("fixture = 1"); a fixture figure is no sign-off figure.

Runs one ngspice at a time in pipe mode (one .lib load a deck), one thread. Every loop has a fixed count.
Exits non-zero when a simulation or a measurement fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True      # no __pycache__ in the tree
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import tune  # noqa: E402  (the loop deck's OPTIONS and RSHUNT)
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
RUNDIR = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "work", "tdc", "run"))
SEED = os.environ.get("SIGNOFF_SEED", "")
BIAS_IDEAL = os.path.join(ROOT, "benches", "lib", "bias_ideal.sp")

F_TARGET = 3.2e9          # the rows' frequency
FINE_CODES = (64, 128, 192)
N_BAND_SEARCH = 5         # binary search steps over band 0..31 (2^5 = 32 bands)
N_BISECT = 13             # bisection transients: +-T/4 (74 ps at 3.2 GHz, 0.95 of it) down to 0.02 ps
N_HARM = 9                # Fourier harmonics kept of the measured phase waveform
TMAX = 5e-12               # largest time step of the offset deck
TMAX_CHAIN = 2e-12         # largest time step of the chain's crossing run (150 a period at 3.2 GHz)
CODE_T = (4.0e-9, 6.0e-9)  # chain run: fine code switches 64 -> 128 -> 192
N_PER = 4                  # periods of crossings per fine code
R_SRC = 50.0              # phase source resistance in the offset deck: the buffer follower's 1/gm at 0.5 mA
FREF_EDGE = 125e-12       # 0..100% ramp of FREF (10-90% = 100 ps), from 50 ohm
F_REF = 100e6

# fixture: ideal SH phases
FIX_VCM = 0.75
FIX_VPP = 0.25


def fail(msg):
    print("tdc bench: " + msg, file=sys.stderr)
    sys.exit(1)


class Spice:
    """ngspice in pipe mode: one process, one deck, commands sent and answers read to a marker."""

    def __init__(self, deck_name, text):
        self.path = os.path.join(RUNDIR, deck_name + ".sp")
        with open(self.path, "w") as f:
            f.write(text)
        self.log = open(os.path.join(RUNDIR, deck_name + ".log"), "w")
        env = dict(os.environ)
        env.setdefault("PDK", "ihp-sg13g2")
        self.p = subprocess.Popen(["ngspice", "-p", self.path], cwd=RUNDIR, env=env,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.n = 0
        out = self.cmd("set num_threads=1\nset norefvalue")
        for line in out:
            if re.search(r"\berror\b", line, re.I) and "warning" not in line.lower():
                fail("ngspice could not load %s: %s" % (self.path, line.strip()))

    def cmd(self, text):
        self.n += 1
        mark = "__TDC_MARK_%d__" % self.n
        self.p.stdin.write(text + "\necho " + mark + "\n")
        self.p.stdin.flush()
        lines = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                fail("ngspice ended early (%s)" % self.path)
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.flush()
        return lines

    def run(self, text):
        """Run commands; every 'name = value' printed is returned; any error or failed measure fails."""
        lines = self.cmd(text)
        vals = {}
        for line in lines:
            low = line.lower()
            if low.lstrip().startswith("warning") or "gmin stepping" in low or "source stepping" in low:
                continue
            if "failed" in low or re.search(r"\berror\b", low) or "timestep too small" in low:
                fail("ngspice: %s (%s)" % (line.strip(), self.path))
            m = re.match(r"^(?:ngspice \d+ -> )?\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", line)
            if m:
                try:
                    vals[m.group(1).lower()] = float(m.group(2))
                except ValueError:
                    pass
        return vals

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait()
        self.log.close()


def deck_head(title):
    # the loop deck's options and 1 Gohm node shunts (benches/lib/tune.py: KLU, trap, default trtol; the
    # shunts give the nodes that float with the tails off a DC value, for the standby operating point)
    return "* %s\n.include %s\n.include %s\n.%s\n%s\n" % (title, HEADER, NETLIST, tune.OPTIONS, tune.RSHUNT)


def netlist_has(cell):
    text = open(NETLIST).read().lower() if NETLIST and os.path.exists(NETLIST) else ""
    return (".subckt %s " % cell) in text


def have_cells():
    return netlist_has("dco_core") and netlist_has("dco_buf")


def bias_text():
    """The tails' bias: the bias cell running (standby = toff = 0), or the ideal fixture without it."""
    if netlist_has("bias"):
        return ("Vsb standby 0 0\nVto toff 0 0\n"
                "Xbias standby toff vbn ten bias_ok VCC VDD VSS bias\n")
    return (".include %s\n" % BIAS_IDEAL + "Xbias vbn VDD VSS bias_ideal\nVten ten 0 {vdd}\n")


def tdc_devices():
    import devices
    return devices.count(devices.subckts([NETLIST]), "tdc")


def tdc_instance(fref, ph, q, tag="", vdd="VDD"):
    """The tdc cell with output loads (the logic's input and wiring, 10 fF) and fref_buf's retimer load."""
    return ("XT{t} {fref} {ph} {q} fb{t} th0{t} th1{t} th2{t} th3{t} th4{t} th5{t} q0s{t} q0bs{t} q1s{t} "
            "VCC {vdd} VSS tdc\n"
            "Cfb{t} fb{t} VSS 20f\n".format(t=tag, fref=fref, ph=ph, q=q, vdd=vdd) +

            "".join("Cl{n}{t} {n}{t} VSS 10f\n".format(n=n, t=tag)
                    for n in ("th0", "th1", "th2", "th3", "th4", "th5", "q0s", "q0bs", "q1s")))


SUPPLIES = ("VDD VDD 0 {vdd}\nVCC VCC 0 {vcc}\nVSS VSS 0 0\n")


# ---------------------------------------------------------------------------------------------------
# 1. chain: crossing times of the six differential phases at the tdc pins
# ---------------------------------------------------------------------------------------------------
def crossing_meas(t_from, n_per, tag=""):
    """meas lines: rising crossings of d(k) for n_per periods after t_from."""
    s = []
    for k in range(6):
        for i in range(n_per):
            s.append("meas tran %sc%d_%d when v(ph%d)=v(ph%d) rise=%d from=%g"
                     % (tag, k, i, k, (k + 3) % 6, i + 1, t_from))
    return "\n".join(s)


def chain_fixture():
    """Fixture: ideal SH sines, 3.2 GHz, through 50 ohm into the tdc pins, FREF low."""
    T = 1.0 / F_TARGET
    va = FIX_VPP / 2
    src = ""
    for k in range(6):
        src += "Bs{k} s{k} 0 V = {{{vcm} + {va}*sin(2*pi*{f}*time - {k}*pi/3)}}\n".format(
            k=k, vcm=FIX_VCM, va=va, f=F_TARGET)
        src += "Rs{k} s{k} ph{k} {r}\n".format(k=k, r=R_SRC)
    # q inputs: the counter's first stage at f/2, same level
    for i, (pp, nn) in enumerate((("q0_p", "q0_n"), ("q0b_p", "q0b_n"), ("q1_p", "q1_n"))):
        src += "Bq{i}p {p} 0 V = {{{vcm} + {va}*sin(pi*{f}*time/{d})}}\n".format(
            i=i, p=pp, vcm=FIX_VCM, va=va, f=F_TARGET, d=2 ** (i // 2))
        src += "Bq{i}n {n} 0 V = {{{vcm} - {va}*sin(pi*{f}*time/{d})}}\n".format(
            i=i, n=nn, vcm=FIX_VCM, va=va, f=F_TARGET, d=2 ** (i // 2))
    text = (deck_head("tdc bench FIXTURE: ideal six-phase SH source at 3.2 GHz into the tdc (no DCO)")
            + SUPPLIES + src +
            "Vfr fref 0 0\n" +
            tdc_instance("fref", "ph0 ph1 ph2 ph3 ph4 ph5", "q0_p q0_n q0b_p q0b_n q1_p q1_n") +
            ".end\n")
    sp = Spice("chain_fixture", text)
    n_per = 4
    t0 = 1.0e-9
    r = sp.run("tran 5p %g 0 1p\n%s" % (t0 + (n_per + 1) * T, crossing_meas(t0, n_per)))
    sp.close()
    cross = np.array([[r["c%d_%d" % (k, i)] for i in range(n_per)] for k in range(6)])
    per = float(np.mean(np.diff(cross, axis=1)))
    res = {"fixture": {"T": per, "cross": cross}}
    return res, fixture_wave(), None


def fixture_wave():
    """One period of d-pair waveform as Fourier terms: ph(t) = c0 + sum a_n cos(n w t) + b_n sin(n w t),
    t measured from the rising crossing of d = ph(k) - ph(k+3); ph(k+3)(t) = ph(k)(t - T/2)."""
    T = 1.0 / F_TARGET
    return {"T": T, "c0": FIX_VCM, "a": [0.0], "b": [FIX_VPP / 2]}


def chain_real():
    """dco_core + dco_buf + tdc (FREF low): band search at fine 128, then crossings at fine 64/128/192."""
    T = 1.0 / F_TARGET
    # fine bits: one transient holds the three codes in turn (windows W1, W2, W3); each bit follows
    # DC nodes fa/fb/fc that the script sets (all three equal during the band search)
    bits = "".join("Vb%d b%d 0 0\n" % (i, i) for i in range(5))
    for i in range(8):
        # 20 ps ramps between the codes (a hard step stops the time step)
        bits += ("Bf{i} f{i} 0 V = v(fa{i}) + (v(fb{i}) - v(fa{i}))*min(max((time - {t1})/20p, 0), 1)"
                 " + (v(fc{i}) - v(fb{i}))*min(max((time - {t2})/20p, 0), 1)\n"
                 "Vfa{i} fa{i} 0 0\nVfb{i} fb{i} 0 0\nVfc{i} fc{i} 0 0\n").format(i=i, t1=CODE_T[0], t2=CODE_T[1])
    # FREF stays low while the crossings are measured, then rises (125 ps ramp) after the fine-192
    # window, so the swing is also measured with the six SAs holding their decisions
    t_end = CODE_T[1] + 0.4e-9 + (N_PER + 1.5) * T * 1.15
    t_fr = t_end + 0.1e-9
    t_stop = t_fr + 1.5e-9
    text = (deck_head("tdc bench: bias + dco_core + dco_buf + tdc at 3.2 GHz, FREF low, then high") +
            SUPPLIES + bias_text() + bits +
            "* dco_buf and tdc on supplies of their own, for their power\n"
            "VCCB VCCB 0 {vcc}\nVDDB VDDB 0 {vdd}\nVDDT VDDT 0 {vdd}\n"
            "Xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 VCC VDD VSS dco_core\n"
            "Xbuf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCCB VDDB VSS dco_buf\n"
            "* counter and driver inputs: their wiring only (the cells are not in this bench)\n"
            "Cckc1 ckc_p VSS 30f\nCckc2 ckc_n VSS 30f\nCckd1 ckd_p VSS 30f\nCckd2 ckd_n VSS 30f\n"
            "* the counter's SH outputs are absent: the q flops sit on a fixed SH level\n"
            "Vq0p q0_p 0 0.8\nVq0n q0_n 0 0.7\nVq0bp q0b_p 0 0.8\nVq0bn q0b_n 0 0.7\n"
            "Vq1p q1_p 0 0.8\nVq1n q1_n 0 0.7\n"
            "* start-up kick into the ring\n"
            "Ikick VSS p0 pulse(0 200u 20p 10p 10p 100p 1)\n"
            "Vfr fsrc 0 pwl(0 0 %g 0 %g {vdd})\nRfr fsrc fref 50\n" % (t_fr, t_fr + FREF_EDGE) +
            tdc_instance("fref", "ph0 ph1 ph2 ph3 ph4 ph5", "q0_p q0_n q0b_p q0b_n q1_p q1_n", vdd="VDDT") +
            ".end\n")
    if not netlist_has("bias"):
        text = text.replace("VCCB VCCB 0 {vcc}", "VCCB VCCB 0 {vcc}\nVsb standby 0 0\nVto toff 0 0")
    sp = Spice("chain", text)

    def set_codes(band, fines):
        c = "".join("alter vb%d dc=%g\n" % (i, VDD if (band >> i) & 1 else 0) for i in range(5))
        for x, fine in zip("abc", fines):
            c += "".join("alter vf%s%d dc=%g\n" % (x, i, VDD if (fine >> i) & 1 else 0) for i in range(8))
        sp.run(c)

    t_settle = 3.0e-9

    def freq(band):
        """two periods after 3 ns (the lowest band runs near 1 GHz at slow: 2.4 ns holds them)"""
        set_codes(band, (128, 128, 128))
        r = sp.run("tran 10p %g 0 5p\nmeas tran ta when v(p0)=v(p3) rise=1 from=%g\n"
                   "meas tran tb when v(p0)=v(p3) rise=3 from=%g"
                   % (t_settle + 2.4e-9, t_settle, t_settle))
        f = 2.0 / (r["tb"] - r["ta"])
        print("f_band%d_ghz = %.4f" % (band, f / 1e9))
        return f

    # binary search for the band whose fine-128 frequency is nearest F_TARGET (frequency rises with band)
    lo, hi = 0, 31
    seen = {}
    for _ in range(N_BAND_SEARCH):
        if lo >= hi:
            break
        mid = (lo + hi) // 2
        seen[mid] = freq(mid)
        if seen[mid] < F_TARGET:
            lo = mid + 1
        else:
            hi = mid
    for b in (lo - 1, lo):
        if 0 <= b <= 31 and b not in seen:
            seen[b] = freq(b)
    band = min((b for b in seen if abs(b - lo) <= 1), key=lambda b: abs(seen[b] - F_TARGET))
    print("band = %d" % band)
    print("f_band_ghz = %.4f" % (seen[band] / 1e9))

    # one transient: fine 64 from the start, 128 from CODE_T[0], 192 from CODE_T[1]; crossings are
    # measured over N_PER periods from 0.4 ns after each switch (the first after start-up, 2.4 ns)
    res = {}
    wave = None
    set_codes(band, FINE_CODES)
    starts = (2.4e-9, CODE_T[0] + 0.4e-9, CODE_T[1] + 0.4e-9)
    meas = "\n".join(crossing_meas(t, N_PER, "w%d" % n) for n, t in enumerate(starts))
    # swing of each phase over N_PER periods of each window, and over the last 0.95 ns (FREF high:
    # the SAs decide about 0.3 ns after FREF's ramp begins; their kickback has settled by 0.55 ns)
    wins = [(t, t + N_PER * T * 1.1) for t in starts] + [(t_fr + 0.55e-9, t_stop)]
    for n, (ta, tb) in enumerate(wins):
        meas += "\n" + "\n".join("meas tran sw%d_%d pp v(ph%d) from=%g to=%g" % (n, k, k, ta, tb)
                                  for k in range(6))
    # dco_buf's power over the fine-128 window
    meas += "\nmeas tran ibcc avg i(VCCB) from=%g to=%g\nmeas tran ibdd avg i(VDDB) from=%g to=%g" % (
        wins[1] + wins[1])
    r = sp.run("tran 5p %g 0 %g\n%s" % (t_stop, TMAX_CHAIN, meas))
    print("buf_power_mw = %.3f" % (-1e3 * (r["ibcc"] * VCC + r["ibdd"] * VDD)))
    swing = np.array([[r["sw%d_%d" % (n, k)] for k in range(6)] for n in range(len(wins))])
    for n, name in enumerate(("fine64", "fine128", "fine192", "fine192_fref_high")):
        print("ph_swing_%s_mv = %s" % (name, " ".join("%.1f" % (v * 1e3) for v in swing[n])))
    print("ph_swing_mv = %.1f" % (swing.min() * 1e3))
    for n, fine in enumerate(FINE_CODES):
        cross = np.array([[r["w%dc%d_%d" % (n, k, i)] for i in range(N_PER)] for k in range(6)])
        per = float(np.mean(np.diff(cross, axis=1)))
        res[fine] = {"T": per, "cross": cross}
        print("f_fine%d_ghz = %.4f" % (fine, 1e-9 / per))
        if fine == 128:
            wave = measure_wave(sp, cross[0, 1], per)
    # standby: STANDBY and TOFF high, so the bias cell turns ten low and every tail is off; FREF low
    if netlist_has("bias"):
        r = sp.run("alter vsb dc=%g\nalter vto dc=%g\nop\nlet sbcc = i(vccb)\nlet sbdd = i(vddb)\n"
                   "let stdd = i(vddt)\nprint sbcc\nprint sbdd\nprint stdd" % (VDD, VDD))
        print("buf_standby_mw = %.4f" % (-1e3 * (r["sbcc"] * VCC + r["sbdd"] * VDD)))
        print("tdc_standby_mw = %.4f" % (-1e3 * r["stdd"] * VDD))
    sp.close()
    return res, wave, band


VDD = float(os.environ.get("SIGNOFF_VDD", "1.2") or 1.2)


def header_param(name, default):
    """A .param of $SIGNOFF_HEADER (the corner's vcc), else the default."""
    if HEADER and os.path.exists(HEADER):
        m = re.search(r"^\.param\s+%s\s*=\s*([0-9.eE+-]+)" % name, open(HEADER).read(), re.M | re.I)
        if m:
            return float(m.group(1))
    return default


VCC = header_param("vcc", float(os.environ.get("SIGNOFF_VCC", "2.5") or 2.5))


def measure_wave(sp, t_start, per, n=64):
    """ph0 and ph3 over one period from a rising crossing of d0, as Fourier terms of ph0 about that
    crossing (the pair is taken as ph3(t) = ph0(t - T/2), the mean of the two measured halves)."""
    cmds = []
    for j in range(n):
        t = t_start + per * j / n
        cmds.append("meas tran w0_%d find v(ph0) at=%.6e" % (j, t))
        cmds.append("meas tran w3_%d find v(ph3) at=%.6e" % (j, t))
    r = sp.run("\n".join(cmds))
    w0 = np.array([r["w0_%d" % j] for j in range(n)])
    w3 = np.array([r["w3_%d" % j] for j in range(n)])
    w = 0.5 * (w0 + np.roll(w3, -n // 2))  # ph0(t) and ph3(t + T/2) are the same wave
    c = np.fft.rfft(w) / n
    a = [2 * c[m].real for m in range(1, N_HARM + 1)]
    b = [-2 * c[m].imag for m in range(1, N_HARM + 1)]
    print("ph_vpp = %.4f" % (w.max() - w.min()))
    print("ph_vcm = %.4f" % (c[0].real))
    return {"T": per, "c0": c[0].real, "a": a, "b": b}


# ---------------------------------------------------------------------------------------------------
# 2. offsets: bisection of each flop's decision point against FREF
# ---------------------------------------------------------------------------------------------------
def wave_expr(wave, tc_expr, sign):
    """B-source expression of ph(t) with its rising d-crossing at tc_expr; sign -1 gives the partner."""
    w = 2 * math.pi / wave["T"]
    terms = ["%.6g" % wave["c0"]]
    for m, (a, b) in enumerate(zip(wave["a"], wave["b"]), start=1):
        s = sign ** m  # ph(t - T/2): the m-th harmonic turns by m*pi
        if abs(a) > 1e-6:
            terms.append("%.6g*cos(%d*%.9g*(time-(%s)))" % (s * a, m, w, tc_expr))
        if abs(b) > 1e-6:
            terms.append("%.6g*sin(%d*%.9g*(time-(%s)))" % (s * b, m, w, tc_expr))
    return " + ".join(terms)


def offsets(wave):
    T = wave["T"]
    # FREF compressed to a 1.6 ns cycle (0.8 ns high, 0.8 ns low): the SA resets in well under 0.1 ns
    # and the SR latch holds, so only the decisions matter here; power is scaled to 100 MHz below.
    # A warm-up edge P comes first, so edges A and B have the same history (one evaluation, then
    # 0.8 ns of reset): the tail node's state at an edge depends on the time since the last one.
    tcy = 1.6e-9
    BRACKET = 0.95 * T / 4
    tP = 0.1e-9                 # FREF warm-up edge
    tA = tP + tcy               # FREF edge A (start of the ramp)
    tB = tA + tcy               # FREF edge B
    t_sw = tA + 0.95e-9         # the pairs switch from their edge-A to their edge-B delays here
    t_stop = tB + 1.2e-9
    tg = "v(tg)"                # aperture guess, a DC node (seconds as volts)
    src = ""
    # pairs (k, k+3), k = 0, 1, 2: edge A puts d(k)'s rising crossing at tA + tg + v(dk);
    # edge B puts d(k+3)'s rising crossing (d(k)'s falling one) at tB + tg + v(dk3)
    for k in range(3):
        tc = "(time < {sw} ? {tA} + v(tg) + v(dl{k}) : {tB} + v(tg) + v(dl{k3}) + {h})".format(
            sw=t_sw, tA=tA, tB=tB, k=k, k3=k + 3, h=T / 2)
        src += "Bs{k} s{k} 0 V = {e}\n".format(k=k, e=wave_expr(wave, tc, 1))
        src += "Bs{k3} s{k3} 0 V = {e}\n".format(k3=k + 3, e=wave_expr(wave, tc, -1))
    for k in range(6):
        src += "Rs{k} s{k} ph{k} {r}\n".format(k=k, r=R_SRC)
    # q pairs: the same wave, rising at edge A (decisions 6, 7, 8: flops 3, 4, 5)
    for i, (pp, nn) in enumerate((("q0_p", "q0_n"), ("q0b_p", "q0b_n"), ("q1_p", "q1_n"))):
        tc = "{tA} + v(tg) + v(dl{j})".format(tA=tA, j=6 + i)
        src += "Bq{i}p sq{i}p 0 V = {e}\nRq{i}p sq{i}p {p} {r}\n".format(i=i, e=wave_expr(wave, tc, 1), p=pp, r=R_SRC)
        src += "Bq{i}n sq{i}n 0 V = {e}\nRq{i}n sq{i}n {n} {r}\n".format(i=i, e=wave_expr(wave, tc, -1), n=nn, r=R_SRC)
    src += "Vtg tg 0 0\n" + "".join("Vdl{j} dl{j} 0 0\n".format(j=j) for j in range(9))
    ramp = FREF_EDGE
    src += ("Vfs fsrc 0 pulse(0 {{vdd}} {p} {r} {r} {h} {c})\n"
            "Rfs fsrc fref 50\n").format(p=tP, r=ramp, h=tcy / 2 - ramp, c=tcy)
    text = (deck_head("tdc bench: decision offsets of the six flops' nine decisions (bisection on FREF against each pair)") +
            SUPPLIES + src +
            tdc_instance("fref", "ph0 ph1 ph2 ph3 ph4 ph5", "q0_p q0_n q0b_p q0b_n q1_p q1_n") + ".end\n")
    sp = Spice("offsets", text)

    # aperture guess: FREF pin at half swing plus the buffer; found once at this corner (nominal run)
    # first run: the aperture guess from fref_buf's edge A
    r = sp.run("tran 5p %g 0 %g\nmeas tran tap when v(fb)=%g rise=2" % (tA + 0.7e-9, TMAX, VDD / 2))
    tap = r["tap"] - tA + 67e-12  # the SA decides about 67 ps after fref_buf's mid-swing (typ)
    # second run, every input a quarter period past its crossing at the decision (decisive): the
    # energy of one FREF cycle, and the clock-to-output delays (FREF pin to the output's mid-swing).
    # Every output is 0 while FREF is low, so only a rising output has a delay: th0..th2, q0s, q0bs,
    # q1s rise at edge A, th3..th5 at edge B
    sp.run("alter vtg dc=%.6e\n" % (tap - T / 4) + "".join("alter vdl%d dc=0\n" % j for j in range(9)))
    cmd = ("tran 5p %g 0 %g\n"
           "meas tran qcyc integ i(VDD) from=%g to=%g\nmeas tran iq avg i(VDD) from=%g to=%g\n"
           "meas tran tfa when v(fref)=%g rise=2\nmeas tran tfb when v(fref)=%g rise=3\n"
           % (t_stop, TMAX, tA, tB, tB - 0.02e-9 - T, tB - 0.02e-9, VDD / 2, VDD / 2))
    outs = ("th0", "th1", "th2", "th3", "th4", "th5", "q0s", "q0bs", "q1s")
    for j, o in enumerate(outs):
        cmd += "meas tran tq%d when v(%s)=%g rise=1 from=%g\n" % (j, o, VDD / 2, tB if 3 <= j < 6 else tA)
    r = sp.run(cmd)
    energy = (-r["qcyc"] * VDD, -r["iq"])
    tq = max(r["tq%d" % j] - (r["tfb"] if 3 <= j < 6 else r["tfa"]) for j in range(9))
    print("clk_to_q_ps = %.1f" % (tq * 1e12))
    sp.run("alter vtg dc=%.6e" % tap)
    # the SAs are read 0.2 ns after their decision (FREF is high for 0.8 ns, fref_buf longer)
    t_readA = tA + tap + 0.2e-9
    # the nine decisions: which edge decides each, the SA nodes whose difference is > 0 when the
    # output is 1, and the crossing signal. th(k), k < 3: flop k at edge A (outn falls: th(k) = 1);
    # th(k), k >= 3: flop k-3 at edge B (outp falls: th(k) = 1); q0s, q0bs, q1s: flops 3, 4, 5 at A
    flops = []
    for k in range(9):
        if k < 3:
            sa = "xt.xf%d." % k
            flops.append(dict(out="th%d" % k, t_read=t_readA, pair=(k, k + 3), edge=tA,
                              one=(sa + "outp", sa + "outn")))
        elif k < 6:
            sa = "xt.xf%d." % (k - 3)
            flops.append(dict(out="th%d" % k, t_read=tB + tap + 0.2e-9, pair=(k, k - 3), edge=tB,
                              one=(sa + "outn", sa + "outp")))
        else:
            sa = "xt.xf%d." % (k - 3)
            pp, nn = [("q0_p", "q0_n"), ("q0b_p", "q0b_n"), ("q1_p", "q1_n")][k - 6]
            flops.append(dict(out=["q0s", "q0bs", "q1s"][k - 6], t_read=t_readA, pn=(pp, nn), edge=tA,
                              one=(sa + "outp", sa + "outn")))
    # bracket about the aperture guess: +-0.95 T/4 (at T/4 the input peaks; at slow the SA decides
    # about 20 ps later than the guess, which is typ's); a flip found at the bracket's edge fails
    lo = np.full(9, -BRACKET)   # input crossed before the decision: output 1
    hi = np.full(9, +BRACKET)   # input crosses after: output 0
    for it in range(N_BISECT):
        mid = 0.5 * (lo + hi)
        cmd = "".join("alter vdl%d dc=%.6e\n" % (j, mid[j]) for j in range(9))
        cmd += "tran 5p %g 0 %g\n" % (tB + tap + 0.21e-9, TMAX)
        for j, fl in enumerate(flops):
            # the SA's own decision (> 0: the output is 1), read before FREF falls: a nearly
            # metastable SA already leans the way it will resolve
            cmd += "meas tran op%d find v(%s) at=%.6e\n" % (j, fl["one"][0], fl["t_read"])
            cmd += "meas tran on%d find v(%s) at=%.6e\n" % (j, fl["one"][1], fl["t_read"])
        r = sp.run(cmd)
        for j in range(9):
            if r["op%d" % j] > r["on%d" % j]:
                lo[j] = mid[j]        # still decided 1: the flip lies later
            else:
                hi[j] = mid[j]
    flip = 0.5 * (lo + hi)
    print("flip_about_guess_ps = %.2f .. %.2f" % (np.min(flip) * 1e12, np.max(flip) * 1e12))
    if np.any(np.abs(flip) > BRACKET - 0.1e-12):
        fail("a flop's decision point lies outside the +-%.1f ps bracket: %s" % (BRACKET * 1e12, flip * 1e12))
    # the input crossing at the pins for the flip delays, measured one period before the edge (no kickback)
    cmd = "".join("alter vdl%d dc=%.6e\n" % (j, flip[j]) for j in range(9)) + "tran 5p %g 0 %g\n" % (tB + 0.3e-9, TMAX)
    for j, fl in enumerate(flops):
        t_exp = fl["edge"] + tap + flip[j]
        if "pair" in fl:
            a, b = fl["pair"]
            sa, sb = "v(ph%d)" % a, "v(ph%d)" % b
        else:
            sa, sb = "v(%s)" % fl["pn"][0], "v(%s)" % fl["pn"][1]
        cmd += "meas tran x%d when %s=%s rise=1 from=%.6e\n" % (j, sa, sb, t_exp - 1.5 * T)
        cmd += "meas tran e%d when v(fref)=%g rise=1 from=%.6e\n" % (j, VDD / 2, fl["edge"] - 0.1e-9)
    r = sp.run(cmd)
    sp.close()
    off = np.array([r["x%d" % j] + T - r["e%d" % j] for j in range(9)])
    width = hi - lo
    return off, width, tap, energy, tcy


# ---------------------------------------------------------------------------------------------------
def tdc_steps(cross, off, T):
    """The six TDC steps and the largest |step - T/6| / (T/6) in %. cross[k, j]: rising crossing j of d(k) (one
    a period T), off: the decisions' offsets (the first six are the thermometer edges')."""
    cross = np.asarray(cross, float)
    off = np.asarray(off, float)
    if cross.ndim != 2 or cross.shape[0] != 6 or len(off) < 6 or not (
            np.all(np.isfinite(cross)) and np.all(np.isfinite(off[:6])) and math.isfinite(T) and T > 0):
        raise ValueError("the crossings are not six rows of numbers, or the offsets or the period are missing")
    e = np.mean(cross - cross[0:1, 0:1] - np.arange(cross.shape[1]) * T, axis=1)
    e = e + off[:6]                           # step edge k: crossing of d(k) plus flop k's offset
    e = np.mod(e - e[0], T)
    e = np.append(e, T)                       # e(k) should sit at k T/6
    steps = np.diff(e)
    return steps, np.max(np.abs(steps - T / 6)) / (T / 6) * 100


# ---------------------------------------------------------------------------------------------------
def main():
    if not HEADER or not NETLIST:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    os.makedirs(RUNDIR, exist_ok=True)
    real = have_cells()
    print("fixture = %d" % (0 if real else 1))
    print("bias_cell = %d" % (1 if real and netlist_has("bias") else 0))
    print("devices = %d" % tdc_devices())
    if real:
        chains, wave, band = chain_real()
    else:
        chains, wave, band = chain_fixture()
    off, width, tap, (e_cyc, i_q), t_cyc = offsets(wave)
    rel = off - np.mean(off[:6])           # the common aperture cancels in every step
    for j, name in enumerate(["th0", "th1", "th2", "th3", "th4", "th5", "q0s", "q0bs", "q1s"]):
        print("offset_%s_ps = %.4f" % (name, rel[j] * 1e12))
    print("aperture_ps = %.2f" % (np.mean(off[:6]) * 1e12))
    w = 2 * math.pi / wave["T"]
    slope = sum(2 * b * m * w for m, b in enumerate(wave["b"], start=1) if m % 2)  # d'(0), V/s
    print("slope_mv_per_ps = %.3f" % (slope * 1e-9))
    print("offset_mv_max = %.3f" % (np.max(np.abs(rel)) * slope * 1e3))
    print("bisect_resolution_ps = %.4f" % (np.max(width) * 1e12))
    worst = 0.0
    for key, c in chains.items():
        steps, err = tdc_steps(c["cross"], off, c["T"])
        print("steps_%s_ps = %s" % (key, " ".join("%.3f" % (s * 1e12) for s in steps)))
        print("step_err_%s_pct = %.3f" % (key, err))
        worst = max(worst, err)
    print("step_err_pct = %.3f" % worst)
    print("offset_ps_max = %.4f" % (np.max(np.abs(rel)) * 1e12))
    # power at 100 MHz: the VDD energy of one whole (compressed) FREF cycle, once per 10 ns. The
    # leakage over the rest of a real 10 ns cycle is left out (CMOS at rest: microwatts)
    print("energy_pj = %.3f" % (e_cyc * 1e12))
    print("power_mw = %.4f" % (e_cyc * F_REF * 1e3))
    print("tdc_power_mw = %.4f" % (e_cyc * F_REF * 1e3))
    t = os.times()
    print("cpu_min = %.2f" % ((t.children_user + t.children_system + t.user + t.system) / 60))


if __name__ == "__main__":
    main()
