# Loop model

`pll_model` is an event-driven simulator of the whole loop around the Verilated `pll_ctrl`. It
takes every block from a parameter file that the characterisation writes at one corner, and it
gives the bandwidth, phase margin and cold-lock rows and the model side of the comparison with
the whole-loop transistor run.

## How it works

Time moves from event to event: REF edges, the divided edges, the detector's window edges, the
FD samplers' outputs and FD pulses. Between events the pumps' currents and the hold leakage are
constant, so the filter (R from VCTRL to VINT, C on VINT, C1 on VCTRL) moves in closed form. The
leakage into each node is taken again at every REF edge from the node's voltage, linear between
the held voltages that the characterisation measures and along the end segments beyond them, and
never drives a node past a rail. The
ring runs at f(band, VCTRL), a monotone cubic through the measured tuning points. Its phase is the
integral of f along the closed-form VCTRL, taken by four-point Gauss-Legendre on steps of at most
250 ps. A divided edge falls where the phase since divider release reaches a multiple of M ring
cycles, found by a safeguarded Newton search, plus the divider's delay. CK_i rises at k N cycles,
CK_q M cycles later plus the difference between the measured CK_i to CK_q interval and a quarter
of the reference period, and both fall half a period after they rise.

The detector's UP flop sets on REF and its DN flop on CK_i while PD_EN is high, and CK_q clears
both. Each window sources or sinks its current after the pump's delay. The currents at the code
in use are interpolated from the measured codes and scaled so that the charge-against-offset
line at code 16 has the measured slope, and the UP edge is shifted by a skew that puts the line's
zero on the measured lock point. The FD comparator is the circuit's slip logic: a pulse of the
measured charge into VINT over one reference period when SI rises (slow) or falls (fast) while
SQ is high now and was high on the last edge, blanked for two cycles after each pulse. While
PRESET is high both filter nodes follow the measured VMID settling curve.

While RING_EN is low the ring's phase stands still. At a standby exit RING_EN and DIV_RSTN rise
together, and the first CK_i edge comes N ring cycles after the release, moved so that it stands
where the transistor run of the exit at the M in use (`exit.edge_s`) puts it against the REF edge
a period later. The first detector window after the exit gets, on C1, the difference between the
transistor run's charge in that window (`exit.charge_c`) and the measured charge line at its lead
(`exit.lead_s`). Each exit key holds one value a ratio, M = 4 to 7, like `div.delay_s`, because
the ring's first edge scales with its period and the dividers' delay does not. The preset start
is an exit in the same sense, since the ring starts with the dividers, so its first window gets
the same charge.

The characterisation runs the exit of each ratio in the band whose free-running frequency at
VDD/2 is nearest 4M x 250 MHz, found by a search over runs of the free-running ring
(`band_nearest` in benches/ngspice.sh with `exit_probe` of benches/standby_exit.sh). The model bench prints each ratio's band, ring frequency, offset, first
UP pulse, both-halves flag, window charge and lead as `exit_band_N`, `exit_ring_N_ghz`,
`exit_offset_N_ps`, `exit_up_N_ns`, `exit_both_halves_N`, `exit_charge_N_fc` and `exit_lead_N_ps`,
and the exit rows of signoff/pll.toml read them, so the decks run once a condition for both.
The whole-loop bench's step runs its own M in its own band.

Beyond the measured VCTRL range a curve goes on along its end slope. The rows print how long
the ring ran there with PRESET low, and they fail when the band a run ends on cannot reach
N x fref inside the range.

The logic sees REF, both CK_i edges, rst_n, SI and SQ after the samplers' delay, and a register
write of CONFIG on the first REF edge after reset, which it must read back unchanged.

## Disturbances

The logic bench (tests/logic/bench) drives the model through fields of `model::Setup` that leave
the loop as measured when they keep their defaults. The pll_model commands use none of them.

| field | effect |
|---|---|
| `band_override` | writes the band override with `band` on a cold start, so the search is skipped |
| `ring_scale` | a factor on each band's frequency (16 values; empty means 1) |
| `ring_saturates` | the ring keeps its window-end frequency beyond the measured VCTRL range, so a band can top out |
| `ring_dead_from` | the ring stops at that time and the divided levels freeze |
| `divided_source_from`, `divided_source_hz` | from that time CK_i and CK_q come from a free-running source with the divider's CK_i to CK_q interval; 0 Hz holds both low |
| `ref_step_at`, `ref_step_ratio` | the REF frequency is multiplied from the first REF edge at or after that time |
| `ref_jump_at`, `ref_jump_s` | every REF edge from that time on comes later by the jump |
| `detector_skew_s` | an added UP edge delay, which moves the lock point by its negative |
| `divided_jitter_s`, `jitter_seed` | Gaussian jitter of that rms on every divided edge, from a seeded generator |
| `bus` | register reads and writes on given REF cycles; reads come back in `Run::reads` |
| `stopped_record_every` | while RING_EN is low only every so many REF edges get a cycle record, so that a standby of milliseconds stays small |

Each cycle record also holds RING_EN, DIV_RSTN, PRESET, PD_EN and FD_EN as they stood before its
REF edge.

## Commands

| command | what it gives |
|---|---|
| `pll_model --params FILE rows` | a cold lock at N = 16, 20, 24 and 28 (10000 reference cycles each), then the sampled loop's -3 dB bandwidth, crossover and phase margin at the band and trim code that each run ends on, and the relock at N = 16 and 28 |
| `pll_model --params FILE step --nsel S --band B [--trim T] --vctrl V --vint V --first-offset-ps X --cycles C --offsets OUT` | the whole-loop bench's preset start, with the first CK_i edge X ps before its REF edge, and the offset of every REF cycle in the measurement tool's format |

The step command also takes a partial parameter file, which the whole-loop bench writes to save
its characterisation. It may give only some bands, the dividers and the exit at the M in use
(`div.m = 7`) and no VMID settling. A run that needs a band, an M or the settling curve that the file leaves out
stops with an error, and `rows` takes full files only.

`--log FILE` sends the log (every parameter, the derived pump figures, every change of the
logic's outputs) to a file instead of stderr. Figures go to stdout as `name = number`.

The bandwidth comes from the loop sampled at the reference period. A charge Icp x at each REF
edge, delayed by the pump's and the divider's delays, moves the divided edge by a known ramp
plus a decaying step. The z-transform of that response on the unit circle gives the open loop
without a continuous approximation, and the closed loop's first -3 dB point is the bandwidth.

Cold lock is the time from reset release to the first REF edge after which the ring's mean
frequency over every reference cycle stays within 50 ppm of N x fref and the REF to CK_i offset
within 20 ps of the settled offset (the mean of the last 32 cycles) to the end of the run, for at
least the last 1024 cycles. A run that does not lock is a result, not an error. Its cold lock is a
lower bound, the REF edge after its last miss (about the run's length, 40 us), which fails the
10 us row, and `coldlock_locked_nN = 0` and `coldlock_unlocked` (the count of such N) flag it. The
bandwidth and phase margin are still given at the band and code that the run ends on. A run
shorter than 1024 cycles is an error. `pll_measure worst` ranks any run without lock above every
locked one for the cold-lock row and prints a `no lock:` line naming its seed and N.

Relock runs at N = 16 and at N = 28, each from a cold start: standby is requested on cycle 5000
(20 us), the exit 100 us later, and the run goes on 16 us past it. `relock_n16_us` and
`relock_n28_us` are the times from the REF edge that takes the exit request to lock, judged as
cold lock is, each with its flag `relock_n16_locked` and `relock_n28_locked`. `relock_us`, the
row, is the worse of the two and `relock_n` names it. A ratio without relock outranks one with
it, as for cold lock. `relock_nN_exit_ppm` is the ring's frequency error at the held VCTRL when
the exit comes, and `relock_nN_vint_drift_mv` the hold leakage's drift over the standby. A run
that was not locked before the request, or that did not exit once, gives the whole span after the
exit, which fails the 1 us row, and its flag is 0.
