# ==============================================================================
# twotone_fit.py          two-tone IM3, IIP3 and slopes from a sweep
# ==============================================================================
import math
import os
import re

import numpy

from post_common import Parser, coherent_bins, fail, read_record, run_folder, spectrum, window_steps

COLUMNS          = ("time", "iout", "vin")
PORT_OHM         = 50.0
QUAD_FACTOR      = 0.953
SAMPLES_PER_TURN = 8


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
parser = Parser(prog="twotone_fit.py")
parser.add_argument("folder", nargs="?")
parser.add_argument("--f1",         type=float, default=100e6)
parser.add_argument("--f2",         type=float, default=120e6)
parser.add_argument("--window",     type=float, default=50e-9)
parser.add_argument("--design",     type=float, default=-20)
parser.add_argument("--slope-from", type=float, default=-40)
parser.add_argument("--slope-to",   type=float, default=-20)
parser.add_argument("--load",       type=float, default=124)
arguments = parser.parse_args()

for option in ("f1", "f2", "window", "design", "slope_from", "slope_to", "load"):
    if not math.isfinite(getattr(arguments, option)):
        fail("--%s is not a finite number" % option.replace("_", "-"))
if arguments.window <= 0:
    fail("--window must be positive")
if arguments.load <= 0:
    fail("--load must be positive")

folder = run_folder(arguments.folder)

# ------------------------------------------------------------------------------
# Tones and window
# ------------------------------------------------------------------------------
f1 = arguments.f1
f2 = arguments.f2
window = arguments.window

if f1 == f2:
    fail("f1 and f2 are both %g Hz" % f1)

frequencies = {
    "f1":     f1,
    "f2":     f2,
    "2f1-f2": 2 * f1 - f2,
    "2f2-f1": 2 * f2 - f1,
}

bins = coherent_bins(frequencies, window)

highest = max(frequencies.values())

# ------------------------------------------------------------------------------
# Tones files
# ------------------------------------------------------------------------------
file_name = re.compile(r"tones_([mp])([0-9]+)\.dat")

files = {}
for name in sorted(os.listdir(folder)):
    if not (name.startswith("tones_") and name.endswith(".dat")):
        continue
    match = file_name.fullmatch(name)
    if match is None:
        fail("no level can be read from the file name %s" % name)
    level = int(match.group(2)) * (-1 if match.group(1) == "m" else 1)
    if level in files:
        fail("two files for %d dBm, %s and %s" % (level, files[level][1], name))
    files[level] = (match.group(1) + match.group(2), name)

if not files:
    fail("no tones_*.dat files in %s" % folder)
if arguments.design not in files:
    fail("no tones file for the design level %g dBm in %s" % (arguments.design, folder))


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def measure(name):
    record = read_record(folder, name, COLUMNS)
    time = record["time"]
    count = window_steps(name, time, window, highest, SAMPLES_PER_TURN)[1]
    # linearize extrapolates the first sample of a record that starts after
    # time 0, so the window begins at the second sample.
    if len(time) < 1 + count:
        fail("%s holds %d samples, shorter than the window of %d and a leading step"
             % (name, len(time), count))

    # The window's cycle count only tests the options. Tones off f1 or f2 in
    # the record show as a vin that does not repeat one window later, so that
    # is checked wherever the record runs past the window.
    vin = record["vin"][1:]
    overlap = min(len(vin) - count, count)
    if overlap > 0:
        drift = numpy.max(numpy.abs(vin[count:count + overlap] - vin[:overlap]))
        if drift > 0.01 * numpy.max(numpy.abs(vin[:count])):
            fail("%s has a vin that does not repeat after the window, its tones "
                 "are off f1 and f2 or not settled" % name)

    spectra = {}
    for column in ("iout", "vin"):
        amplitude, floor = spectrum(record[column][1:1 + count])
        spectra[column] = ({key: amplitude[index] for key, index in bins.items()}, floor)

    iout, iout_floor = spectra["iout"]
    vin, vin_floor = spectra["vin"]

    for key in ("f1", "f2"):
        if iout[key] <= iout_floor:
            fail("%s has no output current at %s, the fundamental is zero" % (name, key))
        if vin[key] <= vin_floor:
            fail("%s has no input voltage at %s" % (name, key))
    im3 = max(iout["2f1-f2"], iout["2f2-f1"])
    if im3 <= iout_floor:
        fail("%s has no IM3 above the record's resolution, the IM3 is zero" % name)

    return {
        "fundamental": (iout["f1"] + iout["f2"]) / 2,
        "im3":         im3,
        "vin":         (vin["f1"] + vin["f2"]) / 2,
    }


results = {level: measure(name) for level, (tag, name) in sorted(files.items())}

# ------------------------------------------------------------------------------
# Design level
# ------------------------------------------------------------------------------
design = results[arguments.design]
gm = design["fundamental"] / design["vin"]
im3_dbc = 20 * math.log10(design["im3"] / design["fundamental"])
iip3 = arguments.design - im3_dbc / 2

# The output estimate takes the quad as an ideal commutator, 2 / pi, scaled
# by QUAD_FACTOR, into the load in parallel with the 50 ohm port. The factor
# is the quad's 0.42 dB loss against 2 / pi at slow_hot, from the runs of
# the landed quad (design review of the mixer plan, section 5).
load = arguments.load * PORT_OHM / (arguments.load + PORT_OHM)
oip3 = iip3 + 20 * math.log10(2 / math.pi * gm * load * QUAD_FACTOR)

# ------------------------------------------------------------------------------
# Slopes
# ------------------------------------------------------------------------------
inside = [level for level in sorted(results)
          if arguments.slope_from <= level <= arguments.slope_to]
if len(inside) < 3:
    fail("%d levels lie from %g to %g dBm, fewer than 3 for a slope"
         % (len(inside), arguments.slope_from, arguments.slope_to))


def slope(key):
    decibels = [20 * math.log10(results[level][key]) for level in inside]
    return numpy.polyfit(numpy.array(inside, dtype=float), decibels, 1)[0]


fundamental_slope = slope("fundamental")
im3_slope = slope("im3")
slope_ok = abs(im3_slope - 3) <= 0.3 and abs(fundamental_slope - 1) <= 0.1

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
figures = [
    ("gm_gm_ms",        "%.6g" % (gm * 1e3)),
    ("gm_im3_dbc",      "%.4f" % im3_dbc),
    ("gm_iip3_dbm",     "%.4f" % iip3),
    ("gm_oip3_est_dbm", "%.4f" % oip3),
    ("gm_fund_slope",   "%.4f" % fundamental_slope),
    ("gm_im3_slope",    "%.4f" % im3_slope),
    ("gm_slope_ok",     "%d" % slope_ok),
]
for level, (tag, name) in sorted(files.items()):
    result = results[level]
    figures.append(("gm_im3_dbc_at_" + tag,
                    "%.4f" % (20 * math.log10(result["im3"] / result["fundamental"]))))

for name, value in figures:
    print("%s = %s" % (name, value))
