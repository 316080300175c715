"""The epiguard PCell library: registers every cell's PCell under the library name
`epiguard` for the sg13g2 technology, as the kit's native PCell library does."""

import importlib
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

# Cells whose PCell exists; the others of the library are listed in signoff/pending.
CELLS = {"ep_maj3_1": "EpMaj3_1"}


def pcell_class(name):
    module = importlib.import_module(f"{name}.{name}") if os.path.isdir(os.path.join(HERE, name)) else None
    if module is None:
        raise SystemExit(f"error: no PCell folder cells/{name}")
    return getattr(module, CELLS[name])


class EpiguardLib(pya.Library):
    def __init__(self):
        self.description = "epiguard radiation-tolerant cells for IHP SG13G2"
        self.technology = "sg13g2"
        for name in CELLS:
            self.layout().register_pcell(name, pcell_class(name)())
        self.register("epiguard")
