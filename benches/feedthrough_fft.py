# ==============================================================================
# feedthrough_fft.py          LO feedthrough and tail difference
# ==============================================================================
import math

import numpy

from post_common import Parser, coherent_bins, fail, read_log, run_folder, spectrum, window_record

SETTINGS = ("tone_f1_hz", "lo_hz", "window_s")
COLUMNS  = ("vout", "vin", "tail_p", "tail_n")


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
parser = Parser(prog="feedthrough_fft.py")
parser.add_argument("folder", nargs="?")
arguments = parser.parse_args()

folder = run_folder(arguments.folder)

# ------------------------------------------------------------------------------
# Tone, LO and window
# ------------------------------------------------------------------------------
settings = read_log(folder, SETTINGS)
tone = settings["tone_f1_hz"]
lo = settings["lo_hz"]
window = settings["window_s"]
if window <= 0:
    fail("window_s of %g is not positive" % window)

frequencies = {"tone": tone, "lo": lo, "usb": lo + tone, "lsb": lo - tone}
bins = coherent_bins(frequencies, window)

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
signals = window_record(folder, "feedthrough.dat", COLUMNS, window, lo,
                        max(frequencies.values()), ("vin", "vout"))

vout, floor = spectrum(signals["vout"])
vin, vin_floor = spectrum(signals["vin"])

# A sideband or tone under the record's resolution is missing. An LO line
# there cannot be told, so the run fails rather than print a figure that
# the record does not hold.
if vin[bins["tone"]] <= vin_floor:
    fail("feedthrough.dat has no input at %g Hz" % tone)
if vout[bins["usb"]] <= floor:
    fail("feedthrough.dat has no sideband at %g Hz, the output is zero" % (lo + tone))
if vout[bins["lo"]] <= floor:
    fail("feedthrough.dat has no LO line above the record's resolution, %.3g V" % floor)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The wanted sideband is the upper one. The tails' DC difference is their
# mean over the window, which holds whole cycles of the tone.
lo_ft_dbc = 20 * math.log10(vout[bins["lo"]] / vout[bins["usb"]])
tail_difference = numpy.mean(signals["tail_p"] - signals["tail_n"])

figures = [
    ("lo_ft_dbc",    "%.4f" % lo_ft_dbc),
    ("tail_diff_ma", "%.6f" % (tail_difference * 1e3)),
    ("sideband_v",   "%.6g" % vout[bins["usb"]]),
    ("tone_in_v",    "%.6g" % vin[bins["tone"]]),
]
for name, value in figures:
    print("%s = %s" % (name, value))
