"""Parameters of the SHA's real-number model from its block runs."""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23

# periods of the ramp run that settle the SHA at mid-scale before the levels
RAMP_WARM_UP = 2
RAMP_MIN_LEVELS = 4

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


def read_table(path, columns, min_rows=1):
    """Rows of numbers; '#' comments and one header line of names are skipped."""
    try:
        with open(path) as table:
            lines = table.readlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if not rows and not _numeric(fields[0]):
            continue
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {text!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: {text}")
        rows.append(values)

    if len(rows) < min_rows:
        raise FitError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return np.array(rows)


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_figures(path, names):
    """The last value printed as 'name = number' for each name in an ngspice log."""
    try:
        with open(path) as log:
            lines = log.readlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}: {match.group(1)} is {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise FitError(f"{path}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return found


def fit_channel(levels, held):
    """Offset, gain and cubic term of held = offset + gain*x + cubic*x^3."""
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(np.unique(levels)) < RAMP_MIN_LEVELS:
        raise FitError(f"{len(np.unique(levels))} distinct levels, at least {RAMP_MIN_LEVELS} needed")
    basis = np.column_stack([np.ones_like(levels), levels, levels**3])
    offset, gain, cubic = np.linalg.lstsq(basis, held, rcond=None)[0]
    return {"offset": offset, "gain": gain, "cubic": cubic}


def fit_ramp(rows):
    """Each channel's static terms from rows of (period, channel, input, held)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise FitError("ramp rows must hold period, channel, input and held sample")
    channels = {}
    for channel in (1, 2):
        pick = (rows[:, 1] == channel) & (rows[:, 0] >= RAMP_WARM_UP)
        if not pick.any():
            raise FitError(f"the ramp holds no sample of channel {channel}")
        channels[channel] = fit_channel(rows[pick, 2], rows[pick, 3])
    return channels


def fit_tracking(time, signal, sampled, frequency):
    """Delay terms of sampled = k0 + k1*(x - (tau0 + tau2*x^2)*dx/dt) + k3*x^3 + k5*x^5
    over the last whole period of the tone."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    if not (len(time) == len(signal) == len(sampled)):
        raise FitError("time, input and sampled input differ in length")
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise FitError("the tracking run needs rising time points")

    period = 1.0 / frequency
    start = time[-1] - period
    if start < time[0] - 1e-3 * period:
        raise FitError(
            f"the tracking run covers {(time[-1] - time[0]) / period:.2f} periods of the tone, one is needed"
        )
    pick = time >= start
    if pick.sum() < 64:
        raise FitError(f"{pick.sum()} points in the tone's last period, at least 64 needed")

    slope = np.gradient(signal, time)[pick]
    x = signal[pick]
    y = sampled[pick]
    basis = np.column_stack([np.ones_like(x), x, x**3, x**5, slope, x**2 * slope])
    coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
    gain = coefficients[1]
    if gain <= 0:
        raise FitError(f"the sampled input follows the input with gain {gain:.4g}")
    return {
        "gain": gain,
        "tau0": -coefficients[4] / gain,
        "tau2": -coefficients[5] / gain,
    }


def noise_estimate(temperature_c, sampling_farad, buffer_density, tau0, gain, hold_noise):
    """Differential rms noise of a held sample: kT/C of both sampling capacitors and
    the buffers' white noise through the tracking bandwidth, at the output, added in
    power to the noise held on the channel load."""
    if sampling_farad <= 0 or tau0 <= 0 or buffer_density < 0 or hold_noise < 0:
        raise FitError("noise terms must be positive")
    kelvin = temperature_c + 273.15
    track = 2 * BOLTZMANN * kelvin / sampling_farad + buffer_density**2 / (4 * tau0)
    return math.sqrt(gain**2 * track + hold_noise**2)
