"""Critical charge of the floating '0' cell, and the false upsets of its read."""
from model.qcrit import (ModelError, ambipolar_diffusivity, array_false_upset, charge_weighted_capacitance,
                         critical_charge, false_upset, let_crit, read_zero_level, safe_hold, strike_tau)

__all__ = ["ModelError", "ambipolar_diffusivity", "array_false_upset", "charge_weighted_capacitance",
           "critical_charge", "false_upset", "let_crit", "read_zero_level", "safe_hold", "strike_tau"]
