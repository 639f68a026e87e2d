# CPU of the whole-loop bench

A 300 ps phase step takes the closed loop about 80 reference cycles to settle, because the step's
slow tail lasts as long as the filter zero (R x C = 132 ns at tt). On transistors those 80 cycles
(320 ns at steps of 2 ps for the 7 GHz ring) took 2357 to 2511 s of CPU a corner, over the 30
minutes a corner past which the specification lets two runs stand in for the one. The bench now
makes those two runs at every corner:

| run | circuit | length | figures |
|---|---|---|---|
| settling run | bias, filter, detector and pumps as transistors, control logic in co-simulation, ring and dividers as a behavioural oscillator fitted to this corner's tuning runs | 80 reference cycles, REF 300 ps early from edge 3 | start_err, lock_err, drift, lock point, model_peak, model_settle |
| transistor run | the whole pll_core as transistors, control logic in co-simulation | 60 ns (ten reference cycles after the detector enable), started in lock with REF 100 ps early | count_err, wrong_sign, power |

The model runs from the settling run's start and is compared with it. The transistor run judges
the sign of every cycle's pump charge against the settling run's lock point. It starts with REF
100 ps early, so each of its ten cycles lies more than 10 ps from that point and is judged. The
bench's extra figures carry the prefix of their run (`settle_`, `transistor_`, `model_`), and the
rows' figures come from the runs in the table above.

Device evaluation of the detector, pump and bias (about 530 BSIM-CMG devices) sets the CPU of both
decks. The settling run saves its CPU through its steps, which can be 5 ps once the 7 GHz ring is
behavioural, against 2 ps for the ring on transistors.

## The settling run's oscillator

The ring, div2, divm and divq are replaced by one quadrature oscillator at the CK_i rate. Two
nodes x and y, each on a 1 nF capacitor, are driven by behavioural current sources so that
x' = -w y and y' = w x, with w = 2 pi f_ring(VCTRL) / N. ngspice integrates them by the
trapezoidal rule, which keeps (x, y) on the unit circle, so no amplitude control is needed. In a
scratch deck at fixed VCTRL the amplitude moved by 3 ppm over 400 ns and the frequency came within
6 ppm of the table at 5 ps steps (0.3500, 0.3671 and 0.3700 V at tt). CK_i is taken from y and CK_q
from -x through a steep tanh to VDD levels and 200 ohm into the nodes, as the other benches feed
clocks, which gives edges of about 14 ps and the quadrature without a divider.

f_ring(VCTRL) is a piecewise-linear table built by the bench at each corner: the ring tuning
runs it makes anyway (the preset points near 7 GHz and the check point) and the band's curve from
the characterisation beyond them. The ring's gate load on VCTRL stays as a 6 fF capacitor.

The oscillator stands still (w = 0) until DIV_RSTN rises. The clocks stay low until a gate node
opens in the quarter turn before the first CK_i edge, so CK_i first rises one period after the
release and CK_q a quarter period later, as the transistor dividers do (4.000 ns in the scratch
deck, 4.008 ns on transistors).

Both the settling run and the model start at the VCTRL where the table gives exactly 28 x 250 MHz,
so each begins at its own lock frequency and the step is a phase step alone. The model runs on the
oscillator's table in place of the band's five-point curve. An earlier form of the settling run
used an XSPICE d_osc at CKM and the model's own curve, and there the two disagreed on the tail
(settling in 31 against 10 cycles at tt, model_settle 67.7 %). A curve that misses by 0.1 % moves
the phase by 4 ps a cycle, so the model now shares the oscillator's table.

## Steps of the settling run

The deck runs at 5 ps. At tt 10 ps stopped with "Timestep too small" at 17.09 ns and 7 ps at
28.99 ns (by-hand decks from the bench's own tables). At 5 ps the runs at tt and ss went through,
and the run at ff stopped at 56.78 ns, 30 ps after a CK_q edge, with no node named. The same ff deck
at 4 ps ran to 296 ns, where it was stopped by hand to free its slot. So the bench makes a stopped
settling run once more at 4 ps, counts the CPU of both and prints the step that it used
(`settle_step_ps`). `LOOP_SETTLE_STEP` (for example 4p) sets the first step.

## Runs

The after run is `CHAR_JOBS=1 signoff sim signoff/pll.toml loop --corner tt,ss,ff -j 3` from the
root of the checkout. Both runs are at the corners' own conditions (tt 0.70 V, 25 C; ss 0.665 V, 105 C; ff 0.735 V,
0 C). All figures are from the schematic and the model.

| run | commit | form | note |
|---|---|---|---|
| before | e956fb7 | 80 transistor cycles | fresh-clone `.ci/run`, figures as in the README's whole-loop table |
| after | cf2b8e6 | two runs | shared machine, three corners side by side |

## Figures

Before is the 80-cycle transistor run, after is the two-run bench. Each cell gives before / after.

| row | limit | after from | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical_start, lock_start: first offset | >= 100 ps | settling run | 296.8 / 333.5 ps | 291.6 / 333.4 ps | 274.4 / 335.0 ps |
| lock_typical, lock: largest offset, last 8 cycles | <= 50 ps | settling run | 11.14 / 15.52 ps | 14.75 / 17.96 ps | 6.01 / 9.76 ps |
| lock_typical_drift, lock_drift | <= 5 ps | settling run | 0.97 / 1.30 ps | 0.68 / 1.11 ps | 0.89 / 1.11 ps |
| lock_count | 0 | transistor run | 0 / 0 | 0 / 0 | 0 / 0 |
| lock_sign | 0 | transistor run | 0 / 0 | 0 / 0 | 0 / 0 |
| power (held at tt) | <= 20 mW | transistor run | 0.820 / 0.823 mW | (0.590 / 0.592 mW) | (1.167 / 1.171 mW) |
| phase-step peak past the settled point, run / model | | settling run, model | 24.2 / 22.3, then 37.8 / 37.5 ps | 18.9 / 16.7, then 26.8 / 26.4 ps | 35.8 / 37.0, then 63.4 / 63.4 ps |
| model_peak | <= 20 % | settling run, model | 7.89 / 0.63 % | 11.98 / 1.61 % | 3.40 / 0.07 % |
| settling to 10 % of the step, run / model | | settling run, model | 10 / 11, then 29 / 29 cycles | 8 / 9, then 8 / 8 cycles | 35 / 37, then 41 / 41 cycles |
| model_settle | <= 20 % | settling run, model | 10.0 / 0.0 % | 12.5 / 0.0 % | 5.7 / 0.0 % |
| cpu_s of the bench | | | 2457 / 1243 s | 2357 / 1186 s | 2511 / 1568 s |

The after run's CPU splits as follows (seconds, user and system):

| part | tt | ss | ff |
|---|---|---|---|
| characterisation (char_cpu_s) | 229.0 | 211.3 | 235.7 |
| ring tuning runs | 58.2 | 56.2 | 58.9 |
| settling run | 529.5 at 5 ps | 531.5 at 5 ps | 87.6 stopped at 5 ps, then 701.1 at 4 ps |
| transistor run (60 ns at 2.8 ps) | 426.1 | 386.9 | 484.5 |
| cpu_s | 1242.8 | 1186.0 | 1567.7 |

Over the three corners the bench took 3997 s against 7325 s, 45 % less. The after run shared
the machine with other benches (load average 7 to 15 on 8 cores), so its CPU figures are on the
high side. Every row the bench feeds is met at every corner.

The model and the settling run now agree to within 2 %, because both take the ring from the same
table and start at its lock. The agreement says that the model's loop dynamics match the
transistor detector, pump and filter. It does not cover the ring, and the settling run overshoots
more than the transistor loop does. At tt the 80-cycle transistor run of cdff8d5
(`signoff sim` loop, schematic) started at -339.4 ps and peaked at 44.3 ps, 32.3 ps past its
settled point, while the settling run started at -333.5 ps and peaked at 52.2 ps, 37.8 ps past
its settled point. Its tail lies 5 to 8 ps above the transistor run's from cycle 20 to cycle 50 and 2.5 ps above by cycle 70.
The static table is the likely cause, since the ring on transistors meets the pump's 88 mV
VCTRL spikes through its own gate load and internal nodes, but this was not traced. The settling
time moved from 10 to 29 cycles at tt because the overshoot now sits just above 10 % of the step,
where that figure jumps to the tail.

The settling run locks 0.14 mV (tt), 0.21 mV (ss) and 0.02 mV (ff) above the table's lock VCTRL
(`settle_vint_shift_mv`), which is the pump's ripple through the table's bends. The transistor
run's first offsets of 133 to 144 ps are its own REF 100 ps early, and its largest offset over the
last cycles (92 to 106 ps) is not a row, since ten cycles are too few to settle.

## In CI

The fresh-clone `.ci/run` of fd147e5 gave the same figures at every corner as the runs above, to
the last digit printed. Its bench CPU by `cpu_s` was 1231 s at tt, 1196 s at ss and 1406 s at ff,
3832 s in all against 7325 s for the 80-cycle transistor runs in the fresh-clone `.ci/run` of
e956fb7. At ff the settling run at 5 ps stopped again at 56.78 ns and ran through at 4 ps, and the
stopped run's 92 s count in that figure. The settling runs took 545, 554 and 713 s, the
transistor runs 394, 372 and 314 s and the characterisation 229, 211 and 220 s.

## The 40-cycle run

Before the two runs, we tried a single transistor run of 40 cycles (160 ns, commit 82d387a, with
`LOOP_CYCLES=40`). It saved 39 % of the bench's CPU at tt, but it stopped inside the step's tail:
at tt the offset peaked at 34.5 ps in cycle 29 and was still 29.1 ps in cycle 39. lock_sign then
read 3 at tt, 1 at ss and 4 at ff, because cycles that the pump already drove the right way lay more
than 10 ps below the mean of the last four cycles, and the comparison found no overshoot at tt and
ff and gave model_peak 44.8 % at ss. The settling run keeps the 80 cycles, and `LOOP_CYCLES` now sets
its length.

![Lock transient at tt](lock_transient_tt.png)
