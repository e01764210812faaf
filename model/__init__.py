from .parameters import ParameterError, load, nominal, validate
