# Logic bench

`pll_logic_bench` closes the Verilated `pll_ctrl` around the loop model and checks its
sequences. It reads the parameter sets `tt.params`, `ss.params` and `ff.params` (generated from
the model bench at 105 C by `make param-sets`) and the typed-in `tt_example.params` from the
folder given by `--params-dir`, prints one line a check, `ok` or `FAIL` with the check's name
and what was seen, and ends with `checks`, `failures` and a summary line. A set that cannot be
read fails every check that needs it. `--log FILE` keeps the model's event log of every run.
Every run is a fixed number of reference cycles, and the only random input, the jitter of the
offset sweep, comes from fixed seeds. `benches/logic.sh` runs it with the Icarus reset test.

The model is disturbed through the `model::Setup` fields that model/README.md lists. A ring
"scaled" by a factor has every band's frequency multiplied by it, and a ratio is the divided
frequency at VMID over the reference.

A clean lock also needs the settled VCTRL inside the measured control window (the ring curves'
VCTRL range): past it the model only extends each band's end slope and keeps the pumps' currents,
which pumps out of saturation do not give, so a lock there is not a result of the model.

| check | setup | passes when |
|---|---|---|
| `cold_lock/C/nN` | cold start, every set and N | LOCKED within 10 us and held to 12 us, CAL_FAIL and LOL never, settled VCTRL inside the measured window |
| `acquire/C/n28/trimT/X%` | band forced to the one nearest the target, ring scaled so that it runs X % off at VMID, trim code 0 or 31 | as cold lock |
| `search_rho/tt/nN/rhoR` | ring scaled to ratio R in band 8 | every trial band more than 1.2/64 off the target is followed by a step toward it, and the choice is the nearest band within 2/64 |
| `search_nearer/ss/nN/scaleS` | ss ring scaled in 0.5 % steps across the step between the bands that bracket the target | the nearest band within 2/64, and a clean lock |
| `end_band/...` | ring scaled so that band 15 (ss, N = 28) runs 3 % slow or band 0 (ff, N = 16) 3 % fast at VMID | the search picks that band and the loop locks with CAL_FAIL low |
| `search_fails/...` | the ring holds its window-end frequency, band 15 topping out 3 % short of the target or band 0 running 3 % fast | CAL_FAIL within 10 us, LOCKED never in 20 us |
| `false_lock/...` | ring stopped, CK_i and CK_q held low, or CK_i at twice the reference, from a cold start or from lock | LOCKED never (from lock: low within 8 cycles and never again) |
| `loss_of_lock/...` | REF 1.5 ns late, or REF 5 % fast or slow, in lock | LOL rises, the loop locks again within 10 us and LOL falls |
| `offset_sweep/tt/n28/Xps` | lock point moved to X by a detector skew, 3 ps rms jitter on the divided edges | clean lock and the settled offset within 25 ps of X |
| `vmid_wait/...` | cold start at every set, N changed from 28 to 16 by a CONFIG write in lock, and the search after an acquire time-out | PRESET high and the band still until the worst set's VMID settling (bias start plus the curve's time to 1 %) has passed, PRESET high through the search, and after the N change a new lock within 10 us |
| `acquire_timeout/tt/n28/fd_dead` | FD charge zero, target midway between bands 7 and 8 | acquire times out after 750 cycles into the VMID wait and a new search, CAL_FAIL low, LOCKED never |
| `regs/...` | register accesses in lock | each refused write keeps CONFIG and CODES, sets the flag, CLEAR clears it, and the loop stays locked |
| `hunt/C/n20/slow0.9` | every band scaled to 0.9 at N = 20, where the example set hunted | as cold lock |

`logic_bench_tests` holds the tests of the bench's own measurements and of the model's
disturbances.
