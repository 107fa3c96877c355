# ==============================================================================
# __init__.py    Edge-by-edge loop model of sirel-lock
# ==============================================================================

from .parameters import Parameters, ParameterError, Tuning

__all__ = ["Parameters", "ParameterError", "Tuning"]
