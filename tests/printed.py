# Figures printed by a measurement


def figures(output):
    """Return the "name = number" lines of a measurement's output as floats."""
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values
