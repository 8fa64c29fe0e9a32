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
-40 C; fast_hot: ff, 1.89 V, 105 C). Every figure is from the whole circuit with the three drawn
blocks (lcvco_core, lcvco_band, lcvco_var) extracted from their layouts with capacitance only and the
other leaves (tail, CML buffer, level stage, divider) from their schematics with junction areas and
estimated wire loads. All come from one `signoff run signoff/lcvco.toml` of 2026-12-24 on the design
that CI ran last (see CPU time below); signoff labels these rows "on the schematic", because four
leaves have no layout. The model rows compare the real-number model, fitted at each corner from
block runs, with the same whole circuit.
Rows marked (project) are the project's own, the rest are the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| coverage_low (GHz) | at most 0.95 | 0.820 | 0.797 | 0.841 | met |
| coverage_high (GHz) | at least 1.35 | 1.437 | 1.457 | 1.388 | met |
| band_overlap (MHz) | at least 0 | 39.2 | 39.6 | 35.4 | met |
| kvco_ratio, every point of 0.5 to 1.3 V | at most 3.0 | 2.34 | 2.56 | 2.39 | met |
| kvco_spread (stretch) | at most 3.5 | 3.23 | 3.52 | 2.73 | missed (stretch) |
| swing (Vpp) | at least 0.8 | 1.77 | 1.97 | 1.50 | met |
| pushing (MHz/V) | at most 25 | 11.5 | 10.2 | 6.0 | met |
| startup from a 1 fC seed (ns) | at most 300 | 12 | 10 | 16 | met |
| search_time (ns) | at most 1500 | 1459 | 1459 | 1459 | met |
| reach_low, f at 0.4 V (GHz) | at least 1.25 | 1.354 | 1.295 | 1.315 | met |
| reach_high, f at 1.4 V (GHz) | at most 1.25 | 1.201 | 1.154 | 1.194 | met |
| function_typical, fdiv (MHz) | 300 to 325 | 317.2 | | | met |
| function_corners, div_ratio | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | met |
| power (mW) | at most 20 | 16.5 | | | met |
| band_monotonic, 30 samples (fF) | at least 0 | 286.7 | | | met |
| phase_noise, estimate in band 1 (dBc/Hz, stretch) | at most -115 | -116.3 | | | met |
| kvco_sign, wrong-sign steps over 0.3 to 1.5 V (project) | 0 | 0 | 0 | 0 | met |
| var_gain, slice gain at 1 to 10 MHz against DC (%, project) | at most 10 | 5.5 | 5.0 | 6.0 | met |
| div_ratio_top, band 0 at 0.3 V (project) | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | met |
| div_ratio_bottom, band 15 at 1.5 V (project) | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | met |
| reach_low_mismatch, 5 samples (GHz, project) | at least 1.25 | 1.353 | | | met |
| reach_high_mismatch, 5 samples (GHz, project) | at most 1.25 | 1.202 | | | met |
| div_ratio_mismatch, 5 samples (project) | 3.99 to 4.01 | 4.000 | | | met |
| model_agreement, worst band at 0.9 V (%) | at most 1.5 | 0.48 | 0.73 | 0.17 | met |
| model_ends, worst band at 0.4 and 1.4 V (%, project) | at most 1.5 | 0.59 | 1.08 | 0.13 | met |
| logic_bench, failed cases of 71 (Icarus, model fitted at tt) | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_route, route DRC errors and antenna nets | 0 | 0 | | | met |
| flow_setup, worst of ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 (ns) | at least 0 | 0.180 | | | met |
| flow_hold, worst of the same three (ns) | at least 0 | 0.131 | | | met |

The logic and flow rows are judged once (their bench has no analog corner); the flow times its
own three corners with a 5 % derate. The search ends in band 1 at tt and fast_hot and in band 2 at
slow_cold, and in band 1 in every mismatch sample. The least margins are 38 MHz on coverage_high (fast_hot), 45 MHz on reach_low
(slow_cold) and 49 MHz on reach_high (tt). The phase noise estimate is taken in band 1, the band that
the search picks at tt (1.259 GHz at 0.9 V), from a `signoff sim signoff/lcvco.toml pn --corner tt`
run of 2026-12-24 made after that sign-off run, and the CI run gave the same. Its bias term is -116.9 dBc/Hz and its Leeson term
-125.3 dBc/Hz. The stretch row kvco_spread is missed by 0.02 at slow_cold.
Figures without a limit, from the same run: the largest varactor gate-to-well voltage is 2.05 V at
tt, 2.13 V at slow_cold and 1.96 V at fast_hot, above the 1.8 V rating of the device at the ends of
the tuning range until the amplitude loop bounds the swing. The least tank envelope during the
search is 0.20 to 0.23 V, the supply reaches a coupled slice gate at -65 to -69 dB at 50 MHz, and the
varactor's C-V midpoint lies at 0.81 to 0.93 V.

The drawn blocks lower every band, because extraction adds capacitance on the tank. The frequencies
at 0.9 V tuning in the following table are from `tune` at tt: on the schematic of every leaf (a
`signoff sim --schematic` run of 2026-12-24, where the drawn blocks' sheets carry no wire estimate)
and with the three blocks extracted (the sign-off run above).

| Band at 0.9 V (GHz, tt) | Schematic | Extracted |
|---|---|---|
| 0 | 1.569 | 1.330 |
| 4 | 1.260 | 1.127 |
| 15 | 0.891 | 0.842 |

Each drawn block has its own configuration with its locked row on the drawn block alone, and each
ended `SIGNOFF PASS` on 2026-12-24 (extracted):

| Block | Area (um2) | Wiring (fF) | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| lcvco_core | 1888 | 724 | core.swing_vpp at least 0.8 Vpp | 2.106 | 2.425 | 1.702 |
| lcvco_band | 27017 | 2423 | band.min_step_ff at least 0 fF, 30 samples at tt | 287.2 | | |
| lcvco_var | 75742 | 5303 | var.kvco_ratio at most 3.0 | 2.387 | 2.395 | 2.467 |

## Tools

The project needs these tools on the machine. They are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`); it runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with XSPICE and `ivlng` | every simulation, and the band search inside ngspice through d_cosim |
| xschem | netlists of the leaf schematics |
| Magic 8.3.629 | the drawn blocks from their scripts, and the extraction inside `signoff` |
| netgen | the comparison of each sheet drawn by hand with the generated one it replaced (once, outside CI) |
| KLayout's Python module (`$PYTHON_EXE`) | the layout pictures in `doc/` (outside CI) |
| Icarus Verilog 13 | the search for d_cosim, the real-number model, the logic bench and the dense sweep |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD and Yosys (read_slang built in) | the stock sky130hd flow of the search and its timing at three corners (`make flow`) |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models, xschem symbols, Magic's technology and device generators |

Python packages (numpy, pytest) are installed from `requirements.txt` by both commands below, and
matplotlib by `make plots`. Every package named here is served, so nothing stands in for another.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means every
failure is on the pending list, `signoff/pending`, which CI prints.

## Commands

Two commands do all the set-up and work on a fresh machine:

```
make typical    # whole circuit at typical: search from reset, divided output, reach; prints the rows
make test       # measurement tests, then signoff run on every configuration
```

`.ci/run` calls `make test`. Other targets: `make layout` draws the three blocks in Magic into
`build/layout/`, `make extracted` extracts them and joins their parallel fingers for the benches,
`make schematics` types out the generated sheets (band array, varactor, tail) again from
`xschem/*_leaves.py`, `make var-cv` runs the varactor C-V bench at the three corners, `make ramp`
runs the search after a 1 us supply ramp with rst_n released at 2 us at the three corners,
`make crossings` runs the shortest bench of each block at the four corner crossings
(`benches/crossings.toml`, schematic only), `make flow` takes the search through the stock
OpenROAD flow, `make logic` runs the logic bench alone, `make sweep` fits the model at the three
corners and runs the search for every target that serves 0.95 to 1.35 GHz on it, and `make plots`
draws the datasheet's curves from the last sign-off run. `$PYTHON_EXE doc/plot_layout.py` draws
the layout pictures.

## CPU time

The ngspice CPU time of one run of each bench at one corner is given below, from the sign-off run of
the results table (2026-12-24, with the four configurations and their faults sharing the 8 cores, which
reads 10 to 20 % above the same benches run alone). The command benches run up to 4 ngspice
processes at once, and a mismatch sample is one more run of its bench.

| Bench | Corners | CPU a corner |
|---|---|---|
| tune | 3 | 1259 to 1296 s |
| model (block fit and 48 whole-circuit points) | 3 | 578 to 735 s |
| cal | 3, and 5 mismatch samples at tt | 242 to 248 s (samples 188 to 191 s) |
| push | 3 | 148 to 154 s |
| span | 3 | 43 to 45 s |
| pn | tt | 28 s |
| power | tt | 11 s |
| var_ac | 3 | 2 to 3 s |
| logic (block fit at tt, then Icarus) | once | the fit's ngspice time, 265 to 271 s in `make sweep` |
| band (30 samples) | tt | not printed by the deck |
| var (lcvco_var) | 3 | 99 to 103 s |
| ramp (make ramp, outside CI) | 3 | 318 to 321 s (schematic) |

`make flow` takes about 2.5 min of wall time and 3 min of CPU. The whole `signoff run
signoff/lcvco.toml` took 26 min of wall time and 180 min of CPU, of which the spec check took 1237 s
and the two faults 323 s of wall time.

The whole CI (`.ci/run` on a clean clone of commit 2a7cd1e with a copy of shared beside it and an
empty HOME, 2026-12-24) took 27 min 59 s of wall time and 182 min of CPU (178 min user, 4 min
system), almost all of it in the four `signoff run`s (spec check of lcvco.toml 1138 s, its faults
304 s). It built the layouts, extractions and the flow, ran 151 measurement tests, and ended
`SIGNOFF PASS` for lcvco.toml, lcvco_core, lcvco_band and lcvco_var. Its figures were identical to
those of the results table, which came from a `signoff run` of the same design.

The dense sweep (`make sweep`, model, 2026-12-24) searched the 52 targets from 119 to 170 at each
corner: none failed at tt and fast_hot, and one failed at slow_cold (target 122, whose band reaches
0.9795 GHz at 0.4 V, 1.0 MHz short of 0.9805 GHz). The datasheet, section 11, gives the margins.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols; core, CML, level stage and divider drawn by hand, band array, varactor and tail typed out by `tank_leaves.py` and `chain_leaves.py` |
| `layout/` | Magic scripts of the drawn blocks, the extraction configuration and the finger joiner |
| `spice/` | hand-written top level `lcvco` and the inductor model `lcvco_ind` |
| `rtl/` | `lcvco_search` and its d_cosim wrapper |
| `model/` | `lcvco_model`, the real-number model of frequency, Kvco and amplitude |
| `flow/` | the OpenROAD flow script of the search, its configuration and its SDC |
| `benches/` | ngspice decks, bench scripts, the model fit, the logic and sweep runners and the measurement code |
| `signoff/` | sign-off configurations (whole circuit and the three drawn blocks), the locked limits and the pending list |
| `tests/` | measurement tests, the logic and sweep testbenches, planted faults and test inputs |
| `doc/` | datasheet, design notes and review |

All output goes to `build/`.
