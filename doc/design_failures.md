# Design failures

Each entry is a failure met while the blocks and benches were built, with its cause and the fix.
Open ones are listed in `signoff/pending` as well. Every figure here is from the schematic. Unless
an entry names a bench of this repository, it comes from a short block bench run while designing
at the corner given, which is not kept; the ring, detector-and-pump and bias benches that will
reproduce them are not built yet.

## Detector and pumps

**Pump bias held at zero current (pll_qpdcp).** VCP was first taken from a leg on NB, but NB
needs VCP to conduct, so the bias rested at zero. VCP now comes from VCN, which hangs from the
IB sink, so every bias line starts from the bias current.

**UP/DN ratio off across the control window (pll_qpdcp).** Sources sized for matching need
about 0.2 V to saturate, and the window VMID +- 0.125 V at 0.665 V leaves less than that for
source and cascode, so the sources sat in triode with their references draining at NB instead
of VCTRL. Idn/Iup ran from 0.92 to 1.04 over the window at tt and down to 0.79 at ss, and the
lock point without mismatch was -37 ps at tt and -104 ps at ss. A half-scale replica of the UP
and DN legs now sits on the same gates, and a five-transistor amplifier sets NB so that the
replica's middle node equals VCTRL. Idn/Iup is 0.999 to 1.001 at tt (0.30 to 0.42 V) and at ss
and ff at VDD/2, and the lock point is within 2 ps there (scratch detector bench, code 16).

**UP dumped its source charge into VCTRL at turn-on (pll_qpdcp).** The UP steering pair
switched its on side from Q and its off side from QB, one inverter earlier, which left a gap
before UP turned on and moved the lock point by 7 ps. The off side now takes UP inverted once
more, so the pair overlaps at turn-on, and the DN turn-on driver went to 4 fins to match the
two windows.

**Pump gate bounce (pll_qpdcp).** PG bounced 40 mV at every UP edge through the gate
capacitance of the source stack and reached Idn through the replica. PG had 1 pF to VDD, and
has 0.5 pF since the UP reference carries an eighth of the UP current (Crossings of the ranges).

**Compressed pump-current scale (pll_qpdcp).** Code 31 gave 1.32 times the code-16 current
instead of 1.47, from output conductance in the DAC and the mirrors. The DAC moved to the pMOS
side of the reference with a two-in-series nMOS mirror and pre-distorted weights, and every
simulated code is within 2 % of 70 uA x (16 + code) / 32.

**Replica servo slow at ss (pll_qpdcp).** With 2 pF from NB to VSS, the servo's bandwidth
scaled with the replica's gain, which is about four times lower at ss than at tt. After VCTRL
moved, the net charge per cycle was wrong by up to 0.34 fC per 10 mV for about 9 ns, and the
whole-loop run at ss showed cycles whose charge had the wrong sign while the loop settled. A
30 fF capacitor from NB across the replica DN stack replaces the 2 pF, so the bandwidth is the
amplifier's gm over 30 fF at every corner. A 10 mV step settles in 2.5 ns at ss instead of 17.

**Lock point at the ends of the trim range (pll_qpdcp, fixed).** A fixed residual edge charge of
0.3 to 0.5 fC gave +8 ps at code 0 and -5 ps at code 31. The block also drew 0.21 to 0.23 mW at
code 31, over its 0.2 mW budget, because the replica carried Icp/2 and both dumps went to the
rails. With the matched pump (off sides dumping into the follower at VCTRL, note below) the
nominal lock point is 7.9 and 6.3 ps at ss and 5.6 and 1.9 ps at ff at codes 0 and 31 (`signoff
sim` pdcp), and the
block draws 145 uW at tt, 0 C and 180 uW at tt, 105 C over a cycle at lock at code 31 (a short
deck of the bias and pump, schematic, not kept).

**UP current sag at the top of the window (pll_fdcp).** An 8-fin switch dropped 0.2 V and
starved the source at ss (66 uA at 0.475 V against 110 uA). The switches are now 24 fins.

**Switch leakage into VINT at 105 C (pll_fdcp, fixed).** While FD_EN is low the FD pump's sources
stay biased but carry no current, so the UP source's node rose to VDD and the DN source's fell to
VSS. Each off switch then sat at zero gate drive with VDD - VINT or VINT across it. At 105 C the
24-fin rvt UP switch put 8.5 to 18.7 nA into VINT and the DN switch took 2.9 to 8.8 nA out, so VINT
gained 4.6 to 11.5 nA across the window (the first lvt switches leaked 34 nA at ss). Holding the
node at VMID, as the first hold deck did, gave 6 to 8 nA. Every other device on the two nodes stays
under 0.65 nA. The largest is the preset switch, which takes 0.23 to 0.62 nA out of VINT at the top
of the window from 0 to 105 C, nearly all of it GIDL at its VINT terminal with the gate at 0 V. Its
channel leaks almost nothing, because away from VMID the lower of its two terminals acts as the
source and the gate sits at least 0.2 V under it. The detector pump gives VCTRL at most 0.28 nA,
since its off sides dump into a node held at VCTRL and its off steering devices see reverse gate
drive, and the ring's VCTRL gates draw under 0.05 nA.

Two ways of parking the sources did not help, both in scratch decks at the six conditions. A 48-fin
lvt header above the UP source leaked as much as the switch, so the source's node fell only 4 mV.
Pulling the source gates to their rails left a stack of eight off devices, which leaked about as
much as the switch (the node fell 12 mV), and the operating point at ss, 0 C did not solve. Now a
96-fin lvt enable device sits between each source and its switch and opens while EN is low, and a
1-fin clamp takes the switch's other end to the far rail (VSS on the UP side, VDD on the DN side).
VINT is then the source terminal of each off switch, which sees a reverse gate drive of 0.2 V or
more, and the pump's share of the hold leakage falls to about 0.1 nA. The enable devices' own
leakage, up to 0.9 uA at 105 C, goes into the clamps and not into the filter. The switches went from
24 to 28 fins for the enable devices' drop, which keeps the UP and DN pulse charges within 0.7 % of
the old pump's at tt, ss and ff, 0 and 105 C (the fd_beat deck, and a copy of it with the divided
clock 5 % slow for an UP pulse). EN low now also cuts a pulse short. FD_EN falls at LOCKED, after
64 cycles with SQ low in which no pulse can start, at a standby request, where the ring stops a cycle
later and the filter then holds, and when the sequencer starts again from the VMID wait, which
presets the filter. The characterisation's FD charge at tt (fd.charge_c) went from 365.4 to 367.1 fC at 0 C
and from 495.6 to 496.7 fC at 105 C, and the ring bench at ss (`signoff sim` ring on commit c1074d4)
gives fd_step 0.459 % at 0 C and 0.536 % at 105 C, against 0.535 % in the fresh-clone CI run of
commit 4569a19, on the same circuits. The block draws 6.3 uW at tt, 25 C with EN low or high and no
slip, as before (a short deck of the block on its own supply, not kept).

What remains at 105 C is at most 0.72 nA out of VINT (ff, top of the window), 0.62 nA of it the
preset switch's, and 0.17 nA at VCTRL. The figures below are from the characterisation's hold deck,
one operating point a voltage at the ends of the ring's window and at the bias's VMID, run by hand
at each corner and temperature on the netlists of commit a52bdd5 (before) and commit c1074d4
(after), schematic. They are in nA into the node, and VCTRL did not change.

| corner, temp | VINT at bottom, before / after | VINT at VMID, before / after | VINT at top, before / after | VCTRL at bottom, VMID, top |
|---|---|---|---|---|
| tt, 0 C | 0.00 / -0.02 | -0.12 / -0.13 | -0.40 / -0.40 | -0.01, -0.03, -0.10 |
| tt, 105 C | 9.47 / 0.02 | 7.11 / -0.15 | 4.79 / -0.47 | -0.16, -0.08, 0.01 |
| ss, 0 C | 0.01 / -0.01 | -0.06 / -0.08 | -0.25 / -0.26 | 0.00, -0.02, -0.07 |
| ss, 105 C | 7.76 / 0.03 | 6.22 / -0.10 | 4.69 / -0.33 | -0.15, -0.04, 0.14 |
| ff, 0 C | -0.02 / -0.05 | -0.22 / -0.23 | -0.67 / -0.66 | -0.01, -0.05, -0.16 |
| ff, 105 C | 11.48 / -0.01 | 8.00 / -0.25 | 4.61 / -0.72 | -0.17, -0.15, -0.13 |

The window is VDD/2 +- 0.125 V, 0.225 to 0.475 V at tt. At 0.72 nA, 110 pF moves by 0.65 mV in
100 us and by 65 mV in 10 ms.

**Acquisition trapped on the slip boundary (pll_fdcp, pll_ctrl).** When the band search
leaves the ring closer to the target than one FD step, the first slip's pulse overshoots the
target frequency, the phase turns back across the same SI edge, and the opposite pulse follows a
few cycles later. The FD comparator then holds the phase on the CK_i falling edge like a bang-bang
loop, SI toggles every few cycles, and acquire never sees 64 quiet cycles. It times out, the new
search picks the same band, and the loop never locks. In the loop model with the typed-in test
parameters (tests/cases/model/tt_example.params) and every band slowed to 0.9, the N = 20 run
ended the search 0.47 % fast on band 8 with a 0.75 % FD step, and the ring then swung between
0.26 % slow and 0.36 % fast for the rest of a 40 us cold-lock run. A slip that reverses the
direction of the one before it now ends acquire at once: the ring is then within one FD step of
the target, which the phase loop pulls in. The same model case locks in 2.18 us.

**Pump current still settling at the first detector cycle (pll_qpdcp, open).** After a trim step
from code 0 to 16 the pump current settles with a time constant of about 15 ns at tt, set by the
capacitance on the UP reference gate. The whole-loop run solves its operating point with the
logic's outputs low, and the code arrives at 2 ns, so the first detector cycles at 18 ns run at
about 80 % of Icp. The gate has 0.5 pF since the reference carries an eighth of the UP current,
and a scratch step is then 15 % short 10 ns after it, against 16 % with the first pump. The model takes Icp as settled; at tt the comparison still agrees within 6 %.

**The pump current's spread under mismatch takes the bandwidth below its floor (fixed).** The model
bench now characterises the pump, FD pump and bias of every seed (1 to 20) in short decks and runs
the loop model on each. At ss, 0 C (`signoff sim` model run, model) the worst seed, 9, takes
bandwidth_low to 3.76 MHz at N = 28 against 6.96 MHz on nominal devices. Over the seeds the pump
current at code 16 has a sigma of 15.9 % (worst +33.3 %), the FD charge 27.8 %, Idn/Iup at code 16
4.0 % and VMID 21.4 mV, against the plan's 4 %, 6 %, 1 % and 6 mV. The current passes five small
copies, two of them in weak inversion (the design review's R3-2), so the fix lies in the bias and
the pump's mirrors. The first resizing is recorded below (matching of the current paths), and
the second, adopted, in the notes after it. On the matched blocks the worst seed gives 6.78 to
7.79 MHz over the six conditions and sigma(Icp) is 1.7 to 3.8 % (model bench of the closing
`.ci/run` of commit 53d3f8c).

**Matching of the current paths, first resizing (pll_qpdcp, pll_bias, pll_fdcp, not adopted).**
The current paths were resized for matching and judged over seeds 1 to 20 in a DC deck of the
three cells (schematic, not kept). IB arrived as a current into a sixteen-high nMOS diode in the
pump, whose copies formed the trim DAC straight into the UP reference. The UP and DN sources went
to sixteen in series (128 and 80 fins), the steering devices to 48 fins and the replica cascodes
to 24, because a 3 mV step on one of those moved Idn/Iup by 1.3 to 1.4 %. The servo pair went to
64-fin slvt devices, two in series, and the beta multiplier's mirror to twelve in series with a
96 and 768-fin nMOS pair. The VMID pair got 128 fins a side, and the FD pump took IB into an
eight-high nMOS diode that its DN source copied directly.

| seeds 1 to 20, schematic | as built, tt | resized, tt | resized, ss 105 C | plan |
|---|---|---|---|---|
| sigma(Icp), code 16 | 13.1 % | 3.3 % | 1.7 % | 4 % |
| sigma(Idn/Iup), window and codes 0/16/31 | 2.8 to 8.1 % | 0.9 to 1.2 % | 0.9 to 1.3 % | 1 % |
| sigma(FD up / down current) | 16.1 / 24.1 % | 4.4 / 3.3 % | 2.3 / 2.2 % | 6 % |
| sigma(VMID) | 21.5 mV | 6.6 mV | 5.7 mV | 6 mV |
| pdcp.spe_ps, worst seed (`signoff sim` pdcp) | 185 ps | 28.6 ps | 51.9 ps | 50 ps |
| pdcp.spur_dbc at ss | -41.3 dBc | | -66.6 dBc | -32 dBc |

The restart rows held (first UP pulse 1.111 to 1.119 ns), and the model bench at ss, 105 C gave
7.04 to 9.95 MHz on nominal devices. It was not adopted for three reasons. The bias start-up deck
of the characterisation stopped at its operating point at ss, 0 C ("Timestep too small" on the
beta multiplier's ng node), so the model bench gave no figures there. In the whole-loop run at tt
the lock rows held (2.87 ps, 0.847 mW), but the transistor step overshot 48.5 ps against the
model's 20.0 ps and settled in 28 cycles against 11 (model_peak 58.8 %, model_settle 60.7 %).
The pump current was settled by then (68 to 72 uA from the fourth cycle against 71.8 uA
characterised) and the trim codes agreed, but a current of about 7 uA flowed 0.3 to 1.1 ns after
each REF edge outside the pump pulses and, just past the zero crossing, cancelled most of each DN
pulse, so the loop's gain there fell to 3 to 20 uA. Its source (the pump's output or cascode
nodes, the FD pump's switches on VINT, or the ring's kickback) was not found, because the run kept
only VINT and VCTRL. The transistor deck also took 2192 s of CPU against about 1250 s, which the
CI budget cannot carry at three corners. At the top of the window at ss the servo cannot pull NB
low enough (its tail sits about 0.1 V under VCTRL), which left a nominal skew of -21 ps there and
the 51.9 ps. A servo whose output swings below its input pair, a loop run that saves the pump's
inner nodes, and a bias start that is checked at ss, 0 C come first in the next attempt.

**Replica servo ringing after the resizing (pll_qpdcp).** The sixteen-high DN sources and their
replica put about 0.1 pF of gate on NB. That pulled the servo's second pole, gm2 x Cm / (C_NB x
C_X + Cm x (C_NB + C_X)) for the replica's gm2, down to about 1.2 Grad/s, under the 1.5 Grad/s
that the amplifier's gm sets with 30 fF. In a 100 ns loop deck at tt with fixed logic codes and
FD_EN high (schematic, not kept), X swung +-5 mV about VCTRL and NB +-2.5 mV with a 2 ns period
for the whole run. With VCTRL held, X still rang from -6.9 to +3.9 mV after each reset edge. The
Miller capacitor is now 120 fF with 5 kohm in series, which puts the zero in the left half-plane.
X then settles to within 0.4 mV after the reset edge, and the same loop deck shows no ringing.
We first lengthened the servo's pair and loads to four in series for more gain. The 128-fin
loads then put the mirror pole near the crossover, and in the loop deck X oscillated at +-43 mV,
so that change was taken back.

**Source nodes moving at every steering edge (pll_qpdcp).** The off sides of the steering pairs
drained into VSS and VDD, so sup and sdn sat at different levels in the dump and in the output. At
the top of the window at ss, sup sat at 0.39 V in the dump and had to climb above VCTRL (0.4575 V)
whenever UP turned on. The charge on those nodes set the nominal lock point at -25.4 ps at the top
and +24.2 ps at the bottom of the window (`signoff sim` pdcp at ss, schematic), which had been put
down to the servo's range. The servo's own error there was 3.6 mV (operating point, X against
VCTRL), and the four-in-series servo of the note above, with 2.1 mV there, left the skew at the top
at -21.4 ps against -21 ps. The off sides now drain into DUMP, which a five-transistor follower
holds at VCTRL with 2 pF. In the same bench the nominal lock point is 2.8, 5.7 and -3.1 ps at the
bottom, middle and top. At the steering edges the DN off gate also fell about 10 ps before the on
gate rose, so sdn dipped by 70 mV and kicked NB by 14 mV. The pull-ups to VCN and the pull-downs to
VCP, which have the least drive, are now wider so that the gates of each pair cross near the
middle. In a three-cycle deck at tt with VCTRL held (schematic, not kept), the slope of a cycle's
net charge against the REF offset is now 67 to 72 uA over +-10 ps, against 43 to 87 uA before, when
the lowest slope sat right at the lock point.

| seeds 1 to 20, `signoff sim` pdcp and restart (schematic) | tt | ss | ff | limit |
|---|---|---|---|---|
| pdcp.spe_ps, worst seed | 25.8 ps (20) | 31.7 ps (20) | 21.1 ps (20) | 50 ps |
| nominal lock point, bottom / middle / top | 3.4 / 5.0 / 3.0 ps | 2.8 / 5.7 / -3.1 ps | 1.3 / 2.7 / 2.6 ps | |
| sigma(Idn/Iup) | 0.97 % | 0.98 % | 0.99 % | 1 % |
| spur | | -49.5 dBc | | -32 dBc |
| restart_up, 0 and 105 C | 1.115 ns | 1.119 ns | 1.113 ns | 1.2 ns |

Since the two dumps now pass one current from VDD through DUMP to VSS, the pump's static supply
current at tt fell from 222 to 165 uA (operating point, code 16, VCTRL at VMID).

## Oscillator and output buffer

**Stacked inverters too slow (pll_ring).** With two 20 nm devices in series the bare ring ran at
9 GHz, leaving no room for the band bank. The inverters are single devices, and a MOS load sets
the top band. Flicker noise of the single devices is still to be assessed with the noise estimate.

**Tuning curves bowed against reach (pll_ring).** An lvt foot made Kvco/f rise across the window
and cut the top band's low-side reach. An slvt foot with an lvt mirror for the pMOS side gives a
balanced curve.

**Band 0 missed 4.0 GHz at ff (pll_ring).** The ideal bank capacitors shrink to 0.8 of their
value at ff, so band 0 ran at 4.24 GHz at ff 0 C. The unit capacitor went from 6 to 7.8 fF, and
the fixed load is MOS capacitance, which does not grow with cfactor at ss.

**Output did not reach ground at ss (pll_obuf).** The output stage's 8-fin nMOS left 57 mV at
7 GHz at ss. It now has 12 fins.

**Ring did not start from the operating point (loop bench).** The tuning deck started each band
from its DC solution, where a symmetric ring sits at its metastable point and never oscillates.
The ring now starts clamped by RING_EN at the operating point and is released at 50 ps, which is
also how the product starts it.

**Operating point of the tuning deck failed at ff (loop bench).** With the ring clamped and the
dividers in reset, the operating point after an `alter` of VCTRL did not converge at ff
("Timestep too small" on the ring's PB node), so the bench stopped. Each tuning run now starts
from zero (uic) and releases the ring at 50 ps; the frequency agrees with the converged runs
within 0.03 %.

**Preset VCTRL 1 % off (loop bench).** The tuning deck measured the ring in its first
nanoseconds, but the ring slows by about 1.5 % over the first 5 ns while its floating bank nodes
settle. The preset then left a 1 % frequency error, which the integral path took most of the run
to remove. The preset points are measured after 6 ns, with the dividers running as in the loop.

**Tuning points taken before the head bias settled (ring bench).** Started from zero (uic), the
ring's head bias PB begins at VDD and only the starved mirror current pulls it down, which at the
low end of the window takes several nanoseconds. With the count started at 3 ns, the two halves
of the measuring window still differed by up to 0.31 % at 0.225 V at tt, and band 0 read 0.45 %
slow there. Started from the operating point of the clamped ring instead, PB was right but the
floating bank capacitors of the stages held high at the clamp started 0.7 V off and took over
5 ns to recover, so band 10 read 0.38 % apart between halves. Each point now starts from zero
except VDD and PB, which takes its operating point at that VCTRL (PB does not depend on the
band). The halves then agree within 0.13 % at every corner, and the bench fails above 0.2 %.

**Step stopped on PB at ff, 0 C (ring bench).** Band 0 at the low end of the window stopped with
"Timestep too small" on the ring's PB node with a 5 ps step, whether started from the operating
point or from zero and with trap or gear. A 2 ps step runs through, and a 1 ps run once stopped
on the RSTN source at tt. The ring deck uses at most 2 ps and retries a run that stops short
once at 0.7 ps, and the bench fails when the retry stops short too.

**First edge after td misplaced by meas (ring bench).** At tt, 105 C, band 12 at VMID read
0.24 % apart between the halves of its window, although the waveform had settled 1 ns after
release. meas placed the first rising edge after td = 2 ns at 1.9995 ns, 1.5 ps before td and
before the true crossing at 2.0010 ns. The count now starts at the second edge after td.

## Dividers

**Lock-up state of the divide-by-6 (pll_divm).** The plain Johnson counter has a 0101/1010
loop at M = 6, found by enumerating every state. A b and not-a term in the feedback gate brings
every M back to its own cycle from any state.

**CK_i to CK_q 9 to 15 ps long at even M (pll_divq, pll_divm).** The master gate passed CK_q's
falling edge through its pMOS alone, and the even-M pull-up of pll_divm was slow. A 3-fin master
pMOS and a 2-fin pull-up bring every corner within 2.6 ps of 1 ns.

**Duty of the TSPC divider (pll_div2).** The output fall takes one stage and the rise two, which
gave 53.6 % at 14 GHz. A 1-fin Nn5 gives 50.6 % at 7 GHz.

**First CK_i edge right after the release (pll_divm, pll_divq).** Each divider left reset just
before its output edge: pll_div2 rose on the first ring edge, pll_divm on the first pll_div2 edge
and pll_divq raised CK_i on the first pll_divm edge. CK_i therefore rose about 0.3 ns after the
REF edge that released the dividers, nearly a reference period early (design review, R4-5). At a
standby exit the first detector window then saw REF that far ahead of CK_i, and its UP pulse ran
past 1.2 ns. The counter of pll_divm now restarts from 1000, one count past the all-zero state, so
its output rises with DIV_RSTN. pll_divq stays in reset until two falling pll_divm edges have
passed, counted by two flops of its own, and raises CK_i on the third rising edge, which is the
2M-th pll_div2 edge after the release. The ring needs about 1.3 of its cycles to start after
RING_EN and the chain adds about 110 ps, so at lock that edge comes one reference period after the
releasing REF edge. It comes 12 to 27 ps early, because the ring runs up to 1 % fast in its first
nanoseconds while its bank nodes settle.

The restart bench's exit run (`benches/decks/restart_exit.sp`) holds VCTRL at VDD/2 in the band
nearest 7 GHz, sets REF to 28 periods of the ring's own frequency from a free-running run of the
same circuit at the same step, releases the ring and the dividers 30 ps after a REF edge and raises
PD_EN on the falling edge 1.5 cycles later. Figures from `signoff sim signoff/pll.toml restart
--corner C --at temp=T -j 1` on commit 9026bf6 (schematic). The old dividers ran on a copy of that
tree with pll_divm and pll_divq of commit a52bdd5.

| run | first CK_i edge against REF | first UP pulse | both halves | charge into VCTRL | REF - CK_i in the first window |
|---|---|---|---|---|---|
| old dividers, tt, 105 C | -3865 ps (0.315 ns after the releasing edge) | 1.336 ns | yes | 26.86 fC | -279.2 ps |
| old dividers, ss, 0 C | -3540 ps (0.317 ns after it) | 1.234 ns | yes | 14.64 fC | -254.2 ps |
| tt, 0 C | -18.7 ps | 1.018 ns | yes | -0.70 fC | 18.9 ps |
| tt, 105 C | -18.2 ps | 1.038 ns | yes | -0.85 fC | 18.3 ps |
| ss, 0 C | -18.9 ps | 0.959 ns | yes | -0.47 fC | 20.0 ps |
| ss, 105 C | -27.2 ps | 0.964 ns | yes | -1.18 fC | 28.7 ps |
| ff, 0 C | -25.0 ps | 1.027 ns | yes | -1.60 fC | 25.0 ps |
| ff, 105 C | -11.9 ps | 0.981 ns | yes | -0.63 fC | 12.1 ps |

CK_i and CK_q stay low while DIV_RSTN is low, which the measurement checks. The characterisation's
divider deck, run by hand at the top of band 15 at every corner at 0 and 105 C, still counts 4M at
every M, with pll_div2 at 50.7 to 51.5 %, pll_divm at 49.7 to 50.1 % and CK_i to CK_q at lock
990.1 to 997.2 ps (the lowest at ff, 105 C, M = 5). The release's clock inverter on the pll_divm
output takes up to 3 ps off CK_i to CK_q at ss. The exit run costs the restart bench about 80 s of
CPU at each condition, most of it the 10 ns of the whole exit deck.

**First CK_i edge early at N = 16 after a standby exit (pll_ring, pll_div2).** The exit run above
was made at N = 28 only. In the band nearest each ratio's frequency at VDD/2 the first CK_i edge
came -7 ps from the REF edge at N = 28, -38 ps at N = 20 and -77 to -99 ps at N = 16 at tt, 0 C
(design review, R5-1). The ring's first edge after RING_EN comes about 0.8 of a period later than a
steady edge would, so the offset is about 106 ps - 0.79 T_ring. It falls with the ring period,
while the dividers' delay stays the same. RING_EN and DIV_RSTN now pass the same four inverters
inside pll_ring and pll_div2 (65 ps at tt, 0 C, from RING_EN to the ring's enable gate), which
moves the first CK_i edge later at every ratio alike. We sized the load of the first two inverters
to centre the spread over N, corners and temperatures. With 16-fin loads (75 ps) the offsets ran
from -63 ps (ff, 0 C, N = 16) to +77 ps (ss, 105 C, N = 28) in the exit runs on 550e7a8 to
ac9a638. With the 12-fin loads they span -72.0 ps (ff, 0 C, N = 16) to +63.7 ps (ss, 105 C, N = 28).

The exit bench (`benches/exit.sh`) runs the exit deck at N = 16, 20, 24 and 28 side by side, each
in the band nearest 4M x 250 MHz at VDD/2, and the restart bench keeps only the detector restart.
Figures from `signoff sim signoff/pll.toml exit --corner C --at temp=T` on commit bbae5d8
(schematic), first CK_i edge against the REF edge one period after the release, CK_i late positive:

| condition | N = 16 | N = 20 | N = 24 | N = 28 | first UP pulse | CPU |
|---|---|---|---|---|---|---|
| tt, 0 C | -47.1 ps (band 7) | 16.0 ps (band 10) | 29.2 ps (band 11) | 47.0 ps (band 12) | 0.977 to 1.084 ns | 343 s |
| tt, 105 C | -33.9 ps (band 7) | 26.7 ps (band 10) | 38.3 ps (band 11) | 54.8 ps (band 12) | 1.001 to 1.113 ns | 343 s |
| ss, 0 C | -8.6 ps (band 11) | 21.4 ps (band 12) | 39.6 ps (band 13) | 62.7 ps (band 14) | 0.980 to 1.078 ns | 377 s |
| ss, 105 C | 3.2 ps (band 11) | 29.5 ps (band 12) | 43.0 ps (band 13) | 63.7 ps (band 14) | 0.985 to 1.083 ns | 381 s |
| ff, 0 C | -72.0 ps (band 1) | -16.6 ps (band 5) | 19.3 ps (band 8) | 31.2 ps (band 9) | 0.953 to 1.082 ns | 415 s |
| ff, 105 C | -48.9 ps (band 2) | -7.7 ps (band 5) | 27.1 ps (band 8) | 50.0 ps (band 10) | 0.949 to 1.043 ns | 344 s |

Every first window set both flops. The bench took 343 to 415 s of CPU a condition on a loaded
machine: 65 to 95 s for each exit deck, 17 to 23 s for the four ring runs and 23 to 40 s for the
band probes.

**Exit decks stopped at ss and ff, 0 C (exit bench).** The ring run of band 1 at ff, 0 C stopped
on a time step too small with the 5.1 ps step of a fiftieth of its period, and so did 4.5 ps. The
step of the ring and exit runs is now at most 2.667 ps, the step of the band probes. At ss, 0 C,
N = 16 (band 11) neither gmin nor source stepping found the standby operating point, and source
stepping alone ended on a wrong one with amperes in the supplies. Both decks now give every node
1 Tohm to ground (rshunt), which finds it by source stepping.

**Exit decks slow for what they measure (exit bench, fixed in part).** Each exit deck took 65 to
95 s of CPU, nearly all of it device evaluation, at the 2.667 ps step in every band and after about
1650 iterations of gmin stepping that failed at ss, 0 C anyway. The step is now a fiftieth of the
ring's period up to 3.2 ps, and the operating point goes straight to source stepping, which gives
the same point within 0.2 mV at every corner and temperature (at 0.7 V). The uncapped fiftieth (5.0 ps in
band 1) stopped again at ff, 0 C on a time step too small at RING_EN, where Newton failed down to
a 1e-23 s step under trap and gear alike, so the cap stays. The iterations of a deck fell by 18 to
22 %, and the figures moved by less than the step's own error ("CPU time of the standby exit
decks", section "Before and after at tt, 0 C"). A later scan of the same ring run ran through at
3.6 to 4.4 ps and stopped at 4.8 ps, at 0.63 ns on RING_EN, so the cap stays at 3.2 ps (same note,
section "Ring runs and band search").

## Bias and filter

**Bias start-up abandoned on the supply ramp with doubled wire loads (char_bias_start.sp).** With
cwire at 0.3 fF, the model bench's bias start deck stopped on "Timestep too small" at node ng of
the beta multiplier at tt, ss and ff at 0 C (`signoff sim` model with `--at cwire=0.3e-15`). On
the 100 ns supply ramp the start-up fires near 0.3 V and the current rises from zero to 0.6 uA in
about 0.4 ns, which gear steps of up to 0.5 ns could not follow. Limits of 0.25 and 0.2 ns failed
at one corner each, and a larger itl4, gmin, abstol or a 1 Tohm shunt did not help. The ramp now
runs at 0.1 ns steps and ends at 150 ns, 55 ns after the current settles (settling 78 to 93 ns),
which passes at all three and costs about 5 s more a condition.

**VMID preset slow at ss (pll_bias, pll_filter, open).** From 0 V into 106 pF the preset settles
in 168 ns at ss, because the follower and the nMOS switch both see only about 0.33 V of gate drive
and the class-AB string runs out of headroom at 0.665 V. A larger switch trades against hold
leakage (28 nA with VMID at 0 V, 0.11 nA with VMID at 0.7 V, at ss 105 C). VMID floats in
power-down so that the switch never sees 0 V on its far side. The band-search wait that depends
on it is not built yet.

**Bias start with the matched stacks (pll_bias, fixed).** With the current
paths resized for matching, the characterisation's bias-start deck stopped at ss, 0 C with
"Timestep too small" on ng. Its transient operating point is the power-down state, and in that
state no method of ngspice (gmin, source stepping, the transient operating point) found a
solution, for three reasons found in scratch decks at ss, 0 C (schematic):

- A stack of six or more off pMOS devices with the supply across it has inner nodes that only
  leakage defines. Alone, six in series failed Newton and gmin stepping, and true gmin stepping
  returned a node at -9 kV. Power-down held the supply across every twelve-high pg stack.
- The pump has no operating point that the simulator finds at exactly zero IB, even with its
  stacks cut to two high and PG, NB, VCP and VCN held by sources. At 0.1 uA it solves in under
  a second.
- The start-up leg shorted pg to ng. With pg discharged in power-down (below), it fired after
  PDN while the core was already starting from above (nd lags), and the step control gave up
  at 1.035 ns at tt, 25 C.

The pg stacks now hang from switched supplies (Nhd, Nhd_cp, Nhd_fd, 3 mV of drop at tt), and
power-down opens them and discharges pg, so every stack conducts with no voltage across it. Each
pump's IB takes about 0.25 uA through 2 Mohm in power-down, and the start-up leg pulls pg to VSS
only. The deck then starts at every corner and temperature (scratch runs of the characterisation's
own deck on the committed bias, schematic):

| corner, temperature | IB from the ramp | IB after PDN | PDN release to within 5 % |
|---|---|---|---|
| ss, 0 C | 6.43 uA | 6.43 uA | 4.3 ns |
| ss, 105 C | 8.68 uA | 8.68 uA | 3.3 ns |
| tt, 0 C | 7.82 uA | 7.82 uA | 3.1 ns |
| tt, 25 C | 8.53 uA | 8.53 uA | 2.9 ns |
| tt, 105 C | 10.77 uA | 10.77 uA | 2.4 ns |
| ff, 0 C | 9.89 uA | 9.89 uA | 2.1 ns |
| ff, 105 C | 13.69 uA | 13.69 uA | 1.6 ns |

The power-down switches were tried at 8 fins, which made the operating point solve faster but
stopped the ramp at 63.5 ns at tt, 0 C and the release at ff, 0 C. At 2 fins every run above
passes, so the start is still sensitive to the step control and the keep-alive and the discharged
pg matter more than the switch size. Without the keep-alive the operating point fails again at
ss, 0 C.

**VMID spread from the gp sink (pll_bias, fixed).** The model bench's seeds gave sigma(VMID) of
6.84 mV at ss, 0 C and 7.22 mV at ff, 0 C against the plan's 6 mV. We stepped the VT of each
device group by 10 mV in an operating point at ss, 0 C (schematic) and scaled each step by its
mismatch sigma. The 1-fin two-high Nsb, which sinks the 2.5 uA under gp, gave 7.1 mV of the
8.4 mV total and the Nd diode that sets its gate 3.9 mV, because any difference between the Nst
and Nsb currents flows into x and must be taken up by the VMID pair. The pair and its loads
gave about 1 mV each. In the bias-start deck VMID also sits 10 mV above VDD/2 at tt, 25 C and
29 mV above it at ff, 105 C on nominal devices, a systematic offset whose cause was not looked at.
With Nd as 16 fins eight high (the same W/L) and Nsb as 4 fins eight high, the estimate fell to
3.0 mV, and the bias started at every corner and temperature. A `signoff sim` model run at ff,
0 C gave sigma(VMID) 2.82 mV with every row met, but at ss, 0 C the seeds' pump deck found no
operating point for seed 8 ("Timestep too small" on ng at its first point), so that change was
taken back at first. Once the seeds' decks started from seed 0's operating point (nodesets), every
seed solved at ss, 0 C with the stacked sink, and the change went back in: sigma(VMID) is 2.0 to
2.8 mV over the six conditions (`signoff sim` model runs). The systematic offset stayed (VMID 24
and 28 mV above VDD/2 at tt and ff, 105 C), so it does not come from the sink.

**VMID wait shorter than VMID's settling (pll_seq, fixed).** With the matched VMID amplifier the
logic bench's VMID-wait cases failed at every set: the worst set needs 386 ns from PRESET for VINT
to come within 1 % of VMID (bias start plus the settling curve of the model's characterisation),
and the search started at 384 ns (`signoff sim` logic). The 128-fin pair and loads slow the
amplifier's last approach. The wait is now 128 reference cycles (512 ns) instead of 64, which adds
256 ns to a cold start against the row's 10 us, and the search cases pass.

**VMID above VDD/2 at 105 C (pll_bias, fixed).** On nominal devices VMID sat 6.9, 3.9 and 8.8 mV
above VDD/2 at tt, ss and ff at 0 C, and 23.7, 16.5 and 28.3 mV at 105 C (`signoff sim` model runs
of 53d3f8c). The single-stage amplifier drove x, and the class-AB string holds VMID within a few mV
of x, so the drain of Nib sat at Nib's own gate voltage. The 128-fin slvt pair needs almost no VGS
at 1.8 uA and 105 C, which left 27 mV across Nib at ff, 105 C. In triode the stage had no gain, so
the string's bias imbalance flowing into x (Nst 3.09 uA against Nsb 3.42 uA) set VMID, and the
mirror ran with 0.26 V between its two drains. With the loop broken at Nib's gate, the VMID loop
had 16 dB of gain at tt, 0 C and none at tt, 105 C. The offset takes reach above VMID that the
band plan books for mismatch, and the logic bench's acquisition case 10 % slow at ff, 105 C fails
on it.

The amplifier now has two stages. The first stage's output y drives a pMOS common-source stage
(Ncs, twice the mirror's fins at the same density) into an nMOS sink copied from the Nd diode as
the tail is. The string's imbalance then moves y by a few mV and reaches VMID divided by the first
stage's gain. y sits within 3 mV of the mirror diode md, so the pair and the mirror see matched
drain voltages, with 0.20 to 0.23 V across the pair. A first version with the old lvt loads met the
offset, but their VSG at 10 nA a fin was only 0.07 V at 105 C, and the loop gain fell from 54 dB at
tt, 0 C to 37 dB at tt, 105 C. rvt loads of the same size give 0.13 to 0.22 V. The reference
divider's switch Nvb has 4 fins instead of 1, because its drop put vref 1 mV above VDD/2.

The loop gain below comes from scratch AC decks, not kept, with the characterisation's bias decks
around pll_bias (both pumps, the filter and the ring) and the loop opened at Nib's gate through
1 GH and 1 F. With PRESET high VMID carries the filter's 110 pF behind the preset switch. The
offset, sigma and settling come from `signoff sim` model runs of 0e0b520 (schematic).

| corner, temperature | VMID - VDD/2 before | after | loop gain | phase margin, PRESET high / low | VMID into the filter from 0 V, before / after |
|---|---|---|---|---|---|
| tt, 0 C | +6.9 mV | +0.26 mV | 54.2 dB | 75 / 86 deg | 119 / 98 ns |
| tt, 105 C | +23.7 mV | +0.22 mV | 45.8 dB | 69 / 86 deg | 229 / 96 ns |
| ss, 0 C | +3.9 mV | +0.21 mV | 50.8 dB | 81 / 87 deg | 250 / 151 ns |
| ss, 105 C | +16.5 mV | +0.09 mV | 44.2 dB | 74 / 87 deg | 368 / 161 ns |
| ff, 0 C | +8.8 mV | +0.31 mV | 56.8 dB | 70 / 84 deg | 59 / 55 ns |
| ff, 105 C | +28.3 mV | +0.33 mV | 47.5 dB | 66 / 84 deg | 133 / 55 ns |
| ff, 105 C, 0.665 V | +24.5 mV | +0.22 mV | 43.7 dB | 69 / 85 deg | 170 / 67 ns |

The settling before comes from the same VMID deck run by hand on the old netlist, and the last row's
offset before from a scratch operating point. Its figures after come from a model run at ff, 105 C
with `--at vdd=0.665`. The phase margin holds at the passive crossings as well (69 to 86 deg at ss
with R and C at 0.8 and ff at 1.2). A charge of 0.5 pC into VMID with PRESET high dies out to 0.1 mV
in 26 to 79 ns at every condition of the table, where the old amplifier took 168 and 436 ns at ss, 0
and 105 C (scratch decks). sigma(VMID) over the 20 seeds is 2.25 to 2.26 mV at every condition,
against 2.0 to 2.8 mV before. VMID into the filter now overshoots by 1.5 to 7.7 % before it settles,
where the old amplifier approached from below. During the slew the first stage pulls y far down, and
once VMID passes vref, y needs some tens of ns to return through the first stage's current. The
settling still ends within a third of the 512 ns VMID wait. The bias draws 64.8 uA at tt, 25 C, both
pump currents included, which is 45 uW against the plan's 50 uW and 2.1 uA more than before.

**Miller capacitor on x (pll_bias, not adopted).** The first two-stage version put the Miller
capacitor between x and y. With 0.12 pF the VMID loop kept only 29 to 57 deg of phase margin with
PRESET high. The filter's 110 pF behind the preset switch's 220 ohm puts a pole near 1 MHz and a
zero near 6.6 MHz into the loop, and the crossover fell between them at 5 to 12 MHz. A 100 kohm
nulling resistor with 0.4 pF raised the margin to 74 to 94 deg, but from 0 V VMID then overshot
by 13 mV at ss, 0 C and came within 1 % only after 372 ns. x had run 0.2 V above its resting
level during the slew, and it came back only at the first stage's current into 0.4 pF. Smaller
capacitors with larger resistors shortened that, but with gm1 x Rz above 1 the loop with PRESET
low crossed over at 400 to 630 MHz with 39 to 56 deg. The capacitor now runs from VMID to y, so
VMID itself is the integrating node and x stays free for the slew boost. With 0.3 pF that gives the
margins in the table above (scratch AC and transient decks at ss and ff, schematic).

**Bias start with the amplifier's tail floating (pll_bias, fixed).** With the two-stage amplifier
the characterisation's bias start deck stopped at ss, 105 C, 7 ps after PDN fell, with "Timestep
too small" on xbias.ng. In power-down both pair drains now sit near VDD, and the tail followed them
through the pair's leakage, so the eight-high tail stack held the supply across its off devices,
as the pg stacks did before the switched supplies. A 2-fin switch (Npd_tail) now holds the tail at
VSS in power-down. The deck then starts at tt, ss and ff at 0 and 105 C and at ff, 105 C on
0.665 V, with IB within 5 % 0.5 to 3.1 ns after the release (scratch runs of the deck, schematic,
and the model runs above). Dropping Npd_y or shrinking the Miller capacitor to 1 fF also let the
failing run pass, so the start after PDN is still sensitive to the step control.

## Loop bench and measurement

**Pump bias too slow from a zero start.** Started with every node at 0 V (uic), the pump's bias
nodes took about 40 ns to charge from the 10 uA unit current, and the loop did not move during
that time. The whole-loop run now starts from an operating point, with the logic's outputs low
there (ring clamped, dividers in reset, pumps off) and VCTRL and VINT set by .ic.

**First detector window DN alone (pll_ctrl).** PD_EN rose just after the REF edge that
followed the divider release, so the DN flop caught the next CK_i edge while the UP flop had
missed REF. The lone 1 ns DN window kicked VCTRL down by 15 mV and moved the phase by about
140 ps before the loop took over. PD_EN now rises on a falling REF edge, so the first window
has both halves.

**Loop not settled after 40 cycles.** With a 6 MHz crossover the slow closed-loop pole is near
100 ns, so 40 reference cycles left the ss and ff runs still moving by up to 1.5 fC a cycle at
the end. The mean of the last four cycles was then not the lock point, and cycles near it read
as pumping the wrong way. The run is 80 cycles (320 ns), which leaves every corner within a few
ps of its lock point.

**Phase-step tail past 40 cycles (loop bench, open).** Cut to the specification's 40 reference
cycles (160 ns), the whole-loop run kept lock, drift, count and power within their limits at every
corner, but three cycles at tt, one at ss and four at ff read as pumping the wrong way, the
comparison found no overshoot at tt and ff, and model_peak missed at 44.8 % at ss (`signoff sim`
loop runs of 82d387a, schematic). The 300 ps phase step leaves VINT above its lock value, and the
loop bleeds the excess off through the filter zero (R x C = 132 ns at tt, 33 reference cycles). So
the offset at tt peaks at 34.5 ps in cycle 29 and is still 29.1 ps in cycle 39, where the 80-cycle
run ends near 10 ps. The mean of the last four cycles (30.2 ps) is then not the lock point, and
cycles 18 to 20 (8.7 to 19.7 ps), which the pump already drives down toward it, count as wrong. The
peak past the mean of the last eight cycles is 2.9 ps, under the 2 % of the step that the
comparison needs.

The tail scales with the step and lasts as long as R x C, so a smaller step does not help the
comparison (its test is relative), and the start must stay 100 ps off. In pll_model on the tt, 0 C
parameter set, every filter we tried (R 1.2 to 2 kohm, C 55 to 220 pF) left the mean of cycles 36
to 39 between 19.8 and 47.7 ps, against a lock point of 5.4 ps. A faster zero gives a larger tail,
and a larger R pushes the bandwidth past 14 MHz before the tail is small. The run stays at 80
cycles, and the 40-cycle run is listed in `signoff/pending`.

**Leakage counted as pump charge (pll_measure).** Before PD_EN rises, a cycle's charge is only
leakage (a few aC), and a strict sign test counted it as wrong. Cycles whose charge window opens
before the detector enable are not judged for sign.

**Wrong count while the phase settles (pll_measure).** Output edges counted between successive
REF edges read N +- 1 whenever an output edge slid across a REF edge while the offset moved, on a
loop whose dividers were right. The count is now taken between the CK_i edges that meet REF
edges k and k+1, which is exactly N when the dividers divide by N.

**Operating point of the development deck was singular.** The behavioural bias drove its unit
currents into nodes that no stand-in loaded, so the operating point failed and VCTRL sat at 0 V.
The behavioural pumps now load IB with 20 kohm to VDD, as a diode would.

**A missing logic file goes unnoticed.** With no `.vvp` file, d_cosim prints "Unable to open
input file", holds every output low and ngspice runs on. The loop bench fails on that message,
and the measurement fails when CK_i never starts.

**Bias start lost at long steps (characterisation).** From PDN released the bias reaches its
current within 0.3 ns. With steps of up to 0.5 ns ngspice stopped with "Timestep too small" at
the bias core. The PDN run is 40 ns long at steps of 10 ps or less.

**Current through the measuring source rang (characterisation).** With trapezoidal integration
the pump bias current alternated by 1.1 % from one step to the next, so the settling check read
a bias that never settled. The bias, VMID and hold decks integrate with gear, as they hold no
oscillator.

**Ring start lost at long steps (characterisation).** The ring deck takes each band's step from
the period of the band before. At 5.9 ps the ring's start at RING_EN stopped ngspice at the head
bias node, so the step is held at 3 ps or less.

**Ring windows too short for the low bands (characterisation).** Band 0 runs at 1.9 GHz at the
bottom of the window at tt, and a 1.4 ns window held a single whole period. The bands are run in
three groups whose windows hold three periods of the group's slowest point at ss.

**Detector deck aborted at 2 ps steps (characterisation).** The pump run with a 2 ps step limit
stopped with "Timestep too small" on the VCTRL source at a REF edge. It ran at 1 ps, and now runs
at 1.5 ps, which passes at every corner of the model bench, while 2 ps still stops at tt, 25 C.

**Lowest ring point not settled (characterisation).** Against the ring bench, which starts every
point from zero, the staircase read the bottom of the window 0.5 % high at tt and 0.7 % at ss,
because the head bias settles most slowly there and was approached from above after 1 ns. The
last two points now wait 1.2 ns and 2.2 ns.

**Divider run stopped at its last step (characterisation).** At ff the M = 4 run stopped with
"Timestep too small" exactly at its stop time of 3.289 ns. The stop time is now rounded to 0.1 ns
and the step limit is 1 ps.

**Model started at a different frequency (loop bench).** The first comparison started the model
from the transistor run's preset VCTRL. There the ring curve, measured on its own bench and
interpolated, reads 0.12 % slow, which drifted the model's phase by 5 ps a cycle, and its
overshoot came out at 4.7 ps against 11.5 ps. Matching the drift before the detector enable did
not help either, because the ring is still slowing a few ns after RING_EN. The model now starts
as far from its own lock VCTRL as the transistor preset lies from the run's final VINT.

**First offset made by the divider reset (loop bench).** The REF edge that releases the dividers
meets a CK_i edge that the reset makes at once, 300 ps after it, which the model has no
counterpart for. Started from that offset the model began 22 ps off, so it starts from the cycle
before the detector enable.

**Acquisition from 15 and 20 % slow ends outside the control window (logic bench, open).** In
the loop model with the parameter sets of the model bench at 105 C (tests/cases/model/), N = 28, the
band nearest the target forced and every band scaled so that it runs 20 % slow at VMID, the target
lies 25 % above the band's VMID frequency. At ss (band 14) the FD pump gives one pulse a slip, its
pull slows as the error shrinks, and the 3 us acquire time-out ends each try with VCTRL near
0.47 V, so the loop never locks. At tt and ff the same start locks, but at VCTRL 0.549 V (tt) and
0.603 V (ff), past the window tops of 0.475 and 0.4925 V; from 15 % slow they settle at 0.487 V and
0.531 V. Past the window the model only extends the ring's end slope and keeps the pumps'
currents, which pumps out of saturation do not give, so those locks were not results. The logic
bench now counts a lock as clean only with the settled VCTRL inside the measured window, and these
ten cases fail (acquire/C/n28/trimT/-15% and -20%, T = 0 and 31; at ss only -20%).

Cause: the window is too narrow around VMID. Measured in the same sets, the bands span 29.9 % (ff)
to 40.3 % (ss) of their VMID frequency across the window; the worst band reaches 12.3 % (ff),
13.8 % (tt) and 15.9 % (ss) above VMID and 17.4 to 17.8 % below it, and VMID sits at or above the
window's middle (0.3745 V at ff against 0.3675 V). A start 20 % slow needs 25 % above VMID and
one 20 % fast 16.7 % below it, a span of 41.7 % with VMID 40 % of the way up; 15 % slow needs
17.6 % above.

Three attempts, each in the logic bench on copies of the three sets changed as said (model only,
no circuit changed, nothing adopted):
1. FD charge a pulse x 1.2 (fd_step at ff 105 C would go from 1.206 to 1.45 %): 10 failures. The
   pull-in at ss finishes within the time-out, but every slow start settles where it did, outside
   the window.
2. Every band's curve stretched x 1.45 about its middle point (Kvco/f x 1.45) with the FD charge
   x 0.83, so that the largest FD step stays at 1.45 %: 6 failures. ss passes; tt and ff from 20 %
   slow settle at 0.485 and 0.528 V, because the curves flatten toward the window top; and the
   loss-of-lock cases with REF 5 % fast or slow no longer raise LOL, since the gain was not
   re-trimmed and the loop follows the step.
3. VMID at 40 % of the window (0.325, 0.3075 and 0.3425 V at tt, ss and ff, its settling curve
   scaled with it) and Kvco/f x 1.2: 4 failures, ff from 20 % slow at both codes settling at
   0.505 V, and the two loss-of-lock cases as in attempt 2. VMID moved alone gave 13 failures, the
   fast side now leaving the window.

Those figures are from the ring as built. A redesigned ring (below) brought the ten cases down to
six in the copies described there, from 20 % slow at tt, ss and ff, at both codes, but it broke
the bandwidth at ff, 0 C and was not adopted.

Three attempts on the circuit (pll_ring) followed. The bands and curves of each were first set on
the ring bench's tuning deck run by hand on a few bands at one corner (schematic). The last one went
through the ring bench at all six corners and through the model bench. Its logic-bench figures come from
copies of the committed sets with the ring lines replaced by that run's 105 C curves (model), since
no model bench was run on the new ring and the committed sets still hold the old one. Each attempt
has its own record with its devices, runs and figures, and with ring bench reruns on a copy of
commit 386fe6e: "Attempt 1 on the logic bench: band span", "Attempt 2 on the logic bench: mid-curve at
VDD/2" and "Attempt 3 on the logic bench: reach against the FD step".
1. Band span. The bank's unit went from 7.8 to 5.2 fF with switches of half the size, and the
   fixed MOS load from 160 to 208 fins a side. Band 15 then reached 8.88 GHz at the window top at
   ss, 105 C and band 0 came down to 3.81 GHz at ff, 0 C. A first cut with a 3.9 fF unit and 240
   fins put band 0 at 4.25 GHz at ff, 0 C. The span cannot come back to the plan's 3 to 9.5 GHz at
   tt, because band 0 runs about 1.5 times faster at the window bottom at ff, 0 C than at tt. The
   span alone does not move a band's reach, so no acquisition case changed, but with the step
   halved the search needs less of each band's reach and more is left for the ring's own error.
2. VDD/2 mid-curve. On the ring as first built, band 12 at tt, 105 C reached 17.2 % above VDD/2 and
   19.6 % below. The inverter's 48-fin nMOS took over from the foot near the window top and bent the
   curve down. At 96 fins it reached 21.6 % above and 21.9 % below. Then, with the bank of attempt
   1, a share of the foot moved from slvt to rvt, whose current is still near threshold at VDD/2 and
   grows toward the top. With 24 slvt and 32 rvt fins, band 8 reached 29.2 % above and 24.9 % below
   at tt and 23.8 % and 24.3 % at ff, both at 105 C. But Kvco/f was 2.18 /V at ff, 105 C, which
   makes an FD step of about 1.84 %. A foot of 16 slvt and 48 rvt fins tilted too far, and band 13
   at ss, 105 C, which serves 7 GHz there, reached only 14.5 % below, short of the 16.7 % that a
   start 20 % fast needs.
3. Reach against the FD step. More fixed foot current (30 lvt fins instead of 18) brings Kvco/f down
   to 1.73 /V at ff, 105 C. To keep the band plan, the unit capacitor is 6.8 fF and the fixed load
   272 fins. Every ring row holds at all six corners (table below). The smallest ratio of a band's
   reach on either side to 0.6 of the step plus 2 % plus three sigma of VMID (6 mV) times Kvco/f is
   1.26 (band 12 below VMID at ss, 0 C). The band that serves 7 GHz reaches 22.9 % above and 19.8 %
   below VMID at tt (band 11), 21.9 % and 16.9 % at ss (band 14), and 19.0 % and 19.3 % at ff
   (band 8), against 13.7 to 18.6 % above before. All four cases from 15 % slow now lock inside the
   window. The six from 20 % slow still settle past the top, at 0.486 V (tt), 0.475 V (ss) and
   0.532 V (ff). The ring draws 0.654 mW at 7.08 GHz at tt, 25 C (band 12, 0.33 V), against 0.562 mW
   before. Its current is 16 % higher, with more of it from the fixed devices. The jitter estimate
   is still pending, so the noise of the rvt share was not measured.

| ring bench, schematic | tt 0 C | tt 25 C | tt 105 C | ss 0 C | ss 105 C | ff 0 C | ff 105 C |
|---|---|---|---|---|---|---|---|
| range_low, GHz | 2.643 | 2.623 | 2.604 | 1.749 | 1.730 | 3.864 | 3.784 |
| range_high, GHz | 11.28 | 11.07 | 10.53 | 9.388 | 8.831 | 12.92 | 12.01 |
| band_overlap, % | 81.95 | 82.05 | 82.57 | 79.42 | 81.04 | 85.05 | 84.58 |
| fd_step, % | 0.748 | 0.810 | 1.000 | 0.524 | 0.751 | 1.157 | 1.455 |
| reach_min_ratio | 1.986 | 2.067 | 2.323 | 1.432 | 1.887 | 2.688 | 2.885 |
| step between bands, mean, % | 7.4 | 7.4 | 7.1 | 9.2 | 8.8 | 5.7 | 5.5 |
| cpu_s | 217 | 209 | 204 | 238 | 234 | 198 | 191 |

The ring bench runs every band faster now, so it takes about 190 to 240 s of CPU a corner against
336 s at tt, 0 C on the old ring.

The higher gain moved the loop. With the trim table regenerated on the new tt, 25 C curves and its
reference left at band 12, pll_model gave bandwidths of 9.18 to 13.50 MHz over the three 105 C
copies, with the phase margin down to 62.3 degrees at ss. The loop then followed a 5 % REF step
without raising LOL, so loss_of_lock/tt/n28/ref_step_+5% and -5% failed as well (eight
failures). Band 11 now serves 7 GHz at tt, but its Kvco/f there (2.09 /V) would set a higher
target still. The reference is band 15, held at its lower lock edge for 7 GHz (1.58 /V). That
gives 7.94 to 11.06 MHz, a phase margin of at least 63.9 degrees and a cold lock within 3.0 us
in the same copies, and the logic bench fails only the six cases above.

A start 20 % slow needs 25 % above VMID, and the rest of the window has to hold 16.7 % below it
for a start 20 % fast. That is a span of 41.7 % of the VMID frequency over 0.25 V, so Kvco/f
near 1.9 /V across the whole window. The curves of this ring lose about 12 % of their span to
the bends at both ends, and the FD step caps Kvco/f at VDD/2 near 1.78 /V at ff, 105 C (1.455 %
at 1.73 /V). An FD charge that tracks the filter capacitance over the corners would leave room
(the FD step spreads from 0.524 % at ss, 0 C to 1.455 % at ff, 105 C in the runs above), and so
would a curve whose slope rises away from VDD/2 on both sides. Both are beyond the ring alone, so
the row stays pending, and the locked limits file marks it out of reach on the three records.

**Model comparison lost at 50 steps a cycle (loop bench).** With the transistor deck's step limit
raised from 2 ps to 2.8 ps (50 steps a cycle at 7 GHz) the run took 1025 s of CPU at tt and 914 s
at ss instead of about 1250 s, but the phase-step peak at ss shrank from 13.6 ps to 5.6 ps, so
model_peak missed at 21.5 % (`signoff sim` loop runs, schematic). The peak is a few ps of edge
timing a cycle, which the coarser step rounds away. The deck stays at 2 ps.

**Ring settling cut short (characterisation).** Halving the settling time before each point of the
ring staircase moved the points by up to 0.2 %, which the model's lock VCTRL and the loop bench's
comparison feel, so the settling times stay and only the windows were cut to three periods of each
band's own slowest point plus a tenth.

**Static phase error under mismatch (pll_qpdcp, fixed).** The detector-and-pump bench over seeds 1
to 20 gave a largest lock offset of 185 ps at tt, 282 ps at ss and 130 ps at ff (`signoff sim`
pdcp runs, schematic), every time seed 17 at the top of the control window, where Idn/Iup fell to
0.815, 0.718 and 0.871. The sigma of Idn/Iup at VMID was 3.4 to 3.6 %. On nominal devices the lock
point stays within 5.2 ps over the window and 11.8 ps at codes 0 and 31, so the error is the
mismatch of the half-scale replica and its servo (the cause given in the design review, R3-1), not
the detector's timing. On the matched pump the worst seed gives 25.8, 31.7 and 21.1 ps at tt, ss
and ff (detector notes: matching of the current paths; source nodes moving at every steering edge).

**Replica servo still moving after a VCTRL step (pdcp bench).** The first pdcp deck stepped VCTRL
through the three window points in one transient. 1.5 ns after a step the servo had not settled,
which left 1.2 to 5.6 ps of error in the lock point, and after a code step the pump bias was still
moving at 8 ns. Each point now starts from its own operating point. With the stopped ring's MOS
capacitors on VCTRL the operating point needed slow gmin stepping (about 10 s each) until
`rshunt=1e12` was set, which brings it to about 1 s.

**REF edges at long steps (pdcp bench).** With a step limit of 10 to 20 ps the detector runs ended
in "Timestep too small" at the REF edges. They run at 5 ps, which moves the cycle's charge by
0.06 fC (about 0.9 ps) against a 1 ps run. The running ring in the spur run aborted at 5 ps, so the
spur run keeps the ring stopped too; at 28 periods a reference cycle it adds nothing at 250 MHz.

**Mismatch decks aborted at 10 ps steps (model bench).** The short decks of the seed
characterisation stopped with "Timestep too small" at 10 ps (the pump deck at tt, 0 C, the FD deck
at ff, 0 C). They run at 5 ps.

**Transistor step against the model after the resizing (loop bench).** The first resizing's
whole-loop run at tt overshot 48.5 ps against the model's 20.0 ps, with a current of about 7 uA
inferred from VINT and VCTRL 0.3 to 1.1 ns after each REF edge. We ran a 100 ns loop deck of
our own on that circuit (tt, fixed logic codes, FD_EN high, schematic, not kept) that saves the
pump's inner nodes and its current into VCTRL. There the slope of a cycle's charge against the
offset was 72 uA and no 7 uA current appeared (0.5 uA at most), but the replica servo rang by
+-5 mV at X for the whole run (detector note on the servo's ringing). With the servo compensated
and the off sides dumping at VCTRL, the `signoff sim` loop run at tt gave a peak of 22.7 ps
against the model's 20.8 ps (model_peak 8.31 %) and settled in 10 cycles against 11
(model_settle 10 %), with lock 10.7 ps, drift 0.94 ps and 0.821 mW. Which of the two changes
brought the step back was not separated. The transistor deck took 2201 s of CPU (cpu_s 2382),
over the loop's share. The pump's sources and replicas need
their sixteen-high stacks for sigma(Idn/Iup), since a shorter stack of the same area runs at a
higher gm/ID, and the other stacks are in the trim DAC, the bias and the FD pump. The whole-loop
deck now uses ngspice's KLU solver, which takes the same steps to the same waveforms on this
netlist (16 ns of the tt deck, schematic) at 20 % less CPU (74.1 s against 92.6 s).

**Operating points lost with KLU (characterisation).** KLU also cut the restart deck's CPU by 12 %
with an identical result, but in the characterisation's pump deck at ss, 0 C and in the pump
bench's deck it lost the operating point of the bias and pump ("Timestep too small" on REF at the
first time point), which the default solver finds. The short decks keep the default solver; the
whole-loop deck, whose operating point solved with KLU at tt, ss and ff, uses KLU.

**Operating points by source stepping alone (characterisation).** Every operating point of the
pump, hold, VMID and bias decks went through gmin stepping, 1300 to 1600 Newton iterations each,
and each pump deck took two of them, one only to read VMID. With `gminsteps=0` source stepping found
the same points at tt, 0 C (pump currents within 5 ppm) in half the iterations, but it failed at
ss, 0 C on the pump deck at code 0 and on the hold and VMID decks (by-hand runs of the
characterisation's decks, schematic, not kept). The decks keep gmin stepping. The pump decks now
take VMID and their starting point from one operating point at code 16 (CPU of the model bench).

**VMID into the pump deck (model bench).** The first run with that shared operating point stopped
before its first deck, because sed took the `{vdd/2}` of the operating-point deck with `/` as its
delimiter. The placeholder is now filled with `|` as the delimiter.

**Digital and analog nodes of one name (settling run).** The first settling deck carried the
digital CK_i of its d_osc divider chain on a node `cki` beside the analog `CKI`. ngspice reads node
names without regard to case, so the two were one node and the bridges' outputs read UNKNOWN. The
digital nodes were then named with a `_d` suffix. The analog oscillator that replaced d_osc has no
digital nodes left.

**Settling run against the model and the transistors (loop bench).** With the ring and dividers
as a d_osc at CKM and the model on the band's five-point curve, the settling run at tt overshot
36.4 ps past its settled point against the model's 30.8 ps and settled in 31 cycles against 10
(model_settle 67.7 %, `signoff sim` loop at tt of 4157382, schematic and model). d_osc takes the
control at the end of each step, so it probably integrated the pump's VCTRL spikes with a bias,
and the model's curve put 7 GHz 0.63 mV above the tuned preset, about 0.1 % in frequency, which
moves the phase by 4 ps a cycle. The
oscillator is now two integrator nodes that ngspice integrates itself, and the model runs on the
oscillator's table from the table's lock VCTRL. model_peak is then 0.07 to 1.61 % and model_settle
0 % at tt, ss and ff (`signoff sim` loop of cf2b8e6). Both still overshoot more than the transistor
loop, whose 80-cycle run at tt peaked 32.3 ps past its settled point against the settling run's
37.8 ps. That was not traced, and the static table is the likely cause (CPU of the whole-loop bench).

**Timestep too small in the settling run (loop bench).** With the ring and dividers as a d_osc, the
settling deck stopped with "Timestep too small" at steps of 10 and 20 ps (at 2.044 ns, the first REF
edge, and between 15.8 and 19 ns), with or without `rshunt=1e12` and with trap or gear, and 7 ps
passed once in the bench and stopped once at 256.7 ns. With the analog oscillator, 10 ps stopped at
17.09 ns and 7 ps at 28.99 ns (by-hand decks at tt from the bench's own tables, schematic, not
kept), both with the step at 1e-23 s and no node named. At 5 ps tt and ss ran through and ff
stopped at 56.78 ns, 30 ps after a CK_q edge (`signoff sim` loop of 2c619ea), while the same ff deck
at 4 ps ran to 296 ns, where it was stopped by hand. The deck runs at 5 ps and makes a stopped run
once more at 4 ps. KLU lost the operating point of this deck, so it keeps the default solver.

## Logic and tables

**Codes folded to X in synthesis (pll_ctrl).** Flops that only ever loaded their reset value
were turned into X by Yosys. The preset codes are constants until the band search and trim
table come.

**Inverter delay deck stalled at ff (pll_tables).** The ff run at 0 C with trapezoidal
integration hung after the last edge. The deck uses gear integration, which moves the delays by
at most 0.9 %.

**Cgg spike in series stacks (pll_tables).** Cgg from a slow gate ramp showed a false spike near
threshold, because the middle node of the stack cannot follow while both devices are off. Cgg
now comes from a 1 GHz AC run on one device copy per row.

**Nearer band read from a stale count (pll_bandsearch).** When the last trial of the search was
refused, the choice between the two bracketing bands read the register that keeps the refused
trial's count, which is only written on that same edge, so it compared against the trial before.
Found in reading before the first run. The choice now takes the trial's own sum.

**Sequencer bench hung (seq_tb).** A wait for PD_EN with no bound hung the bench when a search
with a deliberately wrong band choice never reached phase lock. Every wait is bounded now, and
the sequencer and reset benches carry a watchdog that ends them with a failure.

**Icarus crash on a wait for a function (reset_tb).** `wait (f())` stops Icarus 13 at
elaboration with "internal error: Empty NexusSet from wait expression". The behavioural divider
waits on the expression written out.

**Bandwidth over 14 MHz at ff, 105 C (trim table).** The first trim table took, for a band and N
that the band does not reach at tt, Kvco/f at the far end of the control window, where the curves
flatten (about 0.94 per volt at 0.475 V against 1.8 at VMID), and so gave code 31. At ff the ring
is faster, the search picks those low bands (band 10 for N = 28, band 2 for N = 16), the loop ran
at 168 uA with Kvco/f near its VMID value, and the model bench gave 14.15 MHz at ff, 105 C and
13.5 MHz at ff, 0 C. The nearer-band search leaves any band locked between the geometric
midpoints to its neighbours at VMID, so the generator now holds each target within that range
before it reads Kvco/f. The codes run from 12 to 19, and the model gives 6.9 to 10.8 MHz over every
corner and N with the parameters of those runs.

**Cold lock judged on the ring's frequency at the REF edge (model).** The 50 ppm test read the ring
at each REF edge, where the pump's ripple on C1 moves the frequency by a few hundred ppm at lock,
so a locked run at ff, 105 C, N = 16 failed as never settled. The test now takes the ring's mean
frequency over each reference cycle.

**Reversal read from the search's last trial (pll_ctrl).** In the loop model with the
parameter set of the model bench at ss, 105 C (tests/cases/model/ss.params), every band scaled to
0.8884 at N = 24 (and to 1.0364 at N = 28), the search's last trial runs band 13 slow and hands
band 14, 6.7 % fast, to acquire. The REF edge then sits on the CK_i falling edge: the last trial
cycle crosses it as a slow slip, and the first cycle in band 14, now moving the other way, crosses
it back as a fast one. The slow slip reaches the slip-direction flop through the two re-sampling
flops after the state has become acquire, so the fast one read as a reversal, acquire handed over
to phase lock after four cycles with the ring 6.7 % fast, phase lock timed out after 512 cycles,
and the same search repeated it, so the loop never locked. A slip now counts toward a reversal only
when FD_EN was high at its sample (FD_EN delayed by three REF cycles), and both ring speeds of the
logic bench's sweep (search_nearer/ss/n24/scale0.8884 and search_nearer/ss/n28/scale1.0364) lock.

**Relock in the old band after a standby exit with a new N (pll_seq).** One CONFIG write that
cleared standby and changed N or the band override raised the one-cycle restart on the exit edge
itself. The sequencer chose the exit from resume_relock, which that restart clears only on the
same edge, so it went to relock with the codes of the old ratio, and by then the restart had passed.
The loop waited out the 512-cycle relock time-out, about 2 us, before the VMID wait and a new
search. The exit now goes to relock only when no restart is pending on its edge. The logic bench
has both writes on the tt set of the loop model (standby_exit/tt/n28/n_change_28_to_16 and
standby_exit/tt/n28/band_override, the second forcing band 13 over the searched band 12). In
`signoff sim signoff/pll.toml logic --out build/logic` on commit 260298d, both exits go straight to
the VMID wait and lock 2.95 and 1.94 us after the exit. The bench's program built on a copy of
rtl/ with the pll_seq.sv of 55122f3 (`cmake -DPLL_RTL_DIR=...`, then `pll_logic_bench
--params-dir tests/cases/model`) fails both, since each exit went to relock, timed out and locked
4.92 and 4.00 us after the exit. The other 377 checks gave the same 20 failures with either
sequencer.

## Control logic layout

**Flow bench stopped on the timer's note (pll_measure flow).** The first reader failed on every
warning in the reports of the routed-timing step. With the crossing between CK_i and REF left
undeclared (the layout fault), OpenSTA prints "No common period was found between clocks ck_i and
ref" and still times those paths on the closest pair of edges, so the bench stopped instead of
printing the negative slack. The reader now keeps that one note and its slack (-0.177 ns at slow
on a patched copy, extracted layout), and still fails on any other warning, such as an unclocked
register.

**Kit deck markers from the stock settings (flow).** On a routed run of the first configuration (the
platform's power grid, tracks and routing layers) the kit's KLayout deck (ORFS's `make drc`) gave 66
markers. Run on every kit cell that the layout uses, placed alone, the deck gives 25 of them
exactly, in AO211x2, the tie cells and DFFASRHQNx1, so those are the kit's own. The other 41 came
from our settings, in three groups below. The stock gcd on the same flow and deck (a hand run in
`build/gcd`) gave 41 markers, among them the same three power-grid via markers, 9 M1 notches and a
V1.S.4 between landings, beside 22 GATE.S.1 in its top cell and the markers of its own flop, which
were not looked into.

**M1 notches at the via landings (flow/tracks.tcl).** 29 markers were M1 spacing at the V1 landings
on the cells' pins: 19 under M1.S.2, which the deck writes out with a blank name, and 10 under
M1.S.6, with 3 more V1.S.4 between landings on diagonal tracks. The cells draw their M1 pins on a 27
nm grid from the row origin, and the platform's M1 tracks are 36 nm apart, so for half the pin
columns the nearest track lies 9 nm off the pin's centre, and the pin access put the landing there.
The 22 nm landing then hung over the pin's edge and left a notch under 25 nm against the pin's own
bend. M1 is not routed, so its tracks now follow the pin grid, and every landing sits on its pin.
The M1 and V1 markers of the design were gone in the next run.

**Power-grid vias narrower than their metal (flow/pdn.tcl).** The stock grid drops a via stack from
the M2 rails to 120 nm M5 stripes and joins them to 288 nm M6 stripes. The deck wants each V2, V4
and V5 exactly as wide as the metal above it (V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2), as the kit's
design rule manual also asks for V4, and flagged the middle cut of every three-cut V2 array and
every cut of the V4 and V5 arrays (one marker a via cell). The deck's V5 check looks at the vertical
edges of M6, which runs horizontally, so it fails every V5 on an M6 stripe whatever its width. A
first attempt kept the M5 stripes and gave `add_pdn_connect` a 96 nm cut pitch, to put two V4 cuts
on the stripe's edges. pdngen could not fit two of its 46 nm landings on 120 nm and fell back to one
centred cut, so the run gave 284 V4.M5.AUX.2 markers, and two M4.S.3 where the stacks' M4 pads,
which sit on the rails and so off the M4 tracks, came within 7 nm of a routed M4 tip. The grid now
stops at 18 nm M3 stripes, which take one V2 exactly their width, and they are the block's pins. The
worst IR drop is 0.23 mV against 0.28 mV before.

**M4 line ends a nanometre apart (flow/config.mk).** With the grid on M3, 4 markers were left, all
M4.S.5: two M4 line ends on neighbouring tracks overlapping by 1 to 12 nm, against the deck's
minimum parallel run of 44 nm. The router's M4 rules (corner spacing and end-of-line keep-out) let
such a pair through once the ends overlap at all, and its short end patches made the overlap. The
first cases were all at the M5 pins on the bottom edge, so a run with the pins at least 6 tracks
apart (PLACE_PINS_ARGS) was tried. It gave 6 M4.S.5, one of them inside the core. Routing now stays
on M2 and M3, with the pins on those layers, and the next run left only the kit cells' 25 markers.
The slack at slow went from 0.051 to 0.048 ns and at fast from 0.023 to 0.021 ns, and the CPU of the
flow and its timing step from 272 to 296 s (a rerun of the first configuration took 320 s on the
same machine).

**V1 landing over a pin's edge (flow/config.mk).** After the standby exit change in pll_seq, the
kit's deck gave one marker outside the kit's cells, an M1.S.4-5 (31 nm between two short M1 edges)
in the top cell at (11.29, 15.26) um. The router had put a V1 on the A2 pin of an AO31x2 where an
M2 track runs along the top edge of the pin's horizontal segment (0.099 to 0.117 um in the cell).
In every row one M2 track lies on that edge, so the 22 nm landing stood 11 nm above the segment,
and its corner came 30 nm from the corner of the pin's upper stub. The router's M1 rules have no
spacing between short edges, so it saw nothing wrong. With VIA_IN_PIN_MIN_LAYER and
VIA_IN_PIN_MAX_LAYER at M1, pin access keeps only the landings that stay inside their pin. Every
pin still has access points (2086 valid via points against 2591 before), and the next run left
only the kit cells' 25 markers.

The setting trades one hazard for another on some placements. On a patched copy of the layout fault,
whose placement differs, the same flow left one V1.S.4 (27 nm corner to corner between a landing
with a 5 nm M2 end cap and one without) between two landings on diagonal tracks in HAxp5 at
(10.14, 4.69) um. A hand run of that placement without the setting gave no V1.S.4 but an M1.S.4-5
of the kind above at (4.92, 9.32) um. The router's V1 rule is 18 nm spacing only, so it cannot see
either. The design itself has neither marker, and the fault still fails flow_slack_slow (-0.1871 ns
at slow, -0.086 ns at fast, `signoff sim signoff/pll.toml flow` on a copy of a70a970 with the patch).

**OpenROAD's own rule check (flow/route_repair.tcl).** drt::check_drc on the final database flagged
markers that the router's last count did not: 10 on the first configuration, 2 before the standby
exit change, 1 after it, and 5 on the stock gcd. Each lay at a short patch that the router adds at a
wire end, which leaves two line ends on neighbouring M2 or M3 tracks staggered by a nanometre, or
two landings of one net 2 nm apart under their own jog. The LEF's end-of-line keep-out, corner and
same-net spacing rules flag them, and the kit's deck, whose M2 and M3 rules have no such checks,
does not. Routing with `-clean_patches` gave the same 10 markers on the first configuration.

The check now runs at the end of the route step, and every signal net within a gcell of a marker is
ripped up and routed again, for up to three passes. The flow bench runs the check once more on
`6_final.odb` and counts its markers in flow_violations. On a hand run of the route step without
the pin access setting above, the first pass found the one marker, 41 nets within 0.54 um were
ripped up, and the second route left no marker. That route step took 494 s of CPU instead of
about 200 s, because the second route visits every tile again. With the pin access setting the
first route leaves no marker, so the repair only runs the check (9 s).

The flow bench (`signoff sim signoff/pll.toml flow` on commit 4020545, extracted layout) gives no
router, check, antenna or rule violation, the deck's 25 markers all in the kit's cells, and a slack
of 0.0588 ns at slow and 0.0255 ns at fast with the 5 % derate, against 0.0588 and 0.0254 ns
before. Its cpu_s was 718.5 with a load average of about 11 on the eight cores, and 642.2 in a
rerun on dc816b4 (only docs and comments changed) at a load of about 8, where the route step took
243 s and the deck 201 s. The same bench on a copy of 99e32a1, before the pin access setting and the
rule check, ran at that load right before it, and its steps took 692.2 s of CPU, 291 s of it in the
route step. In hand runs of the same hour the router itself took 160 s of CPU with the pin access
setting and 241 s without it.

## Jitter estimate

**Pump noise four times the hand figure (pll_qpdcp).** The plan expected about 1e-23 A^2/Hz from
the two output sources in the detector window. `.noise` of the pump with VCTRL held at lock (the
model bench at tt, 25 C, `signoff sim` model with `--at temp=25`) gives 4.0e-23 A^2/Hz at 1 MHz
in the window, 1.0e-23 over the cycle. The replica leg carries most of it (1.4e-23 from its DN
stack, 1.3e-23 from its UP stack, against 0.7e-23 and 0.6e-23 from the output sources), because
the servo copies the half-scale replica's noise onto NB, and so into the DN source at twice its
current, up to beyond 10 MHz. The pump still gives 0.61 ps of the 1.73 ps total, inside its 1.0 ps
split, so the design stays. A servo well below the loop's bandwidth or a full-scale replica would
remove most of it.

**Filter R over its split (pll_filter).** The 1.2 kohm R gives 0.64 ps against the plan's 0.4 ps
(the same run). Its noise current into VCTRL is 4kT/R above the zero at 1/(2 pi R C), so at a fixed
bandwidth a smaller R needs a larger Icp, whose noise grows as well. The total meets the 2 ps
design target, so R stays.

**Kick runs drifting off their phases (noise_ring.sh).** With every ISF kick of the same sign, the
shifts of the slow PB node added up to 63 ps over the run, so later kicks landed at the wrong phase
of the cycle. Kicks now alternate in sign, the run stays within 3.1 ps of the reference, and the
ISF measurement corrects each kick's phase by the drift so far.


## Crossings of the ranges

**Pump copy short at ss, 105 C with passives at 0.8 (pll_qpdcp, fixed).** With rfactor 0.8 the
beta multiplier gives IB 11.6 uA at ss, 105 C instead of 8.7 uA. The UP reference's sixteen-high
pMOS stack then takes 0.49 V, so PG sits at 0.18 V instead of 0.21 V, and the DAC's sixteen-high
nMOS stacks, whose gates rise with IB to 0.45 V, have 0.15 V across them (dac4) instead of
0.19 V. Icp at code 16 rises only to 80.9 uA from 68.6 uA, and the copy from IB falls from 7.90
to 6.96 against pump_scale's floor of 7.68. At 0 C the copy is 8.02, and at ff with passives at
1.2 it is 8.52 at 0 C and 8.50 at 105 C. These figures come from the pump bench's deck as
signoff wrote it for `make crossings` at ss, 0 C, run by hand with the temperature and the
passives edited (schematic), because signoff refuses the pump bench at the passive crossings
(note below).

The loop loses the same share. Icp x R at code 16 falls from about 99 mV to 77.2 mV (the model
bench's characterisation), and the model bench at ss, 105 C with passives at 0.8 gives
bandwidth_low 5.75 MHz (seed 5, N = 28) and 6.37 MHz on nominal devices (N = 24), against the
6 MHz floor (`make crossings`, model_ss_passives). At N = 28 the target of 7 GHz lies about 7 % from
both band 13 and band 14 at VMID. Seeds 5 and 9 choose band 13 and lock at 0.392 V, 49 mV above
their VMID, where trim code 12 and the flatter curve give the lowest bandwidth. Every other seed
chooses band 14 and gives 7.6 to 7.9 MHz there.

The weak-inversion bias makes IB about T/R, so it spans 0.7 to 1.45 times its nominal value over
temperature, corners and R, and the pump must hold its copy over all of it at 0.665 V. The fix
lowers the density of every copy. PG sits one VSG of the UP mirror below VDD, and that VSG is
shared by the UP reference and the UP sources, so the UP sources now have 256 fins (the replica
128) and the reference 32 fins at an eighth of their current instead of a quarter, all still
sixteen high. At ss, 105 C with IB at 11.6 uA their VSG is about 0.12 V smaller (two-in-series
pmos_lvt table) and PG sits at 0.26 V instead of 0.18 V. The IB diode has 60 fins and each DAC
unit 2 fins carrying IB/30, a quarter of the first density, which takes the DAC's gates from
0.45 to 0.31 V and its saturation voltage down with them. The legs biased from the diode's gate
(VCP, the servo tail and the dump follower) follow it. Icp at code 16 is still 128/15 of IB and
every code keeps its weight, so the trim table stays valid. In a scratch deck with an ideal IB
(schematic, not kept) the copy at code 16 stays within 0.7 % of 128/15 from 5.5 to 11 uA at 0 C
and within 3.4 % from 8 to 14.5 uA at 105 C, at every corner on 0.665 V, where it was 6.05 at ss,
105 C and 14.5 uA before. At 11.6 uA there, codes 12 to 19 are 0.9 to 2.2 % under their drawn
weights instead of 14 to 22 %.

The larger UP current then asked more of the DN side at the bottom of the window. With the DN
sources still at 80 fins (on the first resizing, next note), NB reached 0.64 V at VDD/2 - 0.125 V
and Idn/Iup fell by 3.1 % at ss, 105 C with IB at 11.6 uA (the same scratch deck, UP and DN each
on alone). The DN sources are now
100 fins and the DN replica 50, which leaves -0.4 % there and -1.4 % at 13.1 uA. With 120 fins it
was +0.1 % at 11.6 uA, but the servo then had to pull NB lower at the top of the window, where
Idn/Iup rose to +1.0 % at the corner's own IB against +0.4 % with 100 fins, so 100 fins were kept.
After a 10 mV step of VCTRL the servo still settles X within 1 mV in 2 ns at tt, ss and ff without
ringing, and its systematic offset (X against VCTRL, nominal devices) went from -1.4 to -2.1 mV
at tt.

With the reference at an eighth its gm halved, so PG has 0.5 pF to VDD instead of 1 pF. A step
of the code from 0 to 16 is then 15 % short 10 ns later at tt (16 % before, 25 % with 1 pF), and
PG moves 1.7 mV over a cycle at lock at tt, 105 C (1.2 mV before). Over a cycle at lock at code 31
the block draws 142 uW at tt, 0 C and 193 uW at tt, 105 C (the same short deck as the note on the
lock point at the ends of the trim range, which gives 145 and 180 uW on the pump before).

The diode's gate now sits lower, so the bias's own output stack keeps more of its headroom and
gives 13.13 uA at the crossing instead of 11.6 uA (1.47 times the corner's 8.95 uA). The benches
on the resized pump (schematic unless marked model):

| figure and run | limit | before | resized pump |
|---|---|---|---|
| pump_scale, `signoff sim` pump at tt, 0 / 105 C | 7.68 to 9.39 | 8.46 / 8.20 | 8.54 / 8.54 |
| pump_scale, `signoff sim` pump at ss, 0 / 105 C | 7.68 to 9.39 | 8.41 / 7.90 | 8.52 / 8.49 |
| pump_scale, `signoff sim` pump at ff, 0 / 105 C | 7.68 to 9.39 | 8.48 / 8.33 | 8.55 / 8.57 |
| pump_scale, `signoff sim` pump at ff, 105 C on 0.665 V | 7.68 to 9.39 | 7.99 | 8.51 |
| copy, pump deck by hand at ss with passives at 0.8, 0 / 105 C | 7.68 to 9.39 | 8.02 / 6.96 | 8.49 / 8.32 |
| copy, pump deck by hand at ff with passives at 1.2, 0 / 105 C | 7.68 to 9.39 | 8.52 / 8.50 | 8.57 / 8.61 |
| bandwidth_low, model bench at ss, 105 C with passives at 0.8 (model) | >= 6 MHz | 5.75 (seed 5) | 7.02 (seed 5) |
| bandwidth_low_nominal, same run (model) | >= 6 MHz | 6.37 | 7.98 |
| Icp x R at code 16, same run | | 77.2 mV | 104.6 mV |
| static_phase_error, `signoff sim` pdcp at ss | <= 50 ps | 31.7 ps (seed 20) | 23.3 ps (seed 20) |
| nominal lock point, bottom / middle / top, same run | | 2.8 / 5.7 / -3.1 ps | 0.4 / 6.4 / -0.3 ps |
| sigma(Idn/Iup) over the window, same run | plan 1 % | 0.98 % | 0.69 % |
| spur, same run | <= -32 dBc | -49.5 dBc | -50.9 dBc |
| restart_up, `signoff sim` restart at ss, 0 / 105 C | <= 1.2 ns | 1.117 / 1.119 ns | 1.117 / 1.119 ns |

The figures before are the README's and those of `make crossings` on the previous pump. The
hand runs are the decks that `signoff sim` pump wrote at ss and ff at 0 C, run again with the
temperature and both passives edited. On the corners' own passives the model bench
(`signoff sim` model, model) gives:

| row or figure | limit | tt, 0 C | tt, 105 C | ss, 0 C | ss, 105 C | ff, 0 C | ff, 105 C |
|---|---|---|---|---|---|---|---|
| bandwidth_low, worst of nominal and seeds | >= 6 MHz | 7.51 (15) | 8.33 (15) | 7.56 (15) | 7.61 (7) | 7.32 (15) | 7.07 (15) |
| bandwidth_low_nominal | >= 6 MHz | 8.18 | 8.84 | 8.30 | 10.01 | 7.72 | 7.79 |
| bandwidth_high, worst | <= 14 MHz | 9.05 (3) | 9.92 (3) | 10.08 (3) | 11.70 (3) | 9.83 (10) | 10.79 (2) |
| phase_margin, worst | >= 55 deg | 66.93 (15) | 66.91 (3) | 65.30 (3) | 63.94 (3) | 63.05 (15) | 62.60 (15) |
| cold_lock, worst N and seed | <= 10 us | 3.43 (8) | 3.01 (18) | 3.94 (5) | 3.92 (16) | 2.95 (8) | 2.97 (2) |
| sigma(Icp) at code 16 | plan 4 % | 3.72 % | 2.54 % | 3.72 % | 2.49 % | 3.71 % | 2.54 % |
| sigma(Idn/Iup) at code 16 | plan 1 % | 0.90 % | 0.66 % | 0.91 % | 0.72 % | 0.89 % | 0.63 % |

Every seed locks, and the jitter and relock rows print no figure there, as before. The model's
short deck now keeps sigma(Idn/Iup) under the plan's 1 % at 0 C as well, where the first pump
gave 1.00 to 1.10 %. sigma(Icp) at 105 C is about 2.5 % against 1.7 to 2.3 % before, because the
old copy sagged as IB rose and so cancelled part of the bias's own spread. The bias still gives most
of it at 0 C (3.3 % of IB at tt, 0 C in a scratch deck of the pump bench over the same seeds,
against 1.6 % for the copy).

The detector-and-pump bench also runs at the passive crossing (`signoff sim` pdcp with `--at
rfactor=0.8 --at cfactor=0.8 --at temp=105`, IB 13.1 uA): static_phase_error 32.2 ps (seed 20),
sigma(Idn/Iup) 0.77 % and a spur of -45.2 dBc. There the DN side reaches the end of its range at
the bottom of the window, where the nominal lock point is 14.9 ps against 6.7 ps in the middle
and 5.3 ps at the top, and at code 31 (164 uA), where it is 23.8 ps and the worst seed 49.1 ps.
The trim table's codes run from 12 to 19.

`make crossings` on the merged circuits (the two-stage VMID amplifier with the resized pump,
commits 522638e and 4569a19) gives the copy 8.49 and 8.32 at ss with the passives at 0.8 (0 and
105 C, the pump deck by hand) and 8.57 and 8.61 at ff with 1.2, and bandwidth_low on the worst
seed 7.15 MHz (seed 5) and 8.30 MHz (seed 3) at the ss passive crossing (model), where the pump
branch alone gave 7.02 MHz on seed 5 at 105 C (`doc/crossings.md`).

The first resizing of this fix is the next note.

**UP mirror at a quarter with twice the fins (pll_qpdcp, not adopted).** The fix above first kept
the reference at a quarter of the UP sources and doubled every fin count instead (reference 64
fins, DAC units of 2 fins over a 30-fin diode). The copy held as well, but the block drew 203 uW
over a cycle at lock at code 31 at tt, 105 C, against the budget of 0.2 mW, because the copy no
longer sagged at code 31 as the first pump's did (180 uW there). With the reference at an eighth
and 1 pF still on PG, a code step was 25 % short 10 ns later at tt against 16 % before, which
the whole-loop run's first cycles would feel, so PG went to 0.5 pF. With the reference at an
eighth and DAC units of 1 fin over a 30-fin diode, sigma(Icp) at code 16 was 3.87 % at tt, 0 C
over seeds 1 to 20 (scratch deck of the pump bench, bias included), against 3.72 % with the
2-fin units and the 60-fin diode. Two smaller changes did not give enough on their own at ss,
105 C with 11.6 uA: the PG-gated pMOS as slvt raised PG by 45 mV and the copy only to 7.64, and
the DAC and diode at four times their fins with the old mirror gave 7.74 (scratch sweeps, not
kept).

**Bias start at ss, 0 C with passives at 0.8 (char_bias_start.sp).** The model bench's
characterisation stopped in its bias-start deck at ss, 0 C with rfactor and cfactor 0.8, so the
model bench gave no figures there (`make crossings`, model_ss_passives, on e487a44). The supply
ramp ran, but the second run, which starts from power-down at full supply, found no operating
point. Gmin stepping, source stepping and the transient operating point all failed, with
"Timestep too small" on xbias.ng. Hand runs of the same deck at ss, 0 C (schematic) passed at
rfactor 0.7, 1.0 and 1.2 and failed the same way at 0.8 with cfactor 0.8 or 1.2, and 10 fF on ng
did not help. A 1 Tohm shunt on every node for that run (`option rshunt=1e12`, as the
detector-and-pump decks use) settles it, and leaves the start after the release at 1.6189 ns at
tt, 25 C, as without it.

**Bias start at ss, 105 C with passives at 0.8 (char_bias_start.sp, fixed).** On the two-stage
VMID amplifier and the resized pump, the model bench stopped in its bias-start deck at ss, 105 C
with rfactor and cfactor 0.8 (`make crossings`, model_ss_passives, on 522638e), so the model bench
gave no figures there. The supply ramp ran, and the start from power-down failed 7 ps after the
release with "Timestep too small" on xbias.ng at the deck's 10 ps step limit. Hand runs of the
same deck (schematic) passed with a 2 ps limit and with reltol 1e-4, and both gave the same
settling (within 2 % of the final IB 3.97 ns after the release, IB 13.12 uA). The deck now runs
the release at 2 ps steps; at tt, 25 C the 2 % settling moves from 1.695 to 1.669 ns after the
release (hand runs of the same deck, schematic).

**Bias start at ss, 0 C after the FD pump was parked (char_bias_start.sp, fixed).** With the
FD pump's enable devices and clamps (hold leakage note), the model bench stopped in its bias-start
deck at ss, 0 C on the corner's own passives (`signoff sim` model runs of 3105684): the power-down
operating point before the release failed again with the 1 Tohm shunt, first on the ring's
internal nodes and then with "Timestep too small" on xbias.ng. A 10 Gohm shunt settles it, and a
hand run of the same deck at tt, 105 C gives the same start after the release (0.446 ns to 5 % of
the final IB) with either shunt (schematic).

**Pump bench refused at the passive crossings (benches/pump.sp, open).** `signoff sim` stops
the pump bench with `--at rfactor` or `--at cfactor` before any run ("the deck of bench pump
never uses {cfactor}"), because it looks for the parameter in the deck's own text, and the deck
takes every resistor and capacitor from pll_bias and pll_qpdcp. So pump_scale has no signoff
figure at the passive crossings, and the hand runs in the first note stand in for it. The
restart and model benches do run pll_qpdcp and pll_bias there.

**Mismatch at ff, 0 C with the passives at 1.2 (pll_qpdcp and pll_bias, open).** The model
bench's seeds gave sigma(Icp) 4.01 % and sigma(Idn/Iup) 1.09 % at code 16 there, against the
plan's 4 % and 1 % (`make crossings`, model_ff_passives on 4569a19). On the corners' own passives
the same figures were at most 3.72 % and 0.91 %, and every loop row held at the crossing. No
device leaves saturation there. The bias makes IB about T/R, so with R at 1.2 the pump's Iup at
code 16 is 56.9 uA at ff, 0 C against 85.1 uA on the corner's own passives. Every copy of IB then
runs nearer weak inversion, and its share of the spread grows with its gm/ID.

We shifted each group of devices by its own sigma (the fin sigma over the root of the group's
fins), one group at a time, in the seeds' pump deck at ff, 0 C (scratch runs of
`benches/decks/seeds_pump.sp`, schematic, not kept). From R at 0.8 to R at 1.2 the copies' terms
grew by 15 to 30 %, while the bias's nMOS pair stayed at 2.0 % of Icp, because it moves IB by its
offset over I x R, and I x R is n kT/q ln 8 in weak inversion. The largest terms at the crossing:

| group | Icp, R at 0.8 | Icp, R at 1.2 | Idn/Iup, R at 0.8 | Idn/Iup, R at 1.2 |
|---|---|---|---|---|
| Np2, the bias's pMOS diode | 1.73 % | 2.09 % | | |
| Nn1, the bias's nMOS diode | 1.99 % | 1.98 % | | |
| Ncp, the copy to IB_CP | 1.16 % | 1.42 % | | |
| Nib, the pump's IB diode | 1.05 % | 1.20 % | | |
| Npg, the UP reference | 0.85 % | 1.01 % | | |
| Nrd, the DN replica | | | 0.48 % | 0.60 % |
| Nru, the UP replica | | | 0.43 % | 0.51 % |
| Nsd, the DN source | | | 0.34 % | 0.43 % |
| Nsu, the UP source | 0.30 % | 0.36 % | 0.30 % | 0.36 % |
| Nrdc and Nsdnon, the DN cascodes | | | 0.25 and 0.20 % | 0.29 and 0.26 % |

The sources sit in moderate inversion, where a wider stack barely helps, because its gm/ID rises
as its density falls. A longer stack at the same density keeps VSG, NB and the saturation voltage
and lowers the spread by its length. The fix:

| devices | before | after |
|---|---|---|
| Nn1 and Nn2 (pll_bias) | 96 and 768 fins, two in series | 384 and 3072 fins, two in series |
| Nsu, UP source | 256 fins, 16 in series | 384 fins, 24 in series |
| Nru, UP replica | 128 fins, 16 in series | 192 fins, 24 in series |
| Npg, UP reference | 32 fins, 16 in series | 48 fins, 24 in series |
| Nsd, DN source | 100 fins, 16 in series | 150 fins, 24 in series |
| Nrd, DN replica | 50 fins, 16 in series | 75 fins, 24 in series |
| Nsdnon and Nsdnoff, DN steering | 48 fins | 96 fins |
| Nrdc, DN replica cascode | 24 fins | 48 fins |

Each part on its own fell short in the same characterisation at ff, 0 C with R at 1.2 (the seeds'
characterisation run alone, next paragraph). The larger pair and the longer DN stacks gave 3.24 %
and 0.96 %, the UP stacks added to them 3.09 % and 0.90 %, and the wider DN cascodes added to the
first two 3.24 % and 0.87 %. The cascodes with the pair alone gave 1.10 %, because the 16-high DN
stacks still dominated. All of it together gives 3.09 % and 0.78 %.

On the fixed circuits (commit 9b56475, whose circuits are those of ccf92bb) the model bench at the
crossing (`RING_JOBS=1 CHAR_JOBS=1 NOISE_RING_JOBS=1 signoff sim signoff/pll.toml model --corner ff
--at rfactor=1.2 --at cfactor=1.2 --at temp=0 -j 1`, cpu_s 849) gives sigma(Icp) 3.09 % (worst
seed 15, -6.41 %) and sigma(Idn/Iup) 0.78 % (worst seed 19, 1.65 %). Its rows there are
bandwidth_low 7.56 MHz (seed 12), bandwidth_low_nominal 8.26 MHz, bandwidth_high 10.33 MHz,
phase_margin 65.2 deg, relock 0.18 us, cold_lock 3.73 us and vmid_offset 0.24 mV, all met, and
jitter prints no figure there, as before (model). The other conditions come from
`benches/characterise_seeds.sh` run alone on the same netlists with the signoff settings of each
condition written by hand (schematic, not kept), which gives the figures of the model bench
exactly (4.01 % and 1.09 % on the circuits before the fix, on e65ef23):

| condition | sigma(Icp) before | after | sigma(Idn/Iup) before | after |
|---|---|---|---|---|
| tt, 0 / 105 C | 3.72 / 2.54 % | 2.78 / 1.89 % | 0.90 / 0.66 % | 0.64 / 0.46 % |
| ss, 0 / 105 C | 3.72 / 2.49 % | 2.76 / 1.85 % | 0.91 / 0.72 % | 0.64 / 0.48 % |
| ff, 0 / 105 C | 3.71 / 2.54 % | 2.77 / 1.88 % | 0.89 / 0.63 % | 0.63 / 0.44 % |
| ss with passives at 0.8, 0 / 105 C | 3.43 / 2.04 % | 2.47 / 1.52 % | 0.76 / 0.80 % | 0.51 / 0.52 % |
| ff with passives at 1.2, 0 / 105 C | 4.01 / 2.77 % | 3.09 / 2.09 % | 1.09 / 0.78 % | 0.78 / 0.55 % |
| ff, 105 C on 0.665 V | 2.53 % | 1.87 % | 0.68 % | 0.46 % |

The figures before are those of the table in the note on the pump copy above and of
`doc/crossings.md`, which still holds the runs before the fix.

The detector-and-pump bench on ccf92bb (`signoff sim signoff/pll.toml pdcp --corner tt --at
temp=0`, and `--corner ss` and `--corner ff` at their own temperatures) meets every row:

| figure | limit | tt, 0 C | ss, 105 C | ff, 0 C |
|---|---|---|---|---|
| static_phase_error | <= 50 ps | 13.9 ps (seed 20) | 24.1 ps (seed 5) | 11.9 ps (seed 3) |
| sigma(Idn/Iup) over the seeds | plan 1 % | 0.63 % | 0.47 % | 0.62 % |
| nominal lock point, bottom / middle / top | | 4.5 / 6.0 / 5.4 ps | -2.6 / 4.9 / -5.5 ps | 1.8 / 3.3 / 4.3 ps |
| nominal lock point, code 0 / 31 | | 8.3 / 3.9 ps | 8.0 / 4.3 ps | 5.2 / 2.3 ps |
| spur | <= -32 dBc | | -68.1 dBc | |
| cpu_s | | 920 | 932 | 919 |

The runs shared the machine with others, so their CPU time is not comparable with the CI run's.
The spur went from -50.9 to -68.1 dBc, where the worst seed's ripple at 250 MHz is 11.5 uV. The pump
bench gives pump_scale 8.54 at tt, 8.52 and 8.49 at ss and 8.55 and 8.57 at ff (0 and 105 C), and
IB at ff, 0 C falls from 9.95 to 9.76 uA, since the larger pair sits deeper in weak inversion. The
restart bench meets its rows at tt, ss and ff (restart_up at most 1.119 ns). After a 10 mV step of
VCTRL the servo now leaves about a fifth more of the step after 2 ns at ss, 105 C, without
overshoot, because NB carries 2.25 times the gate area (scratch deck, schematic).

The fix was taken out again, because the model bench's decks failed with it at 0 C (note on the
bias and exit decks below). The pump side alone, with the pair as built, gave 3.89 % and 0.78 % at
the crossing (`signoff sim` model run of 01be892, model), which leaves sigma(Icp) no margin, since a
sigma from 20 seeds is uncertain by about 16 % of itself. It puts the pair's share of Icp at about
2.7 % as built, more than the one-group shift gave. The whole fix on 942da1e, with the bias decks
mended, gave 3.09 % and 0.78 % at the crossing again and 1.85 to 2.78 % and 0.44 to 0.64 % at tt,
0 C and at tt, ss and ff, 105 C, with every printed row met, but the model bench stopped at ss and
ff, 0 C in a standby-exit deck.

**Sampler figure on the shortened FD beat (fd_beat.sp, withdrawn).** A cut of the FD beat deck
raised FD_EN on the first falling REF edge and started the beat two cycles earlier. The ring
bench's figures were the same, but the model bench, which reads the samplers' delay from the same
run, gave no figures at any of tt, ss and ff, 0 and 105 C (`signoff sim` model runs of 5bbd693); the
log read, at tt, 0 C, ends with "SI or SQ never changes after a REF edge". The samplers are
cleared while FD_EN is low, which is the likely cause, since they then see none of the REF edges
that the figure is read on. This was not traced further. The deck went back to its earlier timing.

**Bias and exit decks on the resized pump and bias (char_bias_start.sp, char_hold.sp,
restart_exit.sp, open).** With the resized pump and bias of the mismatch note at ff, 0 C with the
passives at 1.2, the model bench's characterisation failed at all three 0 C conditions (`signoff
sim` model runs of 9c71282, schematic): at tt the bias start after PDN still moved in the last
fifth of its 10 ns run, at ff the bias start deck stopped with "Timestep too small" on xbias.ng at
its 5 ps step limit, and at ss the hold deck's operating point failed on xbias.pg. The circuit was
taken out again (6060f1e).

We ran the decks that signoff wrote by hand, with and without the larger pair (schematic, not
kept). The first two failures come from the pair. Its four times larger gate area on ng makes IB
overshoot to 9.4 uA after the release at tt, 0 C, fall to 4.8 uA and then creep to its final
7.71 uA with a time constant of about 2.7 ns. At ff the same fast swing of ng is what the step
control gave up on. The hold deck's failure comes from the 24-high pump stacks, because it fails
the same way with the pair as built.

These deck settings get both decks through at every condition tried, on the resized circuit:

| deck | setting | as on main | mended |
|---|---|---|---|
| bias start | run after PDN | 10 ns | 30 ns, so IB settles inside it (to 5 % 7.7 ns after the release at tt, 0 C and 10.5 ns at ss, 0 C) |
| bias start | reltol of that run | 1e-3 | 5e-4, with the settling of 2 ps steps at ff, 0 C (5.24 against 5.25 ns); 1e-4 lost the power-down operating point at ss, 0 C |
| bias start | PDN fall | 20 ps | 100 ps, since with the passives at 1.2 the step still gave up 3 ps after a 20 ps release |
| hold | shunt on every node | none | 1 Tohm, which moves the held currents by under 1 % |

The 30 ns start is well inside the sequencer's bias wait of 32 REF cycles (128 ns) and the plan's
0.13 us for the bias in the cold lock. It costs CPU, though, 64 to 89 s for the deck against about
28 s before. With these settings (`signoff sim` model runs of 942da1e) the characterisation then
stopped at ss and ff, 0 C in a standby-exit deck, whose operating point (ring clamped, dividers in
reset, 1 Tohm on every node, gmin stepping skipped) source stepping no longer found with the larger
pair. By hand, a 10 Gohm shunt let source stepping complete at both conditions. In the model bench
with that shunt (`signoff sim` model runs of 434e824 at ss and ff, 0 C) ff went through its
characterisation, but at ss the deck at N = 24 then failed the same way, with source stepping stuck
on the dividers, so the shunt alone does not mend it. The circuit and the decks stand as on main,
with the row open. The
attempt records on the mismatch at ff, 0 C with the passives at 1.2 (attempts 1 to 3) give every
run.

**Jitter estimate on the shortened lock deck (pdcp_lock.sp, fixed).** With the stopped ring
taken out of the detector-and-pump lock deck to save CPU, the model bench's jitter estimate at
tt, 25 C stopped with "a detector flop is in the wrong state at a noise point" (fresh-clone
`.ci/run` of 6060f1e): its noise decks, which hold the stopped ring, start from the lock deck's
nodes, and without the ring's nodes the flops' operating point came out with both UP and DN low
inside the window. With the ring back, the clocks that the same cut had moved 0.15 ns earlier put
REF ahead of the 0.5 ns from which the estimate reads the flops' edges ("no rising edge after
0.500000 ns", `signoff sim` model run at tt, 25 C of 0463a6a). The lock deck and the bench are back
as they were before both cuts.
