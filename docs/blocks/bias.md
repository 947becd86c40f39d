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
held on from VDD while the bandgap is off, starts it: VBG is within 1% of its final value 12.1 to 17.5 ns after
a 20 ns ramp ends (`startup_fast_ns`), and within 2% 0.83 to 0.90 µs after a 1 µs ramp starts (`vbg_up_us`).
A 0.6 µA leak into c1 is there for the operating point of the decks that hold this cell (below). VCC up
before VDD was run on the switch alone (776fb30: the bandgap waited for VDD, then started), not on this cell,
whose leak starts the bandgap slowly without VDD, as the cell before the switch did.

## Circuit and the reasons for its sizes

- **Bandgap** (Brokaw, 5 µA a side for a small standby current): Q1 npn13G2 Nx=1, Q2 Nx=8, ΔVbe = Vt ln 8 across
  R1 (rppd 10.7 kΩ), R2 (rppd w=1u l=110u) trimmed with the leak in it for a flat VBG: 1.0336 V at typ; within
  1.9 mV from −40 to 125 C on the typ models, 5.4 and 4.0 mV on the slow and fast ones (hand DC sweeps of the
  cell with the supplies up, made before the start-up switch on the same DC circuit; without the leak and with
  l=127u it was 1.5, 1.7 and 1.7 mV). hv PMOS mirror. The loop's Gm is small, 14.5 µS (R2 degenerates both
  sides: 0.3 µA into Q1's collector c1 moves VBG 21 mV, a hand run at typ), so c1's capacitance sets its
  settling. c1 has no capacitor of its own, only about 60 fF of the devices on it and a wire load: with 55 fF of
  cmim added VBG took 17.7 ns at fast with the leak (`startup_fast_ns`, one run) and 8.9 to 24.2 ns without it
  (776fb30), with the cell's former 0.25 pF about 300 ns. Without it VBG settles for good 12 to 18 ns after the
  ramp, with no ringing (the bench's fast power-up, the whole QOFF deck's power-up and the loop deck's, below);
  a small-step response on this cell was not run.
- **Leak** (rhigh w=0.5u l=400u, 0.6 µA from VCC into c1): not for the start, which is the switch's, but for the
  operating point of the decks that hold this cell with the tails off (benches/lib/tune.py's QOFF and loaded
  decks). With the switch alone that operating point failed at fast (docs/failures.md, 776fb30): Newton's gmin
  stepping has no DC current to take the bandgap out of its all-off state but the switch, whose gate
  hangs on 240 kΩ. Hand runs of the two decks' operating points (`op` in place of `tran`), nine points a
  corner (±1 C × ±1% VCC), on the netlist as `signoff sim` writes it (model bench, this commit's cells;
  the loaded deck with self-heating off, as loop.py runs it):

  | cell | QOFF typ / slow / fast | loaded typ / slow / fast |
  |---|---|---|
  | this cell (switch and leak) | 9 / 7 / 9 | 9 / 9 / 8 |
  | the switch alone (776fb30) | – / – / 3, nominal failed | – / – / 2, nominal failed |
  | the cell before the switch (main before this branch) | – / – / 8 | – / – / 5 |

  Every nominal point converges with this cell. These operating points converge by chance (known-here.md)
  whatever the cell: with an ideal source for vbn and ten in place of the cell the QOFF deck converged at 0
  of 9 points at fast, and with the cells listed in another order (bias first) the loaded deck's nominal typ
  and fast points failed on this cell. The leak gives the bandgap a DC path that brought them through more
  often. Its VBG shift is in the R2 trim; ±5% of VCC moves VBG by about ±3 mV.
- **Start-up switch** (beside the leak): an hv NMOS (w=0.5u l=0.7u) from the mirror's gate c2 to VSS, its gate
  on `nd`, the drain of bias_ok's discharge NMOS. `nd` sits at VDD whenever the bandgap is off (xb is held at
  VDD by the PMOS on `ten` in standby and by the hv PMOS on vbn while vbn is down) and falls near 0 once
  R_copy's tap (0.62 VBG) turns that NMOS on. While on, the switch pulls c2 down and the mirror charges c1 with
  its current: peak 15 µA at typ, 8 at slow, 24 at fast, halved once VBG is at 84 to 90% of its value (hand runs
  on 776fb30, with 55 fF on c1 and no leak, for which it was sized). VBG always overshoots and then settles: up
  to 13% high on this cell (`startup_fast_peak_pct`), where the discharge NMOS trips late; weaker (w=0.4u) VBG
  crept in from below at hot. Off, `nd` is at 10 to 50 mV and the switch leaks under 3 pA into c2 (hand DC runs
  at the three corners). The DC sweep of VCC both ways and the all-off `.nodeset` check of 776fb30 (no second
  state) were not repeated on this cell.
- **V-to-I on a copy of the ring load**: the bandgap's follower Q3 drives R_copy, dco_core's former load recipe
  (rsil w=2u l=21u + rhigh w=11.4u l=0.96u, 207 Ω, rhigh/rsil 1.66) scaled by 256 into one rsil and one
  rhigh strip with the same ratio: I_vi = VBG/R_copy = 20 µA, mirrored ×2 into the reference (I_ref 40 µA).
  The strips are l=1434u and 23u, their trim with the leak (776fb30 had 1444u and 23.15u for its VBG 1.1%
  higher).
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

`signoff sim signoff/sustep.toml bias --corner CORNER` (benches/bias.py) on commit cb3114e's cell and bench,
one corner after the other: bias with 91 unit tails on vbn (one measured unit through one ring load, ten
Nx=9 tails through 20 Ω), collectors at VCC unless marked "collectors at 1.2 V"; trap with KLU at the default
trtol; power-up (VCC in 1 µs), wake, run, standby, wake; then the fast power-up (every node at 0 V, VCC in
20 ns, STANDBY high); each run an ngspice of its own.

| figure | typ | slow | fast |
|---|---|---|---|
| `vbn_v` (V) | 1.2161 | 1.1304 | 1.3153 |
| `unit_ua` (µA) | 501.4 | 420.2 | 632.9 |
| `load_mv`: unit current × one ring load (mV) | 102.6 | 93.1 | 116.5 |
| `bias_ok_ns`: STANDBY falling to bias_ok (worse wake) | 29.98 | 33.92 | 23.38 |
| `bias_ok_fall_ps`: ten falling to bias_ok falling | 394 | 602 | 253 |
| `tail_settle_ns`: STANDBY falling to the unit within 2% | 8.21 | 11.44 | 6.96 |
| same, collectors at 1.2 V (`tail_settle_lowc_ns`) | 6.81 | 9.44 | 4.75 |
| `startup_ok` | 1 | 1 | 1 |
| `vbn_dev_mv` / `vbn_wake_dev_mv`: largest move at a switching event / at a wake | 49.3 / 33.6 | 65.1 / 39.7 | 41.5 / 28.0 |
| same, collectors at 1.2 V (`vbn_dev_lowc_mv` / `vbn_wake_dev_lowc_mv`) | 69.8 / 69.8 | 95.3 / 95.3 | 55.9 / 55.9 |
| `vbn_lowc_v`, `unit_lowc_ua` (collectors at 1.2 V) | 1.2122, 487.0 | 1.1154, 398.6 | 1.3141, 617.3 |
| `power_mw`: bias alone, run (collectors at 1.2 V: `power_lowc_mw`) | 0.374 (0.924) | 0.374 (0.938) | 0.479 (1.064) |
| `standby_uw`: bias alone, VCC and VDD; `standby_vcc_ua` | 205.7; 80.1 | 179.5; 73.5 | 255.8; 94.8 |
| `vbn_standby_v` | 1.2178 | 1.1361 | 1.3162 |
| `lv_max_v`: largest voltage across any sg13_lv device of the cell (runs 1, 2 and the fast power-up) | 1.249 | 1.168 | 1.289 |
| `vbg_v` | 1.0336 | 1.0256 | 1.0426 |
| `vbg_up_us`: VCC's 1 µs ramp starting to VBG within 2% | 0.861 | 0.899 | 0.834 |
| `startup_fast_ns`: VCC's 20 ns ramp ending to VBG within 1%, for good | 15.2 | 17.5 | 12.1 |
| `startup_fast_peak_pct`: VBG's highest point in that power-up, % of its final value | 113.3 | 109.2 | 112.4 |
| `pu_bias_ok_vcc_v`, `pu_bias_ok_vbg_pct`: power-up with STANDBY low, VCC and VBG when bias_ok rises | 1.561, 72.9 | 1.623, 78.9 | 1.527, 66.8 |
| `free_bias_ok_ns`, `free_unit_ua`: the first run with the step left to the truncation error | 30.75, 501.4 | 32.25, 420.2 | 22.29, 632.9 |
| `op_vbn_v`, `op_vbg_v`: operating point with every supply up and STANDBY high (sparse solver) | 1.2178, 1.0336 | 1.1360, 1.0256 | 1.3162, 1.0426 |
| `devices` | 35 | 35 | 35 |

No run stopped on "timestep too small" (five transients a corner, one with no step limit under 10 ns), and
the operating point with the supplies up converges at every corner with ngspice's sparse solver (with KLU it
failed at slow, see Known issues). The DC figures are those of the cell before the switch (8068d53: the same
DC circuit, the switch off), the start-up figures this cell's own.

The switch alone (776fb30: no leak, 55 fF on c1, R2 l=127u; the same command on its cherry-pick c7048e7, today,
typ / slow / fast): `vbg_v` 1.0448 / 1.0470 / 1.0415, `unit_ua` 501.5 / 423.9 / 625.7, `load_mv` 102.6 / 93.9 /
115.2, `startup_fast_ns` 24.2 / 8.9 / 20.6, `startup_fast_peak_pct` 110.0 (19d0fe6's datasheet; today's typ
figure not kept) / 100.8 / 118.2, `standby_uw` 203.2 / 178.2 / 250.5. The cell before the switch (leak start-up,
0.25 pF on c1; the same command on 8068d53 with that commit's bench, which had no fast power-up): `vbg_up_us`
0.956 / 0.932 / 0.922, `pu_bias_ok_vcc_v` 2.270 / 2.102 / 2.174; its fast power-up, by hand (this bench's fifth
deck on that cell, run to 1.2 µs, final value the mean over 1.1 to 1.2 µs): VBG within 1% 362 / 347 / 306 ns
after VCC's ramp ends. The cell before that had 109 devices and drew 444 / 379 / 544 µW in standby.

### The decks that hold this cell (hand runs on cb3114e's cell)

The model bench's QOFF deck (benches/lib/tune.py, `QOFF_DECK` as `qoff()` writes it: bias, dco_core, dco_buf
and cml_counter at the N = 32 code, self-heating on, operating point with the tails off, STANDBY falling at
0.5 ns, run to 72 ns; each corner's header and code from the model bench's folder of the last whole sign-off
run, the netlist this commit's cells; `ngspice -b` by hand, one deck after the other):

| | typ | slow | fast |
|---|---|---|---|
| operating point, then the run to 72 ns | ran | ran | ran |
| QOFF (the sixth of q0's toggle, as `qoff()` reads it), lag | 0, 0.097 | 0, 0.129 | 0, 0.064 |
| CPU s | 110 | 104 | 127 |

The same lags as the cell before the switch in the same deck (its qoff.dat of the last whole sign-off run).
With the switch alone (776fb30) the operating point at fast failed (gmin and source stepping, then the
transient operating point: "timestep too small", `xbias.xq1`), as the review found.

The model bench itself on this branch (`signoff sim signoff/sustep.toml model --corner fast` on 52ca470, about
23 minutes): its QOFF deck ran (qoff_measured 0, tq_ps 19.0, qoff_cpu_s 151, as with the cell before the switch in
the sign-off run of 698da96) and the bench went to its end (rows bandwidth 4.485 MHz, phase_margin 58.9°, relock
and lock_flag met; relock_stretch 333 ns and switch_ff 3209.5 ns missed). The model and logic on main have changed
since 698da96, so those loop figures are not compared here. Typ and slow of the model bench were not run.

The same deck from a power-up ('uic': every node at 0 V, VDD over 0 to 5 ns, VCC and the counter's idle
clock over 5 to 25 ns, STANDBY and toff up with VDD, STANDBY falling at 60 ns, the kick at 65 ns, run to
80 ns):

| | typ | slow | fast |
|---|---|---|---|
| run to 80 ns | ran | ran | ran |
| VBG within 1% for good (ns from time 0; VCC's ramp ends at 25) | 39.8 | 41.3 | 37.1 |
| VBG's peak, % of its value before the wake | 113.2 | 108.9 | 112.3 |
| vbn within 1% for good (ns) | 29.8 | 46.3 | 45.3 |
| QOFF, lag (as `qoff()` reads it, from the q0 edges after the wake) | 0, 0.094 | 0, 0.125 | 0, 0.063 |
| CPU s | 73 | 70 | 89 |

With the switch alone the fast power-up deck also ran to its end (96 CPU-s): the stop "1.7 ns after the wake"
of the review was not reproduced by this sequence. The same deck with every supply at its value from time 0
('uic', STANDBY falling at 0.5 ns) stops at 0.13 ps ("timestep too small", `xbias.xq2`) on the switch alone
and on the cell before it alike: not a power-up the cell is meant for.

The whole-loop deck (benches/loop.py's `run_loop` on commit 28dd085, T_POWERED 100 ns, deck written by that
code on cb3114e's cells with self-heating off; set points of a former sign-off run: typ band 26, f_mid
3.2710 GHz, kdco 1.2424 MHz, fast band 21, 3.1426 GHz, 1.0471 MHz; the wake waits for the logic's gains, at
433 ns; the run cut to 5 reference periods after the wake; VBG, vbn, bias_ok and ten saved in addition; run
by hand, `ngspice -b loop.sp`):

| | typ | fast |
|---|---|---|
| run from time 0 to 483 ns | ran | ran |
| VBG within 1% for good (ns from time 0; VCC's ramp ends at 25) | 40.2 | 37.2 |
| VBG's peak, % of its value before the wake | 113.2 | 112.3 |
| vbn within 1% for good (ns) | 30.0 | 45.3 |
| VBG over the 50 ns after the wake (V) | 1.0341 to 1.0342 | 1.0430 to 1.0432 |
| vbn's lowest after the wake, at the end (V) | 1.1459, 1.2135 | 1.2573, 1.3152 |
| bias_ok rises after the wake (ns) | 29.7 | 23.1 |
| CKR's first edge after the wake (ns) | none by the end (20 ns after bias_ok) | 39.8 |
| CPU s (whole run), CPU s a simulated ns | 673, 1.39 | 679, 1.41 |

bias_ok also follows VDD up to about 0.7 V near 2.5 ns (see Limits of use), while RESET_N holds the logic.

## Limits of use

- Sink: the run pull-down (0.25 mA at typ) takes the avalanche base current of about 90 tails with
  collectors at VCC; more than that lifts vbn. Source: no hard limit, but the follower's base current comes
  out of the 40 µA reference: with every tail drawing base current (collectors at 1.2 V, β ≈ 200 at slow)
  vbn is 15 mV low at slow, and the unit 5% low at slow, 3% at typ and fast (with the collector's own
  Early effect), against collectors at VCC.
- The swing `load_mv` moves −9.3% (slow) and +13.5% (fast) against typ in the runs above (the switch alone,
  776fb30: −8.5% and +12.3%). The bench's ring load is dco_core's present recipe (rppd in parallel with rhigh,
  since c6af28c), while R_copy still copies the former one (rsil in series with rhigh): the unit current follows
  R_copy, not the load (the −2.7% and +4.1% this page gave before were measured on the former load). Not
  re-trimmed here. Loads of rppd (counter, retimer) follow R_copy's ±19% instead of their own ±10%.
- R_copy copies dco_core's former load (rhigh/rsil 1.66, −230 ppm/K): the unit current rises about 330 ppm/K
  from −40 to 80 C (489.7, 501.4 and 509.5 µA at −40, 27 and 80 C, typ models, the DC circuit of this cell; the
  switch alone 489.1, 501.5 and 509.3; hand DC sweeps of the bench's deck with the tails on; this page gave 488
  to 506 µA from −40 to 125 C before), so a DCO measured on `bias_ideal` (fixed 0.5 mA) has a different
  temperature coefficient on this cell. Above about 85 C, see Known issues.
- At a wake with every tail drawing base current, vbn dips up to 95 mV (slow) for about 3 ns while the
  follower's current steps from 8 µA to 0.44 mA; at standby entry it rises up to 95 mV and returns in
  about 30 ns (the tails are off then).
- bias_ok with STANDBY low at power-up rises once VBG is above about 0.7 V: on the 1 µs ramp at VCC 1.53 to
  1.62 V and 67 to 79% of VBG (`pu_` figures). The bandgap now follows VCC up; with the leak alone it crept
  up late, and bias_ok rose at VCC 2.10 to 2.27 V. So "VCC low" in bias_ok's condition now means below about
  1.5 V. Use the stated power-up sequence (STANDBY high until VCC is up).
- The start-up switch takes its gate from VDD: with VCC up and VDD down only the leak starts the bandgap,
  slowly (not run on this cell). VDD comes first in the stated sequence.
- While VDD ramps at a power-up (every node from 0 V), bias_ok follows VDD up to 0.69 to 0.75 V at 2.8 to
  3.4 ns, before the hv PMOS on vbn can hold xb at VDD, and is back at 0 by 5 ns (the QOFF deck's power-up
  below, typ, slow, fast). The logic is in reset then in the stated sequence (RESET_N low).
- At a 20 ns power-up VBG overshoots by 9 to 13% and is more than 1% high for 12 to 18 ns after the ramp
  (`startup_fast_` figures). The tails are off (STANDBY high) in the stated sequence.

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
  latches switch (the IHP-Open-PDK threads "Transient simulation converges on one computer but not on another" and "Convergence issues in transient simulation with switched HBT devices" report the same); in the retimer's flop every CKR pulse takes
  ckr_cml_p to 1.77 V, and its slave pair QS2/QS4 then has its collector-base junction forward biased by up to
  0.72 V (a6ecf52's cells, typ, every pulse from 80 to 120 ns). Those runs were on the former bandgap (leak
  start-up) and were not repeated on the switch's cells.
- The operating point of this bench's deck (the cell with the 91 tails, STANDBY high) with KLU at slow converges
  by chance, for every cell: in hand runs at slow, ±1 and ±2 C and ±1% VCC, it failed at 2 (the cell before the
  switch, whose DC circuit this is) and 3 (the switch alone, the nominal slow point among them) of 8 points,
  with the "temperature limiting function received NaN" and failed gmin and source stepping; with the sparse
  solver it converged at all 24 points of the three corners for both cells, and with KLU but without the ten
  Nx=9 tails, too. So the bench's `op_` run uses the sparse solver (the solution is the same). Each transient
  also runs in an ngspice of its own: at slow, a fourth or fifth transient after `reset` in one ngspice stopped
  at its first step, where the same run alone went through.
- The retimer bench (`signoff sim signoff/sustep.toml retimer --corner slow`) stops at its operating point
  ("Transient op failed, timestep too small") with the cell before the switch (8068d53) and with the switch
  alone (776fb30); an operating-point-only copy of its deck failed at 14 and 11 of the 24 points above. At
  typ the retimer bench ran to its end on 776fb30 (vbn_v 1.2124, unit_ua 487.8, bias_ok_ns 30.05). Not run on
  this cell.
- Hot, typ and fast models, collectors at VCC: above about 85 C (typ) and 25 C (fast) the tails' avalanche base
  current outgrows the 0.25 mA sink, vbn is held up by it, and the reference loop is out of regulation (typ, 100
  and 125 C: nref at 0.56 and 0.55 V, the follower off): the unit carries 565 µA at 125 C at typ and 778 µA at
  fast (hand DC sweeps of the bench's deck, the cell before the switch and the switch alone alike). The sign-off
  corners (slow at 125 C, fast at −40 C) do not show it.
- The operating point of the decks that hold this cell with the tails off (tune.py's QOFF and loaded decks)
  converges by chance (see Leak above): a change to any cell, or to the netlist's order, draws again. The
  decks that start from a power-up (loop, read-out, and the QOFF deck's power-up below) do not meet it.
- Not run: mismatch (the start-up's margin against it included), loop margins by AC and a small-step
  response (c1 now has only its devices' capacitance), noise, supply rejection, VCC steps and dips in run,
  temperatures other than each corner's own (except the hand DC sweeps above); power-up ramps other than
  20 ns and 1 µs (776fb30 was run by hand with VCC in 5 to 300 ns: within 1% 2.6 to 28.1 ns after the ramp;
  not this cell); the dco, tdc, retimer, read-out and model benches and the whole loop to lock on this cell.
