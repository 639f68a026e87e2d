# CPU of the model bench

Nearly all of the model bench's CPU goes to ngspice. At every condition the characterisation runs
about twenty decks of the blocks (schematic), at 0 and 105 C the 20 mismatch seeds add four short
decks a seed, and at tt, 25 C the noise runs are added. The loop model itself takes about 2 s a
run, 21 runs at a condition with seeds.

The figures below are from runs at tt, 0 C. The machine ran other work beside them (a load of
about 8 on 8 cores), and the same unchanged deck took up to 48 % more CPU from one run to the
next (the VMID deck, 19.8 s and 29.4 s). A deck's Newton iterations do not depend on the load, so
every cut is also given by ngspice's own count (`rusage all`) from the old and new decks run one
after the other by hand at tt, 0 C. There an iteration cost 2.0 to 2.6 ms in the pump decks and
4.1 ms in the bias start deck, whose netlist holds the ring and both pumps as loads.

## Where it goes

Run A (commit ad7114d, before the cuts), tt, 0 C:

| part | decks | cpu_s |
|---|---|---|
| ring tuning staircase | ring_a, ring_b, ring_c | 96.7 |
| detector and pump | pump_0 to pump_31 | 137.1 |
| bias start, VMID settling, hold leakage | bias_start, vmid, hold | 103.7 |
| FD beat and samplers | fd_beat | 30.8 |
| dividers at M = 4 to 7 | divider_4 to divider_7 | 98.4 |
| standby exit, free-running rings | exit_m4_ring to exit_m7_ring | 53.8 |
| standby exit | exit_m4 to exit_m7 | 281.3 |
| mismatch seeds, ngspice | 21 x (fd, pump at codes 8, 16, 24) | 197.7 |
| mismatch seeds, loop model | 20 runs | 36.5 |
| loop model, nominal | 1 run | 1.5 |
| whole bench (`cpu_s`) | | 1037.6 |

In every deck timed by hand the device load took over 85 % of the analysis time, so CPU follows
the number of Newton iterations. That is two to four a time point, plus 1300 to 1600 for every
operating point that needs gmin stepping.

## Pump decks from one operating point

Each pump deck found two operating points by gmin stepping: one at VCTRL = VDD/2 only to read
VMID, then the transient's own with VCTRL at that VMID. Now one short deck at code 16 finds the
operating point once and prints VMID, and every pump deck takes that VMID and starts from that
point as nodesets. VMID is the same at codes 0, 16 and 31 to 0.1 uV, and it goes into the deck with
the same five digits as before. The code-16 deck then needs no gmin stepping. The other codes
still need it once, since the mirror of another code is too far from the code-16 point. The runs
at codes other than 16 also end at 2.7 ns instead of 3.3 ns, 0.2 ns after CK_q, the last edge
that the currents are read against, and the code-16 run ends at 20.1 ns instead of 20.5 ns, after
the last near-lock cycle's charge window (to 20.0 ns).

| deck | iterations before | after | time points before | after |
|---|---|---|---|---|
| pump_op (new) | | 1609 | | 0 |
| pump_0 | 4850 | 2656 | 700 | 574 |
| pump_8 | 4945 | 2656 | 700 | 574 |
| pump_16 | 32644 | 28925 | 13841 | 13574 |
| pump_24 | 4858 | 2657 | 700 | 574 |
| pump_31 | 4951 | 2661 | 700 | 574 |
| all | 52248 | 41164 | | |

The 11,084 iterations saved are about 25 s a condition. In the bench runs
the pump decks took 137.1 s (run A) and 154.0 s (run B), the second at a higher load, since the
unchanged ring decks took 29 % more in run B.

What the cut feeds, tt, 0 C (characterisation from the schematic, rows from the model):

| figure | run A | run B |
|---|---|---|
| pump.iup_a, codes 0, 8, 16, 24, 31 (uA) | 33.64964, 50.40450, 67.11919, 83.79665, 98.28756 | 33.64964, 50.40450, 67.11920, 83.79666, 98.28756 |
| pump.idn_a, same codes (uA) | 33.71034, 50.45207, 67.16022, 83.83493, 98.32372 | 33.71034, 50.45206, 67.16020, 83.83493, 98.32372 |
| pump.gain_a (uA) | -66.97285 | -66.97285 |
| pump.lock_s (ps) | 5.444845 | 5.444846 |
| pump.delay_s (ps) | 30.86986 | 30.86986 |
| bias.icp_r_v (mV) | 80.56765 | 80.56764 |
| bandwidth_low, worst seed (MHz) | 7.5127 | 7.5127 |
| bandwidth_high, worst seed (MHz) | 9.0497 | 9.0497 |
| phase_margin, worst seed (deg) | 66.928 | 66.928 |
| cold_lock, worst seed (us) | 3.3210 | 3.3210 |
| relock, worst seed (us) | 0.2960 | 0.2960 |
| bandwidth_low_nominal (MHz) | 8.1842 | 8.1842 |

The currents move in the seventh digit, which is the operating point's own tolerance. The only
row output that moved is the nominal settled offset at N = 24, 5.405 ps against 5.404 ps.

## Bias start at 5 ps steps

The run from PDN's release took steps of at most 2 ps over its 10 ns, about 5000 time points,
although only the start within the first nanosecond after the release needs short steps. The
limit is now 5 ps. The deck's note records 10 ps failing at ss, 105 C with R and C at 0.8. At 5 ps
the deck ran through there, at ss, 0 C with R and C at 1.2 and at ff, 0 C with R and C at 0.8 and
the wire loads doubled (by-hand runs of the deck, schematic), and its settling time moved by 0.7 ps
at ss, 105 C and by 0.9 ps at tt, 0 C.

| deck | iterations before | after | time points before | after |
|---|---|---|---|---|
| bias_start | 16579 | 10532 | 6524 | 3525 |

At 4.1 ms an iteration that is about 25 s a condition. The deck took 68.0 s in run A and 56.2 s in
run B.

| figure | run A | run B |
|---|---|---|
| bias.start_s (ns) | 1.310761 | 1.309907 |
| char_bias_start_ns | 1.311 | 1.310 |
| cold_lock, worst seed (us) | 3.3210 | 3.3210 |
| cold lock at N = 16, 20, 24, 28, nominal (us) | 2.993, 3.317, 2.421, 2.685 | 2.993, 3.317, 2.421, 2.685 |

The start is 0.9 ps shorter, below the row's resolution of 1 ns.

## Whole bench, runs A and B

| | run A | run B |
|---|---|---|
| char_cpu_s | 801.9 | 922.2 |
| seeds_cpu_s | 234.2 | 256.6 |
| cpu_s | 1037.6 | 1180.6 |

The two cuts save about 17,100 iterations, some 50 s a condition by the count above, or about
350 s over the bench's seven conditions. Run B still came out 143 s higher, because its unchanged
decks took 4 to 48 % more CPU than in run A (dividers 4 %, seed decks 8 %, exit decks 16 %, ring
29 %, VMID 48 %). The difference is the machine's load, not the cuts.

## Standby exit of each ratio

Run C is the same bench on the final exit circuit, with each ratio's exit in the band that the
exit bench picks (the free-running frequency at VDD/2 nearest 4M x 250 MHz, by the exit bench's
search over short ring runs). This is not a cut of the model bench. The exit decks are the exit
bench's own, which now run the free-running ring without the two later dividers, solve the
exit's operating point with KLU and 1 Tohm shunts and end 1.6 ns after the first window's REF
edge, and the search adds ten short ring runs a condition. At tt, 0 C the search picked bands 7, 10, 11 and 12
for N = 16, 20, 24 and 28, the same bands that runs A and B took from the tuning staircase.

| part | run A | run C |
|---|---|---|
| band search, 10 short ring runs | | 30.9 |
| standby exit, free-running rings | 53.8 | 11.1 |
| standby exit | 281.3 | 208.8 |
| char_cpu_s | 801.9 | 707.7 |
| seeds_cpu_s | 234.2 | 188.8 |
| cpu_s | 1037.6 | 898.1 |

What the exit feeds, tt, 0 C (offsets from the schematic, rows from the model):

| figure | run A | run C |
|---|---|---|
| exit offset at N = 16, band 7 (ps) | -110.92 | -47.14 |
| exit offset at N = 20, band 10 (ps) | -48.85 | 15.97 |
| exit offset at N = 24, band 11 (ps) | -36.41 | 29.25 |
| exit offset at N = 28, band 12 (ps) | -18.66 | 46.98 |
| relock at N = 16, nominal (us) | 0.280 | 0.216 |
| relock at N = 28, nominal (us) | 0.144 | 0.112 |
| relock, worst seed (us) | 0.296 (seed 15, N = 16) | 0.232 (seed 1, N = 16) |
| cold_lock, worst seed (us) | 3.321 | 3.361 |
| bandwidth_low, worst seed (MHz) | 7.5127 | 7.5091 |
| bandwidth_low_nominal (MHz) | 8.1842 | 8.1801 |

The offsets move by the exit circuit's common delay of RING_EN and DIV_RSTN. The bandwidth and
the cold lock move with the ring's bands, which run 0.03 to 0.3 % faster in the exit circuit's
ring netlist, and the cold lock also with the first window's charge after the preset start, which
is taken from the exit. The seed decks did not change, so their 45 s less is the machine's load.

## No standby exit at the typical corner's own 25 C

The bench runs at tt, 25 C for the jitter alone. Relock is judged at 105 C and the exit rows at 0
and 105 C, so at 25 C the characterisation now leaves out the exit decks of every ratio (the band
probes, the free-running rings and the four exit runs), and the loop model runs no relock there. A
parameter set may leave the exit out whole, and pll_model then gives no relock rows. A set that
holds part of the exit still fails, and at 0 and 105 C the bench still fails when pll_model prints
no relock figure.

| figure, tt, 25 C | run D (cdff8d5) | run E (4b9d6eb) |
|---|---|---|
| band, trim code and lock VCTRL at N = 28 | 12, 16, 0.3677 V | 12, 16, 0.3677 V |
| bw_min_mhz, pm_min_deg (nominal, model) | 8.5519 MHz, 67.074 deg | 8.5519 MHz, 67.074 deg |
| cold lock, worst N (model) | 3.2050 us | 3.2050 us |
| jitter_ps (model estimate) | 1.7466 ps | 1.7466 ps |
| relock, worst N (model; no row at 25 C) | 0.2040 us at N = 16 | not run |
| char_cpu_s | 743.1 s | 474.0 s |
| cpu_s of the bench | 1032.8 s | 770.2 s |

Run D is `signoff sim signoff/pll.toml model --corner tt` on cdff8d5, run E the same command on
4b9d6eb, which leaves the exit out at 25 C and also ran tt at 0 and 105 C beside it. Both
machines were shared with other runs, so the CPU figures compare only roughly.

## What stays

The other decks were left as they are, because each simulates what its figures need.

| deck | what sets its length |
|---|---|
| ring staircase | five points a band, each three periods of its slowest point after the head bias settles |
| pump at code 16 | 1.5 ps steps (2 ps stopped on "Timestep too small"), and four near-lock cycles of a whole reference period each for the gain line |
| dividers | two whole CK_i cycles after the first at the top of band 15, at a fiftieth of its period |
| FD beat | the slip must come with FD_EN settled and the samplers' history set, then one pulse of a reference period |
| VMID settling | the 801 ns curve that the model follows under PRESET |
| hold leakage | three operating points |
| seeds | already from nodesets of seed 0, and each a few hundred time points |

The exit's free-running run used to repeat, at 5.1 ns, the search's last short run of the same
deck in the same band. The search's probes are now those runs themselves ("CPU time of the standby
exit decks", section "Ring runs and band search"), and the exit rows read the model bench's
figures, so the exits run once a condition.

## Runs

| run | command | commit |
|---|---|---|
| A | `CHAR_JOBS=2 signoff sim signoff/pll.toml model --corner tt --at temp=0 -j 1` | ad7114d |
| B | `CHAR_JOBS=2 signoff sim signoff/pll.toml model --corner tt --at temp=0 -j 1` | 721ac85 |
| C | `CHAR_JOBS=1 signoff sim signoff/pll.toml model --corner tt,ss,ff --at temp=0,105 -j 2` | 19fae0b |

Each ran with its own `--out` folder. The iteration counts come from the decks of runs A and B
with `rusage all` added, run by hand with ngspice at tt, 0 C. The bench's condition at tt, 25 C,
which adds the noise runs and the jitter, was not run for this note, and neither was a fresh-clone
CI run, so the CI total is still the README's.
