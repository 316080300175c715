"""The epiguard PCell library: every built cell under the library name epiguard, for sg13g2."""

import importlib
import inspect
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

HERE = os.path.dirname(os.path.abspath(__file__))
for folder in (HERE, os.path.dirname(HERE)):
    if folder not in sys.path:
        sys.path.insert(0, folder)

from epiguard import kit, library  # noqa: E402

CELLS = library.built()


def pcell_class(name):
    """The one PCell declaration that cells/NAME/NAME.py defines."""
    if not os.path.isfile(os.path.join(HERE, name, f"{name}.py")):
        raise SystemExit(f"error: {name} is built in cells/library.toml but has no cells/{name}/{name}.py")
    module = importlib.import_module(f"{name}.{name}")
    found = [value for value in vars(module).values()
             if inspect.isclass(value) and issubclass(value, pya.PCellDeclarationHelper)
             and value is not pya.PCellDeclarationHelper and value.__module__ == module.__name__]
    if len(found) != 1:
        raise SystemExit(f"error: cells/{name}/{name}.py defines {len(found)} PCell classes, not one")
    return found[0]


class EpiguardLib(pya.Library):
    def __init__(self):
        self.description = "epiguard radiation-tolerant cells for IHP SG13G2"
        self.technology = kit.TECHNOLOGY
        for name in CELLS:
            self.layout().register_pcell(name, pcell_class(name)())
        self.register("epiguard")
