# ==============================================================================
# reduce_netlist.py          extracted MOS fingers back to schematic instances
# ==============================================================================
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from post_common import Parser, fail

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALES     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE      = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
AREAS      = ("ad", "as", "pd", "ps")


def number(text, where):
    match = VALUE.fullmatch(text.strip())
    if not match:
        fail("%s: value '%s' is not a number" % (where, text))
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def same(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
# Lines are joined at their '+' continuations, with the file and line of
# each kept for messages.
def read_lines(path):
    if not os.path.isfile(path):
        fail("netlist %s does not exist" % path)
    lines = []
    with open(path, errors="replace") as handle:
        for number_, text in enumerate(handle, 1):
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not lines:
                    fail("%s:%d: continuation with no line before it" % (path, number_))
                lines[-1][1] += " " + stripped[1:]
                continue
            lines.append(["%s:%d" % (path, number_), stripped])
    return lines


def split_instance(fields, where):
    # An instance's nodes run up to its model, the first field followed only
    # by name=value pairs.
    positional = [field for field in fields if "=" not in field]
    named = [field for field in fields if "=" in field]
    if fields[:len(positional)] != positional:
        fail("%s: parameters before the model" % where)
    if len(positional) < 3:
        fail("%s: instance with fewer than one node and a model" % where)
    parameters = {}
    for pair in named:
        key, _, value = pair.partition("=")
        if not key or not value:
            fail("%s: parameter '%s' not understood" % (where, pair))
        parameters[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], parameters


def subcircuits(path):
    blocks = {}
    current = None
    for where, text in read_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                fail("%s: .subckt inside %s" % (where, current))
            if len(fields) < 2:
                fail("%s: .subckt without a name" % where)
            current = fields[1]
            blocks[current] = {"ports": fields[2:], "lines": [], "where": where}
        elif keyword == ".ends":
            if current is None:
                fail("%s: .ends without .subckt" % where)
            current = None
        elif current is not None:
            blocks[current]["lines"].append((where, text))
        elif keyword not in (".end", ".include", ".lib", ".param"):
            fail("%s: line outside any subcircuit: %s" % (where, text))
    if current is not None:
        fail("%s: subcircuit %s has no .ends" % (path, current))
    return blocks


# ------------------------------------------------------------------------------
# Schematic groups
# ------------------------------------------------------------------------------
# The schematic is flattened as signoff names an extraction, x1/n as x1_n,
# and its MOS instances are grouped by model, length, gate, body and the
# unordered pair of drain and source. Net names compare without case, as
# SPICE reads them, because signoff writes a cell's inner nets in lower case.
def group_key(model, length, gate, body, drain, source):
    return (model, round(length * 1e12), gate.lower(), body.lower(),
            frozenset((drain.lower(), source.lower())))


def schematic_groups(path, cell):
    blocks = subcircuits(path)
    if cell not in blocks:
        fail("schematic %s has no subcircuit %s" % (path, cell))
    groups = {}

    def expand(name, mapping, prefix, depth):
        if depth > 20:
            fail("schematic %s nests subcircuits deeper than 20" % path)
        block = blocks[name]
        for where, text in block["lines"]:
            fields = text.split()
            if fields[0][0] not in "Xx":
                continue
            instance, nodes, model, parameters = split_instance(fields, where)
            flat = [mapping.get(node, prefix + node) for node in nodes]
            if model in blocks:
                inner = blocks[model]
                if len(inner["ports"]) != len(flat):
                    fail("%s: %s has %d nodes for the %d ports of %s"
                         % (where, instance, len(flat), len(inner["ports"]), model))
                expand(model, dict(zip(inner["ports"], flat)), prefix + instance + "_", depth + 1)
                continue
            if model not in MOS_MODELS:
                continue
            if len(flat) != 4:
                fail("%s: %s has %d nodes, not drain, gate, source and body" % (where, instance, len(flat)))
            for key in ("w", "l"):
                if key not in parameters:
                    fail("%s: %s has no %s" % (where, instance, key))
            if number(parameters.get("m", "1"), where) != 1:
                fail("%s: %s has m=%s, which the reduction does not share out"
                     % (where, instance, parameters["m"]))
            width = number(parameters["w"], where)
            length = number(parameters["l"], where)
            fingers = number(parameters.get("ng", "1"), where)
            if fingers < 1 or fingers != int(fingers):
                fail("%s: %s has ng=%s" % (where, instance, parameters.get("ng")))
            drain, gate, source, body = flat
            key = group_key(model, length, gate, body, drain, source)
            groups.setdefault(key, []).append({
                "name": prefix + instance, "drain": drain, "gate": gate, "source": source,
                "body": body, "model": model, "w": width, "l": length, "ng": int(fingers)})

    expand(cell, {port: port for port in blocks[cell]["ports"]}, "", 0)
    return groups


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------
def reduce(extracted, schematic):
    blocks = subcircuits(extracted)
    if len(blocks) != 1:
        fail("extracted netlist %s holds %d subcircuits, not one" % (extracted, len(blocks)))
    cell, block = next(iter(blocks.items()))
    groups = schematic_groups(schematic, cell)

    fingers = {}
    kept = []
    for where, text in block["lines"]:
        fields = text.split()
        if fields[0][0] in "Xx":
            instance, nodes, model, parameters = split_instance(fields, where)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    fail("%s: %s has %d nodes" % (where, instance, len(nodes)))
                for key in ("w", "l") + AREAS:
                    if key not in parameters:
                        fail("%s: finger %s has no %s" % (where, instance, key))
                values = {key: number(parameters[key], where) for key in ("w", "l") + AREAS}
                drain, gate, source, body = nodes
                key = group_key(model, values["l"], gate, body, drain, source)
                fingers.setdefault(key, []).append((drain, source, values, where))
                continue
        elif fields[0][0] not in "CcRr":
            fail("%s: line not understood: %s" % (where, text))
        kept.append(text)

    for key in fingers:
        if key not in groups:
            model, _, gate, body, pair = key
            fail("extracted fingers of %s with gate %s, body %s and %s have no schematic group"
                 % (model, gate, body, " and ".join(sorted(pair))))
    reduced = []
    for key, instances in sorted(groups.items(), key=lambda item: item[1][0]["name"]):
        name = instances[0]["name"]
        if key not in fingers:
            fail("schematic group of %s has no extracted fingers" % name)
        share = instances[0]["w"] / instances[0]["ng"]
        for instance in instances:
            if not same(instance["w"] / instance["ng"], share):
                fail("schematic group of %s mixes finger widths" % name)
        found = fingers[key]
        wanted = sum(instance["ng"] for instance in instances)
        if len(found) != wanted:
            fail("group of %s has %d extracted fingers, but its %d schematic instances have %d"
                 % (name, len(found), len(instances), wanted))
        for drain, source, values, where in found:
            if not same(values["w"], share):
                fail("%s: finger width %g differs from the schematic's %g in the group of %s"
                     % (where, values["w"], share, name))

        # Each net of the pair collects the areas of the strips on it, and
        # each instance takes its share by its count of fingers.
        drain_net = instances[0]["drain"].lower()
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for drain, source, values, where in found:
            if drain.lower() in (source.lower(), drain_net):
                on_drain, on_source = ("ad", "pd"), ("as", "ps")
            else:
                on_drain, on_source = ("as", "ps"), ("ad", "pd")
            totals["ad"] += values[on_drain[0]]
            totals["pd"] += values[on_drain[1]]
            totals["as"] += values[on_source[0]]
            totals["ps"] += values[on_source[1]]
        for instance in instances:
            part = instance["ng"] / wanted
            areas = " ".join("%s=%.6g" % (area, totals[area] * part) for area in AREAS)
            reduced.append("X%s %s %s %s %s %s w=%.6g l=%.6g ng=%d %s pre_layout=0"
                           % (instance["name"], instance["drain"], instance["gate"],
                              instance["source"], instance["body"], instance["model"],
                              instance["w"], instance["l"], instance["ng"], areas))
    return cell, block["ports"], reduced, kept


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = Parser(description="Reduce an extracted netlist's MOS fingers to the schematic's instances.")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("schematic", help="the cell's schematic")
    parser.add_argument("output", help="reduced netlist")
    arguments = parser.parse_args()

    cell, ports, reduced, kept = reduce(arguments.extracted, arguments.schematic)
    with open(arguments.output, "w") as handle:
        handle.write("* %s, reduced from %s by scripts/reduce_netlist.py\n" % (cell, arguments.extracted))
        handle.write(".subckt %s %s\n" % (cell, " ".join(ports)))
        for line in reduced + kept:
            handle.write(line + "\n")
        handle.write(".ends %s\n" % cell)
    print("%s: %d schematic instances, %d other lines kept" % (cell, len(reduced), len(kept)))


if __name__ == "__main__":
    main()
