# Attempt 1 on the mismatch at ff, 0 C with the passives at 1.2: longer stacks and a larger pair

At ff, 0 C with rfactor and cfactor 1.2 the model bench's 20 seeds gave sigma(Icp) 4.01 % and
sigma(Idn/Iup) 1.09 % at code 16, against the plan's 4 % and 1 % (`make crossings`, model_ff_passives
on 4569a19). The bias makes IB about T/R, so with R at 1.2 every copy of IB runs nearer weak
inversion and its share of the spread grows. The largest terms were the bias's own pMOS diode and
nMOS pair (about 2 % of Icp each), the copies from IB to the UP sources (1.0 to 1.4 %) and, for
Idn/Iup, the DN and UP replicas and sources (0.36 to 0.60 %). The sources sit in moderate
inversion, where a wider stack barely helps, so this attempt made the stacks longer at the same
density, which keeps VSG, NB and the headroom, and made the bias's pair larger.

| devices | as built (4569a19) | attempt 1 (ccf92bb, 9b56475) |
|---|---|---|
| Nn1 and Nn2 in pll_bias, beta-multiplier pair | 96 and 768 fins, two in series | 384 and 3072 fins, two in series |
| Nsu, UP source | 256 fins, 16 in series | 384 fins, 24 in series |
| Nru, UP replica | 128 fins, 16 in series | 192 fins, 24 in series |
| Npg, UP reference | 32 fins, 16 in series | 48 fins, 24 in series |
| Nsd, DN source | 100 fins, 16 in series | 150 fins, 24 in series |
| Nrd, DN replica | 50 fins, 16 in series | 75 fins, 24 in series |
| Nsdnon and Nsdnoff, DN steering | 48 fins | 96 fins |
| Nrdc, DN replica cascode | 24 fins | 48 fins |

Every other device of pll_qpdcp and pll_bias is as built. The circuit was committed on its own
branch in ccf92bb (devices) and 9b56475 (sizing comments), merged, and taken out again in 6060f1e.
The benches' decks were those of the time, with a 10 ns run after PDN in the bias start deck and no
shunt in the hold deck.

## Runs

The model bench at the crossing ran on 9b56475, one ngspice run at a time (model, blocks on the
schematic):

    RING_JOBS=1 CHAR_JOBS=1 NOISE_RING_JOBS=1 signoff sim signoff/pll.toml model --corner ff --at rfactor=1.2 --at cfactor=1.2 --at temp=0 -j 1

The other conditions of the table below came from `benches/characterise_seeds.sh` run alone on the
same netlists with the signoff settings of each condition written by hand (schematic). On e65ef23
that script gave the model bench's 4.01 % and 1.09 % exactly. Those command lines and folders were
not kept, so those figures can be traced only to the design failure notes of 5936382.

The model bench's failures at 0 C are from `signoff sim` model runs of 9c71282 at tt, ss and ff
(schematic). Their command lines and folders were not kept either. The design failure notes of
6060f1e (bias decks on the resized pump and bias) give what each run stopped on.

## Figures

| figure | plan or limit | as built | attempt 1 | run |
|---|---|---|---|---|
| sigma(Icp) at code 16, ff, 0 C, passives at 1.2 | 4 % | 4.01 % | 3.09 % (worst seed 15, -6.41 %) | model bench on 9b56475 |
| sigma(Idn/Iup) at code 16, same | 1 % | 1.09 % | 0.78 % (worst seed 19, 1.65 %) | same |
| bandwidth_low, same | >= 6 MHz | 7.59 MHz (seed 15) | 7.56 MHz (seed 12) | same |
| bandwidth_low_nominal, same | >= 6 MHz | 8.37 MHz | 8.26 MHz | same |
| bandwidth_high, same | <= 14 MHz | 10.71 MHz | 10.33 MHz | same |
| phase_margin, same | >= 55 deg | 64.87 deg | 65.2 deg | same |
| cold_lock, same | <= 10 us | 3.73 us | 3.73 us | same |
| cpu_s of that run | | | 849 | same |
| sigma(Icp) at tt, ss and ff, 0 C | 4 % | 3.71 to 3.72 % | 2.76 to 2.78 % | seeds' script alone, not kept |
| sigma(Idn/Iup) at tt, ss and ff, 0 C | 1 % | 0.89 to 0.91 % | 0.63 to 0.64 % | seeds' script alone, not kept |
| model bench at tt, 0 C | runs through | runs through | bias start still moving in the last fifth of its 10 ns run | model bench on 9c71282, not kept |
| model bench at ss, 0 C | runs through | runs through | hold deck's operating point failed on xbias.pg | same |
| model bench at ff, 0 C | runs through | runs through | bias start deck stopped, "Timestep too small" on xbias.ng at its 5 ps step limit | same |

The as-built figures at the crossing are those of `make crossings` on 4569a19 (`doc/crossings.md`
of that time), and those at the other conditions are the model bench's on the corners' own passives
(design failure notes, pump copy short at ss, 105 C with passives at 0.8).

## Why it was not adopted

It met both figures at the crossing with margin, but the model bench's characterisation failed at
all three 0 C conditions on the corners' own passives, so the circuit could not be signed off and
was taken out again. The failures were not traced then. Attempt 3 traces them: the slow start and the
stopped step control come from the larger pair, and the hold deck's failure at ss comes from the
longer pump stacks.
