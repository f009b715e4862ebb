from model import switch

# a switch of the size of m2, in round numbers
KNOWN = dict(switch.defaults())
KNOWN.update({
    "vth": 0.75, "vsub": 0.06, "kon": 0.3, "theta": 0.8, "gamma": 1.2, "asat": 0.5, "vc": 2.5, "clm": 0.1,
    "cds": 0.6e-12, "cj": 0.15e-12, "vj": 0.6, "mj": 0.4, "is": 1e-10, "nj": 1.4,
    "cgs0": 0.7e-12, "cgs1": 0.35e-12, "vgs1": 0.5, "wgs": 0.12,
    "cgd0": 0.28e-12, "cgd1": 0.19e-12, "vgd1": 0.55, "wgd": 0.35, "kgd": 2.2,
})
