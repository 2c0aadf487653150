# ==============================================================================
# loop_compare.py             Model against transistors on the phase step
# ==============================================================================
import numpy as np

import gamrel_model

HOLD     = 50
ONE      = 1 << 24
NO_STEP  = 1e-15              # s; a start error below this is no step


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _errors(values, name, hold):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} phase errors must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} phase errors hold NaN or infinite values")
    if values.size < hold + 1:
        raise ValueError(f"{values.size} {name} phase errors; at least {hold + 1} are needed")
    return values


def _positive(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return value


# ------------------------------------------------------------------------------
# Step error
# ------------------------------------------------------------------------------

def deviations(errors, hold=HOLD, name="loop"):
    """Phase errors against their own hold-window mean."""
    errors = _errors(errors, name, hold)
    return errors - np.mean(errors[-hold:])


def starting_step(transistor, hold=HOLD):
    """The transistor run's first phase error against its hold mean, signed (s)."""
    return float(deviations(transistor, hold, "transistor")[0])


def step_error_pct(transistor, model, hold=HOLD):
    """Largest difference of the two responses before the hold window, as a share of the start error.

    Each response is taken against its own hold mean, so the transistors'
    static phase offset drops out.
    """
    hold = int(hold)
    if hold < 1:
        raise ValueError("the hold window must hold at least 1 cycle")
    transistor = _errors(transistor, "transistor", hold)
    model = _errors(model, "model", hold)
    if transistor.size != model.size:
        raise ValueError(f"{transistor.size} transistor and {model.size} model phase errors")
    measured = deviations(transistor, hold, "transistor")
    modelled = deviations(model, hold, "model")
    step = abs(measured[0])
    if step < NO_STEP:
        raise ValueError("the transistor run starts with no phase error")
    before = slice(0, transistor.size - hold)
    return float(100 * np.max(np.abs(measured[before] - modelled[before])) / step)


# ------------------------------------------------------------------------------
# Model at the corner
# ------------------------------------------------------------------------------

def loop_params(kvco_hz_v, icp_a, network, dtc_lsb_s, dtc_ratio, ref_hz, n_div):
    """Model parameters from the corner's fits.

    The pump enters as the mean of its up and down currents with no mismatch,
    so the model settles at zero error. The converter is a straight table of
    the fitted fine step and tap ratio, which is what the logic's words assume.
    """
    for name in ("r1", "c1", "c2", "r3", "c3"):
        if name not in network:
            raise ValueError(f"the filter network has no {name}")
        _positive(network[name], name)
    table = gamrel_model.ideal_dtc_table(fine_step_s=_positive(dtc_lsb_s, "dtc_lsb_s"),
                                         fine_per_tap=_positive(dtc_ratio, "dtc_ratio"))
    params = gamrel_model.LoopParams(icp_a=_positive(icp_a, "icp_a"), icp_mismatch=0.0,
                                     r1=network["r1"], c1=network["c1"], c2=network["c2"],
                                     r3=network["r3"], c3=network["c3"],
                                     kvco_hz_v=_positive(kvco_hz_v, "kvco_hz_v"),
                                     n_div=_positive(n_div, "n_div"), ref_hz=_positive(ref_hz, "ref_hz"),
                                     dtc_table_s=table)
    return params.check()


def model_response(params, nint, fraction, gain_steps, ratio_steps, step_s, cycles, lock_v):
    """Model phase errors from the given step, started on frequency at the lock voltage.

    Gain and ratio are in fine steps and become the logic's 9.3 and 6.3 words.
    """
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction {fraction} lies outside 0 to 1")
    return gamrel_model.step_response(params, int(nint), round(fraction * ONE), round(gain_steps * 8),
                                      round(ratio_steps * 8), float(step_s), int(cycles), float(lock_v),
                                      fractional=fraction > 0)


def compare(transistor, params, nint, fraction, gain_steps, ratio_steps, lock_v, hold=HOLD):
    """Model response to the transistors' starting step, and the step error (percent).

    The transistors' true static error is unknown, so their start error is
    taken against the hold mean. The model's own hold mean still carries the
    slow tail of the filter zero, so its step is scaled once until its start
    error, read the same way, equals the transistors'.
    """
    transistor = _errors(transistor, "transistor", hold)
    start = starting_step(transistor, hold)
    if abs(start) < NO_STEP:
        raise ValueError("the transistor run starts with no phase error")
    model = model_response(params, nint, fraction, gain_steps, ratio_steps, start, transistor.size, lock_v)
    share = deviations(model, hold, "model")[0] / start
    if not 0.5 < share < 2:
        raise ValueError(f"the model's start error is {share:.2f} of its step; its hold window has not settled")
    model = model_response(params, nint, fraction, gain_steps, ratio_steps, start / share, transistor.size, lock_v)
    return model, step_error_pct(transistor, model, hold)
