"""Figures that a command printed, read for the tests"""


def figures(text):
    """Every name = number line of a command's output, by name; other lines are left out."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found
