# Armed level against the comparator trip

from dsmeas import MeasurementError

NAMES = ("reset_level", "rest_level", "vref_level", "comp_armed", "trip_level", "comp_low", "comp_high")
BRACKET_V = (0.50, 0.65)
RESOLUTION_V = 1e-5


def armed_figures(values, supply):
    """Return pedestal, preset seen from VREF and the armed margin, in mV."""
    low, high = values["comp_low"], values["comp_high"]
    if not low < high or high - low > RESOLUTION_V:
        raise MeasurementError(f"the trip search did not converge ({low:.6f} to {high:.6f} V)")
    if abs(low - BRACKET_V[0]) < RESOLUTION_V or abs(high - BRACKET_V[1]) < RESOLUTION_V:
        raise MeasurementError(f"the comparator does not trip between {BRACKET_V[0]} and {BRACKET_V[1]} V")
    if not 0 < values["comp_armed"] < 1.1 * supply:
        raise MeasurementError(f"comp reads {values['comp_armed']:.3f} V while armed")
    trip = values["trip_level"]
    return {
        "pedestal_mv": 1e3 * (values["rest_level"] - values["reset_level"]),
        "preset_mv": 1e3 * (values["vref_level"] - trip),
        "margin_mv": 1e3 * (values["rest_level"] - trip),
    }
