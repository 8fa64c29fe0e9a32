# aritune-lcvco

aritune-lcvco is a self-calibrating 0.95 to 1.35 GHz LC VCO, hard IP on SKY130 for the clock
synthesizer of a 1.25 Gb/s Ethernet SerDes. The tank sits at 0 V: a PMOS-only cross-coupled pair
is fed from a tail current array at VDD, and the centre tap of the off-core inductor is tied to the
loop filter's ground, so the whole tuning voltage lands on the varactors. Three varactor slices with
staggered gate biases keep Kvco within a small ratio in every band. A SystemVerilog search sets the
four band bits after reset by successive approximation, counting the divided output against a
125 MHz reference with vtune held at 0.9 V.

The datasheet is `doc/datasheet.rst`. Design failures met on the way are in
`doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Block diagram

```
 ibias, rst_n --> [lcvco_tail: mirror, filtered lines, 3-bit array, band tracking] <-- tail[2:0], band[3:0]
                  | tail (3.5 to 5.7 mA), pbias, pcml
           [lcvco_core: cross-coupled pfet pair]
        tank_p ---+----------------+--- tank_n ---> [lcvco_cml] --> out_p/out_n --> [lcvco_lvl] --> [lcvco_div4] --> clk_div4
           |  [lcvco_band: 4-bit MIM array, own drivers] <-- band[3:0] <-- [lcvco_search (SV)]
           |  [lcvco_var: three pfet slices, wells on vtune] <-- vtune         ^-- clk_ref, rst_n, target, clk_div4
        [lcvco_ind: 5 nH lumped Q-10 model, off-core, centre tap to vss]
```

## Results

The table below gives the worst figure of each row over the three corners (tt: 1.8 V, 27 C;
slow_cold: ss, 1.71 V, -40 C; fast_hot: ff, 1.89 V, 105 C). Every figure is from the schematic,
with junction areas and estimated wire loads, and none is from an extracted layout, because no
block is drawn yet. The figures come from `signoff run signoff/lcvco.toml` of 2026-12-24 (tune,
push, power, band, pn) and from `signoff sim signoff/lcvco.toml cal --corner ...` of the same day
after the last band-driver change (cal).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| coverage_low (GHz) | at most 0.95 | 0.871 | 0.845 | 0.896 | met |
| coverage_high (GHz) | at least 1.35 | 1.703 | 1.733 | 1.621 | met |
| band_overlap (MHz) | at least 0 | 31.7 | 26.0 | 27.5 | met |
| kvco_ratio | at most 3.0 | 1.60 | 2.63 | 2.82 | met |
| kvco_spread (stretch) | at most 3.5 | 3.11 | 3.14 | 3.02 | met |
| swing (Vpp) | at least 0.8 | 1.81 | 1.98 | 1.55 | met |
| pushing (MHz/V) | at most 25 | 8.2 | 9.8 | 4.1 | met |
| startup (ns) | at most 300 | 6 | 4 | 6 | met |
| search_time (ns) | at most 1500 | 1427 | 1427 | 1427 | met |
| reach_low, f at 0.4 V (GHz) | at least 1.25 | 1.325 | 1.315 | 1.304 | met |
| reach_high, f at 1.4 V (GHz) | at most 1.25 | 1.207 | 1.205 | 1.206 | met |
| function_typical, fdiv (MHz) | 300 to 325 | 315.4 | | | met |
| function_corners, div_ratio | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | met |
| power (mW) | at most 20 | 13.6 | | | met |
| band_monotonic, 30 samples (fF) | at least 0 | 292.2 | | | met |
| phase_noise, Leeson estimate (dBc/Hz, stretch) | at most -115 | -126.2 | | | met |
| model_agreement (%) | at most 1.5 | | | | pending: model not built |
| logic_bench, logic_reset | 0 | | | | pending: logic bench not built |
| flow_route, flow_setup, flow_hold | 0 | | | | pending: flow not built |

The search ends in band 4 at every corner, with 1.238 to 1.272 GHz at 0.9 V. Its target of 157
counts (1.227 GHz) was set from the tuning split of each band about 0.9 V, which the tune bench
prints: reach_low needs a threshold of at least about 1.21 GHz at slow_cold, where the bands tune
only about 40 MHz upwards from 0.9 V, and reach_high at most about 1.24 GHz at fast_hot, where
they tune about 33 MHz downwards. Figures
without a limit, from the same run: the largest varactor gate-to-well voltage (vstress_v) is 2.05 V
at tt, 2.14 V at slow_cold and 1.94 V at fast_hot, above the 1.8 V rating of the device at the
edges of the tuning range until the amplitude loop bounds the swing. A tail code step moves the
filtered tail line by 0.84 to 1.06 mV, and a tuning point reached by a 0.1 V step differs from the
same point started from its operating point by at most 0.044 MHz.

## Tools

The project needs these tools on the machine. They are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`); it runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with XSPICE and `ivlng` | every simulation, and the band search inside ngspice through d_cosim |
| xschem | netlists of the leaf schematics |
| Icarus Verilog 13 | the search for d_cosim and its own testbench |
| Yosys with read_slang | synthesis check of the search |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models and xschem symbols |

Python packages (numpy, pytest) are installed from `requirements.txt` by both commands below. Every
package named here is served, so nothing stands in for another.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means every
failure is on the pending list, `signoff/pending`, which CI prints.

## Commands

Two commands do all the set-up and work on a fresh machine:

```
make typical    # whole circuit at typical: search from reset, divided output, reach; prints the rows
make test       # measurement tests, logic testbench, then signoff run on every configuration
```

`.ci/run` calls `make test`. Other targets: `make schematics` types out the leaf sheets again
from `xschem/*_leaves.py`, `make var-cv` runs the varactor C-V bench at the three corners, and
`make ramp` runs the search after a 1 us supply ramp with rst_n released at 2 us, and `make plots`
draws the tuning curves of the datasheet from the last sign-off run.

## CPU time

The CPU time of one run of each bench at one corner, on this machine (8 cores), is given below.
The command benches run up to 4 ngspice processes at once.

| Bench | Corners | CPU a corner | Wall a corner |
|---|---|---|---|
| tune | 3 | 1080 to 1100 s | about 4.5 min |
| push | 3 | 220 to 230 s | about 1 min |
| cal | 3 | 254 to 294 s | about 4.5 min |
| power | 3 | 16 s | 10 s |
| band (30 samples) | tt | 20 s | 4 s |
| pn | tt | 3 s | 2 s |
| tail_step | 3 | 2 s | 2 s |
| var_cv | 3 | 31 s | 30 s |

The whole CI (`.ci/run` on a clean clone with an empty HOME, 2026-12-24) took 10 min 34 s of
wall time and 77 min of CPU, almost all of it in `signoff run` (spec check 625 s). It ended
`SIGNOFF OPEN` and gave the figures of the table above to the digits shown.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols, typed out by `tank_leaves.py` and `chain_leaves.py` |
| `spice/` | hand-written top level `lcvco` and the inductor model `lcvco_ind` |
| `rtl/` | `lcvco_search` and its d_cosim wrapper |
| `benches/` | ngspice decks, bench scripts and the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement tests, logic testbench, planted faults and test inputs |
| `doc/` | datasheet, design notes and review |

All output goes to `build/`.
