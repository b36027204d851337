import json
import math
from dataclasses import dataclass, field

import numpy as np


@dataclass
class CornerParameters:
    corner: str
    f_ref_hz: float
    vctrl_points_v: list
    band_hz: list
    fine_step: list
    vctrl_preset_v: float
    vctrl_window_v: list
    icp_a: float
    prop_resistance_ohm: float
    loop_cap_f: float
    divider_max_hz: float
    droop_v_per_s: float
    delta_s: float
    t_off_s: float
    beta_early: float
    beta_late: float
    hold_early: float
    hold_late: float
    extra: dict = field(default_factory=dict)

    @classmethod
    def from_dict(cls, data):
        names = set(cls.__dataclass_fields__) - {"extra"}
        known = {k: v for k, v in data.items() if k in names}
        return cls(**known, extra={k: v for k, v in data.items() if k not in names})

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls.from_dict(json.load(handle))


@dataclass
class CycleResult:
    fb_edges: list
    early: bool
    late: bool
    phase_error_s: float
    vctrl_v: float
    frequency_hz: float


class Plant:
    def __init__(self, params, n, seed=1, divider_drops=True):
        self.params = params
        self.n = n
        self.divider_drops = divider_drops
        self.random = np.random.default_rng(seed)
        self.period = 1.0 / params.f_ref_hz
        self.vctrl = params.vctrl_preset_v
        self.theta = 0.0
        self.edge_index = 0

    def frequency(self, band, fine, vctrl):
        points = self.params.vctrl_points_v
        logs = np.log(self.params.band_hz[band])
        base = math.exp(np.interp(vctrl, points, logs))
        return base * (1.0 - self.params.fine_step[band] * (fine - 64))

    def step(self, band, fine, pump_on, preset, inject):
        p = self.params
        low, high = p.vctrl_points_v[0], p.vctrl_points_v[-1]
        if preset:
            self.vctrl = p.vctrl_preset_v
        frequency = self.frequency(band, fine, self.vctrl)

        # detector at this reference edge
        wrapped = (self.theta + self.n / 2) % self.n - self.n / 2
        fb_time = -wrapped / frequency
        early = fb_time < p.t_off_s - p.delta_s
        late = fb_time > p.t_off_s + p.delta_s

        # injection pulls the nearest ring null
        if inject:
            offset = self.theta - round(self.theta)
            beta = p.beta_early if offset > 0 else p.beta_late
            hold = p.hold_early if offset > 0 else p.hold_late
            pull = max(-hold * frequency * self.period, min(hold * frequency * self.period, beta * offset))
            self.theta -= pull

        # charge pump, locking fb to the window centre, with a frequency detector once the fb rate is well off
        if pump_on and not preset:
            gain = self.relative_gain(band)
            rate_error = frequency / self.n / p.f_ref_hz - 1.0
            if abs(rate_error) > 0.01:
                error = -math.copysign(self.period / 4, rate_error)
            else:
                error = fb_time - p.t_off_s
            self.vctrl -= p.icp_a * error / p.loop_cap_f
            self.theta += frequency * gain * p.prop_resistance_ohm * p.icp_a * error
        elif not preset:
            self.vctrl += p.droop_v_per_s * self.period
        self.vctrl = min(high, max(low, self.vctrl))

        # feedback edges in this period
        start = self.theta
        self.theta += frequency * self.period
        edges = []
        m = math.floor(start / self.n) + 1
        while m * self.n <= self.theta:
            self.edge_index += 1
            dropped = self.divider_drops and frequency > p.divider_max_hz and self.edge_index % 2 == 0
            if not dropped:
                edges.append((m * self.n - start) / frequency)
            m += 1
        return CycleResult(edges, bool(early), bool(late), fb_time, self.vctrl, frequency)

    def relative_gain(self, band):
        points = self.params.vctrl_points_v
        logs = np.log(self.params.band_hz[band])
        slope = np.interp(self.vctrl, points[:-1], np.diff(logs) / np.diff(points))
        return -slope
