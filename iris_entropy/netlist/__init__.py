"""Netlist readers (hand CDL of the cells) and cross-file subcircuit resolution."""
from .cdl import CdlError, Instance, Subckt, flatten, read_cdl
from .library import resolve, write_combined

__all__ = ["CdlError", "Instance", "Subckt", "flatten", "read_cdl", "resolve", "write_combined"]
