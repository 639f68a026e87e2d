# Attempt 3 on the mismatch at ff, 0 C with the passives at 1.2: the larger pair and the bias decks

Attempt 2 left sigma(Icp) at 3.89 % at the crossing, with no margin to the plan's 4 %, so the
bias's pair has to grow as well. Attempt 1 had the same circuit but its model bench failed at tt, ss
and ff, 0 C in the bias start and hold decks. In this attempt we put the circuit of attempt 1 back,
traced each failure in the deck that signoff wrote at that condition, and mended it in the deck's
own settings.

| devices | as built (cdff8d5) | attempt 3 (95e0593) |
|---|---|---|
| Nn1 and Nn2 in pll_bias, beta-multiplier pair | 96 and 768 fins, two in series | 384 and 3072 fins, two in series |
| Nsu, UP source | 256 fins, 16 in series | 384 fins, 24 in series |
| Nru, UP replica | 128 fins, 16 in series | 192 fins, 24 in series |
| Npg, UP reference | 32 fins, 16 in series | 48 fins, 24 in series |
| Nsd, DN source | 100 fins, 16 in series | 150 fins, 24 in series |
| Nrd, DN replica | 50 fins, 16 in series | 75 fins, 24 in series |
| Nsdnon and Nsdnoff, DN steering | 48 fins | 96 fins |
| Nrdc, DN replica cascode | 24 fins | 48 fins |

| deck setting | as built | attempt 3 (942da1e) |
|---|---|---|
| bias start, run after PDN | 10 ns at 5 ps steps | 30 ns at 5 ps steps |
| bias start, reltol of that run | 1e-3 | 5e-4 |
| bias start, PDN fall | 20 ps | 100 ps |
| hold, shunt on every node | none | 1 Tohm |

## Tracing the failures

Each failing deck was run by hand with ngspice, one run at a time, on the header and netlists that
signoff wrote for the model runs of attempt 2 (build/a2, on 01be892), with the pair changed to the
sizes above in the netlist copy (schematic). These runs are not kept.

At tt, 0 C the larger pair loads ng with four times the gate area. After the release IB overshoots
to 9.4 uA, falls to 4.8 uA at 2 ns and then creeps to its final 7.71 uA with a time constant of
about 2.7 ns, so it was still moving at the end of the 10 ns run. In a 30 ns run it settles to
5 % 7.49 ns after the release at tt and 10.37 ns at ss, 0 C. The plan gives the bias 0.13 us of
the cold lock, and the sequencer's bias wait is 32 REF cycles (128 ns), so the slower start is
within what the plan allows. The model takes the start from this run (bias.start_s).

At ff, 0 C the step control gave up on xbias.ng 3.5 ps after the release at 5 ps steps, as in
attempt 1. 2 ps steps (178 s of CPU for the deck), reltol 1e-4 and reltol 5e-4 all got through and
gave 5.25, 5.25 and 5.24 ns. reltol 1e-4 lost the power-down operating point at ss, 0 C, so the
deck first took 5e-4 (2797247). The model bench at the crossing on that commit then stopped the same
way at 1.0235 ns. In 3 ns runs of that deck a 100 ps PDN fall, reltol 1e-4 and trapezoidal
integration got through, and a 1 Gohm shunt and gmin 1e-11 did not. The deck takes the 100 ps fall,
which moves the start by about 40 ps.

At ss, 0 C the hold deck's first operating point, at the window bottom, failed through gmin
stepping, source stepping and the transient operating point on xbias.pg. It fails the same way on
attempt 2's circuit, whose pair is as built, so the longer pump stacks cause it. A 1 Tohm shunt on
every node settles it with the pair as built and with the larger pair (VMID 0.3327 V both), and
moves the current into VINT at the window top from -262.96 to -264.96 pA.

## Runs

Every run was made from the worktree's root on 942da1e with RING_JOBS=1, CHAR_JOBS=1 and
NOISE_RING_JOBS=1, two signoff runs side by side, so at most two ngspice runs at once (model, blocks
on the schematic; pump on the schematic):

    signoff sim signoff/pll.toml model --corner ff --at rfactor=1.2 --at cfactor=1.2 --at temp=0 --out build/a3f/model_ff_passives -j 1
    signoff sim signoff/pll.toml model --corner tt,ss,ff --at temp=0 --out build/a3f/model_cold -j 1
    signoff sim signoff/pll.toml model --corner tt,ss,ff --at temp=105 --out build/a3f/model_hot -j 1
    signoff sim signoff/pll.toml pump --corner tt,ss,ff --at temp=0,105 --out build/a3f/pump -j 1

The first command is the one that `make crossings` runs for model_ff_passives, at 0 C only. The
detector-and-pump bench was not run, since the circuit was not adopted. The failing standby-exit
decks were then run by hand with a 10 Gohm shunt instead of 1 Tohm (schematic, not kept).

## Figures

| figure | plan or limit | ff, 0 C, passives at 1.2 | tt, 0 C | tt, 105 C | ss, 0 C | ss, 105 C | ff, 0 C | ff, 105 C |
|---|---|---|---|---|---|---|---|---|
| sigma(Icp) at code 16 | 4 % | 3.09 % (seed 15, -6.41 %) | 2.78 % (seed 15, -5.87 %) | 1.89 % (seed 15, -4.03 %) | no figure | 1.85 % (seed 15, -3.96 %) | no figure | 1.88 % (seed 15, -4.02 %) |
| sigma(Idn/Iup) at code 16 | 1 % | 0.78 % (seed 19, 1.65 %) | 0.64 % (seed 19, 1.29 %) | 0.46 % (seed 3, 0.88 %) | no figure | 0.48 % (seed 3, 0.90 %) | no figure | 0.44 % (seed 3, 0.86 %) |
| bandwidth_low | >= 6 MHz | 7.53 (seed 9) | 7.50 (seed 15) | 8.81 (seed 15) | no figure | 9.28 (seed 15) | no figure | 8.62 (seed 17) |
| bandwidth_low_nominal | >= 6 MHz | 8.25 | 8.00 | 9.21 | no figure | 9.73 | no figure | 9.44 |
| bandwidth_high | <= 14 MHz | 10.36 | 8.66 | 10.19 | no figure | 11.28 | no figure | 10.80 |
| phase_margin | >= 55 deg | 65.15 | 66.92 | 66.84 | no figure | 64.29 | no figure | 64.69 |
| cold_lock | <= 10 us | 3.83 | 3.45 | 3.22 | no figure | 3.53 | no figure | 2.83 |
| relock | <= 1.0 us | 0.27 | 0.24 | 0.20 | no figure | 0.09 | no figure | 0.22 |
| vmid_offset | +-5 mV | 0.24 | 0.26 | 0.22 | no figure | 0.09 | no figure | 0.34 |
| bias start after PDN, to 5 % | | 5.09 ns | 7.67 ns | 1.05 ns | 10.54 ns | 3.20 ns | 5.44 ns | 2.48 ns |
| bias start deck, CPU | | 75 s | 89 s | 69 s | 66 s | 75 s | 76 s | 64 s |
| cpu_s of the condition | | 1008 | 951 | 936 | | 887 | | 804 |

Bandwidths are in MHz, cold_lock and relock in us and vmid_offset in mV. The bias start and hold
decks ran through at all seven conditions, and every row that printed a figure was met (jitter
prints none at these conditions, as on main). The three signoff runs took 5836 s of CPU in all (user and system time).

At ss and ff, 0 C the characterisation stopped in a standby-exit deck instead (N = 20 at ss, N = 24
at ff, "Timestep too small" on ref after the operating point failed), so the model bench gave no
loop figures there. That deck holds the bias, ring, dividers and pump together, with a 1 Tohm shunt
on every node and gmin stepping skipped. Source stepping failed on the bias's pMOS stacks with the
larger pair, and gmin stepping failed as well when it was let run. With a 10 Gohm shunt, source
stepping completed at both conditions and the transient ran to its end. Whether that moves the exit
figures was not checked.

The pump bench met pump_scale at all six conditions, from 8.490 (ss, 105 C) to 8.565 (ff, 105 C),
with IB at ff, 0 C 9.757 uA against 9.949 uA on the pair as built (32.6 s of CPU).

## Trial of a 10 Gohm shunt in the standby-exit deck

Commit 434e824 has the circuit and decks of 942da1e with the exit deck's shunt at 10 Gohm instead
of 1 Tohm. The model bench ran at the two conditions that had stopped, side by side with the same
settings as above (model, blocks on the schematic):

    signoff sim signoff/pll.toml model --corner ss --at temp=0 --out build/a4/model_ss_cold -j 1
    signoff sim signoff/pll.toml model --corner ff --at temp=0 --out build/a4/model_ff_cold -j 1

At ff, 0 C every deck ran and every printed row was met: sigma(Icp) 2.77 % (worst -5.84 %),
sigma(Idn/Iup) 0.63 % (worst 1.25 %), bandwidth_low 7.52 MHz (seed 15), bandwidth_low_nominal
7.79 MHz, bandwidth_high 9.89 MHz, phase_margin 63.36 deg, cold_lock 2.95 us, relock 0.27 us,
vmid_offset 0.31 mV, exit offsets -72.0, -15.8, 19.7 and 30.7 ps at N = 16, 20, 24 and 28, the
bias start 5.45 ns, and cpu_s 1075. At ss, 0 C the exit deck at N = 20 now ran, but the one at
N = 24 failed as before, with source stepping stuck on a node of pll_divq, so the characterisation
stopped there (709 s of CPU for the run).

## Why it was not adopted

At the crossing it meets both of the plan's figures with margin (3.09 % and 0.78 %), and the
bias start and hold decks now run at every condition. The model bench still failed at ss and ff,
0 C, in the standby-exit decks, so it did not pass at all six conditions. A 10 Gohm shunt in that
deck got ff, 0 C through but lost another ratio at ss, 0 C, so it is not the mend. The circuit and
the decks stay as on main, and the row stays open. The next step is an operating point for the exit
deck that holds at ss, 0 C with the larger pair (a nodeset from the standby state, for example),
checked against the exit rows on the circuit as built, then every run above again with the
detector-and-pump bench.
