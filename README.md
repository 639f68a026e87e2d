# buttress

buttress is an integer-N core-clock PLL for a many-core accelerator die. It multiplies a 250 MHz
reference to 4.0, 5.0, 6.0 or 7.0 GHz (N = 16, 20, 24, 28) on the ASAP7 FinFET PDK at
0.7 V +-5 % from 0 to 105 C. Its phase detector is a quadrature detector merged with a
cascoded charge pump: the last divider's master and slave give CK_i and CK_q 1 ns apart, CK_i to
CK_q makes a fixed DN window, REF to CK_q makes an UP window, and at lock both share one window
and cancel.

## Block diagram

```
 REF 250 MHz --+--> pll_qpdcp (quadrature detector + cascoded pump) --UP/DN--> VCTRL -+
               |                                                                      |
               +--> pll_fdcp (CK_i/CK_q samplers, slip pump) ---------------> VINT   |
               |                                                      pll_filter R-C || C1
               +--> pll_ctrl (SystemVerilog: lock detect, codes)                      |
                          |  BAND, ICP, MSEL, enables                                 v
 pll_bias (IB, VMID)      +-----------------------------------------> pll_ring (3-stage starved ring, 4-bit bank)
                                                                               | CKO 4-7 GHz
                       CK_i, CK_q <-- pll_divq (/2) <-- pll_divm (/4..7) <-- pll_div2 (/2)
                                                                               |
                                                                   pll_obuf --> CLKOUT (20 fF)
```

Each leaf block is a hand-written SPICE subcircuit in `analog/`, wired by `analog/pll_core.sp`.
The control logic is in `rtl/` and runs inside the transistor deck through ngspice's d_cosim.

## Results

RESULTS_TABLE

## Running it

`signoff` is a tool this project needs: it runs the benches at the corners of
`signoff/pll.limits.toml` and holds every figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at tt (`CORNER=ss` or `ff` for the others), writing `doc/lock_transient_tt.png` with gnuplot |
| `make test` | builds the C++ tools and runs their tests, then the Icarus bench of the lock detector |
| `make tables CORNER=tt` | gm/ID, current, gds and Cgg tables and inverter delays at one corner, in `build/tables/` |
| `bash .ci/run` | what CI runs: build, tests, then `signoff run signoff/pll.toml` whole |

Tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, Icarus Verilog, g++ and
cmake, gnuplot (for `make loop` only) and signoff.

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `pll_core.sp` (hierarchy only) |
| `rtl/` | `pll_ctrl` with `pll_count` and `pll_lockdet` |
| `benches/` | the whole-loop bench (`loop.sh`, `loop_tb.sp`, `ring_tuning.sp`), the d_cosim adapter, and `dev/`, the development deck with behavioural stand-ins |
| `tools/` | C++17 measurement (`pll_measure`) and device tables (`pll_tables`) |
| `tests/` | C++ tests, the Icarus lock-detector bench, test inputs in `tests/cases/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `pending` |
| `doc/` | design review table, design failures, plots |
