"""Pulse-response and calibration model of the TUTLA transmit slice, with its parameters from block benches."""

from .blocks import measure_blocks
from .frontend import (Calibration, balance_code, calibrate, crossing_code, decision, decision_table, pad_swing,
                       reference_swing, termination_for_crossing, threshold)
from .line import Line
from .link import Bathtub, Eye, bathtub, best_k, eye, far_end_samples, width_at
from .parameters import ModelError, Parameters

__all__ = ["Bathtub", "Calibration", "Eye", "Line", "ModelError", "Parameters", "balance_code", "best_k", "calibrate",
           "crossing_code", "bathtub", "decision", "decision_table", "eye", "far_end_samples", "measure_blocks", "pad_swing", "reference_swing",
           "termination_for_crossing", "threshold", "width_at"]
