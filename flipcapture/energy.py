"""Switching energy: the supply's charge over the whole event, from the waveform that ngspice writes."""

import os

import numpy

from flipcapture import engine
from flipcapture.engine import LOADS_PF, SLEWS_NS, CharacteriseError, Point

# the supply current must be back within this share of its final value before the window ends
SETTLE_SHARE = 0.01
# and must have stayed there over this last part of the window, so that the final value is a settled one
SETTLED_TAIL = 0.2


def settle_time(times, currents):
    """The time after which the current stays within SETTLE_SHARE of its final value."""
    final = currents[-1]
    away = numpy.nonzero(numpy.abs(currents - final) > SETTLE_SHARE * abs(final))[0]
    if len(away) == 0:
        return times[0]
    return times[min(away[-1] + 1, len(times) - 1)]


def event_energy(times, currents, start, stop, vdd, load_pf, charges_load, point):
    """Energy in fJ that the supply gives from start to stop (s), less the final standing current over the
    window and, where the output rises, the load's C VDD^2. The window must end settled."""
    # the deck writes its stop time to six digits
    if times[-1] < stop <= times[-1] * (1 + 1e-5):
        stop = times[-1]
    if start < times[0] or stop > times[-1] or stop <= start:
        raise CharacteriseError("%s: the window %.4g to %.4g ns lies outside the waveform's %.4g to %.4g ns"
                                % (point, start * 1e9, stop * 1e9, times[0] * 1e9, times[-1] * 1e9))
    inside = (times > start) & (times < stop)
    window_times = numpy.concatenate(([start], times[inside], [stop]))
    window_currents = numpy.interp(window_times, times, currents)
    settled = settle_time(window_times, window_currents)
    if settled > stop - SETTLED_TAIL * (stop - start):
        raise CharacteriseError("%s: the supply current is not back within %g %% of its final %.4g uA until "
                                "%.4g ns, too near the window's end at %.4g ns"
                                % (point, SETTLE_SHARE * 100, window_currents[-1] * 1e6, settled * 1e9, stop * 1e9))
    delivered = numpy.trapezoid(window_currents, window_times)
    standing = window_currents[-1] * (stop - start)
    load = load_pf * 1e-12 * vdd if charges_load else 0.0
    if charges_load and delivered < load:
        raise CharacteriseError("%s: the supply gives %.4g fC over the window, less than the load's %.4g fC"
                                % (point, delivered * 1e15, load * 1e15))
    return (delivered - standing - load) * vdd * 1e15


def supply_energy(folder, name, start, stop, vdd, load_pf, charges_load, point):
    """event_energy of one wrdata file in folder, which is removed once read."""
    path = os.path.join(folder, name)
    times, currents = engine.read_supply(path, point)
    energy = event_energy(times, currents, start, stop, vdd, load_pf, charges_load, point)
    os.remove(path)
    return energy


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
