# bias: bandgap, V-to-I on a copy of the loads, unit-tail reference, ten and bias_ok

Cell `cells/bias.sp`, ports `standby toff vbn ten bias_ok VCC VDD VSS` (docs/blocks.md). Bench:
`signoff sim signoff/sustep.toml retimer --corner CORNER` (benches/retimer.py, with the retimer).

## What it does

| output | function |
|---|---|
| `ten` | `not(standby and toff)`: a CMOS NAND2 and two inverters on VDD; the last (6u/12u) drives the gates of about 100 tail switches |
| `vbn` | base bias of every unit tail (docs/blocks.md, Tails); a unit tail at `vbn` carries 10 × VBG / R_copy, 0.48 mA at typ; kept up in standby |
| `bias_ok` | `ten` delayed by an RC (rppd 100 kΩ into 0.3 pF cmim, two inverters), ANDed with `ten`: rises about 24 ns after `ten` (typ), falls 0.2 ns after it |

## Circuit and the reasons for its sizes

- **Bandgap** (Brokaw): Q1 npn13G2 Nx=1 and Q2 Nx=8, 10 µA each (ΔVbe = Vt ln 8 across R1 = 5.4 kΩ
  rppd), R2 (rppd, w=1u l=55u) set for a flat VBG: 1.047 to 1.053 V from −40 to 125 C at typ, 1.05 V at
  every corner. The collectors' mirror is sg13_hv_pmos (it holds up to 2.5 V in standby); the follower Q3
  closes the loop from Q1's collector onto the bases. A 0.5 µA rhigh start-up leak into Q1's collector
  removes the all-off state.
- **V-to-I on a copy of the loads**: Q3's emitter load is R_copy, 30 loads of the ring's recipe in series
  (rsil w=1u l=48u + rhigh w=4u l=1.1u, 760 Ω each at typ: rhigh ≈ 1.35 × rsil, zero TC), so Q3 carries
  I_vi = VBG / R_copy = 46 µA (typ). A wide hv PMOS diode (w=40u l=2u, |Vgs| near Vth) keeps Q3's
  collector high enough (forward Vbc ≤ 0.5 V) and mirrors I_vi (w=42u, +5% trim) into the reference leg.
- **Reference leg** (unit tail scaled by k = 10): npn13G2 Nx=1 at I_u/10, ten R_E segments of the unit's own
  geometry (rppd w=1u l=2u each), an always-on switch 1/8 of the unit's width. At a tenth of the current
  density its Vbe is Vt ln 10 lower; a copy of the bandgap's PTAT current (ΔVbe/R1, same rppd) into the
  R_E chain adds Vt ln 10 back (I_x R_chain = Vt ln 8 × 10 R_E / R1 ≈ Vt ln 10), so the unit current
  follows 10 I_vi over temperature. Why scaled: a full 0.5 mA reference leg alone would take 1.25 mW
  in standby, against the plan's 0.5 mW.
- **vbn buffer**: an npn emitter follower from the reference collector (beta helper), 50 µA pull-down
  (rppd 24 kΩ) kept in standby; the tails' base currents (0.7 µA each at typ, 2.1 µA at slow) come from
  it. Loop compensation: 1 pF on the reference collector (Gm ≈ 0.13 mS: about 20 MHz), 5 pF on vbn.
- **bias_ok by an RC, not a replica tail and comparator**: "settled" means within 2% of the final current,
  a few mV on vbn, below any simple comparator's offset; an RC has no threshold to miss and cannot hang.
  Sized at the slow corner (R, C and the inverter threshold all slowest there) to stay well under
  50 ns, and checked at the fast corner to stay longer than the tails' settling there.

## Figures (bench `retimer`, 80 unit tails on vbn, collectors at 1.2 V)

| figure | typ | slow | fast |
|---|---|---|---|
| vbn_v (V) | 1.208 | 1.129 | 1.296 |
| unit_ua (µA) | 482 | 411 | 593 |
| bias_ok_ns (ten rising to bias_ok, worse of two wakes) | 23.6 | 29.2 | 19.1 |
| bias_ok falling after ten (ps) | 182 | 264 | 132 |
| tail_settle_ns (ten rising to the unit within 2%, worse of two wakes) | 10.9 | 23.8 | 3.3 |
| standby_uw (bias, VCC and VDD) | 444 | 379 | 544 |
| bias_mw running (bias only, not the tails) | 0.59 | 0.74 | 0.60 |

Unit current against the load: 482 µA × 760 Ω = 0.366 V (typ), 411 µA × 913 Ω = 0.375 V (slow),
593 µA × 612 Ω = 0.363 V (fast).
The wake (typ): vbn dips 19 mV when the 80 tails switch on and the loop restores it with τ ≈ 7 ns; the
unit is within 2% after 10.9 ns, bias_ok follows at 23.6 ns. At slow the margin is 5.4 ns (23.8 against
29.2 ns).

CML swing of one load at the unit current (DC, hand deck): 0.366 to 0.388 V over all three corners and
−40 to 125 C (rsil/rhigh load, unit current ∝ 1/R_copy).

## Limits of use

- The vbn follower sinks at most its 50 µA pull-down. A tail whose collector sits above about VCC − 0.4 V
  returns avalanche current into vbn instead of drawing base current (−2.5 µA at Vc = 2.5 V, typ); with
  80 such tails vbn was pushed up by 0.2 V (failure note 2). Keep fewer than about 15 tails with
  collectors above 2.1 V on one vbn.
- `vbn` is one net for the whole chip; every tail is gated at its emitter by `ten`.

## Open problems

- Standby 544 µW at fast (−40 C, VCC 2.625 V), above the plan's 0.5 mW for bandgap and kept-alive buffers
  (444 µW typ, 379 µW slow). The vbn follower's 50 µA and the 62 µA reference leg are the largest parts.
- Not run: the `stress` check (lv_max) through this sequence, a VCC power-up ramp (the start-up leak was
  only seen to work from the DC point), the loops' phase margins by AC, mismatch.

Run: `signoff sim signoff/sustep.toml retimer --corner typ|slow|fast` (with the retimer).
