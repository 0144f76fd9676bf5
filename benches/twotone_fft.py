# ==============================================================================
# twotone_fft.py          mixer gain, OIP3, quad Vce and tails
# ==============================================================================
import math

import numpy

from post_common import (QUAD, Parser, coherent_bins, collector_emitter, fail, read_log,
                         run_folder, spectrum, window_record)

SETTINGS = ("tone_f1_hz", "tone_f2_hz", "lo_hz", "window_s")


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
parser = Parser(prog="twotone_fft.py")
parser.add_argument("folder", nargs="?")
parser.add_argument("--load", type=float, default=100)
arguments = parser.parse_args()

if not (math.isfinite(arguments.load) and arguments.load > 0):
    fail("--load must be a positive number")

folder = run_folder(arguments.folder)

# ------------------------------------------------------------------------------
# Tones and window
# ------------------------------------------------------------------------------
settings = read_log(folder, SETTINGS)
f1 = settings["tone_f1_hz"]
f2 = settings["tone_f2_hz"]
lo = settings["lo_hz"]
window = settings["window_s"]

if window <= 0:
    fail("window_s of %g is not positive" % window)
if f1 == f2:
    fail("tone_f1_hz and tone_f2_hz are both %g Hz" % f1)

# Each sideband carries the two tones and the IM3 products at 2 f1 - f2 and
# 2 f2 - f1, named by the baseband frequency that they stand for.
frequencies = {"f1": f1, "f2": f2, "lo": lo}
for side, sign in (("usb", 1), ("lsb", -1)):
    frequencies[side + "_f1"] = lo + sign * f1
    frequencies[side + "_f2"] = lo + sign * f2
    frequencies[side + "_2f1f2"] = lo + sign * (2 * f1 - f2)
    frequencies[side + "_2f2f1"] = lo + sign * (2 * f2 - f1)

bins = coherent_bins(frequencies, window)

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
signals = window_record(folder, "twotone.dat",
                        ("vin", "vout", "rfp", "rfn", "ep", "en", "tail_p", "tail_n"),
                        window, lo, max(frequencies.values()), ("vin", "vout"))

# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
vout, floor = spectrum(signals["vout"])
vin, vin_floor = spectrum(signals["vin"])

for name in ("f1", "f2"):
    if vin[bins[name]] <= vin_floor:
        fail("twotone.dat has no input at %g Hz" % frequencies[name])

for name in ("usb_f1", "usb_f2", "lsb_f1", "lsb_f2"):
    if vout[bins[name]] <= floor:
        fail("twotone.dat has no sideband at %g Hz, the output is zero" % frequencies[name])
for name in ("usb_2f1f2", "usb_2f2f1", "lsb_2f1f2", "lsb_2f2f1"):
    if vout[bins[name]] <= floor:
        fail("twotone.dat has no IM3 at %g Hz above the record's resolution, the IM3 is zero"
             % frequencies[name])

# ------------------------------------------------------------------------------
# Gain and intercept
# ------------------------------------------------------------------------------
# Each tone's gain is its upper sideband over its own input amplitude, and
# the smaller one is the figure. Each IM3 product at 2 fa - fb rises with
# 2 Pa + Pb of its own sideband, so its intercept is (2 Pa + Pb - P_IM3) / 2.
# Both sidebands leave the mixer, so the lowest of the four intercepts is
# the figure, and the upper sideband's own is printed beside it.
def decibels(ratio):
    return 20 * math.log10(ratio)


def power_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * arguments.load) / 1e-3)


gains = [decibels(vout[bins["usb_f1"]] / vin[bins["f1"]]),
         decibels(vout[bins["usb_f2"]] / vin[bins["f2"]])]

intercepts = {}
im3 = {}
for side in ("usb", "lsb"):
    one = power_dbm(vout[bins[side + "_f1"]])
    two = power_dbm(vout[bins[side + "_f2"]])
    low = power_dbm(vout[bins[side + "_2f1f2"]])
    high = power_dbm(vout[bins[side + "_2f2f1"]])
    intercepts[side] = min((2 * one + two - low) / 2, (one + 2 * two - high) / 2)
    im3[side] = max(low - one, high - two)

tones = [power_dbm(vout[bins["usb_f1"]]), power_dbm(vout[bins["usb_f2"]])]

# The on device's floor of the plan's budget is the least quad Vce over
# the window at the stated level.
quad_least = min(numpy.min(vce) for vce in collector_emitter(signals, QUAD).values())

# A tail empties when its current over an LO period does, so each tail is
# averaged over one LO period first, which takes out the emitter nodes'
# charging at the LO rate.
per_period = int(round(len(signals["tail_p"]) / (window * lo)))
tail_least = min(numpy.min(numpy.convolve(signals[side], numpy.ones(per_period) / per_period,
                                          mode="valid"))
                 for side in ("tail_p", "tail_n"))

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
figures = [
    ("gain_db",        "%.4f" % min(gains)),
    ("oip3_dbm",       "%.4f" % min(intercepts.values())),
    ("oip3_usb_dbm",   "%.4f" % intercepts["usb"]),
    ("im3_dbc",        "%.4f" % max(im3.values())),
    ("rf_tone_dbm",    "%.4f" % min(tones)),
    ("vce_min_quad_v", "%.5f" % quad_least),
    ("tail_min_ma",    "%.5f" % (tail_least * 1e3)),
]
for name, value in figures:
    print("%s = %s" % (name, value))
