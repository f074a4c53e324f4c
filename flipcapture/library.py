"""Cells of the library: LEF class, pins, logic function and drive levels."""

from dataclasses import dataclass, field

SITE = "flipcapture_site"
SITE_WIDTH = 0.48
CELL_HEIGHT = 5.04
RAILS = ("VDD", "VSS", "VREF")


@dataclass(frozen=True)
class Flop:
    """A Liberty ff group, and each storage node of the schematic as an expression of the inputs and Q,
    which sets the DC point of a stored state."""
    clocked_on: str
    next_state: str
    clear: str
    storage: dict


@dataclass(frozen=True)
class Cell:
    lef_class: str
    pins: dict
    # output pin -> Liberty function
    function: dict = field(default_factory=dict)
    # input pin -> low and high level, as expressions of vdd; others swing rail to rail
    levels: dict = field(default_factory=dict)
    # input pin -> (level, ns): before an edge to the other level the pin sits at this level for this long,
    # starting from the DC point at the other level
    held: dict = field(default_factory=dict)
    # time after an input edge ends over which a run keeps its fine grid; a timing run fails if the output
    # has not crossed by then
    window_ns: float = 3.0
    # largest time step of the constraint check's own decks, which keep a plain cap apart from the
    # characteriser's settings
    step_ns: float = 0.002
    summary: str = ""
    flop: Flop = None
    # input -> energy window after its edge (ns), or a window for each corner, for an input whose supply
    # current settles too slowly for a window that closes on charge; such runs are coarse after the grid
    energy_ns: dict = field(default_factory=dict)
    # input -> the side state of its passive energy table, under which its edge moves no output
    passive: dict = field(default_factory=dict)
    # input -> the engine's finer settings (engine.FINE) for its arcs' timing runs, where the step check finds
    # an output edge at the lightest load off by more than its bound with the ordinary ones
    fine: dict = field(default_factory=dict)


# VREF runs through every cell as a rail and carries no signal in the logic cells and fillers
RAIL_PINS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VREF": ("INOUT", "ANALOG"),
}


CELLS = {
    "rx_dmc_sl_1": Cell(
        lef_class="CORE",
        pins={
            "A": ("INPUT", "SIGNAL"),
            "VREF": ("INPUT", "ANALOG"),
            "SLEEP": ("INPUT", "SIGNAL"),
            "Y": ("OUTPUT", "SIGNAL"),
            "VDD": ("INOUT", "POWER"),
            "VSS": ("INOUT", "GROUND"),
        },
        function={"Y": "A&!SLEEP"},
        levels={"A": ("vdd/2 - 0.1", "vdd/2 + 0.1")},
        # The wake arc starts after the shortest sleep of the datasheet, never from the DC sleep point.
        held={"SLEEP": (1, 10.0)},
        # at slow, -40 C the stage's nodes take several nanoseconds to move
        window_ns=12.0,
        step_ns=0.01,
        # After SLEEP rises the stage's nodes drift down on subthreshold current. At typ 0.95 % of the
        # event's charge comes after 30 us and none after 100 us; at slow, 125 C 0.12 % after 10 us.
        energy_ns={"SLEEP": {"typ": 1e5, "slow": 3e4}},
        # Y's transition at 1 fF came 0.66 ps over the 0.5 ps reference at typ with the ordinary settings,
        # and 0.59 ps with the finer grid alone
        fine={"SLEEP": "tolerance"},
        # A while asleep has no table, because the pair of its edges is zero within what a 1 ms window resolves
        passive={"SLEEP": {"A": 0}},
        summary="double-mirror-compensated receiver with sleep. Y follows A against VREF while SLEEP is low, "
                "and is held low in sleep; in this functional model A is a logic level",
    ),
    "tap_1": Cell(
        lef_class="CORE WELLTAP",
        pins={
            "VDD": ("INOUT", "POWER"),
            "VSS": ("INOUT", "GROUND"),
            "VREF": ("INOUT", "ANALOG"),
        },
        summary="well and substrate ties, with no logic",
    ),
    "inv_1": Cell(
        lef_class="CORE",
        pins=dict(A=("INPUT", "SIGNAL"), Y=("OUTPUT", "SIGNAL"), **RAIL_PINS),
        function={"Y": "!A"},
        summary="inverter, one finger on each side",
    ),
    "inv_4": Cell(
        lef_class="CORE",
        pins=dict(A=("INPUT", "SIGNAL"), Y=("OUTPUT", "SIGNAL"), **RAIL_PINS),
        function={"Y": "!A"},
        summary="inverter, two fingers on each side for the heavier loads",
    ),
    "buf_2": Cell(
        lef_class="CORE",
        pins=dict(A=("INPUT", "SIGNAL"), X=("OUTPUT", "SIGNAL"), **RAIL_PINS),
        function={"X": "A"},
        summary="buffer of two inverters in series",
    ),
    # Plain CORE, as in the kit's own tie cells, because TIEHIGH or TIELOW would name only one of the two outputs.
    "tiehilo": Cell(
        lef_class="CORE",
        pins=dict(HI=("OUTPUT", "SIGNAL"), LO=("OUTPUT", "SIGNAL"), **RAIL_PINS),
        function={"HI": "1", "LO": "0"},
        summary="tie cell with HI held at VDD and LO at VSS, so that no input gate sits on a rail",
    ),
    "dfrbp_1": Cell(
        lef_class="CORE",
        pins=dict(D=("INPUT", "SIGNAL"), CLK=("INPUT", "SIGNAL"), RESET_B=("INPUT", "SIGNAL"),
                  Q=("OUTPUT", "SIGNAL"), Q_N=("OUTPUT", "SIGNAL"), **RAIL_PINS),
        function={"Q": "IQ", "Q_N": "IQN"},
        flop=Flop(
            clocked_on="CLK", next_state="D", clear="!RESET_B",
            # the master follows D while CLK is low and feeds the slave while it is high
            storage={"M": "CLK&Q | !CLK&D", "MB": "!(CLK&Q | !CLK&D)", "S": "!Q", "SB": "Q"},
        ),
        # Q_N rising into 40 fF at slow brings the supply current within 1 % of its final value only 3 ns
        # after a 0.4 ns clock edge.
        window_ns=4.0,
        # Q_N's rising transition at 1 fF came 0.60 ps over the 0.5 ps reference at typ with the ordinary
        # settings, and 0.34 ps with the finer grid
        fine={"CLK": "grid", "RESET_B": "grid"},
        summary="rising-edge flip-flop with asynchronous active-low reset, transmission-gate master and slave",
    ),
    "sdfrbp_1": Cell(
        lef_class="CORE",
        pins=dict(D=("INPUT", "SIGNAL"), SI=("INPUT", "SIGNAL"), SE=("INPUT", "SIGNAL"), CLK=("INPUT", "SIGNAL"),
                  RESET_B=("INPUT", "SIGNAL"), Q=("OUTPUT", "SIGNAL"), Q_N=("OUTPUT", "SIGNAL"), **RAIL_PINS),
        function={"Q": "IQ", "Q_N": "IQN"},
        flop=Flop(
            clocked_on="CLK", next_state="(SE&SI) | (!SE&D)", clear="!RESET_B",
            # the multiplexer's output feeds dfrbp_1's master, which follows it while CLK is low
            storage={"M": "CLK&Q | !CLK&(SE&SI | !SE&D)", "MB": "!(CLK&Q | !CLK&(SE&SI | !SE&D))",
                     "S": "!Q", "SB": "Q"},
        ),
        window_ns=4.0,
        fine={"CLK": "grid", "RESET_B": "grid"},
        summary="rising-edge scan flip-flop with asynchronous active-low reset, SI taken while SE is high, "
                "dfrbp_1's latches behind a transmission-gate multiplexer",
    ),
    "fill_1": Cell(
        lef_class="CORE SPACER",
        pins=dict(RAIL_PINS),
        summary="filler with rails and wells only, and no device",
    ),
    "fill_4": Cell(
        lef_class="CORE SPACER",
        pins=dict(RAIL_PINS),
        summary="filler with rails and wells only, and no device",
    ),
}


def signal_inputs(cell):
    return [pin for pin, (direction, use) in cell.pins.items() if direction == "INPUT" and use == "SIGNAL"]


def signal_outputs(cell):
    return [pin for pin, (direction, use) in cell.pins.items() if direction == "OUTPUT" and use == "SIGNAL"]


def analog_pins(cell):
    return [pin for pin, (direction, use) in cell.pins.items() if use == "ANALOG"]


# analog pins that are no signal, as signoff's [library] bias sets them
BIAS = {"VREF": "vdd/2"}
