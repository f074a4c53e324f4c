"""Tests of the cell list that every view is written from."""

from flipcapture import library


def test_rails_of_every_cell_match_the_tap():
    rails = {pin: library.CELLS["tap_1"].pins[pin] for pin in ("VDD", "VSS")}
    for name, cell in library.CELLS.items():
        assert {pin: cell.pins[pin] for pin in rails} == rails, name
        assert cell.pins["VREF"][1] == "ANALOG", name
    assert library.CELLS["inv_1"].pins["VREF"] == library.CELLS["tap_1"].pins["VREF"] == ("INOUT", "ANALOG")


def test_logic_cells():
    assert [(name, library.signal_inputs(library.CELLS[name]), library.CELLS[name].function)
            for name in ("inv_1", "inv_4", "buf_2", "tiehilo")] == [
        ("inv_1", ["A"], {"Y": "!A"}), ("inv_4", ["A"], {"Y": "!A"}), ("buf_2", ["A"], {"X": "A"}),
        ("tiehilo", [], {"HI": "1", "LO": "0"})]
    assert library.CELLS["tiehilo"].lef_class == "CORE"


def test_fillers_hold_rails_only():
    for name in ("fill_1", "fill_4"):
        cell = library.CELLS[name]
        assert (cell.lef_class, list(cell.pins), cell.function) == ("CORE SPACER", ["VDD", "VSS", "VREF"], {})
