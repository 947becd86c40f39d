"""SPI register writes as ngspice PWL sources, and a set point's register values (docs/blocks.md).

SPI mode 0: SCLK idles low, MOSI changes on SCLK's falling edge and is sampled on its rising edge;
CSN low frames one 24-bit word, MSB first: bit 23 write (1) / read (0), bits 22:16 the address,
bits 15:0 the data.
"""

CTRL, STATUS, QOFF, ALPHA, RHO = 0x00, 0x01, 0x02, 0x03, 0x04
RUN, FF_EN = 1 << 0, 1 << 1
# STATUS (read): LOCK, LOL, NO_SP, state[5:3], WR_ERR (a refused write since STATUS was last read).
# QOFF is read-only (the logic learns it per set point, docs/blocks.md): a write to it is refused and sets WR_ERR.
LOCK, LOL, NO_SP, WR_ERR = 1 << 0, 1 << 1, 1 << 2, 1 << 6


def sp_base(s):
    """First register (SP_N) of set point s = 0..3."""
    if not 0 <= s <= 3:
        raise ValueError("set point index must be 0..3")
    return 0x10 + 4 * s


def frame(addr, data, write=True):
    """The 24-bit word of one access."""
    if not 0 <= addr < 128 or not 0 <= data < 1 << 16:
        raise ValueError(f"address {addr:#x} or data {data:#x} out of range")
    return (int(write) << 23) | (addr << 16) | data


def spi_pwl(writes, t0, tsclk, vdd, tr=None, nodes=("sclk", "csn", "mosi"), vss="0", gap=2):
    """PWL sources performing the register accesses from time t0, in order.

    An access is (address, data) for a write, (address, None) for a read (its data comes back on MISO, see
    miso_words), or ("at", t) to go on at the later absolute time t. tsclk: SCLK period; tr: edge time (tsclk/20
    by default); gap: SCLK periods with CSN high between frames. Returns (lines, t_end): three source lines for
    SCLK, CSN and MOSI, and the time at which the last frame has ended (CSN high again)."""
    tr = tsclk / 20 if tr is None else tr
    half = tsclk / 2
    sclk, csn, mosi = [(0.0, 0.0)], [(0.0, vdd)], [(0.0, 0.0)]

    def step(wave, t, v):
        if wave[-1][1] != v:
            wave.append((t, wave[-1][1]))
            wave.append((t + tr, v))

    t = t0
    for addr, data in writes:
        if addr == "at":
            if data < t:
                raise ValueError(f"access at {data:.4g} s asked for before the last frame ends ({t:.4g} s)")
            t = data
            continue
        word = frame(addr, 0, write=False) if data is None else frame(addr, data)
        step(csn, t, 0.0)                       # CSN falls half a period before the first rise
        for i in range(24):
            bit = (word >> (23 - i)) & 1
            # MOSI set while SCLK is low: at CSN's fall for the first bit, else at SCLK's fall
            step(mosi, t + (0 if i == 0 else tr), vdd * bit)
            step(sclk, t + half, vdd)           # rising edge: the bit is sampled
            step(sclk, t + tsclk, 0.0)          # falling edge: the next bit may change
            t += tsclk
        step(csn, t + half, vdd)                # CSN rises half a period after the last fall
        step(mosi, t + half, 0.0)
        t += half + gap * tsclk
    t_end = t
    for wave in (sclk, csn, mosi):
        if any(b[0] <= a[0] for a, b in zip(wave, wave[1:])):
            raise ValueError(f"edges overlap: tr {tr:.3g} s too long for tsclk {tsclk:.3g} s, or gap {gap} too short")
    lines = []
    for name, node, wave in (("vsclk", nodes[0], sclk), ("vcsn", nodes[1], csn), ("vmosi", nodes[2], mosi)):
        pts = " ".join(f"{tt:.6g} {vv:.6g}" for tt, vv in wave)
        lines.append(f"{name} {node} {vss} pwl({pts})")
    return lines, t_end


def miso_words(t, sclk, csn, miso, vh):
    """The data of every frame in sampled waveforms (time, SCLK, CSN, MISO; threshold vh): MISO taken at each rising
    SCLK edge while CSN is low, the last 16 of a frame's 24 bits, MSB first. A frame with another number of edges
    is an error: a cut frame is never read as data."""
    words, bits, low = [], [], False
    for i in range(1, len(t)):
        if csn[i] < vh and not low:
            low, bits = True, []
        elif csn[i] >= vh and low:
            low = False
            if len(bits) != 24:
                raise ValueError(f"a frame ending at {t[i]:.4g} s has {len(bits)} SCLK rises, not 24")
            words.append(sum(b << (15 - k) for k, b in enumerate(bits[8:])))
        if low and sclk[i - 1] < vh <= sclk[i]:
            bits.append(int(miso[i] >= vh))
    if low:
        raise ValueError("the record ends inside a frame")
    return words


def counts(f, fref=100e6, m=64):
    """Rising DCO edges counted in m reference periods, as the logic's band search counts them."""
    return int(round(m * f / fref))


def setpoint_regs(s, n, band, f_mid, f64, f192, fref=100e6, m=64):
    """Register writes of set point s: N (valid), its band, C_mid (edges in m = 64 reference periods at
    fine 128) and dC = C(fine 192) - C(fine 64), from the DCO's frequencies at those codes."""
    if not 18 <= n <= 32 or not 0 <= band <= 31:
        raise ValueError("N must be 18..32 and band 0..31")
    c_mid = counts(f_mid, fref, m)
    dc = counts(f192, fref, m) - counts(f64, fref, m)
    if not 0 < c_mid < 1 << 13 or not 0 < dc < 1 << 10:
        raise ValueError(f"C_mid {c_mid} or dC {dc} does not fit its register")
    b = sp_base(s)
    return [(b, 0x8000 | n), (b + 1, band), (b + 2, c_mid), (b + 3, dc)]


def ctrl(run=True, ff_en=True):
    """The CTRL write."""
    return (CTRL, (RUN if run else 0) | (FF_EN if ff_en else 0))
