import numpy as np

import loop_deck
import presets
from loop_deck import F_REF, T_REF
from lynlock import measure, spice

# comparisons before the spur's span, which start it one pulse past the entry's
SETTLE_COMPARISONS = 1
SPAN_PERIODS = measure.MIN_REFERENCE_PERIODS
# output edges this long after a reference edge are clear of its pulse, which ends within 0.1 ns and settles
# within 0.1 ns more at every corner
QUIET_AFTER = T_REF / 8
# the run stops this long after its last reference edge, which leaves the line after its pulse eight or more
# output edges
TAIL = T_REF / 2
# the detector settles its decision 0.10 to 0.15 ns after ref_mark and holds it to the next, so the value read
# here is the one the logic samples on the next ref_clk edge
DECISION_READ = 0.3e-9
SAMPLE_LEAD = T_REF / 4


def slow_edge(params):
    """The slow (late) edge of the detector's window in the ring's phase, from the null."""
    return params["t_off_s"] + params["delta_s"]


def correction(phase, pull_phase, pull_shift):
    """The phase that one pulse removes from a ring `phase` late of the null, from the pull curve."""
    return -float(np.interp(phase, pull_phase, pull_shift))


def balance_phase(drift, pull_phase, pull_shift, limit):
    """The first phase late of the null, up to `limit`, where the pull removes `drift` a cycle, or None.

    A slow ring falls behind from the null until the pull meets its drift, so the rest is the first such
    phase on the way out."""
    phase = np.asarray(pull_phase, dtype=float)
    shift = np.asarray(pull_shift, dtype=float)
    if drift <= 0 or limit <= 0:
        return None
    grid = np.unique(np.concatenate(([0.0, limit], phase[(phase > 0) & (phase < limit)])))
    pulled = -np.interp(grid, phase, shift)
    for k in range(1, grid.size):
        if pulled[k] >= drift:
            low, high = pulled[k - 1], pulled[k]
            share = 1.0 if high == low else (drift - low) / (high - low)
            return float(grid[k - 1] + min(max(share, 0.0), 1.0) * (grid[k] - grid[k - 1]))
    return None


def detuning(params, band, frequency_error):
    """The largest fine offset, in steps slow of mid-scale, whose balance point lies inside the window.

    `frequency_error` is the ring's own error at mid-scale (positive fast), as the run's trial measured it.
    Returns the offset, its drift a reference cycle (positive late), its balance phase and the slow edge."""
    step = float(params["fine_step"][band])
    phase = np.asarray(params["pull_phase_s"], dtype=float)
    shift = np.asarray(params["pull_shift_s"], dtype=float)
    edge = slow_edge(params)
    if step <= 0:
        raise ValueError(f"band {band} has a fine step of {step}")
    if edge <= 0:
        raise ValueError(f"the window's slow edge lies {edge * 1e12:.1f} ps early of the null")
    grid = np.unique(np.concatenate(([0.0, edge], phase[(phase > 0) & (phase < edge)])))
    strongest = float(np.max(-np.interp(grid, phase, shift)))
    offset = int(np.floor((strongest / T_REF + frequency_error) / step))
    while offset > -loop_deck.FINE_MID:
        drift = (offset * step - frequency_error) * T_REF
        rest = balance_phase(drift, phase, shift, edge)
        if rest is not None:
            return {"offset": offset, "drift_s": drift, "rest_s": rest, "edge_s": edge, "step": step}
        offset -= 1
    raise ValueError("no fine code leaves the ring slow and resting inside the window")


def predicted_spur(correction_s, f_out):
    """Spur of a ring whose phase ramps late by `correction_s` a reference cycle and is pulled back at once: a
    sawtooth of that height, whose fundamental puts each sideband at f_out * correction of the carrier."""
    if correction_s <= 0 or f_out <= 0:
        raise ValueError("the correction and the output frequency must be positive")
    return 20.0 * np.log10(f_out * correction_s)


def ring_phase(params, reading):
    """The ring's phase from the null for fb minus ref_mark under injection, through the marker slope."""
    return (np.asarray(reading) - params["window_centre_s"]) / params["marker_slope"] + params["t_off_s"]


def start_error(params, rest, injection):
    """fb minus ref_mark that the placement aims at, in the free-running terms of presets.placed_first, for a
    ring that is to read `rest` from the null at its first comparison.

    A free-running ring moves fb one for one with its phase, while an injected one moves it at the marker slope,
    and the divider's release speeds the ring up over the first cycle, so the aim is taken from the injection
    run of the same channel and trial: its aim (`injection["aim"]`) and what its first comparison read
    (`injection["read"]`)."""
    return injection["aim"] + rest - float(ring_phase(params, injection["read"]))


def free_clock(found, until, span=T_REF):
    """The trial's divider clock up to its entry, carried on at the period of its last `span` to `until`.

    The divider's release speeds the ring up by 570 ppm (tt) to 1700 ppm (ss_hot) over the next few nanoseconds,
    so a run released a period later than the trial does not follow the trial's clock past the trial's entry.
    Returns the clock and its period."""
    clock = np.asarray(found["clock"], dtype=float)
    clock = clock[clock <= found["entry"]]
    tail = clock[clock > found["entry"] - span]
    if tail.size < 4:
        raise ValueError("the trial's clock has too few edges before its entry to carry on")
    period = float(np.polyfit(np.arange(tail.size), tail, 1)[0])
    more = clock[-1] + period * np.arange(1, int((until - clock[-1]) / period) + 2)
    return np.concatenate((clock, more)), period


def ring_lines(edges, references, quiet=QUIET_AFTER):
    """A line through the output's edges in each reference cycle clear of its pulse: (first edge index, time of
    that edge, period) per cycle, with the edges indexed over the whole record."""
    edges = np.asarray(edges, dtype=float)
    lines = []
    for start, end in zip(references[:-1], references[1:]):
        inside = np.flatnonzero((edges > start + quiet) & (edges < end))
        if inside.size < 4:
            raise ValueError(f"{inside.size} output edges in the quiet part of the cycle from {start * 1e9:.3f} ns")
        period, intercept = np.polyfit(inside, edges[inside], 1)
        lines.append((int(inside[0]), float(intercept), float(period)))
    return lines


def pulse_figures(lines, references, n):
    """The phase each pulse removed (the line before it less the line after, at its reference edge), the ring's
    phase after every pulse against its reference edge, and the output edges from one cycle to the next."""
    origin = lines[0][0]
    phases = [intercept + period * (origin + n * k) - references[k] for k, (_, intercept, period) in enumerate(lines)]
    removed, counts = [], []
    for k, ((first, intercept, period), (later, next_intercept, next_period)) in enumerate(zip(lines, lines[1:])):
        index = (references[k + 1] - intercept) / period
        removed.append(intercept + period * index - (next_intercept + next_period * index))
        counts.append(later - first)
    return np.array(removed), np.array(phases), np.array(counts)


def rest_check(fine, early, late, phases, counts, n, bound):
    """Whether the run rests over its span: the fine code still, the detector inside at every comparison, the
    ring's phase at each pulse within `bound`, and n output cycles a reference cycle."""
    fine, early, late = np.asarray(fine), np.asarray(early, dtype=bool), np.asarray(late, dtype=bool)
    phases, counts = np.asarray(phases, dtype=float), np.asarray(counts)
    if fine.size == 0 or early.size != fine.size or late.size != fine.size or phases.size < 2:
        raise ValueError("the rest check needs a code and a decision at every comparison and two phases")
    moved = float(np.ptp(phases))
    results = {"code_still": bool(np.all(fine == fine[0])), "inside": bool(not early.any() and not late.any()),
               "phase_still": moved < bound, "counted": bool(np.all(counts == n)), "moved_s": moved,
               "early": int(early.sum()), "late": int(late.sum())}
    results["rested"] = results["code_still"] and results["inside"] and results["phase_still"] and results["counted"]
    return results


def decisions(time, early, late, marks, vdd):
    """early and late as the logic samples them, for each ref_mark edge."""
    reads = np.asarray(marks) + DECISION_READ
    if reads[-1] > time[-1]:
        raise ValueError("the record ends before the last comparison's decision")
    return np.interp(reads, time, early) > vdd / 2, np.interp(reads, time, late) > vdd / 2


def analyse(waves, vdd, n, release, params, plan):
    """The spur run's rest check, spur and the figures beside it.

    The span starts after the pulse of comparison SETTLE_COMPARISONS and covers SPAN_PERIODS reference periods
    of clk_out, with the comparisons from its start to its end and the pulses inside it."""
    time = waves["time"]
    marks = measure.crossings(time, waves["v(xtop.ref_mark)"], vdd / 2)
    marks = marks[marks > release]
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
    feedback = feedback[feedback > release]
    references = measure.crossings(time, waves["v(ref_clk)"], vdd / 2)
    output = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    first = SETTLE_COMPARISONS
    last = first + SPAN_PERIODS
    if marks.size < last + 1:
        raise ValueError(f"{marks.size} ref_mark edges after the release, {last + 1} needed")
    marks = marks[first:last + 1]
    errors = measure.phase_error(feedback, marks)
    if errors.size < marks.size:
        raise ValueError(f"the feedback record ends before comparison {first + errors.size}")
    early, late = decisions(time, waves["v(early)"], waves["v(late)"], marks, vdd)
    # the ref_clk edge that starts each compared cycle; the last cycle's line runs to the next edge or the end
    starts = np.array([references[references < mark][-1] for mark in marks])
    later = references[references > starts[-1]]
    lines = ring_lines(output, np.append(starts, later[0] if later.size else time[-1]))
    removed, phases, counts = pulse_figures(lines, starts, n)
    fine = codes(time, waves, vdd, marks - SAMPLE_LEAD)
    span = output[output > starts[0] + QUIET_AFTER][:SPAN_PERIODS * n + 2]
    # the code places the rest no closer than one step, so the pull may differ from the drift by up to one step's
    # drift a cycle on average over the span
    bound = SPAN_PERIODS * params["fine_step"][plan["band"]] * T_REF
    rest = rest_check(fine, early, late, phases, counts, n, bound)
    steps_slow = plan["offset"] - plan["frequency_error"] / plan["step"]
    figures = {"spur_fine": int(fine[0]), "spur_fine_steps_slow": steps_slow,
               "spur_slow_edge_ps": plan["edge_s"] * 1e12, "spur_rest_planned_ps": plan["rest_s"] * 1e12,
               "spur_rest_ps": float(np.mean(ring_phase(params, errors))) * 1e12,
               "spur_rest_moved_ps": rest["moved_s"] * 1e12, "spur_rest_bound_ps": bound * 1e12,
               "spur_correction_ps": float(np.mean(removed)) * 1e12,
               "spur_correction_spread_ps": float(np.ptp(removed)) * 1e12,
               "spur_correction_planned_ps": plan["drift_s"] * 1e12,
               "spur_early": rest["early"], "spur_late": rest["late"], "spur_rested": int(rest["rested"])}
    figures["spur_predicted_dbc"] = predicted_spur(float(np.mean(removed)), n * F_REF)
    data = {"marks": marks, "errors": errors, "early": early, "late": late, "fine": fine, "removed": removed,
            "phases": phases, "counts": counts, "rest": rest}
    if rest["rested"]:
        figures["spur_dbc"] = measure.spur_dbc(span, F_REF, n * F_REF)
    return figures, data


def codes(time, waves, vdd, instants):
    bits = [(np.interp(instants, time, waves[f"v(fine{bit})"]) > vdd / 2).astype(int) << bit for bit in range(7)]
    return np.sum(bits, axis=0)


def setting(base, params, n, injection):
    """The spur run's codes and reference edges, from the injection run's setting and trial.

    The spur run enters injection as the injection run does, with a fine write before the control word. Up to
    the trial's entry its deck is the trial's, so the trial's divider clock is carried on from there, and the
    edges are placed for a ring that reads its balance phase at the first comparison. The written code reaches the
    pins on the entry edge, so the ring runs at mid-scale until the entry's pulse."""
    plan = detuning(params, base["band"], base["trial_error"])
    plan["frequency_error"] = base["trial_error"]
    fine = loop_deck.FINE_MID + plan["offset"]
    if not 0 <= fine <= 127:
        raise ValueError(f"the spur run needs fine code {fine}")
    writes = loop_deck.register_writes("injection", n, base["band"], base["trim"], fine)
    before = loop_deck.entry_edges(loop_deck.earliest_first(len(writes)), len(writes))
    found = base["trial"]
    clock, _ = free_clock(found, before[-1] + 2 * T_REF)
    aimed = start_error(params, plan["rest_s"], injection)
    first = presets.placed_first({**found, "clock": clock, "entry": before[-1]}, n, aimed)
    cycles = SETTLE_COMPARISONS + SPAN_PERIODS + 1
    return {**{key: base[key] for key in ("mode", "n", "band", "vctrl", "trim", "mark_delay", "start", "trial_error")},
            "name": "spur", "fine": fine, "plan": plan, "start_error": aimed,
            "edges": first + T_REF * np.arange(cycles)}


def simulate(folder, corner, spur, substitutes):
    loop_deck.link_logic(folder, loop_deck.LOGIC_VVP)
    stop = np.ceil((spur["edges"][-1] + TAIL) * 1e12) * 1e-12
    text = loop_deck.logic_deck(corner, spur["mode"], spur["n"], spur["band"], spur["vctrl"], spur["edges"][0],
                                spur["edges"], stop, substitutes, fine=spur["fine"], trim=spur["trim"],
                                start=spur["start"])
    return spice.run(text, folder, "spur", loop_deck.SIGNALS, stop=stop)


def run(folder, corner, spur, params, substitutes=()):
    """The spur run and its figures; a run that does not rest gives no spur_dbc."""
    vdd = spice.supply(spice.header(corner))
    waves = simulate(folder, corner, spur, substitutes)
    # the divider leaves reset on the entry edge, a period before the first comparison
    release = spur["edges"][0] - T_REF / 2
    figures, data = analyse(waves, vdd, spur["n"], release, params, {**spur["plan"], "band": spur["band"]})
    figures["spur_channel_n"] = spur["n"]
    figures["spur_band"] = spur["band"]
    time = waves["time"]
    pins = codes(time, waves, vdd, time)
    changed = np.flatnonzero(pins == spur["fine"])
    data["switch_seen"] = float(time[changed[0]]) if changed.size else None
    write_record(folder / "spur.csv", data)
    return figures, data


def write_record(path, data):
    columns = [data["marks"], data["errors"], data["early"].astype(int), data["late"].astype(int), data["fine"]]
    np.savetxt(path, np.column_stack(columns), delimiter=",", header="ref_mark_s,phase_error_s,early,late,fine",
               comments="# generated by benches/loop_spur.py\n")
