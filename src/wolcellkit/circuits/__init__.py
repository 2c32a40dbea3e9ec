"""Schematic generators: Hdl21 modules of every cell, written out as SPICE by emit.py."""
