"""Logic power bench: the flow's final gate netlist on the kit's cell transistors, a few reference cycles in lock."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

from asaro import spice  # noqa: E402
import run_flow  # noqa: E402

CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PERIOD_NS = 20.0
FB_DELAY_PS = 30
CYCLES = 3
SKIPPED_CYCLES = 1
OUTPUT_LOAD_FF = 20

# Most of the netlist is idle between clock edges, so devices whose terminals have not moved keep their
# last evaluation (bypass), and the tolerance is relaxed from 1e-3, to keep the run to minutes.
RELTOL = 3e-3

# Storage nodes of each flip-flop, as the value they hold relative to Q. The slave holds Q while its
# clock is low, and so does the master of a falling-edge flip-flop, which is the state at the start.
SLAVE_NODES = {
    "dfrtp": {"a_1108_47#": True, "a_1283_21#": False},
    "dfrtn": {"a_1108_47#": True, "a_1283_21#": False, "a_761_289#": True, "a_543_47#": False},
    "dfstp": {"a_1032_413#": True, "a_1182_261#": False, "a_1602_47#": False},
    "edfxtp": {"a_791_264#": True, "a_1591_413#": False},
    "dfxtp": {"a_891_413#": True, "a_1059_315#": False},
}

# Flip-flops without reset hold data that is read only after it is written (stored band counts, monitor
# codes), so they may still be unknown in the gate-level run. They start low.
UNRESET = ("edfxtp", "dfxtp")

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|[\w$]+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)


class BenchError(RuntimeError):
    pass


def net_name(text):
    """One spelling for a net in Verilog (escaped or not) and in SPEF (with backslashes)."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    return text.replace("\\", "")


def read_netlist(text):
    """Ports and instances of the flat gate netlist: ({name: direction}, [(cell, name, {pin: net})])."""
    ports = {}
    for direction, high, low, name in PORT.findall(text):
        if high:
            for bit in range(int(low), int(high) + 1):
                ports[f"{name}[{bit}]"] = direction
        else:
            ports[name] = direction
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {pin: net_name(net) for pin, net in PIN.findall(body) if net.strip()}
        if not pins:
            raise BenchError(f"instance {name} has no connection")
        instances.append((cell, net_name(name), pins))
    if not ports or not instances:
        raise BenchError("the netlist has no ports or no cells")
    return ports, instances


def cell_pins(text):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def wire_caps(text):
    """Total capacitance of each routed net in fF, from the flow's SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scale = {"PF": 1e3, "FF": 1.0}.get(unit.group(2).upper()) if unit else None
    if scale is None:
        raise BenchError("the SPEF has no capacitance unit in pF or fF")
    scale *= float(unit.group(1))
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0], re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[net_name(names.get(key, key))] = float(value) * scale
    if not caps:
        raise BenchError("the SPEF holds no net")
    return caps


def node(net):
    return re.sub(r"[^\w]", "_", net)


def flop_kind(cell):
    for kind in SLAVE_NODES:
        if f"__{kind}_" in cell:
            return kind
    return None


def subcircuit(ports, instances, pins, caps):
    """The netlist as an ngspice subcircuit on the kit's cells, with each net's routed capacitance."""
    order = sorted(ports)
    lines = [f".subckt asaro_ctrl_gates vdd vss {' '.join(node(port) for port in order)}"]
    nets = set()
    for index, (cell, name, connections) in enumerate(instances):
        if cell not in pins:
            raise BenchError(f"no transistor netlist for cell {cell}")
        terminals = []
        for pin in pins[cell]:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif pin in connections:
                terminals.append(node(connections[pin]))
                nets.add(connections[pin])
            else:
                terminals.append(f"open_{index}_{pin}")
        lines.append(f"x{node(name)} {' '.join(terminals)} {cell}")
    missing = [net for net in caps if net not in nets and net not in ports]
    if missing:
        raise BenchError(f"SPEF nets not in the netlist: {', '.join(sorted(missing)[:5])}")
    for net, value in sorted(caps.items()):
        if value > 0:
            lines.append(f"cw_{node(net)} {node(net)} vss {value:.4f}f")
    lines.append(".ends asaro_ctrl_gates")
    return "\n".join(lines) + "\n"


# The kit wraps every transistor in a subcircuit that holds its own copy of the model bins, which costs
# about 1 MB a device in ngspice (2 GB for 1000 inverters). We lift each wrapper out once for every width
# and length in use, with its parameters renamed and only the bin that covers the device, and the cells
# then call those models directly.
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


def included_files(path, seen=None):
    """A model file and every file that it includes, in order."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return []
    seen.add(path)
    files = [path]
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match:
            files += included_files(path.parent / match.group(1), seen)
    return files


def device_wrappers(header, names):
    """The wrapper subcircuit of each device name, as logical lines, from the header's model files."""
    wanted, found = set(names), {}
    for path in included_files(header):
        text = path.read_text(errors="replace")
        if not any(name in text for name in wanted - set(found)):
            continue
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] in wanted and words[1] not in found:
                current = words[1]
                found[current] = [line]
            elif current:
                found[current].append(line)
                if words[0].lower() == ".ends":
                    current = None
    missing = wanted - set(found)
    if missing:
        raise BenchError(f"no model subcircuit for {', '.join(sorted(missing))}")
    return found


PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s=]+)")


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"unreadable number {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def lift_device(wrapper, prefix, width, length):
    """Top-level parameters and model of one device size, and the text of its instance parameters."""
    header = wrapper[0].split()
    local = dict(PAIR.findall(" ".join(header[6:])))
    device, bins = None, []
    for line in wrapper[1:-1]:
        words = line.split()
        if words[0].lower() == ".param":
            local.update(PAIR.findall(line[len(".param"):]))
        elif words[0].lower().startswith("m"):
            device = words
        elif words[0].lower() == ".model":
            bins.append((words[1], words[2], line.split(None, 3)[3] if len(words) > 3 else ""))
    if device is None or not bins:
        raise BenchError(f"unexpected wrapper for {header[1]}")
    local.update({"w": repr(width), "l": repr(length)})
    names = sorted(local, key=len, reverse=True)
    pattern = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, names)) + r")(?![\w(])")

    def rename(text):
        return pattern.sub(lambda match: f"{prefix}_{match.group(1)}", text)

    lines = [f".param {prefix}_{name} = {rename(value)}" for name, value in local.items()]
    base = device[5]
    chosen = []
    for name, kind, body in bins:
        limits = {key.lower(): si(value) for key, value in PAIR.findall(body) if key.lower() in ("lmin", "lmax", "wmin", "wmax")}
        # bins are half open, as ngspice picks them
        inside = (len(limits) == 4
                  and limits["lmin"] * (1 - 1e-9) <= length * 1e-6 < limits["lmax"] * (1 - 1e-9)
                  and limits["wmin"] * (1 - 1e-9) <= width * 1e-6 < limits["wmax"] * (1 - 1e-9))
        if inside:
            chosen.append((kind, body))
    if len(chosen) != 1:
        raise BenchError(f"{len(chosen)} model bins of {header[1]} cover w={width} l={length}")
    kind, body = chosen[0]
    lines.append(f".model {prefix}_{base} {kind} {rename(body)}")
    instance = " ".join(f"{key}={rename(value)}" for key, value in PAIR.findall(" ".join(device[6:])))
    return lines, f"{prefix}_{base} {instance}"


def lifted_cells(cell_text, used, header):
    """The used cells with their transistors on lifted models, and the models themselves."""
    cells, current = {}, None
    for line in logical_lines(cell_text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] in used:
            current = words[1]
            cells[current] = [line]
        elif current:
            cells[current].append(line)
            if words[0].lower() == ".ends":
                current = None
    devices = {line.split()[5] for lines in cells.values() for line in lines if line[0] in "Xx" and "fet" in line}
    wrappers = device_wrappers(header, devices)
    models, sizes, text = [], {}, []
    for name in sorted(cells):
        for line in cells[name]:
            words = line.split()
            if line[0] in "Xx" and len(words) > 5 and words[5] in wrappers:
                given = dict(PAIR.findall(" ".join(words[6:])))
                width, length = round(si(given["w"]), 6), round(si(given["l"]), 6)
                key = (words[5], width, length)
                if key not in sizes:
                    lines, call = lift_device(wrappers[words[5]], f"lifted{len(sizes)}", width, length)
                    models += lines
                    sizes[key] = call
                line = f"M{words[0][1:]} {' '.join(words[1:5])} {sizes[key]}"
            text.append(line)
    return "\n".join(models + text) + "\n"


def state_bench(ports, instances):
    """Verilog testbench that brings the gate netlist into lock with a plant, then prints every flip-flop."""
    flops = [(name, flop_kind(cell)) for cell, name, _ in instances if flop_kind(cell)]
    connections = ", ".join(f".{port}({port})" for port in sorted({port.split("[")[0] for port in ports}))
    dumps = "\n".join(f'    $fdisplay(out, "flop {name} %b", dut.\\{name} .Q);' for name, _ in flops)
    return f"""`timescale 1ps/1ps
module power_state;
  reg ref_clk = 0, rst_n = 0, pe = 0, mon_cmp = 0, fb_free = 0, psel = 0, penable = 0, pwrite = 0;
  reg [7:0] paddr = 0;
  reg [31:0] pwdata = 0;
  wire fb_clk, bias_en, ring_en, start, hold, sel_lo, sel_hi, mon_en, mon_clk, lock, cal_fail, mon_fail, pready, pslverr;
  wire [1:0] trim, ratio;
  wire [2:0] band;
  wire [4:0] mon_sel;
  wire [7:0] mon_code;
  wire [31:0] prdata;
  integer out, cycle, fb_mhz, target;

  asaro_ctrl dut ({connections});

  always #{int(PERIOD_NS * 500)} ref_clk = ~ref_clk;

  // ring and divider at N = 12: 50 MHz at band 3 and the middle tap, 8 MHz either way at the taps
  always begin
    fb_mhz = 41 + 3 * band + (sel_hi ? 8 : 0) - (sel_lo ? 8 : 0);
    // unknown controls before reset reaches the flip-flops would give a zero delay
    if (^{{band, sel_lo, sel_hi}} === 1'bx) fb_mhz = 50;
    #(500000 / fb_mhz) fb_free = ~fb_free;
  end
  wire fb_locked;
  assign #{FB_DELAY_PS} fb_locked = ref_clk;
  assign fb_clk = hold ? fb_free : fb_locked;

  // comparator: 0 and full scale in self-test, 50% duty, 45 degree spacing
  always @(posedge mon_clk) begin
    target = (mon_sel == 16) ? 0 : (mon_sel == 17) ? 255 : (mon_sel < 8) ? 128 : 64;
    mon_cmp <= #2000 (target >= mon_code);
  end

  initial begin
    out = $fopen("state.txt");
    #100000 rst_n = 1;
    fork
      begin
        wait (lock);
        @(posedge mon_clk);
        @(posedge mon_clk);
        @(negedge ref_clk);
        #{int(PERIOD_NS * 250)};
{dumps}
        $fdisplay(out, "start %0t", $time);
        for (cycle = 0; cycle < {CYCLES * 4}; cycle = cycle + 1) begin
          $fdisplay(out, "at %0t mon_cmp %b mon_clk %b mon_code %b", $time, mon_cmp, mon_clk, mon_code);
          #{int(PERIOD_NS * 250)};
        end
        $fclose(out);
        $finish;
      end
      begin
        #200000000;
        $fdisplay(out, "timeout");
        $fclose(out);
        $finish;
      end
    join
  end
endmodule
"""


def logic_state(netlist_text, netlist_path, ports, instances, where):
    """Flip-flop values in lock, the comparator's input and the expected outputs, from Icarus on the gate netlist."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    models = Path(spice.setting("PDK_ROOT")) / CELL_MODELS
    bench = Path(where) / "power_state.v"
    bench.write_text(state_bench(ports, instances))
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "power_state", bench.name,
                       str(netlist_path), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")]
    for command in (compile_command, ["vvp", "-n", "power_state"]):
        done = subprocess.run(command, cwd=where, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} failed: {done.stderr[-500:]}")
    return parse_state((Path(where) / "state.txt").read_text())


def parse_state(text):
    flops, samples, start = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "timeout":
            raise BenchError("the gate netlist did not reach lock and the monitor in the plant")
        if words[0] == "flop" and len(words) == 3 and words[2] in ("0", "1", "x"):
            flops[words[1]] = None if words[2] == "x" else words[2] == "1"
        elif words[0] == "start" and len(words) == 2:
            start = int(words[1])
        elif words[0] == "at" and len(words) == 8 and start is not None:
            samples.append({"time_ps": int(words[1]) - start, "mon_cmp": words[3], "mon_clk": words[5],
                            "mon_code": words[7]})
        else:
            raise BenchError(f"unparsed state line: {line!r}")
    if start is None or not flops or not samples:
        raise BenchError("the state dump is incomplete")
    if any(value not in ("0", "1") for sample in samples for value in (sample["mon_cmp"], sample["mon_clk"])):
        raise BenchError("unknown values in the state dump")
    return flops, samples


def initial_conditions(instances, flops, vdd):
    lines = []
    for cell, name, connections in instances:
        kind = flop_kind(cell)
        if kind is None:
            continue
        if name not in flops:
            raise BenchError(f"no state for flip-flop {name}")
        state = flops[name]
        if state is None:
            if kind not in UNRESET:
                raise BenchError(f"flip-flop {name} with a reset is unknown in the gate-level run")
            state = False
        for storage, same in SLAVE_NODES[kind].items():
            high = state == same
            lines.append(f".ic v(xlogic.x{node(name)}.{storage})={vdd if high else 0}")
        lines.append(f".ic v(xlogic.{node(connections['Q'])})={vdd if state else 0}")
    return lines


def pwl(events, vdd, rise_ps=100):
    """PWL text from (time in ps, level) steps, starting low."""
    points = ["0 0"]
    level = 0
    for time, value in events:
        if value != level:
            points += [f"{time}p {level * vdd}", f"{time + rise_ps}p {value * vdd}"]
            level = value
    return " ".join(points)


def bench_deck(ports, cells_path, subckt_path, samples, conditions, vdd):
    """Top level: the gate subcircuit, its inputs through kit buffers on their own supply, loaded outputs."""
    period = int(PERIOD_NS * 1000)
    lead = period // 4
    stop_ps = CYCLES * period + 2 * lead
    ref = [(lead + period * k // 2, (k + 1) % 2) for k in range(2 * CYCLES + 2)]
    fb = [(time + FB_DELAY_PS, value) for time, value in ref]
    cmp_events = [(sample["time_ps"], int(sample["mon_cmp"])) for sample in samples]
    sources = {"ref_clk": pwl(ref, vdd), "fb_clk": pwl(fb, vdd), "mon_cmp": pwl(cmp_events, vdd),
               "rst_n": f"0 {vdd}"}
    lines = [f'.include "{cells_path}"', f'.include "{subckt_path}"',
             f"vlogic vdd 0 {vdd}", f"vdrive vdrv 0 {vdd}", "vground vss 0 0"]
    for port, direction in sorted(ports.items()):
        if direction == "output":
            lines.append(f"cload_{node(port)} {node(port)} vss {OUTPUT_LOAD_FF}f")
            continue
        source = sources.get(port, "0 0")
        driver = "sky130_fd_sc_hd__clkbuf_4" if port.endswith("_clk") else "sky130_fd_sc_hd__buf_2"
        lines.append(f"vsource_{node(port)} source_{node(port)} 0 pwl({source})")
        lines.append(f"xdrive_{node(port)} source_{node(port)} vss vss vdrv vdrv {node(port)} {driver}")
    lines.append(f"xlogic vdd vss {' '.join(node(port) for port in sorted(ports))} asaro_ctrl_gates")
    lines += conditions
    # whole cycles, each from a quarter period before a rising edge
    start_ps = lead + SKIPPED_CYCLES * period - lead // 2
    end_ps = start_ps + (CYCLES - SKIPPED_CYCLES) * period
    # Only the supply current and mon_clk are kept: saving every node of the netlist costs more memory
    # and time than the solution itself.
    # The run starts from an operating point with the dumped states. A start without it (uic) leaves every
    # other net at 0 V for the first steps, and the reset nets then clear the flip-flops.
    lines += [".save i(vlogic) v(mon_clk)", f".tran 20p {stop_ps}p 0 200p",
              f".meas tran logic_current avg i(vlogic) from={start_ps}p to={end_ps}p"]
    # samples fall every quarter period from 5 ns before a rising edge; odd ones sit on a clock edge
    checks = [sample for number, sample in enumerate(samples)
              if number % 2 == 0 and start_ps < sample["time_ps"] < end_ps]
    for index, sample in enumerate(checks):
        lines.append(f".meas tran mon_clk_{index} find v(mon_clk) at={sample['time_ps']}p")
    return "\n".join(lines) + "\n", checks


def measure(work=None):
    paths = run_flow.flow_paths(Path(work or run_flow.WORK).resolve())
    netlist_path = paths["results"] / "6_final.v"
    spef_path = paths["results"] / "6_final.spef"
    for path in (netlist_path, spef_path):
        if not path.is_file():
            raise BenchError(f"no {path.name}: run the flow first (make flow)")
    pdk = Path(spice.setting("PDK_ROOT"))
    vdd = float(spice.setting("SIGNOFF_VDD"))
    netlist_text = netlist_path.read_text()
    ports, instances = read_netlist(netlist_text)
    where = spice.folder()
    flops, samples = logic_state(netlist_text, netlist_path, ports, instances, where)
    cell_text = (pdk / CELLS).read_text()
    pins = cell_pins(cell_text)
    used = {cell for cell, _, _ in instances} | {"sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"}
    cells_path = where / "cells_lifted.spice"
    cells_path.write_text("* kit cells on lifted transistor models, written by benches/logic_power.py\n"
                          + lifted_cells(cell_text, used, spice.setting("SIGNOFF_HEADER")))
    subckt_path = where / "asaro_ctrl_gates.spice"
    subckt_path.write_text("* asaro_ctrl gates, written by benches/logic_power.py from the flow's netlist\n"
                           + subcircuit(ports, instances, pins, wire_caps(spef_path.read_text())))
    deck, checks = bench_deck(ports, cells_path, subckt_path, samples, initial_conditions(instances, flops, vdd), vdd)
    # Batch mode runs the .tran by itself, and a run command in .control would run it a second time.
    text = "\n".join(["* logic_power", f'.include "{spice.setting("SIGNOFF_HEADER")}"', deck.rstrip(),
                      f".options klu bypass=1 reltol={RELTOL}",
                      ".control", "set num_threads=1", ".endc", ".end"]) + "\n"
    log = spice.run("logic_power", text, where=where, minutes=120)
    return figures(log, checks, vdd)


def measured(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


def figures(log, checks, vdd):
    """Mean supply current and power, once the outputs have followed the gate-level run."""
    if not checks:
        raise BenchError("no comparator clock sample inside the measured window")
    wrong = []
    for index, sample in enumerate(checks):
        level = measured(log, f"mon_clk_{index}") / vdd
        expected = int(sample["mon_clk"])
        if abs(level - expected) > 0.2:
            wrong.append(f"{sample['time_ps']} ps: mon_clk {level * vdd:.2f} V against {expected}")
    if wrong:
        raise BenchError("the transistor run left the gate-level run: " + "; ".join(wrong))
    current = -measured(log, "logic_current")
    if current <= 0:
        raise BenchError(f"the logic drew no current ({current} A)")
    return {"logic_ma": current * 1e3, "logic_mw": current * vdd * 1e3, "mon_clk_checks": len(checks)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=run_flow.WORK, help="the flow's work folder")
    result = measure(parser.parse_args().work)
    for name in ("logic_ma", "logic_mw"):
        print(f"{name} = {result[name]:.4g}")
    print(f"mon_clk_checks = {result['mon_clk_checks']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError) as error:
        print(f"logic_power bench: {error}", file=sys.stderr)
        sys.exit(1)
