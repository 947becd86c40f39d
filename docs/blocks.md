# SUSTEP blocks: ports, levels and the tail convention

This is the contract between the leaf cells in `cells/` (one block a file), the logic in `rtl/` and the
benches. The plan is `architecture.md` of the project brief; this page fixes what the plan leaves open.

## Supplies and levels

Every cell's port list ends with `VCC VDD VSS` (a port a cell does not use stays in the list, unconnected).

| level | where | values |
|---|---|---|
| CMOS | VDD domain | 0 / 1.2 V (VDD) |
| CML | VCC domain, differential `_p`/`_n` pairs and the ring nodes | high near VCC, low VCC − 0.3..0.5 V |
| SH (shifted) | inputs of the sense-amplifier flops | common mode 0.6 to 0.9 V, single-ended swing 0.25 to 0.5 V pp |

No terminal pair of any sg13_lv device exceeds 1.32 V, in any mode, standby (ten = 0) included (row `stress`).

## Tails

Every 2.5 V tail current is a copy of one unit, gated at its emitter (architecture, Blocks: bias):

    XQ  c  vbn e  VSS npn13G2 Nx=1          unit tail, 0.5 mA at typ
    XRE e  s   VSS rppd w=1u l=2u           emitter degeneration, about 0.3 V
    XMS s  ten VSS VSS sg13_lv_nmos w=4u l=0.13u   gate: ten high = on

A tail of k units uses k such devices (or Nx=k with R_E w=k·1u and the switch k times as wide). `vbn` is made by
`cells/bias.sp` from a bandgap and a V-to-I on a rsil/rhigh copy of the loads, so the swing I·R of every CML load
holds over corners. Block benches that run without the bias cell use `benches/lib/bias_ideal.sp`, which makes the
same `vbn` from an ideal 0.5 mA.

## Ports

| cell | ports (then VCC VDD VSS) | notes |
|---|---|---|
| dco_core | b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 | band b[4:0], fine f[7:0]: CMOS; frequency rises with either code. p0..p5: CML ring nodes, p(k) lags p(k−1) by T/6, p(k+3) is the complement of p(k) |
| dco_buf | p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n | ph0..ph5: SH copies of p0..p5, biased also in standby (R2); ckc: CML copy of p0 for the counter; ckd: CML copy of p0 for the output driver |
| cml_counter | ckc_p ckc_n ckr_cml_p ckr_cml_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 | q0 toggles on each rising edge of ckc; q0b is q0's master latch (toggles on each falling edge of ckc); q(k+1) toggles when q(k) falls, so q[6:0] counts rising DCO edges mod 128. Stages 0 and 1 CML, 2 to 6 CMOS. q0c: stage 0's slave outputs themselves (CML, unbuffered: the retimer's flop clock). q0, q0b, q1: SH. cnt[6:1]: CMOS, six latches transparent while ckr_cml is low, holding q[6:1] as it was at ckr_cml's rise until ckr_cml falls (the logic captures them on CKRD, while CKR is high). ckv8: CMOS, q2 inverted (DCO/8) |
| tdc | fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n fref_buf th0 th1 th2 th3 th4 th5 q0s q0bs q1s | on FREF's rising edge: th(k) = ph(k) > ph(k+3 mod 6) for k = 0, 1, 2 by three sense-amplifier flops, each giving th(k) and th(k+3) = not th(k) from its two outputs; q0s = q0_p > q0_n, likewise q0bs, q1s. Outputs CMOS, valid from at most 1 ns after FREF rises until FREF falls (the sense amplifiers hold while FREF is high; no hold latch); all read 0 while FREF is low. fref_buf: CMOS buffered FREF for the retimer |
| retimer | fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd | CML flop samples FREF on q0c's rising edge: ckr_cml (CML) rises 40 to 95 ps after q0c (bench), ckr (CMOS) 0.2 to 0.5 ns after ckr_cml, ckrd = ckr delayed 0.8 to 1.4 ns (so CKRD rises while FREF is still high, when the TDC's outputs are valid). The flop's D is FREF and en, en being bias_ok through a latch open only while fref_buf is low: all three are low until bias_ok is high and open or close only while FREF is low (review case 3). ckv8 is not used |
| bias | standby toff vbn ten bias_ok | ten = not(standby and toff), CMOS; vbn: tail bias, kept up in standby, sourced and sunk; bias_ok high once the tails have settled (≤ 50 ns after ten rises), low at once when ten falls, and held low while the bandgap is not up or VCC is low |
| out_drv | ckd_p ckd_n vbn ten clk_p clk_n | CML stage and emitter followers into 150 fF per side |

Pins of SUSTEP: FREF, N[5:0], STANDBY, RESET_N, SCLK, CSN, MOSI, MISO, CLK_P, CLK_N, LOCK, LOL, VCC, VDD, VSS.

## The logic's co-simulation port

The SystemVerilog logic (`rtl/`) runs inside ngspice through `d_cosim` (Icarus, `simulation="ivlng"`). Its
wrapper `sustep_cosim` (in `rtl/sustep_cosim.sv`) has one input vector and one output vector:

| din bit | signal | dout bit | signal |
|---|---|---|---|
| 0 | fref (fref_buf) | 4:0 | band[4:0] |
| 1 | ckr | 12:5 | fine[7:0] |
| 2 | ckrd | 13 | toff |
| 3 | ckv8 | 14 | lock |
| 9:4 | th[5:0] | 15 | lol |
| 10 | q0s | 16 | miso |
| 11 | q0bs | 24:17 | phe[7:0]: phase error in sixths of a DCO period, two's complement, saturated |
| 12 | q1s | 25 | closed: the loop filter is running |
| 18:13 | cnt[6:1] | | |
| 24:19 | n[5:0] | | |
| 25 | standby | | |
| 26 | reset_n | | |
| 27 | sclk | | |
| 28 | csn | | |
| 29 | mosi | | |
| 30 | bias_ok | | |

`model/ctrl_cosim.sp` wraps it as a subcircuit with analog pins (adc_bridge in at VDD/2, dac_bridge out to
0/VDD, every bridge with its delay set), so the behavioural model and the transistor loop use one harness.

## The logic's sequences, flags and QOFF

What `rtl/` does beyond the register table below (review R19, R22 to R25; details in the headers of
`rtl/sustep_loop.sv`, `rtl/sustep_qlearn.sv`, `rtl/sustep_watchdog.sv` and `rtl/sustep_dcowatch.sv`):

| what | rule |
|---|---|
| states (STATUS 5:3) | 0 STBY, 1 IDLE, 2 LOAD, 3 ALIGN, 4 TRACK (the loop closed, pin `closed`), 5 LEARN (QOFF being learned) |
| LOCK | rises after 32 periods in TRACK with \|phe\| ≤ 1 (its counter at 31 or more while LOCK is low); STANDBY, either watchdog and RESET_N clear LOCK and its counter at once; \|phe\| > 2 or leaving TRACK clears it on the next edge. LOCK's flops are cleared by RESET_N alone (review R38); STANDBY or a watchdog sets a flag at once (asynchronously) that holds the pin low, and the first CKRD edge after they fall clears LOCK and counts from a cleared counter, as the former asynchronous clear of both did |
| LOL | rises on a cycle slip (\|phe\| > 6 sixths), the fine word clamped for 16 periods, or a watchdog; falls when LOCK rises. Each of them re-aligns R_R (ALIGN) keeping the codes and the integrator |
| watchdogs | FREF-clocked: CKR not toggling for 4 FREF periods (a stopped ring); ckv8-clocked: CKR not toggling for 12 ckv8 periods (FREF or CKR stopped; 2.0 to 5.3 reference periods from 4.7 to 1.8 GHz). Each arms on the second CKR toggle after reset or standby (the first may be one from before the ring stopped, still in the synchroniser: review R41), the FREF one also 64 reference periods after them. Either clears LOCK and raises LOL at once and holds until CKR has toggled four times |
| loop filter | phase error saturated to ±7 sixths into the filter; the integrator holds while the word is clamped (anti-windup); a watchdog period never reaches the filter |
| feed-forward error (acquisition) | LEARN holds the word at FF + LO for periods 4 to 19 and sums k's moves dk (−2 to +3 sixths a period): the walk less LO's half sixth is the feed-forward error e; at period 19 the word moves by −e·Q/4 = LO·Σ(1 − 2·dk)/16 (with FF_EN), a resolution of 1/16 sixth a period (0.03 % at N = 32, 0.06 % at N = 18), for \|e\| up to about 1 % at N = 32 (the walk stays under 3 sixths a period). The corrected word is kept for the set point with its QOFF: later loads start from it |
| quiet lock, dead-zone trim (review R8) | in the TDC's zero step the loop is open; the first reading of each burst of readings marks the phase at a step's edge. Between two marks T periods apart the phase came back to the same edge, or crossed the step (a sixth, 2·LO) to the other, so the word the ring asks for is the mean of the words written over those T periods, ± 2·LO/T; the trim moves the feed-forward word (4 more fractional bits) so that the word without its kicks is that mean (a six-period division, then the word). A burst starts a trim when the last one began with ±1 at least 8 periods before, after 4 or more readings of 0; the first burst after the loop closed or the lock point moved takes the step's middle (LO/T) after 64 periods and 16 readings of 0. A burst whose trim is timed after 16 or more readings of 0 is quiet: its kick is spread over 32 periods (P >> 15 a period, 20 to 40 ppm), the filter takes none of its readings of that sign, and if the phase is still past the edge at its end the spread kick goes on (three times at most, the word one step P >> 15 further each time); so a settled lock's periods stay within 100 ppm while it reads ±1. A trimmed burst that is not quiet kicks as usual and is not integrated. `rtl/sustep_loop.sv`'s header has the rules |
| lock-point walk | ALIGN closes the loop at phe = 0 with the offset poff = 3 − k; TRACK walks poff back to 0 a sixth every 4 periods, each step with a one-period pulse of the word (±2·LO: a sixth of phase) two periods ahead of the step, so the phase error does not move and the integrator takes nothing; the reading between pulse and step is not taken by the filter |
| NO_SP (STATUS 2) | set when the N pins name no programmed set point (unprogrammed, or outside 18..32); the loop goes on tracking the set point it has (or stays open in IDLE); cleared when N names the tracked set point again or a set point loads. Wake reads N afresh (three periods) before it chooses |
| WR_ERR (STATUS 6) | set by a refused write: an address with no writable register (QOFF and STATUS included), or SP_N with VALID and N outside 18..32; nothing is written. A read of STATUS returns it and clears it at the frame's 24th SCLK rise; a read cut before that leaves it set (review R42) |
| fine sigma-delta | first order on both halves of ckv8 (review R21): two steps at each rise, a code shown each half period (`rtl/sustep_sdm.sv`), 4.5 to 8 updates a reference period from N = 18 to 32, 6 at N = 24. A DCO/4 clock would need a new CMOS output of the counter (q1, DCO/4, from its CML stage 1); not asked for |
| QOFF (0x02, read-only) | bits 2:0 the QOFF in use, bit 15 set once learned for the loaded set point. Learned at a set point's first load (state LEARN: the word FF ± LO walks FREF's sixth round the DCO period, about half a sixth a period; LO = Q/8 from `sustep_gains`; the offset rules and the QOFF search start at period 20, after the feed-forward measurement; 47 periods at most), kept for it through standby and later loads, learned again after any register write. No bench writes QOFF; a write is refused |

Costs, from the logic bench (`signoff sim signoff/sustep.toml logic`, rtl/ of commit 7ff9119): LOCK comes 72
reference periods after the wake of N = 32's first load (all 16 main runs) and 65 after the change to N = 24,
its first load (the rtl/ of 444a87a on the same bench: 59 to 70 and 53 to 73): LEARN now takes at least 22
periods, since its QOFF search starts after the feed-forward measurement. With the DCO 0.5 % and 1 % slow and
fast of its table (the acquisition cases) LOCK comes 42 to 81 periods after the wake or the change, with no slip;
the rtl/ of 444a87a on the same cases slips at ±1 % and misses 12 of their 20 checks (a hand run of the
committed bench on that rtl/, not kept). Synthesis (`SYNTH_OUT=build/synth yosys -c flow/synth.tcl`, typical
Liberty, this machine's Yosys): 13,205 cells and 1,318 flops at 7ff9119, against 10,625 and 1,107 for the rtl/
of 444a87a: the feed-forward measurement, the kept words and the quiet lock add 2,580 cells (24 %) and 211
flops. At e85cf3c (the reset and register-port repairs, review R38, R41, R42; same command): 14,085 cells and
1,393 flops, against 13,975 and 1,390 at 6123322. The model bench at typ (`signoff sim signoff/sustep.toml model
--corner typ`) prints the same figures on e85cf3c and on 6123322, CPU times aside: bw_mhz 4.6880, pm_deg 57.937,
relock_ns 133, settle_ff_ns 789.5, settle_noff_ns 2879.5, lockflag_ns 653.5, phe_pm1_last2us 4. The model bench at typ (`signoff sim
signoff/sustep.toml model --corner typ`, rtl/ of 7ff9119; in brackets the rtl/ of 444a87a, same command): switch_ff
609.5 ns (2199.5), phe_pm1_last2us 0 (1), bandwidth 4.6883 MHz (4.6883), phase margin 57.95° (57.95), relock
133 ns (233), lock_flag 653.5 ns (723.5), switch_no_ff 2599.5 ns (3279.5). The same bench at slow / fast (rtl/ of
7ff9119 and of 325d6fa, whose change is in comments only): switch_ff 589.5 / 389.5 ns, phe_pm1_last2us 0 / 0,
bandwidth 4.455 / 4.450 MHz, phase margin 58.40° / 59.12°, relock 133 / 133 ns, lock_flag 653.5 / 653.5 ns,
switch_no_ff 2449.5 / 1359.5 ns. These runs use this branch's model bench (model/run.py of 444a87a), not the one
that runs A and B side by side (40be268 on main).

The logic's size (review R26, R39): Yosys with flow/synth.tcl's steps (`SYNTH_OUT=build/synth yosys -c
flow/synth.tcl`, typical Liberty) gives 11,708 cells and 1,418 flops at faf7a6d, against 14,085 and 1,393 at
e85cf3c; the plan's budget is 5,000 (signoff/pending, logic_size). By module (the same steps with the hierarchy
kept: `read_slang --keep-hierarchy`, no `-flatten`; 11,795 cells in all at faf7a6d, 13,992 at e85cf3c): the loop
6,406 cells and 517 flops (8,484 and 492 at e85cf3c), the gains unit 3,971 and 492 (4,082 and 492), the register
port 912 and 277 (920 and 277), the sigma-delta 148 and 46, the read-out 111, the QOFF rule 72, the watchdogs 61
and 44, the synchronisers the rest. Each change keeps every bit at the ports:
- the loop filter keeps I·sum (45 bits: |I| < 2^26, |sum| < 2^18) and adds I times the integrator's step (at most
  7) each period, in place of the 26×20 product; both products are a 3-bit magnitude times a gain: −1,717
  cells, +45 flops (c012e8d);
- one 10-bit phase-difference register in place of R_R and R_V (16 bits each), exact wherever an output reads it
  (in TRACK the difference stays within ±170 cycles), and the phase error in 4 bits: −281 cells, −20 flops
  (2d3a94b);
- the filter's negations folded into its adders (the inverted magnitude plus a carry), and the trim's last step
  and the renewed kick sharing one adder: −122 cells (a177468);
- the gains unit's Horner steps take the digit times the operand as a product: −257 cells (faf7a6d).
Checks on each: the logic bench (654 of 654, no failure) and, in a hand run not kept, the same bench with a monitor
printing the word, state and feed-forward word at every CKRD fall, every change of band, TOFF, LOCK, LOL, MISO, phe
and CLOSED, and the gain table at every rise of ready: identical to the rtl/ of e85cf3c; the gains bench against the former
unit (`make -C benches/logic/gains`, mismatches = 0). The model bench on faf7a6d (`signoff sim signoff/sustep.toml
model --corner C`), typ / slow: bandwidth 4.972 / 4.6422 MHz, phase margin 55.794 / 56.59°, relock 353 / 133 ns,
switch_ff 619.5 / 829.5 ns, lock_flag 663 / 653.5 ns, switch_no_ff 2919.5 / 2379.5 ns (bandwidth, phase margin,
relock and lock_flag at typ as in the whole sign-off run of 07e41c3). The loop bench at typ on the rtl/ of faf7a6d
(`signoff sim signoff/sustep.toml loop --corner typ`): locked = 1 (LOCK 1189 ns after the wake in the settling
run, the warm-started transistor deck closed 169.1 ns after its wake, no count error, the step answered at 0.842 of
K_DCO times its code change), power 52.66 mW: the analog supplies 40.26 and the logic 12.4 (OpenSTA on its Yosys
netlist with the run's activity; 17.47 on the 14,085-cell netlist). Tried and not kept (more cells with this
Yosys and ABC): the filter's products as signed Booth products (+493 in the loop alone), or as one carry-save sum
of the shifted copies (+422 in the loop alone), or added or subtracted by the sign (+47); the trim division's
compare and subtract as one subtraction (+154); LEARN's offset word with one adder (+132); the loop's 3-bit
products as Booth products beside the gains unit's (+78). What is left is where R39 puts it (the first two
measured by taking each out of 2d3a94b, hand runs not kept): the 45-bit integral term and its 46-bit sum (about
2,200 cells), the dead-zone trim with its division (about 1,500), the gain table (324 flops with their write
enables) with the unit's three Horner adders and restoring steps, and the port's per-set-point registers. The review's 14-bit gains and bit-serial gains with a 14-bit table change
the loop's numbers and the time from a write to ready (23 FREF edges for one set point), so they are not taken here.

### The logic's bench

`python3 benches/logic.py` (row `logic_bench`, `case4_lock_clear`) compiles `rtl/` with
`benches/logic/sustep_tb.sv` (an event model of the DCO, counter, TDC and retimer) in Icarus. Its plan: the main
sequence (register port: the first frame after reset writes ALPHA a value other than its reset value and reads it
back, refused writes, STATUS reads cut after 9 and 23 bits that must leave WR_ERR set, a write frame of 32 SCLK
rises that must write only its own register; wake and lock at N = 32; QOFF learned; a 3-sixth reference step;
CKR stopped 8 periods; FREF stopped 8 periods; a 2 ns STANDBY pulse; set-point change to 24; N = 17, 33 and an
unprogrammed 20 while tracking; 5 FREF pulses missing; standby with N changed to 32, and to an unprogrammed 20;
N = 18 and FREF stopped 8 periods there (the slowest ckv8: 66 to 70 ns to LOCK low and LOL high); the ring stopped; the fine word pinned by a slow drift, then released; at N = 24 each word's mean fine code
within 1/h of a code, h the ckv8 half periods it is shown, review R21) for each q0 delay 0, 0.5, 1.0, 1.5 sixths
and each FREF phase 0, 0.5, 1.0, 1.5 sixths (16 runs); QOFF learned with a ±0.26 % feed-forward error at q0
delays 0.7 and 1.3 sixths (4 runs); acquisition with the DCO 1 % and 0.5 % slow and fast of the table its set
points were programmed from (4 runs, q0 delays 0.7 to 1.6 sixths: the precondition, the DCO off 3.2 GHz by that
much at N = 32's feed-forward word; no slip, |phe| at most 6 sixths and no LOL, from the close to LOCK; LOCK
within 1 µs of the wake; 32 → 24, N = 24's first load, and 24 → 32 on N = 32's kept word, each with no slip and
LOCK within 1 µs); a warm start (the kept word and QOFF read over SP_WORD and SP_QOFF after a lock, restored after
a reset: the load closes without LEARN, with the restored QOFF; a table write after the restore cancels it);
STANDBY pulses of 5 to 60 ns in 5 ns steps, each at ten phases 1 ns apart after a FREF rise, while locked at N = 32
(review R41: LOCK before each and again within 1 µs, LOL never rising); five sequences cut by RESET_N at three
random points each (fixed seed 27). Reset test (review R38): the first run powers up with STANDBY and CSN high
from time 0 and pulses RESET_N; from RESET_N's fall to the first lock (the first register frames and the first
wake) each of sustep_ctrl's eight outputs is compared with X, `(^bus) === 1'bx`, at each of its changes and every
0.5 ns: one check an output.
Each check states its precondition (LOCK high before a clear, LOCK low before a relock), LOL rises are counted
throughout. It prints `checks_run`, `checks_expected` (from the plan's constants), `failures` (a shortfall of
checks counts as failures), `case4_failures` (case-4 checks that did not run count too: a time-out never
gives 0) and `reset_unknown_outputs` (the outputs found unknown in the reset test). Run of commit e85cf3c
(`signoff sim signoff/sustep.toml logic`): checks_run = 654 of 654, failures = 0, case4_failures = 0,
reset_unknown_outputs = 0; h = 5.97 to 5.99 updates a word at N = 24, largest error x h 0.906. The same
bench on the rtl/ of 6123322 (a hand run, not kept): 21 failures, reset_unknown_outputs = 2 (LOCK unknown from
the wake until the first CKRD edge, MISO until the first frame ended), the first frame's write lost, WR_ERR
cleared by every cut read (16 runs), and LOL raised by 3 of the 10 phases at 25 ns and 3 at 30 ns (review R41);
its 32-rise frame cleared FF_EN, which the read of CTRL did not show (docs/failures.md). Earlier: 598 of 598 at
7ff9119. The same plan on the single-edge sigma-delta of 904a37f fails all 16 R21 checks (error
x h 1.1 to 1.6). Not covered: q0 delays past 1.5 sixths in the committed plan (a hand sweep of 0 to 4.6 sixths
with feed-forward errors up to ±0.5 % learned every QOFF within the rule above; not kept as a bench), the
transistor read-out.

## Register port (SPI)

SPI mode 0: MOSI is sampled on SCLK's rising edge, MISO changes on its falling edge, CSN low frames one
24-bit word, MSB first: bit 23 write (1) or read (0), bits 22:16 the address, bits 15:0 the data (a read
returns the data in the last 16 bits of the same frame). A write lands on the frame's 24th SCLK rise; rises after
it are ignored, and a frame cut before it writes nothing. MISO is low while CSN is high and through the first 8
bits. The SCLK domain is reset by RESET_N alone, so the first frame after reset is taken whatever CSN did before
(review R42); a frame starts at the first SCLK rise after CSN falls.

| address | name | bits | meaning |
|---|---|---|---|
| 0x00 | CTRL | 0 RUN, 1 FF_EN | RUN: load the set point named by the N pins and close the loop; FF_EN (reset 1): feed-forward on |
| 0x01 | STATUS (read) | 0 LOCK, 1 LOL, 2 NO_SP, 5:3 state, 6 WR_ERR | NO_SP: the N pins name no programmed set point; WR_ERR: a write was refused (cleared by this read) |
| 0x02 | QOFF (read) | 2:0, 15 | the QOFF in use (sixth of the DCO period, from the thermometer's origin, at which q0 toggles as the TDC sees it), learned per set point; bit 15 learned. Read-only: a write is refused |
| 0x03 | ALPHA | 7:0 | proportional gain α in 1/256 (reset 36: 0.141) |
| 0x04 | RHO | 7:0 | integral gain ρ in 1/4096 (reset 18: 0.0044 ≈ α/32; 23 left the phase margin at 54.9°) |
| 0x10 + 4s | SP_N(s) | 5:0 N, 15 VALID | set point s = 0..3 |
| 0x11 + 4s | SP_BAND(s) | 4:0 | its band |
| 0x12 + 4s | SP_CMID(s) | 12:0 | rising DCO edges in 64 reference periods at fine 128 (f_mid) |
| 0x13 + 4s | SP_DK(s) | 9:0 | C(fine 192) − C(fine 64), same count: the fine gain K'DCO |
| 0x20 + 2s | SP_WORD(s) | 13:0 | read: the fine word (8.6) the loop keeps for set point s; write: a word to restore |
| 0x21 + 2s | SP_QOFF(s) | 2:0, 15 | read: the QOFF kept for set point s, bit 15 learned or restored; write with bit 15: restore this QOFF and SP_WORD(s) at the set point's next load |

A write to an address with no writable register (STATUS, QOFF or an unknown address), or SP_N with VALID and
N outside 18..32, is refused and sets WR_ERR; nothing is written.

Warm start. While LOCK is high, each period that reads 0 (no kick, lock-point walk or trim under way) keeps the
word without its proportional part (the feed-forward word plus the integrator's share) as the set point's word,
so a later load starts where the lock was. Software saves a lock by reading SP_WORD(s) and SP_QOFF(s): the kept
word is read without a synchroniser while it may move by an integrator step, so it reads it twice and takes two
reads within a fine code of each other. Writing SP_WORD(s), then SP_QOFF(s) with bit 15, restores them: the set
point's next load takes them in place of LEARN and goes straight to ALIGN (the logic bench's warm start: LOCK
49 periods after the wake, against 72 for a first load). A write of the set point's table (0x10 + 4s to 0x13 + 4s)
cancels a restore.

On RUN (or a new N on three CKR edges), the logic loads the set point's band and computes once, in the period
domain (T is linear in code, architecture "Frequency plan"), with C64,192 = C_mid ∓ ΔC/2:
- the loop gain g = 2·C64·C192 / (N²·ΔC), fine codes per unit of Δf/f_ref at the target;
- the feed-forward fine word 128 − g·N·(C_mid − 64·N)/C_mid, i.e. 128 + (1/N − 64/C_mid)/k_τ with the period
  slope k_τ = −ΔC/(2·C64·C192) in reference periods per code;
then applies the fine word with the integrator at zero, re-aligns R_R one period after the new codes act, and
closes the loop: each CKR period fine = FF + g·(α·φE + ρ·ΣφE), φE in DCO cycles, the sum the integrator.

## Simulation budget

The whole transistor loop (bench `loop`) must lock and hold lock for 50 reference periods, about 1 µs of a
3.2 GHz ring after a short standby part, in at most 45 CPU-minutes a corner (architecture.md's CI budget).
Measured this session at typ: 1.57 CPU-s a simulated ns in the standby part and about 3 after the wake, about 95
CPU-minutes for a whole run: over the budget (`signoff/pending`, `loop_cost`). ngspice spends
its time evaluating devices at every Newton iteration, idle or not: measured here (typ, one thread, hand runs)
about 27 µs a device and time point for the whole deck (16 ms a point for 595 devices), so the budget allows
about 170,000 time points. Review R13 caps the deck at 600 kit devices (MOS, npn and kit resistors, review R46:
a cap_cmim is a plain capacitor in the transient and costs about nothing; an m= or Nx= instance counts once),
counted by `python3 benches/lib/devices.py cells/*.sp`:

| block | devices now | cap_cmim (not counted) |
|---|---|---|
| dco_core | 145 | 42 |
| dco_buf | 42 | 7 |
| cml_counter | 160 | 7 |
| tdc | 88 | 0 |
| retimer | 61 | 2 |
| bias | 31 | 4 |
| out_drv | 19 | 0 |
| whole deck | 546 | 62 |

How the loop's decks are simulated (`benches/lib/tune.py`, `benches/loop/loop.sp`): trap and KLU at the default
trtol; a 10 ps largest step (the kit's npn13G2 latches fail to converge at 20 ps steps and above,
`docs/failures.md`), which is also about the step the truncation error asks for at 3.2 GHz; 1 Gohm from every node
to ground (`rshunt`) so the nodes that float while the tails are off have a DC value; supplies up and every tail
off at the operating point, woken in the transient. `set xtrtol=7`, since ngspice otherwise sets trtol to 1 in a deck with XSPICE devices (the logic's d_cosim and its
bridges) and the step fell to about 1.3 ps. A 30 ns hand run at typ then stepped at 103 points a ns: about 45
CPU-minutes for the loop's 1.65 µs (`docs/failures.md`, Transistor loop).

Ways that keep a circuit honest and cheap: one resistor where a string of equal segments adds nothing; one
multi-finger or `m=` device where several in parallel do the same; no plain CMOS delay chain of tens of
inverters (a loaded inverter or an RC does it); slow stages of a divider in CMOS only where they stay small.
