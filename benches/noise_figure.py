# ==============================================================================
# noise_figure.py          noise figures from the .noise run log
# ==============================================================================
import math
import os
import re

from post_common import Parser, fail, run_folder

BOLTZMANN   = 1.380649e-23
REFERENCE_K = 290.0
ZERO_C_K    = 273.15

NAMES = ("gm_noise_in_v", "gm_noise_held_in_v", "gm_temp_c", "gm_source_ohm")


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
parser = Parser(prog="noise_figure.py")
parser.add_argument("folder", nargs="?")
arguments = parser.parse_args()

folder = run_folder(arguments.folder)

# ------------------------------------------------------------------------------
# Run log
# ------------------------------------------------------------------------------
log = os.path.join(folder, "run.log")
assignment = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")

values = {}
try:
    with open(log, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            match = assignment.fullmatch(line.rstrip("\r\n"))
            if match is None or match.group(1) not in NAMES:
                continue
            name, text = match.group(1), match.group(2).strip()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail("run.log line %d, value '%s' of %s does not parse" % (number, text, name))
            if name in values and values[name] != value:
                fail("run.log gives %s twice, as %g and %g" % (name, values[name], value))
            values[name] = value
except OSError as error:
    fail("cannot read %s: %s" % (log, error.strerror))

missing = [name for name in NAMES if name not in values]
if missing:
    fail("run.log has no line for " + ", ".join(missing))

# ------------------------------------------------------------------------------
# Noise factors
# ------------------------------------------------------------------------------
source = values["gm_source_ohm"]
kelvin = values["gm_temp_c"] + ZERO_C_K
if source <= 0:
    fail("gm_source_ohm of %g is not positive" % source)
if kelvin <= 0:
    fail("gm_temp_c of %g lies at or below absolute zero" % values["gm_temp_c"])

thermal = 4 * BOLTZMANN * kelvin * source
reference = 4 * BOLTZMANN * REFERENCE_K * source


def noise_figure(name):
    noise = values[name]
    if noise <= 0:
        fail("%s of %g is not positive" % (name, noise))
    if noise ** 2 < thermal:
        fail("%s of %g V/sqrt(Hz) lies below the source's own %g V/sqrt(Hz), the "
             "circuit is noiseless or the noise is referred to another resistance"
             % (name, noise, math.sqrt(thermal)))
    return 10 * math.log10(1 + (noise ** 2 - thermal) / reference)


working = noise_figure("gm_noise_in_v")
held = noise_figure("gm_noise_held_in_v")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
print("gm_nf_db = %.4f" % working)
print("gm_nf_held_db = %.4f" % held)
print("gm_nf_cancel_db = %.4f" % (held - working))
