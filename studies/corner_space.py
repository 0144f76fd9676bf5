# ==============================================================================
# corner_space.py          ends of the corner space, picks and table
# ==============================================================================
import math
import os
import re
import sys

# The argument parser and the one-line failure are the bench post-scripts'
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from post_common import Parser, fail

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Ends of the specification's ranges
# ------------------------------------------------------------------------------
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES     = (3.135, 3.465)
TEMPERATURES = (0, 85)
PASSIVES     = ("bcs", "wcs")
HBTS         = ("bcs", "wcs")
LO_LEVELS    = (-6, -3, 0)

# The swing bench's long form is the twotone's short form at its level, and
# the two forms must agree within 10 mV.
LONG_FORM    = "long_form=1"
FORMS_LIMIT  = 0.010
FORMS        = ("vce_max_v", "veb_max_v")


def end_name(process, vdd, temp, passives, hbt):
    # sf_3v465_85c_bcs_wcs: MOS, supply, temperature, passives, npn13G2
    return "%s_%s_%dc_%s_%s" % (process, ("%.3f" % vdd).replace(".", "v"), temp, passives, hbt)


ENDS = [{"name": end_name(process, vdd, temp, passives, hbt), "process": process,
         "vdd": vdd, "temp": temp, "passives": passives, "hbt": hbt}
        for process in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES
        for passives in PASSIVES for hbt in HBTS]


def ends_with(passives=None):
    return [end["name"] for end in ENDS if passives in (None, end["passives"])]


def worse(sense, value, than):
    return value > than if sense == "max" else value < than


# ------------------------------------------------------------------------------
# Columns of the table
# ------------------------------------------------------------------------------
# Each column takes the largest of its figures from one run of a bench case
# in the run_cases folders of its groups. worst is the sense in which a
# value is worse, and plan the plan's own limit in that sense, which the
# table marks with a star.
class Column:
    def __init__(self, title, groups, case, figures, worst, plan=None, form="%.3f"):
        self.title   = title
        self.groups  = groups
        self.case    = case
        self.figures = figures
        self.worst   = worst
        self.plan    = plan
        self.form    = form

    def past_plan(self, value):
        return self.plan is not None and worse(self.worst, value, self.plan)


def swing_case(level):
    return "swing:lo_dbm=%d" % level


OP          = ("op_match",)
TWOTONE     = ("twotone", "extremes")
SWING       = ("swing",)
FEEDTHROUGH = ("feedthrough",)

COLUMNS = [
    Column("idd_op",   OP,      "op:",      ("idd_ma",),                      "max", 29.0, "%.3f"),
    Column("drop",     OP,      "op:",      ("v_e_below_vdd",),               "max"),
    Column("ve_vref",  OP,      "op:",      ("v_clamp_sg",),                  "max"),
    Column("clamp_op", OP,      "op:",      ("i_clamp_p_ua", "i_clamp_n_ua"), "max", 1.0, "%.2g"),
    Column("s11",      OP,      "match:",   ("s11_db",),                      "max", None, "%.2f"),
    Column("gain",     TWOTONE, "twotone:", ("gain_db",),                     "min", None, "%.2f"),
    Column("oip3",     TWOTONE, "twotone:", ("oip3_dbm",),                    "min", None, "%.2f"),
    Column("idd_2t",   TWOTONE, "twotone:", ("idd_ma",),                      "max", 29.0, "%.3f"),
    Column("vce_on",   TWOTONE, "twotone:", ("vce_min_quad_v",),              "min", 0.45),
    Column("tail_2t",  TWOTONE, "twotone:", ("tail_min_ma",),                 "min", 1.5, "%.3f"),
    Column("clamp_2t", TWOTONE, "twotone:", ("clamp_peak_ua",),               "max", 1.0, "%.2g"),
    Column("lo_ft",    FEEDTHROUGH, "feedthrough:", ("lo_ft_dbc",),           "max", None, "%.2f"),
    Column("clamp_ft", FEEDTHROUGH, "feedthrough:", ("clamp_peak_ua",),       "max", 1.0, "%.2g"),
] + [Column("quad%+d" % level, SWING, swing_case(level), ("vce_max_quad_v",), "max", 1.47, "%.4f")
     for level in LO_LEVELS
] + [Column("buffer%+d" % level, SWING, swing_case(level), ("vce_max_lo_v",), "max", 1.47, "%.4f")
     for level in LO_LEVELS
] + [Column("veb%+d" % level, SWING, swing_case(level), ("veb_max_v",), "max")
     for level in LO_LEVELS
] + [
    Column("start_pct", ("extremes",), "startup:", ("startup_error_pct",), "max", None, "%.2f"),
]

# The passives of the ends that each group runs. The extremes group runs
# start-up and twotone at the op bench's extremes, so its ends are the
# folders that it holds. The twotone then runs twice there, and the table
# takes the later run, the same simulation.
GROUPS = {"op_match": None, "twotone": None, "swing": "bcs", "feedthrough": None}


def column_named(title):
    return next(column for column in COLUMNS if column.title == title)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A figure line is "name = value", and a measure's line adds "at= place"
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*")
MISSED = re.compile(r"row (\w+), missed on the schematic: ")


def read_run(study, group, end, case, names):
    # The figures of one run, and the rows that signoff sim reports missed.
    # A run that ended with an error and missed no row did not run.
    folder = os.path.join(study, group, end, case)
    where = "%s at %s" % (case.rstrip(":"), end)
    if not os.path.isdir(folder):
        fail("no run of %s" % where)

    try:
        with open(os.path.join(folder, "status")) as stream:
            status = stream.read().strip()
        with open(os.path.join(folder, "sim.txt"), errors="replace") as stream:
            summary = stream.read().splitlines()
    except OSError as error:
        fail("run of %s: %s" % (where, error.strerror))
    missed = sorted({match.group(1) for match in map(MISSED.match, summary) if match})
    if status != "0" and not (status == "1" and missed):
        fail("run of %s ended with status %s and missed no row" % (where, status))

    logs = os.path.join(folder, "sim", "spec", case.split(":")[0])
    runs = sorted(os.listdir(logs)) if os.path.isdir(logs) else []
    if len(runs) != 1:
        fail("run of %s holds %d run folders, not one" % (where, len(runs)))

    values = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(logs, runs[0], log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as stream:
            for number, line in enumerate(stream, 1):
                match = FIGURE.fullmatch(line.rstrip("\r\n"))
                if match is None or match.group(1) not in names:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    fail("%s line %d of %s, value '%s' of %s does not parse"
                         % (log, number, where, match.group(2), match.group(1)))
                values[match.group(1)] = value

    absent = sorted(name for name in names if name not in values)
    if absent:
        fail("run of %s gives no %s" % (where, ", ".join(absent)))
    return values, missed


def group_ends(study, group):
    if group in GROUPS:
        return ends_with(GROUPS[group])
    folder = os.path.join(study, group)
    found = [end for end in ends_with() if os.path.isdir(os.path.join(folder, end))]
    if not found:
        fail("no %s runs in %s" % (group, study))
    return found


def read_study(study, groups):
    # cells[end][title] holds each column's value, missed[end] the rows that
    # signoff sim reported missed there, with the LO level of a swing run.
    cells = {end: {} for end in ends_with()}
    missed = {end: [] for end in ends_with()}
    cases = {}
    for column in COLUMNS:
        for group in column.groups:
            if group in groups:
                cases.setdefault((group, column.case), set()).update(column.figures)

    for (group, case), names in cases.items():
        setting = case.split(":")[1]
        for end in group_ends(study, group):
            values, rows = read_run(study, group, end, case, names)
            for column in COLUMNS:
                if group in column.groups and column.case == case:
                    cells[end][column.title] = max(values[name] for name in column.figures)
            for row in rows:
                label = row + ("@" + setting.split("=")[1] if setting else "")
                if label not in missed[end]:
                    missed[end].append(label)
    return cells, missed


def worst_of(cells, column, sense=None):
    # The worst value of a column and its end, the first end on a tie
    sense = sense or column.worst
    worst = None
    for end in ends_with():
        value = cells[end].get(column.title)
        if value is None:
            continue
        if worst is None or worse(sense, value, worst[0]):
            worst = (value, end)
    if worst is None:
        fail("column %s has no value" % column.title)
    return worst


# ------------------------------------------------------------------------------
# Configuration and picks
# ------------------------------------------------------------------------------
def corner_blocks(text):
    # Each [[corner]] entry of a configuration as a dict of its keys
    blocks = []
    for block in re.split(r"^\[\[", text, flags=re.M)[1:]:
        if not block.startswith("corner]]"):
            continue
        entry = {}
        for key, value in re.findall(r'^(\w+)\s*=\s*("[^"]*"|[-0-9.]+)', block, re.M):
            entry[key] = value.strip('"')
        if "name" not in entry:
            fail("a [[corner]] entry has no name")
        blocks.append(entry)
    return blocks


def write_configuration(path):
    # signoff/mixer.toml with one [[corner]] for each end that it does not
    # already hold as a kept corner. signoff takes the configuration's paths
    # from the project's root wherever it lies.
    with open(os.path.join(ROOT, "signoff", "mixer.toml")) as stream:
        text = stream.read()
    kept = [entry["name"] for entry in corner_blocks(text)]
    lines = [text.rstrip("\n"), "",
             "# " + "-" * 78,
             "# Ends of the corner space, written by studies/corner_space.py",
             "# " + "-" * 78]
    for end in ENDS:
        if end["name"] in kept:
            continue
        lines += ["[[corner]]",
                  'name    = "%s"' % end["name"],
                  'process = "%s"' % end["process"],
                  "vdd     = %.3f" % end["vdd"],
                  "temp    = %d" % end["temp"],
                  'res     = "%s"' % end["passives"],
                  'cap     = "%s"' % end["passives"],
                  'hbt     = "%s"' % end["hbt"],
                  ""]
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


def extreme_ends(study):
    # The ends of the op bench's extremes of supply and of VDD - V_E
    cells, _ = read_study(study, OP)
    picked = []
    for title in ("idd_op", "drop"):
        for sense in ("max", "min"):
            end = worst_of(cells, column_named(title), sense)[1]
            if end not in picked:
                picked.append(end)
    return picked


def swing_end(cells):
    # The end and LO level of the largest Vce of the swing runs, the first
    # on a tie
    worst = None
    for level in LO_LEVELS:
        for title in ("quad%+d" % level, "buffer%+d" % level):
            value, end = worst_of(cells, column_named(title))
            if worst is None or value > worst[0]:
                worst = (value, end, level)
    return worst[1], worst[2]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def forms(study, worst_end, worst_level):
    # Short and long swing forms at tt over the LO range, and at the worst
    # swing end, each figure with the long form's difference
    pairs = [("tt", level, "forms_tt", swing_case(level), "forms_tt") for level in LO_LEVELS]
    pairs.append((worst_end, worst_level, "swing", swing_case(worst_level), "forms_worst"))
    lines = []
    for corner, level, short_group, short_case, long_group in pairs:
        short, _ = read_run(study, short_group, corner, short_case, FORMS)
        long, _ = read_run(study, long_group, corner, short_case + "+" + LONG_FORM, FORMS)
        for name in FORMS:
            difference = long[name] - short[name]
            mark = "*" if abs(difference) > FORMS_LIMIT else " "
            lines.append("%-24s %+3d  %-10s %8.4f %8.4f %+8.4f%s"
                         % (corner, level, name, short[name], long[name], difference, mark))
    return lines


def table(study):
    cells, missed = read_study(study, OP + TWOTONE + SWING + FEEDTHROUGH)
    worst_end, worst_level = swing_end(cells)

    def cell(column, width, end):
        value = cells[end].get(column.title)
        if value is None:
            return "-".rjust(width) + " "
        return (column.form % value).rjust(width) + ("*" if column.past_plan(value) else " ")

    widths = [max(len(column.title), 7) for column in COLUMNS]
    lines = ["# Generated by studies/corner_space.py from the runs of make study-corners.",
             "# An end is MOS_VDD_TEMPERATURE_PASSIVES_NPN13G2, with res and cap together.",
             "# A star marks a value past the plan's own limit: supply over 29 mA, Vce",
             "# over 1.47 V, the quad's least Vce at -20 dBm per tone under 0.45 V, a",
             "# tail under 1.5 mA, a clamp current over 1 uA. The feedthrough runs",
             "# without mismatch. The last column names the rows that signoff sim",
             "# reported missed at the end, with the LO level of a swing run.",
             "",
             " ".join(["%-22s" % "end"] + [column.title.rjust(width) + " "
                                          for column, width in zip(COLUMNS, widths)] + ["missed"])]
    for end in ends_with():
        lines.append(" ".join(["%-22s" % end] + [cell(column, width, end)
                                                for column, width in zip(COLUMNS, widths)]
                              + [" ".join(missed[end]) or "-"]))

    lines += ["", "# Worst end of each column, and the ends past the plan's limit", ""]
    senses = [(column, column.worst) for column in COLUMNS]
    senses.insert(2, (column_named("drop"), "min"))
    for column, sense in senses:
        value, end = worst_of(cells, column, sense)
        counted = [other for other in ends_with() if column.title in cells[other]]
        past = sum(column.past_plan(cells[other][column.title]) for other in counted)
        plan = ("%d of %d past %g" % (past, len(counted), column.plan)
                if column.plan is not None else "%d ends" % len(counted))
        lines.append("worst %-10s %-3s %10s  %-22s %s"
                     % (column.title, sense, column.form % value, end, plan))

    rows = {}
    for end in ends_with():
        for label in missed[end]:
            rows.setdefault(label, []).append(end)
    lines += ["", "# Rows that signoff sim reported missed, with their ends", ""]
    lines += ["missed %-22s %d ends" % (label, len(ends)) for label, ends in sorted(rows.items())]
    if not rows:
        lines.append("missed none")

    lines += ["", "# Short and long swing forms, long minus short, a star past 10 mV", ""]
    lines += forms(study, worst_end, worst_level)
    return lines


# ------------------------------------------------------------------------------
# Kept corners
# ------------------------------------------------------------------------------
# Each row that missed at an end before the mend keeps the worst end of its
# columns in the table as a [[corner]] of the configuration.
KEPT_ROWS = (("supply_current", ("idd_2t",)),
             ("vce_max", tuple("%s%+d" % (device, level)
                               for device in ("quad", "buffer") for level in LO_LEVELS)))


def read_table(path):
    # cells[end][title] from a table that this script wrote
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        fail("table %s: %s" % (path, error.strerror))
    start = next((number for number, line in enumerate(lines) if line.startswith("end ")), None)
    if start is None:
        fail("table %s has no header line" % path)
    header = lines[start].split()
    titles = [column.title for column in COLUMNS]
    if header[1:len(titles) + 1] != titles:
        fail("table %s has columns other than this script's" % path)

    # The rows run from the header to the first empty line
    cells = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = line.split()
        if not fields:
            break
        if fields[0] not in ends_with():
            fail("table %s line %d names no end" % (path, number))
        if len(fields) < len(titles) + 2:
            fail("table %s line %d has %d fields" % (path, number, len(fields)))
        cells[fields[0]] = {}
        for title, field in zip(titles, fields[1:]):
            if field == "-":
                continue
            try:
                value = float(field.rstrip("*"))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail("table %s line %d, value '%s' of %s does not parse"
                     % (path, number, field, title))
            cells[fields[0]][title] = value
    absent = [end for end in ends_with() if end not in cells]
    if absent:
        fail("table %s has no row of %s" % (path, ", ".join(absent)))
    return cells


CORNER_KEYS = {"process": "process", "vdd": "vdd", "temp": "temp", "res": "passives",
               "cap": "passives", "hbt": "hbt"}


def check_corner(entry):
    # A kept corner's keys must be those of the end its name gives
    end = next(end for end in ENDS if end["name"] == entry["name"])
    for key, field in CORNER_KEYS.items():
        if key not in entry:
            return "%s has no %s" % (entry["name"], key)
        wanted = end[field]
        given = entry[key]
        if isinstance(wanted, str):
            same = given == wanted
        else:
            try:
                same = abs(float(given) - wanted) < 1e-9
            except ValueError:
                same = False
        if not same:
            return "%s has %s %s, not %s" % (entry["name"], key, given, wanted)
    return None


def kept_corners(table_path, configuration):
    cells = read_table(table_path)
    try:
        with open(configuration) as stream:
            entries = [entry for entry in corner_blocks(stream.read())
                       if entry.get("name") in ends_with()]
    except OSError as error:
        fail("configuration %s: %s" % (configuration, error.strerror))
    kept = [entry["name"] for entry in entries]

    lines, wanted = [], []
    faults = [fault for fault in map(check_corner, entries) if fault]
    for row, titles in KEPT_ROWS:
        worst = None
        for title in titles:
            column = column_named(title)
            value, end = worst_of(cells, column)
            if worst is None or value > worst[0]:
                worst = (value, end, title)
        column = column_named(worst[2])
        tied = [end for end in ends_with() if end != worst[1]
                and any(cells[end].get(title) == worst[0] for title in titles)]
        wanted.append(worst[1])
        if worst[1] not in kept:
            faults.append("%s is worst at %s, which is not kept" % (row, worst[1]))
        if tied:
            faults.append("%s is worst at %s and, at the table's precision, at %s"
                          % (row, worst[1], ", ".join(tied)))
        if column.past_plan(worst[0]):
            faults.append("%s is past the plan's %g at its worst end %s"
                          % (row, column.plan, worst[1]))
        lines.append("%-16s %-10s %8.4f  %s" % (row, worst[2], worst[0], worst[1]))
    faults += ["%s is kept and is the worst end of no row" % end for end in kept if end not in wanted]
    if faults:
        fail("; ".join(faults))
    print("\n".join(lines))


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
parser = Parser(prog="corner_space.py")
commands = parser.add_subparsers(dest="command", required=True)
command = commands.add_parser("configuration", help="write the configuration of the ends")
command.add_argument("path")
command = commands.add_parser("ends", help="print the ends, or those of one passives corner")
command.add_argument("--passives", choices=PASSIVES)
for name, text in (("extremes", "print the ends of the op bench's extremes"),
                   ("swing", "print the worst swing end and its LO level"),
                   ("table", "print the table of the study")):
    command = commands.add_parser(name, help=text)
    command.add_argument("study", help="folder of the study's runs")
    if name == "table":
        command.add_argument("--out", help="file for the table")
command = commands.add_parser("kept", help="check the kept corners against a table")
command.add_argument("table", help="table that the table command wrote")
command.add_argument("configuration", help="configuration that holds the kept corners")
arguments = parser.parse_args()

if arguments.command == "configuration":
    write_configuration(arguments.path)
elif arguments.command == "ends":
    print(" ".join(ends_with(arguments.passives)))
elif arguments.command == "kept":
    kept_corners(arguments.table, arguments.configuration)
else:
    if not os.path.isdir(arguments.study):
        fail("folder %s does not exist" % arguments.study)
    if arguments.command == "extremes":
        print(" ".join(extreme_ends(arguments.study)))
    elif arguments.command == "swing":
        print("%s %d" % swing_end(read_study(arguments.study, SWING)[0]))
    else:
        lines = table(arguments.study)
        print("\n".join(lines))
        if arguments.out:
            with open(arguments.out, "w") as stream:
                stream.write("\n".join(lines) + "\n")
