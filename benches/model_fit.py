"""Parameters of the real-number model (rtl/phorvo_analog.sv) fitted to DC block currents."""

import re

import numpy as np

T_REF_C = 27.0
VDD_REF = 1.2
KELVIN = 273.15
BITS = 9
BANK_UNITS = 512
# the off array leaks by about e every 15 C, which the fit only needs as a start
LEAK_SCALE_C = 15.0

_PARAMETER = re.compile(r"^[A-Z][A-Z0-9_]*$")


def _series(temps_c, values, name):
    temps_c = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps_c.ndim != 1 or values.shape != temps_c.shape or temps_c.size < 3:
        raise ValueError(f"{name}: need one value at each of at least three temperatures")
    if not (np.all(np.isfinite(temps_c)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: values must be finite")
    if np.unique(temps_c).size != temps_c.size:
        raise ValueError(f"{name}: temperatures repeat")
    return temps_c, values


def fit_ptat(temps_c, current):
    """I_P = per_kelvin T_K (1 + slope dT + curve dT^2); returns (per_kelvin, slope, curve)."""
    temps_c, current = _series(temps_c, current, "PTAT")
    if not np.all(current > 0):
        raise ValueError("PTAT: current must be positive")
    curve, slope, ref = np.polyfit(temps_c - T_REF_C, current / (temps_c + KELVIN), 2)
    return float(ref), float(slope / ref), float(curve / ref)


def fit_ctat(temps_c, current):
    """I_C = ref (1 + slope dT + curve dT^2); returns (ref, slope, curve)."""
    temps_c, current = _series(temps_c, current, "CTAT")
    if not np.all(current > 0):
        raise ValueError("CTAT: current must be positive")
    curve, slope, ref = np.polyfit(temps_c - T_REF_C, current, 2)
    return float(ref), float(slope / ref), float(curve / ref)


def fit_supply(low, nominal, high, vdd_low, vdd_high):
    """Relative change a volt of supply, from one current at three supplies (at every temperature)."""
    low, nominal, high = (np.asarray(x, dtype=float) for x in (low, nominal, high))
    if not (low.shape == nominal.shape == high.shape) or low.size == 0:
        raise ValueError("supply: need the same temperatures at each supply")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(nominal > 0)):
        raise ValueError("supply: currents must be finite and positive")
    if not vdd_high > vdd_low:
        raise ValueError("supply: the high supply must be above the low one")
    return float(np.mean((high - low) / nominal) / (vdd_high - vdd_low))


def fit_ratio(temps_c, numerator, denominator, name):
    """A ratio of two currents as ref (1 + slope dT + curve dT^2); returns (ref, slope, curve)."""
    temps_c, numerator = _series(temps_c, numerator, name)
    _, denominator = _series(temps_c, denominator, name)
    if not np.all(denominator > 0):
        raise ValueError(f"{name}: denominator must be positive")
    curve, slope, ref = np.polyfit(temps_c - T_REF_C, numerator / denominator, 2)
    return float(ref), float(slope / ref), float(curve / ref)


def fit_bits(temps_c, bits, bank):
    """Each bit against its 2^k units of the bank, mean over temperature, and one common slope
    in temperature; returns (gains, slope)."""
    bits = np.asarray(bits, dtype=float)
    temps_c, bank = _series(temps_c, bank, "bank")
    if bits.shape != (BITS, temps_c.size) or not np.all(np.isfinite(bits)):
        raise ValueError(f"bits: need {BITS} rows of one current a temperature")
    if not (np.all(bank > 0) and np.all(bits > 0)):
        raise ValueError("bits: currents must be positive")
    units = 2.0 ** np.arange(BITS)[:, None] * bank[None, :] / BANK_UNITS
    ratios = bits / units
    common = np.sum(bits, axis=0) / (bank * (BANK_UNITS - 1) / BANK_UNITS)
    slope, ref = np.polyfit(temps_c - T_REF_C, common, 1)
    gains = np.mean(ratios / (1 + slope / ref * (temps_c - T_REF_C)), axis=1)
    return [float(g) for g in gains], float(slope / ref)


def fit_leak(temps_c, leakage):
    """Off leakage as ref exp(dT / scale) on its magnitude, keeping its sign when every point
    agrees; a leakage of both signs is fitted as a constant mean, with the scale unchanged."""
    temps_c, leakage = _series(temps_c, leakage, "leakage")
    if np.all(leakage > 0) or np.all(leakage < 0):
        sign = np.sign(leakage[0])
        slope, intercept = np.polyfit(temps_c - T_REF_C, np.log(np.abs(leakage)), 1)
        if slope <= 0:
            return float(np.mean(leakage)), LEAK_SCALE_C
        return float(sign * np.exp(intercept)), float(1 / slope)
    return float(np.mean(leakage)), LEAK_SCALE_C


def fit_trip(temps_c, trip):
    """Comparator trip as ref + slope dT + curve dT^2; returns (ref, slope, curve)."""
    temps_c, trip = _series(temps_c, trip, "trip")
    curve, slope, ref = np.polyfit(temps_c - T_REF_C, trip, 2)
    return float(ref), float(slope), float(curve)


def level_at(current, level, trip):
    """A node's level where a triangle sweep of current (up, then back down) passes trip, the
    mean of the two halves."""
    current = np.asarray(current, dtype=float)
    level = np.asarray(level, dtype=float)
    if current.shape != level.shape or current.size < 5 or not np.all(np.isfinite(level)):
        raise ValueError("level: need one finite level at each point of the sweep")
    middle = int(np.argmax(current))
    rising, falling = current[: middle + 1], current[middle:][::-1]
    if not (np.all(np.diff(rising) > 0) and np.all(np.diff(falling) > 0)):
        raise ValueError("level: the sweep must rise, then fall")
    if not (rising[0] <= trip <= rising[-1] and falling[0] <= trip <= falling[-1]):
        raise ValueError("level: the trip lies outside the sweep")
    up = np.interp(trip, rising, level[: middle + 1])
    down = np.interp(trip, falling, level[middle:][::-1])
    return float((up + down) / 2)


def fit_level(temps_c, levels):
    """The comparator's input level as ref + slope dT + curve dT^2; returns (ref, slope, curve)."""
    temps_c, levels = _series(temps_c, levels, "level")
    if not np.all((levels > 0) & (levels < 2)):
        raise ValueError("level: outside 0 to 2 V")
    curve, slope, ref = np.polyfit(temps_c - T_REF_C, levels, 2)
    return float(ref), float(slope), float(curve)


def parameters(temps_c, ptat, ctat, numerator, bits, bank, leakage, trip, supply=None):
    """Every parameter of phorvo_analog from the block currents at the nominal supply (PTAT and
    CTAT sinks, numerator, bits, bank, off leakage, trip), each one a temperature. supply, when
    given, is (vdd_low, vdd_high, ptat_low, ptat_high, ctat_low, ctat_high)."""
    ptat = np.asarray(ptat, dtype=float)
    i_p = ptat / 8
    params = {"T_REF_C": T_REF_C, "VDD_REF": VDD_REF}
    params["IP_PER_KELVIN"], params["IP_SLOPE"], params["IP_CURVE"] = fit_ptat(temps_c, i_p)
    params["IC_REF"], params["IC_SLOPE"], params["IC_CURVE"] = fit_ctat(temps_c, ctat)

    params["NUMERATOR_RATIO"], params["NUMERATOR_SLOPE"], params["NUMERATOR_CURVE"] = fit_ratio(
        temps_c, numerator, i_p, "numerator")
    params["BANK_GAIN"], params["BANK_SLOPE"], params["BANK_CURVE"] = fit_ratio(
        temps_c, bank, ptat + np.asarray(ctat, dtype=float), "bank")

    gains, slope = fit_bits(temps_c, bits, bank)
    for k, gain in enumerate(gains):
        params[f"BIT{k}_GAIN"] = gain
    params["BIT_GAIN_SLOPE"] = slope

    params["LEAK_REF"], params["LEAK_SCALE_C"] = fit_leak(temps_c, leakage)
    params["TRIP_REF"], params["TRIP_SLOPE"], params["TRIP_CURVE"] = fit_trip(temps_c, trip)

    if supply is not None:
        vdd_low, vdd_high, ptat_low, ptat_high, ctat_low, ctat_high = supply
        params["IP_SUPPLY"] = fit_supply(ptat_low, ptat, ptat_high, vdd_low, vdd_high)
        params["IC_SUPPLY"] = fit_supply(ctat_low, ctat, ctat_high, vdd_low, vdd_high)
    return params


def defparams(params, instance):
    """Icarus defparam lines setting each parameter of the model instance."""
    lines = []
    for name, value in params.items():
        if not _PARAMETER.match(name) or not np.isfinite(value):
            raise ValueError(f"bad parameter {name} = {value}")
        lines.append(f"defparam {instance}.{name} = {float(value):.10e};")
    return "\n".join(lines) + "\n"
