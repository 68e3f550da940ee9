"""Supply power and energy per bit"""

import math
from dataclasses import dataclass
from fractions import Fraction

from . import MeasureError
from .waves import window_mean

STROBE_CYCLE = 1 / 640e6


@dataclass
class Supply:
    name: str
    volts: float
    share: float


@dataclass
class Energy:
    pj_per_bit: float
    milliwatts: dict


def parse_supply(text):
    """Read NAME:VOLTS:SHARE, where SHARE may be a fraction such as 1/16."""
    parts = text.rsplit(":", 2)
    if len(parts) != 3 or not parts[0]:
        raise MeasureError(f"supply {text!r} is not NAME:VOLTS:SHARE")
    name, volts_text, share_text = parts
    try:
        volts = float(volts_text)
        share = float(Fraction(share_text))
    except (ValueError, ZeroDivisionError):
        raise MeasureError(f"supply {text!r} has an unreadable voltage or share") from None
    if not math.isfinite(volts) or volts <= 0:
        raise MeasureError(f"supply {name} voltage must be positive, not {volts_text}")
    if not 0 < share <= 1:
        raise MeasureError(f"supply {name} share must be above 0 and at most 1, not {share_text}")
    return Supply(name, volts, share)


def average_current(waves, name, start, stop, period=STROBE_CYCLE):
    """Mean branch current over the whole strobe cycles that fit from start to stop."""
    cycles = math.floor((stop - start) / period * (1 + 1e-9))
    if cycles < 1:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s holds no whole cycle of {period:.6g} s")
    end = start + cycles * period
    time = waves.time
    if start < time[0] or end > time[-1] * (1 + 1e-12):
        raise MeasureError(
            f"window {start:.6g} to {end:.6g} s is outside the waveform "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    return window_mean(time, waves.current(name), start, end)


def supply_power(waves, supply, start, stop):
    """Power delivered by a supply in watts.

    ngspice gives a source that delivers power a negative branch current.
    """
    return -supply.volts * average_current(waves, supply.name, start, stop)


def energy_per_bit(waves, supplies, ui, start, stop):
    """Energy per bit of one pin, each supply weighted by its share."""
    if not supplies:
        raise MeasureError("no supply given for the energy figure")
    if ui <= 0:
        raise MeasureError(f"UI must be positive, not {ui}")
    names = [supply.name for supply in supplies]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"supply given more than once: {', '.join(repeated)}")
    milliwatts = {}
    total = 0.0
    for supply in supplies:
        power = supply_power(waves, supply, start, stop)
        milliwatts[supply.name] = power * 1e3
        total += power * supply.share
    return Energy(total * ui * 1e12, milliwatts)
