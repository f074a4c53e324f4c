"""One batch ngspice run in its own folder, set up for the ihp-sg13g2 kit."""

import os
import re
import shutil
import subprocess

KIT = "ihp-sg13g2"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(%s)\s*$" % NUMBER)
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix", re.IGNORECASE)


class OutputError(Exception):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise OSError(f"PDK_ROOT is not set (it must hold {KIT})")
    return os.path.join(pdk_root, KIT)


def models():
    return os.path.join(kit_root(), "libs.tech", "ngspice", "models")


def run(folder, deck):
    """Runs folder/deck with the kit's .spiceinit and one thread; gives (exit status, output)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise OSError("ngspice is not on PATH")
    shutil.copy(os.path.join(kit_root(), "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    # ngspice runs two threads unless told otherwise
    with open(os.path.join(folder, ".spiceinit"), "a") as init:
        init.write("\nset num_threads=1\n")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done.returncode, done.stdout


def check(text, end_mark):
    """Output lines, once they hold no error line and reach end_mark."""
    lines = text.splitlines()
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if errors:
        raise OutputError("ngspice reported: %s" % errors[0])
    # a log cut inside the last number still reads as a value, so each deck echoes a line after them
    if end_mark not in [line.strip() for line in lines]:
        raise OutputError("the ngspice output stops before '%s'" % end_mark)
    return lines


def printed(text, end_mark):
    """Values printed as 'name = number', names in lower case, from output with no error line that reaches end_mark."""
    lines = check(text, end_mark)
    values = {}
    for line in lines:
        found = PRINTED.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values
