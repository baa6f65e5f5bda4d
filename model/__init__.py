# vertick loop model

from . import figures, law
from .analog import Analog, AnalogError
from .parameters import ParameterError, Parameters

__all__ = ["Analog", "AnalogError", "Parameters", "ParameterError", "figures", "law"]
