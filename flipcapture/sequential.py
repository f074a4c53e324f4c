"""Flip-flops: clock-to-output and reset arcs, pin capacitance and the leakage of every stored state."""

import os
from concurrent.futures import ThreadPoolExecutor

from flipcapture import combinational, energy, engine, library, logic
from flipcapture.engine import (END_MARK, INPUT_PCT, LOADS_PF, MIDDLE, SLEW_PCT, SLEWS_NS, CellResult,
                                CharacteriseError, Point)

STATE_PIN = "Q"

PREPARE_RAMP_NS = 0.02
# Set-up edges before the one that is timed. The kit's flip-flop at slow needs more than 0.15 ns of recovery
# before the capture pulse, so each step has 0.2 ns or more.
RELEASE_NS = 0.1
CAPTURE_NS = (0.6, 1.1)
CLOCK_SIDE_NS = 1.3
DATA_SIDE_NS = 1.5
EDGE_NS = 2.3


def flop(cell):
    found = library.CELLS[cell].flop
    if found is None:
        raise CharacteriseError("%s has no flip-flop in flipcapture/library.py" % cell)
    return found


def outputs(cell):
    """(output pin, True where it is the stored state, False where it is its complement)."""
    info = library.CELLS[cell]
    found = []
    for pin in library.signal_outputs(info):
        function = info.function.get(pin, "").replace(" ", "")
        if function == "IQ":
            found.append((pin, True))
        elif function == "IQN":
            found.append((pin, False))
        else:
            raise CharacteriseError("%s: output %s has the function '%s', not IQ or IQN" % (cell, pin, function))
    return found


def clear_pin(cell):
    """The asynchronous pin and the level that clears: '!RESET_B' gives (RESET_B, 0)."""
    tree = logic.parse(flop(cell).clear)
    if tree[0] == "not" and tree[1][0] == "name":
        return tree[1][1], 0
    if tree[0] == "name":
        return tree[1], 1
    raise CharacteriseError("%s: the clear '%s' is not one pin" % (cell, flop(cell).clear))


def data_pins(cell):
    """The inputs that the next state reads, in the library's order. Every input of the cell must be the clock,
    the clear or one of them, and the next state must depend on each."""
    info = flop(cell)
    clear, _ = clear_pin(cell)
    inputs = library.signal_inputs(library.CELLS[cell])
    try:
        named = logic.names(logic.parse(info.next_state))
    except logic.LogicError as error:
        raise CharacteriseError("%s: cannot read the next state '%s' (%s)" % (cell, info.next_state, error))
    unknown = sorted(named - set(inputs))
    if unknown:
        raise CharacteriseError("%s: the next state '%s' names %s, which is no input of the cell"
                                % (cell, info.next_state, ", ".join(unknown)))
    for pin, role in ((info.clocked_on, "clock"), (clear, "clear")):
        if pin not in inputs:
            raise CharacteriseError("%s: the %s %s is no input of the cell" % (cell, role, pin))
        if pin in named:
            raise CharacteriseError("%s: the next state '%s' reads the %s %s" % (cell, info.next_state, role, pin))
    data = [pin for pin in inputs if pin in named]
    idle = [pin for pin in inputs if pin not in data and pin not in (info.clocked_on, clear)]
    if idle or not data:
        raise CharacteriseError("%s: inputs %s are not the clock, the clear and the pins of the next state '%s'"
                                % (cell, ", ".join(inputs), info.next_state))
    for pin in data:
        if not sensitive_levels(cell, pin, data):
            raise CharacteriseError("%s: the next state '%s' never depends on %s" % (cell, info.next_state, pin))
    return data


def next_value(cell, levels):
    return int(logic.evaluate(flop(cell).next_state, levels))


def sensitive_levels(cell, pin, data=None):
    """Each assignment of the other data pins under which the next state follows pin's level, in order."""
    others = [other for other in (data or data_pins(cell)) if other != pin]
    return [levels for levels in logic.assignments(others)
            if next_value(cell, dict(levels, **{pin: 0})) != next_value(cell, dict(levels, **{pin: 1}))]


def giving(cell, value):
    """Every assignment of the data pins whose next state is value, in order."""
    return [levels for levels in logic.assignments(data_pins(cell)) if next_value(cell, levels) == value]


def plain_data(cell):
    """(pin, levels): the first data pin, and the first levels of the others under which the next state is that
    pin itself, so that the cell works as a plain D flip-flop. The clear's arcs, recovery, removal and the pulse
    widths are taken this way."""
    data = data_pins(cell)
    pin = data[0]
    for levels in sensitive_levels(cell, pin, data):
        if next_value(cell, dict(levels, **{pin: 1})):
            return pin, levels
    raise CharacteriseError("%s: no levels of %s make the next state '%s' equal to %s"
                            % (cell, ", ".join(data[1:]), flop(cell).next_state, pin))


def starting_levels(cell, stored, wanted):
    """Data pin levels whose next state is stored, as close to the wanted levels as that allows; the first
    such assignment wins a tie."""
    best, agreed = None, -1
    for levels in giving(cell, stored):
        count = sum(1 for pin, level in levels.items() if wanted.get(pin) == level)
        if count > agreed:
            best, agreed = levels, count
    if best is None:
        raise CharacteriseError("%s: no data levels give a next state of %d" % (cell, stored))
    return best


def states(cell):
    """(input assignment, stored Q) of every leakage state: each input combination with both stored values,
    and only the cleared value while the clear is asserted."""
    info = library.CELLS[cell]
    found = []
    for assignment in logic.assignments(library.signal_inputs(info)):
        cleared = logic.evaluate(flop(cell).clear, assignment)
        for stored in ((0,) if cleared else (0, 1)):
            found.append((assignment, stored))
    return found


def state_name(assignment, stored):
    return logic.state_name(dict(assignment, **{STATE_PIN: stored}))


def storage_levels(cell, assignment, stored, vdd):
    """Volts on each storage node of the schematic in one state, for the DC point's nodeset."""
    levels = {}
    for node, expression in flop(cell).storage.items():
        levels[node] = vdd if logic.evaluate(expression, dict(assignment, **{STATE_PIN: stored})) else 0.0
    return levels


def pwl(steps, ramp_ns, vdd):
    """PWL text of a pin that starts at steps[0]'s level and ramps to each later level at its time."""
    level = steps[0][1]
    points = [(0.0, level * vdd)]
    for time, new_level, ramp in steps[1:]:
        ramp = ramp_ns if ramp is None else ramp
        if time <= points[-1][0]:
            raise CharacteriseError("a wave's edge at %g ns comes before its last point" % time)
        points += [(time, level * vdd), (time + ramp, new_level * vdd)]
        level = new_level
    return "pwl(%s)" % " ".join("%.6gn %.6g" % point for point in points)


def scenario(cell, timed, rising, side, stored_before):
    """Steps of every signal input: reset released, stored_before taken on a clock pulse, the side levels
    applied, and the timed pin's edge at EDGE_NS (its ramp is None, for the slew). Step: (ns, level, ramp)."""
    clock = flop(cell).clocked_on
    clear, clear_level = clear_pin(cell)
    ramp = PREPARE_RAMP_NS
    timed_start = 0 if rising else 1
    # the side levels, and the timed pin's starting level, before the edge
    wanted = dict(side, **{timed: timed_start})
    steps = {clear: [(0.0, clear_level)], clock: [(0.0, 0)]}
    for pin, level in starting_levels(cell, stored_before, wanted).items():
        steps[pin] = [(0.0, level)]
    # a timed edge that releases the clear keeps it asserted until then
    if not (timed == clear and timed_start == clear_level):
        steps[clear].append((RELEASE_NS, 1 - clear_level, ramp))
    if stored_before:
        steps[clock] += [(CAPTURE_NS[0], 1, ramp), (CAPTURE_NS[1], 0, ramp)]

    # the clock moves first, so that a data change never races it
    for pin, level in wanted.items():
        if steps[pin][-1][1] != level:
            steps[pin].append((CLOCK_SIDE_NS if pin == clock else DATA_SIDE_NS, level, ramp))
    if steps[timed][-1][1] != timed_start:
        raise CharacteriseError("%s: %s cannot start its edge at %d" % (cell, timed, timed_start))
    steps[timed].append((EDGE_NS, 1 - timed_start, None))
    return steps


def deck_start(title, cell, corner, netlist, ports, steps, slew, settings=engine.SETTINGS, stored=None):
    """Deck lines up to the loads. Each stepped source has its last level as its dc level, and where stored is
    given a nodeset holds the storage nodes at that final state, so that the operating point after the
    transients is the final state's. The clear is asserted at the start of every scenario, so the nodeset
    cannot pick the transient's own starting state."""
    ramp = slew / ((SLEW_PCT[1] - SLEW_PCT[0]) / 100.0)
    lines = engine.header(title, corner, netlist, settings)
    volts = engine.port_volts(cell, ports, corner, {pin: 0 for pin in steps})
    for port in volts:
        if port in steps:
            lines.append(f"v{port} {port} 0 dc {steps[port][-1][1] * corner.vdd:g} "
                         f"{pwl(steps[port], ramp, corner.vdd)}")
        else:
            lines.append(f"v{port} {port} 0 {volts[port]:g}")
    lines.append("xdut %s %s" % (" ".join(ports), cell))
    if stored is not None:
        final = {pin: levels[-1][1] for pin, levels in steps.items()}
        for node, level in storage_levels(cell, final, stored, corner.vdd).items():
            lines.append(f".nodeset v(xdut.{node})={level:g}")
    return lines, ramp


def stored_after(cell, timed, side):
    """The value stored after the timed edge: the next state on the clock's edge, and the cleared 0 on the
    clear's."""
    return next_value(cell, side) if timed == flop(cell).clocked_on else 0


def output_edge(cell, timed, side, output):
    """'rise' or 'fall', the output's edge after the timed edge of one arc case."""
    return "rise" if expected_output(cell, output, stored_after(cell, timed, side)) else "fall"


def expected_output(cell, output, stored):
    for pin, direct in outputs(cell):
        if pin == output:
            return stored if direct else 1 - stored
    raise CharacteriseError("%s has no output %s" % (cell, output))


def timing_job(cell, corner, netlist, ports, timed, rising, side, stored_before, output, slew, loads, folder,
               with_energy=True, settings=engine.SETTINGS):
    """Delay and transition of output after the timed pin's edge, for each load, and its switching energy
    unless with_energy is false."""
    edge_name = "rise" if rising else "fall"
    before = expected_output(cell, output, stored_before)
    after = expected_output(cell, output, stored_after(cell, timed, side))
    if before == after:
        raise CharacteriseError("%s: %s %s leaves %s at %d" % (cell, timed, edge_name, output, before))
    point = Point(cell, corner.name, f"{timed}->{output}", f"{timed} {edge_name}, {logic.state_name(side)}", slew)
    steps = scenario(cell, timed, rising, side, stored_before)
    settings = combinational.arc_settings(cell, timed, settings)
    lines, ramp = deck_start(f"{cell} {timed} {edge_name} to {output} at {corner.name}, slew {slew} ns",
                             cell, corner, netlist, ports, steps, slew, settings, stored_after(cell, timed, side))
    in_mark = corner.vdd * INPUT_PCT / 100.0
    settled = combinational.grid_end(cell, EDGE_NS, ramp)
    window = combinational.energy_window(cell, timed, corner) if with_energy else None
    energies = [] if with_energy and window is None else None
    delays, transitions = combinational.load_runs(cell, corner, lines, timed, in_mark, edge_name, output,
                                                  bool(after), before * corner.vdd, EDGE_NS, settled, loads, folder,
                                                  point, energies, settings)
    if window is not None:
        energies = combinational.long_energy_runs(cell, corner, lines, EDGE_NS, ramp, window, loads, bool(after),
                                                  output, folder, point, settings)
    found = {"delay": delays, "transition": transitions, "output_rises": bool(after)}
    if with_energy:
        found["energy"] = energies
    return found


def tail_job(cell, corner, netlist, ports, timed, rising, side, stored_before, output, folder,
             settings=engine.SETTINGS):
    """combinational.tail_run of one arc case at the middle slew."""
    slew = SLEWS_NS[MIDDLE[0]]
    edge_name = "rise" if rising else "fall"
    after = expected_output(cell, output, stored_after(cell, timed, side))
    point = Point(cell, corner.name, f"{timed}->{output}", f"{timed} {edge_name} tail", slew, LOADS_PF[0])
    steps = scenario(cell, timed, rising, side, stored_before)
    lines, ramp = deck_start(f"{cell} {timed} {edge_name} to {output} at {corner.name}, the charge after the window",
                             cell, corner, netlist, ports, steps, slew, settings, stored_after(cell, timed, side))
    window = combinational.energy_window(cell, timed, corner)
    return combinational.tail_run(cell, corner, lines, EDGE_NS, ramp, window, output, bool(after), folder, point,
                                  settings)


def timing_cases(cell):
    """(timed pin, edge rises, side, stored before, output, Liberty timing type, sense) of every arc edge:
    the clock's rising edge taking each value under every data assignment that gives it, and the clear at each
    level of the clock and of plain_data's pin, with the other value stored."""
    clock = flop(cell).clocked_on
    clear, clear_level = clear_pin(cell)
    pin, levels = plain_data(cell)
    cases = []
    for output, direct in outputs(cell):
        for stored_after in (1, 0):
            for data in giving(cell, stored_after):
                side = dict(data, **{clear: 1 - clear_level})
                cases.append((clock, True, side, 1 - stored_after, output, "rising_edge", "non_unate"))
        for side in logic.assignments([clock, pin]):
            side = dict(side, **levels)
            kind, sense = ("clear", "positive_unate") if direct else ("preset", "negative_unate")
            if clear_level:
                sense = "negative_unate" if direct else "positive_unate"
            cases.append((clear, bool(clear_level), side, 1, output, kind, sense))
    return cases


def passive_cases(cell):
    """(pin, rising edges' side, stored) of each passive energy table: the clock with the next state equal to
    each stored value, each data pin with the clock low under the first levels that let it steer the master,
    and the clear while Q is already 0."""
    clock = flop(cell).clocked_on
    clear, clear_level = clear_pin(cell)
    data = data_pins(cell)
    released = {clear: 1 - clear_level}
    cases = []
    for stored in (0, 1):
        cases.append((clock, dict(giving(cell, stored)[0], **released), stored))
    for pin in data:
        levels = sensitive_levels(cell, pin, data)[0]
        cases.append((pin, dict(levels, **{clock: 0}, **released), 0))
    cases.append((clear, dict({clock: 0}, **{pin: 0 for pin in data}), 0))
    return cases


def passive_when(cell, pin, side, stored):
    """The when-state of a passive table: the side levels, and Q where the pin's edge could move it otherwise."""
    if pin in (flop(cell).clocked_on, clear_pin(cell)[0]):
        return state_name(side, stored)
    return logic.state_name(side)


def passive_job(cell, corner, netlist, ports, pin, rising, side, stored, slew, folder, settings=engine.SETTINGS):
    """Energy in fJ of one edge of pin that leaves both outputs where they are, at the lightest load."""
    edge_name = "rise" if rising else "fall"
    when = passive_when(cell, pin, side, stored)
    point = Point(cell, corner.name, f"{pin} passive energy, {when}", edge_name, slew)
    steps = scenario(cell, pin, rising, side, stored)
    lines, ramp = deck_start(f"{cell} {pin} {edge_name} with no output edge, {when}, at {corner.name}",
                             cell, corner, netlist, ports, steps, slew, settings, stored)
    for output, _ in outputs(cell):
        lines.append(f"cload_{output} {output} 0 {LOADS_PF[0]}p")
    window = combinational.energy_window(cell, pin, corner)
    control, stop = combinational.passive_control(cell, settings, EDGE_NS, ramp, window)
    lines += control
    names = []
    for output, _ in outputs(cell):
        name = output.lower()
        lines += [f"meas tran m_{name}_low min v({output}) from={EDGE_NS:g}n to={stop:g}n",
                  f"meas tran m_{name}_high max v({output}) from={EDGE_NS:g}n to={stop:g}n",
                  f"let {name}_low = m_{name}_low", f"let {name}_high = m_{name}_high"]
        names += [f"{name}_low", f"{name}_high"]
    lines += ["print " + " ".join(names)] + engine.supply_lines("supply.txt", [pin for pin, _ in outputs(cell)])
    lines += engine.supply_dc_lines() + [f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = engine.run(folder, lines, names + ["supply_dc"], point)
    for output, _ in outputs(cell):
        level = expected_output(cell, output, stored) * corner.vdd
        name = output.lower()
        worst = max(abs(values[f"{name}_low"] - level), abs(values[f"{name}_high"] - level))
        if worst > 0.1 * corner.vdd:
            raise CharacteriseError("%s: %s leaves its %d by %.3g V, so the edge is no passive one"
                                    % (point, output, expected_output(cell, output, stored), worst))
    return energy.supply_energy(folder, "supply.txt", len(outputs(cell)), EDGE_NS * 1e-9, values["supply_dc"],
                                corner.vdd, 0.0, False, point, stop * 1e-9 if window else None)[0]


def energy_expected(cell):
    """({(related pin, output): edges} of every arc's internal_power, {(pin, when)} of every passive one)."""
    arc_edges = {}
    for timed, _, side, _, output, _, _ in timing_cases(cell):
        arc_edges.setdefault((timed, output), set()).add(output_edge(cell, timed, side, output))
    passive = {(pin, passive_when(cell, pin, side, stored)) for pin, side, stored in passive_cases(cell)}
    return arc_edges, passive


def capacitance_cases(cell):
    """(pin, edge rises, side) of every charge run, with Q low throughout: a data pin under every level of the
    clock and the other data pins, the clock under every data assignment that keeps Q low, and the clear with
    the clock and every data pin low."""
    clock = flop(cell).clocked_on
    clear, clear_level = clear_pin(cell)
    data = data_pins(cell)
    cases = []
    for rising in (True, False):
        for pin in data:
            for side in logic.assignments([clock] + [other for other in data if other != pin]):
                cases.append((pin, rising, dict(side, **{clear: 1 - clear_level})))
        for side in giving(cell, 0):
            cases.append((clock, rising, dict(side, **{clear: 1 - clear_level})))
        cases.append((clear, rising, dict({clock: 0}, **{pin: 0 for pin in data})))
    return cases


def capacitance_job(cell, corner, netlist, ports, pin, rising, side, folder, settings=engine.SETTINGS):
    """Charge into the pin over its swing at the middle slew and load, with Q low throughout."""
    slew, load = SLEWS_NS[MIDDLE[0]], LOADS_PF[MIDDLE[1]]
    edge_name = "rise" if rising else "fall"
    point = Point(cell, corner.name, f"{pin} capacitance", f"{edge_name}, {logic.state_name(side)}", slew, load)
    steps = scenario(cell, pin, rising, side, 0)
    lines, ramp = deck_start(f"{cell} {pin} charge, {edge_name}, at {corner.name}", cell, corner, netlist, ports,
                             steps, slew, settings)
    for output, _ in outputs(cell):
        lines.append(f"cload_{output} {output} 0 {load}p")
    stop = EDGE_NS + ramp + engine.SETTLE_NS
    elements, tran = engine.transient(settings, EDGE_NS, stop, stop + 0.1)
    lines += elements + [
        ".control", "set noaskquit",
        tran,
        f"meas tran m_charge integ i(v{pin}) from={EDGE_NS:g}n to={stop:g}n",
        f"meas tran m_q find v({STATE_PIN}) at={stop:g}n",
        "let charge = m_charge",
        "let q_end = m_q",
        "print charge q_end",
        f"echo \"{END_MARK}\"", ".endc", ".end",
    ]
    values = engine.run(folder, lines, ["charge", "q_end"], point)
    if values["q_end"] > 0.1 * corner.vdd:
        raise CharacteriseError("%s: Q ends at %.3g V, so the edge moved an output" % (point, values["q_end"]))
    charge = values["charge"]
    farads = -charge / corner.vdd if rising else charge / corner.vdd
    if farads <= 0:
        raise CharacteriseError("%s: charge over swing is %.4g fF, not positive" % (point, farads * 1e15))
    return farads * 1e12


def leakage_deck(cell, corner, netlist, ports, assignment, stored, prefix="", instance="xdut"):
    """Sources, the cell and the nodeset of one state; ports get the prefix so that states can share a deck."""
    volts = engine.port_volts(cell, ports, corner, assignment)
    lines = [f"v{prefix}{port} {prefix}{port} 0 {value:g}" for port, value in volts.items()]
    lines.append(f"{instance} " + " ".join(prefix + port for port in ports) + f" {cell}")
    for node, level in storage_levels(cell, assignment, stored, corner.vdd).items():
        lines.append(f".nodeset v({instance}.{node})={level:g}")
    return lines, volts


def leakage_job(cell, corner, netlist, ports, assignment, stored, folder):
    """Power from every source at the DC point of one input state and stored value, in pW; the DC point must
    hold the stored value."""
    name = state_name(assignment, stored)
    point = Point(cell, corner.name, "leakage", name)
    lines = engine.header(f"{cell} leakage, {name}, at {corner.name}", corner, netlist)
    deck, volts = leakage_deck(cell, corner, netlist, ports, assignment, stored)
    lines += deck
    names = [f"i_{port.lower()}" for port in volts]
    lines += [".control", "set noaskquit", "op"]
    lines += [f"let i_{port.lower()} = i(v{port})" for port in volts]
    lines += [f"let q_dc = v({STATE_PIN})"]
    lines += ["print " + " ".join(names + ["q_dc"]), f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = engine.run(folder, lines, names + ["q_dc"], point)
    if abs(values["q_dc"] - stored * corner.vdd) > 0.1 * corner.vdd:
        raise CharacteriseError("%s: the DC point holds Q at %.3g V, not the stored %d" % (point, values["q_dc"], stored))
    watts = -sum(volts[port] * values[f"i_{port.lower()}"] for port in volts)
    return watts * 1e12


def tasks(cell, corner, netlist, ports, work):
    """(kind, key, function, arguments) of every run of the cell at one corner, in a fixed order."""
    found = []
    for number, case in enumerate(timing_cases(cell)):
        timed, rising, side, stored_before, output, _, _ = case
        for slew_index, slew in enumerate(SLEWS_NS):
            folder = os.path.join(work, cell, f"arc{number}_{slew_index}")
            found.append(("timing", (number, slew_index), timing_job,
                          (cell, corner, netlist, ports, timed, rising, side, stored_before, output, slew, LOADS_PF,
                           folder)))
    tailed = set()
    for number, case in enumerate(timing_cases(cell)):
        timed, rising, side, stored_before, output, _, _ = case
        name = f"{timed}->{output} {output_edge(cell, timed, side, output)}"
        if name not in tailed:
            tailed.add(name)
            found.append(("tail", name, tail_job, (cell, corner, netlist, ports, timed, rising, side, stored_before,
                                                   output, os.path.join(work, cell, f"tail{number}"))))
    for number, (pin, rising, side) in enumerate(capacitance_cases(cell)):
        found.append(("capacitance", (pin, rising), capacitance_job,
                      (cell, corner, netlist, ports, pin, rising, side, os.path.join(work, cell, f"cap{number}"))))
    for number, (pin, side, stored) in enumerate(passive_cases(cell)):
        for rising in (True, False):
            for slew_index, slew in enumerate(SLEWS_NS):
                folder = os.path.join(work, cell, f"passive{number}_{'rise' if rising else 'fall'}_{slew_index}")
                found.append(("passive", (pin, passive_when(cell, pin, side, stored), rising, slew_index), passive_job,
                              (cell, corner, netlist, ports, pin, rising, side, stored, slew, folder)))
    for number, (assignment, stored) in enumerate(states(cell)):
        found.append(("leakage", state_name(assignment, stored), leakage_job,
                      (cell, corner, netlist, ports, assignment, stored, os.path.join(work, cell, f"leak{number}"))))
    return found


def collect(cell, outcomes, result, corner=None):
    """Fills the CellResult from the outcomes of tasks(): the slowest side state at each table point, and with
    the corner given, the energy tables."""
    cases = timing_cases(cell)
    candidates, capacitance, energies, passive, tails = {}, {}, {}, {}, {}
    for kind, key, outcome in outcomes:
        if kind == "tail":
            tails[key] = outcome
        elif kind == "timing":
            number, slew_index = key
            timed, _, side, _, output, timing_type, sense = cases[number]
            edge = "rise" if outcome["output_rises"] else "fall"
            arc = candidates.setdefault((timed, output, timing_type, sense), {}).setdefault(edge, {})
            for load_index, delay in enumerate(outcome["delay"]):
                arc.setdefault((slew_index, load_index), []).append(
                    (side, delay, outcome["transition"][load_index]))
            for load_index, value in enumerate(outcome.get("energy", [])):
                energies.setdefault((timed, output, edge), {}).setdefault((slew_index, load_index), []).append(
                    (side, value))
        elif kind == "capacitance":
            capacitance.setdefault(key[0], {}).setdefault(key[1], []).append(outcome)
        elif kind == "passive":
            pin, when, rising, slew_index = key
            passive.setdefault((pin, when), {}).setdefault("rise" if rising else "fall", {})[slew_index] = outcome
        else:
            result.leakage[key] = outcome
    if corner is not None:
        energy.energy_tables(cell, corner, energies, passive, result)
        combinational.check_tails(cell, corner, tails)
    rows, columns = range(len(SLEWS_NS)), range(len(LOADS_PF))
    for (timed, output, timing_type, sense), edges in candidates.items():
        arc = result.arcs.setdefault((timed, output), {"sense": sense, "timing_type": timing_type})
        for edge, points in edges.items():
            missing = [(row, column) for row in rows for column in columns if (row, column) not in points]
            if missing:
                raise CharacteriseError("%s %s->%s %s: no run at %d table points" % (cell, timed, output, edge, len(missing)))
            chosen = {index: combinational.slowest(found) for index, found in points.items()}
            arc["cell_" + edge] = [[chosen[(row, column)][1] for column in columns] for row in rows]
            arc[edge + "_transition"] = [[chosen[(row, column)][2] for column in columns] for row in rows]
    for pin, by_edge in capacitance.items():
        result.capacitance[pin] = {
            "rise": combinational.greatest(by_edge[True]),
            "fall": combinational.greatest(by_edge[False]),
            "both": combinational.greatest(by_edge[True] + by_edge[False]),
        }
    return result


def characterise_flop(cell, corner, netlist, work, jobs, lef, constraint_tables):
    """The CellResult of a flip-flop: arcs, capacitance and leakage from its own runs, and the constraint
    tables that constraint_tables(cell, corner, netlist, work, jobs) gives."""
    outputs(cell)
    result = CellResult(cell, engine.area(cell, lef.format(cell=cell)))
    ports = engine.read_netlist(cell, netlist)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(kind, key, pool.submit(function, *arguments))
                   for kind, key, function, arguments in tasks(cell, corner, netlist, ports, work)]
        outcomes = [(kind, key, future.result()) for kind, key, future in futures]
    collect(cell, outcomes, result, corner)
    result.constraints = constraint_tables(cell, corner, netlist, os.path.join(work, cell, "constraints"), jobs)
    return result


def roles(cell):
    """Role -> its pins: the clock, every data pin and the clear."""
    clear, clear_level = clear_pin(cell)
    if clear_level:
        raise CharacteriseError("%s: an active-high clear has no constraint definition here" % cell)
    return {"clock": [flop(cell).clocked_on], "data": data_pins(cell), "clear": [clear]}
