# ----------------------------------------------------------------------------
# amplifier.py  AM-AM and AM-PM against drive, battery and trim
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields

import numpy as np

VBAT_REFERENCE = 3.0    # V, typical battery
CODE_REFERENCE = 8      # datasheet trim code
CODES = range(16)


@dataclass(frozen=True)
class Parameters:
    threshold_dbm:        float    # available power per input at which g1 starts to conduct
    sharpness:            float    # dimensionless exponent of the angle's opening, 1 for a bare gate
    psat_dbm:             float    # saturated output at VBAT_REFERENCE and CODE_REFERENCE
    knee_v:               float    # battery voltage at which the saturated swing vanishes
    trim_db_per_code:     float    # saturated output step per trim code
    phase_deg:            float    # output phase against the source at the threshold and VBAT_REFERENCE
    phase_deg_per_db:     float    # phase change per dB of drive above the threshold
    phase_vbat_deg_per_v: float    # phase change per volt of battery

    @classmethod
    def names(cls):
        return tuple(field.name for field in fields(cls))


# ============================================================================
# AM-AM
# ============================================================================

def above_threshold_db(parameters, pin_dbm):
    return np.maximum(np.asarray(pin_dbm, dtype=float) - parameters.threshold_dbm, 0.0)


def conduction_angle(parameters, pin_dbm):
    """Half conduction angle of g1 in radians, 0 below the threshold.

    The first gate rests under its inverter's threshold and swings in
    proportion to the source. Only the ratio of that offset to the gate's
    gain shows at the ports, so the threshold is given as an available
    input power. A bare gate would conduct while its swing times cos(theta)
    exceeds the offset. The chain after it snaps from no pulse to a wide one
    within a few dB of drive, so the ratio is raised to a fitted sharpness.
    """
    cosine = 10 ** (-parameters.sharpness * above_threshold_db(parameters, pin_dbm) / 20)
    return np.arccos(cosine)


def duty(parameters, pin_dbm):
    return conduction_angle(parameters, pin_dbm) / np.pi


def saturated_dbm(parameters, vbat_v, code):
    """Output at half duty: square law in the battery above the knee, trim in dB."""
    vbat_v = np.asarray(vbat_v, dtype=float)
    swing = (vbat_v - parameters.knee_v) / (VBAT_REFERENCE - parameters.knee_v)
    trim = parameters.trim_db_per_code * (np.asarray(code, dtype=float) - CODE_REFERENCE)
    return parameters.psat_dbm + 20 * np.log10(np.maximum(swing, 1e-30)) + trim


def output_mw(parameters, vbat_v, code, pin_dbm):
    """Fundamental of the pulse train at g1, scaled to the saturated output.

    A train of half angle alpha has a fundamental in proportion to
    sin(alpha), so the power follows sin(alpha) squared.
    """
    alpha = conduction_angle(parameters, pin_dbm)
    return 10 ** (saturated_dbm(parameters, vbat_v, code) / 10) * np.sin(alpha) ** 2


def output_dbm(parameters, vbat_v, code, pin_dbm):
    """Output power in dBm, minus infinity where g1 does not conduct."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(output_mw(parameters, vbat_v, code, pin_dbm))


# ============================================================================
# AM-PM
# ============================================================================

def output_phase_deg(parameters, vbat_v, pin_dbm):
    """Phase of the output fundamental against the source, in degrees.

    The chain's delay shortens as the first gate's swing grows, also where
    the duty has stopped moving, so the phase follows the drive above the
    threshold in dB and not the conduction angle.
    """
    battery = np.asarray(vbat_v, dtype=float) - VBAT_REFERENCE
    return (parameters.phase_deg
            + parameters.phase_deg_per_db * above_threshold_db(parameters, pin_dbm)
            + parameters.phase_vbat_deg_per_v * battery)


def wrap_deg(angle):
    """Angle folded into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0
