# ==============================================================================
# measure_tests.py          tests of the bench post-scripts
# ==============================================================================
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWOTONE = os.path.join(ROOT, "benches", "twotone_fit.py")
NOISE   = os.path.join(ROOT, "benches", "noise_figure.py")
STARTUP = os.path.join(ROOT, "benches", "startup_check.py")
MIXER   = os.path.join(ROOT, "benches", "twotone_fft.py")
SWING   = os.path.join(ROOT, "benches", "swing_check.py")
FEED    = os.path.join(ROOT, "benches", "feedthrough_fft.py")
SPREAD  = os.path.join(ROOT, "studies", "feedthrough_spread.py")
CORNERS = os.path.join(ROOT, "studies", "corner_space.py")
BALANCE = os.path.join(ROOT, "studies", "balance.py")
REDUCE  = os.path.join(ROOT, "scripts", "reduce_netlist.py")

F1           = 100e6
F2           = 120e6
STEP         = 10e-12
WINDOW       = 50e-9
LEVELS       = range(-40, -5, 5)
SLOPE_LEVELS = range(-40, -15, 5)
DESIGN       = -20
BOLTZMANN    = 1.380649e-23

# The polynomial puts the IIP3 near +5 dBm.
G1           = 20e-3
G3           = -0.08

passed = 0
failed = 0


def report(name, reason=None):
    global passed, failed
    if reason is None:
        passed += 1
        print("pass  " + name)
    else:
        failed += 1
        print("FAIL  %s: %s" % (name, reason))


def run(script, folder=None, options=(), environment_folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if environment_folder is not None:
        environment["SIGNOFF_DIR"] = environment_folder
    command = [sys.executable, script] + ([folder] if folder else []) + list(options)
    result = subprocess.run(command, cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            found[fields[0]] = float(fields[2])
    return found


def expect_figures(name, script, folder, expected, options=(), environment_folder=None):
    status, stdout, stderr = run(script, folder, options, environment_folder)
    if status != 0:
        report(name, "status %d, %s" % (status, stderr.strip()))
        return
    found = figures(stdout)
    for figure, (value, tolerance) in expected.items():
        if figure not in found:
            report(name, "no figure " + figure)
            return
        if abs(found[figure] - value) > tolerance:
            report(name, "%s is %g, expected %g within %g"
                   % (figure, found[figure], value, tolerance))
            return
    report(name)


def expect_refusal(name, script, folder, pattern, options=(), environment_folder=None):
    status, stdout, stderr = run(script, folder, options, environment_folder)
    lines = stderr.strip().splitlines()
    if status == 0:
        report(name, "status 0, expected a refusal")
    elif stdout.strip():
        report(name, "figures printed on a refusal")
    elif len(lines) != 1:
        report(name, "message of %d lines, expected one" % len(lines))
    elif pattern not in lines[0]:
        report(name, "message '%s' lacks '%s'" % (lines[0], pattern))
    else:
        report(name)


# ------------------------------------------------------------------------------
# Two-tone records
# ------------------------------------------------------------------------------
# A level is the power available per tone. The records take vin's amplitude
# per tone as sqrt(2 P 50), the voltage that a matched 50 ohm port sets across
# its load. The script reads vin from the record, so this choice only sets
# where each level sits on the polynomial.
def amplitude(level):
    return math.sqrt(2 * 1e-3 * 10 ** (level / 10) * 50)


def tag(level):
    return ("m%02d" if level < 0 else "p%02d") % abs(level)


def tone(frequency, time):
    return numpy.cos(2 * math.pi * frequency * time)


def no_extra(level, time):
    return 0


def write_record(path, time, iout, vin, header="time iout vin"):
    numpy.savetxt(path, numpy.column_stack([time, iout, vin]),
                  fmt="% .8e", header=header, comments="")


def sweep(folder, g1=G1, g3=G3, extra=no_extra, levels=LEVELS,
          f2=F2, step=STEP, stop=WINDOW):
    # The record runs 0.5 ns past the window, as the deck writes it.
    time = numpy.arange(int(round((stop + 0.5e-9) / step)) + 1) * step
    for level in levels:
        vin = amplitude(level) * (tone(F1, time) + tone(f2, time))
        iout = g1 * vin + g3 * vin ** 3 + extra(level, time)
        write_record(os.path.join(folder, "tones_%s.dat" % tag(level)), time, iout, vin)


def closed_form(level):
    a = amplitude(level)
    return G1 * a + 9 / 4 * G3 * a ** 3, 3 / 4 * abs(G3) * a ** 3


def fitted_slope(amplitudes):
    decibels = [20 * math.log10(value) for value in amplitudes]
    return numpy.polyfit(numpy.array(SLOPE_LEVELS, dtype=float), decibels, 1)[0]


def solve(target, slope_of):
    # slope_of(c) moves monotonically away from slope_of(0) as c grows.
    rising = slope_of(1e-30) < target
    low, high = 0.0, 1e-12
    while (slope_of(high) < target) == rising:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if (slope_of(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


scratch_folder = tempfile.TemporaryDirectory(prefix="measure_tests_")
scratch = scratch_folder.name


def folder_for(name):
    path = os.path.join(scratch, name)
    os.mkdir(path)
    return path


# ------------------------------------------------------------------------------
# Two-tone figures
# ------------------------------------------------------------------------------
fundamental, im3 = closed_form(DESIGN)
im3_dbc = 20 * math.log10(im3 / fundamental)
iip3 = DESIGN - im3_dbc / 2
gm = fundamental / amplitude(DESIGN)
oip3 = iip3 + 20 * math.log10(2 / math.pi * gm * (124 * 50 / 174) * 0.953)

folder = folder_for("polynomial")
sweep(folder)
expect_figures("twotone_iip3", TWOTONE, folder, {"gm_iip3_dbm": (iip3, 0.1)})
expect_figures("twotone_gm", TWOTONE, folder, {"gm_gm_ms": (gm * 1e3, gm * 1e3 * 1e-3)})
expect_figures("twotone_im3_dbc", TWOTONE, folder, {"gm_im3_dbc": (im3_dbc, 0.01)})
expect_figures("twotone_oip3_est", TWOTONE, folder, {"gm_oip3_est_dbm": (oip3, 0.1)})
expect_figures("twotone_slopes", TWOTONE, folder, {
    "gm_fund_slope": (fitted_slope([closed_form(level)[0] for level in SLOPE_LEVELS]), 0.001),
    "gm_im3_slope":  (3, 0.001),
    "gm_slope_ok":   (1, 0),
})

expected = {}
for level in LEVELS:
    level_fundamental, level_im3 = closed_form(level)
    expected["gm_im3_dbc_at_" + tag(level)] = (20 * math.log10(level_im3 / level_fundamental), 0.01)
expect_figures("twotone_every_level", TWOTONE, folder, expected)
expect_figures("twotone_environment_folder", TWOTONE, None,
               {"gm_iip3_dbm": (iip3, 0.1)}, environment_folder=folder)
expect_figures("twotone_argument_wins", TWOTONE, folder,
               {"gm_iip3_dbm": (iip3, 0.1)}, environment_folder=folder_for("elsewhere"))

# ------------------------------------------------------------------------------
# Slope bands
# ------------------------------------------------------------------------------
# A term c A^power added at the IM3 or the fundamental frequencies bends the
# fitted slope. Power 5 lifts the IM3 slope and power 1 lowers it, power 3
# lifts the fundamental slope and power 0 lowers it. c is solved so that the
# closed-form slope over -40 to -20 dBm lands on the target.
def bent_im3(power, c):
    return [closed_form(level)[1] + c * amplitude(level) ** power for level in SLOPE_LEVELS]


def bent_fundamental(power, c):
    return [closed_form(level)[0] + c * amplitude(level) ** power for level in SLOPE_LEVELS]


def slope_case(name, target, power, on_im3, slope_ok):
    if on_im3:
        c = solve(target, lambda c: fitted_slope(bent_im3(power, c)))
        sign = math.copysign(1, G3)

        def extra(level, time):
            return sign * c * amplitude(level) ** power * (
                tone(2 * F1 - F2, time) + tone(2 * F2 - F1, time))
        figure = "gm_im3_slope"
    else:
        c = solve(target, lambda c: fitted_slope(bent_fundamental(power, c)))

        def extra(level, time):
            return c * amplitude(level) ** power * (tone(F1, time) + tone(F2, time))
        figure = "gm_fund_slope"

    folder = folder_for(name)
    sweep(folder, extra=extra)
    expect_figures(name, TWOTONE, folder, {figure: (target, 0.002), "gm_slope_ok": (slope_ok, 0)})


slope_case("twotone_im3_slope_3p31", 3.31, 5, True,  0)
slope_case("twotone_im3_slope_3p29", 3.29, 5, True,  1)
slope_case("twotone_im3_slope_2p71", 2.71, 1, True,  1)
slope_case("twotone_im3_slope_2p69", 2.69, 1, True,  0)
slope_case("twotone_im3_slope_2p9",  2.90, 1, True,  1)
slope_case("twotone_fund_slope_1p11", 1.11, 3, False, 0)
slope_case("twotone_fund_slope_1p09", 1.09, 3, False, 1)
slope_case("twotone_fund_slope_0p91", 0.91, 0, False, 1)
slope_case("twotone_fund_slope_0p89", 0.89, 0, False, 0)

# ------------------------------------------------------------------------------
# Unequal IM3 products
# ------------------------------------------------------------------------------
# Doubling one product in phase with the cubic term makes it the worse one,
# at twice the closed-form IM3.
worse_dbc = 20 * math.log10(2 * im3 / fundamental)
for name, frequency in (("twotone_lower_product_larger", 2 * F1 - F2),
                        ("twotone_upper_product_larger", 2 * F2 - F1)):
    folder = folder_for(name)
    sweep(folder, extra=lambda level, time, frequency=frequency:
          3 / 4 * G3 * amplitude(level) ** 3 * tone(frequency, time))
    expect_figures(name, TWOTONE, folder, {"gm_im3_dbc": (worse_dbc, 0.01)})

# ------------------------------------------------------------------------------
# Two-tone refusals
# ------------------------------------------------------------------------------
folder = folder_for("off_tone")
sweep(folder, f2=121e6)
expect_refusal("twotone_tone_off_bin", TWOTONE, folder, "does not repeat")
expect_refusal("twotone_window_not_coherent", TWOTONE, folder, "not coherent",
               options=["--f2", "121e6"])

folder = folder_for("short")
sweep(folder, stop=40e-9)
expect_refusal("twotone_record_short", TWOTONE, folder, "shorter than the window")

folder = folder_for("coarse")
sweep(folder, step=1e-9)
expect_refusal("twotone_few_samples", TWOTONE, folder, "samples per period")

folder = folder_for("no_design")
sweep(folder, levels=[level for level in LEVELS if level != DESIGN])
expect_refusal("twotone_no_design_file", TWOTONE, folder, "design level")

expect_refusal("twotone_empty_folder", TWOTONE, folder_for("empty"), "no tones_")
expect_refusal("twotone_missing_folder", TWOTONE, os.path.join(scratch, "absent"),
               "does not exist")
expect_refusal("twotone_no_folder", TWOTONE, None, "no run folder")

def edited_sweep(name, file_name, edit):
    folder = folder_for(name)
    sweep(folder)
    path = os.path.join(folder, file_name)
    with open(path) as stream:
        lines = stream.readlines()
    edit(lines)
    with open(path, "w") as stream:
        stream.writelines(lines)
    return folder


def wild_first_sample(lines):
    fields = lines[1].split()
    lines[1] = " ".join([fields[0], "1.0e+01", "-1.0e+01"]) + "\n"


def garble(lines):
    lines[100] = lines[100].replace("e-", "x-", 1)


def shorten(lines):
    lines[100] = " ".join(lines[100].split()[:2]) + "\n"


def skip_sample(lines):
    del lines[2000]


folder = edited_sweep("wild_first", "tones_m20.dat", wild_first_sample)
expect_figures("twotone_first_sample_unused", TWOTONE, folder, {"gm_iip3_dbm": (iip3, 0.1)})

folder = edited_sweep("garbled", "tones_m30.dat", garble)
expect_refusal("twotone_garbled_row", TWOTONE, folder, "line 101 is not numeric")

folder = edited_sweep("short_row", "tones_m30.dat", shorten)
expect_refusal("twotone_short_row", TWOTONE, folder, "has 2 fields for 3 columns")

folder = folder_for("missing_column")
sweep(folder)
time = numpy.arange(5001) * STEP
write_record(os.path.join(folder, "tones_m25.dat"), time, time, time, header="time iout vout")
expect_refusal("twotone_missing_column", TWOTONE, folder, "has no column vin")

folder = folder_for("empty_file")
sweep(folder)
open(os.path.join(folder, "tones_m15.dat"), "w").close()
expect_refusal("twotone_empty_file", TWOTONE, folder, "is empty")

folder = edited_sweep("uneven_step", "tones_m35.dat", skip_sample)
expect_refusal("twotone_uneven_step", TWOTONE, folder, "no uniform time step")

folder = folder_for("linear")
sweep(folder, g3=0)
expect_refusal("twotone_zero_im3", TWOTONE, folder, "IM3 is zero")

folder = folder_for("silent")
sweep(folder, g1=0, g3=0)
expect_refusal("twotone_zero_fundamental", TWOTONE, folder, "fundamental is zero")

folder = folder_for("two_slope_levels")
sweep(folder, levels=[-40, -20, -10])
expect_refusal("twotone_two_slope_levels", TWOTONE, folder, "fewer than 3")

# ------------------------------------------------------------------------------
# Record edits
# ------------------------------------------------------------------------------
# Edits of a record's lines, the header first, for the refusal cases
def renamed_column(old, new):
    return lambda lines: [lines[0].replace(old, new)] + lines[1:]


def garbled_line(index):
    return lambda lines: lines[:index] + [lines[index].replace("e", "x", 1)] + lines[index + 1:]


def shortened_line(index, fields):
    return lambda lines: lines[:index] + [" ".join(lines[index].split()[:fields])] + lines[index + 1:]


def emptied(lines):
    return []


# ------------------------------------------------------------------------------
# Mixer two-tone records
# ------------------------------------------------------------------------------
# The records hold vin and vout as sums of tones on the bench's grid, 100 and
# 120 MHz at the pins and their products around a 5 GHz LO, with run.log
# lines as the deck prints them. By hand, a sideband of gain G from a tone
# of amplitude A carries 10 log((G A)^2 / (2 x 100 ohm) / 1 mW) dBm, and an
# IM3 product c below its tone gives an intercept c / 2 above the tone.
LO          = 5e9
MIXER_STEP  = 10e-12
MIXER_START = 10e-9
TONE        = math.sqrt(8 * 100 * 1e-5) / 2
WINDOW_STEPS = int(round(WINDOW / MIXER_STEP))
LO_STEPS     = int(round(1 / (LO * MIXER_STEP)))


def mixer_log(folder, f1=F1, f2=F2, lo=LO, window=WINDOW, skip=None):
    lines = ["Circuit: twotone on a record",
             "tone_level_dbm = -20",
             "tone_f1_hz = %.10g" % f1,
             "tone_f2_hz = %.10g" % f2,
             "lo_hz = %.10g" % lo,
             "window_s = %.10g" % window]
    lines = [line for line in lines if skip is None or not line.startswith(skip + " ")]
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def finished_record(folder, file_name, lines, edit, log):
    # Applies the case's edit, writes the record and the case's run.log
    if edit is not None:
        lines = edit(lines)
    with open(os.path.join(folder, file_name), "w") as stream:
        stream.write("\n".join(lines) + "\n")
    log(folder)
    return folder


# The quad's collectors rest 1.1 V over its emitters in the two-tone records,
# and its tails carry 5 mA each
MIXER_QUAD = {"rfp": 2.8, "rfn": 2.8, "ep": 1.7, "en": 1.7, "tail_p": 5e-3, "tail_n": 5e-3}


def mixer_record(name, usb=(1.3, 1.3), lsb=None, im3=(1e-3, 1e-3), lsb_im3=None,
                 f1=F1, f2=F2, lo=LO, step=MIXER_STEP, samples=None, log=None, edit=None,
                 moves=(), ripple=0.0):
    # usb and lsb are the gains of the two tones' sidebands, im3 and lsb_im3
    # the products at 2 f1 - f2 and 2 f2 - f1 over the tone beside each, all
    # as ratios. moves holds (node, sample, level) for the quad's nodes,
    # sample counted from the window's start. The record starts a step
    # before the window and runs one LO period past it.
    folder = folder_for(name)
    lsb = usb if lsb is None else lsb
    lsb_im3 = im3 if lsb_im3 is None else lsb_im3
    if samples is None:
        samples = 1 + int(round(WINDOW / step)) + int(math.ceil(1 / (lo * step) - 1e-6))
    time = MIXER_START + numpy.arange(samples) * step - step
    vin = TONE * (tone(f1, time) + tone(f2, time))
    vout = 1e-3 * TONE * tone(lo, time) + usb[0] * TONE / 3 * tone(3 * lo + f1, time)
    for gains, products, sign in ((usb, im3, 1), (lsb, lsb_im3, -1)):
        vout = vout + TONE * (gains[0] * tone(lo + sign * f1, time)
                              + gains[1] * tone(lo + sign * f2, time)
                              + products[0] * gains[0] * tone(lo + sign * (2 * f1 - f2), time)
                              + products[1] * gains[1] * tone(lo + sign * (2 * f2 - f1), time))
    quad = {node: numpy.full(samples, level) for node, level in MIXER_QUAD.items()}
    for node, sample, level in moves:
        quad[node][1 + sample] = level
    quad["tail_p"] = quad["tail_p"] + ripple * tone(lo, time)
    columns = [time, vout, vin] + [quad[node] for node in MIXER_QUAD]
    lines = ["time vout vin " + " ".join(MIXER_QUAD)] + [
        " ".join("%.10e" % value for value in row) for row in zip(*columns)]
    return finished_record(folder, "twotone.dat", lines, edit, log or mixer_log)


def tone_dbm(gain):
    return 10 * math.log10((gain * TONE) ** 2 / 200 / 1e-3)


def intercept(gains, products):
    one, two = tone_dbm(gains[0]), tone_dbm(gains[1])
    low, high = tone_dbm(gains[0] * products[0]), tone_dbm(gains[1] * products[1])
    return min((2 * one + two - low) / 2, (one + 2 * two - high) / 2)


def expect_mixer(name, folder, usb=(1.3, 1.3), lsb=None, im3=(1e-3, 1e-3), lsb_im3=None,
                 tolerance=0.01):
    lsb = usb if lsb is None else lsb
    lsb_im3 = im3 if lsb_im3 is None else lsb_im3
    expected = {
        "gain_db":      min(20 * math.log10(gain) for gain in usb),
        "oip3_dbm":     min(intercept(usb, im3), intercept(lsb, lsb_im3)),
        "oip3_usb_dbm": intercept(usb, im3),
        "im3_dbc":      max(20 * math.log10(ratio) for ratio in im3 + lsb_im3),
        "rf_tone_dbm":  min(tone_dbm(gain) for gain in usb),
        "vce_min_quad_v": 1.1,
        "tail_min_ma":  5.0,
    }
    expect_figures(name, MIXER, folder,
                   {figure: (value, tolerance) for figure, value in expected.items()})


# By hand for the first case: G = 1.3 gives 2.2789 dB and, with A =
# 44.721 mV, 10 log((0.058138)^2 / 0.2) = -17.7211 dBm per tone. IM3 at
# -60 dBc puts the intercept 30 dB above, at 12.2789 dBm.
folder = mixer_record("mixer_hand")
expect_figures("mixer_hand_case", MIXER, folder, {
    "gain_db":      (2.2789, 1e-3),
    "oip3_dbm":     (12.2789, 1e-3),
    "oip3_usb_dbm": (12.2789, 1e-3),
    "im3_dbc":      (-60.0, 1e-3),
    "rf_tone_dbm":  (-17.7211, 1e-3),
    "vce_min_quad_v": (1.1, 1e-6),
    "tail_min_ma":  (5.0, 1e-6),
})
expect_mixer("mixer_formula_case", folder)
expect_figures("mixer_environment_folder", MIXER, None,
               {"gain_db": (2.2789, 1e-3)}, environment_folder=folder)

# Just past and just inside the gain row's 0 dB and the intercept row's
# +8 dBm, which the printed figures must land on the right side of.
for name, gain in (("mixer_gain_just_below_limit", 10 ** (-0.02 / 20)),
                   ("mixer_gain_just_above_limit", 10 ** (0.02 / 20))):
    expect_mixer(name, mixer_record(name, usb=(gain, gain)), usb=(gain, gain), tolerance=0.005)

for name, target in (("mixer_oip3_just_below_limit", 7.98),
                     ("mixer_oip3_just_above_limit", 8.02)):
    ratio = 10 ** ((2 * (tone_dbm(1.3) - target)) / 20)
    expect_mixer(name, mixer_record(name, im3=(ratio, ratio)), im3=(ratio, ratio), tolerance=0.005)

# The gain is the upper sideband's whichever sideband is larger
for name, usb, lsb in (("mixer_lower_sideband_larger", (1.1, 1.1), (1.6, 1.6)),
                       ("mixer_upper_sideband_larger", (1.6, 1.6), (1.1, 1.1))):
    expect_mixer(name, mixer_record(name, usb=usb, lsb=lsb), usb=usb, lsb=lsb)

# The smaller tone gain and the worse IM3 product are taken, on either side
for name, usb in (("mixer_first_tone_weaker", (1.1, 1.5)),
                  ("mixer_second_tone_weaker", (1.5, 1.1))):
    expect_mixer(name, mixer_record(name, usb=usb), usb=usb)

for name, im3 in (("mixer_lower_product_worse", (3e-3, 1e-3)),
                  ("mixer_upper_product_worse", (1e-3, 3e-3))):
    expect_mixer(name, mixer_record(name, im3=im3), im3=im3)

for name, im3, lsb_im3 in (("mixer_lower_sideband_im3_worse", (1e-3, 1e-3), (1e-3, 3e-3)),
                           ("mixer_upper_sideband_im3_worse", (1e-3, 3e-3), (1e-3, 1e-3))):
    expect_mixer(name, mixer_record(name, im3=im3, lsb_im3=lsb_im3), im3=im3, lsb_im3=lsb_im3)

# The least quad Vce on q1, then on q4, just past and just within the
# plan's 0.45 V floor, and samples outside the window, which do not count
def expect_quad_least(name, moves, least):
    expect_figures(name, MIXER, mixer_record(name, moves=moves),
                   {"vce_min_quad_v": (least, 1e-6), "gain_db": (2.2789, 1e-3)})


expect_quad_least("mixer_quad_least_on_q1", [("rfp", 100, 2.3), ("en", 200, 1.9)], 0.6)
expect_quad_least("mixer_quad_least_on_q4", [("rfp", 100, 2.4), ("en", 200, 2.1)], 0.7)
expect_quad_least("mixer_quad_just_under_floor", [("ep", 300, 2.3501)], 0.4499)
expect_quad_least("mixer_quad_just_over_floor", [("ep", 300, 2.3499)], 0.4501)
expect_quad_least("mixer_quad_leading_unused", [("rfn", -1, 0.0)], 1.1)
expect_quad_least("mixer_quad_trailing_unused", [("rfn", WINDOW_STEPS + 3, 0.0)], 1.1)
expect_refusal("mixer_quad_missing_emitter", MIXER,
               mixer_record("mixer_quad_missing_emitter", edit=renamed_column(" en", " em")),
               "has no column en")

# The least tail on either side, each over one LO period of 20 samples, so
# that by hand a single sample 2 mA low takes the tail to 4.9 mA and one 1
# mA low to 4.95 mA. A ripple of 4 mA at the LO rate averages out, and
# samples outside the window do not count.
def expect_tail_least(name, moves, least, ripple=0.0):
    expect_figures(name, MIXER, mixer_record(name, moves=moves, ripple=ripple),
                   {"tail_min_ma": (least, 1e-6), "gain_db": (2.2789, 1e-3)})


expect_tail_least("mixer_tail_least_on_p", [("tail_p", 100, 3e-3), ("tail_n", 200, 4e-3)], 4.9)
expect_tail_least("mixer_tail_least_on_n", [("tail_p", 100, 4e-3), ("tail_n", 200, 3e-3)], 4.9)
expect_tail_least("mixer_tail_one_side", [("tail_n", 200, 4e-3)], 4.95)
expect_tail_least("mixer_tail_lo_ripple", [], 5.0, ripple=4e-3)
expect_tail_least("mixer_tail_leading_unused", [("tail_n", -1, 0.0)], 5.0)
expect_tail_least("mixer_tail_trailing_unused", [("tail_p", WINDOW_STEPS + 3, 0.0)], 5.0)
expect_refusal("mixer_tail_missing", MIXER,
               mixer_record("mixer_tail_missing", edit=renamed_column(" tail_n", " tail_m")),
               "has no column tail_n")

# ------------------------------------------------------------------------------
# Mixer two-tone refusals
# ------------------------------------------------------------------------------
# The window must hold whole cycles of every bin within 1e-6 of a cycle.
# 5.14 GHz holds 257 cycles in 50 ns, so a window longer by 6e-9 of itself
# is off by 1.5e-6 cycles and one longer by 2e-9 by 0.5e-6.
def window_log(stretch):
    return lambda folder: mixer_log(folder, window=WINDOW * (1 + stretch))


expect_refusal("mixer_window_just_incoherent", MIXER,
               mixer_record("mixer_window_off", log=window_log(6e-9)), "not coherent")
expect_figures("mixer_window_just_coherent", MIXER,
               mixer_record("mixer_window_near", log=window_log(2e-9)),
               {"gain_db": (2.2789, 1e-3)})

folder = mixer_record("mixer_tone_off_bin", f2=121e6, log=mixer_log)
expect_refusal("mixer_tone_off_bin", MIXER, folder, "vin that does not repeat")

folder = mixer_record("mixer_lo_off_bin", lo=5.001e9, log=mixer_log)
expect_refusal("mixer_lo_off_bin", MIXER, folder, "vout that does not repeat")


# The record past the window must repeat the window's start within 0.01 of
# the window's peak. The edits move only the samples past the window, so
# the spectra stay as they were.
def offset_tail(column, fraction):
    index = {"vout": 1, "vin": 2}[column]

    def edit(lines):
        rows = [line.split() for line in lines[1:]]
        peak = max(abs(float(row[index])) for row in rows[1:1 + WINDOW_STEPS])
        for row in rows[1 + WINDOW_STEPS:]:
            row[index] = "%.10e" % (float(row[index]) + fraction * peak)
        return [lines[0]] + [" ".join(row) for row in rows]
    return edit


for column in ("vin", "vout"):
    expect_refusal("mixer_%s_repeat_just_past" % column, MIXER,
                   mixer_record("mixer_%s_drift_high" % column, edit=offset_tail(column, 0.0101)),
                   "%s that does not repeat" % column)
    expect_figures("mixer_%s_repeat_just_within" % column, MIXER,
                   mixer_record("mixer_%s_drift_low" % column, edit=offset_tail(column, 0.0099)),
                   {"gain_db": (2.2789, 1e-3)})

# The record must hold a leading step, the window's 5000 steps and one LO
# period of 20. The leading sample is never used, so a wild one changes
# nothing.
expect_refusal("mixer_record_one_short", MIXER,
               mixer_record("mixer_short", samples=WINDOW_STEPS + LO_STEPS),
               "fewer than one step, the window and one LO period")


def wild_first(lines):
    fields = lines[1].split()
    return [lines[0], " ".join([fields[0], "1.0e+01", "-1.0e+01"] + fields[3:])] + lines[2:]


expect_mixer("mixer_first_sample_unused", mixer_record("mixer_wild_first", edit=wild_first))

# At least 8 samples per period of 5.14 GHz: 50 ns in 2056 steps gives 8.0002
# and in 2055 steps 7.9963.
expect_figures("mixer_samples_just_enough", MIXER,
               mixer_record("mixer_steps_2056", step=WINDOW / 2056),
               {"gain_db": (2.2789, 1e-3)})
expect_refusal("mixer_samples_just_too_few", MIXER,
               mixer_record("mixer_steps_2055", step=WINDOW / 2055), "samples per period")

expect_refusal("mixer_shared_bin", MIXER,
               mixer_record("mixer_shared_bin", log=lambda folder: mixer_log(folder, f2=300e6)),
               "fall in the same bin")
expect_refusal("mixer_negative_sideband", MIXER,
               mixer_record("mixer_low_lo", log=lambda folder: mixer_log(folder, lo=100e6)),
               "not above 0")
expect_refusal("mixer_equal_tones", MIXER,
               mixer_record("mixer_equal_tones", log=lambda folder: mixer_log(folder, f2=F1)),
               "both")
expect_refusal("mixer_zero_window", MIXER,
               mixer_record("mixer_zero_window", log=lambda folder: mixer_log(folder, window=0)),
               "not positive")

expect_refusal("mixer_zero_sidebands", MIXER,
               mixer_record("mixer_zero_sidebands", usb=(0, 0)), "output is zero")
expect_refusal("mixer_zero_im3", MIXER,
               mixer_record("mixer_zero_im3", im3=(0, 0)), "IM3 is zero")


def flat(column):
    index = {"vout": 1, "vin": 2}[column]

    def edit(lines):
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[index] = "1.0"
        return [lines[0]] + [" ".join(row) for row in rows]
    return edit


for column in ("vin", "vout"):
    expect_refusal("mixer_constant_" + column, MIXER,
                   mixer_record("mixer_constant_" + column, edit=flat(column)),
                   "constant " + column)

for setting in ("tone_f1_hz", "tone_f2_hz", "lo_hz", "window_s"):
    folder = mixer_record("mixer_no_" + setting,
                          log=lambda folder, setting=setting: mixer_log(folder, skip=setting))
    expect_refusal("mixer_no_" + setting, MIXER, folder, "no line for " + setting)


def garbled_log(folder):
    mixer_log(folder)
    with open(os.path.join(folder, "run.log"), "a") as stream:
        stream.write("window_s = 5O-9\n")


expect_refusal("mixer_garbled_log", MIXER,
               mixer_record("mixer_garbled_log", log=garbled_log), "does not parse")

expect_refusal("mixer_garbled_row", MIXER,
               mixer_record("mixer_garbled_row", edit=garbled_line(90)), "line 91 is not numeric")
expect_refusal("mixer_short_row", MIXER,
               mixer_record("mixer_short_row", edit=shortened_line(90, 2)),
               "has 2 fields for 9 columns")
expect_refusal("mixer_missing_column", MIXER,
               mixer_record("mixer_missing_column", edit=renamed_column("vout", "vrf")),
               "has no column vout")
expect_refusal("mixer_uneven_step", MIXER,
               mixer_record("mixer_uneven_step", edit=lambda lines: lines[:2000] + lines[2001:]),
               "no uniform time step")
expect_refusal("mixer_empty_record", MIXER,
               mixer_record("mixer_empty_record", edit=emptied), "is empty")

folder = folder_for("mixer_no_record")
mixer_log(folder)
expect_refusal("mixer_no_record", MIXER, folder, "cannot read")
expect_refusal("mixer_no_log", MIXER, mixer_record("mixer_no_log", log=lambda folder: None),
               "cannot read")
expect_refusal("mixer_zero_load", MIXER, mixer_record("mixer_zero_load"), "--load",
               options=["--load", "0"])
expect_refusal("mixer_no_folder", MIXER, None, "no run folder")

# ------------------------------------------------------------------------------
# Swing records
# ------------------------------------------------------------------------------
# The nodes rest at levels that give every quad device a Vce of 1.1 V and
# every buffer device 1.0 V, every device 0.8 V of forward base-emitter bias
# and the clamps no current, and one sample of the window moves a node to
# set an extreme. The record starts a step before the window and runs one
# LO period past it, and samples there must not count.
SWING_NODES  = ("rfp", "rfn", "ep", "en", "qp", "qn", "eb", "bp", "bn", "yp", "yn",
                "tail_p", "tail_n", "clamp_p", "clamp_n")
SWING_LEVELS = {"rfp": 2.8, "rfn": 2.8, "ep": 1.7, "en": 1.7, "qp": 2.5, "qn": 2.5,
                "eb": 1.5, "bp": 2.3, "bn": 2.3, "yp": 1.0, "yn": 1.0,
                "tail_p": 5e-3, "tail_n": 5e-3, "clamp_p": 0.0, "clamp_n": 0.0}


def swing_record(name, moves=(), edit=None, log=None):
    # moves holds (node, sample, level), sample counted from the window's start
    folder = folder_for(name)
    samples = 1 + WINDOW_STEPS + LO_STEPS
    time = MIXER_START - MIXER_STEP + numpy.arange(samples) * MIXER_STEP
    nodes = {node: numpy.full(samples, level) for node, level in SWING_LEVELS.items()}
    for node, sample, level in moves:
        nodes[node][1 + sample] = level
    lines = ["time " + " ".join(SWING_NODES)]
    for row in range(samples):
        lines.append(" ".join("%.10e" % value for value in
                              [time[row]] + [nodes[node][row] for node in SWING_NODES]))
    return finished_record(folder, "swing.dat", lines, edit, log or mixer_log)


def expect_swing(name, moves, expected):
    expect_figures(name, SWING, swing_record(name, moves),
                   {figure: (value, 1e-6) for figure, value in expected.items()})


REST = {"vce_max_v": 1.1, "vce_max_quad_v": 1.1, "vce_max_lo_v": 1.0,
        "vce_min_quad_v": 1.1, "vce_min_lo_v": 1.0,
        "y_swing_v": 0.0, "tail_min_ma": 5.0, "veb_max_v": -0.8, "clamp_max_ma": 0.0}
expect_swing("swing_at_rest", (), REST)
expect_figures("swing_environment_folder", SWING, None, {"vce_max_v": (1.1, 1e-6)},
               environment_folder=swing_record("swing_environment"))

# The largest Vce on a quad device, then on a buffer device, each printed
# apart too, and just past and just within the vce_max row's 1.5 V and the
# plan's 1.47 V
expect_swing("swing_largest_on_quad", [("rfp", 100, 3.3), ("qn", 200, 2.8)],
             dict(REST, vce_max_v=1.6, vce_max_quad_v=1.6, vce_max_lo_v=1.3))
expect_swing("swing_largest_on_buffer", [("rfp", 100, 3.2), ("qn", 200, 3.15)],
             dict(REST, vce_max_v=1.65, vce_max_quad_v=1.5, vce_max_lo_v=1.65))
expect_swing("swing_vce_just_past_limit", [("rfn", 300, 3.2001)],
             dict(REST, vce_max_v=1.5001, vce_max_quad_v=1.5001))
expect_swing("swing_vce_just_within_limit", [("rfn", 300, 3.1999)],
             dict(REST, vce_max_v=1.4999, vce_max_quad_v=1.4999))
expect_swing("swing_buffer_just_past_plan", [("qp", 300, 2.9701)],
             dict(REST, vce_max_v=1.4701, vce_max_lo_v=1.4701))
expect_swing("swing_buffer_just_within_plan", [("qp", 300, 2.9699)],
             dict(REST, vce_max_v=1.4699, vce_max_lo_v=1.4699))

# The smallest quad Vce on q1, then on q4, and the smallest buffer Vce on
# each of its two devices. The emitter and base moves also change the
# quad's reverse base-emitter bias.
expect_swing("swing_least_quad_q1", [("ep", 10, 2.4), ("rfn", 20, 2.2)],
             dict(REST, vce_min_quad_v=0.4, veb_max_v=-0.1))
expect_swing("swing_least_quad_q4", [("ep", 10, 2.2), ("rfn", 20, 2.05)],
             dict(REST, vce_min_quad_v=0.35, veb_max_v=-0.3))
expect_swing("swing_least_buffer_q1", [("qn", 40, 2.0), ("qp", 50, 2.2)],
             dict(REST, vce_min_lo_v=0.5, veb_max_v=-0.3))
expect_swing("swing_least_buffer_q2", [("qn", 40, 2.2), ("qp", 50, 2.0)],
             dict(REST, vce_min_lo_v=0.5, veb_max_v=-0.3))

# The larger swing of Y and the smaller tail, on either side
expect_swing("swing_y_larger_on_p", [("yp", 5, 1.6), ("yn", 6, 1.3)], dict(REST, y_swing_v=0.3))
expect_swing("swing_y_larger_on_n", [("yp", 5, 1.3), ("yn", 6, 1.6)], dict(REST, y_swing_v=0.3))
expect_swing("swing_tail_least_on_p", [("tail_p", 7, 1e-3), ("tail_n", 8, 2e-3)],
             dict(REST, tail_min_ma=1.0))
expect_swing("swing_tail_least_on_n", [("tail_p", 7, 2e-3), ("tail_n", 8, -1e-3)],
             dict(REST, tail_min_ma=-1.0))

# Reverse base-emitter bias just past and just within the 1.0 V goal on a
# quad emitter, which also takes that pair's Vce below zero
expect_swing("swing_veb_just_past_goal", [("ep", 30, 3.5001)],
             dict(REST, veb_max_v=1.0001, vce_min_quad_v=-0.7001))
expect_swing("swing_veb_just_within_goal", [("ep", 30, 3.4999)],
             dict(REST, veb_max_v=0.9999, vce_min_quad_v=-0.6999))

# The larger reverse bias on the quad, then on the buffer, and on each of
# the buffer's two bases
expect_swing("swing_veb_larger_on_quad", [("ep", 10, 3.45), ("bn", 20, 0.6)],
             dict(REST, veb_max_v=0.95, vce_min_quad_v=-0.65))
expect_swing("swing_veb_larger_on_buffer", [("ep", 10, 3.3), ("bn", 20, 0.6)],
             dict(REST, veb_max_v=0.9, vce_min_quad_v=-0.5))
expect_swing("swing_veb_larger_on_bp", [("bp", 10, 0.5), ("bn", 20, 0.6)],
             dict(REST, veb_max_v=1.0))
expect_swing("swing_veb_larger_on_bn", [("bp", 10, 0.6), ("bn", 20, 0.5)],
             dict(REST, veb_max_v=1.0))

# The larger clamp current on either side
expect_swing("swing_clamp_larger_on_p", [("clamp_p", 9, 3e-3), ("clamp_n", 11, 2e-3)],
             dict(REST, clamp_max_ma=3.0))
expect_swing("swing_clamp_larger_on_n", [("clamp_p", 9, 2e-3), ("clamp_n", 11, 3e-3)],
             dict(REST, clamp_max_ma=3.0))

# Samples before and after the window do not count
expect_swing("swing_leading_sample_unused", [("rfp", -1, 9.0)], REST)
expect_swing("swing_trailing_period_unused", [("rfp", WINDOW_STEPS + 3, 9.0)], REST)

expect_refusal("swing_missing_column", SWING,
               swing_record("swing_missing_column", edit=renamed_column("tail_n", "tail_m")),
               "has no column tail_n")
expect_refusal("swing_missing_base", SWING,
               swing_record("swing_missing_base", edit=renamed_column("bn", "bm")),
               "has no column bn")
expect_refusal("swing_garbled_row", SWING,
               swing_record("swing_garbled_row", edit=garbled_line(60)), "line 61 is not numeric")
expect_refusal("swing_one_short", SWING,
               swing_record("swing_one_short", edit=lambda lines: lines[:-1]),
               "fewer than one step, the window and one LO period")
expect_refusal("swing_empty", SWING, swing_record("swing_empty", edit=emptied), "is empty")
expect_refusal("swing_no_window", SWING,
               swing_record("swing_no_window", log=lambda folder: mixer_log(folder, skip="window_s")),
               "no line for window_s")
expect_refusal("swing_zero_window", SWING,
               swing_record("swing_zero_window", log=lambda folder: mixer_log(folder, window=0)),
               "not positive")
expect_refusal("swing_no_folder", SWING, None, "no run folder")

# ------------------------------------------------------------------------------
# Feedthrough records
# ------------------------------------------------------------------------------
# One 100 MHz tone over a 10 ns window. By hand, an LO line of 0.05 of the
# upper sideband lies at 20 log 0.05 = -26.0206 dBc, and tails that carry
# 5 mA plus and minus half of 0.09 mA differ by 0.09 mA on average, as the
# window holds one whole cycle of the tone on them.
FEED_WINDOW = 10e-9
FEED_STEPS  = int(round(FEED_WINDOW / MIXER_STEP))


def feed_log(folder, window=FEED_WINDOW, skip=None):
    mixer_log(folder, window=window, skip=skip)


def feed_record(name, lo_ratio=0.05, lsb=0.8, offset=0.09e-3, samples=None, edit=None,
                log=None, lo=LO):
    folder = folder_for(name)
    if samples is None:
        samples = 1 + FEED_STEPS + LO_STEPS
    time = MIXER_START - MIXER_STEP + numpy.arange(samples) * MIXER_STEP
    sideband = 0.1
    vout = (sideband * tone(lo + F1, time) + lsb * sideband * tone(lo - F1, time)
            + lo_ratio * sideband * tone(lo, time))
    vin = 0.089 * tone(F1, time)
    tail_p = 5e-3 + offset / 2 + 2.7e-3 * tone(F1, time)
    tail_n = 5e-3 - offset / 2 - 2.7e-3 * tone(F1, time)
    lines = ["time vout vin tail_p tail_n"] + [
        "%.10e %.10e %.10e %.10e %.10e" % row for row in zip(time, vout, vin, tail_p, tail_n)]
    return finished_record(folder, "feedthrough.dat", lines, edit, log or feed_log)


folder = feed_record("feed_hand")
expect_figures("feed_hand_case", FEED, folder, {
    "lo_ft_dbc":    (-26.0206, 1e-3),
    "tail_diff_ma": (0.09, 1e-6),
    "sideband_v":   (0.1, 1e-6),
    "tone_in_v":    (0.089, 1e-6),
})
expect_figures("feed_environment_folder", FEED, None, {"lo_ft_dbc": (-26.0206, 1e-3)},
               environment_folder=folder)

# Just past and just within the row's -25 dBc, and the tail difference
# with either tail the larger
for name, level in (("feed_just_past_limit", -24.99), ("feed_just_within_limit", -25.01)):
    expect_figures(name, FEED, feed_record(name, lo_ratio=10 ** (level / 20)),
                   {"lo_ft_dbc": (level, 1e-3)})
expect_figures("feed_tail_n_larger", FEED, feed_record("feed_tail_n_larger", offset=-0.05e-3),
               {"tail_diff_ma": (-0.05, 1e-6)})

# The upper sideband is the wanted one, whichever is larger
expect_figures("feed_lower_sideband_larger", FEED,
               feed_record("feed_lower_sideband_larger", lsb=2.0), {"lo_ft_dbc": (-26.0206, 1e-3)})

expect_refusal("feed_no_lo_line", FEED, feed_record("feed_no_lo_line", lo_ratio=0),
               "no LO line")
expect_refusal("feed_lo_off_bin", FEED, feed_record("feed_lo_off_bin", lo=5.02e9),
               "vout that does not repeat")
expect_refusal("feed_one_short", FEED, feed_record("feed_one_short", samples=FEED_STEPS + LO_STEPS),
               "fewer than one step, the window and one LO period")
expect_refusal("feed_window_incoherent", FEED,
               feed_record("feed_window_incoherent",
                           log=lambda folder: feed_log(folder, window=10.5e-9)),
               "not coherent")
expect_refusal("feed_missing_column", FEED,
               feed_record("feed_missing_column", edit=renamed_column("tail_n", "tail_m")),
               "has no column tail_n")
expect_refusal("feed_garbled_row", FEED,
               feed_record("feed_garbled_row", edit=garbled_line(30)), "line 31 is not numeric")
expect_refusal("feed_empty", FEED, feed_record("feed_empty", edit=emptied), "is empty")
expect_refusal("feed_no_log", FEED, feed_record("feed_no_log", log=lambda folder: None),
               "cannot read")
expect_refusal("feed_no_folder", FEED, None, "no run folder")

# ------------------------------------------------------------------------------
# Feedthrough spread
# ------------------------------------------------------------------------------
# Sample folders as signoff sim leaves them, each with the post-script's log
def spread_folder(name, samples, edit=None):
    folder = folder_for(name)
    for seed, (feedthrough, tail) in samples.items():
        sample = os.path.join(folder, "tt_sample_%d" % seed)
        os.mkdir(sample)
        lines = ["lo_ft_dbc = %.4f" % feedthrough, "tail_diff_ma = %.6f" % tail,
                 "sideband_v = 0.117"]
        if edit is not None:
            lines = edit(seed, lines)
        with open(os.path.join(sample, "post.log"), "w") as stream:
            stream.write("\n".join(lines) + "\n")
    return folder


SPREAD_SAMPLES = {1: (-40.0, 0.01), 2: (-31.0, -0.06), 3: (-55.0, 0.002), 4: (-24.99, 0.08),
                  5: (-25.01, -0.09)}
folder = spread_folder("spread_five", SPREAD_SAMPLES)
expect_figures("spread_five_samples", SPREAD, folder, {
    "spread_samples":           (5, 0),
    "spread_worst_dbc":         (-24.99, 1e-6),
    "spread_worst_seed":        (4, 0),
    "spread_worst_tail_ma":     (0.08, 1e-9),
    "spread_median_dbc":        (-31.0, 1e-6),
    "spread_over_limit":        (1, 0),
    "spread_tail_largest_ma":   (-0.09, 1e-9),
    "spread_tail_largest_seed": (5, 0),
    "spread_bin_35_30":         (1, 0),
    "spread_bin_30_25":         (1, 0),
    "spread_bin_25_20":         (1, 0),
})

# The worst sample and the largest tail difference first, then last
expect_figures("spread_worst_first", SPREAD,
               spread_folder("spread_worst_first", {1: (-20.0, 0.2), 2: (-30.0, 0.1)}),
               {"spread_worst_seed": (1, 0), "spread_tail_largest_seed": (1, 0)})
expect_figures("spread_worst_last", SPREAD,
               spread_folder("spread_worst_last", {1: (-30.0, 0.1), 2: (-20.0, -0.2)}),
               {"spread_worst_seed": (2, 0), "spread_tail_largest_seed": (2, 0)})

table = os.path.join(scratch, "spread_table.txt")
status, stdout, stderr = run(SPREAD, spread_folder("spread_table", {2: (-31.0, -0.06), 10: (-40.0, 0.01)}),
                             ["--table", table])
rows = [line.split() for line in open(table) if not line.startswith("#")] if status == 0 else []
if rows == [["2", "-31.000", "-0.06000"], ["10", "-40.000", "0.01000"]]:
    report("spread_table_by_seed")
else:
    report("spread_table_by_seed", "status %d, rows %s" % (status, rows))

expect_refusal("spread_no_samples", SPREAD, folder_for("spread_none"), "no sample folders")
expect_refusal("spread_no_folder", SPREAD, os.path.join(scratch, "spread_absent"), "does not exist")
expect_refusal("spread_no_argument", SPREAD, None, "folder")
expect_refusal("spread_missing_line", SPREAD,
               spread_folder("spread_missing_line", {1: (-30.0, 0.01)},
                             edit=lambda seed, lines: lines[:1] + lines[2:]),
               "no line for tail_diff_ma")
expect_refusal("spread_garbled", SPREAD,
               spread_folder("spread_garbled", {1: (-30.0, 0.01)},
                             edit=lambda seed, lines: [lines[0].replace("-30", "-3O")] + lines[1:]),
               "does not parse")
folder = spread_folder("spread_no_log", {1: (-30.0, 0.01), 2: (-31.0, 0.02)})
os.remove(os.path.join(folder, "tt_sample_2", "post.log"))
expect_refusal("spread_no_log", SPREAD, folder, "cannot read")

# ------------------------------------------------------------------------------
# Noise figures
# ------------------------------------------------------------------------------
# By hand, at 27 C the source sits at 300.15 K. With vn^2 = 4 k 600 K 100 ohm
# F = 1 + (600 - 300.15) / 290 = 2.03397, NF = 3.0834 dB. With vn^2 = 4 k
# 900 K 100 ohm F = 1 + 599.85 / 290 = 3.06845, NF = 4.8692 dB, and the
# cancellation is 4.8692 - 3.0834 = 1.7858 dB.
low_noise = math.sqrt(4 * BOLTZMANN * 600 * 100)
high_noise = math.sqrt(4 * BOLTZMANN * 900 * 100)


def noise_log(name, lines):
    folder = folder_for(name)
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return folder


def noise_lines(working=low_noise, held=high_noise, temp="27", source="100"):
    return ["Circuit: gm_cell noise",
            "gm_noise_in_v = %.9e" % working,
            "gm_noise_held_in_v = %.9e" % held,
            "gm_gain_db = 12.5",
            "gm_temp_c = " + temp,
            "gm_source_ohm = " + source]


folder = noise_log("noise_hand", noise_lines())
expect_figures("noise_hand_case", NOISE, folder, {
    "gm_nf_db":        (3.0834, 0.01),
    "gm_nf_held_db":   (4.8692, 0.01),
    "gm_nf_cancel_db": (1.7858, 0.01),
})
expect_figures("noise_environment_folder", NOISE, None,
               {"gm_nf_db": (3.0834, 0.01)}, environment_folder=folder)

folder = noise_log("noise_held_lower", noise_lines(working=high_noise, held=low_noise))
expect_figures("noise_held_lower", NOISE, folder, {"gm_nf_cancel_db": (-1.7858, 0.01)})

folder = noise_log("noise_repeated", noise_lines() + ["gm_temp_c = 27.0"])
expect_figures("noise_repeated_same_value", NOISE, folder, {"gm_nf_db": (3.0834, 0.01)})

for name in ("gm_noise_in_v", "gm_noise_held_in_v", "gm_temp_c", "gm_source_ohm"):
    lines = [line for line in noise_lines() if not line.startswith(name + " ")]
    folder = noise_log("noise_no_" + name, lines)
    expect_refusal("noise_no_" + name, NOISE, folder, "no line for " + name)

folder = noise_log("noise_garbled", noise_lines(source="1O0"))
expect_refusal("noise_garbled_value", NOISE, folder, "does not parse")

folder = noise_log("noise_conflict", noise_lines() + ["gm_source_ohm = 50"])
expect_refusal("noise_conflicting_value", NOISE, folder, "twice")

folder = noise_log("noise_below_thermal",
                   noise_lines(working=math.sqrt(4 * BOLTZMANN * 250 * 100)))
expect_refusal("noise_below_source", NOISE, folder, "lies below the source")

folder = noise_log("noise_zero_source", noise_lines(source="0"))
expect_refusal("noise_zero_source", NOISE, folder, "not positive")

folder = noise_log("noise_negative_noise", noise_lines(held=-high_noise))
expect_refusal("noise_negative_noise", NOISE, folder, "not positive")

expect_refusal("noise_no_log", NOISE, folder_for("noise_empty"), "cannot read")
expect_refusal("noise_no_folder", NOISE, None, "no run folder")

# ------------------------------------------------------------------------------
# Start-up check
# ------------------------------------------------------------------------------
# The records ramp the supply from 0 to 3.3 V in 1 us and run to 3 us in
# 10 ns steps, with a reference of 25 uA. A bump of +2 uA that decays from
# the ramp's end gives 8 % there by hand.
RAMP       = 1e-6
REFERENCE  = 25.0
START_TIME = numpy.linspace(0, 3e-6, 301)


def startup_record(name, core, held=None, supply=None, idd=None, edit=None, ctat=None,
                   ctat_held=None):
    folder = folder_for(name)
    held = numpy.full_like(START_TIME, REFERENCE) if held is None else held
    ctat = settling(0) if ctat is None else ctat
    ctat_held = numpy.full_like(START_TIME, REFERENCE) if ctat_held is None else ctat_held
    supply = numpy.minimum(START_TIME / RAMP, 1) * 3.3 if supply is None else supply
    idd = 20 + 30 * numpy.exp(-((START_TIME - 0.5e-6) / 0.1e-6) ** 2) if idd is None else idd
    lines = ["time core held ctat ctat_held supply idd"]
    for row in zip(START_TIME, core, held, ctat, ctat_held, supply, idd):
        lines.append(" ".join("%.9e" % value for value in row))
    if edit is not None:
        lines = edit(lines)
    with open(os.path.join(folder, "startup.dat"), "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return folder


def settling(bump_pct, at=RAMP, width=0.2e-6):
    after = START_TIME >= at
    core = numpy.where(START_TIME < RAMP, REFERENCE * START_TIME / RAMP, REFERENCE)
    core = core + after * REFERENCE * bump_pct / 100 * numpy.exp(-(START_TIME - at) / width)
    return core


folder = startup_record("startup_hand", settling(8))
expect_figures("startup_hand_case", STARTUP, folder, {
    "startup_ramp_end_s":  (1e-6, 1e-9),
    "startup_ref_op_ua":   (25.0, 1e-4),
    "startup_error_pct":   (8.0, 1e-3),
    "startup_error_at_s":  (1e-6, 1e-9),
    "startup_idd_peak_ma": (50.0, 1e-3),
    "startup_ok":          (1, 0),
})
expect_figures("startup_environment_folder", STARTUP, None,
               {"startup_error_pct": (8.0, 1e-3)}, environment_folder=folder)

folder = startup_record("startup_above_limit", settling(10.1))
expect_figures("startup_just_above_limit", STARTUP, folder,
               {"startup_error_pct": (10.1, 1e-3), "startup_ok": (0, 0)})

folder = startup_record("startup_below_limit", settling(-9.9))
expect_figures("startup_just_within_limit_low", STARTUP, folder,
               {"startup_error_pct": (9.9, 1e-3), "startup_ok": (1, 0)})

folder = startup_record("startup_low_past_limit", settling(-10.1))
expect_figures("startup_just_past_limit_low", STARTUP, folder,
               {"startup_error_pct": (10.1, 1e-3), "startup_ok": (0, 0)})

# The worst deviation is found whichever sign and place it has
early = settling(0) + (START_TIME == 1.2e-6) * 0.11 * REFERENCE \
                    - (START_TIME == 2e-6) * 0.05 * REFERENCE
folder = startup_record("startup_worst_first", early)
expect_figures("startup_worst_first", STARTUP, folder,
               {"startup_error_pct": (11.0, 1e-3), "startup_error_at_s": (1.2e-6, 1e-9)})

late = settling(0) + (START_TIME == 1.2e-6) * 0.05 * REFERENCE \
                   - (START_TIME == 2.5e-6) * 0.11 * REFERENCE
folder = startup_record("startup_worst_last", late)
expect_figures("startup_worst_last", STARTUP, folder,
               {"startup_error_pct": (11.0, 1e-3), "startup_error_at_s": (2.5e-6, 1e-9)})

# The worse core is judged, whichever of the two it is
folder = startup_record("startup_ctat_worse", settling(8), ctat=settling(9.5))
expect_figures("startup_ctat_worse", STARTUP, folder, {
    "startup_ptat_error_pct": (8.0, 1e-3),
    "startup_ctat_error_pct": (9.5, 1e-3),
    "startup_error_pct":      (9.5, 1e-3),
})

folder = startup_record("startup_ptat_worse", settling(9.5), ctat=settling(8))
expect_figures("startup_ptat_worse", STARTUP, folder, {
    "startup_ptat_error_pct": (9.5, 1e-3),
    "startup_ctat_error_pct": (8.0, 1e-3),
    "startup_error_pct":      (9.5, 1e-3),
})

folder = startup_record("startup_ctat_past_limit", settling(0), ctat=settling(10.1))
expect_figures("startup_ctat_just_past_limit", STARTUP, folder,
               {"startup_error_pct": (10.1, 1e-3), "startup_ok": (0, 0)})

folder = startup_record("startup_ctat_zero_reference", settling(8),
                        ctat_held=numpy.zeros_like(START_TIME))
expect_refusal("startup_ctat_zero_reference", STARTUP, folder, "not positive")

folder = startup_record("startup_ctat_worse_at", settling(0), ctat=settling(9.5, at=1.5e-6))
expect_figures("startup_ctat_worse_time", STARTUP, folder,
               {"startup_error_pct": (9.5, 1e-3), "startup_error_at_s": (1.5e-6, 1e-9)})

varying = numpy.full_like(START_TIME, REFERENCE)
varying[-1] = 26.0
folder = startup_record("startup_two_ctat_references", settling(8), ctat_held=varying)
expect_refusal("startup_two_ctat_references", STARTUP, folder, "more than one")

# A deviation during the ramp is not judged
during = settling(0) + (START_TIME == 0.5e-6) * 0.5 * REFERENCE
folder = startup_record("startup_during_ramp", during)
expect_figures("startup_deviation_during_ramp", STARTUP, folder,
               {"startup_error_pct": (0.0, 1e-3), "startup_ok": (1, 0)})

folder = startup_record("startup_no_column", settling(8),
                        edit=lambda lines: [lines[0].replace("held", "kept")] + lines[1:])
expect_refusal("startup_no_column", STARTUP, folder, "no column held")

folder = startup_record("startup_garbled", settling(8),
                        edit=lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:])
expect_refusal("startup_garbled_row", STARTUP, folder, "not numeric")

folder = startup_record("startup_short_row", settling(8),
                        edit=lambda lines: lines[:50] + [" ".join(lines[50].split()[:4])] + lines[51:])
expect_refusal("startup_short_row", STARTUP, folder, "fields for 7 columns")

folder = startup_record("startup_not_finite", settling(8),
                        edit=lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0] + " nan"] + lines[51:])
expect_refusal("startup_not_finite", STARTUP, folder, "not finite")

folder = startup_record("startup_empty", settling(8), edit=lambda lines: [])
expect_refusal("startup_empty", STARTUP, folder, "is empty")

folder = startup_record("startup_time_back", settling(8),
                        edit=lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:])
expect_refusal("startup_time_back", STARTUP, folder, "does not rise")

varying = numpy.full_like(START_TIME, REFERENCE)
varying[-1] = 26.0
folder = startup_record("startup_two_references", settling(8), held=varying)
expect_refusal("startup_two_references", STARTUP, folder, "more than one")

folder = startup_record("startup_zero_reference", settling(8),
                        held=numpy.zeros_like(START_TIME))
expect_refusal("startup_zero_reference", STARTUP, folder, "not positive")

folder = startup_record("startup_ramp_to_end", settling(8),
                        supply=START_TIME / START_TIME[-1] * 3.3)
expect_refusal("startup_run_ends_at_ramp_end", STARTUP, folder, "ends where")

dip = numpy.minimum(START_TIME / RAMP, 1) * 3.3
dip[200] = 3.0
folder = startup_record("startup_supply_dips", settling(8), supply=dip)
expect_refusal("startup_supply_leaves", STARTUP, folder, "leaves its last value")

expect_refusal("startup_no_record", STARTUP, folder_for("startup_none"), "cannot read")
expect_refusal("startup_no_folder", STARTUP, None, "no run folder")

# ------------------------------------------------------------------------------
# Corner-space study
# ------------------------------------------------------------------------------
# Study folders as make study-corners leaves them, one run_cases folder for
# each group, with every figure at a level inside the plan's limits unless a
# case changes it. A change is (group, end, case, figure, value), and a miss
# (group, end, case, row) ends that run with status 1 and the row's line.
status, stdout, stderr = run(CORNERS, options=["ends"])
ENDS_ALL = stdout.split()
status, stdout, stderr = run(CORNERS, options=["ends", "--passives", "wcs"])
ENDS_WCS = stdout.split()
status, stdout, stderr = run(CORNERS, options=["ends", "--passives", "bcs"])
ENDS_BCS = stdout.split()
if (len(ENDS_ALL), len(ENDS_WCS), len(ENDS_BCS), len(set(ENDS_ALL))) == (80, 40, 40, 80) \
        and set(ENDS_WCS) | set(ENDS_BCS) == set(ENDS_ALL):
    report("corner_ends")
else:
    report("corner_ends", "%d ends, %d wcs, %d bcs" % (len(ENDS_ALL), len(ENDS_WCS), len(ENDS_BCS)))

LO_CASES = ["swing:lo_dbm=%d" % level for level in (-6, -3, 0)]
STUDY_FIGURES = {
    "op:":      {"idd_ma": 26.0, "v_e_below_vdd": 1.65, "v_clamp_sg": -0.1,
                 "i_clamp_p_ua": 0.001, "i_clamp_n_ua": 0.001},
    "match:":   {"s11_db": -14.0},
    "twotone:": {"gain_db": 2.0, "oip3_dbm": 10.0, "idd_ma": 26.2, "vce_min_quad_v": 0.7,
                 "tail_min_ma": 2.2, "clamp_peak_ua": 0.01},
    "feedthrough:": {"lo_ft_dbc": -45.0, "clamp_peak_ua": 0.02},
    "swing:":   {"vce_max_v": 1.40, "vce_max_quad_v": 1.40, "vce_max_lo_v": 1.20,
                 "veb_max_v": 0.60},
    "startup:": {"startup_error_pct": 1.0},
}
EXTREME_ENDS = ENDS_ALL[:2]


def study_run(folder, group, end, case, figures, rows=(), lines=None):
    run_path = os.path.join(folder, group, end, case)
    logs = os.path.join(run_path, "sim", "spec", case.split(":")[0], end)
    os.makedirs(logs)
    with open(os.path.join(run_path, "status"), "w") as stream:
        stream.write("%d\n" % (1 if rows else 0))
    with open(os.path.join(run_path, "sim.txt"), "w") as stream:
        for row in rows:
            stream.write("row %s, missed on the schematic: 1.5 V (at most 1.5) at %s\n" % (row, end))
        stream.write("Not a sign-off.\n")
    if lines is None:
        lines = ["%s = %.6g" % item for item in figures.items()]
    with open(os.path.join(logs, "run.log"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def study_folder(name, changes=(), misses=(), skip=(), edit=None):
    folder = folder_for(name)
    plan = [("op_match", end, case) for end in ENDS_ALL for case in ("op:", "match:")]
    plan += [("twotone", end, "twotone:") for end in ENDS_ALL]
    plan += [("feedthrough", end, "feedthrough:") for end in ENDS_ALL]
    plan += [("swing", end, case) for end in ENDS_BCS for case in LO_CASES]
    plan += [("extremes", end, case) for end in EXTREME_ENDS for case in ("startup:", "twotone:")]
    plan += [("forms_tt", "tt", case) for case in LO_CASES]
    plan += [("forms_tt", "tt", case + "+long_form=1") for case in LO_CASES]

    values = {}
    for group, end, case in plan:
        values[group, end, case] = dict(STUDY_FIGURES[case.split(":")[0] + ":"])
    for group, end, case, figure, value in changes:
        values[group, end, case][figure] = value

    # The long form runs at the worst swing end, as make study-corners picks it
    worst = None
    for case in LO_CASES:
        for end in ENDS_BCS:
            figures = values["swing", end, case]
            value = max(figures["vce_max_quad_v"], figures["vce_max_lo_v"])
            if worst is None or value > worst[0]:
                worst = (value, end, case)
    key = ("forms_worst", worst[1], worst[2] + "+long_form=1")
    values[key] = dict(values["swing", worst[1], worst[2]])
    for group, end, case, figure, value in changes:
        if (group, end, case) == key:
            values[key][figure] = value
    plan.append(key)

    rows = {}
    for group, end, case, row in misses:
        rows.setdefault((group, end, case), []).append(row)
    for run_key in plan:
        if run_key in skip:
            continue
        lines = edit(run_key, values[run_key]) if edit is not None else None
        study_run(folder, *run_key, values[run_key], rows.get(run_key, ()), lines)
    return folder


def study_table(folder):
    # The table's cells by end and column title, and its worst lines
    status, stdout, stderr = run(CORNERS, options=["table", folder])
    if status != 0:
        return None, None, stderr.strip()
    lines = stdout.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("end "))
    titles = lines[start].split()[1:-1]
    cells = {}
    for line in lines[start + 1:start + 1 + len(ENDS_ALL)]:
        fields = line.split()
        cells[fields[0]] = dict(zip(titles, fields[1:1 + len(titles)]))
        cells[fields[0]]["missed"] = " ".join(fields[1 + len(titles):])
    worst = {}
    for fields in map(str.split, lines):
        if fields[:1] == ["worst"]:
            worst[fields[1], fields[2]] = (fields[3], fields[4], " ".join(fields[5:]))
    return cells, worst, lines


def expect_study(name, folder, cells=(), worst=(), lines=()):
    # cells holds (end, title, text), worst (title, sense, end) and lines
    # whole lines that the table must hold
    found, picks, table_lines = study_table(folder)
    if found is None:
        report(name, "table refused: " + table_lines)
        return
    for end, title, text in cells:
        if found[end][title] != text:
            report(name, "%s at %s is '%s', expected '%s'" % (title, end, found[end][title], text))
            return
    for title, sense, end in worst:
        if picks[title, sense][1] != end:
            report(name, "worst %s %s at %s, expected %s" % (title, sense, picks[title, sense][1], end))
            return
    for line in lines:
        if not any(" ".join(line.split()) == " ".join(held.split()) for held in table_lines):
            report(name, "no line '%s'" % line)
            return
    report(name)


folder = study_folder("study_at_rest")
expect_study("study_at_rest", folder,
             cells=[(ENDS_ALL[0], "idd_op", "26.000"), (ENDS_WCS[0], "oip3", "10.00"),
                    (ENDS_BCS[0], "quad-6", "1.4000"), (ENDS_WCS[0], "quad-6", "-"),
                    (ENDS_BCS[5], "gain", "2.00"), (ENDS_ALL[0], "gain", "2.00"),
                    (ENDS_BCS[5], "tail_2t", "2.200"), (ENDS_WCS[5], "lo_ft", "-45.00"),
                    (ENDS_ALL[2], "start_pct", "-"), (ENDS_ALL[1], "start_pct", "1.00"),
                    (ENDS_ALL[0], "missed", "-")],
             lines=["worst idd_op max 26.000 %s 0 of 80 past 29" % ENDS_ALL[0],
                    "worst vce_on min 0.700 %s 0 of 80 past 0.45" % ENDS_ALL[0],
                    "worst tail_2t min 2.200 %s 0 of 80 past 1.5" % ENDS_ALL[0],
                    "worst clamp_ft max 0.02 %s 0 of 80 past 1" % ENDS_ALL[0],
                    "missed none",
                    "tt -6 vce_max_v 1.4000 1.4000 +0.0000",
                    "%s -6 veb_max_v 0.6000 0.6000 +0.0000" % ENDS_BCS[0]])

# Just past and just within each of the plan's limits, on two ends
PAST = [("op_match", "op:", "idd_ma", "idd_op", 29.01, 28.99, "29.010", "28.990", ENDS_ALL),
        ("op_match", "op:", "i_clamp_n_ua", "clamp_op", 1.01, 0.99, "1", "0.99", ENDS_ALL),
        ("twotone", "twotone:", "idd_ma", "idd_2t", 29.01, 28.99, "29.010", "28.990", ENDS_WCS),
        ("twotone", "twotone:", "vce_min_quad_v", "vce_on", 0.4499, 0.4501, "0.450", "0.450",
         ENDS_WCS),
        ("twotone", "twotone:", "tail_min_ma", "tail_2t", 1.499, 1.501, "1.499", "1.501",
         ENDS_BCS),
        ("twotone", "twotone:", "clamp_peak_ua", "clamp_2t", 1.01, 0.99, "1", "0.99", ENDS_WCS),
        ("feedthrough", "feedthrough:", "clamp_peak_ua", "clamp_ft", 1.01, 0.99, "1", "0.99",
         ENDS_ALL),
        ("swing", LO_CASES[0], "vce_max_quad_v", "quad-6", 1.4701, 1.4699, "1.4701", "1.4699",
         ENDS_BCS),
        ("swing", LO_CASES[2], "vce_max_lo_v", "buffer+0", 1.4701, 1.4699, "1.4701", "1.4699",
         ENDS_BCS)]
changes = []
cells = []
for group, case, figure, title, past, within, past_text, within_text, ends in PAST:
    changes += [(group, ends[3], case, figure, past), (group, ends[4], case, figure, within)]
    cells += [(ends[3], title, past_text + "*"), (ends[4], title, within_text)]
expect_study("study_plan_limits", study_folder("study_plan_limits", changes), cells=cells,
             lines=["worst idd_op max 29.010 %s 1 of 80 past 29" % ENDS_ALL[3],
                    "worst vce_on min 0.450 %s 1 of 80 past 0.45" % ENDS_WCS[3]])

# At an extreme end the table takes the extremes group's twotone run
changes = [("extremes", EXTREME_ENDS[1], "twotone:", "idd_ma", 34.5)]
expect_study("study_twotone_at_extreme", study_folder("study_twotone_at_extreme", changes),
             cells=[(EXTREME_ENDS[1], "idd_2t", "34.500*")],
             lines=["worst idd_2t max 34.500 %s 1 of 80 past 29" % EXTREME_ENDS[1]])

# Each column's worst end, with the worse value on one end and then on the
# other. Values move by a tenth of a unit, away from the plan's limits.
WORST = [("op_match", "op:", "idd_ma", "idd_op", "max"),
         ("op_match", "op:", "v_e_below_vdd", "drop", "max"),
         ("op_match", "op:", "v_clamp_sg", "ve_vref", "max"),
         ("op_match", "op:", "i_clamp_p_ua", "clamp_op", "max"),
         ("op_match", "match:", "s11_db", "s11", "max"),
         ("twotone", "twotone:", "gain_db", "gain", "min"),
         ("twotone", "twotone:", "oip3_dbm", "oip3", "min"),
         ("twotone", "twotone:", "idd_ma", "idd_2t", "max"),
         ("twotone", "twotone:", "vce_min_quad_v", "vce_on", "min"),
         ("twotone", "twotone:", "tail_min_ma", "tail_2t", "min"),
         ("twotone", "twotone:", "clamp_peak_ua", "clamp_2t", "max"),
         ("feedthrough", "feedthrough:", "lo_ft_dbc", "lo_ft", "max"),
         ("feedthrough", "feedthrough:", "clamp_peak_ua", "clamp_ft", "max"),
         ("extremes", "startup:", "startup_error_pct", "start_pct", "max")]
for index, level in enumerate((-6, -3, 0)):
    case = LO_CASES[index]
    WORST += [("swing", case, "vce_max_quad_v", "quad%+d" % level, "max"),
              ("swing", case, "vce_max_lo_v", "buffer%+d" % level, "max"),
              ("swing", case, "veb_max_v", "veb%+d" % level, "max")]


def worst_changes(first, second):
    changes = []
    for group, case, figure, title, sense in WORST:
        ends = {"op_match": ENDS_ALL, "twotone": ENDS_WCS, "swing": ENDS_BCS,
                "feedthrough": ENDS_ALL, "extremes": EXTREME_ENDS}[group]
        base = STUDY_FIGURES[case.split(":")[0] + ":"][figure]
        step = 0.1 if sense == "max" else -0.1
        if figure in ("vce_max_quad_v", "vce_max_lo_v"):
            step = 0.02
        changes += [(group, ends[first], case, figure, base + 2 * step),
                    (group, ends[second], case, figure, base + step)]
    return changes


for name, first, second in (("study_worst_on_first", 0, 1), ("study_worst_on_second", 1, 0)):
    folder = study_folder(name, worst_changes(first, second))
    expected = []
    for group, case, figure, title, sense in WORST:
        ends = {"op_match": ENDS_ALL, "twotone": ENDS_WCS, "swing": ENDS_BCS,
                "feedthrough": ENDS_ALL, "extremes": EXTREME_ENDS}[group]
        expected.append((title, sense, ends[first]))
    expect_study(name, folder, worst=expected)

# The least VDD - V_E on either end
for name, first, second in (("study_least_drop_on_first", 5, 6), ("study_least_drop_on_second", 6, 5)):
    changes = [("op_match", ENDS_ALL[first], "op:", "v_e_below_vdd", 1.45),
               ("op_match", ENDS_ALL[second], "op:", "v_e_below_vdd", 1.55)]
    expect_study(name, study_folder(name, changes), worst=[("drop", "min", ENDS_ALL[first])])


# The extremes are the ends of the op bench's greatest and least supply and
# VDD - V_E, each once, in that order
def expect_pick(name, folder, command, expected):
    status, stdout, stderr = run(CORNERS, options=[command, folder])
    if status != 0:
        report(name, "status %d, %s" % (status, stderr.strip()))
    elif stdout.split() != expected:
        report(name, "picked '%s', expected '%s'" % (stdout.strip(), " ".join(expected)))
    else:
        report(name)


for name, order in (("study_extremes", (10, 20, 30, 40)), ("study_extremes_swapped", (20, 10, 40, 30))):
    high, low, wide, narrow = (ENDS_ALL[index] for index in order)
    changes = [("op_match", high, "op:", "idd_ma", 28.0), ("op_match", low, "op:", "idd_ma", 24.0),
               ("op_match", wide, "op:", "v_e_below_vdd", 1.8),
               ("op_match", narrow, "op:", "v_e_below_vdd", 1.5)]
    expect_pick(name, study_folder(name, changes), "extremes", [high, low, wide, narrow])

changes = [("op_match", ENDS_ALL[7], "op:", "idd_ma", 28.0),
           ("op_match", ENDS_ALL[7], "op:", "v_e_below_vdd", 1.8)]
expect_pick("study_extremes_once", study_folder("study_extremes_once", changes), "extremes",
            [ENDS_ALL[7], ENDS_ALL[0]])

# The worst swing end by the largest Vce of quad or buffer at any LO level,
# on the quad and then on the buffer
for name, quad, expected in (("study_swing_end_on_quad", 1.46, [ENDS_BCS[3], "-3"]),
                             ("study_swing_end_on_buffer", 1.44, [ENDS_BCS[8], "0"])):
    changes = [("swing", ENDS_BCS[3], LO_CASES[1], "vce_max_quad_v", quad),
               ("swing", ENDS_BCS[8], LO_CASES[2], "vce_max_lo_v", 1.45)]
    expect_pick(name, study_folder(name, changes), "swing", expected)

# The kept corners are the worst ends of the supply and vce_max columns.
# A configuration names them as [[corner]] entries.
def kept_case(name, changes, kept, table_edit=None, relabel=None):
    folder = study_folder(name, changes)
    status, stdout, stderr = run(CORNERS, options=["table", folder])
    lines = stdout.splitlines()
    if table_edit is not None:
        lines = table_edit(lines)
    table_path = os.path.join(folder, "table.txt")
    with open(table_path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    configuration = os.path.join(folder, "kept.toml")
    with open(configuration, "w") as stream:
        stream.write('[[corner]]\nname = "tt"\nprocess = "tt"\n\n')
        for end in kept:
            stream.write(corner_entry(end, relabel))
    return table_path, configuration


def corner_entry(end, relabel=None):
    # The [[corner]] entry of an end as the study names it, with one key
    # changed where relabel gives (end, key, value)
    process, vdd, temp, passives, hbt = end.split("_")
    keys = {"process": '"%s"' % process, "vdd": vdd[0] + "." + vdd[2:], "temp": temp[:-1],
            "res": '"%s"' % passives, "cap": '"%s"' % passives, "hbt": '"%s"' % hbt}
    if relabel is not None and relabel[0] == end:
        keys[relabel[1]] = relabel[2]
    return '[[corner]]\nname    = "%s"\n' % end + "".join(
        "%-7s = %s\n" % item for item in keys.items()) + "\n"


def expect_kept(name, table_path, configuration, expected):
    status, stdout, stderr = run(CORNERS, options=["kept", table_path, configuration])
    picked = [line.split()[-1] for line in stdout.splitlines()]
    if status != 0:
        report(name, "status %d, %s" % (status, stderr.strip()))
    elif picked != expected:
        report(name, "worst ends '%s', expected '%s'" % (" ".join(picked), " ".join(expected)))
    else:
        report(name)


SUPPLY_HIGH = [("twotone", ENDS_WCS[2], "twotone:", "idd_ma", 28.5),
               ("twotone", ENDS_WCS[3], "twotone:", "idd_ma", 28.0)]
VCE_HIGH = [("swing", ENDS_BCS[4], LO_CASES[0], "vce_max_quad_v", 1.46),
            ("swing", ENDS_BCS[5], LO_CASES[2], "vce_max_lo_v", 1.45)]
paths = kept_case("kept_worst", SUPPLY_HIGH + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]])
expect_kept("kept_worst_ends", *paths, [ENDS_WCS[2], ENDS_BCS[4]])

# The worse supply on the other end, and the worse Vce on the buffer
swapped = [(group, end, case, figure, {28.5: 28.0, 28.0: 28.5}[value])
           for group, end, case, figure, value in SUPPLY_HIGH]
paths = kept_case("kept_supply_swapped", swapped + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]])
expect_refusal("kept_supply_worst_elsewhere", CORNERS, None, "supply_current is worst at %s"
               % ENDS_WCS[3], options=["kept", *paths])
paths = kept_case("kept_supply_swapped_kept", swapped + VCE_HIGH, [ENDS_WCS[3], ENDS_BCS[4]])
expect_kept("kept_supply_swapped_kept", *paths, [ENDS_WCS[3], ENDS_BCS[4]])

buffer = [VCE_HIGH[0][:4] + (1.44,), VCE_HIGH[1]]
paths = kept_case("kept_vce_on_buffer", SUPPLY_HIGH + buffer, [ENDS_WCS[2], ENDS_BCS[4]])
expect_refusal("kept_vce_worst_on_buffer", CORNERS, None, "vce_max is worst at %s"
               % ENDS_BCS[5], options=["kept", *paths])

# A kept corner must carry the keys of the end that it names
paths = kept_case("kept_relabelled", SUPPLY_HIGH + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]],
                  relabel=(ENDS_WCS[2], "process", '"nokit"'))
expect_refusal("kept_relabelled_process", CORNERS, None, "has process nokit",
               options=["kept", *paths])
paths = kept_case("kept_relabelled_vdd", SUPPLY_HIGH + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]],
                  relabel=(ENDS_BCS[4], "vdd", "3.3"))
expect_refusal("kept_relabelled_vdd", CORNERS, None, "has vdd 3.3", options=["kept", *paths])

# A worst end past the plan's limit is refused even when it is kept
past = [SUPPLY_HIGH[0][:4] + (29.01,), SUPPLY_HIGH[1]]
paths = kept_case("kept_past_plan", past + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]])
expect_refusal("kept_worst_past_plan", CORNERS, None, "past the plan's 29",
               options=["kept", *paths])
within = [SUPPLY_HIGH[0][:4] + (28.99,), SUPPLY_HIGH[1]]
paths = kept_case("kept_within_plan", within + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]])
expect_kept("kept_worst_within_plan", *paths, [ENDS_WCS[2], ENDS_BCS[4]])

# Two ends equal at the table's precision are refused as a tie
tie = [VCE_HIGH[0], VCE_HIGH[0][:1] + (ENDS_BCS[6],) + VCE_HIGH[0][2:4] + (1.46002,)]
paths = kept_case("kept_tie", SUPPLY_HIGH + tie, [ENDS_WCS[2], ENDS_BCS[4]])
expect_refusal("kept_tied_worst", CORNERS, None, "at the table's precision",
               options=["kept", *paths])


paths = kept_case("kept_extra", SUPPLY_HIGH + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4], ENDS_ALL[9]])
expect_refusal("kept_extra_corner", CORNERS, None, "%s is kept and is the worst end of no row"
               % ENDS_ALL[9], options=["kept", *paths])


def garble(lines):
    index = next(number for number, line in enumerate(lines) if line.startswith("end ")) + 3
    fields = lines[index].split()
    fields[8] = "2x.0"
    return lines[:index] + [" ".join(fields)] + lines[index + 1:]


paths = kept_case("kept_garbled", SUPPLY_HIGH + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]], garble)
expect_refusal("kept_garbled_table", CORNERS, None, "does not parse", options=["kept", *paths])

paths = kept_case("kept_no_header", SUPPLY_HIGH + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]],
                  lambda lines: [line for line in lines if not line.startswith("end ")])
expect_refusal("kept_table_without_header", CORNERS, None, "no header line", options=["kept", *paths])

paths = kept_case("kept_short_table", SUPPLY_HIGH + VCE_HIGH, [ENDS_WCS[2], ENDS_BCS[4]],
                  lambda lines: [line for line in lines if not line.startswith(ENDS_ALL[40] + " ")])
expect_refusal("kept_table_lacks_an_end", CORNERS, None, "has no row of", options=["kept", *paths])

expect_refusal("kept_no_table", CORNERS, None, "table",
               options=["kept", os.path.join(scratch, "none.txt"), paths[1]])

# The study's configuration holds each end once, the kept ones included
path = os.path.join(folder_for("study_configuration"), "ends.toml")
status, stdout, stderr = run(CORNERS, options=["configuration", path])
with open(path) as stream:
    names = re.findall(r'^name\s*=\s*"([^"]*)"', stream.read(), re.M)
counts = [names.count(end) for end in ENDS_ALL]
if status == 0 and counts == [1] * len(ENDS_ALL):
    report("study_configuration_each_end_once")
else:
    report("study_configuration_each_end_once", "status %d, counts from %d to %d"
           % (status, min(counts), max(counts)))

# The committed table and configuration
expect_kept("kept_committed", os.path.join(ROOT, "doc", "corner_space.txt"),
            os.path.join(ROOT, "signoff", "mixer.toml"),
            ["ff_3v465_85c_bcs_bcs", "ff_3v465_0c_bcs_wcs"])

# The rows that signoff sim reported missed, by end and LO level
misses = [("swing", ENDS_BCS[2], LO_CASES[0], "vce_max"), ("twotone", ENDS_WCS[5], "twotone:", "supply_current"),
          ("twotone", ENDS_WCS[6], "twotone:", "supply_current")]
expect_study("study_missed_rows", study_folder("study_missed_rows", misses=misses),
             cells=[(ENDS_BCS[2], "missed", "vce_max@-6"), (ENDS_WCS[5], "missed", "supply_current"),
                    (ENDS_BCS[3], "missed", "-")],
             lines=["missed supply_current 2 ends", "missed vce_max@-6 1 ends"])

# The two swing forms just past and just within 10 mV, either way round
for name, shift, mark in (("study_forms_just_past", 0.0101, "*"), ("study_forms_just_within", -0.0099, ""),
                          ("study_forms_just_past_below", -0.0101, "*")):
    changes = [("forms_tt", "tt", LO_CASES[1] + "+long_form=1", "veb_max_v", 0.6 + shift)]
    expect_study(name, study_folder(name, changes),
                 lines=["tt -3 veb_max_v 0.6000 %.4f %+.4f%s" % (0.6 + shift, shift, mark)])

# Runs that are missing, garbled, cut short or failed
def study_refusal(name, folder, pattern, command="table"):
    expect_refusal(name, CORNERS, None, pattern, options=[command, folder])


study_refusal("study_missing_run",
              study_folder("study_missing_run", skip=[("swing", ENDS_BCS[9], LO_CASES[2])]),
              "no run of swing:lo_dbm=0 at " + ENDS_BCS[9])


def garbled(run_key, figures):
    lines = ["%s = %.6g" % item for item in figures.items()]
    if run_key == ("twotone", ENDS_WCS[4], "twotone:"):
        lines = [line.replace("10", "1O") if line.startswith("oip3_dbm") else line for line in lines]
    return lines


def measured(run_key, figures):
    lines = ["%s = %.6g" % item for item in figures.items()]
    if run_key[2] == "match:":
        lines = ["s11_db              =  %.6e at=  5.000000e+08" % figures["s11_db"]]
    return lines


expect_study("study_measure_lines", study_folder("study_measure_lines", edit=measured),
             cells=[(ENDS_ALL[4], "s11", "-14.00")])


def cut_short(run_key, figures):
    lines = ["%s = %.6g" % item for item in figures.items()]
    if run_key == ("op_match", ENDS_ALL[11], "match:"):
        lines = []
    return lines


study_refusal("study_garbled_figure", study_folder("study_garbled_figure", edit=garbled),
              "value '1O' of oip3_dbm does not parse")
study_refusal("study_figure_missing", study_folder("study_figure_missing", edit=cut_short),
              "run of match at %s gives no s11_db" % ENDS_ALL[11])

folder = study_folder("study_failed_run")
with open(os.path.join(folder, "op_match", ENDS_ALL[1], "op:", "status"), "w") as stream:
    stream.write("1\n")
study_refusal("study_failed_run", folder, "ended with status 1 and missed no row")

folder = study_folder("study_no_extremes",
                      skip=[("extremes", end, case) for end in EXTREME_ENDS
                            for case in ("startup:", "twotone:")])
study_refusal("study_no_extremes", folder, "no extremes runs")
study_refusal("study_no_folder", os.path.join(scratch, "study_absent"), "does not exist")
study_refusal("study_pick_missing_run",
              study_folder("study_pick_missing_run", skip=[("op_match", ENDS_ALL[0], "op:")]),
              "no run of op at " + ENDS_ALL[0], command="extremes")

# ------------------------------------------------------------------------------
# Capacitance balance
# ------------------------------------------------------------------------------
# The difference is taken over the mean of the two, in percent. By hand,
# 1.0 against 1.0203 fF is 200 x 0.0203 / 2.0203 = 2.0096 %, just past the
# 2 % of the npn_pair, and 1.0 against 1.0199 fF is 1.9704 %. In the mirror
# case CA to BB (0.2 fF) is compared with CB to BA (0.5 fF), 85.714 %.
def balance_case(name, pairs=("CA/CB", "BA/BB"), options=()):
    netlist = os.path.join("tests", "cases", name + ".spice")
    return run(BALANCE, netlist, list(pairs) + list(options))


def expect_balance(name, worst_pct, worst, options=()):
    status, stdout, stderr = balance_case(name, options=options)
    cell = name
    found = figures(stdout)
    named = [line.split("=", 1)[1].strip() for line in stdout.splitlines()
             if line.startswith(cell + "_balance_worst =")]
    if status != 0:
        report(name, "status %d, %s" % (status, stderr.strip()))
    elif abs(found.get(cell + "_balance_worst_pct", -1) - worst_pct) > 1e-3:
        report(name, "worst %s, expected %g" % (found.get(cell + "_balance_worst_pct"), worst_pct))
    elif named != [worst]:
        report(name, "worst named %s, expected %s" % (named, worst))
    else:
        report(name)


# A refusal ends with a non-zero status and one line of error that holds
# the pattern.
def judge_refusal(name, status, stderr, pattern):
    lines = stderr.strip().splitlines()
    if status == 0:
        report(name, "status 0, expected a refusal")
    elif len(lines) != 1 or pattern not in lines[0]:
        report(name, "message %s lacks '%s'" % (lines, pattern))
    else:
        report(name)


def expect_balance_refusal(name, pattern, pairs=("CA/CB", "BA/BB"), options=(), netlist=None):
    if netlist is None:
        status, stdout, stderr = balance_case(name, pairs, options)
    else:
        status, stdout, stderr = run(BALANCE, netlist, list(pairs) + list(options))
    judge_refusal(name, status, stderr, pattern)


expect_balance("balance_equal",   0.0,    "CA/CB to VSS", options=("--limit", "2"))
expect_balance("balance_inside",  1.9704, "CA/CB to VSS", options=("--limit", "2"))
expect_balance("balance_order_a", 4.8780, "CA/CB to VSS")
expect_balance("balance_order_b", 7.6923, "BA/BB to E")
expect_balance("balance_mirror",  85.714, "CA/CB to BB")
expect_balance_refusal("balance_past", "CA/CB to VSS differ by 2.010 %, over the 2 % allowed",
                       options=("--limit", "2"))
expect_balance_refusal("balance_garbled", "capacitor line not understood: Cw1 CB VSS 1.0f")
expect_balance_refusal("balance_extra_field", "capacitor line not understood: Cw0 CA VSS 1.0e-15 m=1")
expect_balance_refusal("balance_no_capacitor", "has no capacitors")
expect_balance_refusal("balance_no_subckt", "has no .subckt line")
expect_balance_refusal("balance_missing", "does not exist",
                       netlist=os.path.join("tests", "cases", "balance_absent.spice"))
EQUAL = os.path.join("tests", "cases", "balance_equal.spice")
expect_balance_refusal("balance_unknown_net", "net CX is not in the netlist", pairs=("CA/CX",),
                       netlist=EQUAL)
expect_balance_refusal("balance_bad_pair", "pair 'CA-CB' is not two nets", pairs=("CA-CB",),
                       netlist=EQUAL)
expect_balance_refusal("balance_twice", "net CA is named in two pairs", pairs=("CA/CB", "CA/BA"),
                       netlist=EQUAL)


# ------------------------------------------------------------------------------
# Netlist reduction
# ------------------------------------------------------------------------------
# Group A holds four fingers for two instances of ng 2, one finger turned
# the other way, so its drain collects 1 + 6 + 1 + 1 pF and 3 + 8 + 3 + 3 um
# and its source 2 + 5 + 2 + 2 pF and 4 + 7 + 4 + 4 um, half of each for
# each instance. The finger of another length and the one on other nets
# stay apart, and the unit's finger takes its flattened name.
REDUCE_SCHEMATIC = os.path.join("tests", "cases", "reduce_schematic.spice")
REDUCE_EXTRACTED = os.path.join("tests", "cases", "reduce_extracted.spice")


def reduce_case(name, extracted=REDUCE_EXTRACTED, schematic=REDUCE_SCHEMATIC, edit=None, edit_schematic=None):
    folder = folder_for(name)
    for source, edit_of, label in ((extracted, edit, "extracted"), (schematic, edit_schematic, "schematic")):
        if edit_of is not None:
            with open(os.path.join(ROOT, source)) as handle:
                text = edit_of(handle.read())
            source = os.path.join(folder, label + ".spice")
            with open(source, "w") as handle:
                handle.write(text)
        if label == "extracted":
            extracted = source
        else:
            schematic = source
    output = os.path.join(folder, "reduced.spice")
    status, stdout, stderr = run(REDUCE, None, (extracted, schematic, output))
    return status, stderr, output


def reduced_lines(output):
    lines = {}
    with open(output) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0][0] in "XCR":
                lines[fields[0]] = fields
    return lines


def parameters(fields):
    return {key: value for key, _, value in (field.partition("=") for field in fields if "=" in field)}


def expect_reduced(name, checks):
    status, stderr, output = reduce_case(name)
    if status != 0:
        report(name, "status %d, %s" % (status, stderr.strip()))
        return
    lines = reduced_lines(output)
    for instance, nodes, expected in checks:
        if instance not in lines:
            report(name, "no line " + instance)
            return
        if nodes is not None and lines[instance][1:5] != nodes:
            report(name, "%s on %s, expected %s" % (instance, lines[instance][1:5], nodes))
            return
        found = parameters(lines[instance])
        for key, value in expected.items():
            if key not in found or abs(float(found[key]) - value) > 1e-9 * abs(value):
                report(name, "%s has %s=%s, expected %g" % (instance, key, found.get(key), value))
                return
    report(name)


def expect_reduce_refusal(name, pattern, **options):
    status, stderr, output = reduce_case(name, **options)
    judge_refusal(name, status, stderr, pattern)


expect_reduced("reduce_group_count", [
    ("Xxa1", ["D1", "G", "S", "VSS"], {"w": 2e-6, "ng": 2, "ad": 4.5e-12, "pd": 8.5e-6, "as": 5.5e-12, "ps": 9.5e-6}),
    ("Xxa2", ["D1", "G", "S", "VSS"], {"w": 2e-6, "ng": 2, "ad": 4.5e-12, "pd": 8.5e-6, "as": 5.5e-12, "ps": 9.5e-6})])
expect_reduced("reduce_other_length", [
    ("Xxl", ["D1", "G", "S", "VSS"], {"l": 0.9e-6, "ng": 1, "ad": 1e-12, "pd": 3e-6})])
expect_reduced("reduce_other_nets", [
    ("Xxb", ["D2", "G", "S", "VSS"], {"l": 0.45e-6, "ng": 1, "ad": 1e-12})])
expect_reduced("reduce_hierarchy", [
    ("Xxu_xm", ["D2", "G", "xu_N1", "VSS"], {"ng": 1, "as": 1e-12}),
    ("X7", None, {})])

# An inner net that the extraction writes in lower case still meets its
# schematic group, and the reduced instance keeps the schematic's name.
status, stderr, output = reduce_case("reduce_net_case",
                                     edit=lambda text: text.replace("X6 D2 G xu_N1", "X6 D2 G xu_n1"))
if status != 0:
    report("reduce_net_case", "status %d, %s" % (status, stderr.strip()))
elif reduced_lines(output).get("Xxu_xm", [None] * 5)[1:5] != ["D2", "G", "xu_N1", "VSS"]:
    report("reduce_net_case", "Xxu_xm on %s" % reduced_lines(output).get("Xxu_xm", [None] * 5)[1:5])
else:
    report("reduce_net_case")


def capacitance_total(path):
    total = 0.0
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].startswith("C"):
                total += float(fields[3])
    return total


status, stderr, output = reduce_case("reduce_capacitance")
if status != 0:
    report("reduce_capacitance", stderr.strip())
elif abs(capacitance_total(output) - capacitance_total(os.path.join(ROOT, REDUCE_EXTRACTED))) > 1e-21:
    report("reduce_capacitance", "total %g, expected %g" % (capacitance_total(output), 4.25e-15))
elif abs(capacitance_total(output) - 4.25e-15) > 1e-21:
    report("reduce_capacitance", "total %g, expected 4.25e-15" % capacitance_total(output))
else:
    report("reduce_capacitance")

expect_reduce_refusal("reduce_indivisible",
                      "group of xa1 has 3 extracted fingers, but its 2 schematic instances have 4",
                      edit=lambda text: text.replace("X2 D1 G S VSS sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=1u l=0.45u pre_layout=0\n", ""))
expect_reduce_refusal("reduce_extra_finger",
                      "group of xa1 has 5 extracted fingers, but its 2 schematic instances have 4",
                      edit=lambda text: text.replace("X0 ", "X9 D1 G S VSS sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=1u l=0.45u\nX0 "))
expect_reduce_refusal("reduce_no_group", "have no schematic group",
                      edit=lambda text: text.replace("X5 D2 G S", "X5 D2 D1 S"))
expect_reduce_refusal("reduce_no_fingers", "schematic group of xb has no extracted fingers",
                      edit=lambda text: text.replace("X5 D2 G S VSS sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.45u pre_layout=0\n", ""))
expect_reduce_refusal("reduce_finger_width", "finger width 2e-06 differs from the schematic's 1e-06",
                      edit=lambda text: text.replace("as=2p ps=4u w=1u", "as=2p ps=4u w=2u", 1))
expect_reduce_refusal("reduce_multiplier", "has m=2, which the reduction does not share out",
                      edit_schematic=lambda text: text.replace("ng=1\nxu", "ng=1 m=2\nxu"))
expect_reduce_refusal("reduce_garbled", "line not understood: Q1 D1 G S",
                      edit=lambda text: text.replace("Cw0 ", "Q1 D1 G S\nCw0 "))
expect_reduce_refusal("reduce_no_area", "finger X5 has no ad",
                      edit=lambda text: text.replace("X5 D2 G S VSS sg13_hv_nmos ad=1p ", "X5 D2 G S VSS sg13_hv_nmos "))
expect_reduce_refusal("reduce_bad_value", "value '1q' is not a number",
                      edit=lambda text: text.replace("ad=5p", "ad=1q"))
expect_reduce_refusal("reduce_missing", "does not exist",
                      extracted=os.path.join("tests", "cases", "reduce_absent.spice"))
expect_reduce_refusal("reduce_no_cell", "has no subcircuit pair",
                      edit_schematic=lambda text: text.replace(".subckt pair", ".subckt other"))

scratch_folder.cleanup()
print("measure: %d passed, %d failed" % (passed, failed))
