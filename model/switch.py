import numpy as np

# the equations of switch.va for the fits, which must change with it
PARAMETERS = (
    "vth", "vsub", "kon", "theta", "gamma", "asat", "vc", "clm",
    "cds", "cj", "vj", "mj", "is", "nj",
    "cgs0", "cgs1", "vgs1", "wgs",
    "cgd0", "cgd1", "vgd1", "wgd", "kgd",
)

SYMMETRY = 1e-4
VDSAT_FLOOR = 1e-3
FC = 0.5
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def defaults():
    return {
        "vth": 0.8, "vsub": 0.08, "kon": 0.0, "theta": 0.0, "gamma": 1.0, "asat": 1.0, "vc": 1e3, "clm": 0.0,
        "cds": 0.0, "cj": 0.0, "vj": 0.8, "mj": 0.4, "is": 0.0, "nj": 1.0,
        "cgs0": 0.0, "cgs1": 0.0, "vgs1": 1.0, "wgs": 0.2,
        "cgd0": 0.0, "cgd1": 0.0, "vgd1": 1.0, "wgd": 0.2, "kgd": 1.0,
    }


def softplus(x):
    return np.logaddexp(0.0, x)


def sigmoid(x):
    return 0.5 * (1.0 + np.tanh(0.5 * x))


def overdrive(p, vgs, vds):
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    low = 0.5 * (vds - np.sqrt(vds * vds + SYMMETRY))
    return p["vsub"] * softplus((vgs - low - p["vth"]) / p["vsub"])


def conductance(p, vgs, vds=0.0):
    vov = overdrive(p, vgs, vds)
    return p["kon"] * vov ** p["gamma"] / (1.0 + p["theta"] * vov)


def channel_current(p, vgs, vds):
    vds = np.asarray(vds, dtype=float)
    vov = overdrive(p, vgs, vds)
    vdsat = p["asat"] * vov / (1.0 + vov / p["vc"]) + VDSAT_FLOOR
    modulation = 1.0 + p["clm"] * np.sqrt(vds * vds + SYMMETRY)
    return conductance(p, vgs, vds) * vdsat * np.tanh(vds / vdsat) * modulation


def on_resistance(p, vgs):
    return 1.0 / conductance(p, vgs, 0.0)


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def diode_current(p, vds, temperature):
    vds = np.asarray(vds, dtype=float)
    return -p["is"] * np.expm1(-vds / (p["nj"] * thermal_voltage(temperature)))


def drain_capacitance(p, vds):
    vds = np.asarray(vds, dtype=float)
    forward = -FC * p["vj"]
    reverse = p["cj"] * np.power(1.0 + np.maximum(vds, forward) / p["vj"], -p["mj"])
    edge = p["cj"] * (1.0 - FC) ** -p["mj"]
    linear = edge * (1.0 - p["mj"] * (vds - forward) / (p["vj"] * (1.0 - FC)))
    return p["cds"] + np.where(vds > forward, reverse, linear)


def gate_source_capacitance(p, vgs):
    return p["cgs0"] + p["cgs1"] * sigmoid((np.asarray(vgs, dtype=float) - p["vgs1"]) / p["wgs"])


def channel_gate_drain(p, vgs, vds):
    return sigmoid((np.asarray(vgs, dtype=float) - p["kgd"] * np.asarray(vds, dtype=float) - p["vgd1"]) / p["wgd"])


def gate_capacitance(p, vgs, vds):
    """dQg/dVg with the drain held."""
    return gate_source_capacitance(p, vgs) + p["cgd0"] + p["cgd1"] * channel_gate_drain(p, vgs, vds)


def gate_drain_capacitance(p, vgs, vds):
    """-dQg/dVd with the gate held."""
    return p["cgd0"] + p["kgd"] * p["cgd1"] * channel_gate_drain(p, vgs, vds)
