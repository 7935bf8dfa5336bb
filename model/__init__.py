"""ESTAM's error-and-noise model: the modulator as built, sample by sample (numpy, numba)."""
from model.params import Params, ParamError, load, from_dict
from model.loop import simulate, Record
from model.decode import triangular, residue_corrected, residue_corrected_at, DecodeError

__all__ = ["Params", "ParamError", "load", "from_dict", "simulate", "Record", "triangular",
           "residue_corrected", "residue_corrected_at", "DecodeError"]
