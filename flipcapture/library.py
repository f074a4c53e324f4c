"""Cells of the library with their LEF class and pins."""

from dataclasses import dataclass

SITE = "flipcapture_site"
SITE_WIDTH = 0.48
CELL_HEIGHT = 5.04
RAILS = ("VDD", "VSS", "VREF")


@dataclass(frozen=True)
class Cell:
    lef_class: str
    pins: dict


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
    ),
    "tap_1": Cell(
        lef_class="CORE WELLTAP",
        pins={
            "VDD": ("INOUT", "POWER"),
            "VSS": ("INOUT", "GROUND"),
            "VREF": ("INOUT", "ANALOG"),
        },
    ),
}
