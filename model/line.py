"""Replica line droop over the calibration window"""

import numpy as np

CLOCK = 20e-9
WINDOW = 1e-6
# The comparator stores the lines one clk after release and decides on the window's last edge.
SAMPLE_DELAY = CLOCK
DROOP_TIME = WINDOW - SAMPLE_DELAY


class DroopError(Exception):
    pass


def droop(current, capacitance, duration=DROOP_TIME, conductance=0.0):
    """Fall of a line (V) drained by a constant current and restored toward its start by a conductance.

    The conductance is the off precharge device, whose current grows with the fall."""
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise DroopError(f"line capacitance {capacitance} F is not positive")
    if duration < 0:
        raise DroopError(f"window of {duration} s is negative")
    if conductance < 0:
        raise DroopError(f"restoring conductance {conductance} S is negative")
    if conductance * duration / capacitance < 1e-9:
        return current * duration / capacitance
    return current / conductance * (1 - np.exp(-duration * conductance / capacitance))


def line_current(cell_current, cells, periphery):
    """Current leaving a line: every cell's whole hold current plus the periphery's own paths."""
    if cells < 0:
        raise DroopError(f"{cells} cells on a line")
    return cells * cell_current + periphery


def error_percent(model, transistor):
    """Model against transistor, in percent of the transistor figure."""
    if not np.isfinite(transistor) or transistor == 0:
        raise DroopError(f"the transistor droop {transistor} gives no relative error")
    return abs(model - transistor) / abs(transistor) * 100
