"""The model's parameters from the block characterisations (model/characterise.py), and the lines
that print them."""
from model.hiplet_model import Params

# printed parameters: name, scale, unit (the figure's name carries the unit)
PRINTED = [
    ("a1", "a1", 1.0), ("ci1_ff", "ci1_f", 1e15), ("cs1_ff", "cs1_f", 1e15),
    ("cp_over_cs", "cp_over_cs", 1.0), ("cs_ct_over_cs", "cs_ct_over_cs", 1.0),
    ("c1_hold", "c1_hold", 1.0), ("c1_int", "c1_int", 1.0),
    ("c2_hold", "c2_hold", 1.0), ("c2_int", "c2_int", 1.0), ("cs2_ff", "cs2_f", 1e15),
    ("ci2_ff", "ci2_f", 1e15), ("a2", "a2", 1.0), ("b2", "b2", 1.0),
    ("ct2_over_ci2", "ct2_over_ci2", 1.0),
    ("a0_int1_db", "a0_1_db", 1.0), ("a0_int2_db", "a0_2_db", 1.0),
    ("vos_ota1_mv", "vos_ota1_v", 1e3), ("vos_ota2_mv", "vos_ota2_v", 1e3),
    ("u1_range_v", "u1_range", 1.0), ("u2_range_v", "u2_range", 1.0),
    ("slew_v_per_us", "slew_rate", 1e-6), ("tau_ns", "tau", 1e9), ("t_p2_ns", "t_p2", 1e9),
    ("t_kick_ns", "t_kick", 1e9), ("t_settle_step_ns", "t_settle_step", 1e9),
    ("ota1_thermal_uv", "ota1_thermal_v", 1e6), ("ota1_flicker_uv", "ota1_flicker_v", 1e6),
    ("vos_comp_mv", "vos_comp_v", 1e3), ("temp_k", "temp_k", 1.0),
    ("sweep_dropped", "sweep_dropped", 1.0),
]


def to_params(c):
    """Params from the characterisation's values (a dict)."""
    return Params(
        a1=c["a1"], a2=c["a2"], b2=c["b2"], e1_u=tuple(c["e1_u"]), e1_v=tuple(c["e1_v"]),
        e2_u=tuple(c["e2_u"]), e2_v=tuple(c["e2_v"]),
        c1_hold=c["c1_hold"], c1_int=c["c1_int"], c2_hold=c["c2_hold"], c2_int=c["c2_int"],
        u1_range=c["u1_range"], u2_range=c["u2_range"],
        slew_rate=c["slew_rate"], tau=c["tau"], t_p2=c["t_p2"] - c["t_kick"],
        temp_k=c["temp_k"], cs1_f=c["cs1_f"], cs2_f=c["cs2_f"],
        ota1_thermal_v=c["ota1_thermal_v"], ota1_flicker_v=c["ota1_flicker_v"],
        vos_comp_v=c["vos_comp_v"])


def lines(c):
    """'name = value' lines of the printed parameters."""
    return [f"{name} = {c[key] * scale:.6g}" for name, key, scale in PRINTED]
