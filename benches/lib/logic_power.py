"""SUSTEP logic power: OpenSTA on the synthesised netlist with the bench's activity.

logic_power_mw(vcd_path, scope, workdir) returns the logic's total power in mW at the kit's typical Liberty
(1.2 V, 25 C), for the activity of instance `scope` (a sustep_ctrl) in the VCD of an RTL run.

1. Yosys (flow/synth.tcl) maps rtl/*.sv onto the sg13g2 cells, once per work folder.
2. OpenSTA's read_vcd annotates leaf pins only: an RTL VCD names nets and registers, which a synthesised netlist
   no longer has as pins, so it would annotate the ports alone (about 57 pins of some 45,000). So the ports'
   waveforms are taken from the VCD and replayed on the netlist in Icarus (zero delay, the kit's cell models);
   the netlist's outputs are compared with the RTL's at every event (more than 0.1% of bits differing is an
   error), and its gate-level VCD gives every pin.
3. OpenSTA (flow/power.tcl) reads that VCD and reports the power; under 50% of pins annotated is an error.

start_ns and stop_ns pick a window (for instance the locked part of a run); the replay always starts at the
VCD's beginning, so the netlist is in the RTL's state when the window opens.
"""
import hashlib
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW = os.path.join(ROOT, "flow")
MIN_ANNOTATED = 0.5
# Output bits that may differ from the RTL's: where the RTL run leaves a register at x that the netlist resolves
# (SPI frame flops cleared on CSN's edge in RTL, by its level in gates), the two can differ for a frame.
MAX_MISMATCH = 1e-3


class LogicPowerError(RuntimeError):
    pass


def _kit(*parts):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)


def _typ_lib():
    return _kit("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def _rtl_sources():
    rtl = os.path.join(ROOT, "rtl")
    return sorted(os.path.join(rtl, f) for f in os.listdir(rtl)
                  if f.endswith(".sv") and f != "sustep_cosim.sv")


def _run(cmd, cwd, log, what, env=None):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        with open(log) as f:
            tail = f.read()[-3000:]
        raise LogicPowerError(f"{what} failed (exit {r.returncode}), log {log}:\n{tail}")


def synthesise(workdir):
    """Netlist of rtl/*.sv in workdir/synth, made again when the sources, the script or the Liberty change."""
    out = os.path.join(workdir, "synth")
    os.makedirs(out, exist_ok=True)
    rtl = _rtl_sources()
    h = hashlib.sha256()
    for p in rtl + [os.path.join(FLOW, "synth.tcl"), _typ_lib()]:
        with open(p, "rb") as f:
            h.update(p.encode() + b"\0" + f.read())
    key = h.hexdigest()
    netlist = os.path.join(out, "sustep_ctrl.v")
    stamp = os.path.join(out, "sources.sha256")
    if os.path.exists(netlist) and os.path.exists(stamp) and open(stamp).read().strip() == key:
        return netlist
    for p in (netlist, stamp):
        if os.path.exists(p):
            os.remove(p)
    env = dict(os.environ, SYNTH_OUT=out, SYNTH_RTL=" ".join(rtl), SYNTH_LIB=_typ_lib(), TMPDIR="/tmp")
    _run(["yosys", "-c", os.path.join(FLOW, "synth.tcl")], out, os.path.join(out, "yosys.log"),
         "Yosys synthesis", env)
    if not os.path.exists(netlist):
        raise LogicPowerError(f"Yosys wrote no netlist in {out}")
    with open(stamp, "w") as f:
        f.write(key + "\n")
    return netlist


def netlist_ports(netlist):
    """[(name, direction, msb, lsb)] of module sustep_ctrl, in declaration order."""
    text = open(netlist).read()
    m = re.search(r"^module sustep_ctrl\b.*?^endmodule", text, re.M | re.S)
    if not m:
        raise LogicPowerError(f"no module sustep_ctrl in {netlist}")
    ports = []
    for d, rng, name in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;", m.group(0), re.M):
        if rng:
            msb, lsb = (int(x) for x in re.findall(r"\d+", rng))
        else:
            msb = lsb = None
        ports.append((name, d, msb, lsb))
    return ports


# ---- VCD of the RTL run: the ports of one instance

def _scope_path(scope):
    return [s for s in re.split(r"[./]", scope) if s]


def read_port_waves(vcd_path, scope, ports):
    """Bit waveforms of the ports of instance `scope`: (timescale in s, {bit: [(t, v)]}, t_end).
    Bits are named like the netlist's: 'fref', 'th[3]'."""
    want = {}
    for name, _, msb, lsb in ports:
        want[name] = (msb, lsb)
    path = _scope_path(scope)
    stack = []
    ids = {}                 # VCD id -> [bit names, MSB first]
    tscale = None
    waves = {}
    t = 0
    t_end = 0
    with open(vcd_path) as f:
        header = []
        for line in f:
            header.append(line)
            if "$enddefinitions" in line:
                break
        htext = " ".join(header)
        m = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", htext)
        if not m:
            raise LogicPowerError(f"no $timescale in {vcd_path}")
        tscale = int(m.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[m.group(2)]
        for tok in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", htext, re.S):
            kind, body = tok
            fields = body.split()
            if kind == "scope":
                stack.append(fields[1])
            elif kind == "upscope":
                stack.pop()
            elif stack == path and fields[0] in ("wire", "reg", "logic"):
                width, vid, name = int(fields[1]), fields[2], fields[3]
                if name not in want:
                    continue
                msb, lsb = want[name]
                if msb is None:
                    bits = [name]
                else:
                    if len(fields) > 4:
                        vmsb, vlsb = (int(x) for x in re.findall(r"-?\d+", fields[4])[:2])
                    else:
                        vmsb, vlsb = msb, lsb
                    step = -1 if vmsb >= vlsb else 1
                    bits = [f"{name}[{i}]" for i in range(vmsb, vlsb + step, step)]
                if len(bits) != width:
                    raise LogicPowerError(f"{name}: width {width} in the VCD, {len(bits)} bits in the netlist")
                ids.setdefault(vid, []).extend([bits])
        missing = set(want) - {b.split("[")[0] for v in ids.values() for bl in v for b in bl}
        if missing:
            raise LogicPowerError(f"ports {sorted(missing)} of scope {scope} not in {vcd_path}")
        for bl in (b for v in ids.values() for bl in v for b in bl):
            waves[bl] = []
        for line in f:
            c = line[:1]
            if c == "#":
                t = int(line[1:])
                t_end = max(t_end, t)
            elif c in "01xzXZ":
                vid = line[1:].strip()
                for bits in ids.get(vid, ()):
                    waves[bits[0]].append((t, c.lower()))
            elif c in "bB":
                val, vid = line[1:].split()
                for bits in ids.get(vid, ()):
                    val2 = val.lower().rjust(len(bits), "0" if val[0] in "01" else val[0].lower())
                    for b, v in zip(bits, val2[-len(bits):]):
                        waves[b].append((t, v))
    return tscale, waves, t_end


# ---- replay on the netlist

def _bit_list(ports, direction):
    out = []
    for name, d, msb, lsb in ports:
        if d != direction:
            continue
        if msb is None:
            out.append(name)
        else:
            step = 1 if msb >= lsb else -1      # LSB first, so that vector slices run [msb:lsb]
            out.extend(f"{name}[{i}]" for i in range(lsb, msb + step, step))
    return out


def write_replay(workdir, ports, waves, t_end, unit, scope_name="u_ctrl"):
    """Stimulus (times, inputs, expected outputs) and the test bench that applies it."""
    ins, outs = _bit_list(ports, "input"), _bit_list(ports, "output")
    events = {}
    for b in ins + outs:
        for t, v in waves[b]:
            events.setdefault(t, {})[b] = v
    cur = {b: "x" for b in ins + outs}
    stim = os.path.join(workdir, "replay_stim.txt")
    with open(stim, "w") as f:
        for t in sorted(events):
            cur.update(events[t])
            f.write(f"{t} {''.join(cur[b] for b in reversed(ins))} {''.join(cur[b] for b in reversed(outs))}\n")
        f.write(f"{t_end} {''.join(cur[b] for b in reversed(ins))} {''.join(cur[b] for b in reversed(outs))}\n")
    conn = []
    for name, d, msb, lsb in ports:
        vec, bits = ("vin", ins) if d == "input" else ("vout", outs)
        if msb is None:
            conn.append(f".{name}({vec}[{bits.index(name)}])")
        else:
            idx = [bits.index(f"{name}[{i}]") for i in (msb, lsb)]
            conn.append(f".{name}({vec}[{idx[0]}:{idx[1]}])")
    tb = os.path.join(workdir, "replay_tb.v")
    ni, no = len(ins), len(outs)
    outnames = ", ".join(f'"{b}"' for b in outs)
    with open(tb, "w") as f:
        f.write(f"""`timescale {unit}/{unit}
// Generated by benches/lib/logic_power.py: replays the RTL run's inputs on the netlist, checks its outputs.
module replay;
    reg  [{ni - 1}:0] vin;
    wire [{no - 1}:0] vout;
    reg  [{no - 1}:0] vexp;
    reg  [{ni - 1}:0] nin;
    reg  [{no - 1}:0] nexp;
    reg  [63:0] t, t_start, t_stop;
    integer fd, r, events, checked, bad, i;
    sustep_ctrl {scope_name} ({", ".join(conn)});
    initial begin
        if (!$value$plusargs("t_start=%d", t_start)) t_start = 0;
        if (!$value$plusargs("t_stop=%d", t_stop)) t_stop = 64'hFFFFFFFFFFFFFFFF;
        fd = $fopen("{stim}", "r");
        events = 0; checked = 0; bad = 0;
        vin = {{{ni}{{1'bx}}}}; vexp = {{{no}{{1'bx}}}};
        if (t_start == 0) begin $dumpfile("gate.vcd"); $dumpvars(0, {scope_name}); end
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%d %b %b\\n", t, nin, nexp);
            if (r == 3) begin
                if (t_start != 0 && $time < t_start && t >= t_start) begin
                    #(t_start - $time);
                    $dumpfile("gate.vcd"); $dumpvars(0, {scope_name});
                end
                if (t > t_stop) t = t_stop;
                if (t > $time) begin
                    #(t - $time - 1);
                    // just before the next event: the netlist's outputs against the RTL's
                    for (i = 0; i < {no}; i = i + 1)
                        if (vexp[i] === 1'b0 || vexp[i] === 1'b1) begin
                            checked = checked + 1;
                            if (vout[i] !== vexp[i]) begin
                                bad = bad + 1;
                                if (bad <= 10) $display("MISMATCH t=%0d bit %0d: netlist %b, RTL %b", $time, i, vout[i], vexp[i]);
                            end
                        end
                    #1;
                end
                if ($time >= t_stop) begin
                    $display("events = %0d", events);
                    $display("checked = %0d", checked);
                    $display("mismatches = %0d", bad);
                    $finish;
                end
                vin = nin; vexp = nexp; events = events + 1;
            end
        end
        $display("events = %0d", events);
        $display("checked = %0d", checked);
        $display("mismatches = %0d", bad);
        $finish;
    end
endmodule
""")
    return tb


def _unit(tscale):
    for s, u in ((1e-15, "fs"), (1e-12, "ps"), (1e-9, "ns")):
        for m in (1, 10, 100):
            if abs(tscale - m * s) < 1e-3 * m * s:
                return f"{m}{u}"
    raise LogicPowerError(f"VCD timescale {tscale} s not supported")


def logic_power_mw(vcd_path, scope, workdir, start_ns=None, stop_ns=None, report=None, netlist=None, spef=None):
    """Total power of sustep_ctrl in mW at typ, from the activity of `scope` in the RTL VCD vcd_path.
    `report`, if a dict, receives the figures (cells, area, annotation, replay check, power parts).
    `netlist` and `spef` take a routed netlist (the flow's 6_final.v and 6_final.spef) instead of synthesis."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    netlist = os.path.abspath(netlist) if netlist else synthesise(workdir)
    ports = netlist_ports(netlist)
    tscale, waves, t_end = read_port_waves(vcd_path, scope, ports)
    unit = _unit(tscale)
    rep = os.path.join(workdir, "replay")
    os.makedirs(rep, exist_ok=True)
    tb = write_replay(rep, ports, waves, t_end, unit)
    vvp = os.path.join(rep, "replay.vvp")
    _run(["iverilog", "-g2012", "-o", vvp, "-s", "replay", tb, netlist,
          _kit("verilog", "sg13g2_stdcell.v"), _kit("verilog", "sg13g2_udp.v")], rep, os.path.join(rep, "iverilog.log"), "iverilog (replay)")
    args = ["vvp", "-n", vvp]
    t0 = 0 if start_ns is None else int(round(start_ns * 1e-9 / tscale))
    t1 = t_end if stop_ns is None else int(round(stop_ns * 1e-9 / tscale))
    if not 0 <= t0 < t1 <= t_end:
        raise LogicPowerError(f"window {start_ns}..{stop_ns} ns outside the VCD (0..{t_end * tscale * 1e9:.1f} ns)")
    args += [f"+t_start={t0}", f"+t_stop={t1}"]
    log = os.path.join(rep, "vvp.log")
    _run(args, rep, log, "the netlist's replay (vvp)")
    text = open(log).read()
    fig = {k: int(v) for k, v in re.findall(r"^(events|checked|mismatches) = (\d+)$", text, re.M)}
    if len(fig) != 3:
        raise LogicPowerError(f"the replay did not run to its end, log {log}")
    if fig["checked"] == 0:
        raise LogicPowerError("the replay checked no output against the RTL")
    if fig["mismatches"] > MAX_MISMATCH * fig["checked"]:
        raise LogicPowerError(f"the netlist's outputs differ from the RTL's ({fig['mismatches']} of "
                              f"{fig['checked']} bit checks), log {log}")
    gate_vcd = os.path.join(rep, "gate.vcd")
    if not os.path.exists(gate_vcd):
        raise LogicPowerError("the replay wrote no gate-level VCD")
    env = dict(os.environ, POWER_NETLIST=netlist, POWER_SDC=os.path.join(FLOW, "sustep_ctrl.sdc"),
               POWER_VCD=gate_vcd, POWER_SCOPE="replay/u_ctrl", POWER_LIB=_typ_lib(),
               POWER_SPEF=os.path.abspath(spef) if spef else "")
    slog = os.path.join(workdir, "sta_power.log")
    _run(["sta", "-no_init", "-exit", os.path.join(FLOW, "power.tcl")], workdir, slog, "OpenSTA power", env)
    text = open(slog).read()
    vals = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    need = ("cells", "pins", "annotated_pins", "power_total_w")
    if any(k not in vals for k in need):
        raise LogicPowerError(f"OpenSTA printed no power, log {slog}")
    share = int(vals["annotated_pins"]) / max(1, int(vals["pins"]))
    if share < MIN_ANNOTATED:
        raise LogicPowerError(f"only {100 * share:.1f}% of pins annotated from the VCD "
                              f"({vals['annotated_pins']} of {vals['pins']}), log {slog}")
    p_mw = float(vals["power_total_w"]) * 1e3
    os.remove(gate_vcd)                 # large; its figures are in the log
    if report is not None:
        report.update(fig)
        report.update({k: vals[k] for k in vals})
        report["annotated_share"] = share
        report["power_mw"] = p_mw
        report["window_ns"] = (t0 * tscale * 1e9, t1 * tscale * 1e9)
    return p_mw


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("vcd")
    ap.add_argument("scope")
    ap.add_argument("workdir")
    ap.add_argument("--start-ns", type=float)
    ap.add_argument("--stop-ns", type=float)
    ap.add_argument("--netlist", help="a routed netlist instead of synthesis")
    ap.add_argument("--spef", help="its parasitics")
    a = ap.parse_args()
    rep = {}
    try:
        p = logic_power_mw(a.vcd, a.scope, a.workdir, a.start_ns, a.stop_ns, report=rep, netlist=a.netlist,
                           spef=a.spef)
    except LogicPowerError as e:
        sys.exit(str(e))
    for k in ("cells", "area_um2", "wire_load", "events", "checked", "mismatches", "pins", "annotated_pins",
              "power_internal_w", "power_switching_w", "power_leakage_w"):
        print(f"{k} = {rep.get(k)}")
    print(f"annotated_share = {rep['annotated_share']:.3f}")
    print(f"window_ns = {rep['window_ns'][0]:.1f} {rep['window_ns'][1]:.1f}")
    print(f"logic_power_mw = {p:.4f}")
