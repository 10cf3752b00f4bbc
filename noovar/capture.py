"""The routed decimator's capture of bits[14:0] as a SPICE subcircuit of kit cells: each bit's input buffer, the bank
flops behind it, and every cell on the clock paths from clk to those flops. Nets keep their routed wire capacitance,
and loads that the slice leaves out are added as their Liberty pin capacitance."""

import re
from pathlib import Path

BITS = 15
BANKS = 4
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK"}
BANK_FLOP = re.compile(r"^\\?bank_(\d)\[(\d+)\]")


class SliceError(ValueError):
    pass


def _name(text):
    """A Verilog identifier without its escape, as the SPEF names it."""
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def read_verilog(text):
    """{instance: (cell, {pin: net})} of a flat routed netlist."""
    body = re.sub(r"//.*", "", text)
    instances = {}
    pattern = re.compile(r"(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, pins in pattern.findall(body):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+(?:\[\d+\])?)\s*\)", pins):
            connections[pin] = _name(net)
        instances[_name(name)] = (cell, connections)
    if not instances:
        raise SliceError("the netlist holds no kit cell")
    return instances


def read_spef(text):
    """{net: wire capacitance in farads}."""
    units = re.search(r"(?m)^\*C_UNIT\s+([\d.]+)\s+(FF|PF)\s*$", text)
    if not units:
        raise SliceError("the SPEF has no *C_UNIT line")
    scale = float(units.group(1)) * (1e-15 if units.group(2) == "FF" else 1e-12)
    names = dict(re.findall(r"(?m)^\*(\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[1].split("*PORTS")[0]
                                                           if "*NAME_MAP" in text else ""))
    found = {}
    for key, value in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+([-+\d.eE]+)", text):
        net = names.get(key[1:], key) if key.startswith("*") else key
        found[net.replace("\\", "")] = float(value) * scale
    if not found:
        raise SliceError("the SPEF holds no *D_NET")
    return found


def read_pin_capacitance(text):
    """{cell: {input pin: capacitance in farads}} of a Liberty file."""
    units = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(ff|pf)\s*\)", text, re.I)
    if not units:
        raise SliceError("the Liberty file has no capacitive_load_unit")
    scale = float(units.group(1)) * (1e-15 if units.group(2).lower() == "ff" else 1e-12)
    found = {}
    for chunk in re.split(r"\n\s*cell\s*\(", text)[1:]:
        cell = chunk.split(")", 1)[0].strip().strip('"')
        pins = {}
        for pin, block in re.findall(r"\n\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\n\s*\}", chunk, re.S):
            value = re.search(r"(?m)^\s*capacitance\s*:\s*([\d.eE+-]+)\s*;", block)
            if value and re.search(r"direction\s*:\s*\"?input", block):
                pins[pin] = float(value.group(1)) * scale
        found[cell] = pins
    if not found:
        raise SliceError("the Liberty file holds no cell")
    return found


def read_subcircuit_pins(text):
    """{cell: [pins in order]} of the kit's SPICE cell library."""
    found = {}
    for cell, pins in re.findall(r"(?im)^\.subckt\s+(sg13g2_\w+)\s+([^\n]*)$", text):
        found[cell] = pins.split()
    if not found:
        raise SliceError("the cell library holds no .subckt")
    return found


def bank_flops(instances):
    """{(bank, bit): instance} of the flops that take bits[14:0]."""
    found = {}
    for name, (cell, pins) in instances.items():
        match = BANK_FLOP.match(name)
        if match and "D" in pins:
            found[(int(match.group(1)), int(match.group(2)))] = name
    missing = [(bank, bit) for bank in range(BANKS) for bit in range(BITS) if (bank, bit) not in found]
    if missing:
        raise SliceError(f"{len(missing)} bank flops are missing, the first bank {missing[0][0]} bit {missing[0][1]}")
    return found


def _drivers(instances):
    drivers = {}
    for name, (cell, pins) in instances.items():
        for pin, net in pins.items():
            if pin in OUTPUTS:
                if net in drivers:
                    raise SliceError(f"net {net} has two drivers")
                drivers[net] = name
    return drivers


def _clock_path(instances, drivers, net):
    """Instances from the flop's clock net back to clk, through buffers, inverters and clock gates."""
    path = []
    while net != "clk":
        name = drivers.get(net)
        if name is None:
            raise SliceError(f"clock net {net} has no driver and is not clk")
        cell, pins = instances[name]
        source = pins.get("CLK") if cell.startswith("sg13g2_lgcp") else pins.get("A")
        if source is None or not re.match(r"sg13g2_(buf|inv|lgcp|dlygate)", cell):
            raise SliceError(f"{name} ({cell}) lies on a clock path and is no buffer, inverter or clock gate")
        path.append(name)
        net = source
        if len(path) > 32:
            raise SliceError("a clock path runs past 32 cells")
    return path


def select(instances):
    """The instances of the slice and the bank flops."""
    drivers = _drivers(instances)
    flops = bank_flops(instances)
    chosen = set(flops.values())
    for (bank, bit), name in flops.items():
        cell, pins = instances[name]
        chosen.update(_clock_path(instances, drivers, pins["CLK"]))
        net = pins["D"]
        while net != f"bits[{bit}]":
            driver = drivers.get(net)
            if driver is None:
                raise SliceError(f"the D net of {name} has no driver and is not bits[{bit}]")
            kind, driver_pins = instances[driver]
            if not re.match(r"sg13g2_(buf|dlygate)", kind):
                raise SliceError(f"{driver} ({kind}) lies between bits[{bit}] and {name}")
            chosen.add(driver)
            net = driver_pins["A"]
    return chosen, flops


def _spice_net(net):
    return "n_" + re.sub(r"[^\w]", "_", net)


def _node(net, ports, outputs):
    return ports.get(net) or outputs.get(net) or _spice_net(net)


def subcircuit(instances, wires, pin_caps, order, name="decimator_capture", flop_banks=range(BANKS)):
    """The slice as a .subckt and the nodes to probe.

    Ports: clk, bits0 to bits14, reset_n (every flop's RESET_B), gate (every clock gate's GATE), q<bank>_<bit> for
    the flops of the banks in flop_banks, vdd and vss. The flops of the other banks are left out and their input pins
    stay as Liberty capacitance. The probes are {(bank, bit): (data node, clock node)} at each bank flop's D and CLK
    pins, named inside the subcircuit."""
    chosen, bank = select(instances)
    flop_banks = sorted(set(flop_banks))
    if any(index not in range(BANKS) for index in flop_banks):
        raise SliceError(f"banks run from 0 to {BANKS - 1}, got {flop_banks}")
    left_out = {flop for (index, bit), flop in bank.items() if index not in flop_banks}
    chosen -= left_out
    ports = {"clk": "clk"}
    ports.update({f"bits[{bit}]": f"bits{bit}" for bit in range(BITS)})
    outputs = {instances[flop][1]["Q"]: f"q{index}_{bit}" for (index, bit), flop in bank.items()
               if index in flop_banks}
    nets_in_slice = set()
    lines = []
    for instance in sorted(chosen):
        cell, pins = instances[instance]
        if cell not in order:
            raise SliceError(f"{cell} is not in the kit's cell library")
        nodes = []
        for pin in order[cell]:
            if pin.upper() == "VDD":
                nodes.append("vdd")
            elif pin.upper() == "VSS":
                nodes.append("vss")
            elif pin == "GATE":
                nodes.append("gate")
            elif pin == "RESET_B":
                nodes.append("reset_n")
            elif pin in pins:
                nets_in_slice.add(pins[pin])
                nodes.append(_node(pins[pin], ports, outputs))
            else:
                raise SliceError(f"{instance} ({cell}) leaves pin {pin} unconnected")
        lines.append(f"x{_spice_net(instance)[2:]} {' '.join(nodes)} {cell}")
    for flop in left_out:
        nets_in_slice.update(net for pin, net in instances[flop][1].items() if pin in ("D", "CLK"))

    # wire and the pin loads left out
    loads = []
    for net in sorted(nets_in_slice):
        outside = 0.0
        for instance, (cell, pins) in instances.items():
            if instance in chosen:
                continue
            for pin, connected in pins.items():
                if connected == net and pin not in OUTPUTS:
                    if pin not in pin_caps.get(cell, {}):
                        raise SliceError(f"no Liberty capacitance for {cell} pin {pin}")
                    outside += pin_caps[cell][pin]
        total = wires.get(net, 0.0) + outside
        if total > 0:
            loads.append(f"cload{len(loads)} {_node(net, ports, outputs)} vss {total:.4e}")
    header = ["clk"] + [f"bits{bit}" for bit in range(BITS)] + ["reset_n", "gate"]
    header += [f"q{index}_{bit}" for index in flop_banks for bit in range(BITS)]
    header += ["vdd", "vss"]
    text = [f".subckt {name} {' '.join(header)}"] + lines + loads + [f".ends {name}"]
    probes = {key: (_node(instances[flop][1]["D"], ports, outputs), _node(instances[flop][1]["CLK"], ports, outputs))
              for key, flop in bank.items()}
    return "\n".join(text) + "\n", probes


def clock_input(instances, wires, pin_caps, order, name="decimator_clock_input"):
    """The cells that clk drives in the routed decimator, each output loaded by its wire and the Liberty pins behind
    it, as a .subckt with ports clk, vdd and vss: the load that the decimator puts on clk."""
    lines, loads = [], []
    driven = sorted(instance for instance, (cell, pins) in instances.items()
                    if any(net == "clk" and pin not in OUTPUTS for pin, net in pins.items()))
    if not driven:
        raise SliceError("clk drives no cell")
    for instance in driven:
        cell, pins = instances[instance]
        if cell not in order:
            raise SliceError(f"{cell} is not in the kit's cell library")
        nodes = []
        for pin in order[cell]:
            if pin.upper() in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pins.get(pin) == "clk":
                nodes.append("clk")
            elif pin in OUTPUTS and pin in pins:
                net = pins[pin]
                total = wires.get(net, 0.0)
                for other, (other_cell, other_pins) in instances.items():
                    for other_pin, connected in other_pins.items():
                        if connected == net and other_pin not in OUTPUTS:
                            if other_pin not in pin_caps.get(other_cell, {}):
                                raise SliceError(f"no Liberty capacitance for {other_cell} pin {other_pin}")
                            total += pin_caps[other_cell][other_pin]
                nodes.append(_spice_net(net))
                loads.append(f"cload{len(loads)} {_spice_net(net)} vss {total:.4e}")
            else:
                raise SliceError(f"{instance} ({cell}) takes clk with pin {pin} left over")
        lines.append(f"x{_spice_net(instance)[2:]} {' '.join(nodes)} {cell}")
    if wires.get("clk", 0.0) > 0:
        loads.append(f"cload{len(loads)} clk vss {wires['clk']:.4e}")
    return "\n".join([f".subckt {name} clk vdd vss"] + lines + loads + [f".ends {name}"]) + "\n"


def build(results, liberty, cells, flop_banks=range(BANKS)):
    """The slice and its probes from a flow's results folder (6_final.v and 6_final.spef), a Liberty file and the
    kit's cell library."""
    return subcircuit(*_views(results, liberty, cells), flop_banks=flop_banks)


def build_clock_input(results, liberty, cells):
    """The load that the routed decimator puts on clk, from the same views as build()."""
    return clock_input(*_views(results, liberty, cells))


def _views(results, liberty, cells):
    results = Path(results)
    for path in (results / "6_final.v", results / "6_final.spef", Path(liberty), Path(cells)):
        if not Path(path).is_file():
            raise SliceError(f"{path} is missing")
    return (read_verilog((results / "6_final.v").read_text()), read_spef((results / "6_final.spef").read_text()),
            read_pin_capacitance(Path(liberty).read_text()), read_subcircuit_pins(Path(cells).read_text()))
