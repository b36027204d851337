"""Multirate timestamp model of the loop.

The model follows "Multirate Timestamp Modeling for Ultralow-Jitter Frequency
Synthesis: A Tutorial" (Hu, Siriburanon and Staszewski), Sections II and III,
with one z-variable at the ring's rate (z_osc) and one at the reference rate
(z_ref).  Timestamps are deviations in seconds, and a phase error is the ring's
crossing minus the reference edge (or the injection null), so a negative error
is a ring running ahead.
"""

import argparse
import dataclasses
import json
import math
import pathlib
from collections import deque
from collections.abc import Mapping
from dataclasses import dataclass, field

import numpy as np

from lynlock import measure

BANDS = 8
FINE_MID = 64
# early and late pass the logic's two-flop synchronisers, a property of the logic and not of a corner
SYNC_CYCLES = 2
FINE_MAX = 127
CHANNELS = range(14, 19)
REFERENCE_FLOOR_DBC_HZ = -150.0
JITTER_BAND_HZ = (10e3, 2e9)
MODES = ("pll", "injection")


# input checks

def _number(key, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} is not a finite number")
    if positive and value <= 0:
        raise ValueError(f"{key} must be positive")
    return float(value)


def _vector(key, value, length=None, least=1, positive=False):
    if not isinstance(value, (list, tuple)) or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
        raise ValueError(f"{key} is not a list of numbers")
    array = np.asarray(value, dtype=float)
    if length is not None and array.size != length:
        raise ValueError(f"{key} holds {array.size} values where {length} are needed")
    if array.size < least:
        raise ValueError(f"{key} holds {array.size} values where {least} or more are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{key} holds NaN or infinite values")
    if positive and np.any(array <= 0):
        raise ValueError(f"{key} holds values that are not positive")
    return array


def _rising(key, value, least=2):
    array = _vector(key, value, least=least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{key} is not strictly rising")
    return array


def _required(data, key):
    if key not in data:
        raise ValueError(f"{key} is missing")
    return data[key]


def _segment(x, xs):
    return int(np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2))


# corner parameters

@dataclass(frozen=True)
class RingNoise:
    """Free-running ring noise, L(f) = white_coefficient / f^2 + flicker_coefficient / f^3
    (single sideband, 1/Hz), and the noise on vctrl that reaches the ring through
    Kvco, S_v(f) = vctrl_noise_v2_hz + vctrl_flicker_v2 / f (one-sided, V^2/Hz)."""

    white_coefficient: float
    flicker_coefficient: float
    vctrl_noise_v2_hz: float
    vctrl_flicker_v2: float

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, Mapping):
            raise ValueError("ring_noise is not a mapping")
        values = {}
        for key in ("white_coefficient", "flicker_coefficient", "vctrl_noise_v2_hz", "vctrl_flicker_v2"):
            values[key] = _number(f"ring_noise.{key}", _required(data, key))
            if values[key] < 0:
                raise ValueError(f"ring_noise.{key} is negative")
        if values["white_coefficient"] == 0:
            raise ValueError("ring_noise.white_coefficient must be positive")
        return cls(**values)

    def free_running(self, f):
        f = np.asarray(f, dtype=float)
        return self.white_coefficient / f**2 + self.flicker_coefficient / f**3

    def vctrl(self, f):
        f = np.asarray(f, dtype=float)
        return self.vctrl_noise_v2_hz + self.vctrl_flicker_v2 / f


@dataclass(frozen=True, eq=False)
class CornerParameters:
    corner: str
    f_ref_hz: float
    vctrl_points_v: np.ndarray
    band_hz: np.ndarray
    fine_step: np.ndarray
    fine_range: np.ndarray
    vctrl_preset_v: float
    vctrl_window_v: tuple
    icp_a: float
    prop_resistance_ohm: float
    loop_cap_f: float
    loop_delay_s: float
    droop_v_per_s: float
    delta_s: float
    t_off_s: float
    sync_cycles: int
    pull_phase_s: np.ndarray
    pull_shift_s: np.ndarray
    beta_early: float
    beta_late: float
    hold_early: float
    hold_late: float
    icp_vctrl_v: np.ndarray | None = None
    icp_curve_a: np.ndarray | None = None
    ring_noise: dict | None = field(default=None, repr=False)
    # the divider's counting limit, which only a band search that may probe above it needs
    divider_max_hz: float | None = None
    # the PFD's own window, which the plant's detector uses while the pump is on
    pfd_delta_s: float | None = None
    pfd_window_offset_s: float | None = None

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not valid JSON: {error}") from None
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, Mapping):
            raise ValueError("corner parameters must be a mapping")

        def number(key, positive=False):
            return _number(key, _required(data, key), positive)

        corner = _required(data, "corner")
        if not isinstance(corner, str) or not corner:
            raise ValueError("corner is not a name")

        points = _rising("vctrl_points_v", _required(data, "vctrl_points_v"))
        table = _required(data, "band_hz")
        if not isinstance(table, list) or len(table) != BANDS:
            raise ValueError(f"band_hz must hold {BANDS} lists")
        rows = []
        for band, row in enumerate(table):
            row = _vector(f"band_hz[{band}]", row, length=points.size, positive=True)
            if np.any(np.diff(row) >= 0):
                raise ValueError(f"band_hz[{band}] does not fall as vctrl rises")
            rows.append(row)

        window = _vector("vctrl_window_v", _required(data, "vctrl_window_v"), length=2)
        if window[0] >= window[1]:
            raise ValueError("vctrl_window_v is not [low, high]")

        sync = data.get("sync_cycles", SYNC_CYCLES)
        if isinstance(sync, bool) or not isinstance(sync, int) or sync < 0:
            raise ValueError("sync_cycles is not a count")

        phase = _rising("pull_phase_s", _required(data, "pull_phase_s"), least=4)
        shift = _vector("pull_shift_s", _required(data, "pull_shift_s"), length=phase.size)
        if np.sum(phase < 0) < 2 or np.sum(phase > 0) < 2:
            raise ValueError("pull_phase_s needs two or more points on each side of the null")

        icp_vctrl = icp_curve = None
        if "icp_vctrl_v" in data or "icp_curve_a" in data:
            icp_vctrl = _rising("icp_vctrl_v", _required(data, "icp_vctrl_v"))
            icp_curve = _vector("icp_curve_a", _required(data, "icp_curve_a"), length=icp_vctrl.size, positive=True)

        ring_noise = data.get("ring_noise")
        if ring_noise is not None and not isinstance(ring_noise, Mapping):
            raise ValueError("ring_noise is not a mapping")

        pfd_delta = pfd_offset = None
        if "pfd_delta_s" in data or "pfd_window_offset_s" in data:
            pfd_delta = number("pfd_delta_s", positive=True)
            pfd_offset = number("pfd_window_offset_s")

        return cls(
            corner=corner,
            f_ref_hz=number("f_ref_hz", positive=True),
            vctrl_points_v=points,
            band_hz=np.array(rows),
            fine_step=_vector("fine_step", _required(data, "fine_step"), length=BANDS, positive=True),
            fine_range=_vector("fine_range", _required(data, "fine_range"), length=BANDS, positive=True),
            vctrl_preset_v=number("vctrl_preset_v"),
            vctrl_window_v=(float(window[0]), float(window[1])),
            icp_a=number("icp_a", positive=True),
            prop_resistance_ohm=number("prop_resistance_ohm", positive=True),
            loop_cap_f=number("loop_cap_f", positive=True),
            loop_delay_s=number("loop_delay_s", positive=True),
            divider_max_hz=number("divider_max_hz", positive=True) if "divider_max_hz" in data else None,
            droop_v_per_s=number("droop_v_per_s"),
            delta_s=number("delta_s", positive=True),
            t_off_s=number("t_off_s"),
            sync_cycles=sync,
            pull_phase_s=phase,
            pull_shift_s=shift,
            beta_early=number("beta_early", positive=True),
            beta_late=number("beta_late", positive=True),
            hold_early=number("hold_early", positive=True),
            hold_late=number("hold_late", positive=True),
            icp_vctrl_v=icp_vctrl,
            icp_curve_a=icp_curve,
            ring_noise=ring_noise,
            pfd_delta_s=pfd_delta,
            pfd_window_offset_s=pfd_offset,
        )

    def _band(self, band):
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise ValueError(f"band {band!r} is not 0 to {BANDS - 1}")
        return int(band)

    def frequency(self, band, vctrl, fine=FINE_MID):
        """Ring frequency, linear in vctrl between the table's points and beyond its ends."""
        band = self._band(band)
        if not 0 <= fine <= FINE_MAX:
            raise ValueError(f"fine code {fine} is not 0 to {FINE_MAX}")
        xs, ys = self.vctrl_points_v, self.band_hz[band]
        i = _segment(vctrl, xs)
        f_mid = ys[i] + (ys[i + 1] - ys[i]) * (vctrl - xs[i]) / (xs[i + 1] - xs[i])
        return float(f_mid * (1.0 - self.fine_step[band] * (fine - FINE_MID)))

    def kvco(self, band, vctrl):
        """Ring gain in Hz/V at mid-scale fine code, negative because a higher vctrl slows the ring."""
        band = self._band(band)
        xs, ys = self.vctrl_points_v, self.band_hz[band]
        i = _segment(vctrl, xs)
        return float((ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]))

    def vctrl_for(self, band, f_target, fine=FINE_MID):
        """vctrl that puts `band` at `f_target`, or None when that lies outside the pump's window."""
        band = self._band(band)
        f_mid = f_target / (1.0 - self.fine_step[band] * (fine - FINE_MID))
        ys = self.band_hz[band]
        if not ys[-1] <= f_mid <= ys[0]:
            return None
        vctrl = float(np.interp(f_mid, ys[::-1], self.vctrl_points_v[::-1]))
        low, high = self.vctrl_window_v
        return vctrl if low <= vctrl <= high else None

    def channel_band(self, n):
        """Band that a sequencer keeps for N: the one whose vctrl is nearest the window's centre."""
        centre = 0.5 * sum(self.vctrl_window_v)
        best = None
        for band in range(BANDS):
            vctrl = self.vctrl_for(band, n * self.f_ref_hz)
            if vctrl is not None and (best is None or abs(vctrl - centre) < abs(best[1] - centre)):
                best = (band, vctrl)
        return None if best is None else best[0]

    def icp(self, vctrl):
        if self.icp_curve_a is None:
            return self.icp_a
        return float(np.interp(vctrl, self.icp_vctrl_v, self.icp_curve_a))

    def pull(self, phase):
        """Shift of the ring's crossing from one pulse, from the measured pull curve.

        Outside the measured span the pulse is taken to move the ring by nothing,
        because no bench has seen what it does there."""
        if not self.pull_phase_s[0] <= phase <= self.pull_phase_s[-1]:
            return 0.0
        return float(np.interp(phase, self.pull_phase_s, self.pull_shift_s))

    def noise(self, ring_noise=None):
        if ring_noise is not None:
            return ring_noise if isinstance(ring_noise, RingNoise) else RingNoise.from_dict(ring_noise)
        if self.ring_noise is None:
            raise ValueError(f"no ring noise for {self.corner}: pass it or give ring_noise in the parameters")
        return RingNoise.from_dict(self.ring_noise)


def worst_corner(values, sense):
    """Corner name and value of the worst figure, largest for "max" and smallest for "min"."""
    if not isinstance(values, Mapping):
        raise ValueError("values must map corner names to figures")
    return measure.worst(values, sense)


# two z-variables

def z_variables(f, f_ref, f_osc):
    f = np.asarray(f, dtype=float)
    return np.exp(2j * np.pi * f / f_ref), np.exp(2j * np.pi * f / f_osc)


def zoh(z_ref, z_osc, N):
    """Upsampling and zero-order hold, normalised to unit gain at dc."""
    return (1 - 1 / z_ref) / (1 - 1 / z_osc) / N


# PLL case

@dataclass(frozen=True)
class Channel:
    N: int
    band: int
    vctrl: float
    f_ref: float
    f_osc: float
    Kvco: float
    Icp: float
    R: float
    C: float
    L: int

    @property
    def alpha_p(self):
        """Proportional timestamp correcting factor, the share of an error removed in one reference cycle."""
        T_ref, T_osc = 1 / self.f_ref, 1 / self.f_osc
        return self.N * self.Icp / T_ref * self.R * abs(self.Kvco) * T_osc**2

    @property
    def alpha_i(self):
        T_osc = 1 / self.f_osc
        return self.N * self.Icp / self.C * abs(self.Kvco) * T_osc**2


def channel(params, n):
    """Channel N at its own band and vctrl, with the gains found there."""
    if n not in CHANNELS:
        raise ValueError(f"N = {n} is not {CHANNELS.start} to {CHANNELS.stop - 1}")
    band = params.channel_band(n)
    if band is None:
        raise ValueError(f"no band reaches N = {n} inside the vctrl window at {params.corner}")
    f_osc = n * params.f_ref_hz
    vctrl = params.vctrl_for(band, f_osc)
    return Channel(N=n, band=band, vctrl=vctrl, f_ref=params.f_ref_hz, f_osc=f_osc,
                   Kvco=params.kvco(band, vctrl), Icp=params.icp(vctrl), R=params.prop_resistance_ohm,
                   C=params.loop_cap_f, L=loop_delay_cycles(params.loop_delay_s, f_osc))


def loop_delay_cycles(delay, f_osc):
    """Ring cycles L of z_osc^-L: the first ring edge after the decision carries the correction."""
    return max(1, math.ceil(delay * f_osc - 1e-9))


def pll_alpha(ch, z_ref):
    """alpha(z_ref) of the charge pump, proportional path R and integral path C."""
    T_ref, T_osc = 1 / ch.f_ref, 1 / ch.f_osc
    return ch.N * ch.Icp / T_ref * (ch.R + T_ref / ch.C / (1 - 1 / z_ref)) * abs(ch.Kvco) * T_osc**2


def pll_h_corr(ch, f):
    z_ref, z_osc = z_variables(f, ch.f_ref, ch.f_osc)
    return pll_alpha(ch, z_ref) * zoh(z_ref, z_osc, ch.N) / (1 - 1 / z_osc) * z_osc ** -ch.L


def pll_reference_transfer(ch, f):
    """Jitter transfer from the reference, unit gain at dc; the reference's phase noise also gains N^2."""
    H = pll_h_corr(ch, f)
    return (H / ch.N) / (1 + H / ch.N)


def pll_oscillator_transfer(ch, f):
    return 1 - pll_reference_transfer(ch, f)


def bandwidth(freqs, transfer):
    """Highest frequency at which |transfer| is still 1/sqrt(2), interpolated in log frequency."""
    freqs = measure._increasing("freqs", freqs, least=2)
    gain = np.abs(np.asarray(transfer))
    if gain.shape != freqs.shape or not np.all(np.isfinite(gain)):
        raise ValueError("transfer must be finite and match freqs")
    above = np.flatnonzero(gain >= 1 / math.sqrt(2))
    if above.size == 0 or above[-1] == freqs.size - 1:
        raise ValueError("the transfer does not fall through -3 dB inside the frequency grid")
    i = above[-1]
    x = np.log(freqs[i:i + 2])
    y = 20 * np.log10(gain[i:i + 2]) + 10 * math.log10(2)
    return float(np.exp(x[0] + (x[1] - x[0]) * y[0] / (y[0] - y[1])))


def peaking_db(transfer):
    gain = np.abs(np.asarray(transfer))
    if gain.size == 0 or not np.all(np.isfinite(gain)):
        raise ValueError("transfer is empty or not finite")
    return float(20 * np.log10(gain.max()))


def loop_grid(f_ref, points=4000):
    return np.logspace(4, math.log10(0.5 * f_ref), points)


def pll_figures(params, n):
    """Bandwidth and peaking of channel N in the fallback mode."""
    ch = channel(params, n)
    freqs = loop_grid(ch.f_ref)
    transfer = pll_reference_transfer(ch, freqs)
    return {
        "band": ch.band, "vctrl_v": ch.vctrl, "kvco_hz_per_v": ch.Kvco, "icp_a": ch.Icp, "loop_delay_cycles": ch.L,
        "alpha_p": ch.alpha_p, "alpha_i": ch.alpha_i,
        "alpha_max": stability_boundary(ch.N, ch.L, ch.alpha_i / ch.alpha_p),
        "bandwidth_hz": bandwidth(freqs, transfer), "peaking_db": peaking_db(transfer),
    }


def grid_offsets(edges, f_ref):
    """Each edge's time against the grid of period 1/f_ref that starts at the first edge, s."""
    edges = measure._increasing("edges", edges, least=2)
    f_ref = _number("f_ref", f_ref, positive=True)
    return edges - edges[0] - np.arange(edges.size) / f_ref


def fit_pll_gains(ring, reference, skip=3):
    """alpha_p, alpha_i and a constant drift fitted to a record's per-cycle moves of the ring.

    ring and reference hold the feedback edge and the PFD's reference mark of each
    comparison against the same ideal grid. The ring's move over cycle k is taken as
    -alpha_p e[k] - alpha_i (e[0] + ... + e[k-1]) + drift, with e = ring - reference,
    and the cycles before `skip` are left out of the fit but not out of the sum."""
    ring = np.asarray(ring, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if ring.ndim != 1 or ring.shape != reference.shape:
        raise ValueError("ring and reference must be sequences of equal length")
    if not (np.all(np.isfinite(ring)) and np.all(np.isfinite(reference))):
        raise ValueError("ring and reference must be finite")
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError("skip must be a whole number of cycles")
    error = ring - reference
    moves = np.diff(ring)
    sums = np.concatenate([[0.0], np.cumsum(error[:-2])])
    rows = np.column_stack([-error[:-1], -sums, np.ones(moves.size)])[skip:]
    if rows.shape[0] < 4:
        raise ValueError(f"{rows.shape[0]} cycles after the first {skip} are too few to fit three gains")
    solution, _, rank, _ = np.linalg.lstsq(rows, moves[skip:], rcond=None)
    if rank < 3:
        raise ValueError("the record does not move enough to tell the gains apart")
    residual = rows @ solution - moves[skip:]
    return {"alpha_p": float(solution[0]), "alpha_i": float(solution[1]), "drift_s": float(solution[2]),
            "residual_rms_s": float(np.sqrt(np.mean(residual ** 2))), "cycles": int(rows.shape[0])}


# PLL case in time

def pll_timestamps(N, L, alpha_p, alpha_i, reference_jitter, period_jitter):
    """Output timestamps t_out[k] - k*T_osc of the PLL, run edge by edge.

    reference_jitter holds delta t_ref[n], one a reference cycle, and
    period_jitter delta T_osc[k], N a reference cycle."""
    reference_jitter = np.asarray(reference_jitter, dtype=float)
    period_jitter = np.asarray(period_jitter, dtype=float)
    cycles = reference_jitter.size
    if period_jitter.size != cycles * N:
        raise ValueError(f"period_jitter needs {cycles * N} values, N for each reference cycle")
    if not 1 <= L <= N:
        raise ValueError(f"loop delay L = {L} must be 1 to N")

    t_osc = np.cumsum(period_jitter)
    t_out = np.empty_like(t_osc)
    correction = np.zeros(cycles)
    t_corr = 0.0
    integral = 0.0
    for k in range(t_osc.size):
        if k >= L:
            t_corr += correction[(k - L) // N]
        t_out[k] = t_osc[k] + t_corr
        if k % N == 0:
            n = k // N
            error = t_out[k] - reference_jitter[n]
            integral += error
            correction[n] = -(alpha_p * error + alpha_i * integral) / N
    return t_out


def stability_boundary(N, L, integral_ratio=0.0, cycles=1200):
    """Largest stable alpha_p of the PLL with loop delay L, by bisection on time-domain runs.

    integral_ratio is alpha_i / alpha_p, T_ref / (R*C) for the charge pump.  A
    run starts from one reference error and is unstable when the largest error
    of its last sixth exceeds that of the sixth before it."""
    window = cycles // 6

    def unstable(alpha):
        reference = np.zeros(cycles)
        reference[0] = 1.0
        with np.errstate(over="ignore", invalid="ignore"):
            t_out = pll_timestamps(N, L, alpha, alpha * integral_ratio, reference, np.zeros(cycles * N))
        errors = t_out[::N] - reference
        if not np.all(np.isfinite(errors)):
            return True
        return np.max(np.abs(errors[-window:])) > np.max(np.abs(errors[-2 * window:-window]))

    low, high = 0.0, 8.0
    if not unstable(high):
        raise ValueError(f"the loop is still stable at alpha = {high}")
    for _ in range(24):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if unstable(middle) else (middle, high)
    return 0.5 * (low + high)


def stability_boundary_closed_form(N, L):
    """Largest stable alpha_p of the proportional loop, from its reference-rate z-domain polynomial.

    A correction reaches the next sample for N - L + 1 of its N ring cycles and
    the one after for the remaining L - 1, so with a = (L - 1)/N
    e[n+1] = (1 - alpha (1 - a)) e[n] - alpha a e[n-1].  The Jury test of
    z^2 - (1 - alpha (1 - a)) z + alpha a gives alpha < 2/(1 - 2a) while
    a <= 1/4, where a real pole leaves through z = -1, and alpha < 1/a above
    it, where a complex pair crosses the unit circle."""
    if not 1 <= L <= N:
        raise ValueError(f"loop delay L = {L} must be 1 to N")
    a = (L - 1) / N
    return 2 / (1 - 2 * a) if a <= 0.25 else 1 / a


def crossover_bandwidth(alpha, f_ref):
    """Unity-gain frequency of a loop that removes alpha of its error each reference cycle."""
    return alpha * f_ref / (2 * math.pi)


# injection case

def injection_reference_transfer(beta, N, f_ref, f):
    z_ref, z_osc = z_variables(f, f_ref, N * f_ref)
    return zoh(z_ref, z_osc, N) * beta / (1 - (1 - beta) / z_ref)


def injection_oscillator_transfer(beta, N, f_ref, f):
    return 1 - injection_reference_transfer(beta, N, f_ref, f)


def injection_timestamps(N, beta, reference_jitter, period_jitter):
    """Output timestamps of the injection-locked ring, run edge by edge.

    At each reference edge the uncorrected error is the last correction plus the
    free-running ring's timestamp, and the pulse removes beta of it."""
    reference_jitter = np.asarray(reference_jitter, dtype=float)
    period_jitter = np.asarray(period_jitter, dtype=float)
    cycles = reference_jitter.size
    if period_jitter.size != cycles * N:
        raise ValueError(f"period_jitter needs {cycles * N} values, N for each reference cycle")

    t_osc = np.cumsum(period_jitter)
    t_out = np.empty_like(t_osc)
    t_corr = 0.0
    for n in range(cycles):
        cycle = slice(n * N, (n + 1) * N)
        uncorrected = t_corr + t_osc[n * N]
        t_corr -= beta * (uncorrected - reference_jitter[n])
        t_out[cycle] = t_osc[cycle] + t_corr
    return t_out


def injection_beta(params):
    """The smaller of the early and late β, which sets the judged noise suppression."""
    return min(params.beta_early, params.beta_late)


# noise and jitter

def dbc(l_linear):
    return 10 * np.log10(l_linear)


def linear(l_dbc_hz):
    return 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10)


def vctrl_phase_noise(f, S_v, Kvco):
    """Phase noise of a ring whose vctrl carries S_v, L = Kvco^2 S_v / (2 f^2)."""
    f = np.asarray(f, dtype=float)
    return Kvco**2 * S_v / (2 * f**2)


def loop_impedance(ch, f):
    return ch.R + 1 / (2j * np.pi * np.asarray(f, dtype=float) * ch.C)


def phase_noise(params, n, mode, freqs, ring_noise=None, reference_dbc_hz=REFERENCE_FLOOR_DBC_HZ):
    """Output phase noise of channel N by source, linear single-sideband in 1/Hz.

    In the PLL the vctrl noise is open-loop noise of the ring, so it takes the
    oscillator transfer.  With injection the pump is parked and vctrl floats on
    the loop capacitor, so the same noise reaches the ring unfiltered."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    noise = params.noise(ring_noise)
    freqs = measure._increasing("freqs", freqs, least=2)
    if freqs[0] <= 0:
        raise ValueError("freqs must be positive")
    ch = channel(params, n)
    L_ref = linear(reference_dbc_hz) * np.ones_like(freqs)

    if mode == "pll":
        reference = pll_reference_transfer(ch, freqs)
    else:
        reference = injection_reference_transfer(injection_beta(params), n, ch.f_ref, freqs)
    oscillator = 1 - reference

    sources = {
        "reference": np.abs(reference) ** 2 * n**2 * L_ref,
        "ring": np.abs(oscillator) ** 2 * noise.free_running(freqs),
        "vctrl": np.abs(oscillator) ** 2 * vctrl_phase_noise(freqs, noise.vctrl(freqs), ch.Kvco),
    }
    sources["total"] = sum(sources.values())
    return sources


def integrate_jitter(freqs, l_dbc_hz, f_carrier, f_low, f_high):
    """Rms jitter in seconds of a phase noise given in dBc/Hz, over f_low to f_high.

    Both sidebands count, sigma = sqrt(2 * integral of L) / (2 pi f_carrier).
    Each interval is integrated as the power law through its two end points,
    which is exact for the 1/f^n slopes of oscillator noise."""
    freqs = measure._increasing("freqs", freqs, least=2)
    level = measure._vector("l_dbc_hz", l_dbc_hz, least=2)
    if level.size != freqs.size:
        raise ValueError(f"l_dbc_hz has {level.size} values and freqs {freqs.size}")
    if freqs[0] <= 0:
        raise ValueError("freqs must be positive")
    f_carrier = measure._number("f_carrier", f_carrier, positive=True)
    f_low = measure._number("f_low", f_low, positive=True)
    f_high = measure._number("f_high", f_high, positive=True)
    if not freqs[0] <= f_low < f_high <= freqs[-1]:
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz is not inside the spectrum")

    log_f, log_l = np.log(freqs), level * math.log(10) / 10
    edges = np.concatenate([[f_low], freqs[(freqs > f_low) & (freqs < f_high)], [f_high]])
    x = np.log(edges)
    y = np.interp(x, log_f, log_l)
    slope = np.diff(y) / np.diff(x)
    f0, l0, ratio = edges[:-1], np.exp(y[:-1]), edges[1:] / edges[:-1]
    flat = np.abs(slope + 1) < 1e-9
    area = np.where(flat, l0 * f0 * np.log(ratio),
                    l0 * f0 / np.where(flat, 1.0, slope + 1) * (ratio ** (slope + 1) - 1))
    return float(math.sqrt(2 * np.sum(area)) / (2 * math.pi * f_carrier))


def reference_jitter(l_dbc_hz, f_ref):
    """Rms jitter of a reference with a white phase-noise floor, inverting L = (2 pi sigma / T_ref)^2 / f_ref."""
    return math.sqrt(float(linear(l_dbc_hz)) * f_ref) / (2 * math.pi * f_ref)


def period_jitter(l_dbc_hz, offset, f_osc):
    """Rms period jitter of an oscillator from its white-FM phase noise at one offset.

    It inverts L = (2 pi sigma / T_osc)^2 / f_osc * |1 / (1 - z_osc^-1)|^2."""
    z_osc = np.exp(2j * np.pi * offset / f_osc)
    return float(math.sqrt(float(linear(l_dbc_hz)) * f_osc) / (2 * math.pi * f_osc) * abs(1 - 1 / z_osc))


def figure_of_merit(jitter, power):
    """Jitter-power figure of merit in dB, jitter in s and power in W."""
    return 20 * math.log10(jitter) + 10 * math.log10(power / 1e-3)


def random_jitter(params, n, mode, ring_noise=None, band=JITTER_BAND_HZ, points=3000):
    """Integrated random jitter of channel N, an estimate from the noise inputs, total and by source.

    Above f_osc/2 the z-variables repeat, and the model is used as it stands there."""
    freqs = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    sources = phase_noise(params, n, mode, freqs, ring_noise)
    jitter = {name: integrate_jitter(freqs, dbc(value), n * params.f_ref_hz, band[0], band[1]) if np.any(value) else 0.0
              for name, value in sources.items()}
    return {"estimate": True, "band_hz": tuple(band), "total_s": jitter.pop("total"), "by_source_s": jitter}


# tracking path and plant

class IntegralPath:
    """The fine-code integral path as built in logic: synchronised votes, a dead zone, saturation."""

    def __init__(self, dead_zone, fine=FINE_MID, sync_cycles=2):
        if isinstance(dead_zone, bool) or not isinstance(dead_zone, int) or not 0 <= dead_zone <= 15:
            raise ValueError("dead_zone must be 0 to 15")
        self.dead_zone = dead_zone
        self.fine = int(fine)
        self.sum = 0
        self.votes = deque([0] * sync_cycles)

    def clock(self, early, late):
        """One reference edge: takes this cycle's detector state, returns the code for the next cycle."""
        self.votes.append(1 if early and not late else -1 if late and not early else 0)
        total = self.sum + self.votes.popleft()
        if total > self.dead_zone:
            self.fine, self.sum = min(self.fine + 1, FINE_MAX), 0
        elif total < -self.dead_zone:
            self.fine, self.sum = max(self.fine - 1, 0), 0
        else:
            self.sum = total
        return self.fine


class RingNoiseSource:
    """The free-running ring's frequency noise, one sample a reference cycle, seeded.

    The ring's own part has S_f = 2 white_coefficient + 2 flicker_coefficient / f
    (Hz^2/Hz), which is L(f) = white / f^2 + flicker / f^3, and the bias lines
    give a vctrl noise S_v that reaches the ring through the gain in use.  White
    parts are drawn as the mean over the cycle.  Each 1/f part is a sum of
    first-order processes with corners three to a decade from FLICKER_LOW_HZ up to
    FLICKER_HIGH_HZ, each of variance h ln(r), which gives h / f between them."""

    FLICKER_LOW_HZ = 1e3
    FLICKER_HIGH_HZ = 30e6
    RATIO = 10 ** (1 / 3)

    def __init__(self, ring_noise, f_ref, seed):
        noise = ring_noise if isinstance(ring_noise, RingNoise) else RingNoise.from_dict(ring_noise)
        self.noise = noise
        self.T = 1 / _number("f_ref", f_ref, positive=True)
        self.rng = np.random.default_rng([int(seed), 0x726E])
        count = int(math.floor(math.log(self.FLICKER_HIGH_HZ / self.FLICKER_LOW_HZ) / math.log(self.RATIO))) + 1
        corners = self.FLICKER_LOW_HZ * self.RATIO ** np.arange(count)
        self.decay = np.exp(-2 * np.pi * corners * self.T)
        self.kick = np.sqrt(1 - self.decay ** 2)
        share = math.log(self.RATIO)
        # ring in Hz, vctrl in V
        self.white_rms = np.array([math.sqrt(2 * noise.white_coefficient / (2 * self.T)),
                                   math.sqrt(noise.vctrl_noise_v2_hz / (2 * self.T))])
        self.flicker_rms = np.array([math.sqrt(2 * noise.flicker_coefficient * share),
                                     math.sqrt(noise.vctrl_flicker_v2 * share)])
        self.state = self.rng.standard_normal((2, count)) * self.flicker_rms[:, None]

    def draw(self):
        """Mean frequency deviation of the ring itself (Hz) and of vctrl (V) over the next cycle."""
        fresh = self.rng.standard_normal(self.state.shape)
        self.state = self.decay * self.state + self.kick * self.flicker_rms[:, None] * fresh
        total = self.state.sum(axis=1) + self.white_rms * self.rng.standard_normal(2)
        return float(total[0]), float(total[1])


def noise_scale(params, n, mode, jitter_s):
    """Factor on the ring's noise amplitude that brings the model's random jitter of channel N in
    `mode` to `jitter_s`, with the reference floor left as it is."""
    jitter_s = _number("jitter_s", jitter_s, positive=True)
    sources = random_jitter(params, n, mode)["by_source_s"]
    ring = sources["ring"] ** 2 + sources["vctrl"] ** 2
    rest = jitter_s ** 2 - sources["reference"] ** 2
    if ring <= 0 or rest <= 0:
        raise ValueError(f"no scale of the ring's noise gives {jitter_s * 1e12:.3g} ps in {mode} at N = {n}")
    return math.sqrt(rest / ring)


@dataclass
class CycleResult:
    fb_edges: list
    early: bool
    late: bool
    phase_error_s: float
    vctrl_v: float
    frequency_hz: float


class Plant:
    """Reference-rate plant of the ring, divider, pump and pulser, for the logic testbench.

    The ring's phase theta counts rising crossings of stage 1 and is kept at
    each reference edge.  The divider fires on every Nth counted crossing, and
    its output reaches the logic one loop delay later.  Time within a step runs
    from this reference edge, which is also the injection null.

    With `noise` the ring carries the free-running noise of the parameters'
    ring_noise, its amplitude scaled by that factor, or by a factor for each
    mode, the injection's while the pulse is on.  It is seeded by `seed`."""

    def __init__(self, params, n, seed=1, divider_drops=True, start=None, noise=None):
        if n not in CHANNELS:
            raise ValueError(f"N = {n} is not {CHANNELS.start} to {CHANNELS.stop - 1}")
        start = dict(start or {})
        self.noise_scale = self._scales(noise)
        self.noise = None
        if self.noise_scale is not None:
            self.noise = RingNoiseSource(params.noise(), params.f_ref_hz, seed)
        self.params = params
        self.N = n
        self.T_ref = 1 / params.f_ref_hz
        if divider_drops and params.divider_max_hz is None:
            raise ValueError("divider_max_hz is not among the inputs, so a divider that drops counts has no limit")
        self.divider_drops = divider_drops
        self.rng = np.random.default_rng(seed)
        self.vctrl = float(start.pop("vctrl_v", params.vctrl_preset_v))
        self.start_error = float(start.pop("phase_error_s", 0.0))
        if start:
            raise ValueError(f"unknown start keys {sorted(start)}")
        self.band = None
        self.theta = None
        self.last_fb = None
        self.next_fb = 0
        self.pfd = 0
        self.pending = []
        self.resetting = False
        self.down_since = 0.0
        self.down_run = 0.0

    @staticmethod
    def _scales(noise):
        """Amplitude factor on the ring's noise for each mode, from one number or a mapping by mode."""
        if noise is None:
            return None
        if isinstance(noise, Mapping):
            if set(noise) != set(MODES):
                raise ValueError(f"the noise scale must name exactly the modes {MODES}")
            scales = {mode: _number(f"noise scale of {mode}", noise[mode]) for mode in MODES}
        else:
            scales = dict.fromkeys(MODES, _number("noise scale", noise))
        if any(value < 0 for value in scales.values()):
            raise ValueError("a noise scale is negative")
        return scales

    def _ring_noise(self, band, inject):
        """Frequency deviation in Hz that the ring's noise gives over the cycle ahead."""
        if self.noise is None:
            return 0.0
        ring_hz, vctrl_v = self.noise.draw()
        deviation = ring_hz + self.params.kvco(band, self.vctrl) * vctrl_v
        return self.noise_scale["injection" if inject else "pll"] * deviation

    def _first_edge(self, f):
        self.theta = -self.start_error * f
        if self.start_error < 0:
            self.last_fb, self.next_fb = 0, self._following(0, f)

    def _following(self, crossing, f):
        # above its limit the divider loses counts, more of them the faster the ring, so it reads slow
        p = min(1.0, (self.params.divider_max_hz / f) ** 2) if self.divider_drops else 1.0
        lost = self.rng.negative_binomial(self.N, p) if p < 1.0 else 0
        return crossing + self.N + int(lost)

    def _pulse(self, state, duration):
        params = self.params
        Icp, R, C = params.icp(self.vctrl), params.prop_resistance_ohm, params.loop_cap_f
        self.theta += params.kvco(self.band, self.vctrl) * (-state * Icp * R) * duration
        self.vctrl -= state * Icp * duration / C

    def _first_pulses(self):
        """The PFD's pulses before the first edge, from the ring's crossing and this edge's mark.

        A start ahead of the reference has had its down pulse running since the ring's
        crossing. A negative t_off puts the mark before the null, so a ring that crosses
        after the mark has had its up pulse running since the mark."""
        crossing, mark = self.start_error, self.params.t_off_s
        if mark >= 0:
            if crossing < 0:
                self._pulse(-1, -crossing)
                self.pfd = -1
        elif crossing < mark:
            self._pulse(-1, mark - crossing)
        elif crossing < 0:
            self._pulse(1, crossing - mark)
        else:
            self._pulse(1, -mark)
            self.pfd = 1

    def _divider_error(self, f):
        candidates = [(self.next_fb - self.theta) / f]
        if self.last_fb is not None:
            candidates.append((self.last_fb - self.theta) / f)
        return min(candidates, key=abs)

    def move_reference(self, seconds, f, pumping):
        """The reference moves later by `seconds` before its next edge, so the ring's phase there advances.

        A crossing that the move carries the ring past counts as made, and with
        the pump on its down pulse has run since then, as at an early start, or
        the up pulse that a negative t_off had started ended there.
        That pulse is applied after the edge's phase error is read.  A crossing
        that the move puts back after the edge is taken back with the down pulse
        it started, and with a negative t_off the mark, now ahead of that
        crossing, starts an up pulse."""
        if self.theta is None:
            raise ValueError("the reference can move only after the first cycle")
        self.theta += seconds * f
        while self.theta > self.next_fb:
            if pumping and self.pfd == 1:
                self._pulse(-1, (self.theta - self.next_fb) / f)
                self.pfd = 0
            elif pumping:
                self.down_since = (self.theta - self.next_fb) / f
            self.last_fb, self.next_fb = self.next_fb, self.next_fb + self.N
        while self.last_fb is not None and self.theta < self.last_fb:
            self.last_fb, self.next_fb = self.last_fb - self.N, self.last_fb
            if pumping:
                self._pulse(1, self.down_run)
                self.pfd, self.down_run = 0, 0.0
                if self.params.t_off_s < 0:
                    self._pulse(1, -self.params.t_off_s)
                    self.pfd = 1

    def step(self, band, fine, pump_on, preset, inject, divider_reset=False):
        params = self.params
        self.band = band
        if preset:
            self.vctrl = params.vctrl_preset_v
        pumping = pump_on and not preset
        f = params.frequency(band, self.vctrl, fine)
        first = self.theta is None
        if first:
            self._first_edge(f)

        # a divider held in reset gives the PFD no edge, and on release it counts N crossings afresh.
        # the count starts from the crossing nearest the releasing edge, because a crossing that
        # falls on that edge would otherwise shift every later edge by a ring cycle on rounding.
        released = False
        if divider_reset:
            self.resetting = True
        elif self.resetting:
            self.resetting = False
            released = True
            self.last_fb = math.floor(self.theta + 0.5)
            self.next_fb = self.last_fb + self.N

        # with the pump on nothing disturbs the crossing, so the PFD's own window applies
        centre, half = params.t_off_s, params.delta_s
        if pumping and params.pfd_delta_s is not None:
            centre, half = params.t_off_s + params.pfd_window_offset_s, params.pfd_delta_s
        if self.resetting:
            result = CycleResult(fb_edges=[], early=False, late=False, phase_error_s=math.nan,
                                 vctrl_v=self.vctrl, frequency_hz=f)
        else:
            error = self._divider_error(f)
            result = CycleResult(fb_edges=[], early=bool(error < centre - half), late=bool(error > centre + half),
                                 phase_error_s=float(error), vctrl_v=self.vctrl, frequency_hz=f)

        if first and pumping:
            self._first_pulses()
        if self.down_since and pumping:
            self.pfd = -1
            self._pulse(-1, self.down_since)
        self.down_since = 0.0

        # injection at the null
        if inject:
            nearest = round(2 * self.theta) / 2
            self.theta -= params.pull((nearest - self.theta) / f) * f

        # ring, divider and pump across the cycle
        # the PFD's zero is the window's centre, so its reference mark comes t_off after the null
        edges = [t - self.T_ref for t in self.pending]
        self.pending = []
        # the PFD is held cleared while the divider is in reset and past the mark of the releasing edge, so the
        # divider's first edge pairs with the next mark
        cleared = self.resetting or released
        if cleared:
            self.pfd = 0
        mark = params.t_off_s % self.T_ref if pumping and not cleared else math.inf
        # the ring's noise is a frequency deviation held over the cycle, so crossings, fb edges and
        # pump pulses all follow the noisy ring
        running = f + self._ring_noise(band, inject)
        tau = 0.0
        while True:
            Kvco = params.kvco(band, self.vctrl)
            pump = Kvco * -self.pfd * params.icp(self.vctrl) * params.prop_resistance_ohm if pumping else 0.0
            rate = running + pump
            if rate <= 0:
                raise ValueError("the proportional path stops the ring")
            if self.resetting:
                crossing = math.inf
            else:
                crossing = tau + max(self.next_fb - self.theta, 0.0) / rate
            stop = min(crossing, mark, self.T_ref)
            self.theta += running * (stop - tau)
            if pumping and self.pfd:
                self._pulse(self.pfd, stop - tau)
                self.down_run += stop - tau if self.pfd < 0 else 0.0
            tau = stop
            if stop >= self.T_ref:
                break
            if stop == mark:
                mark = math.inf
                self.pfd = min(self.pfd + 1, 1)
                continue
            self.theta = float(self.next_fb)
            edges.append(crossing + params.loop_delay_s)
            self.last_fb, self.next_fb = self.next_fb, self._following(self.next_fb, f)
            if pumping:
                self.pfd = max(self.pfd - 1, -1)
                self.down_run = 0.0
        if not pumping:
            self.pfd = 0
            if not preset:
                self.vctrl += params.droop_v_per_s * self.T_ref

        # the pump cannot hold vctrl beyond its working window
        self.vctrl = float(np.clip(self.vctrl, *params.vctrl_window_v))
        self.pending = [t for t in edges if t >= self.T_ref]
        result.fb_edges = [t for t in edges if 0 <= t < self.T_ref]
        return result


# phase-step response

def step_run(params, n, mode, start, cycles, steps=(), dead_zone=2):
    """Phase error, fine code and vctrl at each reference edge after a start state, the first entry being the start.

    start holds band, fine, vctrl_v and phase_error_s.  steps holds (cycle,
    seconds) pairs, each moving the reference later by that much just before
    the edge of that cycle, so the phase error read there is already lower by
    the step.  A step at cycle 0 is part of the start's phase error.  In the
    PLL the fine code stays put, and with injection the pump is parked and the
    integral path moves it."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    for key in ("band", "fine", "vctrl_v", "phase_error_s"):
        _required(start, key)
    moves = {}
    for cycle, seconds in steps:
        if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)) or not 0 <= cycle < cycles:
            raise ValueError(f"a step at cycle {cycle!r} lies outside the {cycles} cycles")
        moves[int(cycle)] = moves.get(int(cycle), 0.0) + _number("step", seconds)
    band, fine = start["band"], start["fine"]
    plant = Plant(params, n, divider_drops=False,
                  start={"vctrl_v": start["vctrl_v"], "phase_error_s": start["phase_error_s"]})
    path = IntegralPath(dead_zone, fine, params.sync_cycles)

    errors, codes, vctrls = [], [], []
    for cycle in range(cycles):
        code = fine if mode == "pll" else path.fine
        if cycle and cycle in moves:
            plant.move_reference(moves[cycle], params.frequency(band, plant.vctrl, code), pumping=mode == "pll")
        if mode == "pll":
            result = plant.step(band, fine, pump_on=True, preset=False, inject=False)
        else:
            result = plant.step(band, path.fine, pump_on=False, preset=False, inject=True)
            path.clock(result.early, result.late)
        errors.append(result.phase_error_s)
        codes.append(code)
        vctrls.append(result.vctrl_v)
    return {"phase_error_s": np.array(errors), "fine": np.array(codes), "vctrl_v": np.array(vctrls)}


def step_response(params, n, mode, start, cycles, dead_zone=2, steps=()):
    """Phase error at each reference edge after a start state, the first entry being the start."""
    return step_run(params, n, mode, start, cycles, steps, dead_zone)["phase_error_s"]


def limit_cycles(params, n, beta, dead_zone, offset_steps=4, cycles=1500, tail=600):
    """True when the fine code of the parked loop still moves in the last `tail` cycles.

    The pull is made linear with slope beta on both sides of the null, and the
    droop is removed, so that any movement left is the loop's own.  The ring
    starts on frequency at mid-scale with the code offset_steps away, once on
    each side."""
    span = np.array([-40.0, -20.0, -10.0, -5.0, 5.0, 10.0, 20.0, 40.0]) * 1e-12
    linear_pull = dataclasses.replace(params, pull_phase_s=span, pull_shift_s=-beta * span, droop_v_per_s=0.0)
    band = params.channel_band(n)
    if band is None:
        raise ValueError(f"no band reaches N = {n} inside the vctrl window at {params.corner}")
    vctrl = params.vctrl_for(band, n * params.f_ref_hz)
    for sign in (1, -1):
        plant = Plant(linear_pull, n, divider_drops=False, start={"vctrl_v": vctrl})
        # the logic's sum register adds a cycle to the synchronisers
        path = IntegralPath(dead_zone, FINE_MID + sign * offset_steps, params.sync_cycles + 1)
        codes = []
        for _ in range(cycles):
            result = plant.step(band, path.fine, pump_on=False, preset=False, inject=True)
            codes.append(path.clock(result.early, result.late))
        if len(set(codes[-tail:])) > 1:
            return True
    return False


def least_stable_dead_zone(params, n, beta):
    """Least dead zone from which every larger value is free of limit cycles, or None."""
    least = None
    for dead_zone in range(15, -1, -1):
        if limit_cycles(params, n, beta, dead_zone):
            break
        least = dead_zone
    return least


def step_error_pct(model, measured):
    """Rms difference of two phase-error sequences over the settling, in % of the measured initial step."""
    model = measure._vector("model", model, least=2)
    measured = measure._vector("measured", measured, least=2)
    if model.size != measured.size:
        raise ValueError(f"model has {model.size} cycles and measured {measured.size}")
    if measured[0] == 0:
        raise ValueError("the measured sequence starts without a step")
    return float(100 * np.sqrt(np.mean((model - measured) ** 2)) / abs(measured[0]))


def main():
    parser = argparse.ArgumentParser(description="loop figures of one corner from its model inputs")
    parser.add_argument("parameters", help="model_inputs.json of a blocks run, or a corner file")
    args = parser.parse_args()

    params = CornerParameters.load(args.parameters)
    for n in CHANNELS:
        figures = pll_figures(params, n)
        print(f"pll_bw_n{n}_mhz = {figures['bandwidth_hz'] / 1e6:.4g}")
        print(f"pll_peaking_n{n}_db = {figures['peaking_db']:.4g}")
        print(f"pll_alpha_margin_n{n} = {figures['alpha_max'] / figures['alpha_p']:.4g}")
        if params.ring_noise is not None:
            for mode in MODES:
                jitter = random_jitter(params, n, mode)
                print(f"rj_estimate_{mode}_n{n}_ps = {jitter['total_s'] * 1e12:.4g}")


if __name__ == "__main__":
    main()
