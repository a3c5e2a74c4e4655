"""Time walk: the spread of fire times, each from its own pulse's start, over a set of charges."""
from . import MeasureError


def walk_ns(fire_times):
    """fire_times: {charge_fc: delay from the pulse's start in s}. Returns latest - earliest in ns."""
    if len(fire_times) < 2:
        raise MeasureError("walk needs the fire times of two charges or more")
    missing = [charge for charge, delay in fire_times.items() if delay is None]
    if missing:
        raise MeasureError(f"no fire for {', '.join(f'{c:g} fC' for c in missing)}")
    delays = list(fire_times.values())
    return (max(delays) - min(delays)) * 1e9
