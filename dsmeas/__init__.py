# Demi-stretch measurements


class MeasurementError(ValueError):
    """Raised when a bench result cannot give a figure."""


def split_lines(path):
    """Return the fields of each non-blank line of a bench's text output."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    return [line.split() for line in text.splitlines() if line.strip()]
