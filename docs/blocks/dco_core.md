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
| load | rsil w=2u l=21u (78 Ω) + rhigh w=11.4u l=0.96u (129 Ω) | 0.4 V swing at 2 mA. rhigh/rsil = 1.65 instead of the resistors-only 1.35: the ring at fixed R drifts −280 ppm/K, the load's −280 ppm/K cancels it (R12) |
| band bank | per node and bit: cap_cmim 4.6×4.6 µm (32 fF) × 2^k, sg13_lv_nmos switch w=3u × 2^k, plate rppd 20 kΩ to vb(k) | a set bit turns its switch off (gate nb = not b), frequency rises with b; plate at 0.8 V when off, 0 V when on, so no DC current and ≤ VDD + 0.2 V across any sg13_lv terminal pair |
| band driver | per bit: inverter (nb), rppd 20k/40k divider vb = 2/3·b, 1 pF decoupling | shared by the six nodes |
| fine bank | p0 and p3: one floating plate behind a 1.2 pF cap_cmim, rppd 20 kΩ to vfb = 2/3 VDD; bit k = 2^k sg13_lv_nmos units w=0.15u l=0.15u rfmode=1, gate on the plate, source/drain on f(k) | f(k)=0: Vgs = +0.8 V, inverted (C ≈ Cox); f(k)=1: Vgs = −0.4 V, depleted (≈ 0.4 Cox). One plate a side: one bias resistor, exact binary weights (m), plate nearly still when a bit flips |
| dummies | p1, p4, p2, p5: the fine cell with code 128 hard-wired (128 units depleted, 127 inverted) | stage delays equal at mid code, tracking the MOS corner |
| vfb | rppd 20k/40k from VDD, 2 pF decoupling | 20 µA |
| wire loads | 30 fF on each ring node (15 fF estimated, doubled), 5 fF tail nodes, 1 fF band plates, 10 fF fine plates | remove when the extracted layout replaces the schematic |

Stress: gate–source and gate–bulk of the fine cells 0.8 V ± 0.15 V of coupled swing; junctions at VDD;
band switches: gate 0 to drain 0.8 V ± 0.18 V when off, gate VDD to drain 0 when on. Transients: the
plates follow a ring-node step by up to 0.8 of its size and recover in 20 kΩ × C (up to 30 ns): a
standby entry (ring nodes 2.3 → 2.5 V) lifts them by about 0.16 V; a VCC ramp must be slower than
about 1 µs (not simulated here; the `standby` bench judges row `stress`).

## Bench

Fixture: dco_buf's input on every ring node, one npn13G2 Nx=1 emitter follower with a unit tail
(0.5 mA), on its own supply; tails biased by `benches/lib/bias_ideal.sp`. A `.ic` on p0/p3 starts the ring
at once. f from rising crossings of p0 − p3 over 6 cycles after 2 (tuning) or 16 cycles after 2 (fine
steps), trapezoidal, 50 steps a cycle, every code of a pass in one ngspice session.

## Figures (schematic, wire loads estimated)

`signoff sim signoff/sustep.toml dco --corner CORNER`, once a corner, on this cell:

| figure | typ | slow | fast | limit / target |
|---|---|---|---|---|
| fmin_ghz | 1.237 | 0.997 | 1.629 | ≤ 1.8 (plan: 1.2 typ) |
| fmax_ghz | 4.738 | 3.986 | 5.838 | ≥ 3.2 (plan: 4.6 typ; counter to 7 GHz at fast) |
| overlap_pct | 32.1 | 21.6 | 38.7 | ≥ 20 (plan: 33 typ, 20 slow) |
| fine_step_mhz (worst of mean and carries) | 1.628 | 1.629 | 1.425 | ≤ 2 |
| band near 3.2 GHz, f(128) | 25, 3.145 GHz | 28, 3.159 GHz | 20, 3.151 GHz | |
| fine range at that band | 9.43% | 9.79% | 8.25% | plan ≈ 9.6% |
| mean step / carries 63, 127, 191 (MHz) | 1.16 / 1.20, 1.41, 1.63 | 1.21 / 1.25, 1.43, 1.63 | 1.02 / 1.05, 1.21, 1.42 | |
| f_tc_ppm_k (−40 to 125 C, that band, fine 128) | −135 | −189 | −214 | R12: near 0 |
| power_mw (core, band 16, fine 128) | 15.30 | 14.61 | 16.06 | 15 |
| bench CPU (user) | 11 min 19 s | 10 min 3 s | 12 min 51 s | ≤ 15 min |

Start-up (typ, hand runs, no `.ic`): from the balanced operating point the ring starts on numerical noise,
at once at band 31 and in about 8 ns at band 0 (full swing by 11 ns); after a `ten` step (tails off to
on at 1 ns) the same. A `.ic` on p0/p3 as in the bench starts it in the first cycle.

Transient cost: the core alone (no fixture) costs about 0.4 s CPU a DCO cycle at 50 steps a cycle
(1000 steps in 7.9 s at 3.2 GHz, typ); the band bank is about 40% of that.

![tuning at typ](../img/dco_tuning_typ.png)

## Open points

- The on-state loss of the band switches (ω²C²R_on, up to 1.1 mS against the 5 mS load at band 0) makes
  the period non-additive in the band bits: the low-bit steps are the largest (overlap 25% at typ
  bands 0 to 2, outside 1.8 to 3.2 GHz at typ, inside it at fast where 38.7% was measured).
- The fine bank's local step grows with code (series cmim compression and f ∝ 1/C): carry 191→192 is
  1.4× the mean step.
- f_tc is −135 ppm/K at typ with rhigh/rsil = 1.65; the ring's own drift is not all load.
- The transient cost is high for the 2 µs loop (6400 cycles at 3.2 GHz ≈ 43 CPU-min for the core).
