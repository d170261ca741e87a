"""Static linearity of a set of DC conversions."""

from dataclasses import dataclass

import numpy as np

CODES = 1024
# Thresholds sit at VIN = VREF (2x - 32) / 31 with x = code / 32, so the
# designed transfer is 496 VIN / VREF + 512.
IDEAL_GAIN = 496.0
IDEAL_OFFSET = 512.0
# Gain error is quoted against a full scale of exactly +-VREF.
FULL_SCALE_GAIN = 512.0


@dataclass
class EndpointFit:
    gain: float  # codes per volt of differential input
    offset: float  # code at zero input
    errors: np.ndarray  # LSB, per point, in the order given

    @property
    def max_error(self):
        return float(np.max(np.abs(self.errors)))

    def gain_error(self, vref):
        """Relative gain error against a full scale of +-VREF (the design gives -3.1%)."""
        return self.gain * vref / FULL_SCALE_GAIN - 1.0

    def offset_error(self):
        """Offset at zero input against the ideal code, in LSB."""
        return self.offset - IDEAL_OFFSET


def ideal_code(vin, vref):
    return IDEAL_GAIN * np.asarray(vin, dtype=float) / vref + IDEAL_OFFSET


def endpoint_fit(vin, codes):
    """Fit a line through the lowest and the highest input and return each point's error."""
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vin.ndim != 1 or vin.shape != codes.shape:
        raise ValueError("inputs and codes must be two lists of the same length")
    if len(vin) < 3:
        raise ValueError("an endpoint fit needs at least three points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite")
    if np.any((codes < 0) | (codes > CODES - 1) | (codes != np.round(codes))):
        raise ValueError("codes must be integers from 0 to 1023")

    low, high = int(np.argmin(vin)), int(np.argmax(vin))
    if vin[high] == vin[low]:
        raise ValueError("the end points must differ")
    gain = (codes[high] - codes[low]) / (vin[high] - vin[low])
    offset = codes[low] - gain * vin[low]
    errors = codes - (offset + gain * vin)
    return EndpointFit(gain=gain, offset=offset, errors=errors)


# The fitted gain may differ from the designed one by this much before the
# conversions are taken to be broken rather than inaccurate.
GAIN_WINDOW = 0.10


def check_conversions(vin, codes, vref, completed):
    """Raise ValueError unless the conversions look like a working converter.

    Every conversion must have completed (one valid strobe each), the codes
    must rise with the input, and the endpoint gain must lie within 10% of
    the designed IDEAL_GAIN / vref codes per volt. Offset and gain error are
    reported by the caller, not bound here.
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=float)
    completed = np.asarray(completed, dtype=float)
    if completed.shape != vin.shape:
        raise ValueError("one completion flag per conversion is needed")
    if not np.all(completed == 1):
        missing = [int(k) for k in np.flatnonzero(completed != 1)]
        raise ValueError(f"conversions {missing} gave no valid strobe")

    order = np.argsort(vin)
    if np.any(np.diff(codes[order]) <= 0):
        raise ValueError("the codes do not rise with the input")

    fit = endpoint_fit(vin, codes)
    designed = IDEAL_GAIN / vref
    if not abs(fit.gain / designed - 1.0) <= GAIN_WINDOW:
        raise ValueError(f"gain {fit.gain:.1f} codes/V is not within 10% of the designed {designed:.1f}")
    return fit
