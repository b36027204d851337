import numpy as np

from lynlock.measure import _number, _vector

REFERENCE_OFFSET = 1e6
JITTER_LOW = 1e4


def _density(name, values, least=1):
    array = _vector(name, values, least)
    if np.any(array < 0):
        raise ValueError(f"{name} holds a negative noise density")
    return array


def _pair(first_name, first, second_name, second, least=1):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} values and {second_name} {second.size}")
    if first.size < least:
        raise ValueError(f"{first_name} holds {first.size} values where {least} or more are needed")


def isf_from_kicks(shifts, charge, period, q_max):
    """Gamma at each kick from the settled crossing shift it caused.

    A charge dq that moves every later crossing by dt (positive = later)
    moves the phase by dphi = -2*pi*dt/T, and Gamma = dphi * q_max / dq.
    charge is one value or one for each shift."""
    shifts = _vector("shifts", shifts)
    if np.ndim(charge) == 0:
        charge = _number("charge", charge)
    else:
        charge = _vector("charge", charge)
        _pair("shifts", shifts, "charge", charge)
    if np.any(np.asarray(charge) == 0):
        raise ValueError("charge must not be zero")
    period = _number("period", period, positive=True)
    q_max = _number("q_max", q_max, positive=True)
    return -2 * np.pi * shifts / period * q_max / charge


def on_cycle(phases, values, points):
    """Samples at scattered phases (in cycles) interpolated onto `points` uniform phases of one cycle.

    Interpolation is linear and periodic, so the first and last samples meet
    across the cycle boundary."""
    phases = _vector("phases", phases, least=2)
    values = _vector("values", values, least=2)
    _pair("phases", phases, "values", values, least=2)
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 2:
        raise ValueError("points must be an integer of at least 2")
    wrapped = np.mod(phases, 1.0)
    if np.unique(np.round(wrapped, 9)).size < 2:
        raise ValueError("the samples need two or more distinct phases")
    grid = np.arange(points) / points
    return np.interp(grid, wrapped, values, period=1.0)


def gamma_rms(gamma):
    gamma = _vector("gamma", gamma, least=2)
    return float(np.sqrt(np.mean(gamma ** 2)))


def gamma_dc(gamma):
    return float(np.mean(_vector("gamma", gamma, least=2)))


def modulating_function(density):
    """Noise modulating function alpha(theta) and the peak density it scales.

    The cyclostationary density is written as density(theta) = peak * alpha^2,
    so alpha lies between 0 and 1."""
    density = _density("density", density, least=2)
    peak = float(density.max())
    if peak <= 0:
        raise ValueError("the noise density is zero over the whole cycle")
    return np.sqrt(density / peak), peak


def white_coefficient(gamma, density, q_max):
    """W of L(f) = W / f^2 from white current noise under the ISF.

    gamma and density (one-sided, A^2/Hz) are sampled uniformly over one
    cycle. With Gamma_eff = Gamma * alpha, L = Gamma_eff,rms^2 / q_max^2 *
    peak / (2 * (2 pi f)^2)."""
    gamma = _vector("gamma", gamma, least=2)
    density = _density("density", density, least=2)
    _pair("gamma", gamma, "density", density, least=2)
    q_max = _number("q_max", q_max, positive=True)
    if not density.any():
        return 0.0
    alpha, peak = modulating_function(density)
    effective = gamma_rms(gamma * alpha)
    return effective ** 2 / q_max ** 2 * peak / (2 * (2 * np.pi) ** 2)


def flicker_coefficient(gamma, flicker, q_max):
    """F of L(f) = F / f^3 from 1/f current noise under the ISF.

    flicker is the density at 1 Hz (A^2, density = flicker / f) sampled
    uniformly over one cycle. Only the dc part of Gamma_eff upconverts:
    L = Gamma_eff,dc^2 / q_max^2 * (flicker / f) / (2 * (2 pi f)^2)."""
    gamma = _vector("gamma", gamma, least=2)
    flicker = _density("flicker", flicker, least=2)
    _pair("gamma", gamma, "flicker", flicker, least=2)
    q_max = _number("q_max", q_max, positive=True)
    if not flicker.any():
        return 0.0
    alpha, peak = modulating_function(flicker)
    effective = gamma_dc(gamma * alpha)
    return effective ** 2 / q_max ** 2 * peak / (2 * (2 * np.pi) ** 2)


def control_coefficients(kvco, white, flicker):
    """W and F from noise on a control voltage through the ring gain.

    S_phi = (Kvco / f)^2 * S_v with S_v = white + flicker / f (V^2/Hz), and
    L = S_phi / 2."""
    kvco = _number("kvco", kvco)
    white = _number("white", white)
    flicker = _number("flicker", flicker)
    if white < 0 or flicker < 0:
        raise ValueError("a control noise density is negative")
    return kvco ** 2 * white / 2, kvco ** 2 * flicker / 2


def fit_white_flicker(frequency, density, low=None, high=None):
    """white and flicker of density = white + flicker / f, by least squares on the relative error.

    Points outside low..high are left out. Either part is floored at zero
    when the fit gives a negative value smaller than a hundredth of the data
    it stands for, and refused when it gives a larger one."""
    frequency = _vector("frequency", frequency, least=2)
    density = _density("density", density, least=2)
    _pair("frequency", frequency, "density", density, least=2)
    if np.any(frequency <= 0):
        raise ValueError("frequency must be positive")
    keep = np.ones(frequency.size, dtype=bool)
    if low is not None:
        keep &= frequency >= _number("low", low)
    if high is not None:
        keep &= frequency <= _number("high", high)
    frequency, density = frequency[keep], density[keep]
    if frequency.size < 2 or np.unique(frequency).size < 2:
        raise ValueError("fewer than two frequencies lie in the fitting range")
    if not np.all(density > 0):
        raise ValueError("the density is zero at a fitted frequency")

    rows = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(frequency.size), rcond=None)
    if white < -0.01 * density.min() or flicker < -0.01 * density.min() * frequency.min():
        raise ValueError(f"the density does not fit white plus 1/f noise (white {white:.3g}, flicker {flicker:.3g})")
    return max(float(white), 0.0), max(float(flicker), 0.0)


def phase_noise(offset, white, flicker=0.0):
    """L(f) = white / f^2 + flicker / f^3, a ratio per Hz."""
    offset = _number("offset", offset, positive=True)
    white = _number("white", white)
    flicker = _number("flicker", flicker)
    return white / offset ** 2 + flicker / offset ** 3


def dbc(ratio):
    ratio = _number("ratio", ratio, positive=True)
    return 10 * np.log10(ratio)


def corner_offset(white, flicker):
    """Offset at which the 1/f^3 and 1/f^2 parts of L(f) are equal."""
    white = _number("white", white, positive=True)
    return _number("flicker", flicker) / white


def period_jitter(frequency, white, flicker=0.0, low=JITTER_LOW):
    """rms period jitter in seconds from L(f) = white / f^2 + flicker / f^3.

    sigma^2 = 1 / (2 pi f0)^2 * integral of 2 L(f) * 4 sin^2(pi f / f0) df.
    The white part is exactly white / f0^3. The flicker part grows with the
    log of 1/low, so it is integrated from `low` upward."""
    frequency = _number("frequency", frequency, positive=True)
    white = _number("white", white)
    flicker = _number("flicker", flicker)
    low = _number("low", low, positive=True)
    if white < 0 or flicker < 0:
        raise ValueError("a phase noise coefficient is negative")
    variance = white / frequency ** 3
    if flicker > 0:
        # x = pi f / f0, integrated far enough that the 1/x^3 tail is negligible
        x = np.geomspace(np.pi * low / frequency, 1e3, 20001)
        y = np.sin(x) ** 2 / x ** 3
        integral = np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)
        variance += 2 * flicker / (np.pi ** 2 * frequency ** 2) * (np.pi / frequency) ** 2 * integral
    return float(np.sqrt(variance))


def density_period_jitter(frequency, density, carrier, low=JITTER_LOW):
    """rms period jitter in seconds from a one-sided density of frequency noise (Hz^2/Hz).

    sigma^2 = integral of S_f(f) * sin^2(pi f / f0) / (pi f f0)^2 df, taken by
    the trapezoid rule over the sampled axis from `low` upward. Far below f0
    this is the rms frequency noise over one period, sigma / T = sigma_f / f0."""
    frequency = _increasing_axis(frequency)
    density = _density("density", density, least=2)
    _pair("frequency", frequency, "density", density, least=2)
    carrier = _number("carrier", carrier, positive=True)
    low = _number("low", low, positive=True)
    keep = frequency >= low
    if keep.sum() < 2:
        raise ValueError("fewer than two frequencies lie above the lower bound")
    f, s = frequency[keep], density[keep]
    y = s * np.sin(np.pi * f / carrier) ** 2 / (np.pi * f * carrier) ** 2
    return float(np.sqrt(np.sum(np.diff(f) * (y[1:] + y[:-1]) / 2)))


def _increasing_axis(values):
    array = _vector("frequency", values, least=2)
    if np.any(array <= 0) or np.any(np.diff(array) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return array


def worst(results, key):
    """Name and entry of the result with the largest `key`, from a mapping of name to dict."""
    if not results:
        raise ValueError("there are no results to compare")
    values = {name: _number(f"{name} {key}", entry.get(key)) for name, entry in results.items()}
    name = max(values, key=values.get)
    return name, results[name]
