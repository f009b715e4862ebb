import numpy as np
from scipy.optimize import least_squares

from . import switch


class FitError(Exception):
    pass


# worst relative error a fit may leave over the points that matter to the switch
CHANNEL_TOLERANCE = 0.25
CHARGE_TOLERANCE = 0.10
DIODE_RANGE = (1e-9, 1e-3)


def arrays(*values):
    values = [np.asarray(value, dtype=float).ravel() for value in values]
    length = len(values[0])
    if length == 0:
        raise FitError("no data")
    for value in values:
        if len(value) != length:
            raise FitError(f"data of unequal length ({len(value)} against {length})")
        if not np.all(np.isfinite(value)):
            raise FitError("data hold a value that is not finite")
    return values


def solve(residual, start, lower, upper, label):
    start = np.clip(start, lower, upper)
    result = least_squares(residual, start, bounds=(lower, upper), max_nfev=4000)
    if not result.success:
        raise FitError(f"{label}: {result.message}")
    return result.x


# capacitances are fitted in pF, so that every unknown is of order one
PICO = 1e12


CAPACITANCES = ("cds", "cj", "cgs0", "cgs1", "cgd0", "cgd1")


def in_farad(values):
    return {name: float(value / PICO) if name in CAPACITANCES else float(value) for name, value in values.items()}


def channel(vgs, vds, current):
    vgs, vds, current = arrays(vgs, vds, current)
    keep = vds > 0
    vgs, vds, current = vgs[keep], vds[keep], current[keep]
    if len(current) < 10:
        raise FitError("channel: fewer than 10 points with the drain above the source")
    largest = np.max(np.abs(current))
    if largest <= 0:
        raise FitError("channel: no current")

    # the conductance at the least drain voltage sets the start
    low = vds == vds.min()
    slope = np.max(current[low] / vds[low]) / max(np.max(vgs) - 0.7, 0.1)
    names = ("vth", "vsub", "kon", "theta", "gamma", "asat", "vc", "clm")
    start = np.array([0.7, 0.1, slope, 0.1, 1.0, 0.5, 2.0, 0.05])
    lower = np.array([0.0, 0.02, 0.0, 0.0, 0.5, 0.05, 0.1, 0.0])
    upper = np.array([3.0, 0.5, np.inf, 5.0, 2.5, 5.0, 1e3, 1.0])
    floor = 1e-2 * largest

    def model(x):
        return switch.channel_current(dict(zip(names, x)), vgs, vds)

    def residual(x):
        return (model(x) - current) / (np.abs(current) + floor)

    values = {name: float(value) for name, value in zip(names, solve(residual, start, lower, upper, "channel"))}
    strong = np.abs(current) > 0.1 * largest
    error = np.max(np.abs(model(list(values.values())) - current)[strong] / np.abs(current[strong]))
    if error > CHANNEL_TOLERANCE:
        raise FitError(f"channel: {100 * error:.1f} % off the simulation above 10 % of full current")
    return values


def diode(vds, current, temperature):
    vds, current = arrays(vds, current)
    forward = -current
    keep = (vds < 0) & (forward > DIODE_RANGE[0]) & (forward < DIODE_RANGE[1])
    if np.count_nonzero(keep) < 5:
        raise FitError(f"diode: {np.count_nonzero(keep)} points between {DIODE_RANGE[0]:g} and {DIODE_RANGE[1]:g} A")
    slope, intercept = np.polyfit(vds[keep], np.log(forward[keep]), 1)
    if slope >= 0:
        raise FitError("diode: current does not rise with forward bias")

    # the straight line of the logarithm starts the fit of the whole exponential
    thermal = switch.thermal_voltage(temperature)

    def residual(x):
        model = -switch.diode_current({"is": np.exp(x[0]), "nj": x[1]}, vds[keep], temperature)
        return np.log(model) - np.log(forward[keep])

    start = np.array([intercept, -1.0 / (slope * thermal)])
    logarithm, ideality = solve(residual, start, np.array([-80.0, 0.5]), np.array([0.0, 5.0]), "diode")
    return {"is": float(np.exp(logarithm)), "nj": float(ideality)}


def drain_charge(vds, capacitance):
    vds, capacitance = arrays(vds, capacitance)
    capacitance = capacitance * PICO
    names = ("cds", "cj", "vj", "mj")
    scale = np.max(np.abs(capacitance))
    if scale <= 0:
        raise FitError("drain charge: no capacitance")
    start = np.array([0.5 * np.min(capacitance), 0.5 * scale, 0.8, 0.4])
    lower = np.array([0.0, 0.0, 0.3, 0.05])
    upper = np.array([np.inf, np.inf, 3.0, 0.9])

    def model(x):
        return switch.drain_capacitance(dict(zip(names, x)), vds)

    values = dict(zip(names, solve(lambda x: (model(x) - capacitance) / scale, start, lower, upper, "drain charge")))
    error = np.max(np.abs(model(list(values.values())) - capacitance)) / scale
    if error > CHARGE_TOLERANCE:
        raise FitError(f"drain charge: {100 * error:.1f} % of full scale off the simulation")
    return in_farad(values)


def sigmoid_start(voltage, capacitance):
    low, high = np.min(capacitance), np.max(capacitance)
    middle = voltage[np.argmin(np.abs(capacitance - 0.5 * (low + high)))]
    return [low, high - low, middle, 0.2]


GATE_DRAIN = ("cgd0", "cgd1", "vgd1", "wgd", "kgd")
GATE_SOURCE = ("cgs0", "cgs1", "vgs1", "wgs")


def gate_charge(vgs, vds, total, gate_drain):
    """Fit the gate charge to dQg/dVg (total) and -dQg/dVd (gate_drain) over a bias grid."""
    vgs, vds, total, gate_drain = arrays(vgs, vds, total, gate_drain)
    total, gate_drain = total * PICO, gate_drain * PICO
    names = GATE_SOURCE + GATE_DRAIN
    scale = np.max(np.abs(total))
    if scale <= 0:
        raise FitError("gate charge: no capacitance")
    # start from the plateaus, with the channel reaching the drain at vds = vov / 2
    drain_low, drain_high = np.min(gate_drain), np.max(gate_drain)
    least = vds == np.min(vds)
    threshold = vgs[least][np.argmin(np.abs(gate_drain[least] - 0.5 * (drain_low + drain_high)))]
    drain_start = [drain_low, 0.5 * (drain_high - drain_low), threshold, 0.2, 2.0]
    source_low = np.min(total) - drain_low
    source_high = np.max(total) - drain_low - drain_start[1]
    start = np.array([source_low, max(source_high - source_low, 0.0), threshold, 0.2] + drain_start)
    lower = np.array([0.0, 0.0, -5.0, 0.02] * 2 + [0.2])
    upper = np.array([np.inf, np.inf, 8.0, 2.0] * 2 + [5.0])

    def residual(x):
        p = dict(zip(names, x))
        return np.concatenate((
            switch.gate_capacitance(p, vgs, vds) - total,
            switch.gate_drain_capacitance(p, vgs, vds) - gate_drain,
        )) / scale

    values = dict(zip(names, solve(residual, start, lower, upper, "gate charge")))
    error = np.max(np.abs(residual(list(values.values()))))
    if error > CHARGE_TOLERANCE:
        raise FitError(f"gate charge: {100 * error:.1f} % of full scale off the simulation")
    return in_farad(values)


def gate_drain_charge(vgs, vds, gate_drain):
    """The gate-drain part alone, for a switch whose gate-source charge sits in another."""
    vgs, vds, gate_drain = arrays(vgs, vds, gate_drain)
    gate_drain = gate_drain * PICO
    scale = np.max(np.abs(gate_drain))
    if scale <= 0:
        raise FitError("gate-drain charge: no capacitance")
    start = np.array(sigmoid_start(vgs - vds, gate_drain) + [1.0])
    lower = np.array([0.0, 0.0, -5.0, 0.02, 0.2])
    upper = np.array([np.inf, np.inf, 8.0, 2.0, 5.0])

    def residual(x):
        return (switch.gate_drain_capacitance(dict(zip(GATE_DRAIN, x)), vgs, vds) - gate_drain) / scale

    values = dict(zip(GATE_DRAIN, solve(residual, start, lower, upper, "gate-drain charge")))
    error = np.max(np.abs(residual(list(values.values()))))
    if error > CHARGE_TOLERANCE:
        raise FitError(f"gate-drain charge: {100 * error:.1f} % of full scale off the simulation")
    return in_farad(values)
