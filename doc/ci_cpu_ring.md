# CPU of the ring bench

The ring bench runs three tuning decks (`benches/decks/char_ring.sp`, bands 15 to 11, 10 to 6 and
5 to 0) and the FD beat deck (`benches/decks/fd_beat.sp`). The tuning decks take about five
sixths of its CPU, and we left them as they are. What they simulate is set by limits that earlier
runs found:

- The step is a fiftieth of the fastest period of the band before, the least that the project
  takes for a frequency, and at most 3 ps, because band 0 stopped on PB with a 5 ps step at ff,
  0 C (Design failures, Step stopped on PB).
- The settling times ahead of the five windows (1.0, 0.7, 1.0, 1.5 and 2.5 ns) are longer than
  the characterisation's, because at ss, 105 C the halves of the third point differed by
  0.19 % with those.
- Each window holds 5.5 periods of the band's slowest point, so that four whole periods fall
  inside it, with a margin of 1.3 on the step from the band before. At tt, 0 C that step reaches
  1.19 between bands 14 and 15, so the margin has little to give.

## Where the CPU goes

We ran the four decks of the bench's run at tt, 0 C again by hand with `rusage all` (the decks
that `signoff sim signoff/pll.toml ring --corner tt,ss,ff --at temp=0,105 -j 1` with RING_JOBS=2
wrote on commit 5f91804, schematic):

| deck | bands | time points | iterations | CPU by hand | CPU in the bench |
|---|---|---|---|---|---|
| `ring_a` | 15 to 11 | 35,317 | 121,055 | 54.6 s | 50.1 s |
| `ring_b` | 10 to 6 | 31,370 | 105,672 | 52.3 s | 48.6 s |
| `ring_c` | 5 to 0 | 45,317 | 145,334 | 69.5 s | 62.9 s |
| `fd_beat` | | 6,682 | 15,897 (1,701 for the operating point) | 25.2 s | 27.3 s |

The tuning decks solve only 259 equations, but the ring runs the whole time, so the step stays
near a fiftieth of a period and each point takes 3.2 to 3.4 iterations. Device evaluation is 94 %
of their time. Settling takes 6.7 ns of every band's run and the five windows the rest, so in
bands 11 to 15 settling is about half to two thirds of the points.

The first band of each deck costs more than the others, because its window (sized at ss, 0 C)
and its step are the same at every corner, where the bands after it take both from the band
before. At tt, 0 C band 15 took 10,511 points against 6,922 for band 14, and band 10 took 8,824
against 5,131 for band 9. All in all that is about 8,300 points, or 7 % of the tuning decks.
Sizing the first window and step by corner would change the first band's points in their last
digits, because both set where and how finely its periods are measured, and it would need a run
at all six conditions, so we left it.
The FD beat's operating point takes 11 % of its iterations, but the model bench's
characterisation runs the same deck and reads the samplers from it, so we left it too.

## The FD beat

The beat used to raise FD_EN on the third falling REF edge, 11 ns into the run, and slipped
14 ns later. Nothing before FD_EN reaches the pump, because EN low parks it and clears the
sample history. FD_EN now rises on the first falling REF edge, at 3.5 ns, and CK_i starts two
REF cycles further along the beat, so the slip still comes on the fifth REF edge after FD_EN.
The run is 24.5 ns long instead of 32 ns, and the window that must hold exactly one DN pulse is
still the 20 ns after FD_EN. The characterisation of the model bench runs the same deck and
reads the same window from its log.

## Before and after at tt, 0 C

Both runs are `signoff sim signoff/pll.toml ring --corner tt --at temp=0` with RING_JOBS=2
(schematic). The before run is on commit 99e32a1 and the after run on commit b738001.

| row or figure | limit | before (99e32a1) | after (b738001) |
|---|---|---|---|
| `range_low` (`fmin_ghz`) | at most 4 GHz | 1.9144 GHz | 1.9144 GHz |
| `range_high` (`fmax_ghz`) | at least 7 GHz | 12.8081 GHz | 12.8081 GHz |
| `band_overlap` (`overlap_pct`) | at least 10 % | 60.65 % | 60.65 % |
| `fd_step` (`fd_step_max_pct`) | at most 1.5 % | 0.605 % | 0.605 % |
| `fd_charge_pc` | | -0.36705 pC | -0.36705 pC |
| `settle_err_max_pct` | at most 0.2 % (bench check) | 0.0495 % | 0.0495 % |
| time points of the FD beat | | 6683 | 5121 |
| CPU of the FD beat | | 23.8 s | 26.4 s |
| CPU of the three tuning decks (unchanged) | | 132.4 s | 168.5 s |
| `cpu_s` of the bench | | 156.3 s | 195.2 s |

Every figure agrees to the last printed digit. The machine was shared with other runs (load
average 8 to 12 on 8 cores), and the unchanged tuning decks took 27 % more CPU in the second
run, so the bench's `cpu_s` says nothing about the cut. The FD beat has 23 % fewer time
points. Run side by side by hand (`ngspice -b`, the same load on both), the beat took 30.3 s as
on 99e32a1 and 26.3 s as on b738001, a saving of about 3 % of the bench.

## Other corners

On commit b738001, `signoff sim signoff/pll.toml ring` with RING_JOBS=2 gave these figures
(schematic):

| row or figure | ss, 105 C | ff, 0 C |
|---|---|---|
| `range_low` | 1.2224 GHz | 2.9815 GHz |
| `range_high` | 9.9817 GHz | 14.7357 GHz |
| `band_overlap` | 52.84 % | 69.20 % |
| `fd_step` | 0.536 % | 0.860 % |
| `fd_charge_pc` | -0.39666 pC | -0.46393 pC |
| `settle_err_max_pct` | 0.1010 % | 0.0617 % |
| `cpu_s` of the bench | 186.3 s | 199.6 s |

Every row is met at both, and the FD comparator fired exactly one DN pulse in its window.

## Six conditions on 5f91804

The run above gave these figures (schematic), and every row is met:

| row or figure | limit | tt, 0 C | tt, 105 C | ss, 0 C | ss, 105 C | ff, 0 C | ff, 105 C |
|---|---|---|---|---|---|---|---|
| `range_low` (`fmin_ghz`) | at most 4 GHz | 1.9150 | 1.9204 | 1.2173 | 1.2226 | 2.9839 | 2.9768 |
| `range_high` (`fmax_ghz`) | at least 7 GHz | 12.8345 | 11.9438 | 10.6790 | 10.0020 | 14.7656 | 13.6865 |
| `band_overlap` (`overlap_pct`) | at least 10 % | 60.50 | 58.57 | 52.31 | 52.77 | 69.08 | 66.00 |
| `fd_step` (`fd_step_max_pct`) | at most 1.5 % | 0.604 | 0.702 | 0.459 | 0.537 | 0.859 | 0.991 |
| `settle_err_max_pct` | at most 0.2 % (bench check) | 0.0588 | 0.0268 | 0.0991 | 0.0906 | 0.0618 | 0.0468 |
| CPU of the tuning decks | | 161.5 s | 151.9 s | 175.0 s | 179.3 s | 144.8 s | 142.0 s |
| CPU of the FD beat | | 27.3 s | 22.4 s | 23.9 s | 22.7 s | 23.7 s | 27.9 s |
| `cpu_s` of the bench | | 188.8 s | 174.3 s | 198.9 s | 202.0 s | 168.6 s | 169.9 s |

The bench is as on 99e32a1, and the figures differ from the tables above because the ring has
changed since. The machine was shared (load average 5 to 17 on 8 cores).

## Withdrawn

The shorter beat was withdrawn before it landed. The model bench's characterisation reads the
samplers' delay from the same run, and on the beat of b738001 the bench gave no figures at any
of tt, ss and ff, 0 and 105 C (`signoff sim` model runs of 5bbd693), and the log read, at tt, 0 C,
ends with "SI or SQ never changes after a REF edge". The samplers are held clear until FD_EN
rises, which is the likely cause, as the run then gives them none of the REF edges that the
figure reads.
The deck is back as on 99e32a1, and the ring bench keeps the before column's CPU.
