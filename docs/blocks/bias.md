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
| `VDD` | supply | 1.2 V | `ten`, `bias_ok`; holds the bandgap's start-up switch on |
| `VSS` | ground | | |

Power-up sequence: VDD first, with STANDBY high; then VCC ramped from 0 in 20 ns or more. A start-up switch,
held on from VDD while the bandgap is off, starts it: VBG is within 1% of its final value 8.9 to 24.2 ns after
a 20 ns ramp ends (`startup_fast_ns`), and within 2% 0.80 to 0.89 µs after a 1 µs ramp starts (`vbg_up_us`).
With VCC up before VDD the bandgap waits for VDD, then starts (a hand run at each corner: within 1% 2 to 22 ns
after VDD's 100 ns ramp ends).

## Circuit and the reasons for its sizes

- **Bandgap** (Brokaw, 5 µA a side for a small standby current): Q1 npn13G2 Nx=1, Q2 Nx=8, ΔVbe = Vt ln 8
  across R1 (rppd 10.7 kΩ), R2 (rppd w=1u l=127u) trimmed for a flat VBG: 1.0448 V at typ, within 1.5 mV from
  −40 to 125 C; 1.7 mV on the slow and fast models (hand DC sweeps of the cell with the supplies up; with the
  former leak and l=110u: 1.9, 5.4 and 4.0 mV). hv PMOS mirror. The loop's Gm is small, 14.5 µS (R2
  degenerates both sides: 0.3 µA into Q1's collector c1 moves VBG 21 mV, a hand run at typ), so c1's
  capacitance sets its settling: 55 fF of cmim plus about 60 fF of the devices on c1 give τ ≈ 8 ns, with no
  overshoot on a small step at the three corners (the former 0.25 pF: τ ≈ 20 ns).
- **Start-up switch** (replaces the former 0.6 µA rhigh leak from VCC into c1): an hv NMOS (w=0.5u l=0.7u)
  from the mirror's gate c2 to VSS, its gate on `nd`, the drain of bias_ok's discharge NMOS. `nd` sits at VDD
  whenever the bandgap is off (xb is held at VDD by the PMOS on `ten` in standby and by the hv PMOS on vbn
  while vbn is down) and falls near 0 once R_copy's tap (0.62 VBG) turns that NMOS on. While on, the switch
  pulls c2 down and the mirror charges c1 with its current: peak 15 µA at typ, 8 at slow, 24 at fast, halved
  once VBG is at 84 to 90% of its value (hand runs). Sized so that VBG always overshoots and then settles with
  the loop's τ: up to 18% high at fast, where the discharge NMOS trips late; weaker (w=0.4u) VBG crept in from
  below at hot in up to 37 ns. Off, `nd` is at 10 to 50 mV and the switch leaks under 3 pA into c2 (hand DC
  runs at the three corners). No second state: VCC swept from 0 to 2.7 V and back (DC, the cell alone, the
  other supplies up) gives the same VBG both ways within 0.6 µV at every corner, and the operating point
  from an all-off guess (`.nodeset` VBG, c1, e1, e2 at 0) lands on the running bandgap (hand runs).
- **V-to-I on a copy of the ring load**: the bandgap's follower Q3 drives R_copy, dco_core's former load recipe
  (rsil w=2u l=21u + rhigh w=11.4u l=0.96u, 207 Ω, rhigh/rsil 1.66) scaled by 256 into one rsil and one
  rhigh strip with the same ratio: I_vi = VBG/R_copy = 20 µA, mirrored ×2 into the reference (I_ref 40 µA).
  Both strips are 0.7% longer than before the start-up switch (l=1444u and 23.15u, were 1434u and 23u), which
  holds the unit current at typ (501.5 µA, was 501.4) with the re-trimmed VBG 1.1% higher.
- **Reference leg**: a unit tail scaled down by k = 12.5 (npn13G2 Nx=1 at 40 µA, one rppd of 12.5 unit
  R_E, an always-on switch 1/10 of the unit's width). Its lower current density lowers its Vbe by Vt ln k;
  a PTAT copy of the bandgap current into its R_E adds that back. The PTAT copy was sized in simulation
  (0.6 × the bandgap side current, about half of the hand estimate) for a flat swing: the unit's current
  through one ring load stayed within 0.6% from −40 to 125 C at typ (103.4 to 102.8 mV; a hand DC sweep
  on the former ring load, not in the bench; for hot with the tails at VCC see Known issues).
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
  for VCC; an hv PMOS on vbn holds the RC at VDD while vbn is down. The discharge NMOS's drain `nd` also
  drives the bandgap's start-up switch. No MOS gate sits on the bandgap's base node: one there made the
  operating point of a deck with the retimer fail at typ.
- Every node without a capacitor of its own carries a wire estimate (2 to 5 fF), so that trap never meets
  a node without capacitance.

## Figures

`signoff sim signoff/sustep.toml bias --corner CORNER` (benches/bias.py) on commit 776fb30's cell and bench,
one corner after the other: bias with 91 unit tails on vbn (one measured unit through one ring load, ten
Nx=9 tails through 20 Ω), collectors at VCC unless marked "collectors at 1.2 V"; trap with KLU at the default
trtol; power-up (VCC in 1 µs), wake, run, standby, wake; then the fast power-up (every node at 0 V, VCC in
20 ns, STANDBY high); each run an ngspice of its own.

| figure | typ | slow | fast |
|---|---|---|---|
| `vbn_v` (V) | 1.2161 | 1.1344 | 1.3099 |
| `unit_ua` (µA) | 501.5 | 423.9 | 625.7 |
| `load_mv`: unit current × one ring load (mV) | 102.6 | 93.9 | 115.2 |
| `bias_ok_ns`: STANDBY falling to bias_ok (worse wake) | 29.96 | 33.70 | 23.38 |
| `bias_ok_fall_ps`: ten falling to bias_ok falling | 390 | 602 | 253 |
| `tail_settle_ns`: STANDBY falling to the unit within 2% | 8.21 | 11.26 | 6.75 |
| same, collectors at 1.2 V (`tail_settle_lowc_ns`) | 6.81 | 9.26 | 4.75 |
| `startup_ok` | 1 | 1 | 1 |
| `vbn_dev_mv` / `vbn_wake_dev_mv`: largest move at a switching event / at a wake | 49.3 / 33.6 | 65.9 / 39.7 | 41.1 / 27.3 |
| same, collectors at 1.2 V (`vbn_dev_lowc_mv` / `vbn_wake_dev_lowc_mv`) | 69.8 / 69.8 | 95.5 / 95.5 | 55.8 / 55.8 |
| `vbn_lowc_v`, `unit_lowc_ua` (collectors at 1.2 V) | 1.2122, 487.1 | 1.1196, 402.6 | 1.3087, 610.1 |
| `power_mw`: bias alone, run (collectors at 1.2 V: `power_lowc_mw`) | 0.372 (0.921) | 0.386 (0.942) | 0.460 (1.055) |
| `standby_uw`: bias alone, VCC and VDD; `standby_vcc_ua` | 203.2; 79.1 | 178.2; 73.0 | 250.5; 92.8 |
| `vbn_standby_v` | 1.2178 | 1.1405 | 1.3108 |
| `lv_max_v`: largest voltage across any sg13_lv device of the cell (runs 1, 2 and the fast power-up) | 1.240 | 1.168 | 1.289 |
| `vbg_v` | 1.0448 | 1.0470 | 1.0415 |
| `vbg_up_us`: VCC's 1 µs ramp starting to VBG within 2% | 0.839 | 0.888 | 0.796 |
| `startup_fast_ns`: VCC's 20 ns ramp ending to VBG within 1%, for good | 24.2 | 8.9 | 20.6 |
| `startup_fast_peak_pct`: VBG's highest point in that power-up, % of its final value | 110.0 | 100.8 | 118.2 |
| `pu_bias_ok_vcc_v`, `pu_bias_ok_vbg_pct`: power-up with STANDBY low, VCC and VBG when bias_ok rises | 1.547, 71.0 | 1.605, 77.1 | 1.543, 66.7 |
| `free_bias_ok_ns`, `free_unit_ua`: the first run with the step left to the truncation error | 30.76, 501.5 | 32.13, 423.9 | 22.43, 625.7 |
| `op_vbn_v`, `op_vbg_v`: operating point with every supply up and STANDBY high (sparse solver) | 1.2178, 1.0448 | 1.1404, 1.0470 | 1.3108, 1.0415 |
| `devices` | 35 | 35 | 35 |

No run stopped on "timestep too small" (five transients a corner, one with no step limit under 10 ns), and
the operating point with the supplies up converges at every corner with ngspice's sparse solver (with KLU it
failed at slow, see Known issues).

The former cell (leak start-up, 0.25 pF on c1; the same command on 8068d53 with that commit's bench, which
had no fast power-up): `vbg_v` 1.0336 / 1.0256 / 1.0426, `unit_ua` 501.4 / 420.2 / 632.9, `vbg_up_us` 0.956 /
0.932 / 0.922, `pu_bias_ok_vcc_v` 2.270 / 2.102 / 2.174, `standby_uw` 205.7 / 179.5 / 255.8 (typ / slow /
fast); its fast power-up, by hand (this bench's fifth deck on that cell, run to 1.2 µs, final value the mean
over 1.1 to 1.2 µs): VBG within 1% 362 / 347 / 306 ns after VCC's ramp ends. The cell before that had 109
devices and drew 444 / 379 / 544 µW in standby.

## Limits of use

- Sink: the run pull-down (0.25 mA at typ) takes the avalanche base current of about 90 tails with
  collectors at VCC; more than that lifts vbn. Source: no hard limit, but the follower's base current comes
  out of the 40 µA reference: with every tail drawing base current (collectors at 1.2 V, β ≈ 200 at slow)
  vbn is 15 mV low at slow, and the unit 5% low at slow, 3% at typ and fast (with the collector's own
  Early effect), against collectors at VCC.
- The swing `load_mv` moves −8.5% (slow) and +12.3% (fast) against typ in the runs above (the former cell:
  −9.3% and +13.5%). The bench's ring load is dco_core's present recipe (rppd in parallel with rhigh, since
  c6af28c), while R_copy still copies the former one (rsil in series with rhigh): the unit current follows
  R_copy, not the load (the −2.7% and +4.1% this page gave before were measured on the former load). Not
  re-trimmed here. Loads of rppd (counter, retimer) follow R_copy's ±19% instead of their own ±10%.
- R_copy copies dco_core's former load (rhigh/rsil 1.66, −230 ppm/K): the unit current rises about
  330 ppm/K from −40 to 80 C (489.1, 501.5 and 509.3 µA at −40, 27 and 80 C, typ models; the former cell
  489.7, 501.4 and 509.5; hand DC sweeps of the bench's deck with the tails on; this page gave 488 to 506 µA
  from −40 to 125 C before), so a DCO measured on `bias_ideal` (fixed 0.5 mA) has a different temperature
  coefficient on this cell. Above about 85 C, see Known issues.
- At a wake with every tail drawing base current, vbn dips up to 95 mV (slow) for about 3 ns while the
  follower's current steps from 8 µA to 0.44 mA; at standby entry it rises up to 95 mV and returns in
  about 30 ns (the tails are off then).
- bias_ok with STANDBY low at power-up rises once VBG is above about 0.7 V: on the 1 µs ramp at VCC 1.54 to
  1.61 V and 67 to 77% of VBG (`pu_` figures). The bandgap now follows VCC up; with the former leak it crept
  up late, and bias_ok rose at VCC 2.10 to 2.27 V. So "VCC low" in bias_ok's condition now means below about
  1.5 V. Use the stated power-up sequence (STANDBY high until VCC is up).
- The start-up switch takes its gate from VDD: with VCC up and VDD down the bandgap does not start, and
  starts once VDD comes (hand runs). VDD comes first in the stated sequence.
- At a 20 ns power-up VBG overshoots by up to 18% (fast) and is more than 1% high for 20 to 24 ns (typ and
  fast); vbn overshoots by 1.5 to 2.4% and is within 1% of its value 12 to 30 ns after VCC's ramp ends (hand
  runs of the bench's fifth deck). The tails are off (STANDBY high) in the stated sequence.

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
  0.72 V (a6ecf52's cells, typ, every pulse from 80 to 120 ns). Those runs were on the former bandgap (leak
  start-up) and were not repeated on this one.
- The operating point of this bench's deck (the cell with the 91 tails, STANDBY high) with KLU at slow
  converges by chance, for the former cell as for this one: in hand runs at slow, ±1 and ±2 C and ±1% VCC,
  it failed at 2 (former cell) and 3 (this cell, the nominal slow point among them) of 8 points, with the
  "temperature limiting function received NaN" and failed gmin and source stepping; with the sparse solver it converged at all
  24 points of the three corners for both cells, and with KLU but without the ten Nx=9 tails, too. So the
  bench's `op_` run uses the sparse solver (the solution is the same). Each transient also runs in an
  ngspice of its own: at slow, a fourth or fifth transient after `reset` in one ngspice stopped at its
  first step, where the same run alone went through.
- The retimer bench (`signoff sim signoff/sustep.toml retimer --corner slow`) stops at its operating point
  ("Transient op failed, timestep too small") with the former cell (8068d53) and with this one alike; an
  operating-point-only copy of its deck failed at 14 (former) and 11 (this cell) of the 24 points above. At
  typ the retimer bench ran to its end on this cell (vbn_v 1.2124, unit_ua 487.8, bias_ok_ns 30.05).
- Hot, typ and fast models, collectors at VCC: above about 85 C (typ) and 25 C (fast) the tails' avalanche
  base current outgrows the 0.25 mA sink, vbn is held up by it, and the reference loop is out of regulation
  (typ, 100 and 125 C: nref at 0.56 and 0.55 V, the follower off): the unit carries 565 µA at 125 C at typ
  and 778 µA at fast (hand DC sweeps of the bench's deck, the former cell and this one alike). The sign-off
  corners (slow at 125 C, fast at −40 C) do not show it.
- `benches/loop.py` waits `T_POWERED` = 500 ns before the first wake, set for the former 300 ns start-up;
  with this cell the bandgap is up about 25 ns after VCC (not changed here: another block's file).
- Not run: mismatch (the start-up's margin against it included), loop margins by AC, noise (the bandgap's
  loop is now about 2.5 times faster: τ 8 ns, was 20), supply rejection, VCC steps and dips in run,
  temperatures other than each corner's own (except the hand DC sweeps above); power-up ramps other than
  20 ns and 1 µs in the bench (by hand, the same power-up on the same tail load with VCC in 5, 10, 40, 100
  and 300 ns: VBG within 1% 2.6 to 28.1 ns after the ramp ends at the three corners); the dco, tdc,
  read-out, loop and model benches on this cell.
