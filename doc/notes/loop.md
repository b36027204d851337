# Loop bench and development deck

The loop was first closed with every block replaced by the behavioural stand-ins of `spice/dev/behavioural.sp`
(`python3 benches/loop.py --behavioural receiver,pfd,pump,ring,divider,pulser,buffer --corner tt`), then block by block
with transistors.

### Detector paired the wrong edges at start-up
Cause: the behavioural divider gave an edge at time zero, before the first ref_mark edge. The tri-state PFD then held
dn for almost a whole reference period each cycle and walked vctrl the wrong way, so the fallback run drifted by 300 ps
a cycle. Fix: the divider output is held low in reset, and the presets place the first feedback edge an eighth of a
period after the first ref_mark edge, so that both edges of the first comparison belong to the same cycle.

### Injection run slipped half a period
Cause: in the development deck the ref_mark delay did not match the feedback path, so the injection null sat 22 to
38 ps from the detector's zero. The integral path drove the detector to zero against the injection, and the phase walked
to the opposite null, half a period away. Fix: ref_mark delay matched to the pulse centre plus the feedback path. The
transistor pulser's replica delay has to hold the same match at every corner, which the beta bench's null offset
(`t_off_ps`) measures.

### Repeated time points in ngspice data
Cause: ngspice writes a breakpoint twice, so edge interpolation saw a time vector that was not strictly increasing.
Fix: `lynlock.spice.run` keeps the later of two rows with the same time.

### The whole loop has no operating point
Cause: with every block on transistors, gmin stepping, source stepping and ngspice's transient fallback all failed at tt
(NaN on every node), with or without rshunt. The TSPC divider and the PFD latches have several DC solutions, and the
self-biased receiver and buffers sit at their trip points. Fix: every loop run starts from rest (`uic`) with the slow
nodes set, namely the ring in motion (`ring_bench.ic_lines`), vctrl at its preset, vbp at vctrl, vbn from the ring's
replica law, the buffers' self-biased inputs at half supply and the receiver's input at its own trip point from a small
operating point of the receiver alone. The divider is held in reset for the first 5 ns while the latches settle.

### The first reference edge was lost
Cause: with the receiver's input set exactly at its trip point, ref_clk resolved high at start-up, so the first rising
edge of the source produced no edge and the reference arrived one period later than placed. The preset run also took
the start-up glitch on ref_mark as the first marker edge. Fix: the receiver's input starts 5 mV below its trip point, so
ref_clk starts low, and the presets take only marker edges after the source's first edge. The 5 mV relaxes through the
receiver's 200 kohm bias resistor and moves the reference edge by about 1 ps over a run.

### The pump acted before the first comparison
Cause: the PFD starts from rest in an undefined state and saw two feedback edges before the first ref_mark edge, so
dn pumped vctrl up and the fallback run started from a phase error of 130 to 170 ps instead of 31 ps. Fix: the pump
stays parked until 0.2 ns before the first reference edge, as the sequencer releases it when acquisition starts, and the
first feedback edge is placed an eighth of a period after the first ref_mark edge.

### Trap stalled on the ff process
Seen: at a fiftieth of the output period, trap stopped ff decks with "timestep too small" on ref_in and on the
pulser's trim nodes. In 12 ns of the ff_cold deck (band 7, vctrl 0.20 V) the default options stalled at 1.4 ns, a
relative tolerance of 1e-4 alone at 7.5 ns, a truncation tolerance of 1 alone at 9.8 ns, the shunt alone at 9.9 ns and
the shunt with the relative tolerance at 3.2 ns, while all three together passed.

Fix: ff decks at N = 18 use the tighter truncation and relative tolerance with a 100 MΩ shunt on every node, as the
beta bench does (`loop_deck.FAST_OPTIONS`). The truncation tolerance brings the mean step to about 2.5 ps there (4830
points in 12 ns, 5.4 iterations a point). At tt the same options cost 42% more points and 39% more iterations than
the default, so tt and ss keep the default. At N = 14 the ff_cold preset run still stalled with these options, on the
receiver at 2.3 ns with a 5.7 ps step and at 1.2 ns with a 4.45 ps step, so the other ff channels keep a 2.5 ps step
with the default options (`loop_deck.simulation_settings`).

Tried again on the whole ff_cold decks of the CI run of 4671afc and of a hand run of this bench (41 ns, N = 18
injection and N = 14 fallback), each in its own folder with only the options line and the step changed, for a cheaper
ff_cold loop: at N = 18 and a 4.44 ps step, trap with 100 GΩ shunts, gear with and without them, trap with a
relative tolerance of 3e-4 or 2e-4, trap with minbreak alone, and trap with xmu 0.45 or 0.4 all stopped with "timestep
too small" between 0.7 and 6.5 ns (on the pulser's pulse, trim and a2 nodes, on late, or with no node named). At
N = 14, the same options at a 5.7 ps step and the ff options at 4 ps stopped within 9.4 ns. The default options at
3.0 and 3.5 ps ran the N = 14 fallback deck through, but saved only 7% of its Newton iterations (more of them a point)
and moved the run's phase error by 1 to 5 ps against the 2.5 ps run, so the ff settings stand. At tt, 40 steps a ring
cycle instead of 50 stopped the injection run at 8.5 ns.

### Injection run at ff_cold started two ring cycles off
Seen: at ff_cold (`python3 benches/loop.py --corner ff_cold`, first loop) the divider's first edge after release came at
6.02 ns in the injection run against 6.46 ns in its aligned preset run, about two ring cycles earlier, while the
reference edges fell where the presets placed them. The first comparison then read -413 ps, which is two ring periods
less the intended eighth of a period, so the ring itself started where it should and only the divider counted from
another crossing. The injection held the ring's phase at its null, the detector read early every cycle, and the
integral path walked the fine code from 70 to 87 without effect.

Cause: the reference was placed from the divider's first edge in another deck. That edge is set by the phase of the
divider's 2/3 prescaler at the release, because the reset clears only the Johnson counter and the prescaler runs from
the start of the run. The first count comes on the first prescaler edge after div_rstb rises and fb follows two
prescaler cycles later, so a prescaler phase one ring cycle different moves the first edge by one ring cycle or, when a
prescaler edge falls on the other side of the release, by two (at N = 18 the prescaler divides by three in the reset
state). The preset run and the injection run differed before the release in the fine code (64 against 70), the start
values of the fine bank's switch nodes (set for 64 in both), the pulser's enable and the logic's bridges. A hand run at
ff_cold (band 7, vctrl 0.20 V, `/tmp/lynlock-runs/loop/cause_ff`) traced the prescaler: with the release 238 ps before
a prescaler edge, code 64 and code 70, with switch nodes for either code and with or without the logic, gave the same
prescaler edges within 3 ps and first feedback edges at 6.073 and 6.076 ns. Which of the four differences moved the
prescaler by a cycle in the failing run, at its own vctrl, was not isolated.

Fix: the alignment now comes from each run's own deck. Every run gets a short trial of exactly its deck (its codes, its
switch-node start values, its pulser enable and logic) with the reference held back until after the divider's first
edge, and the run's reference is placed from that edge. Both decks are the same until the run's first reference edge,
which comes after the prescaler's first count. Every run also checks that its first comparison lies within an eighth of
a period of its step, and a run that starts elsewhere counts as not locked.

The logic's own release cannot take this place. It releases div_rstb on a ref_clk edge, and the first feedback edge
then comes a fixed number of ring cycles later (four to seven at N = 18, which is up to one prescaler cycle, one more prescaler cycle and the retime),
which is not a multiple of N. In a warm entry to injection the ring's phase is set by the injection, so the divider
then counts from a crossing four to seven cycles away from the injected one, and the detector reads an error of about
a nanosecond that the integral path cannot remove. A PLL acquisition before injection aligns the divider, because
the pump moves the ring's phase to the divider's count and the injected crossing follows it.

### Early injection run slips half a period at tt
Seen: at tt (`python3 benches/loop.py --corner tt --dir /tmp/lynlock-runs/loop/tt2`) the injection run started two fine
steps fast with an early step of a 24th of a period (first comparison -7.1 ps) moved early by 5 to 10 ps every
reference cycle, although two fine steps account for only 2.7 ps a cycle. It kept moving early while the integral path
stepped the code from 62 to 66, two steps slow of the on-frequency code, and came to rest at -110 to -112 ps, half an
output period away, where the opposite crossing takes the injection. The integral path then walked the code to 74 as
the ring crept back late. The late run at the same corner rested 3 to 7 ps late with its code six steps slow and never
moved the code.

Cause: the injection's pull is repelling on the early side of the null near the window, not merely weak (design review
finding 16), so a ring even slightly early of the null is driven to the opposite null. A fast ring therefore has no rest
state at the fast edge of the window. Fix: the early run now takes its early step from the on-frequency code, which
is the row's start from preset codes with a phase error of the other sign, and the fast-edge spur is listed as not
measured. The repair is the symmetric pull that finding 16 asks for, in the pulser and ring. `spur_dbc` is read at
the slow edge, which is the worse one (doc/loop_bench.md, "Spur run").

### ff_cold injection run after the alignment fix
Seen: at ff_cold the late injection run was started by hand from the bench's own presets and alignment trial
(`/tmp/lynlock-runs/loop/ff1/salvage_injection_late`, band 6, vctrl 0.231 V, trim code 1). Its first comparison read
22.7 ps against the intended 27.8 ps, so the start is now right. The phase fell to 1 ps by the sixth comparison and then
moved early by an increasing amount every cycle, to -93 ps after 31 comparisons, although the code started six steps
slow and the integral path moved it further slow (70 to 73). This is the same early-side push as in the tt early run,
reached here from the late side. The run then stopped at 128 ns with "timestep too small" (cause unrecorded by ngspice)
under the ff tolerances, so those tolerances do not carry a whole 0.16 µs run. Fix: none yet; both are open.

### Early injection run at ss_hot rested outside the window
Seen: at ss_hot in the CI run of the three-run bench (`signoff run`, `loop` at ss_hot), the early injection run read
+1.2 ps at its first comparison, moved early to -18 to -19 ps within seven cycles, and stayed there while the integral
path stepped the fine code from 64 to 68. The ring then came back to -6 ps, but too late for 32 held cycles inside
±11 ps, so the run counted as not locked. The late run rested at -3.3 ps with its code six steps slow.

Cause: the injection's null lies about 19 ps early of the detector's zero at ss_hot. The blocks bench measured the
window's centre 20.0 ps late of the null there (`t_off_s` in `model_inputs.json` of the same CI run, against 7.5 ps at
tt), with a half-width δ of 20.4 ps. A ring on frequency therefore rests at its null, outside the bench's ±11 ps window
and at the early edge of the detector's own window, and the detector read early on some cycles. The integral path then
slowed the ring until it rested late of its null. The preset was 52 ppm fast, which accounts for about 2 ps of the
rest only. The late run rested near zero because six slow steps hold the ring about 16 ps late of its null.

Fix: the ten-cycle runs start at the null and judge each step against the run's own rest phase, so the offset no
longer reads as a failure of lock. The offset itself stays a fault of the pulser's marker delay (design review
findings 16 and 17) and is left to the injection's repair.

### Late injection run at ff_cold sped up
Seen: the ff_cold late injection run of the three-run bench (band 6, vctrl 0.231 V, trim code 1) moved early by an
increasing amount every cycle, to -93 ps after 31 comparisons, while the integral path moved the code slow.

Cause: with the ring running, parked vctrl falls at about 2.9 mV/µs at ff_cold. In the ring-and-pump deck at band 6,
vctrl 0.2311 V and trim code 7 (`python3 benches/presets.py --corner ff_cold --band 6 --vctrl 0.231111 --trim 7
--stop 40e-9`), vctrl fell by 92 µV between 4 and 36 ns while the ring's frequency error rose from +12 to +561 ppm,
about 17 ppm a nanosecond. At band 6's relative gain of -6.8 /V the fall of vctrl accounts for all of it. The pump
alone, parked from the same start, held vctrl within 20 µV over 200 ns (by hand, pump deck only), and at tt the same
command at band 2 and 0.2208 V held vctrl within 1 µV and the frequency within 32 ppm over 40 ns. The droop is about a
thousand times the pump bench's static figure (-2.84 V/s at ff_cold), so the charge comes from the running ring
through the pump, by a path not yet isolated. A ring sped up this way leaves the early side's hold range (330 ppm at
ff_cold) after about 20 ns and slips early.

The ten-cycle injection run at ff_cold (`python3 benches/loop.py --corner ff_cold`) shows the same fall, 110 µV over
36 ns. It passed its count check and the late step, and after the early step the ring moved early by 5 ps a cycle.

Cause, found later: the ff options (`loop_deck.FAST_OPTIONS`) put a 100 MΩ shunt on every node, and the shunt on
vctrl and on the pump's parked nodes drained the loop capacitor. The settling deck showed the same drain, 2.2 mV/µs,
with those shunts, and none with 100 GΩ (doc/notes/settle.md). The tt decks have no shunt, which is why tt held.

Fix: the ff options use 100 GΩ shunts. The pump bench's droop stands as the circuit's own.

### ff_cold injection run stopped with "timestep too small"
Seen: in the same CI run, ngspice stopped the ff_cold late injection run at 119.7 ns with "timestep too small"
(cause unrecorded, no node named) under the ff tolerances.

Cause: not found. The stop came after the ring had slipped early by about 90 ps, so the injection pulse was landing
far from the null, but the run gave no node and no hand run reproduced it. The ten-cycle runs end at about 41 ns,
well before the stop.

### Early injection step slips at ss_hot
Seen: in the ten-cycle injection run at ss_hot (trim code 7, band 0, vctrl 0.228 V), the ring came back from the late
step to about -16 ps, some 4 ps late of its null. An early step of a 16th of a period (13.9 ps, run by hand with the
bench's functions in `/tmp/lynlock-runs/looptr/ss1`) then read -37 ps and the ring kept moving early, to -58 ps two
cycles later. With a 24th of a period (9.3 ps, `python3 benches/loop.py --corner ss_hot`) it read -29 ps and moved on
to -35 and -42 ps, while the integral path moved the code only from 64 to 65.

Cause: at ss_hot with trim code 7 the pull already pushes a ring about 5 ps early of its null further early, by 4 to
7 ps a pulse (design review finding 16). The trim's test run measures the pull only at 25 °C and 0.70 V, where a 24th
of a period is still restored with β of 0.20.

Fix: none in the bench, since a smaller step on top of the late step's residue would not leave the ring early of its
null at all. The early step stays a 24th of a period, and the repair is the symmetric pull that finding 16 asks for.

### Fallback run's vctrl check read the pump's wake
Seen: at ss_hot the fallback run's vctrl rose by 0.5 µV over the two cycles after a late step, the wrong way for a late
ring, while the phase error fell as it should (`/tmp/lynlock-runs/looptr/ss1`).

Cause: the pump's wake, 0.2 ns before the first reference edge, leaves the ring fast, and the integral path raises
vctrl by 1 to 3 µV every cycle to slow it. The step's own charge, about 3 µV down, was smaller than that rise.

Fix: the check takes the change of vctrl over the step's cycle less its change over the cycle before, which is the
step's own charge (-3.2 µV at ss_hot and -8.0 µV at tt in the same runs).

### Model inputs stopped on a removed ring-bench constant
Seen: the first whole loop bench with its own model inputs (`python3 benches/loop.py --corner tt --dir
/tmp/lynlock-runs/main/loop_tt`) stopped after the transistor runs with an AttributeError on `ring_bench.FINE_SETTLE`,
so no figure printed.

Cause: the fine-range run of `loop_params` was written against the ring bench's old fixed settle times, which the ring
bench's run sizing had removed.

Fix: `loop_params.fine_ends` runs its three codes through the ring bench's own `sized`, codes upward, with a test of the
order and the guess. A fault outside ValueError and RuntimeError still stops the bench, so that no bug passes as a
missing figure.

### Settling runs on the model started beyond the pull curve
Seen: settling runs on the model from a late step of an eighth of a period did not lock within 80 cycles at any corner
(the tt and ss_hot late runs held 15 and 30 cycles at the end, the ff_cold run none), with the blocks bench's inputs of
the previous CI run.

Cause: the beta bench measures the pull only to a 16th of a period each side, and the model takes no pull beyond it, so
a ring an eighth late was moved back only by the integral path.

Fix: the settling runs on the model take steps of a 24th of a period each way, inside the measured span. The
transistor runs keep the eighth. Measuring the pull wider is the repair, and the step_injection row lists it.

### The first runs through the logic started a ring cycle off
Cause: the divider first counted its N edges from the release itself, and in lock the logic's release comes about 80 ps before the clock edge that lines up with the reference (the marker's delay from the reference edge is longer than the logic's), so the first feedback edge came one ring cycle early, and the PFD, which had held the reference's edge since the writes began, paired it with a stale edge. At tt in fallback (N = 16) the first comparison read -269 ps and the ring ran up to 5.4 GHz. Fix: the divider counts N edges from the first clock edge after the release, the PFD stays cleared until about 0.9 ns after the release, and the fallback run placed by its trial then read 0.43 ps at its first comparison (`presets.trial` and `loop.transistor_runs` by hand at tt, N = 16, band 2, vctrl 0.2398 V).

### The trial's frequency included the release of park
Cause: the trial enters acquisition, and its frequency was read up to the divider's first edge, across the release of park, which moves vbp. At tt the trials read 388 and 269 ppm, and the model, put through them, would have started faster than the parked injection ring. Fix: the trial's frequency is read between the band write and the entry. At ss_hot the ring still reads 1238 ppm fast of the presets' probes there (N = 18, band 0, vctrl 0.2280 V, by hand); the probes run in the channel's band from the start, while the loop deck runs in the logic's reset band 7 until the band write, and the bias lines then settle with their slow pole. That offset is mended below.

### The probes read the ring before its bias lines settled
Cause: each probe ran 6 ns from the start state and read the ring over its last 3.5 ns, while vbn, which starts at
the replica's law, was still creeping up by 0.1 mV. The ring ran 10 ppm fast of N·f_ref over 2 to 6 ns and settled
750 ppm fast after about 10 ns (`python3 benches/presets.py --corner ss_hot --n 18 --band 0 --vctrl 0.228039
--stop 60e-9`). The probes therefore set vctrl for a ring still settling, and the loop's own deck, whose bias had
some 16 ns to settle after the band write, ran 1238 ppm fast in its trial at ss_hot, beyond the comparison's 1000 ppm.
Fix: each probe runs 16 ns and reads its last 4 ns, and the trial reads the ring's frequency over the two reference
periods before the entry, past the band write's own transient. At ss_hot the trial then read 191 ppm, both
transistor runs passed their count and sign checks, and the comparison gave 9.8% on the late injection step, 21.0% on
the early one and 4.4% on the fallback step (`signoff sim signoff/lynlock.toml loop --corner ss_hot`). A probe now
costs about 13.7 thousand Newton iterations at ss_hot against 5.3 thousand.

### The ff_cold injection run fails its early step after the probe repair
Seen: with the probes read after the bias lines settle, the ff_cold injection run started 85 ppm fast of N·f_ref
(trial), the integral path stepped the fine code from 64 to 63 at comparison 7, and after the early step the error
went from −5.08 to −5.45 ps instead of falling, so `injection_sign_ok` is 0 there (`signoff sim
signoff/lynlock.toml loop --corner ff_cold`). Cause: the early side of the pull is weak at ff_cold (β_early 0.046,
design review finding 16), so a ring a few ps early and a step faster is not brought back within two cycles. Not
mended here: the symmetric pull is the repair, and lock_corners stays open at ff_cold.


### The spur run was placed from the trial's release
Seen: the first spur run at tt (`python3 benches/loop.py --corner tt --spur-only`, band 2, fine code 74, ten steps
slow) read 8.4 ps early of its rest at the first comparison of its span, which is about 17 ps of ring phase, and was
still pulling in by 4.6, 2.3 and 1.2 ps a cycle. Its phase moved 8.7 ps over the span against a bound of 0.85 ps, so it
gave no spur figure.

Cause: the placement took the written fine code to reach the pins on the edge after its write, and carried the trial's
divider clock on from past the trial's own entry. The logic puts a code written while it is disabled on the pins only
on the entry edge, so the ring did not drift slow before the entry. The trial enters a period earlier than the spur
run, and its divider's release sped its ring up by 571 ppm over the following 3.7 ns (59 ppm before it), which the
spur run, still in reset then, did not share.

Fix: the trial's clock is taken up to its own entry and carried on at its last period, and the ring runs at mid-scale
until the entry's pulse. The same deck, placed again, moved 0.08 ps over its span, rested 17.3 ps late of the null
against a planned 18.1 ps and read -28.5 dBc.

At ss_hot the same placement (`python3 benches/loop.py --corner ss_hot --spur-only`) put the ring about 13 ps later
than planned, judged from its first comparisons, beyond the slow edge. The detector read late at the first comparison, and with the entry's own late
decisions (the window detector reads late while the divider is held) the integral path stepped the code from 73 to
72 inside the span, so no spur figure was given. The placement took a free-running ring, which moves fb one for one,
and an injected one, which moves it at the marker slope, to read the same at the null, and at ss_hot they do not.
Fix: the aim is the injection run's aim moved by the
phase wanted less the phase its first comparison read, so both runs carry the same release and injected crossing.
The ss_hot run then read 5.1 ps at the first comparison of its span against 6.2 ps planned and rested.

### The spur misses -30 dBc at tt and ss_hot
Seen: the spur run rests at the slow edge and reads -28.2 dBc at tt and -25.2 dBc at ss_hot, against the
specification's -30 dBc, and -39.2 dBc at ff_cold (doc/loop_bench.md, "Spur run").

Cause: the detector's window in ring phase (design review finding 29). Its slow edge lies 19.2 ps (tt) and 33.7 ps
(ss_hot) late of the null, where the pull removes 8.7 and 12.2 ps a cycle. The review's estimates (-26 and -24 dBc) took the widest window of the blocks bench, whose δ comes from the case with the least marker slope and whose
t_off from another case. At tt the beta bench's four cases measure marker slopes of 0.626 (N = 14, band 4), 0.379
(N = 14, band 2), 0.477 (N = 18, band 2) and 0.306 (N = 18, band 1 at 0.258 V), by hand with `python3
benches/blocks.py --corner tt --only beta_bench` and the cases read back through `beta_bench.measure`. The loop's
channel is N = 18, band 2 at 0.221 V, where the loop bench's own case measures 0.482 (`python3 benches/loop.py
--corner tt`), so its window is ±11.9 ps against the review's ±18.7 ps. A channel at the high end of the vctrl window (slope 0.31) would rest later and its
spur would be worse; it is not run.

Fix: none in the bench. The resting window is to be set from the spur, a half-width of about 7 ps of ring phase and a
t_off of 3 ps or less (finding 29).
