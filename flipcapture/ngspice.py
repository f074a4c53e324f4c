"""One batch ngspice run in its own folder, set up for the ihp-sg13g2 kit."""

import os
import shutil
import subprocess

KIT = "ihp-sg13g2"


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
