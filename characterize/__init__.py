"""The epiguard characteriser: ngspice runs of our cells into Liberty and Verilog views."""
