#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as an ngspice XSPICE digital subcircuit."""

import argparse
import json
import sys
from pathlib import Path

GATES = {
    "$_NOT_": ("d_inverter", ["A"]),
    "$_BUF_": ("d_buffer", ["A"]),
    "$_AND_": ("d_and", ["A", "B"]),
    "$_NAND_": ("d_nand", ["A", "B"]),
    "$_OR_": ("d_or", ["A", "B"]),
    "$_NOR_": ("d_nor", ["A", "B"]),
    "$_XOR_": ("d_xor", ["A", "B"]),
    "$_XNOR_": ("d_xnor", ["A", "B"]),
}

# flip-flop type: (asynchronous pin, the d_dff port that it drives)
FLOPS = {
    "$_DFF_P_": (None, None),
    "$_DFF_PN0_": ("R", "reset"),
    "$_DFF_PN1_": ("R", "set"),
}


class NetlistError(ValueError):
    pass


def net_name(bit, names):
    if bit in ("0", "1"):
        return f"const{bit}"
    if not isinstance(bit, int):
        raise NetlistError(f"bit {bit!r} is neither a net nor a constant")
    return names.get(bit, f"n{bit}")


def port_nets(module):
    """Ports in declaration order, each bit named PORT or PORT_INDEX."""
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}{index}"
            ports.append((label, port["direction"], bit))
    return ports


def convert(netlist, top, delay_ns):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    ports = port_nets(module)

    names = {}
    lines = []
    for label, direction, bit in ports:
        if direction == "input":
            if not isinstance(bit, int):
                raise NetlistError(f"input {label} is tied to {bit!r}")
            names.setdefault(bit, label)

    # outputs that share a net with an input or another output get a buffer
    buffers = []
    for label, direction, bit in ports:
        if direction != "output":
            continue
        if isinstance(bit, int) and bit not in names:
            names[bit] = label
        else:
            buffers.append((label, bit))

    used_constants = set()
    flops = 0
    gates = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        pins = cell["connections"]
        for bits in pins.values():
            used_constants.update(b for b in bits if b in ("0", "1"))
        if kind in GATES:
            model, inputs = GATES[kind]
            nodes = [net_name(pins[pin][0], names) for pin in inputs]
            output = net_name(pins["Y"][0], names)
            if len(nodes) == 1:
                lines.append(f"a{gates}g {nodes[0]} {output} logic_{model[2:]}")
            else:
                lines.append(f"a{gates}g [{' '.join(nodes)}] {output} logic_{model[2:]}")
            gates += 1
        elif kind in FLOPS:
            pin, target = FLOPS[kind]
            data = net_name(pins["D"][0], names)
            clock = net_name(pins["C"][0], names)
            q = net_name(pins["Q"][0], names)
            set_node = reset_node = "null"
            if pin is not None:
                inverted = f"nasync{flops}"
                lines.append(f"a{flops}i {net_name(pins[pin][0], names)} {inverted} logic_inverter")
                if target == "reset":
                    reset_node = inverted
                else:
                    set_node = inverted
            lines.append(f"a{flops}f {data} {clock} {set_node} {reset_node} {q} nq{flops} logic_dff")
            flops += 1
        else:
            raise NetlistError(f"cell {cell_name} has type {kind}, which has no XSPICE model")

    for label, bit in buffers:
        lines.append(f"a{label}b {net_name(bit, names)} {label} logic_buffer")
    if "0" in used_constants or any(bit == "0" for _, bit in buffers):
        lines.append("aconst0 const0 logic_low")
    if "1" in used_constants or any(bit == "1" for _, bit in buffers):
        lines.append("aconst1 const1 logic_high")
    if flops == 0:
        raise NetlistError(f"module {top} has no flip-flop")

    delay = f"{delay_ns}e-9"
    models = [
        *(f".model logic_{model[2:]} {model}(rise_delay={delay} fall_delay={delay})"
          for model in sorted({m for m, _ in GATES.values()})),
        f".model logic_dff d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay}"
        f" rise_delay={delay} fall_delay={delay} ic={{flop_start}})",
        ".model logic_low d_pulldown",
        ".model logic_high d_pullup",
    ]
    header = [
        f"* {top} as XSPICE gates, written by scripts/gate_netlist.py from the Yosys netlist",
        f"* {gates} gates, {flops} flip-flops",
        f".subckt {top} {' '.join(label for label, _, _ in ports)} params: flop_start=0",
    ]
    return "\n".join(header + models + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys write_json output")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="stim_ctrl")
    parser.add_argument("--delay-ns", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        netlist = json.loads(args.netlist.read_text())
        text = convert(netlist, args.top, args.delay_ns)
    except (OSError, json.JSONDecodeError, KeyError, TypeError, NetlistError) as error:
        sys.exit(f"gate_netlist: {args.netlist}: {error!r}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)


if __name__ == "__main__":
    main()
