"""Slice logic bench around the model"""


class LogicError(Exception):
    """A bench input that cannot be used."""
