# Margin to the conversion timeout

from dsmeas import MeasurementError
from dsmeas.schedule import CLOCK_PERIOD_S

# The sample taken on this clock after the stop is the last that can still end the count
LAST_SAMPLE_CLOCK = 19


def arming_search(search_low, search_high, missed, caught):
    """Return the arming delay found by halving the photon lead between two bounds.

    The search must have stopped at least one photon and missed at least one, or the delay
    lies outside its bounds.
    """
    if not search_low < search_high:
        raise MeasurementError("the arming delay search has no range")
    if caught >= search_high:
        raise MeasurementError(f"no photon within {search_high * 1e9:.2f} ns of the edge stopped on it")
    if missed <= search_low:
        raise MeasurementError(f"every photon down to {search_low * 1e9:.2f} ns before the edge stopped on it")
    if not missed < caught:
        raise MeasurementError("the arming delay search caught a photon later than one it missed")
    return caught


def timeout_margin(clock_edge, window_stop, stop_command, trip):
    """Return (margin, stretched time, clock-to-stop delay) in seconds.

    The converter's stop edge reaches DISCHARGE one window delay after the clock edge, and the
    comparator must fall before the clock that takes the last deciding sample.
    """
    clock_to_stop = window_stop - clock_edge
    if not 0 < clock_to_stop < CLOCK_PERIOD_S / 2:
        raise MeasurementError(f"clock to stop delay of {clock_to_stop * 1e9:.3f} ns is not a window delay")
    stretched = trip - stop_command
    if stretched <= 0:
        raise MeasurementError("the comparator fell before the stop")
    margin = LAST_SAMPLE_CLOCK * CLOCK_PERIOD_S - clock_to_stop - stretched
    return margin, stretched, clock_to_stop
