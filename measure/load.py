"""Input load of the converter: pin current against VREF - VIN."""

import math

import numpy as np


def current_per_volt(vref, vin, current):
    """Least-squares slope and intercept of current against VREF - VIN.

    vin and current hold one value a point (pin voltage in volts, current
    out of the pin in any unit); the slope comes back in that unit per volt.
    """
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float)
    if vin.ndim != 1 or vin.shape != current.shape:
        raise ValueError("vin and current must be lists of the same length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(current)) and math.isfinite(vref)):
        raise ValueError("every voltage and current must be a finite number")
    headroom = vref - vin
    if np.ptp(headroom) <= 0:
        raise ValueError("at least two different input voltages are needed")
    slope, intercept = np.polyfit(headroom, current, 1)
    return float(slope), float(intercept)
