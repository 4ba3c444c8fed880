# ============================================================================
# annotate.py    Schematic netlist with the layout's wiring capacitance
# ============================================================================
"""Writes a cell's schematic subcircuit with the wiring capacitors of Magic's extraction.

The devices and their names stay as drawn in the schematic, so benches can still read
operating points of single devices, which a renumbered extracted netlist can't serve.
Kit cells are flattened from the kit's SPICE, as Magic flattens them, so that their inner
nets (INSTANCE_NET) take their wiring too.
Nets inside series resistor chains get names of Magic's own; each chain is matched to
the schematic's by its two end nets and its number of segments, in order from the end
with the lower name. Parallel legs of equal segments pair in name order. Capacitors on nets that the schematic does not have (floating
pieces, nets inside kit cells) are dropped and counted.

    python3 layout/annotate.py SCHEMATIC EXTRACTED OUT [CELLS.spice]
"""
import sys
from collections import defaultdict

RESISTOR_MODELS = ("rhigh", "rppd", "rsil")


class NetlistError(Exception):
    pass


def read_subckt(path):
    """Lines of the first subcircuit (continuations joined), its name and its ports."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    body, name, ports, inside = [], None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and not inside:
            name, ports, inside = words[1], words[2:], True
        elif words[0].lower() == ".ends" and inside:
            return name, ports, body
        elif inside:
            body.append(line)
    raise NetlistError(f"{path}: no complete .subckt")


def instance_nodes(line):
    """Nodes and model of a device line (X, C, R or M), or None for other lines."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise NetlistError(f"unreadable instance: {line}")
        return plain[:-1], plain[-1]
    if kind in "crm":
        count = 4 if kind == "m" else 2
        return words[1:1 + count], words[1 + count] if len(words) > 1 + count else ""
    return None


def read_library(path):
    """Subcircuits of a cell library: name -> (ports, body)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    cells, current = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = (words[1].lower(), words[2:], [])
        elif words[0].lower() == ".ends" and current:
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current:
            if line.startswith("+"):
                current[2][-1] += " " + line[1:].strip()
            else:
                current[2].append(line)
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def flatten(body, cells):
    """Kit cell instances replaced by their devices, inner nets named INSTANCE_NET."""
    flat = []
    for line in body:
        parsed = instance_nodes(line)
        if not parsed or parsed[1].lower() not in cells:
            flat.append(line)
            continue
        instance = line.split()[0]
        ports, devices = cells[parsed[1].lower()]
        if len(ports) != len(parsed[0]):
            raise NetlistError(f"{instance}: {len(parsed[0])} nodes for {parsed[1]} "
                               f"of {len(ports)} ports")
        outer = {port.lower(): net for port, net in zip(ports, parsed[0])}
        for device in devices:
            nodes, model = instance_nodes(device)
            words = device.split()
            renamed = [outer.get(node.lower(), f"{instance}_{node}".lower()) for node in nodes]
            flat.append(" ".join([f"{instance}_{words[0]}", *renamed, model,
                                  *words[1 + len(nodes) + 1:]]))
    return flat


def nets_of(ports, body):
    """Net names, in lower case as SPICE reads them."""
    nets = {port.lower() for port in ports}
    for line in body:
        parsed = instance_nodes(line)
        if parsed:
            nets.update(node.lower() for node in parsed[0])
    return nets


def resistor_edges(body):
    edges = []
    for line in body:
        parsed = instance_nodes(line)
        if parsed and parsed[1] in RESISTOR_MODELS:
            first, second = (node.lower() for node in parsed[0][:2])
            if first != second:
                edges.append((first, second))
    return edges


def chains(edges, is_inner):
    """Paths of inner nets between two outer nets, keyed by (end, end, segments)."""
    links = defaultdict(list)
    for first, second in edges:
        links[first].append(second)
        links[second].append(first)
    found = defaultdict(list)
    for start in sorted(net for net in links if not is_inner(net)):
        for step in links[start]:
            if not is_inner(step):
                continue
            path, previous, here = [], start, step
            while is_inner(here):
                path.append(here)
                ahead = [net for net in links[here] if net != previous]
                if len(links[here]) != 2 or len(ahead) != 1:
                    raise NetlistError(f"net {here} is inside a resistor chain but has "
                                       f"{len(links[here])} resistor ends")
                previous, here = here, ahead[0]
            if start < here:
                found[(start, here, len(path) + 1)].append(path)
            elif start == here:
                raise NetlistError(f"resistor chain from {start} returns to it")
    return found


def chain_names(schematic_body, layout_body, schematic_nets):
    """Map of the layout's inner chain nets to the schematic's."""
    layout_nets = nets_of([], layout_body)
    schematic_chains = chains(resistor_edges(schematic_body),
                              lambda net: net not in layout_nets)
    layout_chains = chains(resistor_edges(layout_body),
                           lambda net: net not in schematic_nets)
    names = {}
    for key in sorted(set(layout_chains) | set(schematic_chains)):
        paths, wanted = layout_chains.get(key, []), schematic_chains.get(key, [])
        if len(paths) != len(wanted):
            raise NetlistError(f"resistor chain {key[0]} to {key[1]} of {key[2]} segments: "
                               f"{len(paths)} in the layout, {len(wanted)} in the schematic")
        # parallel legs of equal segments are alike, so they pair in any order
        for path, names_wanted in zip(sorted(paths), sorted(wanted)):
            names.update(zip(path, names_wanted))
    return names


def wiring_capacitors(layout_body):
    capacitors = []
    for line in layout_body:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"unreadable capacitor: {line}")
        capacitors.append((words[1].lower(), words[2].lower(), parse_value(words[3])))
    return capacitors


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    try:
        return float(text)
    except ValueError:
        pass
    stem, suffix = text[:-1], text[-1].lower()
    if suffix not in SUFFIXES:
        raise NetlistError(f"unreadable capacitance: {text}")
    try:
        return float(stem) * SUFFIXES[suffix]
    except ValueError as error:
        raise NetlistError(f"unreadable capacitance: {text}") from error


def annotate(schematic_path, layout_path, library_path=None):
    name, ports, body = read_subckt(schematic_path)
    if library_path:
        body = flatten(body, read_library(library_path))
    layout_name, layout_ports, layout_body = read_subckt(layout_path)
    if layout_name != name or layout_ports != ports:
        raise NetlistError(f"{layout_path}: subcircuit {layout_name} ({' '.join(layout_ports)}) "
                           f"is not {name} ({' '.join(ports)})")
    schematic_nets = nets_of(ports, body)
    renamed = chain_names(body, layout_body, schematic_nets)
    kept, dropped = [], []
    for first, second, value in wiring_capacitors(layout_body):
        first, second = renamed.get(first, first), renamed.get(second, second)
        if first in schematic_nets and second in schematic_nets and first != second:
            kept.append((first, second, value))
        else:
            dropped.append((first, second, value))
    if not kept:
        raise NetlistError(f"{layout_path}: no wiring capacitor on a schematic net")
    return name, ports, body, kept, dropped


def write(path, name, ports, body, kept, sources):
    with open(path, "w") as out:
        out.write(f"* {name}: schematic devices with the layout's wiring capacitance\n")
        out.write(f"* generated by layout/annotate.py from {sources[0]} and {sources[1]}\n")
        out.write(f".subckt {name} {' '.join(ports)}\n")
        for line in body:
            out.write(line + "\n")
        out.write("* wiring\n")
        for index, (first, second, value) in enumerate(kept):
            out.write(f"Cwire{index} {first} {second} {value:.6g}\n")
        out.write(".ends\n")


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: annotate.py SCHEMATIC EXTRACTED OUT [CELLS.spice]")
    try:
        name, ports, body, kept, dropped = annotate(argv[1], argv[2],
                                                    argv[4] if len(argv) == 5 else None)
    except NetlistError as error:
        sys.exit(f"annotate: {error}")
    write(argv[3], name, ports, body, kept, argv[1:3])
    kept_ff = sum(value for *_, value in kept) * 1e15
    dropped_ff = sum(value for *_, value in dropped) * 1e15
    print(f"annotate: {name}: {len(kept)} wiring capacitors, {kept_ff:.1f} fF kept; "
          f"{len(dropped)}, {dropped_ff:.1f} fF on nets the schematic lacks, dropped")


if __name__ == "__main__":
    main(sys.argv)
