"""Cell hold and read currents against the well"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

# Surface potential 2 phi_F of the body-effect term. Its exact value moves only the fitted body factors.
SURFACE_POTENTIAL = 0.8
CODES = 16


class FitError(Exception):
    pass


def well_volts(code):
    """Well target of a code: -0.1 V at code 0, -0.6 V at code 15."""
    return -0.1 - np.asarray(code, dtype=float) * 0.5 / 15


def body_term(v_well):
    """Threshold shift over the body factor, for a source at vss and the body at v_well."""
    v_well = np.asarray(v_well, dtype=float)
    if np.any(v_well > 0.3):
        raise FitError("the body-effect term holds for a reverse-biased or lightly forward-biased well only")
    return np.sqrt(SURFACE_POTENTIAL - v_well) - np.sqrt(SURFACE_POTENTIAL)


@dataclass
class Cell:
    """Hold current of a cell whose supply and both bitlines sit on one line, in amperes.

    channel: subthreshold channel of the undosed cell at zero bias, falling as exp(-channel_body * body_term)
    edge: dose devices at the dose edge_dose, with their own body factor and a dose slope in 1/V
    fixed: the part that does not follow the threshold (drain junctions, pull-up), growing by fixed_slope
    A/V of reverse bias as the junctions see more voltage; edge_fixed is the same for the dose devices
    """
    channel: float
    channel_body: float
    fixed: float
    fixed_slope: float = 0.0
    edge: float = 0.0
    edge_body: float = 0.0
    edge_slope: float = 0.0
    edge_dose: float = 0.0
    edge_fixed: float = 0.0
    junction: float = 0.0
    reference: float = 0.0
    read: float = 0.0
    read_body: float = 0.0

    def undosed(self, v_well):
        v_well = np.asarray(v_well, dtype=float)
        return self.channel * np.exp(-self.channel_body * body_term(v_well)) + self.fixed - self.fixed_slope * v_well

    def edge_current(self, v_well, dose):
        if dose is None:
            return np.zeros_like(np.asarray(v_well, dtype=float))
        if self.edge_slope == 0.0 and not np.isclose(dose, self.edge_dose):
            raise FitError(f"the edge term was fitted at dose {self.edge_dose} V only, not {dose} V")
        scale = np.exp(self.edge_slope * (dose - self.edge_dose))
        return self.edge * scale * np.exp(-self.edge_body * body_term(v_well)) + self.edge_fixed

    def hold(self, v_well, dose):
        """Hold current at well voltage v_well and edge threshold shift dose (None: no dose devices)."""
        return self.undosed(v_well) + self.edge_current(v_well, dose)

    def read_current(self, v_well):
        return self.read * (1 - self.read_body * body_term(v_well))

    def target_code(self, dose):
        """Smallest code whose dosed hold current is at most twice the undosed cell's at zero bias; CODES if none."""
        limit = 2 * self.undosed(0.0)
        for code in range(CODES):
            if self.hold(well_volts(code), dose) <= limit:
                return code
        return CODES


def _positive(name, values):
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"{name} must hold at least three positive currents, got {values}")
    return values


def fit_exponential(v_well, current, name):
    """(amplitude, body factor, floor, floor slope) of current = amplitude exp(-body body_term) + floor - slope v_well."""
    v_well = np.asarray(v_well, dtype=float)
    current = _positive(name, current)
    if v_well.shape != current.shape:
        raise FitError(f"{name}: {v_well.size} well voltages against {current.size} currents")
    term = body_term(v_well)
    scale = current.min()

    # fit in log space so every decade counts alike
    # Floors are fitted in units of the smallest current, which keeps the problem well scaled at -40 C.
    def residual(p):
        model = np.exp(p[0] + np.log(scale) - p[1] * term) + scale * (p[2] - p[3] * v_well)
        return np.log(model) - np.log(current)

    start = [np.log(current.max() / scale), 5.0, 0.1, 0.1]
    done = least_squares(residual, start, bounds=([-40, -20, 0, 0], [40, 60, 1, 10]), max_nfev=5000)
    if not done.success:
        raise FitError(f"{name}: the fit did not converge ({done.message})")
    return (float(scale * np.exp(done.x[0])), float(done.x[1]), float(scale * done.x[2]), float(scale * done.x[3]))


def fit_edge(v_well, extra, doses, name="edge term"):
    """(amplitude at doses[0], body factor, dose slope, floor) of the dose devices' current.

    extra[i] is the dosed cell's line current less the undosed cell's at v_well, with dose devices at doses[i]."""
    v_well = np.asarray(v_well, dtype=float)
    doses = [float(dose) for dose in doses]
    extra = [_positive(f"{name} at dose {dose}", row) for dose, row in zip(doses, extra)]
    term = np.concatenate([body_term(v_well)] * len(extra))
    shift = np.concatenate([np.full(v_well.size, dose - doses[0]) for dose in doses])
    measured = np.concatenate(extra)
    sloped = len(set(doses)) > 1
    scale = measured.min()

    def residual(p):
        slope = p[2] if sloped else 0.0
        model = scale * (np.exp(p[0] + slope * shift - p[1] * term) + p[3])
        return np.log(model) - np.log(measured)

    start = [np.log(measured.max() / scale), 5.0, 10.0, 0.1]
    done = least_squares(residual, start, bounds=([-40, -20, -100, 0], [40, 60, 100, 1]), max_nfev=5000)
    if not done.success:
        raise FitError(f"{name}: the fit did not converge ({done.message})")
    return (float(scale * np.exp(done.x[0])), float(done.x[1]), float(done.x[2]) if sloped else 0.0,
            float(scale * done.x[3]))


def fit_cell(v_well, undosed, dosed, doses, junction, reference, read):
    """Cell model from one-cell runs.

    undosed: line current of the undosed cell at each v_well; dosed: one such row a dose level;
    junction: well current of the undosed cell at 0 V (line-side junctions only, as the vss side has no bias);
    reference: reference-cell current at zero bias; read: read current at each v_well."""
    channel, channel_body, fixed, fixed_slope = fit_exponential(v_well, undosed, "undosed hold current")
    extra = [np.asarray(row, dtype=float) - np.asarray(undosed, dtype=float) for row in dosed]
    edge, edge_body, edge_slope, edge_fixed = fit_edge(v_well, extra, doses)
    read = np.asarray(read, dtype=float)
    if read.shape != np.asarray(v_well).shape or np.any(read <= 0):
        raise FitError("read currents must be positive, one a well voltage")
    if reference <= 0:
        raise FitError(f"the reference cell current is {reference} A, not a leakage")

    # fit the read current as linear in the body term
    term = body_term(v_well)
    slope, intercept = np.polyfit(term, read, 1)
    return Cell(channel=channel, channel_body=channel_body, fixed=fixed, fixed_slope=fixed_slope, edge=edge, edge_body=edge_body,
                edge_slope=edge_slope, edge_dose=float(doses[0]), edge_fixed=edge_fixed, junction=float(junction),
                reference=float(reference), read=float(intercept), read_body=float(-slope / intercept))


def fit_error(cell, v_well, undosed, dosed, doses):
    """Largest relative error of the fitted hold current against the runs it was fitted to."""
    worst = np.max(np.abs(cell.undosed(v_well) / np.asarray(undosed) - 1))
    for row, dose in zip(dosed, doses):
        worst = max(worst, np.max(np.abs(cell.hold(v_well, dose) / np.asarray(row) - 1)))
    return float(worst)
