# ==============================================================================
# noise_figure.py          noise figures from the .noise run log
# ==============================================================================
import math

from post_common import Parser, fail, read_log, run_folder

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
values = read_log(folder, NAMES)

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
