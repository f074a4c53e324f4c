#!/usr/bin/env python3
# Peak excursion, time past 15 mV and receiver charge from kick runs
import sys
from pathlib import Path

STEP_TIME = 2e-9
CREF = 200e-15
MARGIN = 0.015


def load(path):
    # wrdata writes a time column ahead of every vector: t dv t y8 t y1 t isrc
    time, dv, isrc = [], [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            instant = float(fields[0])
            if instant < STEP_TIME:
                continue
            time.append(instant)
            dv.append(float(fields[1]))
            isrc.append(float(fields[7]))
    if len(time) < 2:
        raise ValueError("no samples after the step")
    return time, dv, isrc


def summary(time, dv, isrc):
    # The receivers' charge is what left through RSRC plus what stayed on CREF.
    source = 0.0
    receivers = [0.0]
    for i in range(1, len(time)):
        source += (time[i] - time[i - 1]) * 0.5 * (isrc[i] + isrc[i - 1])
        receivers.append(-source + CREF * (dv[i] - dv[0]))

    beyond = [instant for instant, value in zip(time, dv) if abs(value) > MARGIN]
    width = beyond[-1] - beyond[0] if beyond else 0.0
    peak = max(range(len(dv)), key=lambda i: abs(dv[i]))
    charge_peak = max(range(len(receivers)), key=lambda i: abs(receivers[i]))
    return dv[peak], time[peak] - STEP_TIME, width, receivers[charge_peak], receivers[-1]


def main(folders):
    status = 0
    for folder in folders:
        name = Path(folder).name
        try:
            peak, at, width, charge_peak, net = summary(*load(Path(folder) / "kick.txt"))
        except (OSError, ValueError, IndexError) as error:
            print("error: %s: %s" % (name, error), file=sys.stderr)
            status = 1
            continue
        print("%-28s peak %+6.2f mV at %.3f ns, beyond 15 mV %.3f ns, receiver charge peak %+.2f fC, net %+.2f fC" % (
            name, peak * 1e3, at * 1e9, width * 1e9, charge_peak * 1e15, net * 1e15))
    return status


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: kick_waveforms.py RUN_FOLDER ...")
    sys.exit(main(sys.argv[1:]))
