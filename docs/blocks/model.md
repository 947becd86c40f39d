# SUSTEP behavioural loop (model/)

The skeleton of the model: the loop closed on behavioural blocks, with the product logic (`rtl/`) in the loop
through ngspice's `d_cosim`. The same harness (`model/ctrl_cosim.sp`) and the same start-up sequence serve the
transistor loop (`benches/loop.py`). Ports, levels and meanings are those of `docs/blocks.md`.

## Files

| file | what |
|---|---|
| `model/dco.va` | Verilog-A DCO: dco_core + dco_buf + the CML counter's outputs, period linear in code |
| `model/tdc.sp` | behavioural TDC, ports of `cells/tdc.sp` (XSPICE) |
| `model/retimer.sp` | behavioural retimer, ports of `cells/retimer.sp` (XSPICE) |
| `model/cntreg.sp` | counter register: q[6:1] sampled on ckr_cml's rise, CML to CMOS: cnt[6:1] (XSPICE) |
| `model/bias.sp` | behavioural bias: ten = not(standby and toff), bias_ok 40 ns after ten (XSPICE) |
| `model/ctrl_cosim.sp` | the logic's harness: adc_bridges at VDD/2, d_cosim (Icarus), dac_bridges to 0/VDD |
| `model/loop.sp` | deck template of the loop; `model/run.py` fills it, runs ngspice and prints figures |
| `model/model.mk` | builds `build/model/dco.osdi` (OpenVAF) and `build/model/sustep_cosim.vvp` (Icarus) |
| `benches/lib/spi.py` | SPI writes as PWL sources; a set point's registers from frequencies |

## The DCO (model/dco.va)

The ring's period is R·C and both banks add capacitance in equal steps, so the period, not the frequency, is
linear in the codes (architecture, "Frequency plan"; review R7):

    T(band, fine) = (tp0 − kb·band − kf·fine) · (1 + tc·(temp − tnom + V(dt)))
    dφ/dt = on(ten) / T

| parameter | default (first cut, from the plan) | meaning |
|---|---|---|
| tp0 | 833 ps (1.20 GHz) | period at band 0, fine 0 |
| kb | 18.9 ps | period step per band LSB (0.63 of the fine range) |
| kf | 0.118 ps | period step per fine LSB: fine range 30 ps, 9.6% of T at 3.2 GHz, 1.2 MHz a code there |
| tc | 0 | relative period slope, 1/K (the rsil/rhigh load cancels most of it) |
| tb0..tb31 | 0 (unused) | fitted period of each band at fine 0; where both neighbours are given they replace tp0 − kb·band |
| tq | 25 ps | the counter's delay: q0 and the count bits lag ph0 (inside sixth 0, QOFF = 0) |
| vcm, vsw | 0.75 V, 0.4 V | SH level of ph0..ph5, q0, q0b, q1 (common mode, single-ended peak to peak) |

So band 31 fine 255 gives 4.6 GHz; N = 32 lands in band 27 near fine 86, N = 24 in band 21 near fine 165,
N = 18 in band 14.

The phase φ (cycles) is integrated on an internal node with `ddt`; every output is a smooth function of φ
(OpenVAF is continuous-time only). With x = φ and x_q = φ − tq·f:

- ph(k) = vcm + vsw/2 · tanh(2·sin(2π(x − k/6))): ph0 rises where φ is an integer (a rising DCO edge), ph(k)
  lags by k/6, ph(k+3) is the complement, so the TDC's th(k) = ph(k) > ph(k+3).
- q0 = floor(x_q) mod 2 (toggles on each rising edge); q0b = q0(x_q + 1/2) (the master latch, toggles on each
  falling edge); q1 = floor(x_q/2) mod 2; all three as SH differential pairs.
- cq1..cq6 = floor(x_q/2^k) mod 2 at CMOS levels, the count bits for the counter register; ckv8 = cq2 (DCO/8).
- Each bit is (1 − tanh(K·sin(π·x_q/2^k)))/2 with K = 10·2^k, so every edge is about T/30 wide.

`ten` low stops φ (tails off: the ring does not run); the outputs then hold where the phase stopped.
`V(dt)` is a temperature offset in kelvin, so a transient can move the temperature during standby.

Two traps, both handled in the file: OpenVAF's `analysis("static")` is true in `.op` but false in the operating
point a transient starts from, so the phase is held at phi0 while `$abstime` is 0 as well (otherwise the node is
singular there); and nothing in the model limits the time step (the phase integrates exactly under trap), so
the deck sets the step (`tmax`).

## Behavioural blocks

XSPICE digital models with every delay set (the XSPICE default is 1 ns):

| block | delays (typ, parameters of the subcircuit) |
|---|---|
| tdc | comparators and FREF input 1 ps; flops valid tcq = 0.9 ns (+10 ps) after FREF; outputs 30 ps edges; fref_buf = FREF + tbuf 30 ps |
| retimer | CML flop on q0's rise: tcq 50 ps; ckr = +tcmos 80 ps; ckrd = ckr + tdly 2 ns; enable latch on bias_ok, transparent while fref_buf is low |
| cntreg | q[6:1] taken on ckr_cml's rise, cnt valid tcq + tcmos = 140 ps later |
| bias | ten = not(standby and toff) after 200 ps; bias_ok rises tok = 40 ns after ten, falls at once |

The comparators of the TDC judge the phases at the analog time points, so the sampling instant has up to one
time step of jitter: the deck's step (5 ps) is a tenth of a TDC step (52 ps at 3.2 GHz).

## The logic's harness (model/ctrl_cosim.sp)

Subcircuit `ctrl_cosim` with the analog pins of the co-simulation table (fref ckr ckrd ckv8 th0..th5 q0s q0bs
q1s cnt1..cnt6 n0..n5 standby reset_n sclk csn mosi bias_ok band0..band4 fine0..fine7 toff lock lol miso
phe0..phe7 closed VDD VSS) and parameter `vdd`. d_cosim hands a Verilog vector's most significant bit to the
first node of its list (checked here on ngspice 45 and Icarus 13), so the instance lists din from bit 30 down.
The including deck defines the model card, with the path of the compiled logic:

    .model sustep_logic d_cosim simulation="ivlng" delay=10p
    + sim_args=["<repository>/build/model/sustep_cosim.vvp"]

(`model/run.py: logic_model_line()` writes it.)

## The loop run

Deck: FREF 100 MHz, 0/VDD, 100 ps edges, through 50 Ω into 50 fF; the DCO; tdc, retimer, cntreg, bias; the logic.
Sequence (the transistor loop's too): STANDBY high and RESET_N low at power-up (toff resets to 1, so the
tails, i.e. the model DCO, stay off); RESET_N high at 5 ns; from 10 ns SPI writes (SCLK 4 ns) of set point 0
(N, band, C_mid, dC counted from the model DCO's own law at fine 64/128/192) and CTRL = RUN | FF_EN, N pins
at N; STANDBY low 13 ns after the last frame, in a FREF low half. The logic loads the set point, computes its
gains, applies the feed-forward, aligns R_R and closes the loop. The logic's outputs are read once a reference
period, 4 ns after FREF rises (they change on CKRD's fall, 9.1 to 9.9 ns after FREF).

    make -f model/model.mk                   # build/model/dco.osdi, build/model/sustep_cosim.vvp (model-build)
    python3 model/run.py --n 32 --plot docs/blocks/model_lock.png

Figures (`name = number`): `locked` (LOCK high and |phe| ≤ 1 step over the last 50 reference periods),
`lock_ns` (STANDBY low to LOCK's last rise), `phe_max` (largest |phe| over the last 50 periods, steps of T/6),
`closed_ns`, `f_end_ghz` (the DCO's mean frequency over the last 50 periods, from its phase), `fine_end`,
`phe_nonzero` (readings other than 0 in the last 100 periods), with `--standby` also `relock_ns` and
`lockflag_ns` from the second wake, and `cpu_s`. Transient: 5 ps maximum step, output interpolated on a 50 ps
grid, one thread; about 3 µs simulated, 1.5 CPU-minutes. `lock_trace.csv` in the run folder holds the samples.

Results at typ (rtl/ of commit 0741144; `python3 model/run.py --n N`):

| N | band | locked | lock_ns | phe_max | closed_ns | f_end_ghz | CPU |
|---|---|---|---|---|---|---|---|
| 32 | 27 | 1 | 863 | 0 | 543 | 3.200048 | 86 s |
| 24 | 21 | 1 | 863 | 0 | 543 | 2.399998 | 99 s |
| 18 | 14 | 1 | 893 | 1 | 543 | 1.799897 | 96 s |
| 32, step 2 ps | 27 | 1 | 863 | 1 | 543 | 3.200157 | 214 s |

The 2 ps run (`--tmax 2e-12`) checks the step: the same lock, with three pairs of ±1 readings in its last 1.5 µs
where the 5 ps run has none (the lock is a TDC dead zone, review R8: which side a slow wander first touches is
a matter of picoseconds). Most of the 540 ns before the loop closes is the logic's gain table, recomputed after
the last register write (CTRL.RUN); from the loop closing to LOCK is the 32-period qualification. `f_end_ghz`
is within 60 ppm, the phase wander inside one step over 50 periods.

A second standby (`--standby 1700 200 --dtemp 20 --tc 1e-4`: 200 ns of standby at N = 32 during which the
period grows by 0.2%) gives relock_ns = 323 (to |phe| ≤ 1 for good) and lockflag_ns = 633 after STANDBY falls:
the loop closes 100 ns after the wake (bias_ok 40 ns, then the synchronisers), and the rest is the loop pulling
in the re-alignment's residue (|phe| up to 3, see below) and the drift, as the logic has no drift measurement yet.

![lock transient](model_lock.png)

## Not yet in the model

Per-corner fits (tb*, tc, tq and the blocks' delays from the transistor benches), ring start-up time and
the ring's state in standby, TDC offsets, and noise: the `model` bench's rows (bandwidth, relock, switch) are
built on this skeleton. Not run yet: other corners, N switches, band tracking, a phase step.

Notes from the logic as the model sees it (also in the lead's list): the gain table is recomputed after every
register write, CTRL included, so LOAD waits about 480 ns after RUN with one set point; `phe` reads the
unaligned R_R (saturated) whenever the loop is not tracking, and for one period after it closes; ALIGN sets an
integer R_R, so the loop starts from |phe| ≤ 3 sixths rather than 0.
