"""Behavioural model of the Gazrel loop."""


class ModelError(Exception):
    """An input that the model cannot use."""
