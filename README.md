# aritune-lcvco

aritune-lcvco is a self-calibrating 0.95 to 1.35 GHz LC VCO, hard IP on SKY130 for the clock
synthesizer of a 1.25 Gb/s Ethernet SerDes. The tank sits at 0 V: a PMOS-only cross-coupled pair
is fed from a tail current array at VDD, and the centre tap of the off-core inductor is tied to the
loop filter's ground, so the whole tuning voltage lands on the varactors. Three varactor slices keep
Kvco within a small ratio in every band: one gates on the tank, and two are coupled through large MIMs
to a bias line that follows the pfet threshold, so their C-V steps stay in place across the corners.
A SystemVerilog search sets the
four band bits after reset by successive approximation, counting the divided output against a
125 MHz reference with vtune held at 0.9 V.

The datasheet is `doc/datasheet.rst`. Design failures met on the way are in
`doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Block diagram

```
 ibias, rst_n --> [lcvco_tail: mirror, filtered lines, 3-bit array, band tracking] <-- tail[2:0], band[3:0]
                  | tail (3.4 to 7.15 mA), pbias, pcml
           [lcvco_core: cross-coupled pfet pair]
        tank_p ---+----------------+--- tank_n ---> [lcvco_cml] --> out_p/out_n --> [lcvco_lvl] --> [lcvco_div4] --> clk_div4
           |  [lcvco_band: 4-bit MIM array, own drivers] <-- band[3:0] <-- [lcvco_search (SV)]
           |  [lcvco_var: three pfet slices, wells on vtune, tracking bias] <-- vtune  ^-- clk_ref, rst_n, target, clk_div4
        [lcvco_ind: 5 nH lumped Q-10 model, off-core, centre tap to vss]
```

## Results

The table below gives each row at the three corners (tt: 1.8 V, 27 C; slow_cold: ss, 1.71 V,
-40 C; fast_hot: ff, 1.89 V, 105 C). Every figure is from the schematic, with junction areas and
estimated wire loads, and none is from an extracted layout, because no block is drawn yet. All come
from one `signoff run signoff/lcvco.toml` of 2026-12-24 on the design of this commit. Rows marked
(project) are the project's own, the rest are the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| coverage_low (GHz) | at most 0.95 | 0.864 | 0.837 | 0.889 | met |
| coverage_high (GHz) | at least 1.35 | 1.736 | 1.779 | 1.652 | met |
| band_overlap (MHz) | at least 0 | 39.2 | 38.9 | 33.9 | met |
| kvco_ratio, every point of 0.5 to 1.3 V | at most 3.0 | 2.24 | 2.45 | 2.41 | met |
| kvco_spread (stretch) | at most 3.5 | 3.40 | 3.56 | 3.63 | missed (stretch) |
| swing (Vpp) | at least 0.8 | 2.01 | 2.29 | 1.67 | met |
| pushing (MHz/V) | at most 25 | 15.3 | 14.8 | 8.1 | met |
| startup from a 1 fC seed (ns) | at most 300 | 8 | 8 | 12 | met |
| search_time (ns) | at most 1500 | 1427 | 1427 | 1427 | met |
| reach_low, f at 0.4 V (GHz) | at least 1.25 | 1.335 | 1.329 | 1.317 | met |
| reach_high, f at 1.4 V (GHz) | at most 1.25 | 1.193 | 1.184 | 1.198 | met |
| function_typical, fdiv (MHz) | 300 to 325 | 314.5 | | | met |
| function_corners, div_ratio | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | met |
| power (mW) | at most 20 | 16.5 | | | met |
| band_monotonic, 30 samples (fF) | at least 0 | 292.2 | | | met |
| phase_noise, estimate (dBc/Hz, stretch) | at most -115 | -117.1 | | | met |
| kvco_sign, wrong-sign steps over 0.3 to 1.5 V (project) | 0 | 0 | 0 | 0 | met |
| var_gain, slice gain at 1 to 10 MHz against DC (%, project) | at most 10 | 5.4 | 4.9 | 6.0 | met |
| div_ratio_top, band 0 at 0.3 V (project) | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | met |
| div_ratio_bottom, band 15 at 1.5 V (project) | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | met |
| reach_low_mismatch, 5 samples (GHz, project) | at least 1.25 | 1.333 | | | met |
| reach_high_mismatch, 5 samples (GHz, project) | at most 1.25 | 1.193 | | | met |
| div_ratio_mismatch, 5 samples (project) | 3.99 to 4.01 | 4.000 | | | met |
| model_agreement (%) | at most 1.5 | | | | pending: model not built |
| logic_bench, logic_reset | 0 | | | | pending: logic bench not built |
| flow_route, flow_setup, flow_hold | 0 | | | | pending: flow not built |

The search ends in band 4 at every corner and in every mismatch sample. Its target of 157 counts
(1.227 GHz) leaves the least margins of the reach rows at 67 MHz (reach_low, fast_hot) and 52 MHz
(reach_high, fast_hot), and 83 and 57 MHz under mismatch. The stretch row kvco_spread is missed
because the tail now steps 5 units a band, which holds the swing near 0.55 V at slow_cold in band 15,
where the varactor needs it. Figures without a limit, from the same run: the largest varactor
gate-to-well voltage is 2.05 V at tt, 2.13 V at slow_cold and 1.97 V at fast_hot, above the 1.8 V
rating of the device at the ends of the tuning range until the amplitude loop bounds the swing. The
least tank envelope during the search is 0.18 to 0.21 V, the supply reaches a coupled slice gate at
-65 to -69 dB at 50 MHz, and the varactor's C-V midpoint lies at 0.81 to 0.94 V.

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
from `xschem/*_leaves.py`, `make var-cv` runs the varactor C-V bench at the three corners,
`make ramp` runs the search after a 1 us supply ramp with rst_n released at 2 us at the three
corners, `make crossings` runs the shortest bench of each block at the four corner crossings
(`benches/crossings.toml`), and `make plots` draws the tuning curves of the datasheet from the last
sign-off run.

## CPU time

The ngspice CPU time of one run of each bench at one corner, on this machine (8 cores), is given
below, from the sign-off run of the results table. The command benches run up to 4 ngspice
processes at once, and a mismatch sample is one more run of its bench.

| Bench | Corners | CPU a corner |
|---|---|---|
| tune | 3 | 1016 to 1051 s |
| push | 3 | 116 to 123 s |
| cal | 3, and 5 mismatch samples at tt | 176 to 182 s |
| span | 3 | 36 s |
| power | tt | 7 s |
| var_ac | 3 | 2 to 3 s |
| pn | tt | 24 s |
| band (30 samples) | tt | 20 s |
| tail_step, var_cv | 3 | 2 s, 31 s |
| ramp (make ramp, outside CI) | 3 | 318 to 321 s |

The whole CI (`.ci/run` on a clean clone of commit c1e0a0e with an empty HOME, 2026-12-24) took
14 min 44 s of wall time and 108 min of CPU, almost all of it in `signoff run` (spec check 876 s).
It ended `SIGNOFF OPEN`, and its figures were identical to those of the results table, which come
from a `signoff run` of the same design in the working tree.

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
