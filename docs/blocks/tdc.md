# tdc: FREF buffer and six sense-amplifier flops

Cell `cells/tdc.sp` (subcircuit `tdc`, children `tdc_sa`, `tdc_inv`), 94 kit devices
(`python3 benches/lib/devices.py cells/tdc.sp`; budget 95). Bench `benches/tdc.py`
(`signoff sim signoff/sustep.toml tdc --corner typ --samples 0`). Ports as in `docs/blocks.md`:

    tdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n
        fref_buf th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD VSS

## Function and timing contract

On FREF's rising edge: th(k) = ph(k) > ph(k+3 mod 6), q0s = q0_p > q0_n, q0bs = q0b_p > q0b_n,
q1s = q1_p > q1_n.

- th(k+3) = not th(k) by that definition, so **three** phase flops decide the whole thermometer:
  flop k (k = 0, 1, 2) compares ph(k) with ph(k+3), and its two output inverters give th(k) and
  th(k+3). Three more flops of the same cell give q0s, q0bs and q1s (their second output drives a
  dummy load equal to a th output's wiring).
- There is no hold latch. Each flop is a StrongARM sense amplifier that holds its decision statically
  (cross-coupled CMOS latch, tail on) for as long as FREF is high.
- **Outputs are valid from at most 1 ns after FREF rises until FREF falls.** The logic captures them
  on CKRD's rising edge, at most about 4.5 ns after FREF's rise (FREF high 5 ns at 100 MHz, 50 % duty).
- **While FREF is low every output reads 0** (both SA nodes reset to VDD, both inverters low): an
  all-zero thermometer, which the logic never captures. At the decision the losing SA node dips
  before it recovers (to 0.74 V at typ on a decisive 0.2 V pp input, above the inverter's threshold);
  only near a tie can it dip far enough to give a short runt on the losing output, inside the 1 ns
  that the contract leaves.
- fref_buf follows FREF (two inverters) and also clocks the retimer.

| pin | direction | supply domain | meaning |
|---|---|---|---|
| fref | in | VDD (CMOS) | reference clock, 100 MHz |
| ph0..ph5 | in | SH level from VDD (0.6 to 0.9 V common mode) | dco_buf's copies of the ring's six phases; one SA gate on each |
| q0_p/n, q0b_p/n, q1_p/n | in | SH level | the counter's first stages |
| fref_buf | out | VDD (CMOS) | buffered FREF, for the retimer |
| th0..th5 | out | VDD (CMOS) | thermometer: th(k) = ph(k) > ph(k+3) at FREF's rise; 0 while FREF is low |
| q0s, q0bs, q1s | out | VDD (CMOS) | q0, q0b, q1 sampled at FREF's rise; 0 while FREF is low |
| VCC | supply | 2.5 V | not used |
| VDD, VSS | supply | 1.2 V, 0 | every device |

## Circuit

- **FREF buffer**: two inverters, NMOS 2u and 16u, PMOS 6u and 48u (L = 0.13 um). Fan-out 8 onto
  stage 2 and about 4 into the load: six clock pins (about 45 fF each), the retimer's input and the
  star's wiring. It drives a star of six identical branches (10 ohm, 5 fF each, wire estimates until
  drawn), so all six flops decide together.
- **Flop** (`tdc_sa`), all six the same, 15 devices:
  - StrongARM sense amplifier, the same core as the nine-flop cell before it. NMOS input pair
    10u/0.5u (the SH common mode leaves a PMOS pair no headroom at 1.14 V). Clocked tail 16u/0.26u.
    Latch: NMOS 8u/0.26u, PMOS 4u/0.26u. Four reset PMOS 2u/0.13u, on the SA nodes and on the pair's
    drains, so nothing of the last decision is remembered.
  - Two output inverters 1u/2u, one on each SA node: each node sees the same load whatever the
    decision.
  - Explicit 2 fF on every internal node (pair drains, tail node, SA nodes, outputs), so that trap
    never meets a node without capacitance.
- **Wiring of the phases**: each phase carries exactly one SA gate (flop k's positive or negative
  input). The six phases are loaded equally, and half as much as with nine flops.
- **Stress**: every device is sg13_lv on VDD, and the inputs stay below 1.15 V (the SH level). No
  terminal pair can exceed VDD (1.26 V at fast).

## How the bench measures (benches/tdc.py)

1. **Chain deck**: bias + dco_core + dco_buf + tdc, with FREF held low (SAs in reset). The counter's
   q inputs sit on a fixed SH level (the counter is not in this bench).
   - The tails run on the bias cell (`cells/bias.sp`, STANDBY = TOFF = 0, review R18) when `bias` is
     in the bench's cell list, otherwise on `benches/lib/bias_ideal.sp`. The bench prints
     `bias_cell = 1` or `0`.
   - A binary search over the band at fine 128 (5 transients, plus the neighbour) picks the band
     whose frequency is nearest 3.2 GHz.
   - One transient then holds fine 64, 128 and 192 in turn. For each code it measures 4 periods of
     the rising crossings of d(k) = ph(k) − ph(k+3) at the tdc's pins, and each phase's swing.
   - At the end FREF rises and the swing is measured again while the six SAs hold their decisions
     (the gates are then at their largest load). `ph_swing_mv` is the least of all these.
   - At fine 128, one period of ph0/ph3 is kept as a Fourier series (9 harmonics).
2. **Offset deck**: the tdc cell is driven pair by pair with that waveform through 50 ohm (the
   follower's 1/gm), with FREF from 50 ohm with 100 ps edges.
   - The three pairs cross together. At edge A each phase flop decides on a rising d(k) (th(k)'s
     edge), and the q flops on their rising pairs. At edge B each phase flop decides on a falling
     d(k), that is a rising d(k+3) (th(k+3)'s edge). That makes nine decisions of six flops.
   - A warm-up edge comes first, so A and B have the same history. FREF is compressed to a 1.6 ns
     cycle (0.8 ns high). The SAs are read 0.2 ns after the aperture guess.
   - Each decision point is found by bisection: 13 transients, each pair's delay against the fixed
     FREF edge moved over ±0.95 T/4 (±74 ps) down to a 0.02 ps bracket. The bisection reads the SA's
     own nodes, which lean the way a near-metastable SA will resolve.
   - The offset is the pin crossing at the flip less the FREF pin's crossing. It is reported about
     the mean of the six thermometer decisions, because the common aperture cancels in every step.
3. **Steps**: step edge k is the crossing of d(k) plus the offset of decision k. `step_err_pct` is
   the largest |step − T/6| / (T/6) over the three codes.
4. **Power**: the VDD energy of one whole FREF cycle (compressed), times 100 MHz. The leakage over
   the rest of a real 10 ns cycle is not counted.
5. `devices`: the tdc's kit devices, counted by `benches/lib/devices.py` in `$SIGNOFF_NETLIST`.

Every deck runs trap with KLU (`.option klu`) at the default trtol. The script falls back to a
labelled fixture (ideal SH sines, `fixture = 1`) when dco_core and dco_buf are absent from
$SIGNOFF_NETLIST; a fixture figure is no sign-off figure.

## Figures

The table is filled from the runs listed below it. Blank means not run.

| figure | typ | slow | fast |
|---|---|---|---|
| step_err_pct (nominal, worst of fine 64/128/192; always at fine 64) | 2.63 | 3.06 | 2.11 |
| step_err at fine 128 / 192, % | 1.21 / 1.06 | 1.52 / 1.17 | 0.89 / 0.91 |
| offset_ps_max (nominal) | 0.009 | 0.000 | 0.010 |
| ph_swing_mv (least of six, FREF high) | 178 | 204 | 148 |
| ph swing with FREF low (SAs in reset), fine 128, mV pp | 197 | 225 | 164 |
| slope of d at its crossing, fine 128 (mV/ps) | 3.30 | 3.81 | 2.74 |
| power_mw at 100 MHz (energy_pj) | 0.21 (2.15) | 0.19 (1.89) | 0.25 (2.50) |
| clk_to_q_ps (FREF pin to a rising output) | 431 | 638 | 318 |
| aperture (FREF pin to decision), ps | 303 | 430 | 226 |
| band, f at fine 128 (GHz) | 25, 3.131 | 28, 3.116 | 20, 3.148 |
| CPU minutes of the bench | 3.5 | 3.4 | 3.7 |
| devices | 94 | 94 | 94 |

Runs (2026-12-20, 13:55 to 14:05 UTC, tails on `bias_ideal`, since `bias` is not yet in the bench's
cell list): `signoff sim signoff/sustep.toml tdc --corner typ --samples 0 -j 1` and
`signoff sim signoff/sustep.toml tdc --corner slow,fast --samples 0 -j 2`.

The same script on the bias cell (typ, by hand: `SIGNOFF_HEADER` = the typ header written by signoff,
`SIGNOFF_NETLIST` = the bench's cells.spice with `cells/bias.sp` appended, `python3 benches/tdc.py`):
`bias_cell = 1`, band 25, 3.121 GHz at fine 128, step_err_pct 2.64, ph_swing_mv 174, power 0.21 mW.

Against the nine-flop cell (287 devices; typ / slow / fast): step_err_pct 2.54 / 2.98 / 2.13,
clk_to_q 551 / 797 / 404 ps, power 0.31 / 0.27 / 0.37 mW, bench 7.1 to 7.8 CPU minutes.

At every corner the steps at fine 64 and 192 show a period-3 pattern (for example 53.5, 53.8,
55.7 ps at typ, fine 64). It comes from the fine bank sitting on p0/p3 only: the ring's own skew, not
the TDC's.

**Mismatch** (row `tdc_mismatch`, mean + 3σ of 30 samples at typ):
**12.28 %** (limit 15, met): mean 6.44 %, σ 1.95 %, samples from 3.52 to 11.13 %; offset_ps_max
averaged 2.0 ps (largest 3.3 ps); least phase swing of all samples 174 mV. Command:
`signoff sim signoff/sustep.toml tdc --corner typ --samples 30 -j 2` (2026-12-20, 14:05 to 15:01 UTC,
tails on `bias_ideal`, 3.5 to 3.7 CPU minutes a sample). The nine-flop cell gave 11.53 % in the whole
sign-off run of commit 9906e5b.

The SA core's mismatch, from hand runs on the nine-flop cell (fixture sine of 5.0 mV/ps, kit
mos_tt_mismatch): one flop's offset σ about 1.0 ps (5 mV) after the latch and tail went to
L = 0.26 um and the pair to 10u/0.5u (1.37 ps at the first sizing). With three phase flops, flop k's
one offset moves th(k)'s edge and th(k+3)'s edge in opposite directions, so each step still holds two
offsets.

## Known issues

- The phases reach the SAs with 148 to 204 mV pp while the SAs hold a decision, 164 to 225 mV with
  FREF low (fast to slow), against the SH level's 250 mV (review R17). Halving the load helped little:
  the ring itself swings about 0.21 V pp, and dco_buf's coupling already keeps 0.94 of it. The fix
  is in dco_core or dco_buf.
- The decision offset (about 1 ps σ a flop at 5 mV/ps, 1.5 ps at the chain's 3.3 mV/ps) is above
  the plan's 1.5 ps at 3σ. The row's limit is on the steps, and that is what the bench judges.
- The chain deck holds FREF low while it measures the crossings, so the SA kickback onto the phases
  at the FREF edge is seen only in the offset deck, through 50 ohm.
- Outputs read 0 while FREF is low and may show a runt on the losing side at the decision: only a
  capture on CKRD (inside FREF's high time) is valid. A FREF duty cycle that leaves less than about
  4.6 ns high breaks the contract.
- No plot of this block is committed yet (decision waveforms and the step errors over samples are the
  candidates).
