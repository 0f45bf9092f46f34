"""Critical charge of a floating '0' storage node, its LET and the false upsets of the read."""
import math

import numpy as np

ELECTRON_DIFFUSIVITY = 36.0  # cm2/s
HOLE_DIFFUSIVITY = 12.0      # cm2/s
CHARGE_PER_LET = 10.0        # fC per MeV cm2/mg and um of collection depth
STRIKE_TOTAL = 1.5           # substrate pulse Q plus drain pulse 0.5 Q


class ModelError(ValueError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def ambipolar_diffusivity(electron=ELECTRON_DIFFUSIVITY, hole=HOLE_DIFFUSIVITY):
    return 2 * electron * hole / (electron + hole)


def strike_tau(depth_um):
    """Time constant of the strike in seconds: tau = (4/pi^2) d_s^2 / D_a."""
    depth = _finite("d_s", depth_um)
    if depth <= 0:
        raise ModelError(f"d_s must be positive, got {depth}")
    return 4 / math.pi ** 2 * (depth * 1e-4) ** 2 / ambipolar_diffusivity()


def charge_weighted_capacitance(levels, capacitances, low, high):
    """C_SN as the charge from low to high over the swing, from a table of C(V) on SN."""
    levels = np.asarray(levels, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    low, high = _finite("low level", low), _finite("high level", high)
    if levels.ndim != 1 or levels.shape != capacitances.shape or levels.size < 2:
        raise ModelError("the C(V) table needs two or more levels, each with its capacitance")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(capacitances))):
        raise ModelError("the C(V) table holds a value that is not finite")
    if np.any(np.diff(levels) <= 0) or np.any(capacitances <= 0):
        raise ModelError("the C(V) table must rise in level and hold positive capacitances")
    if not levels[0] <= low < high <= levels[-1]:
        raise ModelError(f"the swing {low:.4g} to {high:.4g} V is not inside the C(V) table")

    inside = (levels > low) & (levels < high)
    grid = np.concatenate(([low], levels[inside], [high]))
    charge = np.trapezoid(np.interp(grid, levels, capacitances), grid)
    return charge / (high - low)


def read_zero_level(hold, times, levels, bitline_times, bitlines, vdd, precharge_coupling, lead=20e-9,
                    precharge_lead=10e-9):
    """The '0' level just before RSL falls, for a strike at the end of the given hold.

    The read starts lead after the strike: the floating level at hold + lead, lifted by the precharge, which
    raises the floating bitline to VDD at hold + precharge_lead and couples SN by a fixed share of that step.
    """
    hold = _finite("hold", hold)
    times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
    bitline_times, bitlines = np.asarray(bitline_times, dtype=float), np.asarray(bitlines, dtype=float)
    if hold < 0:
        raise ModelError(f"a hold can't be negative, got {hold}")
    for name, x, y in (("SN", times, levels), ("bitline", bitline_times, bitlines)):
        if x.ndim != 1 or x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(y)):
            raise ModelError(f"the {name} waveform is empty or broken")
        if not (x[0] <= hold and hold + lead <= x[-1]):
            raise ModelError(f"the {name} waveform does not cover a hold of {hold:.3g} s")
    floating = np.interp(hold + lead, times, levels)
    step = _finite("vdd", vdd) - np.interp(hold + precharge_lead, bitline_times, bitlines)
    return floating + _finite("precharge coupling", precharge_coupling) * step


def critical_charge(c_sn, v_trip, v_zero):
    """Q_crit = C_SN (V_trip - V_0), in the units of C_SN times volts."""
    c_sn, v_trip, v_zero = _finite("C_SN", c_sn), _finite("V_trip", v_trip), _finite("V_0", v_zero)
    if c_sn <= 0:
        raise ModelError(f"C_SN must be positive, got {c_sn}")
    if v_trip <= v_zero:
        raise ModelError(f"the '0' level {v_zero:.4g} V already reads '1' against the trip {v_trip:.4g} V")
    return c_sn * (v_trip - v_zero)


def let_crit(qcrit_fc, depth_um):
    """LET in MeV cm2/mg at which a strike of collection depth d_s brings the total charge to Q_crit."""
    qcrit, depth = _finite("Q_crit", qcrit_fc), _finite("d_s", depth_um)
    if qcrit <= 0 or depth <= 0:
        raise ModelError("Q_crit and d_s must be positive")
    return qcrit / (STRIKE_TOTAL * CHARGE_PER_LET * depth)


def false_upset(margin, sigma):
    """Probability that a read lands on the wrong side of the trip, for a Gaussian error of the given sigma."""
    margin, sigma = _finite("margin", margin), _finite("sigma", sigma)
    if sigma <= 0:
        raise ModelError(f"sigma must be positive, got {sigma}")
    if margin <= 0:
        raise ModelError(f"the level is already past the trip by {-margin:.4g} V")
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def array_false_upset(zero_margin, one_margin, sigma, cells=256):
    """Probability that any of the cells misreads in one scan of the checkerboard, half '0' and half '1'."""
    if cells <= 0 or cells % 2:
        raise ModelError(f"a checkerboard needs an even number of cells, got {cells}")
    p_zero, p_one = false_upset(zero_margin, sigma), false_upset(one_margin, sigma)
    # log1p keeps probabilities far below 1e-16 from rounding to zero.
    log_clean = cells // 2 * (math.log1p(-p_zero) + math.log1p(-p_one))
    return -math.expm1(log_clean)


def storage_node_noise(read_sigma, comparator_sigma, bitline_gain):
    """Noise at SN: the read path's, already at SN, and the comparator's input noise over dV_RBL/dV_SN."""
    read, comparator = _finite("read noise", read_sigma), _finite("comparator noise", comparator_sigma)
    gain = _finite("bitline gain", bitline_gain)
    if read < 0 or comparator < 0:
        raise ModelError("a noise sigma can't be negative")
    if gain <= 0:
        raise ModelError(f"the bitline gain must be positive, got {gain}")
    return math.hypot(read, comparator / gain)


def safe_hold(holds, zero_levels, one_levels, v_trip, sigma, sigmas=6.0):
    """Shortest hold at which the '0' or the '1' comes within sigmas times sigma of the trip at the read.

    v_trip is one level or one for each hold. Returns the hold and whether it is only a lower bound. When
    neither margin falls that far within the holds given, the hold is the last one and the bound is True. The
    crossing is interpolated between two holds.
    """
    holds = np.asarray(holds, dtype=float)
    zero_levels, one_levels = np.asarray(zero_levels, dtype=float), np.asarray(one_levels, dtype=float)
    sigma, sigmas = _finite("sigma", sigma), _finite("sigmas", sigmas)
    if holds.ndim != 1 or holds.size < 2 or holds.shape != zero_levels.shape or holds.shape != one_levels.shape:
        raise ModelError("the holds need two or more points, each with its '0' and '1' level")
    try:
        v_trip = np.broadcast_to(np.asarray(v_trip, dtype=float), holds.shape)
    except (TypeError, ValueError):
        raise ModelError("V_trip must be one level or one for each hold") from None
    if not all(np.all(np.isfinite(x)) for x in (holds, zero_levels, one_levels, v_trip)):
        raise ModelError("a hold or a level is not finite")
    if np.any(np.diff(holds) <= 0) or holds[0] < 0:
        raise ModelError("the holds must rise from zero or more")
    if sigma <= 0 or sigmas <= 0:
        raise ModelError("sigma and the number of sigmas must be positive")

    limit = sigmas * sigma
    margins = np.minimum(v_trip - zero_levels, one_levels - v_trip)
    if margins[0] < limit:
        raise ModelError(f"the read margin is {margins[0]:.4g} V against {limit:.4g} V already at the shortest hold")
    short = np.flatnonzero(margins < limit)
    if short.size == 0:
        return float(holds[-1]), True
    index = short[0]
    share = (margins[index - 1] - limit) / (margins[index - 1] - margins[index])
    return float(holds[index - 1] + share * (holds[index] - holds[index - 1])), False
