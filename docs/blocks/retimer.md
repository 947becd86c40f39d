# retimer: FREF retimed on q0, the logic's clock CKR

Cell `cells/retimer.sp`, ports `fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD VSS`
(docs/blocks.md). Bench: `signoff sim signoff/sustep.toml retimer --corner CORNER` (benches/retimer.py).

## Signal path

```
fref_buf ─► 80 ps delay ─► AND en_q ─► two switched unit tails (CMOS-to-CML) ─► CML master-slave flop ─►
            clocked by q0c's rising edge (followers shift q0c one Vbe for the clock pairs)
─► CML AND (buffer tail while en_q, a force tail on ckr_cml_p while not en_q) ─► ckr_cml_p/n
─► followers ─► hv NMOS pair, lv PMOS mirror (VDD) ─► ckr_c ─► hold latch (open while bias_ok) ─► AND en_q ─► ckr
ckr ─► two RC sections (rppd 6.3 kΩ into 0.15 pF cmim each, the second fed inverted) ─► ckrd
```

- **CMOS to CML**: the input needs no level shifter: two unit tails whose emitter switches take `d` and
  `not d` steer 0.5 mA into one of two CML loads (0.38 V swing, common mode as any CML node).
- **Flop**: classic two-level ECL master-slave (npn13G2 Nx=1, unit tails). The clock pairs' emitters sit at
  about 0.8 V, the tail collectors 0.2 V above their saturation edge (unit tail current within 1% down to
  Vce = 0.6 V at slow, measured).
- **CML to CMOS**: followers put ckr_cml at 1.66 / 1.28 V onto an sg13_hv_nmos pair (the only devices here
  whose gates may see 2.5 V); the drains stay under lv PMOS loads on VDD. M_b is 1.5 × M_a, so equal inputs
  (all tails off: both sides near VCC) read as a low; with the pair's bias off a weak PMOS holds `ya` high,
  i.e. ckr_c low.
- Loads: the ring's recipe, rsil w=1u l=48u + rhigh w=4u l=1.1u (760 Ω at typ).
- **ckrd**: two RC sections (τ ≈ 1 ns), the second fed through an inverter so that every edge crosses one
  section rising and one falling and the inverters' threshold offsets cancel; τ is a fifth of a CKR half
  period, so the delay does not depend on the previous pulse. Alone (hand deck): 2.15 ns typ, 2.78 ns slow,
  1.63 ns fast.

## Enable (review case 3)

- `run`: a three-stage shift register of ones clocked by ckv8's rising edge, cleared while bias_ok is low:
  high after bias_ok and three ckv8 rising edges.
- `en_q`: `run` through a latch that is transparent only while `g = nor(fref_buf, fref_buf delayed 2 ns)` is
  high, i.e. from 2 ns after FREF falls until FREF rises. By then the flop's output is low too (it lags
  fref_buf by at most one q0 period plus clk-to-q). D uses fref_buf delayed 80 ps, so that en_q has settled
  before D can rise.
- `ckr_cml` is forced low (p below n by 0.38 V) while en_q is low; `ckr` = (ckr_c held while bias_ok is
  low) and en_q. When ten falls (bias_ok at once), a CKR pulse in progress is not cut by the tails going off
  or by q0c stopping: it ends when en_q closes, at least 2 ns after FREF falls.
- The retimer's own tails are gated by `ten or en_q`: they stay on until the enable has closed, at most one
  FREF period after ten falls.

## Figures (bench `retimer`; q0c ideal CML at 1.62 GHz, 20 MHz off 16 × FREF so that FREF's phase sweeps
the q0 period; toff rises 1.5 ns after a FREF edge, with CKR high, so ten falls in the middle of a CKR pulse)

Typ and slow ran with STANDBY falling at 263.3 ns, fast at 263.0 ns (at 263.3 ns the fast corner stops on
'Timestep too small', see the failure notes); the bench now has 263.0 ns.

| figure | typ | slow | fast |
|---|---|---|---|
| ckr_delay_ps (FREF rising to ckr rising, worst / least) | 1207 / 713 | 1479 / 985 | 997 / 502 |
| ckr_cml_delay_ps (FREF rising to ckr_cml rising, worst / least) | 843 / 349 | 976 / 482 | 713 / 220 |
| ckrd_ns (ckr to ckrd, mean; least / most) | 2.155 (2.144 / 2.184) | 2.789 (2.766 / 2.890) | 1.634 (1.633 / 1.640) |
| ckr_runts (CKR or CKRD pulses under 3 ns, whole sequence) | 0 | 0 | 0 |
| ckr_early (CKR rises between ten falling and bias_ok rising) | 0 | 0 | 0 |
| ckr_first_ns (ten rising to the first CKR) | 39.3 | 42.5 | 32.6 |
| ckr_cml while disabled after wake (p − n, largest) | −346 mV | −336 mV | −352 mV |
| retimer_mw running | 9.88 | 7.91 | 12.83 |
| retimer standby (µW, leakage and the fref delay line) | 31 | 29 | 34 |

The CKR pulse that was in progress when ten fell ran on to 7.25 ns (typ) and ended when the enable closed.

The worst FREF-to-CKR delay is one q0 period (two DCO periods) of sampling uncertainty plus a fixed
350 ps (D path and clk-to-q) to ckr_cml and another 360 ps (converter, latch, gate) to ckr. "CKR within
2 DCO periods of FREF" holds for the sampling edge, not for the CMOS ckr; see the open problems.

## Open problems

- Power: 9.9 mW typ (7.9 slow, 12.8 fast) against the plan's 2 mW (8 unit tails: 1 CMOS-to-CML, 2 clock followers, 2 latches,
  1 output AND, 2 converter followers).
- Bench run time: 14 to 16 CPU-minutes a corner, against about 8 (about 225 time points a ns, 3.7 ms an
  iteration: some 250 PSP transistors, 60 VBIC with self-heating, 130 r3_cmc resistors; not profiled yet).
- FREF to ckr (CMOS) is up to 1.2 ns at typ and 1.5 ns at slow: more than 2 DCO periods (0.62 ns at
  3.24 GHz). The sampling edge alone spans one q0 period (2 DCO periods); what "CKR within 2 DCO periods"
  should bound needs the lead's reading.
- Real standby entry: q0c stops when the counter's tails go off; the bench keeps q0c running. The hold latch
  (open while bias_ok) and the enable cover that case by design; it is not simulated.

Run: `signoff sim signoff/sustep.toml retimer --corner typ|slow|fast`, 14.0 / 15.9 / 14.0 CPU-minutes.
