# dco_buf: phase buffers

`cells/dco_buf.sp`, 49 kit devices (`python3 benches/lib/devices.py cells/dco_buf.sp`). Ports
(docs/blocks.md): `p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCC VDD VSS`.
Parameter `cdum` (default 2 fF): the dummy for the follower base on p1, p2, p4 and p5.

## Function

- **Phase preamplifiers (review R17).** The ring swings only about 0.21 V pp single-ended at 3.2 GHz, so
  no passive path can give the TDC's sense amplifiers the plan's 0.25 V. Each ring pair (p(k), p(k+3)),
  k = 0, 1, 2, drives one npn13G2 CML pair with a three-quarter-unit tail (0.375 mA) and 1.3 kΩ rppd
  loads. Its collectors o(k), o(k+3) are AC coupled into ph(k), ph(k+3).
  - The ring's 0.42 V pp differential swing switches the pair fully. The swing at o is set by I·R
    (0.49 V settled) and the output pole (1.3 kΩ × about 55 fF, 70 ps), not by the ring.
  - The TDC compares ph(k) with ph(k+3) only, and each pair makes that difference from the ring's own
    difference p(k) − p(k+3). No common-mode path moves a crossing; the pair's mismatch moves it
    (about 2.5 mV of Vbe a device from the kit's 10 % area σ, against the ring's 4 mV/ps slope of
    p(k) − p(k+3): about 0.8 ps σ a pair, estimate).
  - The pair's base is this path's only load on the ring: about 12 fF a node at 3.2 GHz, Miller
    included, the same on all six nodes (hand AC run at typ, below). At typ the band nearest 3.2 GHz
    moved from 25 (3.120 GHz at fine 128) to 26 (3.263 GHz); band 25 ran at 3.090 GHz with the first
    cut of the preamplifiers (0.25 mA tails), 1 % lower than before.
- **SH outputs ph0..ph5.** 0.49 pF MIM from o(k) into ph(k); ph(k) is held at vref = 0.625 VDD through
  9 kΩ rhigh (high-pass corner 36 MHz). ph's load: 15 fF of wire and one SA gate (4u/0.5u: about
  7 fF in reset, 22 fF deciding).
- **vref**: a 90 k / 150 k rhigh divider on VDD (240 kΩ, 5 µA; review R15 asks for ≥ 200 kΩ), decoupled
  by 3 pF. This is the only current left in standby.
- **ckc_p/n**: a pair on e0/e3 with 2 units and 400 Ω loads (CML, 0.4 V), for the counter's first stage.
- **ckd_p/n**: a pair on e0/e3 with 1 unit and 800 Ω loads (CML, 0.4 V), for out_drv.
- **e0, e3**: two emitter followers at a half unit (0.25 mA, review R14) on p0 and p3 only. They drive the
  ckc and ckd pair bases and nothing else. p1, p2, p4 and p5 carry `cdum` = 2 fF in place of a follower
  base (2.0 fF measured at 3.2 GHz).
- Tails: the unit of docs/blocks.md (npn13G2 Nx=1 on vbn over rppd w=1u l=2u, 0.5 mA). A half unit is
  the same npn over twice the R_E (l = 4.2 µm), a three-quarter unit over l = 2.75 µm. The three
  preamplifier tails share one R_E (w = 3 µm) and the two follower tails another (w = 2 µm), which saves
  three devices; each tail's share then follows its npn's match. All tails share one sg13_lv switch on
  `ten`, 4 µm a unit (6.25 units: 25 µm).
- Wire loads (estimates until drawn): 8 fF on each o(k) (5 fF of wire plus about 3 fF of the MIM's Metal5
  plate to substrate, which the kit's `cap_cmim` model leaves out), 5 fF on e0/e3, 15 fF on each ph,
  20 fF on ckc, 30 fF on ckd.

### AC coupling, standby and power-up

The DC level of ph comes from VDD alone. ph(k) and ph(k+3) share one vref, and their resistors carry no
DC current, so the coupling adds no offset between them. What it costs (estimates from the cell's values; the
drv bench runs a standby entry and a wake on this cell on the real chain, 17.5 ns of standby, 962b34f: ph at
most 0.953 / 0.897 / 1.017 V from the entry on and at least 0.565 / 0.561 / 0.555 V after the wake at typ /
slow / fast; **no power-up transient has been run on this cell**):

- **Standby entry.** The tails switch off and o rises to VCC, by 0.24 V on average. ph follows by the
  same step (about 1.0 V at most), then settles to vref.
- **Wake.** o falls again by 0.24 V on average. The six coupling capacitors draw their charge from vref,
  which dips by about 0.12 V and recovers with 56 kΩ × 5.9 pF ≈ 0.33 µs. The SAs' common mode is then
  about 0.63 V at typ (0.59 V at slow) for a few hundred ns. The previous cell's followers dipped ph to
  0.31 to 0.40 V, but recovered in 12 ns through a 3 kΩ vref.
- **VCC ramp.** A VCC ramp pushes the six coupling currents into vref: 6 × 0.49 pF × 2.5 V over 1 µs is
  7.4 µA, so vref and ph rise by about 0.4 V (ph about 1.15 V, under the SA gates' 1.32 V). A 100 ns ramp
  would lift ph past 1.32 V. **Condition of use: VDD first, then VCC ramped over 1 µs or longer** (the
  architecture's stated sequence). The `stress` row's bench must check it.

## Figures (tdc bench: bias + dco_core + dco_buf + tdc, 3.2 GHz)

Command: `signoff sim signoff/sustep.toml tdc --corner C --samples 0` on the cells of commit d8f9b31
(2026-12-20, 20:41 to 20:49 UTC, one run at a time), tails on the bias cell (`bias_cell = 1`).

| figure | typ | slow | fast | note |
|---|---|---|---|---|
| ph_swing_mv (least of six, SAs deciding) | 323 | 279 | 387 | plan ≥ 250 (R17); previous cell 174 / 204 / 148 |
| ph swing with FREF low, fine 128 (mV pp) | 386 | 336 | 452 | |
| ph_vcm (V) | 0.749 | 0.711 | 0.786 | 0.625 VDD |
| slope of ph(k) − ph(k+3) at its crossing (mV/ps) | 10.6 | 8.1 | 13.9 | previous cell 3.3 / 3.8 / 2.7 |
| buf_power_mw | 7.95 | 6.33 | 10.52 | plan 6 at typ (R14): missed; previous cell 11.6 |
| buf_standby_mw | 0.0067 | 0.0062 | 0.0084 | vref divider; previous cell 0.11 |
| band, f at fine 128 (GHz) | 26, 3.263 | 29, 3.163 | 20, 3.217 | |

The first cut (0.25 mA preamplifier tails, 1.87 kΩ loads, 2u SA pair; commit 5b1b7a4) gave 306 / 264 /
368 mV at 7.07 / 5.63 / 9.33 mW; its SA pair proved too small for the mismatch row (docs/blocks/tdc.md).

Ring load, by hand (AC at 3.2 GHz, typ, bases at 2.3 V, a scratch deck outside the repository): an Nx=1
pair base 7.4 / 9.7 / 13.7 / 21.4 fF at a 0.125 / 0.25 / 0.5 / 1 mA tail (1.4 kΩ loads, Miller included);
an Nx=1 follower base 2.0 fF at any of those currents into 45 fF.

On the drv bench (bias, dco_core at the code nearest 3.2 GHz, this cell, out_drv; 15 fF on each ph, 30 fF on
each ckc side; `signoff sim signoff/sustep.toml drv --corner C` on 962b34f):

| figure | typ | slow | fast |
|---|---|---|---|
| ph_swing_mv (least of six, 15 fF loads) | 358.1 | 295.5 | 427.1 |
| ph_skew_ps (six crossings against a T/6 grid: the ring's spacing and this cell's) | 0.71 | 0.07 | 0.63 |
| ckc_swing_mv, ckd_swing_mv | 383.0, 377.3 | 326.6, 322.9 | 444.8, 440.2 |
| ph / ckc / ckd delay from p0 − p3 (ps) | 34.1 / 24.6 / 28.6 | 38.5 / 29.5 / 34.6 | 29.7 / 20.6 / 23.7 |
| at the ring's top code (band 31, fine 255): f (GHz), ckc swing, ph swing (mV), ph skew (ps) | 4.699, 370.7, 303.5, 1.21 | 4.020, 327.2, 266.5, 1.32 | 5.600, 422.9, 342.6, 1.01 |
| buf_power_mw | 7.954 | 6.331 | 10.51 |
| buf_tail_vce_min_v (its ckc tail) | 0.268 | 0.337 | 0.210 |

ph_skew_ps now includes the ring's own phase spacing: the fine bank sits on p0/p3 and the dummies on the other
four nodes hold code 128, so the skew is smallest where the code run is near 128 (slow: fine 135) and about
0.7 ps at fine 44 (typ) and 39 (fast). At the slow, −40 C, VCC 2.375 V crossing the ckc tail's Vce is 0.098 V
(R32; `docs/blocks/out_drv.md`, Known issues).

## Budget and limits

- **Power over the plan.** 7.95 mW at typ against 6 mW (R14). The parts: ckc 1 mA and ckd 0.5 mA
  (3.75 mW at 2.5 V, kept as they were: the counter and out_drv are designed on their levels), the two
  followers 0.5 mA (1.25 mW), the preamplifiers 1.125 mA (2.8 mW). The preamplifiers' current buys the
  swing at slow with an SA pair large enough for the offset; 0.78 mA with a 2u pair met the swing
  (264 mV at slow) but not the offset. Ways to 6 mW, none taken: followers
  at a quarter unit (about −0.6 mW; e0/e3 then slew 3.6 V/ns into the ckc and ckd bases); ckc and ckd
  pairs straight on p0/p3 (−1.25 mW, but about +28 fF on every ring node with the dummies: about −6 % of
  f on every band); ckc at 0.75 mA.
- **Preamplifier offset.** The preamplifiers are DC coupled to the ring, so their Vbe mismatch moves the
  crossings (the previous cell's followers were AC coupled after, which removed theirs). The mismatch row
  includes it (chain deck).
- **Collector junction.** o settles to VCC − 0.49 V at low DCO frequencies while the base is near VCC:
  up to 0.45 V of forward bias on the collector junction there (0.35 V at 3.2 GHz), as in the ring's own
  stages.
- **Low-frequency edge.** The DCO's lowest frequency (about 0.9 GHz at slow) is 25 times the high-pass
  corner. ph cannot carry DC: the TDC must not sample a stopped ring. It does not: CKR exists only while the
  DCO runs.

## Plots

From `signoff sim signoff/sustep.toml drv --corner typ` on commit 962b34f (the real chain: bias, dco_core at
band 26, fine 44, 3.1997 GHz, this cell and out_drv; figures of that run: swing 424.0 mV, duty 50.00 %, ph
swing 358 mV pp, ph skew 0.71 ps, dco_buf 7.95 mW, ph at most 0.953 V from standby entry on), drawn by
`python3 benches/drv/plot.py build/drv_typ/spec/drv/typ docs/blocks`:

![dco_buf and out_drv at 3.2 GHz, typ](dco_buf_waves.png)

![dco_buf phases through standby entry and wake, typ](dco_buf_standby.png)
