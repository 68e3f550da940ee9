"""Lane measurements"""


class MeasureError(Exception):
    """A measurement that cannot be made from its inputs."""
