"""Agreement of the model with the transistors on the loop's step responses.

Both rows of the specification take the largest per-cycle difference as a share of the
transistors' peak. After a phase step the series is the PFD error, after a frequency step it is
the change of vctrl from its value at the step's cycle.
"""

import numpy as np


def series(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a series of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: need a non-empty series, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: series holds NaN or infinity at cycle {int(np.argmin(np.isfinite(array)))}")
    return array


def agree_pct(model, transistor):
    """Largest |model[i] - transistor[i]| as a percentage of the largest |transistor[i]|."""
    model = series(model, "model")
    transistor = series(transistor, "transistor")
    if model.size != transistor.size:
        raise ValueError(f"model has {model.size} cycles, transistor {transistor.size}")
    peak = np.max(np.abs(transistor))
    if peak == 0:
        raise ValueError("the transistors' series is zero throughout, so it has no peak to compare with")
    return float(100 * np.max(np.abs(model - transistor)) / peak)


def vctrl_change(vctrl, step_cycle):
    """vctrl from the step's cycle on, less its value there."""
    vctrl = series(vctrl, "vctrl")
    if not 0 <= step_cycle < vctrl.size:
        raise ValueError(f"step cycle {step_cycle} is outside the {vctrl.size} cycles")
    return vctrl[step_cycle:] - vctrl[step_cycle]


def frequency_step_pct(model_vctrl, transistor_vctrl, step_cycle):
    return agree_pct(vctrl_change(model_vctrl, step_cycle), vctrl_change(transistor_vctrl, step_cycle))
