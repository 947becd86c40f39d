# bias: bandgap, V-to-I on a copy of the loads, unit-tail reference, ten and bias_ok

Cell `cells/bias.sp`, 35 kit devices (`python3 benches/lib/devices.py cells/bias.sp`; budget 35). Bench
`benches/bias.py`: `signoff sim signoff/sustep.toml bias --corner typ|slow|fast`.

## Signals

| pin | direction | domain | meaning |
|---|---|---|---|
| `standby` | in | VDD, CMOS | the STANDBY pin |
| `toff` | in | VDD, CMOS | the logic's request to gate the tails (set after STANDBY rises, cleared after the wake) |
| `vbn` | out | VCC, analog | base bias of every unit tail (docs/blocks.md, Tails): a unit carries 0.5 mA at typ, as 1/R_load; kept up in standby |
| `ten` | out | VDD, CMOS | `not(standby and toff)`: gates every tail at its emitter (about 100 switch gates, 1 pF) |
| `bias_ok` | out | VDD, CMOS | high once the tails have settled after `ten` rises; low at once when `ten` falls; held low while the bandgap is not up or VCC is low |
| `VCC` | supply | 2.5 V | bandgap, V-to-I, reference and vbn buffer |
| `VDD` | supply | 1.2 V | `ten`, `bias_ok` |
| `VSS` | ground | | |

Power-up sequence: VDD first, with STANDBY high; then VCC ramped from 0 over 1 µs or more. The bandgap starts
from its leak while VCC rises and is within 2% of its value 0.92 to 0.96 µs after the ramp starts.

## Circuit and the reasons for its sizes

- **Bandgap** (Brokaw, 5 µA a side for a small standby current): Q1 npn13G2 Nx=1, Q2 Nx=8, ΔVbe = Vt ln 8
  across R1 (rppd 10.7 kΩ), R2 trimmed for a flat VBG: 1.034 V, ±1 mV from −40 to 125 C (typ). hv PMOS
  mirror; 0.25 pF on Q1's collector sets the loop's dominant pole. A 0.6 µA rhigh leak into that node removes
  the all-off state (its VBG shift is in the R2 trim).
- **V-to-I on a copy of the ring load**: the bandgap's follower Q3 drives R_copy, the dco_core load recipe
  (rsil w=2u l=21u + rhigh w=11.4u l=0.96u, 207 Ω, rhigh/rsil 1.66) scaled by 254 into one rsil and one
  rhigh strip with the same ratio: I_vi = VBG/R_copy = 20 µA, mirrored ×2 into the reference (I_ref 40 µA).
- **Reference leg**: a unit tail scaled down by k = 12.5 (npn13G2 Nx=1 at 40 µA, one rppd of 12.5 unit
  R_E, an always-on switch 1/10 of the unit's width). Its lower current density lowers its Vbe by Vt ln k;
  a PTAT copy of the bandgap current into its R_E adds that back. The PTAT copy was sized in simulation
  (0.6 × the bandgap side current, about half of the hand estimate) for a flat swing: the unit's current
  through one ring load stays within 0.6% from −40 to 125 C at typ (103.4 to 102.8 mV; a hand DC sweep,
  not in the bench).
- **vbn buffer, sources and sinks**: an npn follower from the reference's collector sources the tails'
  base current; a 0.25 mA pull-down (rppd 4.8 kΩ and an hv switch on `ten`) sinks the avalanche base current
  of tails whose collectors sit near VCC (−2.8 µA a unit at typ, −3.5 µA at fast). In standby the tails draw
  nothing and only an 8 µA pull-down keeps the follower biased. 1.9 pF on vbn, 0.1 pF on the reference
  collector (loop crossover about 80 MHz by hand estimate; in run the follower's pole is far above it).
- **ten**: one NAND2 (NMOS 8u, PMOS 6u) drives the switch gates. `toff` is on the top device, so at a wake
  (STANDBY falls first) the stack node is left high; a 37 fF cmim on it keeps it above −0.05 V if STANDBY
  pulses while toff is low (with 10 fF a gate edge pulled it to −0.12 V: ten − na = 1.38 V at fast).
- **bias_ok**: an RC (rhigh 240 kΩ, 0.15 pF) discharged once `ten` rises, then an inverter: about 30 ns
  (typ), longer at slow like the tails' settling. "Settled" means within 2% of the final current, a few
  mV on vbn, below any simple comparator's offset: an RC has no threshold to miss and cannot hang. The
  discharge runs through an NMOS whose gate is R_copy's tap (0.62 VBG), so it waits for the bandgap and
  for VCC; an hv PMOS on vbn holds the RC at VDD while vbn is down. No MOS gate sits on the bandgap's base
  node: one there made the operating point of a deck with the retimer fail at typ.
- Every node without a capacitor of its own carries a wire estimate (2 to 5 fF), so that trap never meets
  a node without capacitance.

## Figures

`signoff sim signoff/sustep.toml bias --corner CORNER` (benches/bias.py): bias with 91 unit tails on vbn
(one measured unit through one ring load, ten Nx=9 tails through 20 Ω), collectors at VCC unless marked
"collectors at 1.2 V"; trap with KLU at the default trtol; power-up, wake, run, standby, wake.

| figure | typ | slow | fast |
|---|---|---|---|
| `vbn_v` (V) | 1.216 | 1.130 | 1.315 |
| `unit_ua` (µA) | 501 | 420 | 633 |
| `load_mv`: unit current × one ring load (mV) | 103.6 | 100.8 | 107.8 |
| `bias_ok_ns`: STANDBY falling to bias_ok (worse wake) | 30.0 | 33.9 | 23.4 |
| `tail_settle_ns`: STANDBY falling to the unit within 2% | 8.2 | 11.3 | 7.2 |
| same, collectors at 1.2 V (`tail_settle_lowc_ns`) | 6.8 | 9.4 | 4.8 |
| `bias_ok_fall_ps`: ten falling to bias_ok falling | 391 | 602 | 253 |
| `startup_ok` | 1 | 1 | 1 |
| `vbn_dev_mv`: largest move at a switching event / at a wake | 49 / 33 | 65 / 40 | 42 / 28 |
| same, collectors at 1.2 V (`vbn_dev_lowc_mv`, at the wake) | 70 | 95 | 56 |
| `vbn_lowc_v`, `unit_lowc_ua` (collectors at 1.2 V) | 1.212, 487 | 1.115, 399 | 1.314, 617 |
| `power_mw`: bias alone, run (collectors at 1.2 V: `power_lowc_mw`) | 0.374 (0.924) | 0.374 (0.938) | 0.479 (1.064) |
| `standby_uw`: bias alone, VCC and VDD | 206 | 180 | 256 |
| `lv_max_v`: largest voltage across any sg13_lv device of the cell | 1.243 | 1.168 | 1.289 |
| `pu_bias_ok_vcc_v`, `pu_bias_ok_vbg_pct`: power-up with STANDBY low, VCC and VBG when bias_ok rises | 2.27, 84 | 2.10, 93 | 2.17, 65 |
| `free_bias_ok_ns`: the first run with the step left to the truncation error | 30.9 | 32.2 | 22.4 |
| `op_vbn_v`: operating point with every supply up and STANDBY high (the loop deck's start) | 1.218 | 1.136 | 1.316 |
| `devices` | 35 | 35 | 35 |

No run stopped on "timestep too small" (four transients a corner, one with no step limit under 10 ns), and
the operating point with the supplies up converges (dynamic gmin stepping) at every corner.
The previous cell had 109 devices and drew 444 / 379 / 544 µW in standby.

## Limits of use

- Sink: the run pull-down (0.25 mA at typ) takes the avalanche base current of about 90 tails with
  collectors at VCC; more than that lifts vbn. Source: no hard limit, but the follower's base current comes
  out of the 40 µA reference: with every tail drawing base current (collectors at 1.2 V, β ≈ 200 at slow)
  vbn is 15 mV low at slow, and the unit 5% low at slow, 3% at typ and fast (with the collector's own
  Early effect), against collectors at VCC.
- The swing `load_mv` moves −2.7% (slow) and +4.1% (fast) against typ: the copy's resistor heads are a
  smaller share than the load's (about 1.5% at each res corner), and the reference's Vbe offset at the hbt
  corners. Loads of rppd (counter, retimer) follow R_copy's ±19% instead of their own ±10%.
- R_copy copies today's dco_core load (rhigh/rsil 1.66, −230 ppm/K): the unit current rises about
  220 ppm/K (488 to 506 µA from −40 to 125 C at typ), so a DCO measured on `bias_ideal` (fixed 0.5 mA) has
  a different temperature coefficient on this cell.
- At a wake with every tail drawing base current, vbn dips up to 95 mV (slow) for about 3 ns while the
  follower's current steps from 8 µA to 0.44 mA; at standby entry it rises up to 95 mV and returns in
  about 30 ns (the tails are off then).
- bias_ok with STANDBY low at power-up rises once VBG is above about 0.7 V: at 65% of VBG at fast
  (VCC 2.17 V on the 1 µs ramp). Use the stated power-up sequence (STANDBY high until VCC is up).

## Known issues, and what was not run

- "timestep too small ... trouble with xbias.xq1" (review R13; the read-out deck of the sign-off run of a6ecf52:
  typ stopped at 120.6 ns, 40 ns after FREF started) is not this cell. Hand runs of that deck (a6ecf52's cells,
  ngspice 45, typ): over the last 10 ns before the stop the bandgap's nodes held within 0.01 mV (c1 1.7777 V, vbg
  1.0333 V, Q1's thermal node 0.098 K); with `bias_ideal` in place of the cell the deck stopped the same way at
  110.6 ns (naming `xbuf.xqc1`), 0.55 ns after a FREF edge, as the retimer's flop took it, also with 100 Newton
  iterations a step; the same deck ran past that edge with the sparse solver, and with self-heating off
  (`selft=0`) on the retimer's 21 npn13G2. The named device is a steady npn13G2 that fails ngspice's current test,
  not the cause. KLU at pivrel 0.01 and 1 only moved the stop (sign-off sim at typ on today's cells: 3.2 GHz deck
  at 90.6 ns, `xbias.xq2`; fastest-code deck at 85.4 ns, `xbias.xq1`; each at a FREF edge). At slow the operating
  point with this cell failed and with `bias_ideal` converged; with this cell it converged with the sparse solver,
  at pivrel 0.01, or with `ten` or `vbn` from an ideal source: a deck whose operating point converges by chance
  (known-here.md), not a fault of the cell. On today's cells (hand runs of benches/readout.py, typ, FREF from 55
  ns): with self-heating off on every npn13G2 of the counter and retimer the 3.2 GHz deck ran to 510.7 ns (45 FREF
  periods) and stopped 0.5 ns after a FREF fall, naming `xbias.xq2`; with it off on every npn13G2 of the deck it
  ran to its end (710 ns). The stops come with the kit's npn13G2 self-heating (selft=1) in ngspice 45 where HBT
  latches switch (IHP-Open-PDK issues 674 and 765 report the same); in the retimer's flop every CKR pulse takes
  ckr_cml_p to 1.77 V, and its slave pair QS2/QS4 then has its collector-base junction forward biased by up to
  0.72 V (a6ecf52's cells, typ, every pulse from 80 to 120 ns). This cell is unchanged.
- Not run: mismatch, loop margins by AC, supply rejection, VCC steps and dips in run, temperatures other
  than each corner's own (except the hand DC sweep above); the retimer bench
  only by hand at typ.
