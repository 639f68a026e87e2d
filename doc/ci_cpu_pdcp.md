# CPU of the detector-and-pump bench

The detector-and-pump bench runs one lock deck (`benches/decks/pdcp_lock.sp`) for each of the
five points (bottom, mid and top of the control window at code 16, and codes 0 and 31 at VDD/2)
without mismatch and at each of the 20 seeds, 105 runs at every corner. Each run starts from
nodesets that one earlier deck takes from the operating points without mismatch. At ss the bench
also finds the band nearest 7 GHz, measures its gain and runs the spur deck.

The bench prints ngspice's own counts for the operating-point deck and the 105 lock runs
(`op_iterations`, `lock_iterations` and `lock_points`). The machine here is shared, and an
unchanged deck took up to 30 % more CPU from one run to the next, so these counts are the better
measure of a cut. Device evaluation of the detector, pump and bias is about seven eighths of a
lock run's CPU (matrix load 3.67 of 4.19 s in a hand run with `rusage all`), so the CPU follows
the iterations times the devices loaded in each.

## What a lock run simulates

Each run is one detector cycle from the point's operating point. PD_EN rises at 0.1 ns, REF at
0.6 ns, CK_i at 1.1 ns and CK_q at 2.1 ns. The measurement integrates the pump current from
0.3 ns before REF to the end of the run, which must come at least 0.4 ns after CK_q with the
pumps off for its last 0.1 ns. The step limit is 5 ps, and nearly every step is at that limit
(614 time points for 2.9 ns), with about 2.3 Newton iterations a point. The operating point of a
lock run takes about 7 iterations from its nodesets.

## Where the CPU went

Before the cuts below, at tt, 25 C, on commit 537c87b (`signoff sim signoff/pll.toml pdcp
--corner tt`, schematic), and at ss, 105 C on commit cdff8d5 (`--corner ss`, which prints no
counts yet):

| deck | tt, 25 C | ss, 105 C |
|---|---|---|
| operating points of the five points, from scratch | 10,017 iterations, 57.7 s | 14.1 s |
| 105 lock runs | 146,243 iterations, 64,470 points, 706.8 s | 618.1 s |
| band search (bands 8, 12, 13 and 14) and gain | | 46.8 s |
| spur deck | | 57.4 s |
| `cpu_s` of the bench | 764.5 s | 736.4 s |

The operating-point deck of the cdff8d5 run at tt took 28.5 s in a hand run. From scratch, ngspice
went through dynamic gmin stepping at each point (about 1,700 iterations), and at the top of the
window that failed, as did true gmin stepping, before source stepping found the point. A hand
run of the spur deck gave 11,875 iterations, 788 of them for its operating point, over 4,958
time points.

## Cuts

Three cuts are in the bench. None of them touches `pdcp_lock.sp`, which the model bench's noise
estimate also reads.

The bench leaves the stopped ring out of its own decks (`lock_deck` drops the `xring` line).
VCTRL is held by a source there, so the ring's gates draw nothing through Vpump and the ring
cannot change any figure, but its 52 devices were loaded in every Newton iteration. This
takes the circuit from 1,915 to 1,755 equations. A 0.8 ns lock run (seed 5, mid) under callgrind
executed 8.21e9 instructions with the ring and 7.48e9 without it, 9 % fewer, in the same 447
iterations. The spur deck keeps the ring, because VCTRL is free there.

The operating-point deck asks for source stepping ahead of gmin stepping (`option gminsteps=0`),
which finds all five points in 976 iterations at tt and 1,666 at ss instead of 10,017. Note that
the disabled FD block has two stable states at the operating point. Its samplers and busy latch
used to come out with SI and SQ high at four of the five points at tt (low at top) and at all
five at ss, and source stepping leaves them low at every point. The lock runs keep the state of
their nodesets, and that state reaches the pump only through the shared bias and the load on
REF. This moved the lock point of seed 5 at mid by 0.010 ps at tt, every other point by less
than 0.005 ps, and `iup_mid_ua` at ss by one count in its last digit.

Each lock run now ends at 2.55 ns, 0.45 ns after CK_q, instead of 2.9 ns. The charge counts the
pump current up to the end of the run, but after the reset that current only alternates by about
0.12 uA from one step to the next (the trapezoidal rule on the measuring source) and averages
about 1 nA. The 0.35 ns left out hold well under 1 aC, or about 0.01 ps of lock point at code 0,
where the current is smallest.

## Before and after at tt, 25 C

The runs are `signoff sim signoff/pll.toml pdcp --corner tt` (schematic), before the cuts on
commit 537c87b and with the ring and the operating points changed on d6dbd04. The shorter runs
of a2e735b are from `signoff sim signoff/pll.toml pdcp --corner tt,ss,ff -j 1`, which ran the
three corners one after the other.

| row or figure | limit | 537c87b | d6dbd04 | a2e735b |
|---|---|---|---|---|
| `static_phase_error` (`spe_ps`, worst seed 20 at top) | at most 50 ps | 18.82 ps | 18.82 ps | 18.82 ps |
| `mismatch_seeds` | at least 20 | 20 | 20 | 20 |
| `mismatch_sigma` | at least 15 mV | 15 mV | 15 mV | 15 mV |
| `lock_mid_ps` (no mismatch) | | 5.06 ps | 5.06 ps | 5.06 ps |
| `lock_code0_ps` (no mismatch) | | 6.83 ps | 6.83 ps | 6.84 ps |
| `skew_code0_ps` | | 8.38 ps | 8.38 ps | 8.39 ps |
| `skew_top_ps` | | 6.37 ps | 6.37 ps | 6.38 ps |
| `code_lock_max_ps` | | 25.84 ps | 25.84 ps | 25.85 ps |
| `iup_mid_ua` and `idn_mid_ua` | | 73.279 and 73.323 uA | 73.279 and 73.323 uA | 73.279 and 73.323 uA |
| `ratio_sigma_pct` | | 0.810 % | 0.810 % | 0.810 % |
| `op_iterations` | | 10,017 | 976 | 976 |
| `lock_iterations` | | 146,243 | 145,518 | 130,818 |
| `lock_points` | | 64,470 | 64,470 | 57,120 |
| CPU of the operating-point deck | | 57.7 s | 3.5 s | 2.9 s |
| CPU of the 105 lock runs | | 706.8 s | 552.2 s | 483.4 s |
| `cpu_s` of the bench | | 764.5 s | 555.8 s | 486.3 s |

Every other figure that the bench prints agrees to the last digit. The shorter runs moved four
figures by one count in their last digit, each by 0.01 ps. The largest change of any of the 105
lock points was 0.014 ps (seed 1, code 0), and of any cycle's charge 0.6 aC, which is the
current's last half step and what little it averages after the reset. The ring and the
operating points moved the lock points by at most 0.010 ps, as above.

The lock runs have 11 % fewer time points and 10 % fewer iterations, and without the ring each
iteration executes 9 % fewer instructions. The operating-point deck has a tenth of its
iterations. These runs shared the machine with other runs (load average 5 to 17
on 8 cores), so the 36 % fall in `cpu_s` overstates the cut. From the
counts we expect the lock runs to take about 0.81 of their CPU before (0.89 x 0.91) and the
bench about 0.77 at tt.

## Spur at ss, 105 C

The spur rows are measured at ss alone. The runs are `signoff sim signoff/pll.toml pdcp --corner
ss` (schematic) on commits cdff8d5 (before the cuts) and d6dbd04, and the three-corner run of
a2e735b.

| row or figure | limit | cdff8d5 | d6dbd04 | a2e735b |
|---|---|---|---|---|
| `spur` and `spur_stretch` (`spur_dbc`) | at most -32 and -38 dBc | -51.94 dBc | -51.94 dBc | -51.94 dBc |
| `spur_ripple_uv` | | 83.629 uV | 83.629 uV | 83.628 uV |
| `spur_drift_mv_per_us` | | 1.9831 | 1.9831 | 1.9886 |
| `spur_offset_ps` (worst seed 20) | | 22.91 ps | 22.91 ps | 22.92 ps |
| `static_phase_error` (`spe_ps`) | at most 50 ps | 23.27 ps | 23.27 ps | 23.27 ps |
| `mismatch_seeds` | at least 20 | 20 | 20 | 20 |
| `mismatch_sigma` | at least 15 mV | 15 mV | 15 mV | 15 mV |
| `iup_mid_ua` | | 76.013 uA | 76.014 uA | 76.014 uA |
| `op_iterations` | | | 1,666 | 1,666 |
| `lock_iterations` | | | 146,926 | 132,226 |
| CPU of the operating-point deck | | 14.1 s | 4.4 s | 4.6 s |
| CPU of the 105 lock runs | | 618.1 s | 592.7 s | 544.5 s |
| CPU of the band search, gain and spur runs (unchanged) | | 104.2 s | 83.2 s | 78.3 s |
| `cpu_s` of the bench | | 736.4 s | 680.3 s | 627.4 s |

The spur deck and its ring runs are unchanged, and they read only the worst seed's lock offset
from the lock runs, which moved by 0.01 ps with the shorter runs. The ripple moved by 0.001 uV
and the drift, which no row reads, by 0.006 mV/us with it. The largest change of a lock point at
ss was 0.014 ps (seed 1, code 0). After rounding to two decimals, four of the printed lock
figures moved by 0.01 ps and `skew_code0_ps` by 0.02 ps (9.51 to 9.53 ps). The lock runs have
10 % fewer iterations here as well.

## ff, 0 C

On commit a2e735b, the three-corner run (schematic) gave at ff `static_phase_error` 16.56 ps
(seed 1, at most 50 ps), 20 seeds and a sigma of 15 mV, all met, as on b738001. The operating points took 1,409 iterations and the lock runs
130,393 over 57,120 points, and `cpu_s` was 488.0 s.

## Tried and not kept

- Shifting every edge of a lock run 80 ps earlier, by `alter` in the bench, saved 16 of the 614
  points (2.6 %) with the same lock point to 1e-5 ps in a hand run (seed 5, mid). It would copy
  the deck's source timing into the bench script for little, and it is close to the withdrawn
  clock shift below, so it was left out.
- A longer first Newton attempt (`itl1=400`) did not converge either, and the deck then took
  12,117 iterations.
- The step limit stays at 5 ps. At 10 ps the REF edges end in "Timestep too small", and at 7 ps
  the lock points at ss moved by up to 0.45 ps. Starting the other four operating points from
  the nodesets of the mid point still went through gmin stepping (about 1,400 iterations each).

## Withdrawn cut of the lock deck

An earlier cut (b738001) changed `pdcp_lock.sp` itself. REF rose at 0.46 ns, the run ended at
2.4 ns and the stopped ring was taken out of the deck. On the bench it kept every lock point within
0.017 ps of the runs of 99e32a1 and cut `cpu_s` by 21 % at tt and 19 % at ss (tt: 688.6 to
541.2 s, ss: 927.4 to 750.3 s, spur -50.87 dBc on both), and at ff, 0 C it gave
`static_phase_error` 16.56 ps.

The cut was withdrawn before it landed. The model bench's jitter estimate at tt, 25 C runs the
same deck and then solves its own noise decks, which hold the stopped ring, from its nodes.
Without the ring's nodes (053f18a) both flops came out low at the point inside the window, and
the estimate stopped with "a detector flop is in the wrong state at a noise point"
(fresh-clone `.ci/run` of 6060f1e). With the ring back, the clocks 0.15 ns earlier (2b5edd3) put
REF ahead of the 0.5 ns from which the estimate reads the flops' edges, and it stopped with "no
rising edge after 0.500000 ns" (`signoff sim` model run at tt, 25 C of 0463a6a). The cuts above
leave the deck and its timing as they are and change only what the bench itself runs.
