# tdc: FREF buffer and six sense-amplifier flops

Cell `cells/tdc.sp` (subcircuit `tdc`, children `tdc_sa`, `tdc_saq`, `tdc_core`, `tdc_inv`), 88 kit
devices (`python3 benches/lib/devices.py cells/tdc.sp`; dco_buf and tdc together may hold 137: 49 + 88). Bench `benches/tdc.py`
(`signoff sim signoff/sustep.toml tdc --corner typ --samples 0`). Ports as in `docs/blocks.md`:

    tdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n
        fref_buf th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD VSS

## Function and timing contract

On FREF's rising edge: th(k) = ph(k) > ph(k+3 mod 6), q0s = q0_p > q0_n, q0bs = q0b_p > q0b_n,
q1s = q1_p > q1_n.

- th(k+3) = not th(k) by that definition, so **three** phase flops decide the whole thermometer:
  flop k (k = 0, 1, 2) compares ph(k) with ph(k+3), and its two output inverters give th(k) and
  th(k+3). Three more flops of the same core give q0s, q0bs and q1s with one output inverter; the other
  SA node carries a 4.2 fF capacitor for the inverter it lacks.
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
| ph0..ph5 | in | SH level from VDD (0.6 to 0.9 V common mode, 0.25 to 0.5 V pp) | dco_buf's copies of the ring's six phases; one SA gate on each |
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
- **Flop core** (`tdc_core`, 11 devices), the same in all six flops:
  - StrongARM sense amplifier. NMOS input pair 4u/0.5u, two fingers (the SH common mode leaves a PMOS
    pair no headroom at 1.14 V). The pair was 10u/0.5u, but its gates (56 fF while deciding) held the
    phases to 148 to 204 mV (review R17). Each 4u gate loads ph with about 7 fF in reset and 22 fF
    deciding, and dco_buf's preamplifiers raise the slope at the crossing 2.1 to 5 times (8.1 to
    13.9 mV/ps), so the offset in time falls even though the offset in volts grows.
  - Offset, by hand: 24 SAs (the core with 6 fF on each SA node, inputs through 50 Ω at 0.75 V
    common mode) in one deck on the kit's `mos_tt_mismatch`, each decision found by 14 bisection
    transients; a scratch script outside the repository, run on this machine (2026-12-20, 20:38 UTC).
    Driven by a ramp of 9 mV/ps, σ of the decision, expressed in volts at that slope:

    | pair | tail | σ (mV) | σ (ps at 9 mV/ps) | largest of 24 (mV) |
    |---|---|---|---|---|
    | 10u/0.5u | 16u | 3.86 | 0.43 | 8.9 |
    | 4u/0.5u | 16u | 5.75 | 0.64 | 12.1 |
    | 4u/0.5u | 8u | 6.35 | 0.71 | 13.3 |
    | 3u/0.5u | 16u | 7.78 | 0.86 | 17.2 |
    | 2u/0.5u | 16u | 12.11 | 1.35 | 28.4 |
    | 2u/0.5u | 8u | 12.66 | 1.41 | 28.7 |

    With a DC input the 2u pair's σ was 5.7 mV (largest 11.8): the small pair's decision instant itself
    moves with the mismatch, which only a moving input shows. The 2u pair (first cut, commit 5b1b7a4)
    gave the mismatch bench's first sample a 16.2 % step error, with thermometer offsets of ±3 ps.
  - Clocked tail 16u/0.26u. Latch: NMOS 8u/0.26u, PMOS 4u/0.26u. Four reset PMOS 2u/0.13u, on the SA
    nodes and on the pair's drains, so nothing of the last decision is remembered.
  - Explicit 2 fF on every internal node (pair drains, tail node, SA nodes), so that trap never meets
    a node without capacitance.
- **Phase flops** (`tdc_sa`, 15 devices): the core and two output inverters 1u/2u, one on each SA node:
  each node sees the same load whatever the decision.
- **Counter flops** (`tdc_saq`, 13 devices): the core and one output inverter; the other SA node carries
  4.2 fF for the missing inverter's gate. This saved 6 devices for the 137 that dco_buf and tdc may hold.
  The dummy does not match the inverter at every corner: the q flops decide 0.58 ps early at typ,
  1.16 ps late at slow, 1.38 ps early at fast with the first cut's 2u pair (nominal, tdc bench; 6 fF gave
  7.6 ps at slow). The logic
  needs q0s, q0bs and q1s only to within a quarter period (78 ps at 3.2 GHz). With the 4u pair they
  decide 0.61 ps early at typ, 0.41 ps off at slow and 0.87 ps early at fast.
- **Wiring of the phases**: each phase carries exactly one SA gate (flop k's positive or negative
  input). The six phases are loaded equally.
- **Stress**: every device is sg13_lv on VDD, and the inputs stay below 1.15 V (the SH level). No
  terminal pair can exceed VDD (1.26 V at fast).

## How the bench measures (benches/tdc.py)

1. **Chain deck**: bias + dco_core + dco_buf + tdc, with FREF held low (SAs in reset). The counter's
   q inputs sit on a fixed SH level (the counter is not in this bench).
   - The tails run on the bias cell (`cells/bias.sp`, STANDBY = TOFF = 0, review R18): `bias` is in
     the bench's cell list. Without it the script falls back to `benches/lib/bias_ideal.sp`. The bench
     prints `bias_cell = 1` or `0`.
   - A binary search over the band at fine 128 (5 transients, plus the neighbour) picks the band
     whose frequency is nearest 3.2 GHz.
   - One transient then holds fine 64, 128 and 192 in turn. For each code it measures 4 periods of
     the rising crossings of d(k) = ph(k) − ph(k+3) at the tdc's pins, and each phase's swing.
   - At the end FREF rises and the swing is measured again while the six SAs hold their decisions
     (the gates are then at their largest load). `ph_swing_mv` is the least of all these.
   - At fine 128, one period of ph0/ph3 is kept as a Fourier series (9 harmonics).
   - dco_buf and tdc have supplies of their own: `buf_power_mw` is dco_buf's VCC and VDD power over the
     fine-128 window. Last, an operating point with STANDBY = TOFF = VDD (the bias cell turns `ten` low,
     every tail off; FREF low) gives `buf_standby_mw` and `tdc_standby_mw`.
2. **Offset deck**: the tdc cell is driven pair by pair with that waveform through 50 ohm, with FREF
   from 50 ohm with 100 ps edges. (50 ohm was the old followers' 1/gm; the preamplifiers' outputs are
   1.87 kΩ behind 0.49 pF: see Known issues.)
   - The three pairs cross together. At edge A each phase flop decides on a rising d(k) (th(k)'s
     edge), and the q flops on their rising pairs. At edge B each phase flop decides on a falling
     d(k), that is a rising d(k+3) (th(k+3)'s edge). That makes nine decisions of six flops.
   - A warm-up edge comes first, so A and B have the same history. FREF is compressed to a 1.6 ns
     cycle (0.8 ns high). The SAs are read 0.2 ns after the aperture guess (fref_buf's mid-swing plus
     67 ps, the typ figure of the 2u pair; 33 ps for the old 10u pair).
   - Each decision point is found by bisection: 13 transients, each pair's delay against the fixed
     FREF edge moved over ±0.95 T/4 (±74 ps) down to a 0.02 ps bracket. The bisection reads the SA's
     own nodes, which lean the way a near-metastable SA will resolve.
   - The offset is the pin crossing at the flip less the FREF pin's crossing. It is reported about
     the mean of the six thermometer decisions, because the common aperture cancels in every step.
3. **Steps**: step edge k is the crossing of d(k) plus the offset of decision k. `step_err_pct` is
   the largest |step − T/6| / (T/6) over the three codes.
4. **Power**: `power_mw` (also printed as `tdc_power_mw`) is the tdc's VDD energy of one whole FREF
   cycle (compressed), times 100 MHz. The leakage over the rest of a real 10 ns cycle is not counted.
5. `devices`: the tdc's kit devices, counted by `benches/lib/devices.py` in `$SIGNOFF_NETLIST`.

Every deck runs trap with the loop deck's options and node shunts (`benches/lib/tune.py`: OPTIONS,
that is KLU, vntol 1e-5, abstol 1e-10, and RSHUNT, 1 Gohm a node) at the default trtol; the largest step
is 2 ps in the chain's crossing run and 5 ps in the offset deck, under tune.py's 10 ps. The script falls
back to a labelled fixture (ideal SH sines, `fixture = 1`) when dco_core and dco_buf are absent from
$SIGNOFF_NETLIST; a fixture figure is no sign-off figure.

## Figures

Runs: `signoff sim signoff/sustep.toml tdc --corner C --samples 0` on the cells and bench of commit
d8f9b31, one run at a time (2026-12-20: slow 20:41, typ 20:43, fast 20:46 UTC), tails on the bias cell.

| figure | typ | slow | fast |
|---|---|---|---|
| step_err_pct (nominal, worst of fine 64/128/192) | 2.29 | 2.44 | 1.83 |
| step_err at fine 64 / 128 / 192, % | 2.13 / 0.29 / 2.29 | 2.44 / 0.29 / 2.37 | 1.66 / 0.22 / 1.83 |
| offset of the thermometer decisions (nominal), ps | ±0.069 | ±0.0005 | ±0.052 |
| offset_ps_max (nominal; the q flops, see Circuit) | 0.61 | 0.41 | 0.87 |
| ph_swing_mv (least of six, SAs deciding) | 323 | 279 | 387 |
| ph swing with FREF low (SAs in reset), fine 128, mV pp | 386 | 336 | 452 |
| slope of d at its crossing, fine 128 (mV/ps) | 10.59 | 8.11 | 13.90 |
| power_mw (tdc) at 100 MHz | 0.187 | 0.163 | 0.217 |
| tdc_standby_mw | 0.0001 | 0.0003 | 0.0001 |
| buf_power_mw (dco_buf) | 7.95 | 6.33 | 10.52 |
| buf_standby_mw (dco_buf) | 0.0067 | 0.0062 | 0.0084 |
| clk_to_q_ps (FREF pin to a rising output) | 447 | 690 | 325 |
| aperture (FREF pin to decision), ps | 315 | 446 | 235 |
| band, f at fine 128 (GHz) | 26, 3.263 | 29, 3.163 | 20, 3.217 |
| CPU minutes of the bench | 2.7 | 2.3 | 3.4 |
| devices | 88 | 88 | 88 |

Before this change, on the bias cell (typ, `signoff sim signoff/sustep.toml tdc --corner typ
--samples 0` with `bias` added to the cell list, previous cells, 2026-12-20 19:54 UTC): band 25,
3.120 GHz at fine 128, step_err_pct 2.64, ph_swing_mv 174, power 0.215 mW, 3.6 CPU minutes. The previous
cells on `bias_ideal` gave step_err_pct 2.63 / 3.06 / 2.11 and ph_swing_mv 178 / 204 / 148 (typ / slow /
fast).

Steps taken on the way (same command; preamplifier tails 0.25 mA unless named): SA pair 4u/0.5u with
1.35 kΩ loads gave ph_swing_mv 238 at typ; the 2u pair 268 at typ; 1.6 kΩ loads 257 at slow; 1.87 kΩ
loads with 8 fF on o 306 / 264 / 368 (typ / slow / fast, step_err_pct 2.19 / 2.60 / 1.70; commit
5b1b7a4), but the 2u pair failed the offset (above). The final cut goes back to the 4u pair and gives the
preamplifiers 0.375 mA and 1.3 kΩ.

At every corner the steps at fine 64 and 192 show a period-3 pattern (for example 51.6, 51.6,
53.2 ps at typ, fine 64). It comes from the fine bank sitting on p0/p3 only: the ring's own skew, not
the TDC's.

**Mismatch** (row `tdc_mismatch`, mean + 3σ of 30 samples at typ): **13.34 %** (limit 15, met):
mean 7.16 %, σ 2.06 %, samples from 3.87 to 11.25 %; offset_ps_max averaged 1.65 ps (largest 2.59 ps);
least phase swing of all samples 254 mV (mean 292), so the preamplifiers' mismatch takes up to 70 mV
of the nominal 323. Command: `signoff sim signoff/sustep.toml tdc --corner typ --samples 30 -j 1` on
commit d8f9b31 (2026-12-20, 20:49 to 22:20 UTC, about 3 minutes a sample, tails on the bias cell). The
mismatch now includes dco_buf's preamplifiers (chain deck) and is 1.1 points worse than the previous
cells' 12.28 %; the 2u SA pair's first sample alone gave 16.2 %.

The previous cells gave 12.28 % (mean 6.44 %, σ 1.95 %) on `bias_ideal` (2026-12-20, 14:05 to 15:01 UTC).

## Known issues

- **The offset deck still drives the SAs through 50 ohm** (review R17's last point). The phases now come
  from 1.87 kΩ behind 0.49 pF, so the kickback at FREF's edge meets a much higher impedance than in the
  offset deck, and the SA offsets (nominal and in the mismatch samples) are measured without it. The
  fix: drive the offset deck's pins through dco_buf itself (ring-level sources, bias and dco_buf in the
  deck: about twice the deck's devices) or through the coupling network with a pre-distorted source.
  Not done for lack of time; the chain deck (crossings with FREF low) holds the real network.
- The chain deck holds FREF low while it measures the crossings, so the SA kickback onto the phases
  at the FREF edge is seen only in the offset deck.
- clk_to_q at slow is 690 ps against the contract's 1 ns (638 ps with the 10u pair).
- The counter flops' dummy (4.2 fF for an inverter) leaves them 0.4 to 0.9 ps off the phase flops'
  decision instant (nominal).
- Outputs read 0 while FREF is low and may show a runt on the losing side at the decision: only a
  capture on CKRD (inside FREF's high time) is valid. A FREF duty cycle that leaves less than about
  4.6 ns high breaks the contract.
- After a wake the phases' common mode sits about 0.12 V low for a few hundred ns (dco_buf's vref
  recovers through 240 kΩ; estimate, not simulated): the SAs then decide at 0.59 to 0.67 V.
- No plot of this block is committed yet (decision waveforms and the step errors over samples are the
  candidates).
