"""Logic cells and the receiver: delay, slew, capacitance, energy and leakage from their functions."""

import os
from concurrent.futures import ThreadPoolExecutor

from flipcapture import energy, engine, library, logic
from flipcapture.engine import (EDGE_NS, END_MARK, HOLD_START_NS, INPUT_PCT, LEF, LOADS_PF, MIDDLE, OUTPUT_PCT,
                                SETTLE_NS, SLEW_PCT, SLEWS_NS, CellResult, CharacteriseError, Point)

LONG_GRID_NS = 20.0


def arcs(cell):
    """(input, output, sense, side states) for every arc that the cell's functions imply, in the library's order."""
    info = library.CELLS[cell]
    inputs = library.signal_inputs(info)
    found = []
    for output, function in info.function.items():
        try:
            for pin, sense, sides in logic.arcs(function, inputs):
                found.append((pin, output, sense, sides))
        except logic.LogicError as error:
            raise CharacteriseError("%s: the function of %s, '%s': %s" % (cell, output, function, error))
    return found


def check_functions(cell):
    """Every signal output has a function, and every signal input moves an output."""
    info = library.CELLS[cell]
    outputs = library.signal_outputs(info)
    problems = ["%s has no function" % pin for pin in outputs if pin not in info.function]
    problems += ["%s has a function but is no signal output" % pin for pin in info.function if pin not in outputs]
    if problems:
        raise CharacteriseError("%s: %s" % (cell, ", ".join(problems)))
    moving = {pin for pin, _, _, _ in arcs(cell)}
    idle = [pin for pin in library.signal_inputs(info) if pin not in moving]
    if idle:
        raise CharacteriseError("%s: the input %s moves no output, so it would have no arc" % (cell, ", ".join(idle)))


def edge_wave(cell, pin, rising, slew_ns, corner, held=True):
    """Source text of the switching input, its dc level the edge's end level, and the time its edge starts,
    after the pin's hold where it has one and held is true. Without the hold the edge starts from the DC
    point at its starting level, which for a receiver's SLEEP is a settled sleep."""
    low, high = engine.levels(cell, pin, corner.vdd)
    ramp = slew_ns / ((SLEW_PCT[1] - SLEW_PCT[0]) / 100.0)
    start_level, end_level = (low, high) if rising else (high, low)
    hold = library.CELLS[cell].held.get(pin) if held else None
    points = [(0.0, start_level)]
    if hold is not None and hold[0] == (0 if rising else 1):
        # from the DC point at the edge's end level, over to the held level, which it keeps
        points = [(0.0, end_level), (HOLD_START_NS, end_level), (HOLD_START_NS + ramp, start_level)]
        edge = HOLD_START_NS + ramp + hold[1]
    else:
        edge = EDGE_NS
    points += [(edge, start_level), (edge + ramp, end_level)]
    text = " ".join("%.6gn %.6g" % point for point in points)
    return f"dc {end_level:g} pwl({text})", edge, ramp


def edge_deck(title, cell, corner, netlist, ports, pin, side, rising, slew, settings=engine.SETTINGS, held=True):
    """Deck lines up to the load: the cell, its side inputs held and the switching pin's source."""
    wave, edge, ramp = edge_wave(cell, pin, rising, slew, corner, held)
    lines = engine.header(title, corner, netlist, settings) + engine.sources(cell, ports, corner, side, {pin: wave})
    return lines, edge, ramp


def load_runs(cell, corner, lines, pin, in_mark, edge_name, output, out_rises, start_rail, edge, settled, loads,
              folder, point, energies=None, settings=engine.SETTINGS):
    """Delays and output transitions after the edge of pin at time edge, one transient a load, on a deck that
    holds everything but the load; the grid runs to settled (ns) and the run as long again. A list given as
    energies gets the switching energy of each load in fJ, and the deck's sources must then have the final
    state's dc levels."""
    outputs = library.signal_outputs(library.CELLS[cell])
    elements, tran = engine.transient(settings, edge, settled, settled + (settled - edge))
    lines = lines + elements + [f"cload {output} 0 {loads[0]}p"]
    out_mark = corner.vdd * OUTPUT_PCT / 100.0
    slew_low, slew_high = (corner.vdd * pct / 100.0 for pct in SLEW_PCT)
    out_edge = "rise" if out_rises else "fall"
    lines += [".control", "set noaskquit"]
    names = []
    for index, load in enumerate(loads):
        lines += [
            f"alter cload {load}p",
            tran,
            f"meas tran m_before{index} find v({output}) at={edge:g}n",
            f"meas tran m_delay{index} trig v({pin}) val={in_mark:g} {edge_name}=1 td={edge:g}n "
            f"targ v({output}) val={out_mark:g} {out_edge}=1 td={edge:g}n",
            f"meas tran m_low{index} when v({output})={slew_low:g} {out_edge}=1 td={edge:g}n",
            f"meas tran m_high{index} when v({output})={slew_high:g} {out_edge}=1 td={edge:g}n",
            # meas echoes its own line with more words, so the figures are printed under other names
            f"let before{index} = m_before{index}",
            f"let delay{index} = m_delay{index}",
            f"let low{index} = m_low{index}",
            f"let high{index} = m_high{index}",
            f"print before{index} delay{index} low{index} high{index}",
        ]
        if energies is not None:
            lines += engine.supply_lines(f"supply{index}.txt", outputs)
        names += [f"before{index}", f"delay{index}", f"low{index}", f"high{index}"]
    if energies is not None:
        lines += engine.supply_dc_lines()
        names.append("supply_dc")
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = engine.run(folder, lines, names, point)
    delays, transitions = [], []
    for index, load in enumerate(loads):
        where = Point(cell, corner.name, point.arc, point.edge, point.slew_ns, load)
        if abs(values[f"before{index}"] - start_rail) > 0.1 * corner.vdd:
            raise CharacteriseError("%s: %s is at %.3g V before the edge, not at its starting rail"
                                    % (where, output, values[f"before{index}"]))
        delay = values[f"delay{index}"] * 1e9
        transition = abs(values[f"high{index}"] - values[f"low{index}"]) * 1e9
        if delay <= 0 or transition <= 0:
            raise CharacteriseError("%s: delay %.4g ns and transition %.4g ns are not both positive"
                                    % (where, delay, transition))
        delays.append(delay)
        transitions.append(transition)
        if energies is not None:
            energies.append(energy.supply_energy(folder, f"supply{index}.txt", len(outputs), edge * 1e-9,
                                                 values["supply_dc"], corner.vdd, load, out_rises, where)[0])
    return delays, transitions


def arc_settings(cell, pin, settings):
    """The engine's finer settings for the timing runs of an input that Cell.fine names, else settings."""
    if settings == engine.SETTINGS and cell in library.CELLS and pin in library.CELLS[cell].fine:
        return engine.FINE[library.CELLS[cell].fine[pin]]
    return settings


def energy_window(cell, pin, corner):
    """The stated window (ns) of a pin whose events run long, or None where its windows close on charge."""
    window = library.CELLS[cell].energy_ns.get(pin) if cell in library.CELLS else None
    if isinstance(window, dict):
        if corner.name not in window:
            raise CharacteriseError("%s: no energy window for %s at %s" % (cell, pin, corner.name))
        return window[corner.name]
    return window


def timing_job(cell, corner, netlist, ports, pin, output, side, rising, slew, loads, folder, with_energy=True,
               settings=engine.SETTINGS):
    """Delay and output transition of one input edge at one slew, for each load, and its switching energy
    unless with_energy is false."""
    edge_name = "rise" if rising else "fall"
    out_rises = logic.evaluate(library.CELLS[cell].function[output], dict(side, **{pin: int(rising)}))
    point = Point(cell, corner.name, f"{pin}->{output}", f"{pin} {edge_name}", slew)
    title = f"{cell} {pin} {edge_name} to {output} at {corner.name}, slew {slew} ns"
    timing_settings = arc_settings(cell, pin, settings)
    lines, edge, ramp = edge_deck(title, cell, corner, netlist, ports, pin, side, rising, slew, timing_settings)
    low, high = engine.levels(cell, pin, corner.vdd)
    in_mark = low + (high - low) * INPUT_PCT / 100.0
    start_rail = 0.0 if out_rises else corner.vdd
    settled = grid_end(cell, edge, ramp)
    window = energy_window(cell, pin, corner) if with_energy else None
    energies = [] if with_energy and window is None else None
    delays, transitions = load_runs(cell, corner, lines, pin, in_mark, edge_name, output, bool(out_rises),
                                    start_rail, edge, settled, loads, folder, point, energies, timing_settings)
    if window is not None:
        lines, edge, ramp = edge_deck(title + ", energy", cell, corner, netlist, ports, pin, side, rising, slew,
                                      settings, held=False)
        energies = long_energy_runs(cell, corner, lines, edge, ramp, window, loads, bool(out_rises), output,
                                    folder, point, settings)
    found = {"delay": delays, "transition": transitions, "output_rises": bool(out_rises)}
    if with_energy:
        found["energy"] = energies
    return found


def tail_run(cell, corner, lines, edge, ramp, window, output, out_rises, folder, point, settings=engine.SETTINGS):
    """(share, window's end in ns): the charge above the final state's DC level after the energy window, against
    the charge moved within it, from one run at the lightest load that goes on, coarse, for TAIL_NS past the
    edge or ten stated windows."""
    outputs = library.signal_outputs(library.CELLS[cell])
    settled = grid_end(cell, edge, ramp, window)
    stop = edge + (10 * window if window else energy.TAIL_NS)
    elements, tran = engine.transient(settings, edge, settled, stop, long=True)
    lines = lines + elements + [engine.long_options(), f"cload_tail {output} 0 {LOADS_PF[0]}p", ".control",
                                "set noaskquit", tran]
    lines += engine.supply_lines("tail.txt", outputs) + engine.supply_dc_lines()
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    tail_folder = os.path.join(folder, "tail")
    dc = engine.run(tail_folder, lines, ["supply_dc"], point)["supply_dc"]
    path = os.path.join(tail_folder, "tail.txt")
    times, currents, waves = engine.read_waveform(path, len(outputs) + 1, point)
    _, closed = energy.event_energy(times, currents, waves, edge * 1e-9, dc, corner.vdd, LOADS_PF[0], out_rises, point,
                                    (edge + window) * 1e-9 if window else None)
    share = energy.tail_share(times, currents, edge * 1e-9, closed, dc, point)
    os.remove(path)
    return share, closed * 1e9 - edge


def tail_job(cell, corner, netlist, ports, pin, output, side, rising, folder, settings=engine.SETTINGS):
    """tail_run of one arc edge at the middle slew."""
    edge_name = "rise" if rising else "fall"
    slew = SLEWS_NS[MIDDLE[0]]
    out_rises = logic.evaluate(library.CELLS[cell].function[output], dict(side, **{pin: int(rising)}))
    window = energy_window(cell, pin, corner)
    point = Point(cell, corner.name, f"{pin}->{output}", f"{pin} {edge_name} tail", slew, LOADS_PF[0])
    lines, edge, ramp = edge_deck(f"{cell} {pin} {edge_name} to {output} at {corner.name}, the charge after the window",
                                  cell, corner, netlist, ports, pin, side, rising, slew, settings, held=window is None)
    return tail_run(cell, corner, lines, edge, ramp, window, output, bool(out_rises), folder, point, settings)


def check_tails(cell, corner, tails):
    """Fails on an arc edge whose charge after the window is TAIL_SHARE of its event or more, and prints the
    largest share."""
    if not tails:
        return
    for name, (share, length) in tails.items():
        if abs(share) >= energy.TAIL_SHARE:
            raise CharacteriseError("%s %s at %s: %.3g %% of the event's charge comes after its %.4g ns window, "
                                    "against %g %%" % (cell, name, corner.name, share * 100, length,
                                                       energy.TAIL_SHARE * 100))
    name, (share, length) = max(tails.items(), key=lambda item: abs(item[1][0]))
    print("%s at %s: the largest charge after a window is %.3g %% (%s, window %.4g ns)"
          % (cell, corner.name, share * 100, name, length))


def grid_end(cell, edge, ramp, window=None):
    """Where a run's grid ends: after the cell's timing window, and for an event with a stated window at least
    LONG_GRID_NS after the edge, over which the step check compares it with the fine reference."""
    if window:
        return edge + max(ramp + library.CELLS[cell].window_ns, LONG_GRID_NS)
    return edge + ramp + library.CELLS[cell].window_ns


def long_energy_runs(cell, corner, lines, edge, ramp, window, loads, out_rises, output, folder, point,
                     settings=engine.SETTINGS):
    """Switching energy in fJ of each load over window ns from the edge, one transient a load, fine over the
    cell's timing window and coarse after it."""
    stop = edge + window
    elements, tran = engine.transient(settings, edge, grid_end(cell, edge, ramp, window), stop, long=True)
    lines = lines + elements + [engine.long_options(), f"cload_energy {output} 0 {loads[0]}p", ".control",
                                "set noaskquit"]
    for index, load in enumerate(loads):
        lines += [f"alter cload_energy {load}p", tran]
        lines += engine.supply_lines(f"energy{index}.txt")
    lines += engine.supply_dc_lines() + [f"echo \"{END_MARK}\"", ".endc", ".end"]
    energy_folder = os.path.join(folder, "energy")
    dc = engine.run(energy_folder, lines, ["supply_dc"], point)["supply_dc"]
    return [energy.supply_energy(energy_folder, f"energy{index}.txt", 0, edge * 1e-9, dc, corner.vdd, load,
                                 out_rises, Point(point.cell, point.corner, point.arc, point.edge, point.slew_ns, load),
                                 stop * 1e-9)[0]
            for index, load in enumerate(loads)]


def capacitance_job(cell, corner, netlist, ports, pin, side, rising, folder, settings=engine.SETTINGS):
    """Charge into the pin over its swing, for one edge at the middle slew and load."""
    slew, load = SLEWS_NS[MIDDLE[0]], LOADS_PF[MIDDLE[1]]
    edge_name = "rise" if rising else "fall"
    point = Point(cell, corner.name, f"{pin} capacitance", edge_name, slew, load)
    lines, edge, ramp = edge_deck(f"{cell} {pin} charge, {edge_name}, at {corner.name}",
                                  cell, corner, netlist, ports, pin, side, rising, slew, settings)
    low, high = engine.levels(cell, pin, corner.vdd)
    for output in library.signal_outputs(library.CELLS[cell]):
        lines.append(f"cload_{output} {output} 0 {load}p")
    stop = edge + ramp + SETTLE_NS
    elements, tran = engine.transient(settings, edge, stop, stop + 0.1)
    lines += elements + [
        ".control", "set noaskquit",
        tran,
        f"meas tran m_charge integ i(v{pin}) from={edge:g}n to={stop:g}n",
        "let charge = m_charge",
        "print charge",
        f"echo \"{END_MARK}\"", ".endc", ".end",
    ]
    charge = engine.run(folder, lines, ["charge"], point)["charge"]
    # a source's current is positive into its + node, so a rising edge draws a negative current
    farads = -charge / (high - low) if rising else charge / (high - low)
    if farads <= 0:
        raise CharacteriseError("%s: charge over swing is %.4g fF, not positive" % (point, farads * 1e15))
    return farads * 1e12


def passive_cases(cell):
    """(pin, side) of each passive energy table of a cell with no flip-flop; the side state must hold every
    other input and leave every output where it is."""
    info = library.CELLS[cell]
    inputs = library.signal_inputs(info)
    found = []
    for pin, side in info.passive.items():
        others = sorted(other for other in inputs if other != pin)
        if pin not in inputs or sorted(side) != others:
            raise CharacteriseError("%s: the passive table of %s needs a level for each of %s, not %s"
                                    % (cell, pin, ", ".join(others) or "no pin", ", ".join(sorted(side)) or "none"))
        moved = [output for output, function in info.function.items()
                 if logic.evaluate(function, dict(side, **{pin: 0})) != logic.evaluate(function, dict(side, **{pin: 1}))]
        if moved:
            raise CharacteriseError("%s: %s moves %s under %s, so its table is no passive one"
                                    % (cell, pin, ", ".join(moved), logic.state_name(side)))
        found.append((pin, dict(side)))
    return found


def passive_control(cell, settings, edge, ramp, window):
    """(lines from the grid to the tran card, stop in ns) of a passive run: fine over the timing window and as
    long again, or over a stated window on the coarse step after the grid."""
    settled = grid_end(cell, edge, ramp, window)
    stop = edge + window if window else settled + (settled - edge)
    if settings.cap_ns is not None and settings.short:
        stop = min(stop, settled)
    elements, tran = engine.transient(settings, edge, settled, stop, long=bool(window))
    if window:
        elements.append(engine.long_options())
    return elements + [".control", "set noaskquit", tran], stop


def passive_job(cell, corner, netlist, ports, pin, side, rising, slew, folder, settings=engine.SETTINGS,
                split_ns=None):
    """Energy in fJ of one input edge that moves no output, the outputs at the lightest load. With split_ns,
    the energies before and after split_ns from the edge of a pin whose events run long."""
    edge_name = "rise" if rising else "fall"
    point = Point(cell, corner.name, f"{pin} passive energy, {logic.state_name(side)}", edge_name, slew)
    window = energy_window(cell, pin, corner)
    lines, edge, ramp = edge_deck(f"{cell} {pin} {edge_name} with no output edge, at {corner.name}, slew {slew} ns",
                                  cell, corner, netlist, ports, pin, side, rising, slew, settings, held=window is None)
    outputs = library.signal_outputs(library.CELLS[cell])
    for output in outputs:
        lines.append(f"cload_{output} {output} 0 {LOADS_PF[0]}p")
    control, stop = passive_control(cell, settings, edge, ramp, window)
    lines += control
    names = []
    for output in outputs:
        lines += [f"meas tran m_{output.lower()}_start find v({output}) at={edge:g}n",
                  f"meas tran m_{output.lower()}_low min v({output}) from={edge:g}n to={stop:g}n",
                  f"meas tran m_{output.lower()}_high max v({output}) from={edge:g}n to={stop:g}n"]
        for name in ("start", "low", "high"):
            lines.append(f"let {output.lower()}_{name} = m_{output.lower()}_{name}")
            names.append(f"{output.lower()}_{name}")
    lines += ["print " + " ".join(names)] + engine.supply_lines("supply.txt", outputs) + engine.supply_dc_lines()
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = engine.run(folder, lines, names + ["supply_dc"], point)
    for output in outputs:
        start = values[f"{output.lower()}_start"]
        swing = max(abs(values[f"{output.lower()}_high"] - start), abs(values[f"{output.lower()}_low"] - start))
        if swing > 0.1 * corner.vdd:
            raise CharacteriseError("%s: %s moves by %.3g V, so the edge is no passive one" % (point, output, swing))
    if split_ns is None:
        return energy.supply_energy(folder, "supply.txt", len(outputs), edge * 1e-9, values["supply_dc"], corner.vdd,
                                    0.0, False, point, stop * 1e-9 if window else None)[0]
    if not window:
        raise CharacteriseError("%s: only an edge with a stated window can be split" % point)
    path = os.path.join(folder, "supply.txt")
    times, currents, waves = engine.read_waveform(path, len(outputs) + 1, point)
    split = (edge + split_ns) * 1e-9
    first, _ = energy.event_energy(times, currents, waves, edge * 1e-9, values["supply_dc"], corner.vdd, 0.0, False,
                                   point, min(split, stop * 1e-9))
    second = 0.0
    if stop * 1e-9 > split * (1 + 1e-6):
        second, _ = energy.event_energy(times, currents, waves, split, values["supply_dc"], corner.vdd, 0.0, False,
                                        point, stop * 1e-9)
    os.remove(path)
    return first, second


def leakage_job(cell, corner, netlist, ports, state, folder):
    """Power drawn from every source at the DC point of one input state, in pW."""
    point = Point(cell, corner.name, "leakage", logic.state_name(state) or "no inputs")
    lines = engine.header(f"{cell} leakage, {point.edge}, at {corner.name}", corner, netlist)
    lines += engine.sources(cell, ports, corner, state)
    volts = engine.port_volts(cell, ports, corner, state)
    names = [f"i_{port.lower()}" for port in volts]
    lines += [".control", "set noaskquit", "op"]
    lines += [f"let i_{port.lower()} = i(v{port})" for port in volts]
    lines += ["print " + " ".join(names), f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = engine.run(folder, lines, names, point)
    watts = -sum(volts[port] * values[f"i_{port.lower()}"] for port in volts)
    return watts * 1e12


def slowest(candidates):
    """The (side, delay, transition) with the greatest delay at one table point; the first wins a tie."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best


def greatest(values):
    if not values:
        raise CharacteriseError("no value to choose from")
    return max(values)


def characterise_cell(cell, corner, netlist, work, jobs, lef=LEF):
    info = library.CELLS[cell]
    result = CellResult(cell, engine.area(cell, lef.format(cell=cell)))
    inputs = library.signal_inputs(info)
    check_functions(cell)
    if not info.function:
        engine.without_devices(cell, netlist)
        return result
    ports = engine.read_netlist(cell, netlist)

    # one job per input edge, side state and slew, in a fixed order
    tasks = []
    for pin, output, sense, sides in arcs(cell):
        for rising in (True, False):
            for side in sides:
                name = engine.folder_name(f"{pin}_{output}_{'rise' if rising else 'fall'}_{logic.state_name(side)}")
                for slew_index, slew in enumerate(SLEWS_NS):
                    arguments = (cell, corner, netlist, ports, pin, output, side, rising, slew, LOADS_PF,
                                 os.path.join(work, cell, f"{name}_{slew_index}"))
                    tasks.append(("timing", (pin, output, sense, tuple(side.items()), rising, slew_index),
                                  timing_job, arguments))
    for pin, output, sense, sides in arcs(cell):
        for rising in (True, False):
            name = engine.folder_name(f"tail_{pin}_{output}_{'rise' if rising else 'fall'}")
            tasks.append(("tail", f"{pin}->{output} {'rise' if rising else 'fall'}", tail_job,
                          (cell, corner, netlist, ports, pin, output, sides[0], rising, os.path.join(work, cell, name))))
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in logic.assignments(others):
            for rising in (True, False):
                name = engine.folder_name(f"cap_{pin}_{'rise' if rising else 'fall'}_{logic.state_name(side)}")
                tasks.append(("capacitance", (pin, rising), capacitance_job,
                              (cell, corner, netlist, ports, pin, side, rising, os.path.join(work, cell, name))))
    for pin, side in passive_cases(cell):
        for rising in (True, False):
            name = engine.folder_name(f"passive_{pin}_{'rise' if rising else 'fall'}_{logic.state_name(side)}")
            for slew_index, slew in enumerate(SLEWS_NS):
                tasks.append(("passive", (pin, tuple(side.items()), rising, slew_index), passive_job,
                              (cell, corner, netlist, ports, pin, side, rising, slew,
                               os.path.join(work, cell, f"{name}_{slew_index}"))))
    for state in logic.assignments(inputs):
        name = engine.folder_name("leak_" + logic.state_name(state))
        tasks.append(("leakage", tuple(state.items()), leakage_job,
                      (cell, corner, netlist, ports, state, os.path.join(work, cell, name))))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(kind, key, pool.submit(function, *arguments)) for kind, key, function, arguments in tasks]
        outcomes = [(kind, key, future.result()) for kind, key, future in futures]

    # every side state and input edge that moves the output one way, at each table point
    candidates, capacitance, energies, passive, tails = {}, {}, {}, {}, {}
    for kind, key, outcome in outcomes:
        if kind == "tail":
            tails[key] = outcome
        elif kind == "timing":
            pin, output, sense, side, rising, slew_index = key
            edge = "rise" if outcome["output_rises"] else "fall"
            for load_index, delay in enumerate(outcome["delay"]):
                point = candidates.setdefault((pin, output, sense, edge), {}).setdefault((slew_index, load_index), [])
                point.append((dict(side), delay, outcome["transition"][load_index]))
                energies.setdefault((pin, output, edge), {}).setdefault((slew_index, load_index), []).append(
                    (dict(side), outcome["energy"][load_index]))
        elif kind == "capacitance":
            capacitance.setdefault(key[0], {}).setdefault(key[1], []).append(outcome)
        elif kind == "passive":
            pin, side, rising, slew_index = key
            passive.setdefault((pin, logic.state_name(dict(side))), {}).setdefault(
                "rise" if rising else "fall", {})[slew_index] = outcome
        else:
            result.leakage[logic.state_name(dict(key))] = outcome
    energy.energy_tables(cell, corner, energies, passive, result)
    check_tails(cell, corner, tails)

    for (pin, output, sense, edge), points in candidates.items():
        arc = result.arcs.setdefault((pin, output), {"sense": sense})
        chosen = {index: slowest(found) for index, found in points.items()}
        rows = range(len(SLEWS_NS))
        columns = range(len(LOADS_PF))
        arc["cell_" + edge] = [[chosen[(row, column)][1] for column in columns] for row in rows]
        arc[edge + "_transition"] = [[chosen[(row, column)][2] for column in columns] for row in rows]
    for pin, by_edge in capacitance.items():
        result.capacitance[pin] = {
            "rise": greatest(by_edge[True]),
            "fall": greatest(by_edge[False]),
            "both": greatest(by_edge[True] + by_edge[False]),
        }
    return result
