"""Calibration search over mismatch seeds"""

from dataclasses import dataclass, field

import numpy as np

from leakage import CODES, well_volts
from line import CLOCK, DROOP_TIME, SAMPLE_DELAY, WINDOW, droop
from well import WellState

WAITS = (1.0e-6, 0.8e-6, 0.4e-6, 0.2e-6)
FIFTH_WAIT = 0.2e-6
DONE_LIMIT = 8e-6

# Residual offset of gw_dcmp after correlated double sampling (dcmp_offset, tt 105 C, schematic): 22 of 30
# seeds flipped within 40 mV with mean 4.09 mV and sigma 9.60 mV, and 8 did not flip within 40 mV.
# The bench steps the inputs after the store, so its figure is already the residue that the decision sees.
OFFSET_MEAN = 4.09e-3
OFFSET_SIGMA = 9.60e-3
OFFSET_FOUND_SHARE = 22 / 30
OFFSET_BOUND = 40e-3
# Trip of the resolved decision, the middle of the 1.2 to 2.2 mV that gw_dcmp's held node gives.
TRIP = 1.7e-3


def binary_search(leaky, resolved=True):
    """The trials of the calibration logic.

    leaky(trial, code) is the decision of the window at code. Returns (code, cal_fail, windows run).
    An unresolved first window ends the search at code 15 without cal_fail."""
    code, step = 7, 4
    verdict = leaky(0, code)
    if not resolved:
        return CODES - 1, False, 1
    trials = 1
    while step:
        code = code + step if verdict else code - step
        step //= 2
        verdict = leaky(trials, code)
        trials += 1
    chosen = code + 1 if verdict else code

    # a fifth window at code 15 runs only when every trial was leaky
    if chosen == CODES - 1 and verdict:
        return CODES - 1, bool(leaky(trials, CODES - 1)), trials + 1
    return chosen, False, trials


def done_time(trials, resolved):
    """Time from the clamp release to done for a number of windows."""
    if not resolved:
        return WAITS[0] + WINDOW + CLOCK
    total = sum(WAITS[:min(trials, 4)]) + min(trials, 4) * (WINDOW + CLOCK)
    if trials > 4:
        total += FIFTH_WAIT + WINDOW + CLOCK
    return total


@dataclass
class Replica:
    """What the search needs of a corner: the cell model, the lines and the comparator."""
    cell: object
    dose: float
    cells: int
    references: int
    c_rbl: float
    c_rref: float
    periphery_rbl: float
    periphery_rref: float
    conductance: float
    noise: float
    residue: float
    spread_cell: float
    spread_reference: float
    well: object
    offsets: tuple = field(default=(OFFSET_MEAN, OFFSET_SIGMA, OFFSET_FOUND_SHARE, OFFSET_BOUND))


def draw_offset(random, offsets):
    mean, sigma, found_share, bound = offsets
    if random.random() < found_share:
        return random.normal(mean, sigma)
    return bound * random.choice((-1.0, 1.0))


def calibrate(replica, seed):
    """One seed's calibration; returns (chosen code, cal_fail, time to done, resolved)."""
    random = np.random.default_rng(seed)
    offset = draw_offset(random, replica.offsets)
    cell_scale = np.exp(replica.spread_cell * random.standard_normal(replica.cells)).mean()
    reference_scale = np.exp(replica.spread_reference * random.standard_normal(replica.references)).mean()
    state = WellState(replica.well, 0.0)
    reference_droop = droop(replica.references * replica.cell.reference * reference_scale + replica.periphery_rref,
                            replica.c_rref, DROOP_TIME, replica.conductance)
    resolved = reference_droop > TRIP

    def leaky(trial, code):
        wait = WAITS[trial] if trial < 4 else FIFTH_WAIT
        state.advance(code, int(round((wait + SAMPLE_DELAY) / CLOCK)))
        levels = state.advance(code, int(round(DROOP_TIME / CLOCK)))
        state.advance(code, 1)
        current = replica.cells * np.mean(replica.cell.hold(levels, replica.dose)) * cell_scale
        line_droop = droop(current + replica.periphery_rbl, replica.c_rbl, DROOP_TIME, replica.conductance)
        difference = line_droop - reference_droop + replica.residue + offset
        return difference + replica.noise * random.standard_normal() > 0

    code, failed, trials = binary_search(leaky, resolved)
    return code, failed, done_time(trials, resolved), resolved


def yield_percent(replica, target, seeds):
    """Share of seeds done within 8 us and within one code of the target, with each seed's code, cal_fail,
    time to done and resolved flag."""
    chosen, failed, passed, times, resolved = [], [], 0, [], []
    for seed in seeds:
        code, fail, time, decided = calibrate(replica, seed)
        chosen.append(code)
        failed.append(fail)
        times.append(time)
        resolved.append(decided)
        passed += time <= DONE_LIMIT and abs(code - target) <= 1
    return 100.0 * passed / len(seeds), np.array(chosen), np.array(failed), np.array(times), np.array(resolved)
