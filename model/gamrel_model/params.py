# ==============================================================================
# params.py                   Loop parameters and their checks
# ==============================================================================
import math
from dataclasses import dataclass, field

import numpy as np

DTC_CODES = 512
VDD       = 1.8


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def ideal_dtc_table(fine_step_s=0.75e-12, fine_per_tap=32.0, offset_s=400e-12):
    """Delay of each code for a converter with equal fine steps and taps."""
    codes = np.arange(DTC_CODES)
    tap, fine = codes >> 5, codes & 31
    return offset_s + (tap * fine_per_tap + fine) * fine_step_s


def linear_band(f_centre_hz, kvco_hz_v, v_centre=VDD / 2):
    """Two-point band table, f = f_centre + Kvco (vtune - v_centre) over 0 to vdd."""
    vtune = np.array([0.0, VDD])
    return vtune, f_centre_hz + kvco_hz_v * (vtune - v_centre)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class LoopParams:
    icp_a:        float = 500e-6
    icp_mismatch: float = 0.0
    overlap_s:    float = 0.75e-9
    r1:           float = 12e3
    c1:           float = 40e-12
    c2:           float = 1.0e-12
    r3:           float = 4e3
    c3:           float = 0.3e-12
    kvco_hz_v:    float = 60e6
    f_vtune:      object = None
    n_div:        float = 30.0
    div_delay_s:  float = 0.5e-9
    ref_hz:       float = 100e6
    dtc_table_s:  object = field(default_factory=ideal_dtc_table)
    loop_delay_s: float = 5e-9

    def check(self):
        """Raise ValueError on any missing, non-finite or unphysical value."""
        positive = dict(icp_a=self.icp_a, r1=self.r1, c1=self.c1, c2=self.c2, r3=self.r3, c3=self.c3,
                        n_div=self.n_div, ref_hz=self.ref_hz)
        for name, value in positive.items():
            if not _real(value) or value <= 0:
                raise ValueError(f"{name} must be a positive finite number, got {value!r}")
        nonnegative = dict(overlap_s=self.overlap_s, div_delay_s=self.div_delay_s, loop_delay_s=self.loop_delay_s)
        for name, value in nonnegative.items():
            if not _real(value) or value < 0:
                raise ValueError(f"{name} must be a finite number of at least 0, got {value!r}")
        if not _real(self.kvco_hz_v) or self.kvco_hz_v == 0:
            raise ValueError(f"kvco_hz_v must be a finite non-zero number, got {self.kvco_hz_v!r}")
        if not _real(self.icp_mismatch) or self.icp_mismatch <= -1:
            raise ValueError(f"icp_mismatch must be finite and above -1, got {self.icp_mismatch!r}")
        self.dtc_table()
        return self

    def dtc_table(self):
        table = np.asarray(self.dtc_table_s, dtype=float) if self.dtc_table_s is not None else None
        if table is None or table.shape != (DTC_CODES,):
            raise ValueError(f"dtc_table_s must hold {DTC_CODES} delays")
        if not np.all(np.isfinite(table)) or np.any(table < 0):
            raise ValueError("dtc_table_s holds NaN, infinite or negative delays")
        return table

    def band(self, f_centre_hz=None, v_centre=VDD / 2):
        """Band table (vtune, frequency), sorted by vtune.

        Without f_vtune the band is a straight line of slope kvco_hz_v through
        f_centre_hz at v_centre.
        """
        if self.f_vtune is None:
            if f_centre_hz is None:
                raise ValueError("f_vtune is not given and no centre frequency was supplied")
            vtune, freq = linear_band(f_centre_hz, self.kvco_hz_v, v_centre)
        elif callable(self.f_vtune):
            vtune = np.linspace(0.0, VDD, 1801)
            freq = np.array([float(self.f_vtune(v)) for v in vtune])
        else:
            try:
                vtune, freq = (np.asarray(item, dtype=float) for item in self.f_vtune)
            except (TypeError, ValueError) as error:
                raise ValueError("f_vtune must be a callable or a (vtune, frequency) pair") from error
        if vtune.ndim != 1 or vtune.shape != freq.shape or vtune.size < 2:
            raise ValueError("band table needs at least 2 (vtune, frequency) points of equal count")
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
            raise ValueError("band table holds NaN or infinite values")
        if np.any(freq <= 0):
            raise ValueError("band table holds a frequency of 0 or below")
        order = np.argsort(vtune)
        vtune, freq = vtune[order], freq[order]
        if np.any(np.diff(vtune) <= 0):
            raise ValueError("band table repeats a vtune value")
        return vtune, freq


def _real(value):
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return False
