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
