#!/usr/bin/env python3
import argparse
import json
import re
import sys

CORE = "edesense_seq"

# SPICE PORTS
# Pin of the subcircuit, then the SystemVerilog port bit behind it.
PINS = (
    [("CLK", "clk"), ("RST_N", "rst_n"), ("PD", "pd"), ("MR0", "mr[0]"), ("MR1", "mr[1]"), ("IOK", "iok")]
    + [(f"QR{c}", f"qr[{c}]") for c in range(8)]
    + [("READY", "ready")]
    + [(f"D{c}", f"d[{c}]") for c in range(8)]
    + [(f"LD{r}", f"ld[{r}]") for r in range(4)]
    + [("CLR", "clr"), ("HDR_N", "hdr_n"), ("EN", "en"), ("KICK", "kick"), ("SEL_LO", "sel_lo"),
       ("SEL_HI", "sel_hi")]
    + [(f"WLI{r}", f"wl[{r}]") for r in range(4)]
    + [("RDI", "rd"), ("GOI", "go"), ("IREF_OK", "iref_ok"), ("LD_OK", "ld_ok")]
)
SUPPLIES = ("VDD", "VSS")

# WIRE-LOAD TABLE
# The specification asks that schematics be simulated with estimated wire loads, and neither the
# synthesised core nor the hand-written hv shell is drawn. Each signal net gets a grounded capacitor
# from its fanout (the cell pins it reaches, driver excluded). Basis: a block of about fifty cells,
# about 30 um across, routed on Metal2 and Metal3 at about 0.2 fF per um (the kit's area and fringe
# capacitance of a minimum-width line over the lower metals); a net runs about 5 um to leave its
# driver and about 2.5 um more for each pin it reaches, so 1 fF plus 0.5 fF per pin. Nets of more
# than eight pins (the clock and the reset) follow the same slope.
WIRE_FF_BASE = 1.0
WIRE_FF_PER_PIN = 0.5
WIRE_LOAD_FF = {fanout: WIRE_FF_BASE + WIRE_FF_PER_PIN * fanout for fanout in range(1, 9)}


def wire_load_ff(fanout):
    """Estimated wire capacitance of a net, fF, from the wire-load table above."""
    if fanout < 1:
        return WIRE_FF_BASE
    return WIRE_LOAD_FF.get(fanout, WIRE_FF_BASE + WIRE_FF_PER_PIN * fanout)


def wire_loads(nets, prefix):
    """Capacitor lines for each net, given as a dict of node name to fanout."""
    return [f"C{prefix}_{node} {node} VSS {wire_load_ff(fanout):g}f" for node, fanout in sorted(nets.items())]


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def port_bits(module):
    bits = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        offset = port.get("offset", 0)
        for index, bit in enumerate(port["bits"]):
            label = f"{name}[{index + offset}]" if width > 1 else name
            bits[label] = bit
    return bits


def node_names(module, pin_of_bit):
    names = dict(pin_of_bit)
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            if net.get("hide_name", 0):
                names[bit] = f"n{bit}"
                continue
            label = f"{name}_{index}" if len(net["bits"]) > 1 else name
            names[bit] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\")).strip("_")
    if len(set(names.values())) != len(names):
        raise SystemExit("two nets map to one SPICE node name")
    return names


def convert(netlist, kit, top):
    module = netlist["modules"][top]
    bits = port_bits(module)
    expected = {port for _, port in PINS}
    if set(bits) != expected:
        raise SystemExit(f"ports differ from the SPICE interface: {sorted(set(bits) ^ expected)}")

    pin_of_bit = {}
    for pin, port in PINS:
        bit = bits[port]
        if isinstance(bit, str):
            raise SystemExit(f"port {port} is tied to constant {bit}; map constants to tie cells")
        if bit in pin_of_bit:
            raise SystemExit(f"ports {pin_of_bit[bit]} and {pin} share one net; insert a buffer")
        pin_of_bit[bit] = pin
    names = node_names(module, pin_of_bit)

    lines = []
    counts = {}
    fanout = {}
    for name, cell in sorted(module["cells"].items(), key=lambda item: (item[0].startswith("$"), item[0])):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"cell {name} is {kind}, which the kit's SPICE library lacks")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            connection = cell["connections"].get(pin)
            if connection is None:
                if cell["port_directions"].get(pin) == "input":
                    raise SystemExit(f"input {pin} of {name} is open")
                nodes.append(f"open{len(lines)}_{pin}")
                continue
            bit = connection[0]
            if isinstance(bit, str):
                raise SystemExit(f"pin {pin} of {name} is tied to constant {bit}; map constants to tie cells")
            nodes.append(names[bit])
            fanout.setdefault(names[bit], 0)
            if cell["port_directions"].get(pin) == "input":
                fanout[names[bit]] += 1
        if name.startswith("$"):
            instance = f"Xg{len(lines)}"
        else:
            instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    return lines + wire_loads(fanout, "wire"), counts


SHELL_INPUTS = {"CLK", "RST_N", "PD", "MR0", "MR1", "IOK"} | {f"QR{c}" for c in range(8)}


def shell_with_wire_loads(text, subckt="edesense_logic"):
    """The hv shell with a wire load on each signal net of its top subcircuit.

    The shell's instances are read from its X lines; a net's fanout is the number of instance pins
    on it less one for its driver (each net of the shell has one driver). Ports are loaded too,
    their pins outside the shell excepted. Supplies get no load.
    """
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", subckt])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    statements = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    pins = {}
    for statement in statements:
        words = statement.split()
        if not words[0].upper().startswith("X"):
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        for node in nodes:
            if node in SUPPLIES or node == "vddl":
                continue
            pins[node] = pins.get(node, 0) + 1
    # the shell's inputs are driven from outside it, every other net by one of its own instances
    loads = wire_loads({node: count - (node not in SHELL_INPUTS) for node, count in pins.items()}, "wire")
    block = ["* WIRE LOADS (written by logic/write_spice.py from its wire-load table)"] + loads
    return "\n".join(lines[:end] + block + lines[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="the kit's stdcell SPICE library")
    parser.add_argument("shell", help="hand-written always-on shell that instantiates the core")
    parser.add_argument("output")
    parser.add_argument("--top", default="edesense_seq")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    lines, counts = convert(netlist, kit_pin_orders(args.kit), args.top)

    ports = " ".join(SUPPLIES + tuple(pin for pin, _ in PINS))
    with open(args.output, "w") as out:
        out.write(f"* generated by logic/write_spice.py from {args.netlist} and {args.shell}; do not edit\n")
        out.write(f".subckt {CORE} {ports}\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {CORE}\n\n")
        with open(args.shell) as shell:
            out.write(shell_with_wire_loads(shell.read()))

    flops = sum(n for kind, n in counts.items() if kind.startswith("sg13g2_df") or kind.startswith("sg13g2_sdf"))
    latches = sum(n for kind, n in counts.items() if kind.startswith("sg13g2_dl") and "dlygate" not in kind)
    print(f"cells = {sum(counts.values())}")
    print(f"flip_flops = {flops}")
    print(f"latches = {latches}")
    for kind in sorted(counts):
        print(f"  {kind} {counts[kind]}")


if __name__ == "__main__":
    sys.exit(main())
