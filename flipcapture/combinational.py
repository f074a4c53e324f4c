"""Logic cells and the receiver: delay, slew, capacitance, energy and leakage from their functions."""

import os
from concurrent.futures import ThreadPoolExecutor

from flipcapture import energy, engine, library, logic
from flipcapture.engine import (EDGE_NS, END_MARK, HOLD_START_NS, INPUT_PCT, LEF, LOADS_PF, MIDDLE, OUTPUT_PCT,
                                SETTLE_NS, SLEW_PCT, SLEWS_NS, CellResult, CharacteriseError, Point)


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


def edge_wave(cell, pin, rising, slew_ns, corner):
    """PWL text of the switching input and the time its edge starts, after the pin's hold where it has one."""
    low, high = engine.levels(cell, pin, corner.vdd)
    ramp = slew_ns / ((SLEW_PCT[1] - SLEW_PCT[0]) / 100.0)
    start_level, end_level = (low, high) if rising else (high, low)
    held = library.CELLS[cell].held.get(pin)
    points = [(0.0, start_level)]
    if held is not None and held[0] == (0 if rising else 1):
        # from the DC point at the edge's end level, over to the held level, which it keeps
        points = [(0.0, end_level), (HOLD_START_NS, end_level), (HOLD_START_NS + ramp, start_level)]
        edge = HOLD_START_NS + ramp + held[1]
    else:
        edge = EDGE_NS
    points += [(edge, start_level), (edge + ramp, end_level)]
    text = " ".join("%.6gn %.6g" % point for point in points)
    return f"pwl({text})", edge, ramp


def edge_deck(title, cell, corner, netlist, ports, pin, side, rising, slew):
    """Deck lines up to the load: the cell, its side inputs held and the switching pin's source."""
    wave, edge, ramp = edge_wave(cell, pin, rising, slew, corner)
    lines = engine.header(title, corner, netlist) + engine.sources(cell, ports, corner, side, {pin: wave})
    return lines, edge, ramp


def load_runs(cell, corner, lines, pin, in_mark, edge_name, output, out_rises, start_rail, edge, tstop, loads,
              folder, point, energies=None):
    """Delays and output transitions after the edge of pin at time edge, one transient a load, on a deck that
    holds everything but the load. A list given as energies gets the switching energy of each load, in fJ."""
    lines = lines + [f"cload {output} 0 {loads[0]}p"]
    out_mark = corner.vdd * OUTPUT_PCT / 100.0
    slew_low, slew_high = (corner.vdd * pct / 100.0 for pct in SLEW_PCT)
    out_edge = "rise" if out_rises else "fall"
    step = library.CELLS[cell].step_ns
    lines += [".control", "set noaskquit"]
    names = []
    for index, load in enumerate(loads):
        lines += [
            f"alter cload {load}p",
            engine.tran_line(step, tstop, step),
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
            lines += engine.supply_lines(f"supply{index}.txt")
        names += [f"before{index}", f"delay{index}", f"low{index}", f"high{index}"]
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
            energies.append(energy.supply_energy(folder, f"supply{index}.txt", edge * 1e-9, tstop * 1e-9, corner.vdd,
                                                 load, out_rises, where))
    return delays, transitions


def timing_job(cell, corner, netlist, ports, pin, output, side, rising, slew, loads, folder, with_energy=True):
    """Delay and output transition of one input edge at one slew, for each load, and its switching energy
    unless with_energy is false."""
    edge_name = "rise" if rising else "fall"
    out_rises = logic.evaluate(library.CELLS[cell].function[output], dict(side, **{pin: int(rising)}))
    point = Point(cell, corner.name, f"{pin}->{output}", f"{pin} {edge_name}", slew)
    lines, edge, ramp = edge_deck(f"{cell} {pin} {edge_name} to {output} at {corner.name}, slew {slew} ns",
                                  cell, corner, netlist, ports, pin, side, rising, slew)
    low, high = engine.levels(cell, pin, corner.vdd)
    in_mark = low + (high - low) * INPUT_PCT / 100.0
    start_rail = 0.0 if out_rises else corner.vdd
    tstop = edge + ramp + library.CELLS[cell].window_ns
    long_run = with_energy and cell in library.CELLS and pin in library.CELLS[cell].energy_ns
    energies = [] if with_energy and not long_run else None
    delays, transitions = load_runs(cell, corner, lines, pin, in_mark, edge_name, output, bool(out_rises),
                                    start_rail, edge, tstop, loads, folder, point, energies)
    if long_run:
        energies = long_energy_runs(cell, corner, lines, edge, library.CELLS[cell].energy_ns[pin], loads,
                                    bool(out_rises), output, folder, point)
    found = {"delay": delays, "transition": transitions, "output_rises": bool(out_rises)}
    if with_energy:
        found["energy"] = energies
    return found


def long_energy_runs(cell, corner, lines, edge, window, loads, out_rises, output, folder, point):
    """Switching energy in fJ of each load from transients that run window ns past the edge, one deck for
    every load."""
    stop = edge + window
    step = library.CELLS[cell].step_ns
    lines = lines + [engine.long_options(), f"cload_energy {output} 0 {loads[0]}p", ".control", "set noaskquit"]
    for index, load in enumerate(loads):
        lines += [f"alter cload_energy {load}p", engine.long_tran_line(step, stop)]
        lines += engine.supply_lines(f"energy{index}.txt")
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    energy_folder = os.path.join(folder, "energy")
    engine.run(energy_folder, lines, [], point)
    return [energy.supply_energy(energy_folder, f"energy{index}.txt", edge * 1e-9, stop * 1e-9, corner.vdd, load,
                                 out_rises, Point(point.cell, point.corner, point.arc, point.edge, point.slew_ns, load))
            for index, load in enumerate(loads)]


def capacitance_job(cell, corner, netlist, ports, pin, side, rising, folder):
    """Charge into the pin over its swing, for one edge at the middle slew and load."""
    slew, load = SLEWS_NS[MIDDLE[0]], LOADS_PF[MIDDLE[1]]
    edge_name = "rise" if rising else "fall"
    point = Point(cell, corner.name, f"{pin} capacitance", edge_name, slew, load)
    lines, edge, ramp = edge_deck(f"{cell} {pin} charge, {edge_name}, at {corner.name}",
                                  cell, corner, netlist, ports, pin, side, rising, slew)
    low, high = engine.levels(cell, pin, corner.vdd)
    for output in library.signal_outputs(library.CELLS[cell]):
        lines.append(f"cload_{output} {output} 0 {load}p")
    stop = edge + ramp + SETTLE_NS
    step = library.CELLS[cell].step_ns
    lines += [
        ".control", "set noaskquit",
        engine.tran_line(step, stop + 0.1, step),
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


def passive_job(cell, corner, netlist, ports, pin, side, rising, slew, folder):
    """Energy in fJ of one input edge that moves no output, the outputs at the lightest load."""
    edge_name = "rise" if rising else "fall"
    point = Point(cell, corner.name, f"{pin} passive energy, {logic.state_name(side)}", edge_name, slew)
    lines, edge, ramp = edge_deck(f"{cell} {pin} {edge_name} with no output edge, at {corner.name}, slew {slew} ns",
                                  cell, corner, netlist, ports, pin, side, rising, slew)
    outputs = library.signal_outputs(library.CELLS[cell])
    for output in outputs:
        lines.append(f"cload_{output} {output} 0 {LOADS_PF[0]}p")
    long_run = library.CELLS[cell].energy_ns.get(pin)
    stop = edge + (long_run or ramp + library.CELLS[cell].window_ns)
    step = library.CELLS[cell].step_ns
    if long_run:
        lines.append(engine.long_options())
    tran = engine.long_tran_line(step, stop) if long_run else engine.tran_line(step, stop, step)
    lines += [".control", "set noaskquit", tran]
    names = []
    for output in outputs:
        lines += [f"meas tran m_{output.lower()}_start find v({output}) at={edge:g}n",
                  f"meas tran m_{output.lower()}_low min v({output}) from={edge:g}n to={stop:g}n",
                  f"meas tran m_{output.lower()}_high max v({output}) from={edge:g}n to={stop:g}n"]
        for name in ("start", "low", "high"):
            lines.append(f"let {output.lower()}_{name} = m_{output.lower()}_{name}")
            names.append(f"{output.lower()}_{name}")
    lines += ["print " + " ".join(names)] + engine.supply_lines("supply.txt")
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = engine.run(folder, lines, names, point)
    for output in outputs:
        start = values[f"{output.lower()}_start"]
        swing = max(abs(values[f"{output.lower()}_high"] - start), abs(values[f"{output.lower()}_low"] - start))
        if swing > 0.1 * corner.vdd:
            raise CharacteriseError("%s: %s moves by %.3g V, so the edge is no passive one" % (point, output, swing))
    return energy.supply_energy(folder, "supply.txt", edge * 1e-9, stop * 1e-9, corner.vdd, 0.0, False, point)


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
    candidates, capacitance, energies, passive = {}, {}, {}, {}
    for kind, key, outcome in outcomes:
        if kind == "timing":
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
