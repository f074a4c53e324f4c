"""Scan test of four sdfrbp_1 in one chain, simulated by Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "tests", "cases", "scan_chain_tb.v")
TOP = "scan_chain_tb"
WORK = os.path.join("build", "scan")

# The testbench compares 4 bits after reset, 8 while shifting in, 4 after the capture and 4 while
# shifting out. A summary with any other count means that the sequence was cut short or changed.
BITS = 20

PREFIX = "scan chain: "
SUMMARY = re.compile(r"scan chain: (\d+) bits compared, (\d+) mismatches$")
MISMATCH = re.compile(r"scan chain: mismatch in [a-z ]+ at cycle \d+, flop [0-3]: expected [01], got [01xz]$")
WATCHDOG = "scan chain: watchdog:"
TIMING_CHECKS = "warning: Timing checks are not supported."
TAIL = 10


class ScanError(Exception):
    pass


def failure(head, lines):
    return ScanError("\n".join([head] + lines))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ScanError("%s is not on PATH (Icarus Verilog)" % name)
    return path


def run_tool(command):
    try:
        return subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise ScanError("%s did not start: %s" % (command[0], error))


def judge(output):
    """The summary line of a finished simulation, or ScanError with the lines that fail it."""
    lines = [line.rstrip() for line in output.splitlines()]
    ours = [line for line in lines if line.startswith(PREFIX)]
    watchdog = [line for line in ours if line.startswith(WATCHDOG)]
    mismatches = [line for line in ours if MISMATCH.match(line)]
    summaries = [line for line in ours if SUMMARY.match(line)]
    garbled = [line for line in ours if line not in watchdog + mismatches + summaries]

    if watchdog:
        raise failure("the testbench's watchdog fired", mismatches + watchdog)
    if garbled:
        raise failure("unread testbench line", garbled)
    if len(summaries) != 1:
        # the last lines show where the simulation ended
        raise failure("%d summary lines, where the testbench prints one at its end" % len(summaries),
                      mismatches + [line for line in lines if line and line not in mismatches][-TAIL:])

    compared, counted = (int(group) for group in SUMMARY.match(summaries[0]).groups())
    if counted != len(mismatches):
        raise failure("the summary counts %d mismatches and the testbench printed %d" % (counted, len(mismatches)),
                      mismatches + summaries)
    if counted:
        raise failure("%d of %d bits differ" % (counted, compared), mismatches + summaries)
    if compared != BITS:
        raise failure("the testbench compared %d bits, not %d" % (compared, BITS), summaries)
    return summaries[0]


def scan(model, work=WORK):
    """Compile the testbench with MODEL and simulate it; return the summary and compiler notes."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    if not os.path.isfile(model):
        raise ScanError("no model %s" % model)
    os.makedirs(work, exist_ok=True)
    compiled = os.path.join(work, TOP + ".vvp")
    if os.path.exists(compiled):
        os.remove(compiled)

    # -gspecify puts the model's path delays in, so that Q moves after the clock as in a gate-level run
    command = [iverilog, "-g2012", "-gspecify", "-s", TOP, "-o", compiled, TESTBENCH, model]
    result = run_tool(command)
    if result.returncode != 0 or not os.path.isfile(compiled):
        raise ScanError("iverilog does not compile %s with the testbench (exit %d)\n%s"
                        % (model, result.returncode, (result.stdout + result.stderr).rstrip()))
    notes = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    if any(TIMING_CHECKS in line for line in notes):
        notes = [line for line in notes if TIMING_CHECKS not in line]
        notes.append("note: Icarus does not evaluate the model's timing checks ($setuphold, $recrem, $width)")

    result = run_tool([vvp, "-n", compiled])
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ScanError("vvp ended with exit %d\n%s" % (result.returncode, output.rstrip()))
    return judge(output), notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.scan", description=__doc__)
    parser.add_argument("model", help="Verilog model of sdfrbp_1, for example cells/sdfrbp_1/sdfrbp_1.v")
    parser.add_argument("--work", default=WORK, help="folder for the compiled simulation (default %s)" % WORK)
    args = parser.parse_args(argv)

    try:
        summary, notes = scan(args.model, args.work)
    except ScanError as error:
        print("scan: FAIL %s: %s" % (args.model, error))
        return 1
    for note in notes:
        print("scan: " + note)
    print("scan: ok %s: %s" % (args.model, summary[len(PREFIX):]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
