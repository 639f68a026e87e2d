Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and who
worked concrete cases by hand and in small behavioural phase models. Ten findings (DR-1 to
DR-10) came out of that round, and a second reading of the plan added four cases (R2-1 to
R2-4). Neither round ran a circuit simulation. A third reading, of the design as built with
its netlists, logic, model and trial runs, added five (R3-1 to R3-5), and a fourth reading, after
the matching work, added five more (R4-1 to R4-5). A fifth reading, of the design with its CI,
added four (R5-1 to R5-4). Each row gives the failing case, how bad it is,
the fix, and the test or run that covers it. Where that test comes with a later part, the row
says so; the part is listed in ``signoff/pending``. Every figure in the table is from the
schematic. Unless a row names a bench of this repository, it comes from a short block bench run
while designing, which is not kept; the block benches that will reproduce such figures are
pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - During acquisition the quadrature detector averages +Icp/4 over a slip whatever the sign
       of the error, so from a ring 7 % fast the loop never locks. An FD pulse through R kicks
       VCTRL past the window and reads as a reverse slip.
     - blocks cold lock
     - PD_EN low holds both detector flops in reset and the pump off during acquisition. The FD
       pump drives VINT, between R and C, and its slip detector is blanked for two reference
       cycles after a pulse.
     - ``pll_qpdcp`` and ``pll_fdcp`` are built this way. The FD beat deck (CK_i at 262.5 MHz
       against REF at 250 MHz) runs in the ring bench and in the model bench's characterisation,
       and must give exactly one pulse of the right sign. The logic bench runs acquisition from
       20 % slow to 20 % fast at the lowest and highest pump codes. Acquire also hands over to
       phase lock when a slip reverses the one before it (``pll_seq``), after the model showed
       acquisition hunting on the slip edge (design failures). Ten of those cases, 15 and 20 %
       slow at tt and ff and 20 % slow at ss, settle past the control window or time out,
       because the window does not reach 25 % above VMID; they are open (design failures:
       acquisition from 15 and 20 % slow).
   * - DR-2
     - The sampled quadrant reads the sign of the frequency error only for 0.5 < rho < 1.5, so
       the first band-search step at ss or ff reads the wrong way.
     - blocks cold lock
     - Band search and lock detect use a 6-bit Gray count of CK_i sampled on REF. The quadrant
       only drives the FD pump.
     - ``pll_count`` and ``pll_bandsearch`` search on the count. The logic bench runs rings at
       rho 0.45, 0.55, 1.45, 1.57, 2.0 and 3.2, and the model bench locks from cold at every N
       at tt, ss and ff, each at 0 and 105 C.
   * - DR-3
     - A binary search keeps a band up to a full step from the target, and 10 % overlap leaves
       part of the ring speeds out of reach.
     - blocks cold lock
     - The search ends on the bracketing band nearer the target, and each band reaches 0.6 of
       its step plus 2 % on both sides of VMID.
     - ``pll_bandsearch`` ends on the nearer bracketing band. The ring bench prints each band's
       reach on both sides of VMID against 0.6 of its step plus 2 % (``reach_min_ratio``, at
       least 0.96 at every corner and temperature), and the logic bench sweeps the ring speed
       across a band step in 0.5 % steps.
   * - DR-4
     - At VMID the end bands at ss and ff read exactly like an unreachable target, so a
       CAL_FAIL rule inside the search is wrong one way or the other.
     - blocks cold lock
     - The search only picks a band. CAL_FAIL comes from an acquisition time-out at band 0 or
       15, or from a count pinned beyond the end band.
     - ``pll_seq`` sets CAL_FAIL only on an acquire or phase-lock time-out at band 0 or 15. The
       logic bench locks the end bands at ss N = 28 and ff N = 16 with CAL_FAIL low, and runs a
       search that cannot succeed, which must set CAL_FAIL and never LOCKED.
   * - DR-5
     - A 9 MHz crossover puts the closed-loop -3 dB point at 13.5 to 17.5 MHz, over the
       14 MHz limit, and Icp x R moves with R and temperature.
     - blocks bandwidth_high
     - Crossover near 6 MHz from the ring's measured gain. The weak-inversion bias makes
       Icp x R track n VT ln K, whose PTAT rise offsets the fall of Kvco/f.
     - The model bench holds bandwidth_low, bandwidth_high and phase_margin at tt, ss and ff,
       each at 0 and 105 C and every N, and prints Icp x R from the characterisation. The
       model's tests check the sampled loop against the closed-form continuous loop. The trim
       table holds Icp x Kvco/f per band and N (``pll_trim``, generated from the ring bench).
   * - DR-6
     - With the dividers held or a dead ring every sample has SQ = 0, so LOCKED stays high.
     - wrong status
     - A cycle counts only with SQ = 0 and exactly one divided edge since the last REF edge.
       LOCKED clears on DIV_RSTN or RING_EN low and on a band or MSEL change.
     - ``pll_lockdet`` is built this way, with PD_EN low clearing it too, and
       ``tests/logic/lockdet_tb.sv`` holds CK_i low and runs CK_i at twice the reference. The
       logic bench runs a dead ring, held dividers and CK_i at twice the reference around the
       model, and its ``standby/C/n28/from_lock`` cases see LOCKED low within two cycles of a
       standby request and high again 64 to 80 cycles after the exit.
   * - DR-7
     - At relock the REF edge that releases the dividers also sets the UP flop, giving a 5 ns
       first UP pulse.
     - degrades relock
     - PD_EN low holds the flops in reset. PD_EN rises on the falling REF edge a cycle and a
       half after the dividers are released, between the CK_q edge that ends a window and the
       next REF edge, so the first window has both its UP and its DN half. (Raised on a rising
       edge, the first window was DN alone and kicked the phase by about 140 ps in the first
       whole-loop runs.)
     - ``pll_ctrl`` orders the enables this way at every release, the standby exit included, and
       ``tests/logic/lockdet_tb.sv`` and ``seq_tb.sv`` check the timing. The restart bench runs the detector's restart in both orders of REF and CK_i at
       every corner, 0 and 105 C (rows restart_up and restart_halves; first UP pulse 1.111 to
       1.119 ns in ``signoff sim`` runs, schematic).
   * - DR-8
     - A systematic lock point of 40 ps made correct corrections count as wrong, and a seed
       at 35 ps could never be within 20 ps of zero.
     - blocks lock_sign, relock
     - The rows count from the run's settled lock point. DN uses a flop identical to UP's,
       cleared by the same CK_q edge.
     - ``pll_measure`` counts wrong signs from the settled lock point, and its test takes a trace
       settling at 35 ps as locked.
   * - DR-9
     - The static phase error budget booked 20 ps for 3 % mismatch (30 ps) and left the skew
       doublet out of the spur budget.
     - degrades static phase error, spur
     - 2 % worst mismatch of 20 seeds, 5 ps systematic and 10 ps of skew. Current sources
       near gm/ID = 5 with large area.
     - The detector-and-pump bench (``benches/pdcp.sh``) prints the lock point without mismatch
       split into its systematic and skew parts at every corner, and the largest offset over the
       window and 20 seeds (``static_phase_error``, see R3-1).
   * - DR-10
     - The whole-loop deck with the kit's extracted flops would take 20 to 33 min a corner.
     - degrades the CI aim
     - Our own flops in every block of the loop. The whole-loop CPU time is measured at each
       corner, and the two-run form serves where it passes 30 min.
     - The loop bench prints its CPU time as ``cpu_s``. The 80-cycle transistor run took over
       30 minutes a corner, so the bench makes the two runs. No make target runs the whole
       transistor loop through its settling any more (``loop_transistor_target`` in
       ``signoff/pending``).
   * - R2-1
     - The Gray counter on the CK_i rising edge is sampled by REF exactly where the two edges
       meet at lock, so a few ps of jitter decide whether a cycle reads 0, 1 or 2, and a locked
       loop reports loss of lock.
     - wrong status
     - ``pll_count`` counts on the falling edge of CK_i, 2 ns away from REF at lock.
     - ``tests/logic/lockdet_tb.sv`` sweeps the static offset from -300 to +300 ps in 20 ps
       steps with +-3 ps of seeded jitter and expects LOCKED at every offset and no LOL.
   * - R2-2
     - At ss the filter holds about 106 pF and VMID cannot charge it to 0.33 V within the
       32-cycle bias wait, so the first band-search decisions see VCTRL below VMID and keep the
       wrong half of the bands.
     - blocks cold lock
     - VMID has a class-AB output that settles 106 pF from 0 V in 168 ns at ss (85 ns at tt).
       The search must wait for that settling before every band search, and the cold-lock
       model takes the measured curve.
     - ``pll_seq`` waits 64 reference cycles (256 ns) with PRESET high before every band
       search, after reset and after a change of N. The model takes the settling curve that the
       characterisation measures at the run's corner, and the logic bench checks the wait.
   * - R2-3
     - After a long standby at 105 C the hold leakage lifts VCTRL so far that the detector slips
       in relock, and relock has no exit but lock detect, so the PLL hangs with its output too
       fast.
     - blocks relock
     - Relock gets a time-out (512 reference cycles) that drops PD_EN and restarts from band
       search, and the logic bench gets a 10 ms standby case.
     - ``pll_seq`` times relock out after 512 cycles into the VMID wait. ``tests/logic/seq_tb.sv``
       holds SQ high through a relock and sees the time-out, and the logic bench's
       ``relock_timeout`` cases (the ring dead after the exit, in band 12 at tt and band 15 at ss)
       see the VMID wait and a band search with CAL_FAIL low. Its 10 ms standby cases on the 105 C
       sets relock without the time-out (VINT 0.31 to 0.36 V at the exit, the ring 2.1 to 5.5 %
       slow, LOCKED 0.28 us after the exit, sets of the model runs of 3105684).
   * - R2-4
     - A frequency-pump step of a tenth of the window (3.5 %) lets acquisition hop across the
       target and never see 64 quiet cycles, so it times out, and bands 1 to 14 have no action
       after a time-out.
     - blocks cold lock
     - The FD charge is 0.45 pC a pulse, 4.1 mV on the 110 pF filter capacitor, or 0.86 % at tt
       in band 12 (Kvco/f 2.1 per volt). Every band and corner must stay under 1.5 %, and a
       time-out in bands 1 to 14 starts a new band search.
     - The ring bench's ``fd_step`` row holds the step of every band under 1.5 % at tt, ss and
       ff, each at 0 and 105 C (at most 1.21 %, at ff 105 C, in the runs of the README). An
       acquire time-out in bands 1 to 14 returns to the VMID wait and a new search
       (``pll_seq``), which the logic bench checks.
   * - R3-1
     - The pump's sources copy half-scale replicas at gm/ID 8.5 to 9, and the replica servo has a
       2-fin pair with 1-fin loads, so sigma(Idn/Iup) is about 3 % and the worst of 20 seeds
       about 100 ps of static phase error.
     - blocks static_phase_error, spur
     - sigma(Idn/Iup) at most 1 % over the whole window, with sources and replicas near gm/ID 5
       to 6, a servo pair sized for a few mV and its tail in saturation down to the window's
       bottom at ss.
     - The detector-and-pump bench finds the lock point at the window's bottom, middle and top
       over 20 seeds at every corner, and the spur of the worst seed at ss. It confirmed the
       case on the first pump (worst 282 ps at ss, seed 17, sigma(Idn/Iup) 3.6 %). On the
       matched pump (sixteen-high sources and replicas, off sides dumping into a follower at
       VCTRL, the servo compensated for its load) the worst seed gives 25.8, 31.7 and 21.1 ps
       at tt, ss and ff and sigma(Idn/Iup) is 0.97 to 0.99 % (`signoff sim` pdcp). The model
       bench's seeds gave 1.00 to 1.10 % at code 16 at 0 C on that pump. With the headroom of
       R4-2 they give 0.63 to 0.91 % at every corner and temperature, and the detector-and-pump
       bench gives a worst seed of 18.8, 23.3 and 16.6 ps at tt, ss and ff with sigma(Idn/Iup)
       0.69 to 0.87 % over the window (fresh-clone ``.ci/run`` of 4569a19).
   * - R3-2
     - Icp passes five small copies, two in weak inversion, and the FD pump's 4-fin references are
       copied 12 and 11 times, so sigma(Icp) is about 15 % and sigma(FD charge) 20 to 28 %; the
       worst seed takes the bandwidth under 6 MHz.
     - blocks bandwidth_low, bandwidth_high, fd_step under mismatch
     - sigma(Icp) at most 4 % and sigma(FD charge) at most 6 %, with few copies near 1:1 in
       moderate or strong inversion, and the trim's bandwidth target near 9 MHz.
     - The model bench characterises the pump, FD pump and bias of each of 20 seeds in short
       decks and judges bandwidth, phase margin and cold lock on the worst seed as well as on
       nominal devices, printing the seed. It confirmed the case on the first blocks (sigma(Icp)
       15.9 %, FD charge 27.8 % at ss, 0 C). IB now arrives as a current into a sixteen-high
       diode whose copies form the DAC, and the FD pump copies its own eight-high diode. On the
       matched blocks sigma(Icp) is 1.7 to 3.8 % and sigma(FD charge) 1.7 to 3.4 %, and the
       worst seed keeps ``bandwidth_low`` at 6.8 MHz or more. The nominal bandwidth spans 7.4 to
       10.2 MHz over the corners around the 9 MHz target. A short pump bench holds Icp at code
       16 against IB (``pump_scale``), which the pump fault fails.
   * - R3-3
     - The VMID amplifier's 2-fin pair with 1-fin loads gives about 20 mV sigma of offset, which
       comes off a band's reach above the search point.
     - blocks cold lock at the window's top for a few % of parts
     - sigma(VMID) at most 6 mV, and the reach rule carries three sigma of VMID's offset.
     - The model bench runs the search and lock of every seed at that seed's own VMID (sigma
       21.4 mV at ss, 0 C on the first bias). The matched amplifier (128-fin pair and loads, the
       sink under its level shift and the diode that sets it as eight-high stacks) gives 2.2 to
       2.7 mV, and every seed locks. Its slower settling lengthened the VMID wait to 128 cycles.
       That amplifier still left VMID up to 28 mV above VDD/2 at 105 C on nominal devices. A
       second stage now takes the output string's bias imbalance, which keeps VMID within 0.4 mV
       of VDD/2 (project row ``vmid_offset``) with sigma(VMID) at 2.3 mV.
   * - R3-4
     - Ten acquisition cases from a ring 15 or 20 % slow in a forced band fail because the band
       cannot reach the target inside the window, and while they fail the logic fault aimed at
       the same row can never be judged.
     - leaves the logic fault unjudged, logic_bench unmet
     - The cases stay. The logic fault is aimed at a row that the bench meets without it, and the
       ring's span, VMID's place and reach are attempted on the circuit.
     - The logic bench counts its band search cases apart (``logic_search``), which the search
       fault fails and the design meets. Three ring attempts are recorded in the design failures
       (acquisition from 15 and 20 % slow); the last cut the ten failures to six but lost the
       bandwidth at ff, 0 C and was not adopted, so ``logic_bench`` is open.
   * - R3-5
     - A fresh-clone CI run took 15,300 s of CPU, over what a 2-core machine finishes in CI's
       120 minutes.
     - blocks landing
     - The whole of CI stays within about 12,000 s of CPU, and every bench prints its CPU time.
     - The characterisation simulates only what the model uses, the ring decks drop the loads
       that are not the ring's next stage, the loop bench characterises only what the model's
       step reads, and the mismatch runs are short decks that start from seed 0's operating
       point. The matched blocks' sixteen-high stacks raised the whole-loop deck to about
       2400 s a corner, and KLU brings that back by a fifth; the restart deck runs at a 5 ps
       step limit, and the pump fault is judged on a short bench. The model bench runs its
       mismatch seeds only at 0 and 105 C, where its rows are judged, and estimates the jitter
       at tt, 25 C in their place (about 165 s); the seeds' pump runs take the three codes that
       span the trim table. The README gives the CI run's CPU total.
   * - R4-1
     - VMID sat 28 mV above VDD/2 at ff, 105 C (24 at tt, 17 at ss, 7 to 9 at 0 C). The VMID
       amplifier's output sat at its own input pair's gate voltage, so the slvt pair ran in triode
       at 105 C and the output string's bias imbalance set VMID. The offset takes reach above VMID
       that the band plan books for mismatch, and the acquisition case 10 % slow at ff, 105 C
       failed on it.
     - degrades cold-lock reach, one logic bench case
     - A second stage takes the string's imbalance, so it reaches VMID divided by the first
       stage's gain, and the first stage's output sits at its mirror diode, so the pair and the
       mirror run at matched drain voltages. The mirror is rvt, which keeps it in saturation at
       105 C, and the Miller capacitor runs from VMID to the first stage's output.
     - Project row ``vmid_offset`` on the model bench's nominal VMID at 0 and 105 C: 0.09 to
       0.33 mV at every corner (``signoff sim`` model runs of 7d00e22), sigma(VMID) 2.3 mV over
       the 20 seeds. The logic bench on the sets of those runs: the case 10 % slow at ff, 105 C
       locks, and 20 acquisition cases are left, all 15 or 20 % slow (R3-4).
   * - R4-2
     - At ss, 105 C with R and C at 0.8 the bias gives 1.33 times its nominal unit current, the
       DAC's sixteen-high stacks and the UP reference leave saturation at 0.665 V, the copy falls
       to 6.96 against pump_scale's 7.68 and bandwidth_low to 5.75 MHz on seed 5.
     - blocks bandwidth_low at a crossing of the ranges
     - Every copy runs at a lower density: the UP reference at an eighth of the UP sources
       (256 fins, sixteen high), a 60-fin IB diode with 2-fin DAC units, the DN sources at 100
       fins, so the DAC and the reference keep their copy from 0.7 to 1.45 times the unit current.
     - ``make crossings`` at both passive crossings on 522638e and 4569a19
       (``doc/crossings.md``): the pump deck by hand (``benches/pump_passives.sh``, in place of
       the pump bench that signoff refuses there) gives the copy 8.32 to 8.61, and the model
       bench's bandwidth_low on the worst seed is 7.15 MHz or more. The pump bench holds
       pump_scale at 8.49 to 8.57 at every corner and temperature. At ff, 0 C with the passives
       at 1.2 the seeds give sigma(Icp) 4.01 % and sigma(Idn/Iup) 1.09 %, just over the plan
       (open in ``signoff/pending``).
   * - R4-3
     - Relock can never set LOCKED, because lock detect clears in every state but phase lock and
       locked and PD_EN decodes only those two, so every relock ends at its time-out and a new
       band search.
     - blocks relock
     - Lock detect clears on PD_EN, DIV_RSTN or RING_EN low and on a band or MSEL change, keyed on
       the signals, and PD_EN decodes relock.
     - ``pll_ctrl`` clears the count on those signals alone. ``tests/logic/seq_tb.sv`` checks
       standby from lock, PD_EN 1.5 cycles after the release, LOCKED 64 good cycles after the
       exit with FD_EN falling there, and the relock time-out into the VMID wait without
       CAL_FAIL, and ``tests/logic/reset_tb.sv`` resets in standby and in relock. The logic
       bench's ``standby/C/n28/from_lock`` cases relock on every set 64 to 80 cycles after the
       exit without a search, and ``standby_exit/tt/n28/S`` requests standby in every state.
   * - R4-4
     - After 10 ms of standby at 105 C the 6 to 8 nA into VINT move it 0.5 to 0.8 V, and with
       FD_EN low the slipping detector runs away, so only the time-out recovers. The hold deck
       holds VINT at VMID and misses the preset switch's leakage at the held voltage.
     - blocks the 10 ms standby case
     - Relock with FD_EN high until LOCKED, a relock time-out that starts a band search without
       CAL_FAIL, and the hold leakage measured at the held voltage and taken by the model as a
       function of it.
     - Relock runs with FD_EN high until LOCKED, and its time-out leaves CAL_FAIL alone (R2-3).
       The hold deck measures both nodes at the window's ends and at VMID, and the model
       interpolates the leakage at each REF edge from the node's voltage. The leakage itself was
       the FD pump's off switches at zero gate drive. The parked pump (enable devices and clamps
       that put a reverse gate drive on each switch) brought it from 4.6 to 11.5 nA into VINT at
       105 C to under 0.75 nA at every corner, 0 and 105 C and across the window (hold deck by
       hand on c1074d4, schematic). The logic bench's ``standby/C/n28/100us`` and ``10ms`` cases
       pass on every 105 C set, and the relock row holds at 0.076 to 0.18 us at 105 C, worst seed
       included (``signoff sim`` model runs of 3105684 and the fresh-clone ``.ci/run`` of
       e956fb7, model).
   * - R4-5
     - After release the first CK_i edge comes 0.25 to 0.55 ns after the REF edge instead of one
       reference period later, so the first UP pulse is 1.25 to 1.55 ns and relock starts about
       0.5 ns off.
     - degrades relock, restart_up missed at exit
     - The dividers' reset state puts the first CK_i edge one reference period after the
       release, within 100 ps of the next REF edge.
     - ``pll_divm`` restarts one count ahead and ``pll_divq`` is held until the second falling
       /M edge after the release, so CK_i rises on the third /M edge. The restart bench's exit run
       (ring, dividers, detector and bias from the held VCTRL through the release) gives the first
       CK_i edge 11.9 to 27.2 ps early against the REF edge a period later and a first UP pulse of
       0.96 to 1.04 ns at tt, ss and ff, 0 and 105 C (project rows exit_offset, exit_up and
       exit_halves at N = 28, since run at every ratio as R5-1 gives; ``signoff sim`` restart runs of 9026bf6 and the fresh-clone ``.ci/run`` of
       e956fb7, schematic). The old dividers gave
       -3.5 to -3.9 ns and 1.23 to 1.34 ns in the same run. The model bench's characterisation runs
       the same exit deck and the model takes its first edge and first-window charge.
   * - R5-1
     - The exit alignment was run only at N = 28. Released at VDD/2 in the band nearest each
       ratio, the first CK_i edge came -7 ps from the REF edge a period later at N = 28, -38 ps at
       N = 20 and -77 to -99 ps at N = 16 (tt, 0 C), since the ring's first edge scales with its
       period and the dividers' delay does not. The model reused the N = 28 edge at every ratio.
     - degrades relock at N = 16
     - A delay common to RING_EN and DIV_RSTN moves every ratio together, the exit runs at every
       ratio, and the model takes each ratio's edge.
     - Four inverters with gate loads (65 ps at tt, 0 C) delay the ring's enable in ``pll_ring``
       and the first divider's reset in ``pll_div2``. The model bench's characterisation runs the
       exit at N = 16, 20, 24 and 28 in the band nearest each, and the project rows
       exit_offset_N, exit_up_N and exit_halves_N read it at tt, ss and ff, 0 and 105 C. The
       ``signoff sim`` exit runs of 78b83a9 and 3e07073 (schematic) gave offsets of -72.0 to
       +63.6 ps and first UP pulses of 0.95 to 1.11 ns, with both halves set in every first
       window. Relock on the model at N = 16 and 28 is in the relock rows (``signoff sim`` model
       runs of 19fae0b: 0.056 to 0.256 us at N = 16 and 0.080 to 0.144 us at N = 28, nominal
       devices, model).
   * - R5-2
     - One CONFIG write that clears standby and changes N or the band override relocked in the
       old band, because the sequencer chose RELOCK from resume_relock, which the same edge
       clears. The loop then waited out the 512-cycle relock time-out (about 2 us) before a band
       search.
     - degrades relock after a ratio change
     - Leaving standby goes to RELOCK only when no restart is pending on that edge, and to the
       VMID wait otherwise.
     - ``rtl/pll_seq.sv`` takes the exit state from ``resume_relock && !restart``.
       ``tests/logic/seq_tb.sv`` leaves standby by one write with N = 24 and by one with band 8
       forced, and checks lock without a search in the second. The logic bench's
       ``standby_exit/tt/n28/n_change_28_to_16`` and ``band_override`` cases reach the VMID wait
       and lock without the time-out (``signoff sim`` logic run of f154ae0, model).
   * - R5-3
     - The locked limits file's out_of_reach on logic_bench held the attempts' own words, and
       signoff reads each entry as the name of a record file, so the row gave an error. The
       project's 'tool:' row for it was untrue.
     - blocks the release verdict
     - out_of_reach names three record files, one an attempt, each with its change, its run and
       its figures.
     - ``doc/attempts/logic_bench_1_band_span.md``, ``logic_bench_2_mid_curve.md`` and
       ``logic_bench_3_reach_vs_fd_step.md``; the ``out_of_reach_records`` row is gone from
       ``signoff/pending``.
   * - R5-4
     - CI took 15,708 s of CPU in a fresh clone (whole-loop bench 6667 s, 1988 s of it the 320 ns
       transistor run at tt; model 3767; pdcp 1371; ring 757; flow 630; restart 617; faults
       549 s of wall time), about 131 minutes on a 2-core machine against CI's 120.
     - blocks landing on a 2-core machine
     - The whole of CI within about 12,000 s of CPU by what each run simulates, with no row,
       corner, seed or fault dropped.
     - Open. The whole-loop bench makes the specification's two runs: a settling run of 80 cycles
       with the ring and dividers as an oscillator integrated by ngspice on the corner's tuning
       table, and ten cycles of the whole transistor loop from lock (``doc/ci_cpu_loop.md``). The
       restart decks run 6 ns instead of 12.5 ns, the exit decks take a larger step, a
       source-stepped operating point and a band search from the tuning staircase, the model
       bench runs no exit decks at tt, 25 C, the pump decks share one operating point and the
       pdcp bench's lock runs leave out the stopped ring, each with its before-and-after table in
       ``doc/ci_cpu_*.md``. The fresh-clone ``.ci/run`` of 73b054a, with each bench's decks one
       at a time, passed with 13,636 s of CPU (whole-loop bench 3558 s against 7325 s before),
       still over 12,000 s (``ci_cpu`` in ``signoff/pending``; README, CPU time).
