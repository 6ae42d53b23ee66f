"""Netlist readers (hand CDL of the cells)."""
from .cdl import CdlError, Instance, Subckt, flatten, read_cdl

__all__ = ["CdlError", "Instance", "Subckt", "flatten", "read_cdl"]
