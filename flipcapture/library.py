"""Cells of the library: LEF class, pins, logic function and drive levels."""

from dataclasses import dataclass, field

SITE = "flipcapture_site"
SITE_WIDTH = 0.48
CELL_HEIGHT = 5.04
RAILS = ("VDD", "VSS", "VREF")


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
    summary: str = ""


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
}


def signal_inputs(cell):
    return [pin for pin, (direction, use) in cell.pins.items() if direction == "INPUT" and use == "SIGNAL"]


def signal_outputs(cell):
    return [pin for pin, (direction, use) in cell.pins.items() if direction == "OUTPUT" and use == "SIGNAL"]


def analog_pins(cell):
    return [pin for pin, (direction, use) in cell.pins.items() if use == "ANALOG"]


# analog pins that are no signal, as signoff's [library] bias sets them
BIAS = {"VREF": "vdd/2"}
