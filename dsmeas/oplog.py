# Operating point check

from dsmeas import MeasurementError

FALLBACK = ("Transient op started", "Transient op failed")
FAILED = ("Timestep too small", "simulation(s) aborted", "singular matrix")


def check_log(text, analyses=1, marker="Initial Transient Solution"):
    """Fail unless the log shows the analyses, each from a converged operating point."""
    for line in text.splitlines():
        for phrase in FALLBACK:
            if phrase.lower() in line.lower():
                raise MeasurementError(f"the operating point did not converge: {line.strip()}")
        for phrase in FAILED:
            if phrase.lower() in line.lower():
                raise MeasurementError(f"the simulation failed: {line.strip()}")
    found = text.count(marker)
    if found < analyses:
        raise MeasurementError(f"the log shows {found} of {analyses} analyses ('{marker}')")
    return found


def check_log_file(path, analyses=1, marker="Initial Transient Solution"):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    return check_log(text, analyses, marker)
