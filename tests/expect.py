"""The '* expect:' lines of the project's measurement and model cases."""

PREFIX = "* expect:"


def expectation(path, line):
    """(name, values) of 'NAME = V1 V2', or None for 'error', where ngspice or the fit must refuse."""
    body = line[len(PREFIX):].strip()
    if body == "error":
        return None
    name, _, values = body.partition("=")
    if not values.split():
        raise ValueError("%s: expectation without values: %s" % (path, line.strip()))
    return name.strip(), [float(v) for v in values.split()]
