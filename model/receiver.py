"""Receiver model."""

import math

import numpy as np

BITS = 6
CODES = 1 << BITS
MID_CODE = 1 << (BITS - 1)


class ModelError(ValueError):
    pass


# Table interpolation

def _inside(f, table_f):
    """Frequencies clipped onto the table, after checking that none lies outside it."""
    f = np.asarray(f, dtype=float)
    table_f = np.asarray(table_f, dtype=float)
    if len(table_f) < 2 or np.any(np.diff(table_f) <= 0):
        raise ModelError("table frequencies must be at least two and strictly increasing")
    low, high = table_f[0], table_f[-1]
    slack = 1e-9 * high
    outside = (f < low - slack) | (f > high + slack)
    if np.any(outside):
        first = np.atleast_1d(f)[np.argmax(np.atleast_1d(outside))]
        raise ModelError(f"{first:.6g} Hz is outside the table, {low:.6g} to {high:.6g} Hz")
    return np.clip(f, low, high)


def interpolate(f, table_f, table_gain):
    """Complex gain at f, linear in dB and in unwrapped phase between table points."""
    f = _inside(f, table_f)
    table_gain = np.asarray(table_gain, dtype=complex)
    if np.any(table_gain == 0):
        raise ModelError("a table gain of zero has no dB or phase")
    magnitude_db = np.interp(f, table_f, 20.0 * np.log10(np.abs(table_gain)))
    phase = np.interp(f, table_f, np.unwrap(np.angle(table_gain)))
    return 10.0 ** (magnitude_db / 20.0) * np.exp(1j * phase)


def interpolate_real(f, table_f, table_values):
    """Real table value at f, linear between table points."""
    return np.interp(_inside(f, table_f), table_f, table_values)


def table_gain(table):
    return np.asarray(table["gain_re"]) + 1j * np.asarray(table["gain_im"])


# Gain and delay

def lna_gain(f_rf, params):
    """LNA output over the incident wave at RFIN."""
    table = params["lna"]
    return interpolate(f_rf, table["freq_hz"], table_gain(table))


def mixer_table(f_lo, params):
    """Mixer table simulated at this LO."""
    for table in params["mixer"]:
        if abs(table["lo_hz"] - f_lo) <= 1e-6 * f_lo:
            return table
    listed = ", ".join(f"{table['lo_hz']:.6g}" for table in params["mixer"])
    raise ModelError(f"no mixer table for the LO at {f_lo:.6g} Hz (tables at {listed} Hz)")


def mixer_gain(f_if, f_lo, params):
    """Differential IF voltage over the mixer's RF pin voltage."""
    table = mixer_table(f_lo, params)
    return interpolate(f_if, table["if_hz"], table_gain(table))


def buffer_gain(f_if, params):
    """Buffer output over input into its 1 kohm, 0.5 pF load."""
    table = params["buffer"]
    return interpolate(f_if, table["freq_hz"], table_gain(table))


def conversion_gain(f_if, f_lo, params):
    """Complex conversion gain from the incident wave at f_LO + f_IF to the output at f_IF."""
    f_if = np.asarray(f_if, dtype=float)
    return lna_gain(f_lo + f_if, params) * mixer_gain(f_if, f_lo, params) * buffer_gain(f_if, params)


def gain_db(response):
    return 20.0 * np.log10(np.abs(response))


def group_delay(f, response):
    """Group delay -dphi/domega at each f, by finite differences of the unwrapped phase."""
    f = np.asarray(f, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("group delay needs at least two strictly increasing frequencies")
    phase = np.unwrap(np.angle(np.asarray(response, dtype=complex)))
    return -np.gradient(phase, 2.0 * math.pi * f)


# Noise

def noise_factor_ssb(f_lna_signal, f_lna_image, gain_signal, gain_image, f_mix_dsb):
    """Single-sideband noise factor of LNA and mixer with the image band folded in, an estimate."""
    gain_signal = np.asarray(gain_signal, dtype=float)
    if np.any(gain_signal <= 0):
        raise ModelError("available gain must be positive")

    # The DSB factor counts source noise in both sidebands, so the mixer's own noise is doubled
    # when it is referred to the signal band alone.
    return f_lna_signal + f_lna_image * gain_image / gain_signal + 2.0 * (f_mix_dsb - 1.0) / gain_signal


def chain_noise_figure_db(f_if, f_lo, params):
    """SSB noise figure of LNA and mixer at f_LO + f_IF, an estimate from .noise runs."""
    noise = params["noise"]
    f_if = np.asarray(f_if, dtype=float)
    f_signal = f_lo + f_if
    f_image = f_lo - f_if

    # look up the LNA in both bands
    factor_signal = interpolate_real(f_signal, noise["freq_hz"], noise["lna_factor"])
    factor_image = interpolate_real(f_image, noise["freq_hz"], noise["lna_factor"])
    gain_signal = interpolate_real(f_signal, noise["freq_hz"], noise["lna_gain"])
    gain_image = interpolate_real(f_image, noise["freq_hz"], noise["lna_gain"])

    factor = noise_factor_ssb(factor_signal, factor_image, gain_signal, gain_image,
                              noise["mixer_dsb_factor"])
    return 10.0 * np.log10(factor)


# Offset and trim

def dac_output(params):
    out = np.asarray(params["dac"]["out_v"], dtype=float)
    if len(out) != CODES:
        raise ModelError(f"the DAC sweep has {len(out)} codes, not {CODES}")
    return out


def dac_direction(params):
    """+1 when a higher code raises the differential output, -1 when it lowers it."""
    out = dac_output(params)
    if out[-1] == out[0]:
        raise ModelError("the DAC sweep has no span, so its direction is unknown")
    return 1 if out[-1] > out[0] else -1


def dac_lsb(params):
    """Mean step of the swept output over the 63 steps, as a magnitude."""
    out = dac_output(params)
    return abs(out[-1] - out[0]) / (CODES - 1)


def residual_bound(params, comparator_offset_v):
    """Largest residual that the search can leave inside the DAC's span, for a comparator offset.

    A decision with HALF on splits each step at half_v from its lower end, so the residual
    reaches the larger of half_v and the step less half_v, and the comparator offset adds to it.
    """
    steps = np.abs(np.diff(dac_output(params)))
    half = abs(params["dac"]["half_v"])
    return float(max(np.max(steps) - half, half) + abs(comparator_offset_v))


def dac_dnl_lsb(params):
    """Largest differential nonlinearity of the sweep, in LSB."""
    steps = np.diff(dac_output(params)) * dac_direction(params)
    return float(np.max(np.abs(steps / dac_lsb(params) - 1.0)))


def dac_span(params):
    """Half the full swing of the swept output, the DAC's plus or minus span."""
    out = dac_output(params)
    return (np.max(out) - np.min(out)) / 2.0


def search(offset_v, params, comparator_offset_v=0.0):
    """Final trim code and residual output of the wake-up offset search, for one offset or many."""
    out = dac_output(params)
    direction = dac_direction(params)
    half = params["dac"]["half_v"]
    offset = np.asarray(offset_v, dtype=float)

    def output(code):
        return offset + out[code] - out[MID_CODE]

    # try each bit from the MSB with HALF on
    # A bit stays while the compared output is on the side that a higher code moves away from.
    code = np.zeros(offset.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        compared = output(trial) + half + comparator_offset_v
        code = np.where(direction * compared < 0, trial, code)

    # release HALF
    residual = output(code)
    if offset.ndim == 0:
        return int(code), float(residual)
    return code, residual


def trim_range(params, comparator_offset_v, limit_v, step_v=1e-5):
    """Largest offset before trim, of either sign, that the search brings within limit_v."""
    if limit_v <= 0 or step_v <= 0:
        raise ModelError("the residual limit and the offset step must be positive")

    # walk out from zero on each side until the residual first exceeds the limit
    reach = 2.0 * dac_span(params) + 10.0 * limit_v
    offsets = np.arange(step_v, reach, step_v)
    sides = []
    for sign in (1.0, -1.0):
        _, residual = search(sign * offsets, params, comparator_offset_v)
        beyond = np.abs(residual) > limit_v
        if not np.any(beyond):
            raise ModelError("the search never left its limit within twice the DAC span")
        sides.append(offsets[np.argmax(beyond)] - step_v)
    return float(min(sides))
