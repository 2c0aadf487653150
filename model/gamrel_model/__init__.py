# ==============================================================================
# __init__.py                 Gamrel loop model
# ==============================================================================
from gamrel_model.params import LoopParams, ideal_dtc_table, linear_band
from gamrel_model.linear import bandwidth_margin, discrete_response, loop_gain, transfers
from gamrel_model.edges import simulate, step_response
from gamrel_model.figures import (converge_lms, frac_spur_dbc, jitter_estimate, lock_run, lock_time_us, output_phase,
                                  reset_spur_dbc, sequencer_us, spur_words)
from gamrel_model.store import load_params, load_sources, parameter_record, read_record, write_params
from gamrel_model.channel import ChannelPoint, channel_params, channel_point, channel_range
from gamrel_model.report import report

__all__ = ["LoopParams", "ideal_dtc_table", "linear_band", "loop_gain", "bandwidth_margin", "transfers",
           "discrete_response", "simulate", "step_response", "frac_spur_dbc", "lock_run", "lock_time_us",
           "reset_spur_dbc", "sequencer_us", "spur_words", "jitter_estimate", "output_phase", "converge_lms",
           "load_params", "load_sources", "parameter_record", "read_record", "write_params", "ChannelPoint", "channel_params",
           "channel_point", "channel_range", "report"]
