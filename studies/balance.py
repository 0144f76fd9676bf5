# ==============================================================================
# balance.py          capacitance balance of mirrored nets, extracted
# ==============================================================================
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from post_common import Parser, fail

NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Only the wiring capacitors of the extracted subcircuit are read. Any other
# line that starts with C, or a capacitor without a value in farads, is
# refused, so that no capacitance is dropped without notice.
def capacitances(path):
    if not os.path.isfile(path):
        fail("netlist %s does not exist" % path)
    table = {}
    nets = set()
    ports = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                ports = fields[2:]
                nets.update(ports)
                continue
            if fields[0][0] in "Xx":
                nets.update(fields[1:-1])
                continue
            if fields[0][0] not in "Cc":
                continue
            if len(fields) != 4 or not re.fullmatch(NUMBER, fields[3]):
                fail("%s:%d: capacitor line not understood: %s" % (path, number, line.strip()))
            first, second, value = fields[1], fields[2], float(fields[3])
            if value < 0:
                fail("%s:%d: negative capacitance %s" % (path, number, fields[3]))
            key = tuple(sorted((first, second)))
            table[key] = table.get(key, 0.0) + value
            nets.update(key)
    if ports is None:
        fail("netlist %s has no .subckt line" % path)
    if not table:
        fail("netlist %s has no capacitors" % path)
    return table, nets


def between(table, first, second):
    return table.get(tuple(sorted((first, second))), 0.0)


# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------
# Each pair names two nets that the layout mirrors onto each other. The
# capacitance of the first to a net x is compared with that of the second
# to the mirror image of x, which is x itself unless x belongs to a pair.
def balance(table, nets, pairs):
    mirror = {}
    for first, second in pairs:
        for net in (first, second):
            if net not in nets:
                fail("net %s is not in the netlist" % net)
            if net in mirror:
                fail("net %s is named in two pairs" % net)
        mirror[first] = second
        mirror[second] = first

    rows = []
    for first, second in pairs:
        for other in sorted(nets - {first, second}):
            left  = between(table, first, other)
            right = between(table, second, mirror.get(other, other))
            if left == 0.0 and right == 0.0:
                continue
            difference = 200.0 * (left - right) / (left + right)
            rows.append((first, second, other, left, right, difference))
    if not rows:
        fail("the pairs have no capacitance to any other net")
    return rows


def main():
    parser = Parser(description="capacitance balance of mirrored nets")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="FIRST/SECOND")
    parser.add_argument("--limit", type=float, help="largest difference allowed, percent")
    options = parser.parse_args()

    pairs = []
    for text in options.pairs:
        parts = text.split("/")
        if len(parts) != 2 or not all(parts) or parts[0] == parts[1]:
            fail("pair '%s' is not two nets FIRST/SECOND" % text)
        pairs.append(tuple(parts))

    table, nets = capacitances(options.netlist)
    rows = balance(table, nets, pairs)

    cell = os.path.splitext(os.path.basename(options.netlist))[0]
    print("%-14s %-12s %10s %10s %9s" % ("pair", "to", "first fF", "second fF", "diff %"))
    for first, second, other, left, right, difference in rows:
        print("%-14s %-12s %10.4f %10.4f %+9.2f" % (first + "/" + second, other,
                                                   left * 1e15, right * 1e15, difference))
    worst = max(rows, key=lambda row: abs(row[5]))
    print("%s_balance_worst_pct = %.3f" % (cell, abs(worst[5])))
    print("%s_balance_worst = %s/%s to %s" % (cell, worst[0], worst[1], worst[2]))
    if options.limit is not None and abs(worst[5]) > options.limit:
        fail("%s/%s to %s differ by %.3f %%, over the %.3g %% allowed"
             % (worst[0], worst[1], worst[2], abs(worst[5]), options.limit))


if __name__ == "__main__":
    main()
