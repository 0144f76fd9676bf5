# ==============================================================================
# swing_check.py          npn13G2 voltage extremes, Y swing, tails, clamps
# ==============================================================================
import numpy

from post_common import (BUFFER, QUAD, Parser, collector_emitter, fail, read_log, run_folder,
                         window_record)

SETTINGS = ("tone_f1_hz", "tone_f2_hz", "lo_hz", "window_s")
NODES    = ("rfp", "rfn", "ep", "en", "qp", "qn", "eb", "bp", "bn", "yp", "yn",
            "tail_p", "tail_n", "clamp_p", "clamp_n")


# ------------------------------------------------------------------------------
# Arguments and record
# ------------------------------------------------------------------------------
parser = Parser(prog="swing_check.py")
parser.add_argument("folder", nargs="?")
arguments = parser.parse_args()

folder = run_folder(arguments.folder)
settings = read_log(folder, SETTINGS)
window = settings["window_s"]
lo = settings["lo_hz"]
if window <= 0:
    fail("window_s of %g is not positive" % window)
if lo <= 0:
    fail("lo_hz of %g is not positive" % lo)

highest = lo + max(settings["tone_f1_hz"], settings["tone_f2_hz"])
nodes = window_record(folder, "swing.dat", NODES, window, lo, highest, ())

# ------------------------------------------------------------------------------
# Extremes over the window
# ------------------------------------------------------------------------------
quad = collector_emitter(nodes, QUAD)
buffer = collector_emitter(nodes, BUFFER)

quad_largest = max(numpy.max(vce) for vce in quad.values())
buffer_largest = max(numpy.max(vce) for vce in buffer.values())
quad_least = min(numpy.min(vce) for vce in quad.values())
buffer_least = min(numpy.min(vce) for vce in buffer.values())

# Reverse base-emitter bias, V_E - V_B, of every device
devices = list(QUAD.values()) + list(BUFFER.values())
reverse = max(numpy.max(nodes[e] - nodes[b]) for c, b, e in devices)
clamp_largest = max(numpy.max(nodes[side]) for side in ("clamp_p", "clamp_n"))

# Each side of node Y swings by half its peak-to-peak excursion
y_swing = max((numpy.max(nodes[side]) - numpy.min(nodes[side])) / 2 for side in ("yp", "yn"))
tail_least = min(numpy.min(nodes[side]) for side in ("tail_p", "tail_n"))

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
figures = [
    ("vce_max_v",      "%.5f" % max(quad_largest, buffer_largest)),
    ("vce_max_quad_v", "%.5f" % quad_largest),
    ("vce_max_lo_v",   "%.5f" % buffer_largest),
    ("vce_min_quad_v", "%.5f" % quad_least),
    ("vce_min_lo_v",   "%.5f" % buffer_least),
    ("y_swing_v",      "%.5f" % y_swing),
    ("tail_min_ma",    "%.5f" % (tail_least * 1e3)),
    ("veb_max_v",      "%.5f" % reverse),
    ("clamp_max_ma",   "%.5f" % (clamp_largest * 1e3)),
]
for name, value in figures:
    print("%s = %s" % (name, value))
