"""The epiguard characteriser: ngspice runs of our own cells into whole Liberty libraries, and
Verilog models whose specify delays come from those libraries. Run as `python -m characterize`."""
