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
capacitance of the source stack and reached Idn through the replica. PG has 1 pF to VDD.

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

**Lock point at the ends of the trim range (pll_qpdcp, open).** A fixed residual edge charge of
0.3 to 0.5 fC gives +8 ps at code 0 and -5 ps at code 31. The block also draws 0.21 to 0.23 mW at
code 31, over its 0.2 mW budget, because the replica carries Icp/2.

**UP current sag at the top of the window (pll_fdcp).** An 8-fin switch dropped 0.2 V and
starved the source at ss (66 uA at 0.475 V against 110 uA). The switches are now 24 fins.

**Switch leakage into VINT at 105 C (pll_fdcp, open).** lvt switches leaked 34 nA into VINT
at ss 105 C. rvt switches bring it to about 6 nA net, which still costs about 6 mV over 100 us of
standby. It matters for relock, which is not built yet.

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

## Dividers

**Lock-up state of the divide-by-6 (pll_divm).** The plain Johnson counter has a 0101/1010
loop at M = 6, found by enumerating every state. A b and not-a term in the feedback gate brings
every M back to its own cycle from any state.

**CK_i to CK_q 9 to 15 ps long at even M (pll_divq, pll_divm).** The master gate passed CK_q's
falling edge through its pMOS alone, and the even-M pull-up of pll_divm was slow. A 3-fin master
pMOS and a 2-fin pull-up bring every corner within 2.6 ps of 1 ns.

**Duty of the TSPC divider (pll_div2).** The output fall takes one stage and the rise two, which
gave 53.6 % at 14 GHz. A 1-fin Nn5 gives 50.6 % at 7 GHz.

## Bias and filter

**VMID preset slow at ss (pll_bias, pll_filter, open).** From 0 V into 106 pF the preset settles
in 168 ns at ss, because the follower and the nMOS switch both see only about 0.33 V of gate drive
and the class-AB string runs out of headroom at 0.665 V. A larger switch trades against hold
leakage (28 nA with VMID at 0 V, 0.11 nA with VMID at 0.7 V, at ss 105 C). VMID floats in
power-down so that the switch never sees 0 V on its far side. The band-search wait that depends
on it is not built yet.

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
