"""Input offsets of the two comparators, each its own instance and mismatch draw.

The offset is the differential input (INP - INN) at which the decision flips, so the quantizer
decides y = sign(v2 - offset). Each comparator takes its latch edge from a kit buffer and its inputs
through 1 kohm and 1 pF at 0.6 V, as the second resonator's output would give them, and drives its
decision register. Its output latch starts each trial in whatever state the operating point gives
it; in the runs made, holding either decision before the measured one moved an offset by 0.02 mV.
"""
import resource

from . import spice

RANGE_V = 50e-3
RESOLUTION_V = 0.1e-3


def check(figures):
    """(offset_a_v, offset_b_v) from the deck's figures, or a SimulationError if the search failed."""
    names = ("unresolved", "offset_a_v", "offset_b_v", "bracket_a_v", "bracket_b_v")
    unresolved, offset_a, offset_b, bracket_a, bracket_b = spice.need(figures, *names)
    if unresolved:
        raise spice.SimulationError(f"{unresolved:g} decisions unresolved 2 ns after the latch edge")
    for name, offset, bracket in (("a", offset_a, bracket_a), ("b", offset_b, bracket_b)):
        if not 0 < bracket <= RESOLUTION_V:
            raise spice.SimulationError(f"comparator {name}: bracket of {bracket:g} V")
        if abs(offset) + bracket > RANGE_V:
            raise spice.SimulationError(f"comparator {name}: offset outside +-{RANGE_V:g} V")
    return offset_a, offset_b


def offsets(folder, header=None, netlist=None):
    """{"offset_a_v", "offset_b_v", "cpu_s"}: comparator A decides in p1, B in p2."""
    if header is None or netlist is None:
        header, netlist, _ = spice.environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = spice.run("comparator_offset.spice", folder, "comparator_offset", header=header, netlist=netlist)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    offset_a, offset_b = check(figures)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"offset_a_v": offset_a, "offset_b_v": offset_b, "cpu_s": cpu_s}
