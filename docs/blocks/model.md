# SUSTEP behavioural loop (model/)

The loop closed on behavioural blocks fitted to the transistor blocks at each corner, with the product logic
(`rtl/`) in the loop through ngspice's `d_cosim`. It is the sign-off bench `model` (rows bandwidth, phase_margin,
relock, switch_ff, switch_no_ff, lock_flag): one command bench with every block in `cell`, run at each corner.
The same harness (`model/ctrl_cosim.sp`) serves the transistor loop (`benches/loop.py`). Ports, levels and
meanings are those of `docs/blocks.md`.

    signoff sim signoff/sustep.toml model --corner typ      # 18 to 22 CPU-minutes a corner, runs A, B, C side by side
    python3 model/plot.py build/signoff/sustep.sim.model/spec/model/typ docs/blocks/model_lock.png

## Files

| file | what |
|---|---|
| `model/run.py` | the bench: measures the blocks, writes the fit into the model's card, runs the loop, prints the figures |
| `model/dco_fit.sp` | deck: dco_core + dco_buf + bias as the loop has them, period (12 digits) and phase crossings at a list of codes (one transient a code, `alterparam`/`reset`) |
| `model/retimer_fit.sp` | deck: the retimer cell from an ideal CML q0 and fref_buf: q0 → ckr_cml → ckr → ckrd |
| `model/dco.va` | Verilog-A DCO: dco_core + dco_buf + the CML counter's outputs, the fitted period law, phase by `ddt` |
| `model/tdc.sp`, `model/retimer.sp`, `model/cntreg.sp`, `model/bias.sp` | behavioural blocks (XSPICE), ports of the cells |
| `model/ctrl_cosim.sp` | the logic's harness: adc_bridges at VDD/2, d_cosim (Icarus), dac_bridges to 0/VDD |
| `model/loop.sp` | deck template of the loop; `model/run.py` fills it |
| `model/model.mk` | builds `dco.osdi` (OpenVAF) and `sustep_cosim.vvp` (Icarus); the bench builds into its run folder |
| `model/plot.py` | run A of a run folder as a PNG |

## What the bench measures (transistors, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`)

All decks run with `benches/lib/tune.py`'s OPTIONS, RSHUNT and TMAX (the loop deck's settings, so the gains the
model is fitted to are the ones the transistor loop simulates).

1. **DCO periods** (`model/dco_fit.sp`, 7 ns a code): fine 128 in bands 8, 16, 24 and 31; a quadratic in the band
   through them predicts the band of N·100 MHz for N = 18, 23, 24, 28 and 32 (the rows' set points and run C's);
   each of those bands at fine 0, 64, 128, 192 and 255. A band whose fine code for the target falls outside
   32..224 is replaced by its neighbour (measured too). The period is the mean of six cycles of ph0 − ph3 from
   1.5 ns on (at typ, band 25, within 0.01% of the mean over 5 to 9 ns), printed with 12 digits (`print`: meas
   keeps 7 digits of each crossing, 0.1 ppm of the period; `echo` gave 6, 5 ppm). The codes go to two or three
   decks side by side, split by band.
2. **TDC thresholds**: in the same transients, the rising and falling crossings of the three buffered pairs
   ph(k) − ph(k+3) in cycles after pair 0's rise (at the N = 32 band, fine 128).
3. **Temperature law** (beside the QOFF deck): the N = 32 band at fine 128 at two more temperatures, 20 C down and
   20 C up (at 125 C: 20 and 40 C down; at −40 C: 20 and 40 C up); the quadratic through the three points gives
   tc (the slope at the corner) and tc2. The ring's slope is not the same on both sides (rhigh's second-order
   coefficient, review R46): at typ +55.2 ppm/K from 27 to 7 C and +16.5 ppm/K from 27 to 47 C.
4. **Counter delay and QOFF**: `benches/lib/tune.py: qoff()` (dco_core, dco_buf, cml_counter at the N = 32 code):
   where q0 toggles after ph0 − ph3 rises; the lag in seconds is the model's `tq`.
5. **Retimer delays** (`model/retimer_fit.sp`): q0's rise to ckr_cml (tcq), ckr_cml to ckr (tcmos), ckr to ckrd
   (tdly), means of rising and falling edges, with q0 at the N = 32 frequency.

These are written into the model DCO's `.model` card and the retimer's parameters in the run folder's decks.

## The DCO (model/dco.va)

The ring's period is R·C and both banks add capacitance, so the period, not the frequency, is near linear in
the codes (review R7). The model reads like the law:

    Tfit(b, f) = tb0 + tb1·b + tb2·b² − kf·(f − 128)          every band: the quadratic through the bands at fine 128
    Tk(f)      = band sk as measured at fine 0, 64, 128, 192, 255, linear between those codes
    T(b, f)    = Tfit(b, f) + Σk max(0, 1 − |b − sk|)·(Tk(f) − Tfit(sk, f))       exact at a measured band
    T          = T(b, f)·(1 + tc·V(dt) + tc2·V(dt)²)          V(dt): temperature change since the fit, K
    dφ/dt      = on(ten) / T                                  phase in cycles on an internal node, by ddt

Pair k of the ring phases rises at φ = rk and falls at φ = fk (the measured thresholds, r0 = 0):
D = tanh(ksh·(sin(2π(φ − ck)) − sk)) with ck = (rk + fk)/2 − 1/4, sk = cos(π(fk − rk)); ph(k) = vcm + vsw/2·D,
ph(k+3) = vcm − vsw/2·D. The counter's bits are smooth square waves of φ − tq/T: q0 = ⌊x⌋ mod 2, q0b = q0 half a
cycle on (the master latch), q(k) = ⌊x/2^k⌋ mod 2, ckv8 = q2. `ten` low stops φ. OpenVAF is continuous-time only
(no cross, timer, transition, absdelay), so nothing else is in the model; the deck sets the step (10 ps since the section on run length below; 5 ps before).
Up to six measured bands (s0..s5) are exact in the card.

## The loop runs (model/loop.sp)

FREF 100 MHz (0/VDD, 100 ps edges, rising at 2 ns + k·10 ns) through 50 Ω into 50 fF; the DCO; tdc, retimer
(fitted delays), cntreg, bias; the logic by d_cosim. Power-up in standby with RESET_N low; SPI (SCLK 1 GHz: the
port is zero-delay RTL here) writes the set points' table, QOFF and CTRL; STANDBY falls; the logic computes the
gains (about 45 FREF periods a set point after the last write), loads the set point and closes the loop.

Note: the logic's start-up band search is not built yet. As the transistor loop bench does, the table (band,
C_mid at fine 128 and dC = C(192) − C(64), counted over 64 reference periods) is restored over SPI from the
bench's own DCO measurement; no QOFF is written (the logic learns it at a set point's first load); the logic
computes the gains and the feed-forward from them.

- **Run A** (set points 32 and 24, feed-forward on): lock at N = 32; a 200 ns standby during which V(dt) ramps
  by 20 C in the direction whose period change is the larger (of those inside −40..125 C: down at typ and at 125
  C, up at −40 C), relock; a second standby back to the fit's temperature, relock; N = 32 → 24 and a 4 µs
  record; then FREF phase-modulated (half a DCO cycle of phase) at the bandwidth estimated for N = 24, 5.5
  modulation periods.
- **Run B**: the same lock and switch with feed-forward off (CTRL.FF_EN = 0 from the start).
- **Run C** (set points 18, 23, 28 and 32, feed-forward on): the N pins at 18 from the wake, 23 at 1.4 µs, 28 at
  2.1 µs and 32 at 2.8 µs: the first load of each, in which the logic learns that set point's QOFF (the product
  learns every set point's at start-up, architecture "Calibration per set point"; the logic as built learns it at
  the first load); then, from 3.8 µs, every ordered pair of the four once (32 → 18 → 23 → 28 → 32 → 23 → 18 →
  28 → 23 → 32 → 28 → 18 → 32), each held 1.5 µs. At each of these twelve switches FREF's phase steps by 0.382 of
  the new set point's TDC step (in the low half after the pins change, FREF from a B-source with a PWL delay), so
  the switches start from different places in the TDC's zero step.

Runs A, B and C run side by side, one ngspice of one thread each. Each writes its data with 12 digits
(`numdgt`): the DCO's phase, up to 10⁵ cycles in run C, to 10⁻⁷ cycle, so 1 ppm of a reference period shows (8
digits gave ±4 ppm a period at N = 24 in a 10 µs run).

Figures, sampled once a reference period 4 ns after FREF rises (the logic's outputs change on CKRD's fall):

| figure | meaning |
|---|---|
| `relock_ns` | the worse direction: STANDBY low to \|phe\| ≤ 1 TDC step with the loop closed, for good (to the next event) |
| `settle_ff_ns`, `settle_noff_ns` | switch to the end of the last reference period whose mean frequency (the model's phase advance over the period) is off 2.4 GHz by more than 100 ppm, in the 4 µs record |
| `lockflag_ns` | the latest of LOCK's last rise after each standby exit and after the switch (LOCK high at the window's end) |
| `phe_pm1_last2us` | readings of ±1 in the last 2 µs of the 4 µs record (review R21); `phe_big_last2us` larger ones |
| `switch_A_B_ns`, `switch_A_B_lock_ns` | run C: the switch from N = A to B, settled as `settle_ff_ns` (100 ppm) to the next switch, and LOCK's last rise in that time (nan: the last period still off, or LOCK not high at its end); `first_A_B_…` the same for the first loads |
| `switch_all_max_ns` | the longest of the twelve `switch_A_B_ns` (nan if one is nan) |
| `tc_ppm_k`, `tc2_ppm_k2`; `tc_up_ppm_k`, `tc_down_ppm_k`; `relock_dtemp_k` | the temperature law; the measured secant slopes 20 C up and down (where inside −40..125 C); the relock's temperature step |
| `latency_worst_ns_nN`, `latency_run_max_ns_nN`, `latency_ns_nN` | the latency by the worst phase of ckv8, the longest measured at the code change at N (runs A and C), and the one used (the longer) |
| `bw_mhz`, `pm_deg` | z-domain, worst of N = 18, 24, 32 (below); `bw_mhz_nN`, `pm_deg_nN` also for N = 23 and 28 |
| `pm_run_h_db`, `pm_run_h_deg` | the phase-modulation check: DCO phase over reference phase (×N) at `pm_run_fm_mhz`, fitted over four modulation periods; `_z` beside them the z-domain prediction at the latency that lock had |

### Bandwidth and phase margin

From the gains the logic computes (Q = 256·(4·C_mid² − dC²)/(12·N²·dC), P = Q·ALPHA, I = Q·RHO with the reset
values 36 and 18 (RHO was 23 before c3ad061): the same integer arithmetic as `rtl/sustep_gains.sv`), the DCO's
gain at the lock code (the slope of the measured period law there), and the latency D from a FREF edge to the fine
code that answers it:

    L(z) = 6·Kdco/fref · (16·P + I/(1 − z⁻¹))/2²⁰ · z^−(m+1)·((1 − τ) + τ·z⁻¹)/(1 − z⁻¹),   D = (m + τ)/fref

The code changes on the fall of ckv8 (DCO/8) after its third rise after CKRD's fall: `rtl/sustep_sdm.sv` takes
CKRD as data on the first rise, loads the word on the second, computes the low half's code from it on the third
and shows it from the fall that follows (review R36: the bench took the third rise, half a ckv8 period short). So
D is CKRD's fall (measured in run A, about 7 ns) plus u·8/f_DCO with u = u0 + 2.5, u0 in (0, 1] the wait for
ckv8's first rise. At N = 24 and 32 ckv8's phase against FREF is fixed by the lock's counter state, so the worst
u = 3.5 is used; where N/8 = p/q in lowest terms ckv8 takes q phases in turn and the worst mean u is
3 + 1/(2q) (3.125 at N = 18). The runs measure D at the code change at every set point they lock (`latency()`:
FREF's rise to the ckv8 fall after the third rise after CKRD's fall, over the last 500 ns of each of run C's holds,
the 600 ns before run A's switch and the last µs of its record). The measured latency moves with each lock's
counter state (at typ, N = 32: 13.60 to 14.87 ns over the four locks of one run C, a hand run on the fit of
6123322's typ run) and at some set points passes the ckv8 bound, since CKRD's fall itself waits up to two DCO
periods for q0 (at typ, N = 23: 17.88 ns measured against 17.43; at slow, N = 18: 21.35 against 21.21). The
z-domain takes, at each N, the longer of the bound and the longest latency measured there. `bw_mhz` is the −3 dB
frequency of L/(1 + L) farthest toward a limit, `pm_deg` the least margin.

## Results of 180354e: the review of the second landing (R35, R36, R37)

    signoff sim signoff/sustep.toml model --corner typ --out build/sim_model_typ     # and slow, fast

Run on 180354e (rtl/ as on 6123322, ALPHA 36, RHO 18), one corner after the other, beside other work on the
machine (load 9 to 16 on 8 cores). "Before" is the same command on 6123322 (the bench as the sign-off run of
1934d8d had it; every figure of that run's table, the last section, came out the same). Bold: a row missed.
The same command at typ on d266129 (180354e merged with main: rtl/ with the reset and register-port repairs of
e85cf3c) printed every figure the same (8.9 minutes of wall time, 860 CPU-s).

| figure | typ before / after | slow before / after | fast before / after | limit |
|---|---|---|---|---|
| bw_mhz N = 18 / 24 / 32 | 4.688 / 3.809 / 3.557 → 4.959 / 3.963 / 3.652 | 4.083 / 4.454 / 4.224 → 4.291 / 4.665 / 4.356 | 3.870 / 4.458 / 3.514 → 4.073 / 4.668 / 3.606 | |
| bw_mhz (row) | 4.6880 → 4.9586 | 4.4545 → 4.6651 | 3.5139 → 4.6680 | 3.0 to 5.0 |
| pm_deg N = 18 / 24 / 32 | 57.94 / 60.25 / 62.33 → 55.98 / 58.94 / 61.36 | 58.41 / 59.22 / 61.44 → 56.55 / 57.78 / 60.36 | 59.10 / 59.71 / 62.54 → 57.37 / 58.23 / 61.55 | |
| pm_deg (row) | 57.937 → 55.981 | 58.407 → 56.546 | 59.102 → 57.374 | ≥ 55 |
| latency used N = 18 / 24 / 32, ns | 18.57 / 16.77 / 14.16 → 20.79 / 18.43 / 15.41 | 19.01 / 17.20 / 14.60 → 21.35 (measured) / 18.85 / 15.83 | 18.33 / 16.53 / 13.92 → 20.55 / 18.19 / 15.18 (measured) | |
| longest measured at the code change N = 18 / 23 / 24 / 28 / 32, ns | 19.77 / 17.88 / 15.62 / 15.55 / 14.56 | 21.35 / 17.87 / 17.27 / 16.38 / 15.47 | 20.26 / 16.92 / 15.58 / 15.86 / 15.18 | |
| ±15% loop gain: bw_mhz range; least pm_deg | after: 2.997 to 6.118; 54.09 | after: 3.420 to 5.761; 55.06 | after: 2.964 to 5.755; 56.09 | |
| phase-modulation check at N = 24: ∠H run (z-domain) | −90.3° (−88.4°) → −92.5° (−91.1°) | −96.9° (−93.6°) → −98.3° (−101.0°) | −94.2° (−91.7°) → −95.8° (−97.4°) | |
| temperature: period change 20 C down / up, ppm (slope, ppm/K) | up only: +322 (+16.1) → −1103 (+55.2) / +329 (+16.5) | down only: +782 (−39.1) → +780 (−39.0), 40 C down +841 | up only: −528 (−26.4) → −528 (−26.4), 40 C up −1126 | |
| relock step; relock_ns first / back | +20 C: 133 / 133 → −20 C: 283 / 303 | −20 C: 203 / 133 → −20 C: 133 / 133 | +20 C: 133 / 133 → +20 C: 133 / 133 | |
| relock_ns (row) | 133 → 303 | 203 → 133 | 133 → 133 | ≤ 600 (stretch 300) |
| lockflag_ns (row) | 653.5 → 653.5 | 653.5 → 653.5 | 653.5 → 653.5 | ≤ 1000 |
| settle_ff_ns (row, 32 → 24) | 789.5 → **1339.5** | **1139.5** → 729.5 | 389.5 → 389.5 | ≤ 1000 |
| settle_noff_ns | 2879.5 → 2589.5 | 2409.5 → 2529.5 | 1299.5 → 1669.5 | printed |
| run C: switch_all_max_ns (pair) | after: 1359.5 (18 → 28) | after: 709.5 (32 → 18) | after: 829.5 (18 → 28) | (≤ 1000, review R35) |
| run C: switches over 1 µs | after: 28 → 32 1129.5, 18 → 28 1359.5, 23 → 32 1249.5 | none | none | |
| bench wall time; CPU (fit decks, runs A / B / C) | 10.1 → 10.5 min; 12.4 → 18.0 min (392 s; 176 / 119 / 392 s) | 10.3 → 13.4 min; 12.2 → 22.0 min (513 s; 208 / 130 / 467 s) | 10.7 → 11.3 min; 12.3 → 19.3 min (534 s; 174 / 99 / 349 s) | 30 min |

Run C, every switch (`switch_A_B_ns`, ns to 100 ppm; LOCK rose 423.5 ns after each):

| switch | 32→18 | 18→23 | 23→28 | 28→32 | 32→23 | 23→18 | 18→28 | 28→23 | 23→32 | 32→28 | 28→18 | 18→32 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 89.5 | 199.5 | 209.5 | **1129.5** | 159.5 | 169.5 | **1359.5** | 89.5 | **1249.5** | 309.5 | 209.5 | 239.5 |
| slow | 709.5 | 269.5 | 459.5 | 239.5 | 649.5 | 159.5 | 199.5 | 159.5 | 199.5 | 239.5 | 169.5 | 689.5 |
| fast | 499.5 | 159.5 | 599.5 | 369.5 | 239.5 | 289.5 | 829.5 | 729.5 | 159.5 | 669.5 | 619.5 | 239.5 |

The first loads of the tour (`first_A_B_ns`: 18 → 23, 23 → 28, 28 → 32, each learning QOFF) took 319.5 / 609.5 /
nan at typ, nan / nan / 319.5 at slow and 519.5 / nan / 699.5 at fast (nan: a period still off 100 ppm at the
end of the 0.7 µs or 1 µs hold). An earlier run of the same bench with the tour 0.6 µs longer (commit dcc3733,
the same fit) gave other switches over 1 µs: 32 → 23 at typ (1099.5 ns) and 18 → 28 at slow (1329.5 ns); fast
979.5 ns at most. Which switches miss moves with the lock state each one starts from.

- **Bandwidth and phase margin (R36)**: with the latency to the code change every row is still met, closer: at
  typ 55.98° against 55 and 4.959 MHz against 5.0 at N = 18. At 1.15 times the loop gain typ gives 6.12 MHz and
  54.09° and slow 5.76 MHz and 55.06°. From each run's fit and latencies (`model/run.py`'s `loop_gain` and `bw_pm`
  with other reset values, no new simulation), the least margin over N = 18, 24, 32 at typ / slow / fast, and the
  bandwidth range over N and the three corners:

  | ALPHA, RHO | gain × 1 | gain × 1.15 |
  |---|---|---|
  | 36, 18 (now) | 55.98 / 56.55 / 57.37°; 3.61 to 4.96 MHz | 54.09 / 55.06 / 56.09°; up to 6.12 MHz |
  | 36, 16 | 57.26 / 57.94 / 58.79°; 3.54 to 4.90 MHz | 55.24 / 56.31 / 57.36°; up to 6.07 MHz |
  | 34, 17 | 56.57 / 56.98 / 57.74°; 3.36 to 4.55 MHz | 54.94 / 55.74 / 56.69°; up to 5.62 MHz |
  | 32, 16 | 57.09 / 57.34 / 58.02°; 3.12 to 4.17 MHz | 55.73 / 56.35 / 57.21°; up to 5.13 MHz |

  RHO 16 (ALPHA 36) buys 1.3 to 1.4° at every corner and keeps the margin over 55° at +15% gain; ALPHA 32 with
  RHO 16 brings the +15% bandwidth near 5 MHz but the −15% one to 2.6 MHz: no single ALPHA holds the ±15% window
  while the logic's gain estimate spreads the bandwidth 3.65 to 4.96 MHz over N at typ (`signoff/pending`,
  model_gain_spread). rtl/ is unchanged here.
- **Temperature (R37, R46)**: at typ the ring's slope is three times steeper on the cold side, so the relock now
  steps to 7 C and takes 283 ns, and 303 ns back (stretch 300 missed; 600 met). At slow and fast only one side is
  inside −40..125 C; their relock figures are the same direction as before.
- **switch_ff at typ** went from 789.5 to 1339.5 ns with rtl/ unchanged, and at slow from 1139.5 to 729.5: the fit's
  periods moved by up to 5 ppm (12 digits) and run A's history changed (the relock step); with the former +20 C
  step on the new fit, run A alone gave 1279.5 ns (by hand, dcc3733's typ fit). The figure is set by when the last
  ±1 burst of the dead-zone limit cycle comes (docs/failures.md), as run C's twelve switches show.
- Not in the model yet (R37): bias_ok's delay is `model/bias.sp`'s preset 40 ns and the ring starts at full
  amplitude when `ten` rises; neither is fitted from the transistor blocks.

## Results of the former logic (c519efb, 40bc040, c58f182)

`signoff sim signoff/sustep.toml model --corner C --samples 0`, rtl/ of 622d1ff unchanged: typ and slow at
commit c519efb (bandwidth and phase margin then printed to 0.1; slow's margin recomputed to 0.01 from that run's
fit and CKRD timing with the interpolation of commit 40bc040), fast at commit 40bc040; typ again at c58f182
(every figure the same; bw_mhz 4.7171, pm_deg 54.725 at 0.001); the plot is
`model/plot.py` on the typ run folder. Each corner took 14 to 17 CPU-minutes (one thread).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| bands N = 18 / 24 / 32 (lock fine code) | 12 (147) / 20 (66) / 26 (55) | 18 (75) / 24 (121) / 29 (136) | 2 (126) / 12 (120) / 20 (101) | |
| DCO: f(band of N = 32, fine 128); fine gain at N = 32 | 3.2822 GHz; 1.28 MHz/code | 3.1898 GHz; 1.31 MHz/code | 3.2263 GHz; 1.05 MHz/code | |
| DCO: period slope, 20 C away from the corner | +109 ppm/K | +244 ppm/K | +80 ppm/K | |
| TDC: largest step error of the ring's thresholds | 1.8% | 2.4% | 1.4% | |
| QOFF, counter delay tq | 1, 56.9 ps | 1, 82.2 ps | 0, 42.0 ps | |
| retimer tcq / tcmos / tdly | 50 ps / 294 ps / 1.133 ns | 65 ps / 447 ps / 1.389 ns | 39 ps / 215 ps / 0.848 ns | |
| alpha_eff N = 18 / 24 / 32 (plan 0.14) | 0.145 / 0.132 / 0.119 | 0.135 / 0.134 / 0.147 | 0.135 / 0.133 / 0.131 | |
| latency used N = 18 / 24 / 32, ns | 18.9 / 17.1 / 14.5 | 19.0 / 17.2 / 14.6 | 18.3 / 16.5 / 13.9 | |
| bw_mhz N = 18 / 24 / 32 | 4.72 / 3.96 / 3.32 | 4.27 / 4.05 / 4.33 | 4.22 / 3.96 / 3.69 | 3.0 to 5.0 |
| pm_deg N = 18 / 24 / 32 | **54.72** / 56.67 / 58.68 | 55.05 / 56.54 / 58.44 | 55.60 / 57.12 / 59.22 | ≥ 55 |
| phase-modulation check at N = 24: fm; \|H\|, ∠H (z-domain) | 3.8 MHz; −3.37 dB, −95.0° (−2.74 dB, −94.9°) | 3.9 MHz; −2.61 dB, −92.6° (−2.98 dB, −94.1°) | 3.8 MHz; −2.57 dB, −90.0° (−2.99 dB, −91.5°) | |
| relock_ns, +20 C / −20 C | **623** / 443 | 503 / 523 | 533 / 483 | ≤ 600 (stretch 300) |
| LOCK after wake +20 / −20 C, after switch, ns | 933 / 753 / 414 | 813 / 833 / 414 | 843 / 793 / 414 | ≤ 1000 |
| settle_ff_ns | **1609.5** | **3939.5** | **2299.5** | ≤ 1000 |
| settle_noff_ns | 1619.5 | 3149.5 | 1129.5 | printed |
| ±1 readings in the last 2 µs | 0 | 1 | 1 | |
| CPU: DCO fit, QOFF, retimer, run A, run B | 147, 92, 7, 371, 207 s | 187, 114, 10, 338, 219 s | 173, 154, 12, 431, 263 s | |

![run A at typ](model_lock.png)

## Known issues of the former logic (why rows missed then)

- **phase_margin** (with RHO 23: 54.72° at N = 18, typ; 55.05° at slow and 55.60° at fast, both just above 55;
  met at typ and fast since RHO 18, c3ad061, last section): the code answers a FREF edge 1.5 to 1.9 reference
  periods later (CKRD falls about 7 ns after FREF, then the sigma-delta on DCO/8 takes two to three ckv8 periods),
  where the plan assumed one period; and the logic's gain estimate from counts at fine 64 and 192 is the secant of
  a curved fine law, so the loop gain is 0.145 at N = 18 (lock code 147) and 0.119 at N = 32 (lock code 55) against
  0.14. The integral gain RHO is now 18 (ρ = α/32), which buys about 3° at N = 18; a sigma-delta on DCO/4
  (review R21) or loading the word on CKRD's fall shortens the latency and would give more. The bench keeps the
  logic's reset values.
- **relock** (623 ns for +20 C at typ; slow and fast meet 600 ns, 523 and 533 ns; the 300 ns stretch fails everywhere): wake re-aligns the frozen codes and the loop pulls in the drift alone
  (+109 ppm/K of period: 0.22% over 20 C, about 7 fine codes at N = 32); the wake drift measurement and its
  feed-forward (architecture, "Sequences"; `rtl/sustep_loop.sv` case 2) are not built.
- **switch_ff** (1610 ns with feed-forward at typ, 1620 without; 3940 and 3150 at slow; 2300 and 1130 at fast): the feed-forward lands
  the code within a few codes (LOCK 414 ns after the switch), but then the TDC's dead zone makes a limit cycle:
  each ±1 reading kicks the fine word by 2 to 4 codes (600 to 900 ppm for a period), and the sigma-delta on DCO/8
  (3 updates a reference period at 2.4 GHz) leaves a period's mean up to a third of a fine step off: 170 ppm at
  typ where the word sits, and at slow whole stretches of periods at 100.0 ppm, so that any late period decides
  the figure. At typ the record goes quiet (no ±1 reading) about 1.6 µs after the switch. Review R21: a
  sigma-delta on DCO/4 or faster and the dead-zone trim (not built).
- The model has no noise, no ring start-up time and the ring's state in standby is not modelled; TDC thresholds
  and the counter delay are taken at the N = 32 code only; the counter register's delays are the defaults.

## In the sign-off run of b36cccc (the logic of b36cccc: QOFF learned, sigma-delta on both ckv8 edges; the merged cells)

From `.ci/run` on a clean clone (`signoff run signoff/sustep.toml`), model bench at each corner:

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| bw_mhz | 4.8407 | 4.6341 | 4.6312 | 3.0 to 5.0 |
| pm_deg | **54.896** | **54.949** | 55.602 | ≥ 55 |
| relock_ns | 323.0 | 133.0 | 333.0 | ≤ 600 (stretch 300) |
| lockflag_ns | 733.5 | 513.5 | 643.0 | ≤ 1000 |
| settle_ff_ns | **1759.5** | **3459.5** | **2889.5** | ≤ 1000 |
| settle_noff_ns | 2599.5 | 2429.5 | 2499.5 | printed |
| ±1 readings in the last 2 µs | 0 | 2 | 5 | |

The tables above this section are from the former logic (c519efb, 40bc040, c58f182).

## The runs of c3ad061: RHO 18 (the retimer's separate tails of 3a362e9)

    signoff sim signoff/sustep.toml model --corner typ      # RHO 23 at 6fc0832, then RHO 18 at c3ad061
    signoff sim signoff/sustep.toml model --corner slow     # RHO 18 at c3ad061: failed, see below
    signoff sim signoff/sustep.toml model --corner fast     # RHO 18 at c3ad061
    signoff sim signoff/sustep.toml logic                   # at c3ad061: 578 of 578 checks, 0 failures

The RHO 18 typ run was made on the working tree that was then committed unchanged as c3ad061. ALPHA stays 36.
Each corner took 13 to 18 CPU-minutes (one thread).

| figure | typ, RHO 23 | typ, RHO 18 | slow, RHO 18 | fast, RHO 18 | limit |
|---|---|---|---|---|---|
| bands N = 18 / 24 / 32 (lock fine code) | 12 (150) / 20 (75) / 26 (67) | same | not run | 5 (92) / 14 (144) / 22 (66) | |
| alpha_eff N = 18 / 24 / 32 | 0.149 / 0.132 / 0.131 | same | | 0.130 / 0.149 / 0.132 | |
| latency used N = 18 / 24 / 32, ns | 18.56 / 16.76 / 14.15 | 18.55 / 16.75 / 14.14 | | 18.54 / 16.74 / 14.13 | |
| bw_mhz N = 18 / 24 / 32 | 4.844 / 3.967 / 3.715 | 4.688 / 3.808 / 3.557 | | 3.877 / 4.476 / 3.588 | |
| bw_mhz | 4.8442 | 4.6884 | | 4.4757 | 3.0 to 5.0 |
| pm_deg N = 18 / 24 / 32 | 54.87 / 56.95 / 59.04 | 57.95 / 60.26 / 62.35 | | 58.95 / 59.54 / 62.34 | |
| pm_deg | **54.872** | 57.950 | | 58.952 | ≥ 55 |
| relock_ns (+20 C / −20 C) | 323.0 (133 / 323) | 253.0 (133 / 253) | | 253.0 (253 / 243) | ≤ 600 (stretch 300) |
| lockflag_ns (wake +20 / −20 C, switch) | 733.5 (453 / 633 / 733.5) | 723.5 (453 / 563 / 723.5) | | 633.5 (563 / 553 / 633.5) | ≤ 1000 |
| settle_ff_ns | **2989.5** | **2799.5** | | **1159.5** | ≤ 1000 |
| settle_noff_ns | 3799.5 | 3209.5 | | 3509.5 | printed |
| LOCK after the switch without feed-forward, ns | 1903.6 | 2223.5 | | 1113.6 | |
| ±1 readings in the last 2 µs (larger ones) | 1 (0) | 1 (0) | | 0 (0) | |
| first lock at N = 32 before the first standby | no | no | | yes, 1343 ns after wake | |
| phase-modulation check: fm; \|H\|, ∠H (z-domain) | 3.8 MHz; −9.75 dB, −43.2° (−2.88 dB, −92.7°) | 3.7 MHz; −10.19 dB, −46.2° (−2.99 dB, −89.5°) | | 4.3 MHz; −11.37 dB, −65.0° (−2.87 dB, −95.1°) | |

- **slow did not run**: the bench stopped at its retimer fit. `model/retimer_fit.sp` (slow, 125 C): dynamic gmin
  stepping failed, true gmin stepping followed, then `doAnalyses: TRAN: Timestep too small; initial timepoint:
  trouble with xbi.xq:npn13g2_nx_vbic-instance q.xbi.xq.qnpn13g2`; the bench printed `ngspice failed on
  retimer_fit.sp` and the tool `Error: RHS "v(q0c_p)-v(q0c_n)" invalid`. The deck does not depend on RHO; it
  still starts from an operating point, most likely the chance convergence of the retimer with separate tails
  (docs/failures.md, "converges or fails by chance"; not bisected here). Slow's figures with RHO 18 are therefore
  not measured. For comparison, `model/run.py`'s own `loop_gain` and `bw_pm` on the typ and fast runs' `fit.json`
  and CKRD timing give 54.88 and 55.58° with RHO 23, 57.95 and 58.95° with RHO 18 (no new simulation).
- **The phase-modulation check no longer agrees with the z-domain model** (−10 dB against −3 dB, in every run
  above, RHO 23 and 18 alike). In its record phe reads up to ±8 sixths (±9 at fast), past the slip threshold
  (|phe| > 6, `rtl/sustep_loop.sv`) and the filter's ±7 saturation: the check's two DCO cycles (12 sixths) of
  reference phase take the loop out of its linear range. `pm_deg` is the z-domain figure and is not confirmed by
  the transient.
- At typ the first lock at N = 32 did not come before the first standby, with RHO 23 and 18 alike: |phe| stayed
  within 1 from about 1.5 µs after the wake, 300 ns before the standby, short of LOCK's 32 periods. The relock and
  lock-flag figures after it are measured as usual.

## The sign-off run of 698da96 (RHO 18; the retimer fit started from a power-up since c084e81)

From `.ci/run` on a clean clone (`signoff run signoff/sustep.toml`), model bench at each corner; slow's retimer fit,
which stopped at its operating point above, ran from the power-up.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| bw_mhz | 4.6883 | 4.4771 | 4.4757 | 3.0 to 5.0 |
| pm_deg | 57.950 | 58.258 | 58.952 | ≥ 55 |
| relock_ns | 233.0 | 133.0 | 133.0 | ≤ 600 (stretch 300) |
| lockflag_ns | 723.5 | 513.5 | 543.5 | ≤ 1000 |
| settle_ff_ns | **2199.5** | **2079.5** | **1099.5** | ≤ 1000 |
| settle_noff_ns | 3279.5 | 3579.5 | 3589.5 | printed |


## Run length: a 10 ps step and runs A and B side by side (after the sign-off run of 698da96)

The project's own CI on 698da96 failed: the model bench at slow had not finished after its 30 minutes (in the run
above, on this machine, it took 27.9 minutes at slow, with eight other ngspice runs beside it: 1,147 CPU-s, 644 of them
in runs A and B). Two changes, in `model/run.py`:

- The largest step of runs A and B is 10 ps (was 5 ps). The TDC's bridges judge FREF's edge at the analog time
  points, so the sampling instant is late by up to one step: 10 ps is a fifth of the TDC's step (T/6) at 3.2 GHz.
  The step costs half as much (hand runs of the decks of the sign-off run of 698da96 at typ, `ngspice -b` with only
  the step changed: run A 199 / 136 CPU-s at 10 / 20 ps against 408 at 5 ps; run B 140 / 81 against 257).
- Runs A and B run side by side, each one ngspice of one thread.

`signoff sim signoff/sustep.toml model --corner typ` on the working tree committed with this section: 7.9 minutes of
wall time, CPU 146 s (DCO fit), 109 (QOFF), 14 (retimer), 187 (run A) and 122 (run B).

| figure (typ) | 5 ps (sign-off run of 698da96) | 10 ps (this run) | limit |
|---|---|---|---|
| bw_mhz; pm_deg | 4.6883; 57.950 | 4.6908; 57.934 | 3.0 to 5.0; ≥ 55 |
| relock_ns (+20 C / −20 C) | 233.0 (133 / 233) | 333.0 (133 / 333) | ≤ 600 (stretch 300) |
| lockflag_ns | 723.5 | 733.5 | ≤ 1000 |
| settle_ff_ns; settle_noff_ns | **2199.5**; 3279.5 | **2959.5**; 2219.5 | ≤ 1000; printed |
| ±1 readings in the last 2 µs | 1 | 2 | |

The gains, the latency (CKRD's fall 6.71 ns at N = 32 in both) and so bandwidth and phase margin are unchanged. The
figures the dead-zone limit cycle decides move by whole reference periods with the step: relock at −20 C by ten
periods, now past the 300 ns stretch at typ, and settle_ff_ns (still missed) by 76 periods. They moved as much between the
5, 10 and 20 ps hand runs, in no one direction (settle_noff_ns 3279.5 / 2219.5 / 2339.5): the limit cycle, not the
step, sets them, until the dead-zone trim of R8 is built (`signoff/pending`, deadzone_trim).

## Loop gain ±15% and the phase-modulation check at half a DCO cycle (ecbd7c3)

`signoff sim signoff/sustep.toml model --corner typ` on ecbd7c3 (7.2 minutes of wall time; every other figure as in
the 10 ps run above). The bench prints bandwidth and phase margin at 0.85 and 1.15 times the loop gain (review R9),
and its phase-modulation check drives half a DCO cycle (3 TDC steps) of reference phase, where it drove two cycles.

| loop gain | bw_mhz N = 18 / 24 / 32 | pm_deg N = 18 / 24 / 32 |
|---|---|---|
| 0.85 | 3.728 / 3.103 / **2.936** | 59.08 / 60.68 / 62.44 |
| 1 | 4.691 / 3.810 / 3.558 | 57.93 / 60.25 / 62.33 |
| 1.15 | **5.789** / 4.620 / 4.260 | 56.33 / 59.33 / 61.74 |

The ±15% spread leaves the 3 to 5 MHz window at both ends (R9 wants 3.1 to 4.4): the gains the logic computes
already spread 3.56 to 4.69 MHz over N, since its estimate of K'DCO is the secant through fine 64 and 192 of a curved
fine law. The two-point calibration that normalises the bandwidth is not built (`signoff/pending`,
model_gain_spread).

The check now agrees with the z-domain model: at fm = 3.7 MHz, N = 24, |H| = −2.34 dB and ∠H = −92.3° in the run
against −2.86 dB and −90.5° from L(z) at the latency the run measured. With two cycles of reference phase the run
read −10.19 dB, −46.2° (RHO 18, typ, section "The runs of c3ad061"): the phase error passed the slip threshold and the
filter's saturation. pm_deg, the z-domain figure, is now confirmed by the transient within 0.5 dB and 2°.

## The logic's dead-zone trim and quiet lock (merged in 65a5107)

`signoff sim signoff/sustep.toml model --corner typ` on 65a5107 (rtl/ of 7ff9119: the feed-forward error measured
during QOFF learning, the dead-zone trim of R8, quiet bursts; the bench's 10 ps step): bw_mhz 4.6921, pm_deg 57.925,
relock_ns 133 (133 / 133), lockflag_ns 653.5, settle_ff_ns **929.5** (met), settle_noff_ns 3449.5, no ±1 reading in
the last 2 µs, ±15% gain 2.937 to 5.791 MHz, phase-modulation check −2.79 dB, −89.1° (z-domain −3.11 dB, −88.4°);
CPU: run A 172 s, run B 112 s. With the bench's former 5 ps step the same rtl/ gave settle_ff_ns 609.5 / 589.5 /
389.5 ns at typ / slow / fast (branch logic-acq; docs/blocks.md, the logic's section). Slow and fast at 10 ps: the
next sign-off run.

## The sign-off run of 1934d8d (the logic's dead-zone trim, the counter of dca8278, the bias's start-up switch)

From `.ci/run` on a clean clone (`signoff run signoff/sustep.toml`, 78 minutes), model bench at each corner (14, 19
and 20 minutes of wall time at typ, slow and fast, with up to thirteen ngspice runs on eight cores):

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| bw_mhz | 4.6880 | 4.4545 | 3.5139 | 3.0 to 5.0 |
| pm_deg | 57.937 | 58.407 | 59.102 | ≥ 55 |
| relock_ns | 133.0 | 203.0 | 133.0 | ≤ 600 (stretch 300) |
| lockflag_ns | 653.5 | 653.5 | 653.5 | ≤ 1000 |
| settle_ff_ns | 789.5 | **1139.5** | 389.5 | ≤ 1000 |
| ±1 readings in the last 2 µs | 4 | 0 | 9 | |
