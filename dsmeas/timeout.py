# Margin to the conversion timeout

from dsmeas import MeasurementError
from dsmeas.schedule import CLOCK_PERIOD_S

# The sample taken on this clock after the stop is the last that can still end the count
LAST_SAMPLE_CLOCK = 19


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
