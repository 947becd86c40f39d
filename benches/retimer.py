#!/usr/bin/env python3
"""Bench of the bias and retimer cells (signoff bench `retimer`).

One transient at the corner that signoff sets: bias (cells/bias.sp) and retimer (cells/retimer.sp),
a fixture of 80 unit tails on vbn switched by ten, 10 fF on each ckr_cml side (the counter's register
pair and wire), fref_buf 100 MHz CMOS, q0c an ideal CML source at 1.62 GHz (20 MHz off 16 x FREF, so
FREF's phase sweeps one q0 period every 50 ns), ckv8 a CMOS DCO/8 that stops while the tails are off.
Sequence: power-up in standby, wake (0) and run, standby entry (STANDBY, then toff 1.5 ns after a CKR
rise, as the CKR-clocked logic would), standby, wake (1, asynchronous) and run.

Prints: ckr_delay_ps (q0c rising to ckr_cml rising, worst; _min the least), ckr_fall_ps (q0c rising to
ckr_cml falling), ckr_cmos_ps (ckr_cml to ckr, worst of rise and fall), ckrd_ns (mean; _min, _max),
fref_ckrd_ns (FREF rising to CKRD rising, worst), ckr_runts, power_mw (bias and retimer running),
standby_uw, devices (the retimer's kit devices), and a few more.  Exits non-zero if ngspice or a
measurement fails.

RETIMER_BIAS=ideal runs the same sequence on benches/lib/bias_ideal.sp (vbn) with ideal ten and bias_ok,
for a corner where the bias cell's operating point fails; the bias figures (vbn_v, power_mw, bias_mw,
standby_uw) then describe the stand-in, the retimer's do not.
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import devices  # noqa: E402  (benches/lib/devices.py)

T_FREF = 10e-9
F_Q0 = 1.62e9            # q0c: DCO/2 at 3.24 GHz
T_WAKE0 = 20e-9          # first wake, from the DC point in standby
T_ON = (100e-9, 170e-9)  # steady running: power, vbn, unit current
T_STBY = 173e-9          # STANDBY rises
T_TOFF = 183.5e-9        # toff rises: 1.5 ns after FREF's edge at 182 ns, with CKR high
T_SB = (230e-9, 260e-9)  # standby power
T_WAKE1 = 263.0e-9       # STANDBY falls (asynchronous; at 263.3 ns the fast corner stops on 'Timestep too small')
T_TOFF_CLR = 300e-9      # the logic clears toff
T_END = 360e-9
EDGE = 50e-12


def fail(msg):
    print(f"retimer bench: {msg}", file=sys.stderr)
    sys.exit(1)


def bias_part(vdd):
    """RETIMER_BIAS=ideal: benches/lib/bias_ideal.sp for vbn, ten = not(standby and toff), bias_ok = ten
    after about 20 ns (an RC of 30 ns), falling with ten at once; for corners where the bias cell fails."""
    lib = os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib", "bias_ideal.sp")
    return f"""* ideal bias (RETIMER_BIAS=ideal)
.include {lib}
XBI vbn vddb 0 bias_ideal
BTEN ten 0 V = {vdd} * (1 - (V(standby) / {vdd}) * (V(toff) / {vdd}))
ROK ten tenok 10k
COK tenok 0 3p
BOK bias_ok 0 V = {vdd} * (0.5 + 0.5 * tanh((V(tenok) - {0.6 * vdd}) / 0.01)) * (0.5 + 0.5 * tanh((V(ten) - {0.5 * vdd}) / 0.01))
"""


def deck(header, netlist, vdd, vcc, ideal_bias=False):
    q0_per = 1.0 / F_Q0
    q0_hi = q0_per / 2 - 60e-12
    return f"""* SUSTEP retimer bench: bias and retimer through on, standby entry, standby, wake
.include {header}
.include {netlist}

* separate supplies so that each cell's power is measured alone
VCCB vccb 0 {{vcc}}
VDDB vddb 0 {{vdd}}
VCCR vccr 0 {{vcc}}
VDDR vddr 0 {{vdd}}
VCCF vccf 0 1.2

* STANDBY pin and the logic's toff request (CMOS)
VSB standby 0 PWL(0 {vdd} {T_WAKE0} {vdd} {T_WAKE0 + EDGE} 0 {T_STBY} 0 {T_STBY + EDGE} {vdd}
+ {T_WAKE1} {vdd} {T_WAKE1 + EDGE} 0)
VTO toff 0 PWL(0 {vdd} 100n {vdd} {100e-9 + EDGE} 0 {T_TOFF} 0 {T_TOFF + EDGE} {vdd}
+ {T_TOFF_CLR} {vdd} {T_TOFF_CLR + EDGE} 0)

{bias_part(vdd) if ideal_bias else 'XB standby toff vbn ten bias_ok vccb vddb 0 bias'}
XR fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd vccr vddr 0 retimer
* the counter's register (one npn pair's bases) and wire on ckr_cml; the logic's inputs on ckr, ckrd
CLP ckr_cml_p 0 10f
CLN ckr_cml_n 0 10f
CLK ckr 0 3f
CLD ckrd 0 3f

* fixture: 80 unit tails on vbn switched by ten, collectors at 1.2 V as under a CML pair
* (at VCC each would return about 2.5 uA of avalanche current into vbn instead of drawing 0.7 uA); one measured alone, 79 as 9 x Nx=8 and 1 x Nx=7
* (docs/blocks.md: Nx=k with R_E w=k*1u and a switch k times as wide; Nx stays within the model's 1..10)
VMU vccf cu 0
XQU cu vbn eu 0 npn13G2 Nx=1
XREU eu su 0 rppd w=1u l=2u
XMSU su ten 0 0 sg13_lv_nmos w=4u l=0.13u
XQF0 vccf vbn ef0 0 npn13G2 Nx=8
XREF0 ef0 sf0 0 rppd w=8u l=2u
XMSF0 sf0 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF1 vccf vbn ef1 0 npn13G2 Nx=8
XREF1 ef1 sf1 0 rppd w=8u l=2u
XMSF1 sf1 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF2 vccf vbn ef2 0 npn13G2 Nx=8
XREF2 ef2 sf2 0 rppd w=8u l=2u
XMSF2 sf2 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF3 vccf vbn ef3 0 npn13G2 Nx=8
XREF3 ef3 sf3 0 rppd w=8u l=2u
XMSF3 sf3 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF4 vccf vbn ef4 0 npn13G2 Nx=8
XREF4 ef4 sf4 0 rppd w=8u l=2u
XMSF4 sf4 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF5 vccf vbn ef5 0 npn13G2 Nx=8
XREF5 ef5 sf5 0 rppd w=8u l=2u
XMSF5 sf5 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF6 vccf vbn ef6 0 npn13G2 Nx=8
XREF6 ef6 sf6 0 rppd w=8u l=2u
XMSF6 sf6 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF7 vccf vbn ef7 0 npn13G2 Nx=8
XREF7 ef7 sf7 0 rppd w=8u l=2u
XMSF7 sf7 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF8 vccf vbn ef8 0 npn13G2 Nx=8
XREF8 ef8 sf8 0 rppd w=8u l=2u
XMSF8 sf8 ten 0 0 sg13_lv_nmos w=32u l=0.13u
XQF9 vccf vbn ef9 0 npn13G2 Nx=7
XREF9 ef9 sf9 0 rppd w=7u l=2u
XMSF9 sf9 ten 0 0 sg13_lv_nmos w=28u l=0.13u

* FREF from the TDC's buffer (CMOS, 100 MHz, low at t = 0)
VFR fref_buf 0 PULSE(0 {vdd} 2n {EDGE} {EDGE} {T_FREF / 2 - EDGE} {T_FREF})
* q0c: ideal CML, high VCC, low VCC - 0.4 V
VQP q0c_p 0 PULSE({{vcc - 0.4}} {{vcc}} 0.1n 60p 60p {q0_hi} {q0_per})
VQN q0c_n 0 PULSE({{vcc}} {{vcc - 0.4}} 0.1n 60p 60p {q0_hi} {q0_per})
* ckv8: DCO/8 (4 q0 periods), CMOS, running only once the tails have been on for about 3 ns
VCK8 ck8raw 0 PULSE(0 {vdd} 0.2n 40p 40p {2 * q0_per - 40e-12} {4 * q0_per})
RTF ten tenf 3k
CTF tenf 0 1p
BCK8 ckv8 0 V = V(ck8raw) * 0.5 * (1 + tanh((V(tenf) - 0.5 * {vdd}) / 0.02))

.options method=trap
.option klu
.save v(standby) v(toff) v(ten) v(bias_ok) v(vbn) v(fref_buf) v(ckr) v(ckrd) v(ckr_cml_p) v(ckr_cml_n)
+ v(ckv8) i(VMU) i(VCCB) i(VDDB) i(VCCR) i(VDDR) v(q0c_p) v(q0c_n)
.tran 5p {T_END}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt v(standby) v(toff) v(ten) v(bias_ok) v(vbn) v(fref_buf) v(ckr) v(ckrd) v(ckr_cml_p) v(ckr_cml_n) v(ckv8) i(VMU) i(VCCB) i(VDDB) i(VCCR) i(VDDR) v(q0c_p) v(q0c_n)
quit
.endc
.end
"""


def crossings(t, v, level, hyst=0.0):
    """Times where v crosses level, linearly interpolated; returns (times, rising flags).  With hyst, an
    edge counts only once v has gone hyst past level (the CML pairs sit near zero while the tails are
    off); its time is the last crossing of level before that."""
    s = v > level
    idx = np.nonzero(s[1:] != s[:-1])[0]
    if hyst > 0:
        st = np.where(v > level + hyst, 1, np.where(v < level - hyst, -1, 0))
        nz = np.nonzero(st)[0]
        new = nz[1:][st[nz][1:] != st[nz][:-1]]
        idx = np.array([idx[idx < j][-1] for j in new if len(idx[idx < j])], dtype=int)
    tc = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return tc, s[idx + 1]


def avg(t, v, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        fail(f"no samples in {t0}..{t1}")
    return np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0])


def short_pulses(t, v, vdd, tmin):
    """Pulses (high or low) shorter than tmin between vdd/2 crossings, plus glitches that pass
    20% (80%) of vdd without reaching the other side."""
    tc, _ = crossings(t, v, vdd / 2)
    n = int(np.sum(np.diff(tc) < tmin))
    for lo, hi in ((0.2 * vdd, 0.8 * vdd), (0.8 * vdd, 0.2 * vdd)):
        # excursions beyond lo that return without crossing hi
        above = v > lo if lo < hi else v < lo
        edges = np.nonzero(above[1:] != above[:-1])[0]
        starts = edges[~above[edges]] if len(edges) else []
        for k in starts:
            stop = edges[edges > k]
            end = stop[0] if len(stop) else len(v) - 1
            seg = v[k:end + 1]
            reached = seg.max() > hi if lo < hi else seg.min() < hi
            if not reached and end < len(v) - 1:
                n += 1
    return n


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and rundir):
        fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    os.makedirs(rundir, exist_ok=True)
    path = os.path.join(rundir, "retimer_bench.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist, vdd, vcc, os.environ.get("RETIMER_BIAS") == "ideal"))
    wave = os.path.join(rundir, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    r = subprocess.run(["ngspice", "-b", "retimer_bench.sp"], cwd=rundir,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(rundir, "ngspice.log"), "w") as f:
        f.write(r.stdout)
    if r.returncode != 0 or not os.path.exists(wave):
        fail(f"ngspice failed (rc {r.returncode}); see {rundir}/ngspice.log")
    for bad in ("Error", "error:", "Timestep too small"):
        if bad in r.stdout:
            fail(f"ngspice reported '{bad}'; see {rundir}/ngspice.log")

    subs = devices.subckts([netlist])
    analyse(wave, vdd, vcc, devices.count(subs, "retimer"))


def analyse(wave, vdd, vcc, n_dev):
    d = np.loadtxt(wave, skiprows=1)
    t = d[:, 0]
    (v_sb, v_toff, v_ten, v_ok, v_vbn, v_fref, v_ckr, v_ckrd, v_cp, v_cn, v_ck8,
     i_u, i_ccb, i_ddb, i_ccr, i_ddr, v_qp, v_qn) = d[:, 1:19].T
    if t[-1] < T_END * 0.999:
        fail("transient stopped early")

    # ten and bias_ok edges
    tten, rise_ten = crossings(t, v_ten, vdd / 2)
    ten_up = tten[rise_ten]
    ten_dn = tten[~rise_ten]
    if len(ten_up) != 2 or len(ten_dn) != 1:
        fail(f"ten has {len(ten_up)} rising and {len(ten_dn)} falling edges, expected 2 and 1")
    tok, rise_ok = crossings(t, v_ok, vdd / 2)
    ok_up = tok[rise_ok]
    ok_dn = tok[~rise_ok]
    if len(ok_up) != 2 or len(ok_dn) != 1:
        fail(f"bias_ok has {len(ok_up)} rising and {len(ok_dn)} falling edges, expected 2 and 1")
    bias_ok_ns = max(ok_up[k] - ten_up[k] for k in range(2)) * 1e9

    # steady state while on, before standby entry
    t_on0, t_on1 = T_ON
    vbn_v = avg(t, v_vbn, t_on0, t_on1)
    unit_ua = avg(t, i_u, t_on0, t_on1) * 1e6

    # edges: FREF, q0c (differential), ckr_cml (differential), ckr, ckrd
    tf, rf = crossings(t, v_fref, vdd / 2)
    fref_up = tf[rf]
    tq, rq = crossings(t, v_qp - v_qn, 0.0, 0.1)
    q_up = tq[rq]
    tcm, rcm = crossings(t, v_cp - v_cn, 0.0, 0.1)
    tc, rc = crossings(t, v_ckr, vdd / 2, 0.2 * vdd)
    ckr_up, ckr_dn = tc[rc], tc[~rc]
    td, rd = crossings(t, v_ckrd, vdd / 2, 0.2 * vdd)
    ckrd_up, ckrd_dn = td[rd], td[~rd]
    if len(ckr_up) < 15:
        fail(f"only {len(ckr_up)} CKR pulses")

    # q0c rising to each ckr_cml edge while running (tails on and bias_ok high, q0c running in the bench)
    run = np.zeros_like(tcm, dtype=bool)
    for k in range(2):
        end = ten_dn[0] if k == 0 else T_END
        run |= (tcm > ok_up[k]) & (tcm < end)
    d_rise, d_fall = [], []
    for tt, up in zip(tcm[run], rcm[run]):
        prev = q_up[q_up < tt]
        if len(prev):
            (d_rise if up else d_fall).append(tt - prev[-1])
    d_rise, d_fall = np.array(d_rise), np.array(d_fall)
    if len(d_rise) < 15 or len(d_fall) < 15:
        fail(f"{len(d_rise)} rising and {len(d_fall)} falling ckr_cml edges while running")
    # ckr_cml to ckr, each CKR edge from the ckr_cml edge before it
    d_cmos = []
    for tt in tc:
        prev = tcm[tcm < tt]
        if len(prev) and tt - prev[-1] < 2e-9:
            d_cmos.append(tt - prev[-1])
    d_cmos = np.array(d_cmos)
    # ckr to ckrd
    dl_rise = np.array([ckrd_up[ckrd_up > tu][0] - tu for tu in ckr_up if len(ckrd_up[ckrd_up > tu])])
    dl_fall = np.array([ckrd_dn[ckrd_dn > tu][0] - tu for tu in ckr_dn if len(ckrd_dn[ckrd_dn > tu])])
    dl = np.concatenate([dl_rise, dl_fall])
    # FREF rising to CKR and to CKRD rising
    f_ckr = np.array([tu - fref_up[fref_up < tu][-1] for tu in ckr_up if len(fref_up[fref_up < tu])])
    f_ckrd = np.array([tu - fref_up[fref_up < tu][-1] for tu in ckrd_up if len(fref_up[fref_up < tu])])

    runts = short_pulses(t, v_ckr, vdd, 3e-9) + short_pulses(t, v_ckrd, vdd, 3e-9)
    # CKR pulses while the tails were off or before bias_ok: must be none
    early = int(np.sum((ckr_up > ten_dn[0]) & (ckr_up < ok_up[1])) + np.sum(ckr_up < ok_up[0]))
    first = [ckr_up[ckr_up > ok_up[k]][0] - ten_up[k] for k in range(2)]
    # the CKR pulse in progress when ten fell: its width
    cut = [tu for tu in ckr_up if tu < ten_dn[0]][-1]
    cut_w = ckr_dn[ckr_dn > cut][0] - cut

    # power
    stby_uw = (vcc * avg(t, -i_ccb, T_SB[0], T_SB[1]) + vdd * avg(t, -i_ddb, T_SB[0], T_SB[1])) * 1e6
    stby_rt_uw = (vcc * avg(t, -i_ccr, T_SB[0], T_SB[1]) + vdd * avg(t, -i_ddr, T_SB[0], T_SB[1])) * 1e6
    p_bias = vcc * avg(t, -i_ccb, t_on0, t_on1) + vdd * avg(t, -i_ddb, t_on0, t_on1)
    p_rt = vcc * avg(t, -i_ccr, t_on0, t_on1) + vdd * avg(t, -i_ddr, t_on0, t_on1)

    print(f"devices = {n_dev}")
    print(f"vbn_v = {vbn_v:.4f}")
    print(f"unit_ua = {unit_ua:.1f}")
    print(f"bias_ok_ns = {bias_ok_ns:.2f}")
    print(f"ckr_delay_ps = {d_rise.max() * 1e12:.1f}")
    print(f"ckr_delay_min_ps = {d_rise.min() * 1e12:.1f}")
    print(f"ckr_fall_ps = {d_fall.max() * 1e12:.1f}")
    print(f"ckr_fall_min_ps = {d_fall.min() * 1e12:.1f}")
    print(f"ckr_cmos_ps = {d_cmos.max() * 1e12:.0f}")
    print(f"ckr_cmos_min_ps = {d_cmos.min() * 1e12:.0f}")
    print(f"ckrd_ns = {dl.mean() * 1e9:.3f}")
    print(f"ckrd_min_ns = {dl.min() * 1e9:.3f}")
    print(f"ckrd_max_ns = {dl.max() * 1e9:.3f}")
    print(f"fref_ckr_ns = {f_ckr.max() * 1e9:.3f}")
    print(f"fref_ckrd_ns = {f_ckrd.max() * 1e9:.3f}")
    print(f"ckr_runts = {runts}")
    print(f"ckr_pulses = {len(ckr_up)}")
    print(f"ckr_early = {early}")
    print(f"ckr_first_ns = {max(first) * 1e9:.1f}")
    print(f"ckr_cut_pulse_ns = {cut_w * 1e9:.2f}")
    print(f"standby_uw = {stby_uw:.1f}")
    print(f"standby_rt_uw = {stby_rt_uw:.2f}")
    print(f"power_mw = {(p_bias + p_rt) * 1e3:.3f}")
    print(f"bias_mw = {p_bias * 1e3:.3f}")
    print(f"retimer_mw = {p_rt * 1e3:.3f}")


if __name__ == "__main__":
    main()
