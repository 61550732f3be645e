#!/usr/bin/env python3
"""Largest gate-source, gate-drain and drain-source voltages of the 1.8 V MOS devices."""
import argparse
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
KIT_PREFIX = "sky130_fd_pr__"
KIT_MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet")
GROUND = {"0", "gnd"}
HEADER = ["device", "model", "drain", "gate", "source", "bulk"]
PAIRS = ("gate-source", "gate-drain", "drain-source")
SAVE_PER_LINE = 8


class StressError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports, origin):
        self.name = name
        self.ports = ports
        self.origin = origin
        self.elements = []


# netlist reading

def logical_lines(path):
    """Lines of a netlist with comments dropped and continuations joined, in lower case."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"cannot read {path}: {error}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"(\s\$\s|;).*", "", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return [(number, line.lower()) for number, line in lines]


def words_before_parameters(line):
    """The names on an instance or .subckt line, ahead of its parameters."""
    line = re.sub(r"'[^']*'|\{[^}]*\}", "''", line)
    line = re.sub(r"\s*=\s*", "=", line)
    words = []
    for word in line.split():
        if word == "params:" or "=" in word:
            break
        words.append(word)
    return words


def read_subcircuits(paths):
    subcircuits = {}
    global_nodes = set()
    for path in paths:
        current = None
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            words = words_before_parameters(line)
            keyword = words[0] if words else line.split()[0]
            if keyword == ".subckt":
                if current is not None:
                    raise StressError(f"{where}: .subckt inside .subckt {current.name}")
                if len(words) < 2:
                    raise StressError(f"{where}: .subckt without a name")
                name = words[1]
                if name in subcircuits:
                    raise StressError(f"{where}: {name} is also defined in {subcircuits[name].origin}")
                current = Subcircuit(name, words[2:], where)
                subcircuits[name] = current
            elif keyword == ".ends":
                if current is None:
                    raise StressError(f"{where}: .ends without .subckt")
                current = None
            elif keyword == ".global":
                global_nodes.update(words[1:])
            elif keyword in (".include", ".inc", ".lib"):
                raise StressError(f"{where}: {keyword} in a cell netlist is not followed")
            elif keyword.startswith("."):
                continue
            elif current is None:
                raise StressError(f"{where}: element {keyword} outside any .subckt")
            else:
                current.elements.append((where, words))
        if current is not None:
            raise StressError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits, global_nodes


def bench_instance(path, instance):
    """Nets and subcircuit of the instance in the testbench, outside its .control block."""
    control = False
    for number, line in logical_lines(path):
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif not control and first == instance:
            words = words_before_parameters(line)
            if len(words) < 3:
                raise StressError(f"{path}:{number}: instance {instance} has no nodes")
            return words[1:-1], words[-1]
    raise StressError(f"{path}: no instance {instance}")


# hierarchy walk

def walk(subcircuits, global_nodes, name, prefix, connections, devices, parents=()):
    if name in parents:
        raise StressError(f"{name} instantiates itself through {' '.join(parents)}")
    subcircuit = subcircuits[name]

    def node(net):
        if net in GROUND:
            return "0"
        if net in connections:
            return connections[net]
        if net in global_nodes:
            return net
        return prefix + net

    for where, words in subcircuit.elements:
        element = words[0]
        if element[0] == "m":
            raise StressError(f"{where}: MOS element {element} is not a kit subcircuit instance")
        if element[0] != "x":
            continue
        if len(words) < 3:
            raise StressError(f"{where}: instance {element} has no nodes")
        nets, model = words[1:-1], words[-1]
        path = prefix + element
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise StressError(f"{where}: {element} has {len(nets)} nodes, a kit MOS has d g s b")
            devices.append([path, model] + [node(net) for net in nets])
        elif model in subcircuits:
            ports = subcircuits[model].ports
            if len(nets) != len(ports):
                raise StressError(f"{where}: {element} has {len(nets)} nodes, {model} has {len(ports)} ports")
            inner = {port: node(net) for port, net in zip(ports, nets)}
            walk(subcircuits, global_nodes, model, path + ".", inner, devices, parents + (name,))
        elif KIT_MOS.match(model):
            raise StressError(f"{where}: {element} is a {model}, which is not a 1.8 V device")
        elif not model.startswith(KIT_PREFIX):
            raise StressError(f"{where}: {element} instantiates {model}, which no netlist defines")


def list_devices(top, cells, bench, instance, extracted=()):
    cell_paths = sorted(Path(cells).glob("*.spice"))
    if not cell_paths:
        raise StressError(f"no cell netlists in {cells}")

    # an extracted cell stands in for its schematic
    extracted = [Path(path) for path in extracted]
    for path in extracted:
        if not path.is_file():
            raise StressError(f"no extracted netlist {path}")
    replaced = {path.name for path in extracted}
    cell_paths = [path for path in cell_paths if path.name not in replaced] + extracted
    subcircuits, global_nodes = read_subcircuits(cell_paths + [Path(top)])
    nets, name = bench_instance(bench, instance.lower())
    if name not in subcircuits:
        raise StressError(f"{bench}: {instance} instantiates {name}, which no netlist defines")
    ports = subcircuits[name].ports
    if len(nets) != len(ports):
        raise StressError(f"{bench}: {instance} has {len(nets)} nodes, {name} has {len(ports)} ports")
    connections = {port: "0" if net in GROUND else net for port, net in zip(ports, nets)}
    devices = []
    walk(subcircuits, global_nodes, name, instance.lower() + ".", connections, devices)
    if not devices:
        raise StressError(f"{name} contains no 1.8 V MOS device")
    return devices


def saved_nodes(devices):
    return sorted({node for device in devices for node in device[2:] if node != "0"})


def write_list(devices, path):
    widths = [max(len(row[column]) for row in [HEADER] + devices) for column in range(len(HEADER))]
    with open(path, "w") as handle:
        for row in [HEADER] + devices:
            handle.write(" ".join(field.ljust(width) for field, width in zip(row, widths)).rstrip() + "\n")


def write_save(devices, path):
    nodes = [f"v({node})" for node in saved_nodes(devices)]
    with open(path, "w") as handle:
        for start in range(0, len(nodes), SAVE_PER_LINE):
            lead = ".save" if start == 0 else "+"
            handle.write(lead + " " + " ".join(nodes[start:start + SAVE_PER_LINE]) + "\n")


# waveform analysis

def read_list(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"cannot read {path}: {error}")
    if not lines or lines[0].split() != HEADER:
        raise StressError(f"{path}: first line is not '{' '.join(HEADER)}'")
    devices = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise StressError(f"{path}:{number}: expected {len(HEADER)} fields")
        if fields[1] not in MOS_MODELS:
            raise StressError(f"{path}:{number}: {fields[1]} is not a 1.8 V MOS model")
        devices.append(fields)
    if not devices:
        raise StressError(f"{path}: no devices")
    return devices


def read_waveforms(path):
    """Time and {node: column} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline()
            names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header.split()]
            if not names or names[0] != "time":
                raise StressError(f"{path}: first line is not a header that starts with time")
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(handle, ndmin=2)
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"cannot read {path}: {error}")
    except ValueError as error:
        raise StressError(f"{path}: {error}")
    if table.shape[0] < 2:
        raise StressError(f"{path}: fewer than two time points")
    if table.shape[1] != len(names):
        raise StressError(f"{path}: {table.shape[1]} columns, the header names {len(names)}")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")
    columns = {}
    for index, name in enumerate(names[1:], 1):
        columns.setdefault(name, table[:, index])
    return time, columns


def device_stress(device, time, columns):
    """Worst value, instant and netlisted terminals of each pair of one device.

    The source is the diffusion terminal at the lower potential for an nfet and
    the higher one for a pfet, taken at every time point, so a pass device whose
    drain and source swap roles is judged by what each terminal does then.
    """
    name, model, drain_node, gate_node, source_node = device[:5]
    zero = np.zeros_like(time)
    drain, gate, source = (zero if node == "0" else columns[node] for node in (drain_node, gate_node, source_node))
    drain_low = drain < source
    low = np.where(drain_low, drain, source)
    high = np.where(drain_low, source, drain)
    if MOS_MODELS[model] == "n":
        acting_source, acting_drain = low, high
        source_is_drain = drain_low
    else:
        acting_source, acting_drain = high, low
        source_is_drain = ~drain_low & (drain != source)
    swings = {
        "gate-source": np.abs(gate - acting_source),
        "gate-drain": np.abs(gate - acting_drain),
        "drain-source": high - low,
    }
    results = []
    for pair in PAIRS:
        index = int(np.argmax(swings[pair]))
        swapped = bool(source_is_drain[index])
        terminals = {"gate-source": ("g", "d" if swapped else "s"),
                     "gate-drain": ("g", "s" if swapped else "d"),
                     "drain-source": ("s", "d") if swapped else ("d", "s")}[pair]
        results.append({"device": name, "pair": pair, "value": float(swings[pair][index]),
                        "time": float(time[index]), "terminals": terminals, "swapped": swapped})
    return results


def analyse(devices, time, columns):
    missing = sorted({node for device in devices for node in device[2:5] if node != "0" and node not in columns})
    if missing:
        shown = " ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise StressError(f"{len(missing)} device nodes are not in the waveforms: {shown}")
    return [result for device in devices for result in device_stress(device, time, columns)]


def worst_by_pair(results):
    return {pair: max((result for result in results if result["pair"] == pair), key=lambda result: result["value"])
            for pair in PAIRS}


def describe(result, nodes):
    first, second = result["terminals"]
    roles = result["pair"].split("-")
    text = (f"{result['device']} {result['pair']} {result['value']:.4f} V at {result['time'] * 1e9:.3f} ns"
            f" ({roles[0]} {nodes[first]}, {roles[1]} {nodes[second]})")
    if result["swapped"]:
        text += ", its netlisted drain acting as source"
    return text


def report(devices, results, count):
    nodes = {device[0]: dict(zip("dgs", device[2:5])) for device in devices}
    by_pair = worst_by_pair(results)
    worst = max(by_pair.values(), key=lambda result: result["value"])
    print(f"max_device_v = {worst['value']:.4f}")
    print(f"max_device_v is set by {describe(worst, nodes[worst['device']])}")
    for pair in PAIRS:
        print(f"largest {pair}: {describe(by_pair[pair], nodes[by_pair[pair]['device']])}")
    per_device = {}
    for result in results:
        if result["value"] > per_device.get(result["device"], {"value": -1.0})["value"]:
            per_device[result["device"]] = result
    ranked = sorted(per_device.values(), key=lambda result: -result["value"])
    print(f"worst {min(count, len(ranked))} of {len(ranked)} devices:")
    for result in ranked[:count]:
        print(f"  {describe(result, nodes[result['device']])}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    steps = parser.add_subparsers(dest="step", required=True)
    listing = steps.add_parser("list", help="write the device list and the .save card")
    listing.add_argument("--top", required=True, help="netlist over the leaf cells")
    listing.add_argument("--cells", required=True, help="folder of leaf cell netlists (*.spice)")
    listing.add_argument("--extracted", action="append", default=[],
                         help="extracted netlist CELL.spice that replaces the schematic's, repeatable")
    listing.add_argument("--bench", required=True, help="testbench that instantiates the top")
    listing.add_argument("--instance", default="xdut")
    listing.add_argument("--out", required=True, help="device list")
    listing.add_argument("--save", required=True, help=".save card of the device nodes")
    check = steps.add_parser("check", help="largest device voltages in a wrdata file")
    check.add_argument("--devices", required=True, help="device list from the list step")
    check.add_argument("--data", help="wrdata file, default $SIGNOFF_DIR/stress_nodes.txt")
    check.add_argument("--worst", type=int, default=5, help="devices to print")
    args = parser.parse_args(argv)
    try:
        if args.step == "list":
            devices = list_devices(args.top, args.cells, args.bench, args.instance, args.extracted)
            write_list(devices, args.out)
            write_save(devices, args.save)
            print(f"{len(devices)} devices on {len(saved_nodes(devices))} nodes")
        else:
            data = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stress_nodes.txt")
            devices = read_list(args.devices)
            time, columns = read_waveforms(data)
            report(devices, analyse(devices, time, columns), args.worst)
    except StressError as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
