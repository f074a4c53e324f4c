"""Switching energy: the supply's charge over the whole event, from the waveform that ngspice writes."""

import os

import numpy

from flipcapture import engine
from flipcapture.engine import LOADS_PF, SLEWS_NS, CharacteriseError, Point

# A window closes once every output is within OUTPUT_SHARE of the supply of its final level and the current
# above the final state's DC level is below CLOSE_SHARE of its peak, and the run must stay so over at least
# CLOSED_PART of it after the edge.
OUTPUT_SHARE = 0.01
CLOSE_SHARE = 1e-3
CLOSED_PART = 0.1
# the charge after a window, from a long run once an arc and corner, against the event's
TAIL_SHARE = 0.01
TAIL_NS = 5000.0


def clip(times, start, stop, point):
    """start and stop (s) checked against the waveform, stop pulled onto its last time where the deck's
    six digits put it a little past."""
    if times[-1] < stop <= times[-1] * (1 + 1e-5):
        stop = times[-1]
    if start < times[0] or stop > times[-1] or stop <= start:
        raise CharacteriseError("%s: the window %.4g to %.4g ns lies outside the waveform's %.4g to %.4g ns"
                                % (point, start * 1e9, stop * 1e9, times[0] * 1e9, times[-1] * 1e9))
    return stop


def charge(times, currents, start, stop):
    """The integral of currents from start to stop (s), interpolated at both ends."""
    inside = (times > start) & (times < stop)
    window_times = numpy.concatenate(([start], times[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(window_times, times, currents), window_times))


def close_time(times, excess, outputs, start, vdd, point):
    """The time after which every output stays within OUTPUT_SHARE of its final level and the current above
    the DC level within CLOSE_SHARE of its peak."""
    after = times >= start
    if not numpy.any(after):
        raise CharacteriseError("%s: the waveform ends before the edge at %.4g ns" % (point, start * 1e9))
    peak = float(numpy.max(numpy.abs(excess[after])))
    away = numpy.abs(excess) > CLOSE_SHARE * peak
    for output in outputs:
        away |= numpy.abs(output - output[-1]) > OUTPUT_SHARE * vdd
    away &= after
    found = numpy.nonzero(away)[0]
    closed = start if len(found) == 0 else float(times[min(found[-1] + 1, len(times) - 1)])
    if closed > times[-1] - CLOSED_PART * (times[-1] - start):
        raise CharacteriseError("%s: the window closes only at %.4g ns, too near the run's end at %.4g ns (the "
                                "current above its DC level %.4g uA must fall below %g %% of its %.4g uA peak)"
                                % (point, closed * 1e9, times[-1] * 1e9, excess[-1] * 1e6, CLOSE_SHARE * 100,
                                   peak * 1e6))
    return closed


def event_energy(times, currents, outputs, start, dc, vdd, load_pf, charges_load, point, stop=None):
    """(energy in fJ, window's end in s): what the supply gives from start until the window closes, or until
    stop where one is given, less the final state's DC current over the window and, where the output rises,
    the load's C VDD^2."""
    excess = currents - dc
    if stop is None:
        stop = close_time(times, excess, outputs, start, vdd, point)
    stop = clip(times, start, stop, point)
    delivered = charge(times, currents, start, stop)
    load = load_pf * 1e-12 * vdd if charges_load else 0.0
    if charges_load and delivered < load:
        raise CharacteriseError("%s: the supply gives %.4g fC over the window, less than the load's %.4g fC"
                                % (point, delivered * 1e15, load * 1e15))
    # A receiver's stage current differs between its two input states, so one edge alone can come below zero
    # and only the pair of edges is positive.
    return (delivered - dc * (stop - start) - load) * vdd * 1e15, stop


def tail_share(times, currents, start, stop, dc, point):
    """The charge above the DC level after the window, as a share of the charge moved within it."""
    excess = currents - dc
    stop = clip(times, start, stop, point)
    moved = charge(times, numpy.abs(excess), start, stop)
    if moved <= 0:
        raise CharacteriseError("%s: no charge moves within the window" % point)
    return charge(times, excess, stop, float(times[-1])) / moved


def supply_energy(folder, name, outputs, start, dc, vdd, load_pf, charges_load, point, stop=None):
    """event_energy of one wrdata file in folder holding the supply current and outputs voltages after it,
    which is removed once read."""
    path = os.path.join(folder, name)
    times, currents, waves = engine.read_waveform(path, outputs + 1, point)
    found = event_energy(times, currents, waves, start, dc, vdd, load_pf, charges_load, point, stop)
    os.remove(path)
    return found


def paired(rise, fall, point):
    """Rise and fall tables that each hold half of the pair's energy at every point. The switching input's own
    edge couples charge through the gate overlaps into the supply and back on the other edge, so the falling
    output's event alone can be below zero while the pair is not."""
    if len(rise) != len(fall) or any(len(up) != len(down) for up, down in zip(rise, fall)):
        raise CharacteriseError("%s: the rise and fall tables differ in size" % point)
    rows = []
    for row_rise, row_fall in zip(rise, fall):
        row = []
        for up, down in zip(row_rise, row_fall):
            total = up + down
            if total < 0:
                raise CharacteriseError("%s: the rise and fall events give %.4g fJ together, below zero"
                                        % (point, total))
            row.append(total / 2)
        rows.append(row)
    return rows


def greatest(candidates, point):
    """The greatest energy over the side states at one table point; the first wins a tie."""
    if not candidates:
        raise CharacteriseError("%s: no side state to choose an energy from" % point)
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best


# Tables

def scaled(table_values):
    """fJ to the Liberty's pJ (1 V times 1 pF)."""
    return [[value * 1e-3 for value in row] for row in table_values]


def energy_tables(cell, corner, energies, passive, result):
    """Fills result.energy and result.passive from the events' fJ: the greatest side state at each point, and
    each table holding half of its rise and fall pair, in pJ."""
    rows, columns = range(len(SLEWS_NS)), range(len(LOADS_PF))
    events = {}
    for (pin, output, edge), points in energies.items():
        where = Point(cell, corner.name, f"{pin}->{output}", f"{edge} energy")
        missing = [(row, column) for row in rows for column in columns if (row, column) not in points]
        if missing:
            raise CharacteriseError("%s: no run at %d table points" % (where, len(missing)))
        events.setdefault((pin, output), {})[edge] = [
            [greatest(points[(row, column)], where)[1] for column in columns] for row in rows]
    for (pin, output), by_edge in events.items():
        where = Point(cell, corner.name, f"{pin}->{output}", "energy")
        if set(by_edge) == {"rise", "fall"}:
            half = paired(by_edge["rise"], by_edge["fall"], where)
            result.energy[(pin, output)] = {"rise": scaled(half), "fall": scaled(half)}
        else:
            for edge, table_values in by_edge.items():
                if any(value < 0 for row in table_values for value in row):
                    raise CharacteriseError("%s: the %s event gives a negative energy" % (where, edge))
                result.energy[(pin, output)] = {edge: scaled(table_values)}
    for (pin, when), by_edge in passive.items():
        where = Point(cell, corner.name, f"{pin} passive energy, {when}", "energy")
        if set(by_edge) != {"rise", "fall"} or any(set(values) != set(rows) for values in by_edge.values()):
            raise CharacteriseError("%s: a passive edge lacks a slew" % where)
        half = paired([[by_edge["rise"][row] for row in rows]], [[by_edge["fall"][row] for row in rows]],
                      where)[0]
        result.passive.setdefault(pin, []).append((when, {"rise": scaled([half])[0], "fall": scaled([half])[0]}))
