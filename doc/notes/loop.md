# Loop

The loop was first closed with every block replaced by the behavioural stand-ins of `spice/dev/behavioural.sp`
(`python3 benches/loop.py --behavioural receiver,pfd,pump,ring,divider,pulser,buffer --corner tt`), and then block by
block on transistors. It now runs with the seven block subcircuits, the top level and the whole logic in d_cosim
(doc/loop_bench.md).

The whole loop has no reliable operating point, so every run starts from rest (`uic`) with the ring in motion and the
slow nodes set. The divider's prescaler is not reset, so every run is aligned from a short trial of exactly its own
deck and checks that its first comparison lies within an eighth of a period of its aim. The presets read each ring
probe after the bias lines settle.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| injection run: count, sign | 1, 1 | 1, 1 | 1, 0 | |
| fallback run: count, sign | 1, 1 | 1, 1 | 1, 1 | |
| ngspice settling runs: made, passed | 1, 1 | 0, 0 | 0, 0 | |
| `locked` | 1 | 0 | 0 | |
| `power_mw` (injection, held cycles) | 0.660 | 0.413 | 1.087 | mW |
| `step_error_injection_pct` | 48.3 | 21.0 | 26.5 | % |
| `step_error_fallback_pct` | 11.4 | 4.5 | 15.2 | % |
| `spur_dbc` (spur run at the slow edge) | -29.0 | -25.2 | -41.1 | dBc |

Every row is the loop bench of `.ci/run` on a fresh clone of 4e22f2e (`signoff run signoff/lynlock.toml`, bench
`loop`), which makes the ngspice settling runs at tt alone.

## Design failures

### Detector paired the wrong edges at start-up
Cause: the behavioural divider gave an edge at time zero, before the first ref_mark edge, so the tri-state PFD held dn
for almost a period each cycle and the fallback run drifted 300 ps a cycle. Fix: the divider output is held low in
reset, and the first feedback edge is placed after the first ref_mark edge.

### Injection run slipped half a period
Cause: in the development deck the ref_mark delay did not match the feedback path, so the injection null sat 22 to 38
ps from the detector's zero and the integral path walked the phase to the opposite null. Fix: the ref_mark delay
matches the pulse centre plus the feedback path, which the beta bench's null offset (`t_off_ps`) measures at every
corner.

### Repeated time points in ngspice data
Cause: ngspice writes a breakpoint twice, so edge interpolation saw a time vector that was not strictly increasing.
Fix: `lynlock.spice.run` keeps the later of two rows with the same time.

### The whole loop has no operating point
Cause: on transistors, gmin stepping, source stepping and the transient fallback gave NaN on every node at tt, because
the TSPC divider and the PFD latches have several DC solutions and the self-biased receiver and buffers sit at their
trip points. Fix: every run starts from rest (`uic`) with the ring in motion (`ring_bench.ic_lines`), vctrl at its
preset, vbp at vctrl, vbn from the replica law, the buffers' inputs at half supply and the receiver's input at its
trip point from an operating point of the receiver alone.

### The first reference edge was lost
Cause: with the receiver's input exactly at its trip point, ref_clk resolved high, so the source's first rising edge
gave no edge, and the preset run took the start-up glitch on ref_mark as the first marker edge. Fix: the receiver's
input starts 5 mV below its trip point, which moves the reference edge by about 1 ps over a run, and the presets take
only marker edges after the source's first edge.

### The receiver's coupling capacitor walked ref_clk
Cause: started at the trip point, the coupling capacitor settled with its 100 ns pole and walked ref_clk 6 to 10 ps
late in the first cycle and 1 to 2.5 ps a cycle after. Fix: it starts charged to the reference's mean (vdd/2).

### The pump acted before the first comparison
Cause: the PFD starts from rest in an undefined state and saw two feedback edges before the first ref_mark edge, so
the fallback run started 130 to 170 ps off instead of 31 ps. Fix: the pump stays parked until 0.2 ns before the first
reference edge, as the sequencer releases it.

### Trap stalled on the ff process
Cause: at a fiftieth of the output period trap stopped ff decks with "timestep too small" on ref_in and the pulser's
trim nodes. In 12 ns of the ff_cold deck (band 7, vctrl 0.20 V) only the tighter truncation and relative tolerances
with shunts together passed, at a mean step of about 2.5 ps (4830 points, 5.4 iterations a point). Fix: ff decks at N
= 18 use `loop_deck.FAST_OPTIONS`, and the other ff channels, where these options still stalled at N = 14, a 2.5 ps
step with the default options. At tt they cost 42% more points, so tt and ss keep the default.

Cheaper settings tried on the whole ff_cold decks of the CI run of 4671afc (gear, 100 GΩ shunts alone, looser relative
tolerances, minbreak, xmu, larger steps) stalled within 9.4 ns or moved the phase error by 1 to 5 ps.

### Injection run at ff_cold started two ring cycles off
Cause: the reference was placed from the divider's first edge in another deck, and that edge is set by the phase of
the 2/3 prescaler at the release, because the reset clears only the Johnson counter. The first comparison read -413 ps
(`python3 benches/loop.py --corner ff_cold`). Fix: every run is placed from a trial of exactly its own deck, with the
reference held back past the divider's first edge, and a run whose first comparison lies more than an eighth of a
period from its aim is not locked. The logic's own release cannot replace this, because fb then follows four to seven
ring cycles later.

### Early injection run slips half a period at tt
Cause: the injection's pull repels a ring on the early side of the null near the window (design review finding 16), so
a run two fine steps fast with an early step of a 24th of a period moved early 5 to 10 ps a cycle to the opposite
null, -110 ps away (`python3 benches/loop.py --corner tt`). Fix: the early run takes its step from the on-frequency
code, and the spur is read at the slow edge. The repair is the symmetric pull of finding 16.

### Early injection run at ss_hot rested outside the window
Cause: at ss_hot the injection's null lies about 19 ps early of the detector's zero (`t_off_s` 20.0 ps, δ 20.4 ps,
against 7.5 ps at tt), so a ring on frequency rests outside the bench's ±11 ps window, and the early run of the
three-run bench in CI (`signoff run`) failed. Fix: the ten-cycle runs start at the null and judge each step against
the run's own rest phase. The offset is left to the pulser's marker delay (findings 16 and 17).

### Late injection run at ff_cold sped up
Cause: the ff options' 100 MΩ shunt on every node drained the loop capacitor, so parked vctrl fell 2.9 mV/µs, the ring
left the early side's hold range (330 ppm) after about 20 ns and slipped to -93 ps in 31 comparisons (`python3
benches/presets.py --corner ff_cold --band 6 --vctrl 0.231111 --trim 7 --stop 40e-9`). Fix: the ff options use 100 GΩ
shunts. The pump bench's droop stands as the circuit's own.

### ff_cold injection run stopped with "timestep too small"
Cause: not found. The ff_cold late injection run stopped at 119.7 ns in CI and at 128 ns by hand, with no node named,
after the ring had slipped about 90 ps early. Fix: none. The ten-cycle runs end at about 41 ns, well before.

### Early injection step slips at ss_hot
Cause: at ss_hot with trim code 7 the pull pushes a ring about 5 ps early of its null further early, by 4 to 7 ps a
pulse (finding 16), and the trim's test measures the pull only at 25 °C and 0.70 V. After the late step's residue a
24th-period step read -29 ps and moved on to -42 ps (`python3 benches/loop.py --corner ss_hot`). Fix: none, since a
smaller step would not leave the ring early of its null.

### Fallback run's vctrl check read the pump's wake
Cause: the pump's wake leaves the ring fast, so the integral path raises vctrl by 1 to 3 µV a cycle, more than a late
step's own charge of about 3 µV down. Fix: the check takes vctrl's change over the step's cycle less its change over
the cycle before (-3.2 µV at ss_hot and -8.0 µV at tt).

### Model inputs stopped on a removed ring-bench constant
Cause: the fine-range run of `loop_params` used the ring bench's old fixed settle times, which its run sizing had
removed, so the first bench with its own model inputs stopped on `ring_bench.FINE_SETTLE`. Fix:
`loop_params.fine_ends` runs its codes through the ring bench's own `sized`.

### Settling runs on the model started beyond the pull curve
Cause: the beta bench measured the pull only to a 16th of a period each side and the model takes none beyond it, so
model runs from a late step of an eighth of a period did not lock within 80 cycles. Fix: the model's settling runs
step a 24th of a period each way, and the transistor runs keep the eighth.

### The first runs through the logic started a ring cycle off
Cause: the divider counted its N edges from the release itself, which comes about 80 ps before the clock edge that
lines up with the reference, so the first feedback edge came a ring cycle early and the PFD paired it with a stale
edge (-269 ps at tt, N = 16). Fix: the divider counts from the first clock edge after the release and the PFD stays
cleared until about 0.9 ns after it, after which the run read 0.43 ps at its first comparison (`presets.trial` and
`loop.transistor_runs` by hand at tt, N = 16, band 2, vctrl 0.2398 V).

### The trial's frequency included the release of park
Cause: the trial's frequency was read up to the divider's first edge, across the release of park, which moves vbp, and
read 388 and 269 ppm at tt. Fix: the frequency is read between the band write and the entry, over the two reference
periods before the entry.

### The probes read the ring before its bias lines settled
Cause: each probe ran 6 ns and read its last 3.5 ns while vbn still crept up by 0.1 mV, and the ring settled 750 ppm
fast after about 10 ns (`python3 benches/presets.py --corner ss_hot --n 18 --band 0 --vctrl 0.228039 --stop 60e-9`),
so the loop's trial at ss_hot ran 1238 ppm fast. Fix: each probe runs 16 ns and reads its last 4 ns, at about 13.7
thousand Newton iterations against 5.3 thousand. The ss_hot trial then read 191 ppm and both runs passed (`signoff sim
signoff/lynlock.toml loop --corner ss_hot`).

### The ff_cold injection run fails its early step after the probe repair
Cause: the early side of the pull is weak at ff_cold (β_early 0.046, finding 16), so after the integral path stepped
the fine code from 64 to 63 at comparison 7 the early step went from -5.08 to -5.45 ps instead of falling (`signoff
sim signoff/lynlock.toml loop --corner ff_cold`). Fix: none here. The repair is the symmetric pull.

### The spur run was placed from the trial's release
Cause: the placement carried the trial's divider clock on past the trial's own entry, whose release sped the ring up
by 571 ppm at tt, so the first spur run was still pulling in and moved 8.7 ps over its span against a bound of 0.85
ps. At ss_hot a free-running and an injected ring move fb differently, and the ring started about 13 ps late. Fix: the
trial's clock is taken up to its entry and carried on at its last period, and the aim is the injection run's aim moved
by the phase wanted less that run's first comparison (`python3 benches/loop.py --corner C --spur-only`).

### The spur misses -30 dBc at tt and ss_hot
Cause: the detector's window in ring phase (design review finding 29). Its slow edge lies 18.2 ps (tt) and 33.8 ps
(ss_hot) late of the null, where the pull removes 7.9 and 12.2 ps a cycle, so the spur reads -29.0 and -25.2 dBc
(doc/loop_bench.md, "Spur run", CI run of 4e22f2e). A channel at the high end of the vctrl window (marker slope 0.31) would be worse and
is not run. Fix: none in the bench. The window is to be set from the spur, a half-width of about 7 ps of ring phase
and a t_off of 3 ps or less (finding 29).
