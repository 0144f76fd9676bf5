# ==============================================================================
# post_common.py          shared parts of the bench post-scripts
# ==============================================================================
import argparse
import os
import sys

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
