import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from lynlock import noise  # noqa: E402
import noise_bench  # noqa: E402

POINTS = 256
THETA = np.arange(POINTS) / POINTS


# impulse sensitivity

def test_sinusoidal_isf_has_its_known_rms_and_dc():
    gamma = 0.3 + 0.8 * np.cos(2 * np.pi * THETA) + 0.2 * np.sin(4 * np.pi * THETA)
    assert noise.gamma_rms(gamma) == pytest.approx(np.sqrt(0.09 + 0.32 + 0.02), rel=1e-9)
    assert noise.gamma_dc(gamma) == pytest.approx(0.3, rel=1e-9)


def test_isf_from_kicks_recovers_gamma_with_its_sign():
    # Gamma = 0.5 with T = 200 ps, dq = 1 fC and q_max = 2 fC moves the crossings 7.958 ps earlier
    gamma = noise.isf_from_kicks([-7.9577e-12, 7.9577e-12], 1e-15, 200e-12, 2e-15)
    assert gamma == pytest.approx([0.5, -0.5], rel=1e-4)


def test_on_cycle_wraps_scattered_phases():
    phases = np.array([0.05, 1.3, -0.45, 0.8, 2.6, 0.93])
    values = np.sin(2 * np.pi * phases)
    grid = noise.on_cycle(phases, values, 8)
    assert grid.size == 8
    assert grid[0] == pytest.approx(np.interp(1.0, [0.93, 1.05], np.sin(2 * np.pi * np.array([0.93, 1.05]))))
    assert grid[2] == pytest.approx(np.interp(0.25, [0.05, 0.3], np.sin(2 * np.pi * np.array([0.05, 0.3]))))


# white noise

def test_white_noise_gives_the_hand_computed_phase_noise():
    # Gamma = cos, q_max = 100 fC, 1e-22 A^2/Hz: 0.5 * 1e-22 / (2 * 1e-26 * (2 pi 1 MHz)^2)
    gamma = np.cos(2 * np.pi * THETA)
    white = noise.white_coefficient(gamma, np.full(POINTS, 1e-22), 1e-13)
    assert noise.phase_noise(1e6, white) == pytest.approx(6.3326e-11, rel=1e-4)
    assert noise.dbc(noise.phase_noise(1e6, white)) == pytest.approx(-101.98, abs=0.01)


def test_white_coefficient_matches_a_time_domain_random_walk():
    # excess delay accumulated over one cycle by white current noise through h(theta) in s/C
    rng = np.random.default_rng(5)
    frequency, density, q_max = 4e9, 1e-22, 1e-14
    gamma = 0.2 + np.cos(2 * np.pi * THETA)
    delay_per_charge = gamma / (2 * np.pi * frequency * q_max)
    step = 1 / (frequency * POINTS)
    current = rng.normal(0.0, np.sqrt(density / 2 / step), size=(20000, POINTS))
    variance = np.var((current * delay_per_charge).sum(axis=1) * step)
    white = noise.white_coefficient(gamma, np.full(POINTS, density), q_max)
    assert noise.period_jitter(frequency, white) ** 2 == pytest.approx(variance, rel=0.05)


def test_modulated_white_noise_counts_only_where_it_flows():
    gamma = np.ones(POINTS)
    full = noise.white_coefficient(gamma, np.full(POINTS, 1e-22), 1e-14)
    half = noise.white_coefficient(gamma, np.where(THETA < 0.5, 1e-22, 0.0), 1e-14)
    assert half == pytest.approx(full / 2, rel=1e-9)


# flicker noise

def test_flicker_upconverts_through_the_dc_part_only():
    offset = noise.flicker_coefficient(0.25 + np.cos(2 * np.pi * THETA), np.full(POINTS, 1e-16), 1e-14)
    assert offset == pytest.approx(0.25 ** 2 * 1e-16 / 1e-28 / (8 * np.pi ** 2), rel=1e-9)
    pure = noise.flicker_coefficient(np.cos(2 * np.pi * THETA), np.full(POINTS, 1e-16), 1e-14)
    assert pure < 1e-12 * offset


def test_modulated_flicker_keeps_the_dc_of_the_effective_isf():
    gamma = np.ones(POINTS)
    full = noise.flicker_coefficient(gamma, np.full(POINTS, 1e-16), 1e-14)
    half = noise.flicker_coefficient(gamma, np.where(THETA < 0.5, 1e-16, 0.0), 1e-14)
    assert half == pytest.approx(full / 4, rel=1e-9)


# control voltage

def test_control_noise_through_the_ring_gain():
    # 20 GHz/V and 1e-16 V^2/Hz: S_phi(1 MHz) = 4e-8 and L = 2e-8
    white, flicker = noise.control_coefficients(20e9, 1e-16, 0.0)
    assert noise.phase_noise(1e6, white, flicker) == pytest.approx(2e-8, rel=1e-9)
    white, flicker = noise.control_coefficients(-20e9, 0.0, 1e-12)
    assert noise.phase_noise(1e6, white, flicker) == pytest.approx(2e-10, rel=1e-9)


# period jitter

def test_period_jitter_of_the_specification_oscillator():
    # 10 GHz at -140 dBc/Hz at 10 MHz gives 1 fs
    white = 1e-14 * 1e7 ** 2
    assert noise.period_jitter(10e9, white) == pytest.approx(1e-15, rel=1e-6)


def test_flicker_period_jitter_follows_its_log_law():
    # integral of sin^2 x / x^3 from x0 is ln(1/x0) + 3/2 - Euler's gamma - ln 2 for small x0
    frequency, flicker, low = 4e9, 1e3, 1e4
    expected = 2 * flicker / frequency ** 4 * (np.log(frequency / (np.pi * low)) + 1.5 - np.euler_gamma - np.log(2))
    assert noise.period_jitter(frequency, 0.0, flicker, low) ** 2 == pytest.approx(expected, rel=1e-4)


def test_white_frequency_noise_integrates_to_the_white_period_jitter():
    # S_f = S0 is L = S0 / (2 f^2), whose period jitter is S0 / (2 f0^3)
    carrier, level = 4e9, 2e5
    axis = np.geomspace(1e3, 1e3 * carrier, 400001)
    sigma = noise.density_period_jitter(axis, np.full(axis.size, level), carrier, low=1e3)
    assert sigma == pytest.approx(noise.period_jitter(carrier, level / 2), rel=0.01)


def test_band_limited_frequency_noise_is_its_rms_over_one_period():
    carrier = 4e9
    axis = np.geomspace(1e3, 1e7, 2001)
    sigma = noise.density_period_jitter(axis, np.full(axis.size, 1e6), carrier, low=1e3)
    assert sigma == pytest.approx(np.sqrt(1e6 * (1e7 - 1e3)) / carrier ** 2, rel=1e-3)


def test_corner_offset():
    assert noise.corner_offset(1e3, 2e9) == pytest.approx(2e6)


# fitting

def test_fit_recovers_white_and_flicker():
    frequency = np.geomspace(1e3, 1e10, 36)
    white, flicker = noise.fit_white_flicker(frequency, 2e-23 + 4e-17 / frequency, 1e4, 1e9)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(4e-17, rel=1e-6)


def test_fit_refuses_a_rising_density():
    frequency = np.geomspace(1e3, 1e9, 19)
    with pytest.raises(ValueError):
        noise.fit_white_flicker(frequency, 1e-23 * frequency)


# worst of several

def test_worst_picks_the_largest_in_both_orders():
    low, high = {"jitter": 1e-13}, {"jitter": 3e-13}
    assert noise.worst({"a": low, "b": high}, "jitter")[0] == "b"
    assert noise.worst({"b": high, "a": low}, "jitter")[0] == "b"
    assert noise.worst({"a": high, "b": low}, "jitter")[0] == "a"


# garbled inputs

@pytest.mark.parametrize("call", [
    lambda: noise.gamma_rms([0.1, np.nan, 0.3]),
    lambda: noise.gamma_dc(None),
    lambda: noise.gamma_rms(["a", "b"]),
    lambda: noise.isf_from_kicks([1e-12], 0.0, 200e-12, 1e-15),
    lambda: noise.isf_from_kicks([1e-12], 1e-15, -200e-12, 1e-15),
    lambda: noise.on_cycle([0.1, 1.1], [1.0, 2.0], 16),
    lambda: noise.on_cycle([0.1, 0.2, 0.3], [1.0, 2.0], 16),
    lambda: noise.white_coefficient(np.ones(8), np.ones(7), 1e-15),
    lambda: noise.white_coefficient(np.ones(8), -np.ones(8), 1e-15),
    lambda: noise.white_coefficient(np.ones(8), np.ones(8), 0.0),
    lambda: noise.flicker_coefficient(np.ones(8), np.full(8, np.inf), 1e-15),
    lambda: noise.control_coefficients(20e9, -1e-16, 0.0),
    lambda: noise.fit_white_flicker([1e3, 1e4], [1e-20, np.nan]),
    lambda: noise.fit_white_flicker([1e3, 1e4, 1e5], [1e-20, 1e-21], 1e2, 1e6),
    lambda: noise.period_jitter(0.0, 1.0),
    lambda: noise.density_period_jitter([1e3, 1e2, 1e4], [1.0, 1.0, 1.0], 4e9),
    lambda: noise.density_period_jitter([1e3, 1e4], [1.0, -1.0], 4e9),
    lambda: noise.density_period_jitter([1e3, 1e4], [1.0, 1.0], 4e9, low=1e5),
    lambda: noise.phase_noise(1e6, None),
    lambda: noise.worst({}, "jitter"),
    lambda: noise.worst({"a": {"other": 1.0}}, "jitter"),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# bench helpers

def grid(period, offset, kicks, shifts, stop, glitch=None):
    """Crossings of one edge type on an ideal grid that every kick moves by its shift.

    Kicks must lie further than a shift from any crossing."""
    edges = offset + period * np.arange(int(stop / period))
    moved = edges + np.array([sum(s for k, s in zip(kicks, shifts) if k <= e) for e in edges])
    if glitch is not None:
        moved = np.sort(np.append(moved, glitch))
    return moved


@pytest.mark.parametrize("shifts", [(3e-12, -5e-12, 0.5e-12), (-5e-12, 3e-12, -0.5e-12)])
def test_kick_shifts_recover_each_step(shifts):
    period = 200e-12
    kicks = np.array([2.05e-9, 2.57e-9, 3.11e-9])
    types = [grid(period, 13e-12, kicks, shifts, 4e-9), grid(period, 113e-12, kicks, shifts, 4e-9)]
    fitted, offsets, steps, residual = noise_bench.kick_shifts(types, kicks, period, 0.5e-9, period)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert np.diff(steps) == pytest.approx(shifts, abs=1e-16)
    assert np.mod(offsets, period) == pytest.approx([13e-12, 113e-12], abs=1e-16)
    assert residual < 1e-16


def test_kick_shifts_ignore_a_glitch_while_settling():
    period, kicks, shifts = 200e-12, np.array([2.05e-9, 2.57e-9]), (2e-12, -1e-12)
    types = [grid(period, 13e-12, kicks, shifts, 4e-9, glitch=2.052e-9)]
    assert np.diff(noise_bench.kick_shifts(types, kicks, period, 0.5e-9, period)[2]) == pytest.approx(shifts, abs=1e-16)


def test_kick_shifts_refuse_a_doubled_crossing():
    period, kicks = 200e-12, np.array([2.05e-9, 2.57e-9])
    types = [grid(period, 13e-12, kicks, (2e-12, -1e-12), 4e-9, glitch=3.5e-9)]
    with pytest.raises(ValueError):
        noise_bench.kick_shifts(types, kicks, period, 0.5e-9, period)


def test_kick_shifts_need_a_reference_before_the_kicks():
    period, kicks = 200e-12, np.array([0.6e-9, 2.53e-9])
    types = [grid(period, 13e-12, kicks, (2e-12, -1e-12), 4e-9)]
    with pytest.raises(ValueError):
        noise_bench.kick_shifts(types, kicks, period, 0.5e-9, period)


def test_channels_take_the_band_nearest_the_window_centre():
    points = [0.19, 0.21, 0.23, 0.25, 0.27]
    table = [[6.0, 5.5, 5.0, 4.5, 4.0], [5.0, 4.6, 4.2, 3.8, 3.4], [4.0, 3.7, 3.4, 3.1, 2.8]]
    ring = {"vctrl": points, "table_ghz": table}
    settings = noise_bench.channel_settings(ring, channels_n=(18, 14))
    band, vctrl, gain = settings[18]
    assert (band, vctrl, gain) == (1, pytest.approx(0.215), pytest.approx(-20e9))
    band, vctrl, gain = settings[14]
    assert (band, vctrl, gain) == (2, pytest.approx(0.21 + 0.04 / 3), pytest.approx(-15e9))
    # a pump window that starts at 0.24 V moves N = 18 to the faster band
    band, vctrl, _ = noise_bench.channel_settings(ring, {"window_v": (0.24, 0.4)}, (18,))[18]
    assert (band, vctrl) == (0, pytest.approx(0.25))


def test_channels_refuse_a_target_out_of_reach():
    ring = {"vctrl": [0.19, 0.27], "table_ghz": [[3.0, 2.0]]}
    with pytest.raises(ValueError):
        noise_bench.channel_settings(ring, channels_n=(18,))


def test_bias_noise_adds_correlated_lines_coherently():
    densities = {"vbp": np.ones(3), "vbn": np.ones(3), "difference": np.full(3, 4.0)}
    assert noise_bench.bias_frequency_noise(densities, -1.0, 1.0) == pytest.approx(np.full(3, 4.0))
    assert noise_bench.bias_frequency_noise(densities, 1.0, 1.0) == pytest.approx(np.zeros(3), abs=1e-12)
    densities["difference"] = np.zeros(3)
    assert noise_bench.bias_frequency_noise(densities, 2.0, 1.0) == pytest.approx(np.full(3, 9.0))
    with pytest.raises(ValueError):
        noise_bench.bias_frequency_noise({"vbp": np.ones(3), "vbn": np.ones(3), "difference": np.full(3, 9.0)},
                                         1.0, 1.0)


def line_part(vbp, vbn, vctrl=0.0):
    """Densities of one source that moves vbp by `vbp` and vbn by `vbn` (V/sqrt(Hz), signed) and vctrl by `vctrl`."""
    return {"vbp": vbp ** 2, "vbn": vbn ** 2, "difference": (vbp - vbn) ** 2, "vctrl": vctrl ** 2}


def test_a_device_is_referred_through_both_lines_before_the_square():
    # -1 GHz/V on 3 nV and 2 GHz/V on 1 nV cancel to 1 Hz, and 0.5 GHz/V refers it as 2 nV at vctrl
    terms = noise_bench.vctrl_referred(line_part(3e-9, 1e-9), -1e9, 2e9, -0.5e9)
    assert terms.sum() == pytest.approx((2e-9) ** 2, rel=1e-9, abs=0)
    assert terms == pytest.approx(np.array([36.0, 16.0, -48.0]) * 1e-18, rel=1e-9, abs=0)
    # the same source with the ring's gain to vbp turned over adds up to 10 nV
    assert noise_bench.vctrl_referred(line_part(3e-9, 1e-9), 1e9, 2e9, 0.5e9).sum() == \
        pytest.approx((10e-9) ** 2, rel=1e-9, abs=0)


def test_what_the_lines_track_of_vctrl_is_taken_off_in_proportion():
    # a source of 3 nV on vctrl that both lines follow by 2 nV: 4 nV at vctrl on the lines, 3 of them vctrl's own
    terms = noise_bench.vctrl_referred(line_part(2e-9, 2e-9, 3e-9), 1e9, 1e9, 1e9)
    assert terms.sum() == pytest.approx(7e-18, rel=1e-9, abs=0)
    assert terms == pytest.approx(np.array([0.25, 0.25, 0.5]) * 7e-18, rel=1e-9, abs=0)


def made_up_parts():
    axis = np.array([1e5, 1e6, 1e7])
    # name: (total, flicker) on vbp alone at 1 MHz, V^2/Hz; each density is white plus flicker over f
    table = {"xpump.nmnrt": (9e-18, 5e-18), "xpump.nmprd": (16e-18, 4e-18), "xpump.nmpa1": (4e-18, 3e-18),
             "xload0.nmtail": (1e-18, 0.0), "xpump.nmpbd": (12e-18, 12e-18)}
    parts = {}
    for name, (total, flicker) in table.items():
        flicker_density = flicker * 1e6 / axis
        total_density = total - flicker + flicker_density
        parts[name] = {kind: {"vbp": density, "vbn": 0 * axis, "difference": density, "vctrl": 0 * axis}
                       for kind, density in (("total", total_density), ("flicker", flicker_density))}
    return axis, parts


def test_the_largest_devices_come_first_with_their_flicker_and_white_parts():
    axis, parts = made_up_parts()
    rows, total = noise_bench.bias_devices(axis, parts, -2e9, 1e9, -2e9)
    assert total[0] == pytest.approx(42e-18, rel=1e-9, abs=0)
    ranked = noise_bench.top_devices(rows)
    assert [name for name, *_ in ranked] == ["xpump.nmprd", "xpump.nmpbd", "xpump.nmnrt"]
    assert ranked[0][1:] == pytest.approx((16e-18, 4e-18, 12e-18), rel=1e-9, abs=0)
    assert ranked[1][1:] == pytest.approx((12e-18, 12e-18, 0.0), abs=1e-27)
    assert ranked[2][1:] == pytest.approx((9e-18, 5e-18, 4e-18), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise_bench.top_devices(dict(list(rows.items())[:2]))


def test_shares_of_correlated_lines_add_up_to_the_whole():
    # A moves vbp by 3 nV and vbn by 1 nV, B vbp alone by 2 nV, at 1 GHz/V on both lines and on vctrl:
    # (3 + 1)^2 + 2^2 = 20, of which vbp 13, vbn 1 and the correlation 6
    axis = np.array([1e5, 1e6, 1e7])
    parts = {}
    for name, source in (("a", line_part(3e-9, 1e-9)), ("b", line_part(2e-9, 0.0))):
        densities = {line: np.full(3, value) for line, value in source.items()}
        parts[name] = {"total": densities, "flicker": {line: 0 * axis for line in densities}}
    _, total = noise_bench.bias_devices(axis, parts, 1e9, 1e9, 1e9)
    assert total[0] == pytest.approx(20e-18, rel=1e-9, abs=0)
    assert np.array(total[3:]) / total[0] == pytest.approx([0.65, 0.05, 0.30], rel=1e-9, abs=0)
    # the lines added as powers would give 14
    assert total[0] != pytest.approx(14e-18, rel=0.1, abs=0)


def test_the_noisiest_channel_is_held_against_the_budget_of_its_corner():
    ranked = [("xpump.nmnrt", 4e-18, 1e-18, 3e-18)] * 3
    results = {18: {"vctrl_noise": (12.6e-9) ** 2, "top_devices": ranked},
               14: {"vctrl_noise": (16.8e-9) ** 2, "top_devices": ranked}}
    values, lines = noise_bench.bias_report(results, "tt")
    assert values["noise_bias_vctrl_worst_nv_per_rthz"] == pytest.approx(16.8)
    assert values["noise_bias_vctrl_worst_n"] == 14
    assert values["noise_bias_vctrl_over_budget_db"] == pytest.approx(6.02, abs=0.01)
    assert "xpump.nmnrt 2.00 (flicker 1.00, white 1.73)" in lines[0]
    values, lines = noise_bench.bias_report(results, "ss_cold")
    assert "noise_bias_vctrl_over_budget_db" not in values and lines[-1].startswith("note:")


def test_flattened_device_names_follow_ngspice():
    text = ("* deck\n.subckt inner a b\nrload a b 1k\nnmone a b b b nmos_lvt l=21n\n+ nfin=2\n.ends\n"
            ".subckt outer a b\nxin a b inner\ncw a 0 1f\n.ends\nxtop n1 0 outer\nrtop n1 0 1k\nvs n1 0 1\n")
    assert noise_bench.noisy_devices(text) == ["r.xtop.xin.rload", "n.xtop.xin.nmone", "rtop"]
    with pytest.raises(Exception):
        noise_bench.noisy_devices("xtop n1 0 missing\n")


def pump_runs(monkeypatch, spoil):
    axis = np.array([1e5, 1e6, 1e7])

    def run(text, folder, name, signals, stop=None):
        data = {"frequency": axis, "noise1.onoise_spectrum": np.sqrt(np.full(3, 7e-18))}
        for signal in signals[1:]:
            data[signal] = np.sqrt(np.full(3, 1e-18 if signal.endswith("_1overf") else 3e-18))
        data[signals[1]] = np.sqrt(np.full(3, 4e-18))
        if spoil == "sum":
            data[signals[1]] *= 2
        if spoil == "missing":
            del data[signals[2]]
        return data

    monkeypatch.setattr(noise_bench.spice, "run", run)
    monkeypatch.setattr(noise_bench, "pump_deck", lambda corner, output: ".subckt p a\nrone a 0 1k\nrtwo a 0 1k\n"
                        ".ends\nxpump n 0 p\n")
    return axis


def test_device_parts_that_miss_the_output_noise_fail(monkeypatch, tmp_path):
    pump_runs(monkeypatch, spoil=None)
    _, densities, parts = noise_bench.bias_noise(tmp_path, "tt")
    assert sorted(parts) == ["xpump.rone", "xpump.rtwo"]
    assert parts["xpump.rone"]["total"]["vbn"] == pytest.approx(np.full(3, 4e-18), rel=1e-9, abs=0)
    pump_runs(monkeypatch, spoil="sum")
    with pytest.raises(noise_bench.spice.SimulationError, match="do not add up"):
        noise_bench.bias_noise(tmp_path, "tt")
    pump_runs(monkeypatch, spoil="missing")
    with pytest.raises(noise_bench.spice.SimulationError, match="gives no noise of r.xpump.rone_1overf"):
        noise_bench.bias_noise(tmp_path, "tt")


def test_stage_devices_and_nodes_from_the_ring_netlist():
    text = (pathlib.Path(__file__).resolve().parent.parent / "spice" / "ring.sp").read_text()
    devices = noise_bench.stage_devices(text)
    assert len(devices) == 7
    pair = next(device for device in devices if device[0] == "nmpairp")
    assert pair[1:5] == ("outn", "inp", "tail", "vss")
    nodes = noise_bench.stage_nodes(text)
    assert nodes["inp"] == "xring.s4n" and nodes["outp"] == "s1p" and nodes["vss"] == "0"
    with pytest.raises(Exception):
        noise_bench.stage_devices("* no cells here\n")


def test_node_gamma_maps_outputs_and_rails():
    gammas = {"output": np.arange(noise_bench.CYCLE_POINTS, dtype=float), "tail": np.ones(noise_bench.CYCLE_POINTS)}
    half = noise_bench.CYCLE_POINTS // 2
    assert noise_bench.node_gamma("s1n", gammas)[half] == 0.0
    assert noise_bench.node_gamma("vdd", gammas).any() == False  # noqa: E712
    with pytest.raises(Exception):
        noise_bench.node_gamma("xring.s4n", gammas)


def test_ring_noise_comes_from_its_prefixed_figures():
    values = {"noise_band_n18": 2.0, "ring_noise_white_coefficient": 1e3, "ring_noise_channel_n": 18.0}
    assert noise_bench.ring_noise(values) == {"white_coefficient": 1e3, "channel_n": 18.0}
    with pytest.raises(ValueError):
        noise_bench.ring_noise({"noise_band_n18": 2.0})


def linear_ring(monkeypatch, f0=4.0e9, v0=0.25, gain=-25e9):
    runs = []

    def sized(folder, corner, name, vbps, vbns, band_codes, fine_codes, guess):
        runs.append(np.array(vbps))
        frequency = f0 + gain * (np.asarray(vbps) - v0)
        return np.column_stack([frequency / 1e9, np.zeros((2, 3))])

    monkeypatch.setattr(noise_bench.ring_bench, "sized", sized)
    monkeypatch.setattr(noise_bench.ring_bench, "vbn_for", lambda law, vbps: np.asarray(vbps) * 0.5)
    return runs


def test_a_coarse_setting_is_moved_onto_n_f_ref_with_the_measured_gain(monkeypatch, tmp_path):
    runs = linear_ring(monkeypatch)
    vctrl, gain = noise_bench.measured_setting(tmp_path, "tt", None, 18, 2, 0.20)
    # 4.5 GHz lies 20 mV below v0 on a line of -25 GHz/V
    assert vctrl == pytest.approx(0.23) and gain == pytest.approx(-25e9)
    assert len(runs) == 2 and runs[0] == pytest.approx([0.195, 0.205])


def test_a_ring_that_speeds_up_with_vctrl_fails_the_setting(monkeypatch, tmp_path):
    linear_ring(monkeypatch, gain=25e9)
    with pytest.raises(ValueError, match="does not slow"):
        noise_bench.measured_setting(tmp_path, "tt", None, 18, 2, 0.20)
