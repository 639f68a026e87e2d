# CPU time of the standby exit decks

The model bench's characterisation runs the exit decks of `benches/standby_exit.sh` at every
ratio, and the exit rows read its figures. The runs below are of a separate exit bench
(`benches/exit.sh`), which ran the same decks until the rows moved to the model bench. Almost all of their time is device evaluation. In the exit deck at
N = 16, tt, 0 C (the deck of d452bab run by hand with `rusage all`), ngspice spent 44.0 s of its 48.4 s loading the matrix, over 3784 time points at
3.4 Newton iterations each and 1654 iterations for the operating point. So the only levers are the
number of time points and the number of iterations, and the circuit is left as it is.

## What changed

| item | before (d452bab) | after (78b83a9) |
|---|---|---|
| step of the ring and exit runs | a fiftieth of a 7.5 GHz period, 2.667 ps in every band | a fiftieth of the ring's own period, at most 3.2 ps |
| standby operating point | dynamic gmin stepping, then true gmin, then source stepping | source stepping (gminsteps=0) |

The step sets the number of time points, because the maximum step binds almost everywhere in the
run. The ring run that sets REF uses the same step as the exit run, so both carry the same
numerical frequency error and it cancels in the offset. The cap of 3.2 ps keeps well clear of the
4.5 to 5.1 ps at which the ring run of band 1 at ff, 0 C stopped on a time step too small. We
reproduced that stop at 5.0 ps in a scratch ring run of band 1 with the ff models at 0 C and 0.7 V
(at 2.71 ns, node RING_EN). Newton failed there all the way down to a 1e-23 s step and failed the
same way under gear, so it is a bad point of the trajectory that a finer step happens to miss. A tighter `chgtol` (1e-16) also got past it, by luck rather than as a
cure.

Gmin stepping was dropped because it helped in no case that we ran. At ss, 0 C both gmin methods failed and source
stepping found the point after 1700 iterations, and elsewhere it took about ten times the
iterations of source stepping. Source stepping alone, with the 1 Tohm shunts kept, reached the
same operating point within 0.2 mV on every node at tt, ss and ff, 0 and 105 C (scratch copies of
the exit deck, bands 3 to 12, N = 16 to 28, operating point only, every corner's models at 0.7 V
rather than at its own supply). The after runs below solve it at each corner's own supply.

## Before and after at tt, 0 C

Both runs are `signoff sim signoff/pll.toml exit --corner tt --at temp=0` from the root of this
repository, schematic. The offset is the first CK_i edge against the REF edge one period after the
release (CK_i late positive), and the first UP pulse is the first after PD_EN rises.

| figure | N = 16 | N = 20 | N = 24 | N = 28 |
|---|---|---|---|---|
| band | 7 / 7 | 10 / 10 | 11 / 11 | 12 / 12 |
| ring (GHz) | 3.8722 / 3.8713 | 5.2654 / 5.2639 | 5.9400 / 5.9370 | 6.8322 / 6.8313 |
| offset (ps) | -47.14 / -47.21 | 15.97 / 16.35 | 29.25 / 28.96 | 46.98 / 47.60 |
| first UP pulse (ns) | 0.9982 / 0.9983 | 0.9771 / 0.9779 | 1.0528 / 1.0530 | 1.0841 / 1.0856 |
| both halves | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| window charge (fC) | -2.525 / -2.591 | 1.714 / 1.727 | 2.636 / 2.550 | 3.838 / 3.892 |
| lead (ps) | 46.24 / 46.54 | -16.91 / -17.33 | -30.79 / -30.10 | -48.66 / -49.40 |

Each cell is before (commit d452bab) / after (commit 78b83a9). The bench's cpu_s was 347.6 s
before and 203.1 s after. The next commit only corrects a comment.

The figures agree within the steps' own numerical error. To size it we ran the N = 16 pair of
decks by hand at 1.333 ps (scratch, tt, 0 C): offset -47.57 ps, first UP pulse 0.9971 ns, charge
-2.575 fC. The 2.667 ps run is 0.4 ps, 1.1 ps and 0.05 fC from that, and the changes above are at
most 0.62 ps in the offset, 1.5 ps in the UP pulse and 0.09 fC in the charge. The ring frequencies
moved by at most 0.05 %, which picks the same bands. No limit is near these differences (100 ps
and 1.2 ns).

## What the CPU figures mean

The machine is shared, and CPU seconds move with its load. The ten band probes are the same decks
in both runs and took 33.6 s before and 20.9 s after, so most of the drop in cpu_s above comes from
a quieter machine. The iteration counts do not depend on the load. From the exit decks run by hand
with `rusage all` at tt, 0 C:

| deck | time points | iterations, operating point included |
|---|---|---|
| N = 16 (band 7), 2.667 ps, gmin stepping | 3784 | 14630 |
| N = 16 (band 7), 3.2 ps, source stepping | 3167 | 11382 |
| N = 28 (band 12), 2.667 ps, gmin stepping | 3760 | 16111 |
| N = 28 (band 12), 2.926 ps, source stepping | 3435 | 13272 |

This is 18 to 22 % off every exit deck, and 15 to 20 % off each ring run below 6.25 GHz. A step of
a fiftieth of the period with no cap would take 48 % off the deck at N = 16 (1986 time points at
5.16 ps), but it is the setting that stops at ff, 0 C.

## Other conditions

The after runs are `signoff sim signoff/pll.toml exit --corner C --at temp=T` on commit 78b83a9
(the decks are the same on 3e07073), schematic. The before runs are those on commit bbae5d8, the
same circuit and decks as d452bab. Each offset cell is before / after in ps, with the band, which
was the same in both.

| condition | N = 16 | N = 20 | N = 24 | N = 28 | first UP pulse, before / after | cpu_s, before / after |
|---|---|---|---|---|---|---|
| ff, 0 C | -72.0 / -71.98 (band 1) | -16.6 / -15.83 (band 5) | 19.3 / 19.72 (band 8) | 31.2 / 30.75 (band 9) | 0.953 to 1.082 / 0.954 to 1.082 ns | 415 / 274.6 |
| ss, 105 C | 3.2 / 3.29 (band 11) | 29.5 / 29.86 (band 12) | 43.0 / 43.23 (band 13) | 63.7 / 63.62 (band 14) | 0.985 to 1.083 / 0.985 to 1.084 ns | 381 / 219.8 |

Every first window set both flops in every run. The exit deck of band 1 at ff, 0 C, the band of
the old stop, ran at the 3.2 ps cap and finished. In the after run at ff, 0 C the four exit decks
took 56.0 to 59.3 s each, the ring runs 12.3 s together and the ten probes 32.4 s, so that run was
on a busy machine again.

## Ring runs and band search

In the model bench every exit deck is preceded by the band search and by a free-running ring run
that sets REF. Both used the same ring deck (`benches/decks/restart_ring.sp`), the search's probes
at 2.667 ps for 4.1 ns and the ring run at the exit's step for 5.1 ns, so each ratio's band ran
twice. The exit decks themselves simulate little beyond their figures (see "What the exit decks
keep" below), so this cut is in the ring runs.

| item | before (5e10cba) | after (cc618e0) |
|---|---|---|
| band probe | 4.1 ns at 2.667 ps, frequency over 2 to 4 ns | 5.1 ns at 3.2 ps, frequency over 3 to 5 ns, which is the exit's ring run below 6.25 GHz |
| ring run that sets REF | one a ratio at the exit's step | the chosen band's probe below 6.25 GHz, a run of its own above (M = 7) and in the whole-loop bench's step |
| band search | binary search from the bands already probed | the same search, started from the two bands around the target in the tuning staircase at VDD/2, run side by side |

The search is now `band_nearest` of `benches/ngspice.sh`, which the loop and detector benches
call with their own probe. Given the exit's probe and the bands already read, it makes the same
decisions as the exit's former copy. Run alone at tt, 0 C on the scripts of cdff8d5 and 382595e,
both picked bands 7, 10, 11 and 12 over the same ten probes in the same order (8, 4, 6, 7, 12, 10,
9, 11, 14, 13), and the loop bench's search picked band 12 for 7 GHz over bands 8, 12, 14 and 13
in both.

The staircase runs another netlist of the ring, which runs within 0.3 % of the exit's, so it
only chooses the first two probes. When they bracket the target the search ends there, and
otherwise it goes on from them. At tt, 0 C the search took bands 7 to 13, seven probes instead of
ten.

The whole-loop bench's step has no search and runs its own ring run, as before. Its
characterisation (`characterise.sh --step 12 16 7` at tt, 0 C, run alone on the scripts of cdff8d5
and e04b3e1) printed the same parameters to the last digit.

### Before and after at tt, 0 C

Each cell is before (commit 5e10cba) / after (commit cc618e0), from the model bench.

| figure | N = 16 | N = 20 | N = 24 | N = 28 |
|---|---|---|---|---|
| band | 7 / 7 | 10 / 10 | 11 / 11 | 12 / 12 |
| ring (GHz) | 3.8713 / 3.8713 | 5.2639 / 5.2639 | 5.9370 / 5.9370 | 6.8313 / 6.8313 |
| offset (ps) | -47.21 / -47.21 | 16.35 / 16.35 | 28.96 / 28.96 | 47.60 / 47.46 |
| first UP pulse (ns) | 0.9983 / 0.9983 | 0.9779 / 0.9779 | 1.0530 / 1.0530 | 1.0856 / 1.0856 |
| both halves | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| window charge (fC) | -2.591 / -2.591 | 1.727 / 1.727 | 2.550 / 2.550 | 3.892 / 3.913 |
| lead (ps) | 46.54 / 46.54 | -17.33 / -17.33 | -30.10 / -30.10 | -49.40 / -49.59 |

At N = 16 to 24 the exit decks are the same as before and REF comes from the same run under
another name, so every figure is the same to the last digit. At N = 28 the ring run's step is a
fiftieth of the period from the probe, whose frequency moved by 0.1 % with its own step and
window, and so the step went from 2.926 to 2.929 ps. The figures moved by that step's numerical
error, which is 0.5 to 0.7 ps in the offset against a run at half the step (next section).

Of the loop model's outputs only the exit's offset and the first window's charge on C1 at N = 28
moved (0.219 to 0.227 fC), and relock at N = 28 stayed the same.

| decks | runs, before / after | iterations | time points | cpu_s |
|---|---|---|---|---|
| band probes | 10 / 7 | 55781 / 42267 | 15520 / 11277 | 22.9 / 32.3 |
| ring runs for REF | 4 / 1 | 24554 / 6819 | 6592 / 1757 | 9.0 / 4.2 |
| exit decks | 4 / 4 | 47855 / 47942 | 12664 / 12662 | 140.2 / 257.3 |
| whole bench (`char_cpu_s`, `cpu_s`) | | | | 532.1, 699.6 / 822.6, 1043.0 |

The ring runs took 39 % fewer iterations, and the exit decks as many as before. The CPU time rose
because the machine ran at a load of nearly 8 during the after run. The exit decks at N = 16 to
24, the same decks with the same 34,583 iterations, took 101.8 s before and 179.2 s after. At the
before run's cost per iteration (0.40 ms in the ring runs) the cut is about 12 s a condition, and
about 20 s at the deck times of the last fresh-clone CI run (about 4 s a ring run and 3 s a
probe), which is some 140 s over the bench's seven conditions.

### What the exit decks keep

An exit deck needs nearly all of its run. At N = 16, tt, 0 C the REF edge comes at 0.111 ns, the
release at 0.141 ns, the first CK_i edge (the offset) at 4.198 ns, PD_EN at 6.341 ns, the first
window's REF edge at 8.377 ns, CK_q at 9.360 ns, both flops clear at 9.399 ns, and the run ends at
9.966 ns. The window closes a quarter period after CK_i, and the measurement wants 0.2 ns of
settled pump after that. With CK_i 250 ps late, which the run is sized for, that comes 1.5 ns after
the window's REF edge, so a shorter run-out would save at most 0.1 ns, 1 % of the deck.

| lever | finding (tt, 0 C, by hand) | taken |
|---|---|---|
| operating point | 159 of the 11,382 iterations of the exit at N = 16, by source stepping | no |
| ring run's operating point | 236 of 5558 iterations by gmin stepping, against 76 by source stepping with the same frequency to seven digits (band 7), under 1 s a condition | no |
| KLU | already used by both decks | |
| `option bypass=1` | the same 11,382 iterations and the same 30 s of device load, since the compact model is loaded through OSDI | no |
| a fortieth of the period at M = 7 | figures as close to a half-step run as at a fiftieth (below), one ring run and 6.5 % of the exit deck less, about 5 s a condition | no |
| larger step in the low bands | the ring run stops near 4.5 ps (below) | no |

The device load goes with the number of transistors. The exit deck holds 732 (161 in the bias and
288 in the detector and pump), the ring run 97, and an iteration of the exit deck costs 7.5 times
as much. The bias is static and the pump idles until PD_EN, but both belong to the circuit under
test, so they stay.

A fortieth of the period would run M = 7 at the 3.2 ps cap, so its probe would serve as its ring
run too. The exit at M = 7 (band 12), tt, 0 C, run by hand with the ring run at the same step:

| step | ring (GHz) | offset (ps) | first UP pulse (ns) | window charge (fC) | lead (ps) | iterations |
|---|---|---|---|---|---|---|
| 2.926 ps, a fiftieth (5e10cba) | 6.8313 | 47.60 | 1.0856 | 3.892 | -49.40 | 13272 |
| 3.2 ps, a fortieth | 6.8290 | 47.62 | 1.0857 | 3.858 | -49.33 | 12405 |
| 1.464 ps, for reference | 6.8386 | 46.93 | 1.0831 | 3.834 | -48.84 | 22820 |

Both steps are within 0.7 ps of the reference in the offset and the lead, 2.6 ps in the UP pulse
and 0.06 fC in the charge. The ring's frequency is a figure in its own right, though, and a
fiftieth of the period is the least step that the project takes for a frequency, so the step
stays a fiftieth.

The ring run of band 1 at ff, 0 C (0.735 V), the band and corner of the earlier stop, ran through
at 3.2, 3.6, 4.0 and 4.4 ps and stopped on a time step too small at 4.8 ps (at 0.63 ns, node
RING_EN). The stop is thus near 4.5 ps at whatever point of the run it falls, and a cap above 3.2 ps
would leave too little margin at the corners and temperatures where it was not tried.

### Other conditions

The after runs at ss, 105 C and ff, 0 C, schematic. Each offset cell gives the band in parentheses.

| condition | N = 16 (ps) | N = 20 (ps) | N = 24 (ps) | N = 28 (ps) | first UP pulse | probes, ring runs | iterations of probes and ring runs, of exit decks | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss, 105 C | 3.29 (11) | 29.86 (12) | 43.23 (13) | 63.85 (14) | 0.985 to 1.084 ns | 5, 1 | 35341, 46106 | 859.6 |
| ff, 0 C | -71.98 (1) | -15.83 (5) | 19.72 (8) | 31.32 (9) | 0.954 to 1.083 ns | 8, 1 | 55694, 48882 | 915.0 |

Every exit row was met, and every first window set both flops. The bands and the offsets at N = 16
to 24 are those of the exit bench's after runs in "Other conditions" above. At N = 28 the step
came from the new probe, and the offset moved by 0.2 ps at ss, 105 C and 0.6 ps at ff, 0 C. At
ff, 0 C the exit at N = 16 and its probe ran band 1, the band of the old stop, at 3.2 ps and
finished, and the staircase's brackets were right for every ratio, so the search took no probe
beyond them.

### Runs

| run | command | commit |
|---|---|---|
| before, tt, 0 C | `CHAR_JOBS=2 signoff sim signoff/pll.toml model --corner tt --at temp=0 -j 1` | 5e10cba |
| after, tt, 0 C | the same | cc618e0 |
| after, ss, 105 C | `CHAR_JOBS=2 signoff sim signoff/pll.toml model --corner ss --at temp=105 -j 1` | e04b3e1 |
| after, ff, 0 C | `CHAR_JOBS=2 signoff sim signoff/pll.toml model --corner ff --at temp=0 -j 1` | e04b3e1 |

Each ran with its own `--out` folder, schematic. Commit e04b3e1 differs from cc618e0 only in a
comment, and 5e10cba is cdff8d5 with `rusage all` in the ring and exit decks, which prints
ngspice's counts into each log and changes no figure. The by-hand runs are the bench's decks,
written in a scratch folder with one setting changed. The bench at tt, 25 C and a fresh-clone CI
run were not run for this section.
