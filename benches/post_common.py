# ==============================================================================
# post_common.py          shared parts of the bench post-scripts
# ==============================================================================
import argparse
import math
import os
import re
import sys

import numpy

PROGRAM = os.path.splitext(os.path.basename(sys.argv[0]))[0]

# Collector, base and emitter of each active npn13G2, by the mixer's nets
QUAD   = {"q1": ("rfp", "qp", "ep"), "q2": ("rfn", "qn", "ep"),
          "q3": ("rfp", "qn", "en"), "q4": ("rfn", "qp", "en")}
BUFFER = {"q1": ("qn", "bp", "eb"), "q2": ("qp", "bn", "eb")}


def fail(message):
    sys.stderr.write(PROGRAM + ": " + message + "\n")
    sys.exit(1)


class Parser(argparse.ArgumentParser):
    # argparse prints its usage over several lines, so its errors go through
    # fail to keep to one line.
    def error(self, message):
        fail(message)


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder, give one as argument or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        fail("run folder %s does not exist" % folder)
    return folder


def read_record(folder, name, columns):
    # A wrdata record: a header of vector names, then rows of numbers.
    try:
        with open(os.path.join(folder, name), errors="replace") as stream:
            lines = [(number, line.split()) for number, line in enumerate(stream, 1)]
    except OSError as error:
        fail("cannot read %s: %s" % (name, error.strerror))

    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        fail("%s is empty" % name)

    header = lines[0][1]
    for column in columns:
        if column not in header:
            fail("%s has no column %s" % (name, column))
    if len(lines) < 3:
        fail("%s holds fewer than two rows" % name)

    values = numpy.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            fail("%s line %d has %d fields for %d columns"
                 % (name, number, len(fields), len(header)))
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            fail("%s line %d is not numeric" % (name, number))
    if not numpy.isfinite(values).all():
        fail("%s holds a value that is not finite" % name)

    return {column: values[:, header.index(column)] for column in columns}


def read_log(folder, names):
    # Lines "name = number" of the deck's run.log, each name once.
    log = os.path.join(folder, "run.log")
    assignment = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")

    values = {}
    try:
        with open(log, errors="replace") as stream:
            for number, line in enumerate(stream, 1):
                match = assignment.fullmatch(line.rstrip("\r\n"))
                if match is None or match.group(1) not in names:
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

    missing = [name for name in names if name not in values]
    if missing:
        fail("run.log has no line for " + ", ".join(missing))
    return values


def window_steps(name, time, window, highest, samples_per_turn=8):
    # The record's step and the number of steps in the window. wrdata prints
    # about ten significant figures, so the steps are held to 1 % of their
    # mean rather than compared exactly.
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or numpy.max(numpy.abs(numpy.diff(time) - step)) > 0.01 * step:
        fail("%s has no uniform time step" % name)

    samples = window / step
    count = int(round(samples))
    if abs(samples - count) > 1e-3:
        fail("%s steps by %g s, and the window of %g s is not a whole number of steps"
             % (name, step, window))
    if 1 / (highest * step) < samples_per_turn:
        fail("%s has %.2f samples per period of %g Hz, fewer than %d"
             % (name, 1 / (highest * step), highest, samples_per_turn))
    return step, count


def window_record(folder, name, columns, window, lo, highest, repeated,
                  samples_per_turn=8, repeat_tolerance=0.01):
    # A linearized record of a window after settling. ngspice saves its first
    # point after the start time, so linearize extrapolates the record's
    # first sample. The decks start the record one step early, and the window
    # is taken from the record's end: the window's samples, then one LO period
    # that must repeat the window's start in each column of repeated. A tone
    # off its bin or a circuit still settling gives a record that does not.
    record = read_record(folder, name, ("time",) + tuple(columns))
    time = record["time"]
    step, count = window_steps(name, time, window, highest, samples_per_turn)

    period = int(math.ceil(1 / (lo * step) - 1e-6))
    if len(time) < 1 + count + period:
        fail("%s holds %d samples, fewer than one step, the window and one LO period, %d"
             % (name, len(time), 1 + count + period))
    start = len(time) - count - period

    windowed = {}
    for column in columns:
        signal = record[column][start:]
        part = signal[:count]
        if column in repeated:
            if numpy.max(part) == numpy.min(part):
                fail("%s has a constant %s" % (name, column))
            scale = numpy.max(numpy.abs(part))
            drift = numpy.max(numpy.abs(signal[count:] - signal[:period]))
            if drift > repeat_tolerance * scale:
                fail("%s has a %s that does not repeat after the window, by %.3g of its "
                     "peak, the record is not coherent or not settled" % (name, column, drift / scale))
        windowed[column] = part
    return windowed


def collector_emitter(nodes, devices):
    # Vce over the record of each device named in devices
    return {name: nodes[c] - nodes[e] for name, (c, b, e) in devices.items()}


def spectrum(signal):
    # Peak amplitude in each bin of a window of whole cycles, and the least
    # amplitude that the record resolves. wrdata prints about ten significant
    # figures, so an amplitude under 1e-8 of the peak counts as zero.
    amplitude = 2 * numpy.abs(numpy.fft.rfft(signal)) / len(signal)
    return amplitude, 1e-8 * numpy.max(numpy.abs(signal))


def coherent_bins(frequencies, window):
    # Each frequency must hold a whole number of cycles in the window, within
    # 1e-6 of a cycle, and fall in a bin of its own.
    bins = {}
    for name, frequency in frequencies.items():
        if frequency <= 0:
            fail("%s lies at %g Hz, not above 0" % (name, frequency))
        cycles = window * frequency
        if abs(cycles - round(cycles)) > 1e-6:
            fail("window of %g s is not coherent, it holds %.6f cycles of %s at %g Hz"
                 % (window, cycles, name, frequency))
        bins[name] = int(round(cycles))

    taken = {}
    for name, index in bins.items():
        if index in taken:
            fail("%s and %s fall in the same bin, %g Hz" % (taken[index], name, index / window))
        taken[index] = name
    return bins
