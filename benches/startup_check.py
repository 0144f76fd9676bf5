# ==============================================================================
# startup_check.py          reference currents after the supply ramp
# ==============================================================================
import numpy

from post_common import Parser, fail, read_record, run_folder

COLUMNS   = ("time", "core", "held", "ctat", "ctat_held", "supply", "idd")
LIMIT_PCT = 10.0
SETTLED   = 1e-3


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
parser = Parser(prog="startup_check.py")
parser.add_argument("folder", nargs="?")
arguments = parser.parse_args()

folder = run_folder(arguments.folder)

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
record = read_record(folder, "startup.dat", COLUMNS)
time = record["time"]
if numpy.any(numpy.diff(time) <= 0):
    fail("startup.dat has a time that does not rise")

# ------------------------------------------------------------------------------
# Ramp end and deviation
# ------------------------------------------------------------------------------
# The ramp ends where the supply first comes within 0.1 % of its last value,
# and the run must go on past that point.
supply = record["supply"]
final = supply[-1]
if final <= 0:
    fail("supply ends at %g V, not above 0" % final)
reached = numpy.nonzero(numpy.abs(supply - final) <= SETTLED * final)[0]
start = reached[0]
if start == len(time) - 1:
    fail("the run ends where the supply ramp ends, at %g s" % time[start])
if numpy.any(numpy.abs(supply[start:] - final) > SETTLED * final):
    fail("the supply leaves its last value after %g s" % time[start])


def settled(current, held):
    held = record[held]
    if numpy.max(held) != numpy.min(held):
        fail("startup.dat gives more than one operating-point value of %s" % current)
    reference = held[0]
    if reference <= 0:
        fail("operating-point %s current of %g uA is not positive" % (current, reference))
    after = record[current][start:]
    return reference, after, numpy.abs(after - reference) / reference * 100


reference, core, deviation = settled("core", "held")
ctat_reference, ctat, ctat_deviation = settled("ctat", "ctat_held")

# The worse of the two cores is judged
worst_core = deviation if numpy.max(deviation) >= numpy.max(ctat_deviation) else ctat_deviation
worst = int(numpy.argmax(worst_core))

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
print("startup_ramp_end_s = %.4g" % time[start])
print("startup_ref_op_ua = %.4f" % reference)
print("startup_ref_end_ua = %.4f" % core[-1])
print("startup_ctat_op_ua = %.4f" % ctat_reference)
print("startup_ctat_end_ua = %.4f" % ctat[-1])
print("startup_ptat_error_pct = %.4f" % numpy.max(deviation))
print("startup_ctat_error_pct = %.4f" % numpy.max(ctat_deviation))
print("startup_error_pct = %.4f" % worst_core[worst])
print("startup_error_at_s = %.4g" % time[start + worst])
print("startup_idd_peak_ma = %.4f" % numpy.max(record["idd"]))
print("startup_ok = %d" % (worst_core[worst] <= LIMIT_PCT))
