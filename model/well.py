"""Well settling under the bang-bang pump loop"""

from dataclasses import dataclass

import numpy as np

from line import CLOCK
from leakage import well_volts

BAND = 0.025


@dataclass
class Well:
    """Pumped well: capacitances in F, divider in ohm, the leak in A lifting the well."""
    c_well: float
    c_fly: float
    c_fly_parasitic: float
    r_unit: float
    top_units: int
    fixed_units: int
    vref: float
    vdd: float
    leak: float = 0.0

    def __post_init__(self):
        for name in ("c_well", "c_fly", "r_unit"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")

    def stroke(self, v_well):
        """Fall of the well in one stroke: the flying node's charge shared with the well."""
        flying = self.c_fly + self.c_fly_parasitic
        open_volts = self.vdd * self.c_fly / flying
        return max(0.0, flying / (flying + self.c_well) * (open_volts + v_well))

    def divider_current(self, v_well, code):
        return (self.vref - v_well) / ((self.top_units + self.fixed_units + code) * self.r_unit)

    def lift(self, v_well, code, duration):
        return (self.divider_current(v_well, code) + self.leak) * duration / self.c_well


class WellState:
    """Well voltage advanced one clk at a time, as the comparator strobes on every clk rise."""

    def __init__(self, well, v_well=0.0):
        self.well = well
        self.v_well = v_well
        self.cycle = 0

    def advance(self, code, cycles):
        """Levels at each of the next cycles at a fixed code."""
        target = float(well_volts(code))
        levels = np.empty(cycles)
        for index in range(cycles):
            # stroke on every clk rise while the tap is above vss, the two flying capacitors taking turns
            if self.v_well > target:
                self.v_well -= self.well.stroke(self.v_well)
            self.v_well += self.well.lift(self.v_well, code, CLOCK)
            self.cycle += 1
            levels[index] = self.v_well
        return levels


def settle_time(levels, target, band=BAND):
    """Time after which every level stays within band of target; None if the last level is outside."""
    outside = np.flatnonzero(np.abs(np.asarray(levels) - target) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(levels) - 1:
        return None
    return (outside[-1] + 1) * CLOCK


def step_time(well, start_code, end_code, span=4e-6):
    """Time from a code change to the last exit from the band around the new target."""
    state = WellState(well, 0.0)
    state.advance(start_code, int(span / CLOCK))
    return settle_time(state.advance(end_code, int(span / CLOCK)), float(well_volts(end_code)))


def ripple(well, code, span=4e-6):
    """Peak-to-peak well voltage over the second half of a run from 0 V."""
    levels = WellState(well, 0.0).advance(code, int(span / CLOCK))
    tail = levels[len(levels) // 2:]
    return float(tail.max() - tail.min())
