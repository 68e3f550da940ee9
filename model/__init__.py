"""Peak-distortion model of the data slice"""


class ModelError(Exception):
    """A model input that cannot be used."""
