# dco_buf: phase buffers

`cells/dco_buf.sp`. Ports (docs/blocks.md): `p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n
ckd_p ckd_n VCC VDD VSS`. Parameter `cdum` (default 12 fF): the dummy load on e1, e2, e4, e5.

## Function

- Six npn13G2 Nx=1 emitter followers, one on each ring node p(k), one unit tail (0.5 mA) each. This is
  the only load dco_buf puts on the ring.
- **SH outputs ph0..ph5.** Each follower output e(k) drives a 0.49 pF MIM capacitor into ph(k). ph(k) is
  held at vref = 0.625 VDD through 9 kΩ (rhigh). vref comes from an rhigh divider on VDD (3 kΩ Thevenin,
  1 pF decoupling). The high-pass corner is 36 MHz. ph(k) follows p(k) with 0.93 of its swing.
- **ckc_p/n**: a pair on e0/e3 with 2 units and 400 Ω loads (CML, 0.4 V), for the counter's first stage.
- **ckd_p/n**: a pair on e0/e3 with 1 unit and 800 Ω loads (CML, 0.4 V), for out_drv.
- Every tail is the unit of docs/blocks.md. The nine units share one switch on `ten`, 4 µm wide per unit,
  as cml_counter's groups do.
- The CML loads are one rppd each (+170 ppm/K) rather than the ring's rsil plus rhigh pair. That is
  4 devices fewer, and the swing moves only 365 to 450 mV over corners with the ideal vbn.
- 39 devices (npn, MOS, kit resistors) against dco_buf's 40 in docs/blocks.md's simulation budget.
- The six paths are identical. e1, e2, e4 and e5 carry `cdum` = 12 fF in place of the ckc and ckd pair
  bases on e0/e3. At typ, 3.2 GHz, the ph skew is 0.79 ps with no dummy, 0.05 ps with 12 fF and 0.92 ps
  with 24 fF.
- Wire loads (estimates until drawn): 5 fF on each e(k), 15 fF on each ph, 20 fF on ckc, 30 fF on ckd.

### Why AC coupling (review R2)

The DC level of ph comes from VDD alone, so no ph can rise above VDD in the steady states: run, standby
(ten = 0, every tail gated, ring nodes at VCC) and after a wake. The only current kept alive in standby is
the vref divider: 94 µA from VDD, 0.11 mW. No 2.5 V bias stays on.

ph(k) and ph(k+3) share one vref, and their resistors carry no DC current. Follower Vbe and tail-current
mismatch therefore give no offset between them; only delay mismatch moves a TDC crossing.

What AC coupling costs:
- **Common-mode steps of e pass straight to ph.** At standby entry the ring's common mode rises 0.2 V and
  the gated followers float up. ph then peaks at 1.0 V (typ) to 1.03 V (fast) and decays to vref over the
  standby.
- **ph dips after a wake.** On wake the followers pull e down again, and ph falls to 0.31 to 0.40 V. It
  recovers with about 12 ns of common-mode time constant, well inside bias_ok's 50 ns.
- **A fast VCC ramp lifts ph.** Ramping VCC with VDD and ten already up pushes the six coupling currents
  into vref. This was checked by hand at typ: a scratch deck with the stopped ring's nodes following VCC
  and the ideal vbn fixture, not part of the bench. ph peaks at:

  | VCC ramp, 0 to 2.5 V | VDD and ten | ph peak |
  |---|---|---|
  | 1 µs | up | 0.78 V |
  | 100 ns | up | 1.07 V |
  | 30 ns | up | 1.47 V |
  | 30 ns | off | 0.65 V |

  **Condition of use:** a VCC ramp no faster than 100 ns with VDD up, or VCC up before VDD. The stress
  row's bench must use a ramp in that range.

![waveforms](dco_buf_waves.png)
![standby](dco_buf_standby.png)

## Figures (drv bench, schematic with wire-load estimates)

Command: `signoff sim signoff/sustep.toml drv --corner C`, ring fixture at 3.2 GHz (0.4 V pp, soft-limited
sine below vcc, behind 250 Ω). The 7 GHz figures come from a second transient of the same bench.

| figure | typ | slow | fast | note |
|---|---|---|---|---|
| ph_cm_v | 0.751 | 0.714 | 0.787 | 0.625 VDD; target 0.6 to 0.9 |
| ph_swing_mv (3.2 GHz) | 373 | 373 | 371 | target 250 to 500 |
| ph_swing_7g_mv | 371 | 368 | 370 | |
| ph_skew_ps (3.2 GHz) | 0.030 | 0.074 | 0.094 | largest deviation of the six crossings from T/6 |
| ph_skew_7g_ps | 0.30 | 0.22 | 0.36 | cdum was tuned at 3.2 GHz |
| ph_delay_ps | 4.17 | 5.58 | 2.98 | p0−p3 crossing to ph0−ph3 crossing |
| ckc_delay_ps | 21.0 | 24.8 | 17.8 | p0−p3 crossing to ckc_p−ckc_n crossing |
| ckd_delay_ps | 24.8 | 29.2 | 21.2 | |
| ckc_swing_mv (3.2 / 7 GHz) | 405 / 360 | 450 / 383 | 365 / 335 | 30 fF counter-input fixture per side |
| buf_power_mw | 11.63 | 11.13 | 12.20 | 9 units from VCC + vref |
| buf_standby_mw | 0.113 | 0.103 | 0.141 | vref divider only |
| lv_max_v | 1.20 | 1.14 | 1.26 | tail switch's gate at VDD; ph ≤ 1.03 V throughout |
| ph_sby_max_v | 1.015 | 1.000 | 1.033 | peak at standby entry |
| ph_wake_min_v | 0.365 | 0.311 | 0.404 | dip after wake |

CPU: 33 to 36 s a corner for the whole bench, both cells.

**Mismatch** (by hand, typ, the kit's `*_mismatch` libraries, seeds 1 to 30:
`python3 benches/drv.py --mc 30` with SIGNOFF_* set; 117 CPU-s):
- ph skew (largest of the six crossings' deviations): mean 0.10 ps, σ 0.045 ps, worst 0.21 ps. The plan's
  1.5 ps (3σ) budget holds with margin.
- ph0's delay: σ 0.11 ps.

The kit's HBT mismatch is a 10% area σ, whatever Nx is.

## Budget and limits

- **Power over budget.** 11.35 mW at typ against the plan's 6 mW. The six followers alone take 7.5 mW
  (6 × 0.5 mA × 2.5 V), and the brief fixes them (one Nx=1 follower per ring node, at about 0.5 mA). ckc
  takes 2.5 mW for 7 GHz at fast; ckd takes 1.25 mW.
- **Low-frequency edge.** The DCO's lowest frequency (about 0.9 GHz at slow) is 25 times the high-pass
  corner. ph cannot carry DC: the TDC must not sample a stopped ring. It does not: CKR exists only while the
  DCO runs.
