# dco_core: the DCO core

`cells/dco_core.sp`, bench `benches/dco.py` (`signoff sim signoff/sustep.toml dco --corner CORNER`).
Schematic with estimated wire loads: nothing is drawn yet, so every figure below is a schematic figure and
an extracted ring will run slower (architecture: 0.45 to 0.8 of the bare schematic).

## Circuit

Three-stage differential npn13G2 CML ring. Stage k drives (p(k), p(k+3)) from (p(k−1), p(k+2)), so p(k)
lags p(k−1) by T/6 and p(k+3) is the complement of p(k).

| part | devices | why |
|---|---|---|
| stage | pair npn13G2 Nx=2; tail npn13G2 Nx=4 + rppd w=4u l=2u + sg13_lv_nmos w=16u (4 unit tails, 2 mA) | 2 mA sits at Nx=1's high-injection knee; Nx=2 keeps the gain at slow |
| load | rppd w=4u l=3.62u (252 Ω) in parallel with rhigh w=4u l=3.02u (1088 Ω): 205 Ω at typ, 27 C | 0.4 V swing at 2 mA. rhigh holds 19% of the conductance: the load drifts about −400 ppm/K at 27 C, against the ring's own drift at a fixed load (about −310 ppm/K at typ, of which 0.77 of a load drift reaches f). In parallel rhigh's share grows as it falls with temperature, so the load steepens at hot, where the ring's own drift is steepest; rsil + rhigh in series (before) flattened at hot: −280 ppm/K at slow (R16) |
| band bank | per node and bit: cap_cmim 4.6×4.6 µm (32 fF) × 2^k, sg13_lv_nmos switch w=3u × 2^k, plate rppd 20 kΩ to vb(k) | a set bit turns its switch off (gate nb = not b), frequency rises with b; plate at 0.8 V when off, 0 V when on, so no DC current and ≤ VDD + 0.2 V across any sg13_lv terminal pair |
| band driver | per bit: inverter (nb), rppd 20k/40k divider vb = 2/3·b, 1 pF decoupling | shared by the six nodes |
| fine bank | p0 and p3: one floating plate behind a 1.2 pF cap_cmim, rppd 20 kΩ to vfb = 2/3 VDD; bit k = 2^k sg13_lv_nmos units w=0.15u l=0.15u rfmode=1, gate on the plate, source/drain on f(k) | f(k)=0: Vgs = +0.8 V, inverted (C ≈ Cox); f(k)=1: Vgs = −0.4 V, depleted (≈ 0.4 Cox). One plate a side: one bias resistor, exact binary weights (m), plate nearly still when a bit flips |
| dummies | p1, p4, p2, p5: the fine cell with code 128 hard-wired (128 units depleted, 127 inverted) | stage delays equal at mid code, tracking the MOS corner |
| vfb | rppd 20k/40k from VDD, 2 pF decoupling; while `ten` is high also a 1k/2k divider (rppd 0.77k and 1.85k with an sg13_lv pmos and nmos switch, 0.4 mA) | 20 µA in standby. A wake lowers the ring's common mode by about 0.1 V and the six plates' cmims take about 0.6 pC from vfb: on the 20k/40k divider alone vfb fell 0.1 V and came back with the plates over about 150 ns (13.3 kΩ × 11 pF), and the ring ran 0.7% fast for hundreds of ns after each wake. The run divider (Thevenin 0.67 kΩ) leaves the plates' own 20 kΩ × 1.55 pF |
| wire loads | 30 fF on each ring node (15 fF estimated, doubled), 5 fF tail nodes, 1 fF band plates, 10 fF fine plates | remove when the extracted layout replaces the schematic |

Stress: gate–source and gate–bulk of the fine cells 0.8 V ± 0.15 V of coupled swing; junctions at VDD;
band switches: gate 0 to drain 0.8 V ± 0.18 V when off, gate VDD to drain 0 when on. Transients: the
plates follow a ring-node step by up to 0.8 of its size and recover in 20 kΩ × C (up to 30 ns): a
standby entry (ring nodes 2.3 → 2.5 V) lifts them by about 0.16 V; a VCC ramp must be slower than
about 1 µs (not simulated here; the `standby` bench judges row `stress`). The plates are not yet held at
their bias while the tails are off (review R30): a 20 ns VCC ramp lifts the fine and dummy gates to 1.86 V.

The wake, band 26, fine 22 at typ, the ring with its bias and dco_buf woken in a transient (hand runs of
`benches/lib/tune.py`'s ring deck with STANDBY falling at 0.5 ns, without the counter, TDC and driver; frequency
over 64 cycles from each time):

| after the wake | 20 ns | 40 ns | 60 ns | 90 ns | 120 ns | 160 ns | 250 ns |
|---|---|---|---|---|---|---|---|
| 20k/40k divider alone (cells of 35ccd01), GHz | 3.3063 | 3.3029 | 3.2998 | 3.2958 | 3.2924 | 3.2887 | 3.2832 |
| with the run divider, GHz | 3.2904 | 3.2827 | 3.2791 | 3.2768 | 3.2761 | 3.2759 | 3.2760 |

With the run divider the ring is within 0.03% of its final frequency 90 ns after the wake (the plates' own
20 kΩ and the band plates' vb nodes are what is left) and flat from 120 ns; before, it was still 0.2% off 250 ns
after it. The dco bench prints the same on its own fixture (wake_30ns_ppm and wake_90ns_ppm: the band nearest
3.2 GHz at fine 128, against its frequency from 250 ns): 2799 and 216 ppm at typ (`signoff sim
signoff/sustep.toml dco --corner typ` on the cells of this change).

## Bench

The core runs on the bias cell (`cells/bias.sp`, STANDBY and toff low as in `benches/lib/tune.py`, so ten
is high at the operating point; R18). Fixture: dco_buf's input on every ring node, one npn13G2 Nx=1 emitter
follower with a unit tail; bias cell and followers on their own supplies. A `.ic` on p0/p3 starts the
ring at once. f from rising crossings of p0 − p3 over 6 cycles after 2 (tuning) or 16 cycles after 2
(fine steps, temperature), trapezoidal, 50 steps a cycle and no step above 10 ps (`tune.TMAX`), KLU and
`tune.OPTIONS`/`tune.RSHUNT`, every code of a pass in one ngspice session. The temperature slope is its own
pass: the band nearest 3.2 GHz at fine 128, at the corner's temperature T0 and at T0 − 20 and T0 + 20 C
where inside −40..125 C (typ: both sides; slow at 125 C: 105; fast at −40 C: −20), on one time grid;
`f_tc_ppm_k` is the worse side. The grid matters: at slow the same cell read −11.2 ppm/K when the
temperature points took their step from the point before (987b88d, a tracking grid) and −3.0 on one grid.
Power and standby power are operating points at band 16, fine 128.

## Figures (schematic, wire loads estimated, on the bias cell)

`signoff sim signoff/sustep.toml dco --corner CORNER --samples 0`, once a corner, at commit b8803ea
(cell and bench as committed there; only comments and docs changed since):

| figure | typ | slow | fast | limit / target |
|---|---|---|---|---|
| fmin_ghz | 1.2449 | 1.0354 | 1.5648 | ≤ 1.8 |
| fmax_ghz | 4.7550 | 4.0813 | 5.6466 | ≥ 3.2; ≥ 4.0 at slow (architecture, R18: 25% margin on the schematic) |
| fmax_margin_pct | 48.6 | 27.5 | 76.5 | ≥ 25 at slow |
| overlap_pct | 31.44 | 26.42 | 38.34 | ≥ 20 |
| fine_step_mhz (worst of mean and carries) | 1.6528 | 1.7415 | 1.5857 | ≤ 2 |
| band near 3.2 GHz, f(128) | 25, 3.1584 GHz | 28, 3.2411 GHz | 21, 3.1714 GHz | |
| fine range at that band | 9.43% | 10.09% | 8.60% | |
| mean step / carries 63, 127, 191 (MHz) | 1.168 / 1.192, 1.390, 1.653 | 1.282 / 1.266, 1.464, 1.742 | 1.069 / 1.098, 1.331, 1.586 | |
| f_tc (ppm/K): T0 − 20 side, T0 + 20 side | −34.5 (7 C), −6.8 (47 C) | −3.0 (105 C) | +40.0 (−20 C) | R16: \|TC\| ≤ 30 |
| power_mw (core, band 16, fine 128) | 14.982 | 11.913 | 19.858 | R14: ≤ 15 at typ |
| standby_mw (tails off, codes kept) | 0.0498 | 0.0402 | 0.0614 | |
| bench CPU (user) | 11 min 58 s | 11 min 36 s | 12 min 57 s | |

The power follows the bias cell's unit current (1/R_copy: lower at slow, higher at fast); only typ has a limit.
With the ideal 0.5 mA bias (`benches/lib/bias_ideal.sp`, before R18) the same bench read 15.30 mW at typ.

Before the load change, on the bias cell (commit de1f5dd, rsil + rhigh in series, typ): fmin 1.235, fmax 4.7237 GHz,
overlap 32.51%, fine step 1.6345 MHz, f_tc −86.5 (7 C) and −102.9 ppm/K (47 C), 14.982 mW. Hand runs of the
same deck at one code (band near 3.2 GHz, fine 128, 16 cycles, not the bench) with that load gave −280 ppm/K at
slow (band 29, 105 to 125 C) and −81 ppm/K at fast (band 20, −40 to −20 C).

What the load change costs: the bias cell's R_copy is still the old rsil + rhigh recipe (cells/bias.sp), so the
swing I·R_load no longer holds over corners: from the kit's resistor values (operating points, hand run),
R_load/R_copy against typ at 27 C is 0.976 to 1.001 at typ (−40 to 125 C), 0.93 to 0.94 at slow and 1.03 to
1.09 at fast: the ring swings about 7% less at slow and up to 9% more at fast (cold) than before.

Start-up (typ, hand runs, no `.ic`): from the balanced operating point the ring starts on numerical noise,
at once at band 31 and in about 8 ns at band 0 (full swing by 11 ns); after a `ten` step (tails off to
on at 1 ns) the same. A `.ic` on p0/p3 as in the bench starts it in the first cycle.

Transient cost: the core alone (no fixture) costs about 0.4 s CPU a DCO cycle at 50 steps a cycle
(1000 steps in 7.9 s at 3.2 GHz, typ); the band bank is about 40% of that.

![tuning at typ](../img/dco_tuning_typ.png)

The plot is still the one from the ideal-bias run (before R18); regenerate it from the typ run's table with
`python3 benches/dco.py --plot build/signoff/sustep.sim.dco/spec/dco/typ/tuning.csv docs/img/dco_tuning_typ.png`.

## Open points

- The on-state loss of the band switches (ω²C²R_on, up to 1.1 mS against the 5 mS load at band 0) makes
  the period non-additive in the band bits: the low-bit steps are the largest (overlap 25% at typ
  bands 0 to 2, outside 1.8 to 3.2 GHz at typ, inside it at fast where 38.7% was measured).
- The fine bank's local step grows with code (series cmim compression and f ∝ 1/C): carry 191→192 is
  1.4× the mean step.
- f_tc misses |TC| ≤ 30 ppm/K at typ (−34.5, cold side) and fast (+40). The slope depends on the band, most of
  all at slow: hand runs at slow (105 to 125 C, fine 128, rhigh l=2.93u instead of 3.02u: a 3% larger rhigh share) read +67, +10
  and −53 ppm/K at bands 27, 28 and 29, and at typ band 29 reads 80 to 100 ppm/K below band 25. Cause: the
  band switches that are on (Ron ~0.3 kΩ at typ, more at slow and hot) put ωR_onC ≈ 0.2 to 0.4 in series with
  each 32 fF cell; R_on rises with temperature, the cell's effective capacitance falls, and the more cells are
  on, the more positive the slope. One load share cannot cancel a slope that moves with the band (and so with
  the corner, since the band that holds 3.2 GHz is 21 at fast, 25 at typ, 28 at slow); the typ curve also
  bends (−34.5 on the cold side, −6.8 on the hot). Open: a band switch whose R_on does not drift (gate drive
  near the zero-TC point, or a band-dependent slope table for the logic's wake drift feed-forward).
- The swing now follows R_load/R_copy (−7% at slow, +9% at fast, cold), see above; cells/bias.sp's R_copy could
  copy the new load (rppd ‖ rhigh) to hold it, but the current's TC then changes and the rhigh share must be
  set again.
- The transient cost is high for the 2 µs loop (6400 cycles at 3.2 GHz ≈ 43 CPU-min for the core).
