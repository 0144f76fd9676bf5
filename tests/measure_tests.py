# ==============================================================================
# measure_tests.py          tests of the bench post-scripts
# ==============================================================================
import math
import os
import subprocess
import sys
import tempfile

import numpy

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWOTONE = os.path.join(ROOT, "benches", "twotone_fit.py")
NOISE   = os.path.join(ROOT, "benches", "noise_figure.py")
STARTUP = os.path.join(ROOT, "benches", "startup_check.py")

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
    # The record runs to the end of the window inclusive, as tran writes it.
    time = numpy.arange(int(round(stop / step)) + 1) * step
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
oip3 = iip3 + 20 * math.log10(2 / math.pi * gm * (100 * 50 / 150) * 0.953)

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


def garble(lines):
    lines[100] = lines[100].replace("e-", "x-", 1)


def shorten(lines):
    lines[100] = " ".join(lines[100].split()[:2]) + "\n"


def skip_sample(lines):
    del lines[2000]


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


def startup_record(name, core, held=None, supply=None, idd=None, edit=None):
    folder = folder_for(name)
    held = numpy.full_like(START_TIME, REFERENCE) if held is None else held
    supply = numpy.minimum(START_TIME / RAMP, 1) * 3.3 if supply is None else supply
    idd = 20 + 30 * numpy.exp(-((START_TIME - 0.5e-6) / 0.1e-6) ** 2) if idd is None else idd
    lines = ["time core held supply idd"]
    for row in zip(START_TIME, core, held, supply, idd):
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
expect_refusal("startup_short_row", STARTUP, folder, "fields for 5 columns")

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

scratch_folder.cleanup()
print("measure: %d passed, %d failed" % (passed, failed))
