"""Import layers of the characteriser."""

import ast
import os

import pytest

from conftest import ROOT

PACKAGE = "flipcapture"
# bottom to top
LAYERS = ("engine", "energy", "combinational", "sequential", "constraints", "liberty", "characterise")
# package modules beneath every layer
BASE = ("library", "logic", "ngspice", "spice")


def package_imports(text, name):
    """Modules of the package that the text imports, at top level or inside a function. Text that does not
    parse raises SyntaxError."""
    found = []
    for node in ast.walk(ast.parse(text, filename=name)):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == PACKAGE:
                    found.append(parts[1] if len(parts) > 1 else PACKAGE)
        elif isinstance(node, ast.ImportFrom):
            module = node.module or ""
            if node.level:
                found += [module.split(".")[0]] if module else [alias.name for alias in node.names]
            elif module == PACKAGE:
                found += [alias.name for alias in node.names]
            elif module.startswith(PACKAGE + "."):
                found.append(module.split(".")[1])
        elif isinstance(node, ast.Call):
            # an import by name cannot be checked here, so it counts against the module
            function = node.func
            called = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", "")
            if called in ("__import__", "import_module"):
                found.append("an import by name")
    return found


def problems(name, text):
    """Imports that break the layers: a characteriser module may import the base modules and the layers below
    its own; the base modules may import no layer, and the other modules anything."""
    imported = package_imports(text, name)
    if name in LAYERS:
        allowed = set(BASE) | set(LAYERS[:LAYERS.index(name)])
    elif name in BASE:
        allowed = set(BASE)
    else:
        return []
    return ["%s imports %s" % (name, module) for module in imported if module not in allowed]


def source(name):
    with open(os.path.join(ROOT, PACKAGE, name + ".py")) as file:
        return file.read()


@pytest.mark.parametrize("name", LAYERS + BASE)
def test_package_keeps_its_layers(name):
    assert problems(name, source(name)) == []


def test_every_layer_is_a_module_of_the_package():
    folder = os.path.join(ROOT, PACKAGE)
    assert [name for name in LAYERS + BASE if not os.path.isfile(os.path.join(folder, name + ".py"))] == []


@pytest.mark.parametrize("text", [
    "from flipcapture import liberty\n",
    "import flipcapture.sequential\n",
    "def late():\n    from flipcapture.constraints import tables\n",
    "from . import combinational\n",
    "import importlib\nsequential = importlib.import_module('flipcapture.sequential')\n",
])
def test_an_upward_import_fails(text):
    assert problems("combinational", text) != []


def test_an_import_from_its_own_layer_fails():
    assert problems("sequential", "from flipcapture import sequential\n") == ["sequential imports sequential"]


def test_imports_from_below_pass():
    text = "import numpy\nfrom flipcapture import engine, energy, library, logic\n"
    assert problems("combinational", text + "from flipcapture.engine import Point\n") == []


def test_a_module_outside_the_layers_may_be_imported_only_from_above():
    text = "from flipcapture import between\n"
    assert problems("verilog", text) == []
    assert problems("engine", text) == ["engine imports between"]
    assert problems("library", "from flipcapture import engine\n") == ["library imports engine"]


def test_text_that_does_not_parse_is_an_error():
    with pytest.raises(SyntaxError):
        problems("engine", "from flipcapture import (engine\ndef :\n")
