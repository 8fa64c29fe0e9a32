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

RESULTS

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
`make ramp` runs the search after a 1 us supply ramp with rst_n released at 2 us.

## CPU time

CPU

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
