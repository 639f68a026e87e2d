# Attempt 2 on the mismatch at ff, 0 C with the passives at 1.2: the longer pump stacks alone

Attempt 1 met both figures at the crossing, but the model bench's characterisation failed at tt, ss
and ff, 0 C with it. The bias's pair moves IB by its threshold offset over I x R, and I x R is
n kT/q ln 8 in weak inversion, so R does not change that share of the spread. In this attempt we
kept the pair as built and took only the pump side of attempt 1, to see whether the pump alone
clears the plan's figures and keeps the bias decks running.

| devices | as built (cdff8d5) | attempt 2 (01be892) |
|---|---|---|
| Nn1 and Nn2 in pll_bias, beta-multiplier pair | 96 and 768 fins, two in series | as built |
| Nsu, UP source | 256 fins, 16 in series | 384 fins, 24 in series |
| Nru, UP replica | 128 fins, 16 in series | 192 fins, 24 in series |
| Npg, UP reference | 32 fins, 16 in series | 48 fins, 24 in series |
| Nsd, DN source | 100 fins, 16 in series | 150 fins, 24 in series |
| Nrd, DN replica | 50 fins, 16 in series | 75 fins, 24 in series |
| Nsdnon and Nsdnoff, DN steering | 48 fins | 96 fins |
| Nrdc, DN replica cascode | 24 fins | 48 fins |

pll_qpdcp is that of attempt 1 (5936382), and pll_bias and the benches are those of cdff8d5, whose
circuits are otherwise those of attempt 1's base. Commit 305ff83 changes one comment in pll_qpdcp.

## Runs

Every run was made from the worktree's root on 01be892, with RING_JOBS=1, CHAR_JOBS=1 and
NOISE_RING_JOBS=1, so each signoff run had one ngspice run at a time (model, blocks on the
schematic; pump bench on the schematic):

    signoff sim signoff/pll.toml model --corner ff --at rfactor=1.2 --at cfactor=1.2 --at temp=0 --out build/a2/model_ff_passives -j 1
    signoff sim signoff/pll.toml model --corner tt,ss,ff --at temp=0 --out build/a2/model_cold -j 1
    signoff sim signoff/pll.toml pump --corner tt,ss,ff --at temp=0,105 --out build/a2/pump -j 1

The first command is the one that `make crossings` runs for model_ff_passives, at 0 C only. The
model runs at 105 C were not made, since the bench already failed at ss, 0 C. The hold deck that
signoff wrote at ss, 0 C was then run again by hand with `option rshunt=1e12` added (schematic).

## Figures

| figure | plan or limit | ff, 0 C, passives at 1.2 | tt, 0 C | ss, 0 C | ff, 0 C |
|---|---|---|---|---|---|
| sigma(Icp) at code 16 | 4 % | 3.89 % (seed 15, -8.41 %) | 3.63 % (seed 15, -7.89 %) | no figure | 3.62 % (seed 15, -7.83 %) |
| sigma(Idn/Iup) at code 16 | 1 % | 0.78 % (seed 19, 1.64 %) | 0.63 % (seed 19, 1.27 %) | no figure | 0.62 % (seed 1, 1.24 %) |
| bandwidth_low | >= 6 MHz | 7.57 MHz (seed 15) | 7.49 MHz (seed 15) | no figure | 7.51 MHz (seed 15) |
| bandwidth_low_nominal | >= 6 MHz | 8.34 MHz | 8.16 MHz | no figure | 7.93 MHz |
| bandwidth_high | <= 14 MHz | 10.66 MHz | 9.00 MHz | no figure | 10.24 MHz |
| phase_margin | >= 55 deg | 64.91 deg | 66.92 deg | no figure | 63.33 deg |
| cold_lock | <= 10 us | 3.83 us | 3.36 us | no figure | 2.95 us |
| relock | <= 1.0 us | 0.26 us | 0.24 us | no figure | 0.27 us |
| vmid_offset | +-5 mV | 0.24 mV | 0.26 mV | no figure | 0.31 mV |
| bias start after PDN, to 5 % | | 2.65 ns | 1.31 ns | | 0.80 ns |
| cpu_s | | 748 | 744 | | 906 |

At ss, 0 C the characterisation stopped in the hold deck ("ngspice failed on hold"). Its first
operating point, at the window bottom, failed through gmin stepping, source stepping and the
transient operating point with "Timestep too small" on xbias.pg. With the 1 Tohm shunt the same
deck gave all three hold points and VMID 0.3327 V, and the current into VINT at the window top moved
from -262.96 to -264.96 pA.

The pump bench met pump_scale at all six conditions, from 8.487 (ss, 105 C) to 8.564 (ff, 105 C),
in 27 s of CPU.

## Why it was not adopted

sigma(Icp) at the crossing is 3.89 % against the plan's 4 %. A sigma from 20 seeds has a standard
error of about 16 % of itself, some 0.6 points here, so 0.11 points is no margin. The pair as built
carries more of the spread than the one-group shifts of the design failure notes gave (about 2.7 %
of Icp by the difference from attempt 1, against 2.0 %), so the pump alone cannot reach a clear
margin. The model bench also failed at ss, 0 C in its hold deck, which shows that this failure of
attempt 1 came from the pump's longer stacks and not from the pair. Attempt 3 adds the pair again
and mends the decks.
