#!/usr/bin/env python3
"""Build step for the hand-written netlists: each block file must read as the project writes them."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro.netlist import cards  # noqa: E402

PORTS = {
    "bias": "vdd vss en i_vco i_mon",
    "pfd": "vdd vss ref fb up upb dn dnb pe hold",
    "cp": "vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1",
    "lpf": "vctrl vss",
    "vco_mirror": "vdd vss en vctrl band0 band1 band2 start hold i_vco vring",
    "ring_core": "vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7",
    "phase_buffer": "vdd vss inp inn out",
    "divider": "vdd vss clk ratio0 ratio1 out",
    "monitor_det": "vdd vss " + " ".join(f"clk_ph{k}" for k in range(8)) + " "
    + " ".join(f"sel{k}" for k in range(5)) + " " + " ".join(f"code{k}" for k in range(8)) + " en i_mon clk cmp",
}
KIT = re.compile(r"^sky130_fd_pr__\w+$")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def check(path):
    problems = []
    text = path.read_text()
    lines = cards(text)
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subckts[current] = {"ports": ports, "uses": []}
        elif head == ".ends":
            current = None
        elif head[0] == "x" and current:
            model = next(word for word in reversed(words[1:]) if "=" not in word)
            subckts[current]["uses"].append(model)
            params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            if MOS.match(model) and not all(key in params for key in ("ad", "as", "pd", "ps")):
                problems.append(f"{words[0]}: no junction areas")
            if not KIT.match(model) and "m" in params:
                problems.append(f"{words[0]}: m= on the project's own subcircuit {model}")
        elif head[0] in "rcl" and current and "wires" not in path.parts:
            problems.append(f"{words[0]}: a plain {head[0].upper()} in a block (use the kit's devices)")
        elif head[0] in "vieghbm" and current:
            problems.append(f"{words[0]}: an ideal or primitive element in a block")

    block = path.stem
    if "wires" in path.parts:
        # BLOCK_drawn.spice is the drawn block's form of BLOCK_wires.spice and defines the same subcircuit
        owner = block.removesuffix("_wires").removesuffix("_drawn")
        block = f"{owner}_wires"
        if block not in subckts:
            problems.append(f"no .subckt {block}")
        elif owner in PORTS and " ".join(subckts[block]["ports"]) != PORTS[owner]:
            problems.append(f"{block} ports differ from {owner}'s")
        return problems
    if block in PORTS:
        if block not in subckts:
            problems.append(f"no .subckt {block}")
        elif " ".join(subckts[block]["ports"]) != PORTS[block]:
            problems.append(f"ports are '{' '.join(subckts[block]['ports'])}', not '{PORTS[block]}'")
        for name, sub in subckts.items():
            for model in sub["uses"]:
                if not KIT.match(model) and model not in subckts:
                    problems.append(f"{name} uses {model}, which this file does not define")
    return problems


def main(paths):
    if not paths:
        print("check_netlists: no netlist given", file=sys.stderr)
        return 2
    failed = 0
    for name in paths:
        path = Path(name)
        if not path.is_file():
            print(f"{name}: missing")
            failed += 1
            continue
        for problem in check(path):
            print(f"{name}: {problem}")
            failed += 1
    missing = [block for block in PORTS if not any(Path(name).stem == block for name in paths)]
    for block in missing:
        print(f"spice/{block}.spice: missing")
        failed += 1
    print(f"check_netlists: {len(paths)} files, {failed} problems")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
