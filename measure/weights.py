"""Weight of the LSB array against the MSB array."""

import math
import re

MSB_UNITS = 31  # 16 + 8 + 4 + 2 + 1
LSB_UNITS = 63  # 32 + 16 + 8 + 4 + 2 + 1
FRACTION_BITS = 10


def k_from_responses(lsb_response, msb_response):
    """K = 64 times the weight of one LSB-array unit in MSB units.

    lsb_response and msb_response are the top node's responses to a step (or
    AC drive) of equal size on every LSB-array plate and on every MSB plate.
    """
    for name, value in (("lsb_response", lsb_response), ("msb_response", msb_response)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    return 64.0 * (lsb_response / LSB_UNITS) / (msb_response / MSB_UNITS)


def logic_k(package_text):
    """K as the logic applies it, from the K_FIXED constant of sar_k_pkg."""
    match = re.search(r"K_FIXED\s*=\s*\d+'d(\d+)\s*;", package_text)
    if not match:
        raise ValueError("no K_FIXED constant in the package")
    return int(match.group(1)) / 2**FRACTION_BITS
