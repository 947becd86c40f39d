# tdc: FREF buffer and nine sense-amplifier flops

Cell `cells/tdc.sp` (subcircuit `tdc`, children `tdc_saff`, `tdc_inv`). Bench `benches/tdc.py`
(`signoff sim signoff/sustep.toml tdc --corner typ --samples 0`). Ports as in `docs/blocks.md`:

    tdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n
        fref_buf th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD VSS

On FREF's rising edge: th(k) = ph(k) > ph(k+3 mod 6), q0s = q0_p > q0_n, q0bs = q0b_p > q0b_n,
q1s = q1_p > q1_n. Outputs CMOS 0/VDD, held to the next rising edge. VCC is not used.

## Circuit

- **FREF buffer**: four inverters (NMOS 1/3/8/20 um, PMOS 3/9/24/60 um, L = 0.13 um). An even count,
  so fref_buf follows FREF. It drives a star of nine identical branches (10 ohm, 5 fF each, wire
  estimates until drawn) to the nine clock pins, and the retimer.
- **Flop** (`tdc_saff`), all nine the same:
  - StrongARM sense amplifier. NMOS input pair 10u/0.5u, chosen because the SH common mode
    (0.6 to 0.9 V) leaves a PMOS pair no headroom at 1.14 V. Clocked tail 16u/0.26u. Latch: NMOS
    8u/0.26u, PMOS 4u/0.26u. Four reset PMOS 2u/0.13u on the outputs and on the pair's drains.
  - Each SA output drives only one inverter, so the SA nodes see a load that does not depend on
    the held decision.
  - SR latch: weak cross-coupled keepers. Set and reset are each driven both ways (an NMOS pulls
    one node down while a PMOS pulls the other up), and an output inverter drives the logic.
- **Wiring of the phases**: flop k and flop k+3 share the wire pair (ph(k), ph(k+3)) with the
  sides swapped. So each phase carries one positive and one negative SA input: the six phases are
  loaded equally.
- **Stress**: every device is sg13_lv on VDD, and the inputs stay below 1.15 V (the SH level). No
  terminal pair can exceed VDD (1.26 V at fast).
- **Input load per phase pin** (two SA gates, ac at 3.2 GHz, typ, before the last change of the pair
  from 16u/0.3u to 10u/0.5u, which has about the same area): 32 fF with FREF low (reset), 112 fF
  with FREF high (evaluating).

## How the bench measures (benches/tdc.py)

1. **Chain deck**: dco_core + dco_buf + tdc, with FREF held low. The SA inputs are in reset, and the
   counter's q inputs sit on a fixed SH level (the counter is not in this bench).
   - A binary search over the band at fine 128 (5 transients, plus the neighbour) picks the band
     whose frequency is nearest 3.2 GHz.
   - One transient then holds fine 64, 128 and 192 in turn (20 ps ramps between the codes). For each
     code it measures 4 periods of the rising crossings of d(k) = ph(k) − ph(k+3) at the tdc's pins.
   - At fine 128, one period of ph0/ph3 is kept as a Fourier series (9 harmonics).
2. **Offset deck**: the tdc cell is driven pair by pair with that waveform through 50 ohm (the
   follower's 1/gm), with FREF from 50 ohm with 100 ps edges.
   - The three pairs cross together. Edge A decides flops 0, 1, 2 and 6, 7, 8 on rising inputs;
     edge B decides flops 3, 4, 5.
   - A warm-up edge comes first, so A and B have the same history.
   - FREF is compressed to a 1.6 ns cycle (0.8 ns high). The SAs are read 0.2 ns after the
     aperture guess (fref_buf's mid-swing plus 33 ps).
   - Each flop's decision point is found by bisection: 13 transients, with each pair's delay against
     the fixed FREF edge moved, ±0.95 T/4 (±74 ps) to a 0.02 ps bracket.
   - The bisection reads the SA's own outputs (outp − outn), which lean the way a near-metastable
     SA will resolve.
   - The offset is the pin crossing at the flip less the FREF pin's crossing. It is reported about
     the mean of the six phase flops, because the common aperture cancels in every step.
3. **Steps**: step edge k is the crossing of d(k) plus the offset of flop k. step_err_pct is the
   largest |step − T/6| / (T/6) over the three codes.
4. **Power**: the VDD energy of one whole FREF cycle (compressed), times 100 MHz. The leakage over the
   rest of a real 10 ns cycle is not counted.

Until dco_core and dco_buf existed, step 1 ran a labelled fixture: ideal SH sines, 3.2 GHz,
0.25 V pp, 0.75 V common mode, through 50 ohm. The script still falls back to it (printing
`fixture = 1`) when those cells are absent from $SIGNOFF_NETLIST.

## Figures

The table is filled from the runs listed below it. Blank means not run.

| figure | typ | slow | fast |
|---|---|---|---|
| step_err_pct (nominal, worst of fine 64/128/192; always at fine 64) | 2.54 | 2.98 | 2.13 |
| offset_ps_max (nominal; the q flops, +0.3..0.5 ps: one SA on their pair, not two) | 0.40 | 0.54 | 0.32 |
| phase flops' nominal spread (ps) | 0.02 | 0.03 | 0.02 |
| power_mw at 100 MHz (energy_pj) | 0.31 (3.13) | 0.27 (2.74) | 0.37 (3.65) |
| clk_to_q_ps (FREF pin to th, worst of both directions) | 551 | 797 | 404 |
| aperture (FREF pin to decision), ps | 326 | 461 | 241 |
| band, f at fine 128 (GHz) | 25, 3.130 | 28, 3.114 | 20, 3.148 |
| ph swing at fine 128 (V pp), slope of d at its crossing (mV/ps) | 0.191, 3.20 | 0.218, 3.71 | 0.158, 2.66 |
| CPU minutes of the bench | 7.1 | 7.8 | 7.7 |

Runs: `signoff sim signoff/sustep.toml tdc --corner typ|slow|fast --samples 0`, with the cells as
they stood on 2026-12-20 at about 09:20 to 09:45 UTC. The dco_core and dco_buf cells were still
being changed by their authors.

At every corner, the steps at fine 64 and 192 show a period-3 pattern (for example 53.6, 53.9,
55.7 ps at typ, fine 64). It comes from the fine bank sitting on p0/p3 only: the ring's own skew, not
the TDC's.

Mismatch (typ, offset deck on the fixture sine of 0.25 V pp, 5.0 mV/ps, kit mos_tt_mismatch, seeds 1
to 3, 18 phase-flop offsets per design step; hand runs, not the signoff row):

| sizing | sigma of one flop's offset |
|---|---|
| pair 16u/0.3u, tail 8u/0.13u, latch 4u/0.13u | 1.37 ps |
| latch at L = 0.26 um | about 1.2 ps |
| tail at 16u/0.26u | about 1.15 ps |
| pair at 10u/0.5u (this cell) | about 1.0 ps (5 mV) |

The target is 1.5 ps at 3 sigma (0.5 ps sigma). It is **not met**:
- on the fixture's slope (5.0 mV/ps): about 3 ps at 3 sigma;
- on the chain's real slope at typ (3.2 mV/ps): about 1.6 ps sigma, 4.7 ps at 3 sigma.

A step is the difference of two edges. So 1.6 ps per flop gives about 2.2 ps sigma per step, about
4% of T/6. With the six steps' maximum and the ring's own 2.5%, mean + 3 sigma could land near the
15% limit. The row `tdc_mismatch` (30 samples of the whole chain) has not been run.

## Open problems

- Decision offset about 2x the target (see above). Next steps: a larger input pair (W·L about 10 um²,
  at twice the input load), or a preamplifier; find the remaining contributor by per-group
  sensitivity (mm_ok = 0 on one group at a time).
- The SH swing at the tdc's pins is 0.19 V pp at 3.13 GHz (typ), below the level's 0.25 V minimum.
  dco_buf's coupling divider assumes about 16 fF on ph, but the tdc presents 32 to 112 fF. The
  swing lowers the slope, so the offsets in time grow.
- clk_to_q at slow is 797 ps against the 1 ns limit, with nothing left for a near-metastable
  decision. The FREF buffer takes about half of it.
- The chain deck holds FREF low. The SA kickback onto the phases at the FREF edge is seen only in
  the offset deck, through 50 ohm.
