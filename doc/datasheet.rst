.. ---------------------------------------------------------------------------
.. datasheet.rst    aritune-lcvco datasheet
.. ---------------------------------------------------------------------------

==========================================
aritune-lcvco 0.95 to 1.35 GHz LC VCO
==========================================

1. Description
==============

aritune-lcvco is a self-calibrating LC VCO for the 1.25 GHz clock synthesizer
of a 1.25 Gb/s Ethernet SerDes, built on the SKY130 PDK. The tank sits at 0 V.
A cross-coupled pfet_01v8 pair is fed from a tail current array at VDD, and
the centre tap of the off-core inductor is tied to vss, the ground of the loop
filter. The whole tuning voltage therefore lands on the varactors, and the
tank common mode does not follow the tuning line. Frequency falls as vtune
rises.

Sixteen bands are set by a 4-bit binary array of MIM capacitors. After reset,
a successive-approximation search in synthesisable SystemVerilog counts the
divided output against a 125 MHz reference with vtune held at 0.9 V and sets
the four band bits. A PMOS-input CML buffer, a low-Vt level stage and a TSPC
divide-by-4 give the output clocks.

The zero-bias tank follows the technique of Chen, Zhong and Meng, "Low phase
noise LC-VCO with zero-bias scheme and multi-stage filtering" (Instrumentation,
2017), section 2.

2. Block diagram
================

The blocks and their connections are shown below. The inductor is a lumped
model outside the core.

::

   ibias, rst_n, tail[2:0], band[3:0]
        |
   [lcvco_tail] --tail--> [lcvco_core]       pbias --> [lcvco_var] <-- vtune
        |                      |                            |
        | pcml         tank_p -+---------+------------------+--- tank_n
        v                      |         |                  |
   [lcvco_cml] <---------------+   [lcvco_band] <-- band[3:0] (own drivers)
        | out_p, out_n
   [lcvco_lvl] --> [lcvco_div4] --> clk_div4 --> [lcvco_search] --> band[3:0]
                                                   ^ clk_ref, rst_n, target

   [lcvco_ind]  5 nH between tank_p and tank_n, centre tap on vss

3. Pins
=======

The pins of the analog top level ``lcvco`` are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V; vss is shared with the loop filter and the inductor
       centre tap
   * - tank_p, tank_n
     - inout
     - ends of the off-core inductor
   * - vtune
     - input
     - tuning, 0.3 to 1.5 V
   * - ibias
     - input
     - 100 uA sunk by the bias generator; the pin sits at 0.27 to 0.66 V
   * - rst_n
     - input
     - low during power-up; bypasses the tail filter
   * - tail2, tail1, tail0
     - input
     - tail code, default 3'b100
   * - band3 to band0
     - input
     - band code, from the search
   * - out_p, out_n
     - output
     - CML clock
   * - clk_div4
     - output
     - CMOS clock at f/4

The search ``lcvco_search`` has the ports in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - 125 MHz reference
   * - rst_n
     - input
     - asynchronous assert, synchronised release
   * - clk_div
     - input
     - clk_div4 of the VCO
   * - target[7:0]
     - input
     - edge count threshold, 157 (see section 5)
   * - manual, band_manual[3:0]
     - input
     - manual mode passes band_manual through and asserts done at once
   * - band[3:0]
     - output
     - band code
   * - busy, done, fail
     - output
     - search status; fail with band 0000 when no oscillation is seen

4. Operation
============

4.1 Tank
--------

The tank is made of a 5.0 nH differential inductor model (Q of about 10 from
0.95 to 1.45 GHz at 27 C), the core pair (720 um a side), three varactor
slices and the band array. Every slice is an inversion-mode pfet_01v8 with its
source, drain and well on vtune. The slices are listed in the following
table, for each side of the tank.

.. list-table::
   :header-rows: 1

   * - Slice
     - Devices
     - Gate
   * - 0
     - 1200 um, L = 0.15 um
     - on the tank, 0 V DC
   * - 1
     - 800 um, L = 0.15 um
     - through 17.9 pF of MIM, 10 kOhm to bias1
   * - 2
     - 400 um, L = 0.25 um
     - through 14.3 pF of MIM, 10 kOhm to bias1

The C-V step of slice 0 follows the pfet threshold. The bias line bias1 is a
fixed reference less the drop of a pfet diode of the slices' own length, so it
rises as the threshold falls and the steps of slices 1 and 2 stay near 1.0 to
1.2 V at every corner. At slow_cold the line rests near 0 V, so no slice sits
above vtune at the bottom of the range, where it would accumulate and turn
Kvco over. The coupling capacitors are about 16 times the slice, so at most
about 6 % of a vtune change reaches a coupled gate at any modulation
frequency, and the tuning gain stays within 10 % of its DC value without a
low-impedance bias.

Each band unit is two 17.4 um MIM capacitors in series with an nfet_01v8
switch between their bottom plates (0.29 pF differential when on). The bottom
plates are pulled through 30 kOhm res_high_po to the complement of the bit,
so they sit at VDD when off and no junction follows the tank below ground.
Off switch gates sit at a 0.9 V tap, which keeps every gate-drain voltage of
the switch under 1.8 V.

The large-signal C-V of lcvco_var, driven differentially at 1.25 GHz with
0.45 V peak on each side, is given in the following table in fF differential.
It is from the var_cv bench, ``signoff sim signoff/lcvco.toml var_cv`` at each
corner on 2026-12-24 (schematic). Its midpoint lies at 0.85 V (tt), 0.94 V
(slow_cold) and 0.80 V (fast_hot).

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - 0.3
     - 0.5
     - 0.7
     - 0.9
     - 1.1
     - 1.3
     - 1.5
   * - tt
     - 868
     - 937
     - 1122
     - 1335
     - 1516
     - 1630
     - 1688
   * - slow_cold
     - 816
     - 829
     - 969
     - 1199
     - 1455
     - 1614
     - 1690
   * - fast_hot
     - 984
     - 1100
     - 1247
     - 1400
     - 1529
     - 1619
     - 1674

Note that at slow_cold this C-V falls from 816 to 812 fF between 0.3 and
0.4 V with a 0.45 V peak. In the running tank the swing at slow_cold is 0.55 V
or more and every step falls the right way, but an amplitude loop that holds
the swing lower must keep this in view.

4.2 Bias
--------

The tail array mirrors ibias on filtered gate lines (corner under 10 kHz).
A base of 32 units of 50 uA is always on. The tail code adds 9, 18 and 36
units and the band code adds 5, 10, 20 and 40 units, so the tail runs 3.4 mA
in band 0 and 7.15 mA in band 15 at the default code. The swing then stays
near 0.55 V single-ended at slow_cold across the bands, which the varactor
needs to reach 0.5 V there. Units are switched in their drains, and each
filter resistor is shorted while rst_n is low, so the tail is up 0.6 us after
power-up.

The varactor bias line is made inside lcvco_var. Eight mirror units of pbias
(400 uA) feed a 2 kOhm res_high_po to vss (ref1). A pfet_01v8 diode of 1000 um
at L = 0.15 um drops from ref1 to bias1, and an L = 4 um nfet sinks its 50 uA.
The sink's gate is filtered (20 kOhm, 5 pF) and bias1 holds 5 pF of MIM to
vss, so no filter returns to vdd. bias1 sits at about 0.04 V (slow_cold),
0.15 V (tt) and 0.35 V (fast_hot). The IP has no feedback amplifier. The only
self-biased stage is the level stage, whose start-up is shown in section 7.

4.3 Band search
---------------

After rst_n is released, the search counts clk_div4 edges for 8 reference
cycles and starts once the count passes 16. It retries up to four times and
else ends with band 0000, done and fail. Each of the four trials sets its bit,
waits 7 cycles, counts rising and falling edges of clk_div4 for 32 cycles
(256 ns) in two counters, and clears the bit when the sum is below target. A
count of 160 is 1.25 GHz, and one count is 7.8 MHz. The whole search takes 179
clk_ref cycles (1.43 us).

The search keeps the highest code whose frequency at 0.9 V reaches
target / 128 ns. The target of 157 (1.227 GHz) was set from the tuning split of
the bands about 0.9 V at the three corners, so that the searched band reaches
1.25 GHz between 0.4 and 1.4 V.

5. Electrical characteristics
=============================

The figures below are from the whole circuit with the core pair, band array
and varactor block extracted from their layouts (capacitance only) and the
other leaves from their schematics with junction areas and estimated wire
loads. They come from one sign-off run of 2026-12-24 (``signoff run
signoff/lcvco.toml``), except the phase noise estimate, which comes from a
later run of its bench in band 1 (section 6). The corners are tt
(1.8 V, 27 C), slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors)
and fast_hot (ff, 1.89 V, 105 C, low resistors and capacitors). The limits
are the specification's, except on the rows marked as the project's, which
were added for the review of the first whole circuit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Lowest frequency of all bands, vtune 0.3 to 1.5 V
     - at most 0.95
     - 0.820
     - 0.797
     - 0.841
     - GHz
   * - Highest frequency of all bands, vtune 0.3 to 1.5 V
     - at least 1.35
     - 1.437
     - 1.457
     - 1.388
     - GHz
   * - Least overlap of adjacent bands serving 0.95 to 1.35 GHz
     - at least 0
     - 39.2
     - 39.6
     - 35.4
     - MHz
   * - Kvco max/min at every point of 0.5 to 1.3 V, worst band
     - at most 3.0
     - 2.34
     - 2.56
     - 2.39
     -
   * - Tuning steps of the wrong sign over 0.3 to 1.5 V, every band (project)
     - 0
     - 0
     - 0
     - 0
     -
   * - Kvco max/min at 0.9 V over the serving bands (stretch)
     - at most 3.5
     - 3.23
     - 3.52
     - 2.73
     -
   * - Coupled slice gain at 1, 3 and 10 MHz against DC, worst (project)
     - at most 10
     - 5.5
     - 5.0
     - 6.0
     - %
   * - Least differential swing
     - at least 0.8
     - 1.77
     - 1.97
     - 1.50
     - Vpp
   * - Supply pushing at 0.9 V, worst band
     - at most 25
     - 11.5
     - 10.2
     - 6.0
     - MHz/V
   * - Start-up, 1 fC seed to 90 % of swing
     - at most 300
     - 12
     - 10
     - 16
     - ns
   * - Search, reset release to done
     - at most 1500
     - 1427
     - 1427
     - 1427
     - ns
   * - Searched band at 0.4 V
     - at least 1.25
     - 1.354
     - 1.295
     - 1.315
     - GHz
   * - Searched band at 1.4 V
     - at most 1.25
     - 1.201
     - 1.154
     - 1.194
     - GHz
   * - Divided output after the search, 0.9 V
     - 300 to 325
     - 317.2
     -
     -
     - MHz
   * - Tank over divided frequency after the search
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     -
   * - Tank over divided frequency, band 0 at 0.3 V (project)
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     -
   * - Tank over divided frequency, band 15 at 1.5 V (project)
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     -
   * - Power, worse of band 0 and band 15
     - at most 20
     - 16.5
     -
     -
     - mW
   * - Least band step under mismatch, 30 samples
     - at least 0
     - 286.7
     -
     -
     - fF
   * - Phase noise at 1 MHz from 1.25 GHz, estimate (stretch)
     - at most -115
     - -116.3
     -
     -
     - dBc/Hz

The stretch row on the Kvco spread across bands is missed by 0.02 at
slow_cold. The tail steps 5 units a band, so the swing rises with
the band code and Kvco at 0.9 V falls in the lower bands. That step is kept
because it holds the band-15 swing at slow_cold near 0.55 V, which the main
row needs there.

The search and its reach were also run with 5 fixed-seed mismatch samples at
tt, in the same sign-off run. The search ended in band 1 in every sample, and
the spread of the samples is given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Least
     - Greatest
     - Unit
   * - Searched band at 0.4 V
     - at least 1.25
     - 1.353
     - 1.354
     - GHz
   * - Searched band at 1.4 V
     - at most 1.25
     - 1.200
     - 1.202
     - GHz
   * - Tank over divided frequency
     - 3.99 to 4.01
     - 4.000
     - 4.000
     -

Note that the varactor gate-to-well voltage reaches 2.13 V at slow_cold at the
ends of the tuning range, above the 1.8 V rating of pfet_01v8, so the absolute
maximum swing of the tank is the one that this figure implies. The amplitude
loop that comes later must bound the swing. The figures without a limit are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Largest varactor gate-to-well voltage (tune bench)
     - 2.05
     - 2.13
     - 1.96
     - V
   * - Least tank envelope during the search (cal bench)
     - 0.229
     - 0.218
     - 0.197
     - V
   * - Supply to a coupled slice gate at 50 MHz (var_ac bench)
     - -68.1
     - -69.4
     - -64.9
     - dB
   * - Varactor C-V midpoint (var_cv bench)
     - 0.85
     - 0.93
     - 0.81
     - V
   * - Tail line step when the tail code steps (tail_step bench)
     - 0.98
     - 0.82
     - 1.04
     - mV
   * - Band 7 at 0.9 V reached by a 0.1 V step, 1.5 us later, against its own operating point (tune bench)
     - -0.18
     - -0.23
     - -0.10
     - MHz
   * - Searched band
     - 1
     - 2
     - 1
     -

The tuning curves of every band at the three corners are shown below. Each
plot was made by ``doc/plot_tuning.py`` (``make plots``) from the tune bench
of the sign-off run of 2026-12-24, with the drawn blocks extracted. The shaded strip is 0.95
to 1.35 GHz.

.. image:: tuning_tt.png
.. image:: tuning_slow_cold.png
.. image:: tuning_fast_hot.png

6. Phase noise estimate
=======================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so phase noise is an estimate from .noise and says so. The pn bench
adds two terms at 1 MHz from 1.25 GHz in band 1 at 0.9 V, the band that the
search picks at tt, whose tank runs at 1.259 GHz there with the drawn blocks
extracted. The run of 2026-12-24 (``signoff sim signoff/lcvco.toml pn
--corner tt``) gave a Leeson term of -125.3 dBc/Hz and a bias term of
-116.9 dBc/Hz, -116.3 dBc/Hz in all.

The Leeson term takes the differential parallel resistance and Q of the tank
from an .ac run, and the tail current noise at twice the carrier from .noise.
The amplitude is the current-limited 2/pi times the tail current times that
resistance. The noise factor is that of Rael and Abidi for a tail-fed
cross-coupled pair, 1 + gamma + 4/9 of the tail noise over the tank's own
noise, with gamma = 1.5 for L = 0.15 um devices (the upper end of 1 to 1.5).

The bias term takes the .noise of the slice bias line bias1 at 1 MHz and turns
it into FM noise through that line's share of Kvco. The share is measured in
the same bench: a small DC current is injected into bias1 and the frequency
shift is read from two transients, while Kvco comes from transients at 0.85
and 0.95 V. The noise is read at bias1 rather than at the gates, which the
10 kOhm gate resistors filter further above about 0.8 MHz, so the bias term is
an upper bound.

7. Verification
===============

Every row of the specification is checked by ``signoff run
signoff/lcvco.toml`` at the three corners. The benches are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Run
   * - tune
     - whole circuit, band from pins
     - each band at 17 points from 0.3 to 1.5 V (0.05 V steps next to 0.5 and
       1.3 V), each from its own operating point, 45 ns measured from 30 ns;
       Kvco at every point from its neighbours on both sides; one point
       reached by a step from 0.8 V and read 1.5 us later
   * - push
     - whole circuit
     - each band at 0.9 V at two supplies 0.1 V apart inside 1.71 to 1.89 V
   * - cal
     - whole circuit and lcvco_search in d_cosim
     - tank seeded with 1 fC, rst_n released at 200 ns, search, divided
       output, then the searched band at 0.4 and 1.4 V from their own
       operating points; 5 mismatch samples at tt
   * - span
     - whole circuit
     - band 0 at 0.3 V and band 15 at 1.5 V, tank against clk_div4
   * - power
     - whole circuit
     - bands 0 and 15, supply current averaged in a transient
   * - var_ac
     - whole circuit, bands 0 and 15
     - small signal at 0.5, 0.9 and 1.3 V: gate-to-well gain of each coupled
       slice at 1 kHz, 1, 3 and 10 MHz, and vdd to the gates at 50 MHz
   * - band
     - lcvco_band
     - AC capacitance of every code, 30 mismatch samples
   * - pn
     - whole circuit in band 1
     - .ac tank loss, .noise of the tail and of bias1, transients for Kvco
       and the share of bias1
   * - tail_step
     - lcvco_tail
     - tail code stepped mid-run
   * - var_cv
     - lcvco_var
     - large-signal C-V at 1.25 GHz and 0.45 V peak

The drawn blocks have configurations of their own (section 8). Their benches
are core (whole circuit with the drawn core, bands 0 and 15 at 0.9 V, tank
swing), var (whole circuit with the drawn varactors, bands 0 and 15 on the
17-point grid of tune) and band, the same deck as above on the drawn array.
In the core and var benches the other leaves come from their schematic
netlists.

Benches feed vtune through 1 kOhm, ibias from 1 MOhm and 0.5 pF, control pins
through 1 kOhm (clk_ref and rst_n through 200 Ohm with 100 ps edges), and load
out_p and out_n with 50 fF and clk_div4 with 20 fF. The cal bench seeds the
tank with 10 uA for 100 ps. The benches that measure a settled tank kick it
with 1 mA for 1 ns. A run whose log shows ngspice's transient operating point
fails.

The power-up case (``make ramp``) ramps the supply over 1 us and releases
rst_n at 2 us. Its runs of 2026-12-24 (schematic, ``signoff sim
signoff/lcvco.toml ramp --corner C``, about 320 s of CPU each) are summarised
in the following table. A line that is within 2 % of its final value when the
supply arrives settles in 0 ns. The level stage's self-bias is averaged over
whole tank periods, and its overshoot and its crossings of the final value
show that it settles without ringing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Search, band, fail
     - 1427 ns, 4, no
     - 1427 ns, 4, no
     - 1427 ns, 4, no
   * - clk_div4 after the search (MHz)
     - 314.5
     - 316.0
     - 311.6
   * - ptail, pbias, pcml settled (ns)
     - 0
     - 0
     - 0
   * - Slice bias bias1, final (V) and settled (ns)
     - 0.161, 0
     - 0.043, 435
     - 0.373, 342
   * - Level stage self-bias, final (V)
     - 0.855
     - 0.795
     - 0.879
   * - Level stage self-bias, overshoot (mV) and crossings
     - 0.09, 0
     - 0.12, 0
     - 0.11, 0

The shortest bench of each block was also run once at the crossings of the
specification's ranges, outside CI (``make crossings``, 2026-12-24, schematic,
76 min of CPU). The crossings are slow devices at -40 C and 1.89 V
(ss_cold_high), fast devices at 105 C and 1.71 V (ff_hot_low), and the
passives against the devices (ff_rc_high: ff, 105 C, 1.89 V with high
resistors and capacitors; ss_rc_low: ss, -40 C, 1.71 V with low ones). Every
block works and every row holds there, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low
   * - Kvco max/min over 0.5 to 1.3 V
     - at most 3.0
     - 2.42
     - 2.48
     - 1.39
     - 2.00
   * - Wrong-sign tuning steps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Coupled slice gain against DC (%)
     - at most 10
     - 4.9
     - 6.0
     - 4.5
     - 6.2
   * - Band 0 at 0.3 V (GHz)
     - at least 1.35
     - 1.780
     - 1.652
     - 1.641
     - 1.789
   * - Band 15 at 1.5 V (GHz)
     - at most 0.95
     - 0.837
     - 0.889
     - 0.823
     - 0.908
   * - Tank over divided frequency, both ends
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - 4.000
   * - Least band step (fF)
     - at least 0
     - 331.1
     - 256.5
     - 332.2
     - 255.3
   * - Power (mW)
     - 20 at tt
     - 17.2
     - 16.0
     - 17.9
     - 15.3
   * - Varactor gate-to-well voltage (V)
     -
     - 2.13
     - 1.96
     - 1.94
     - 2.20
   * - Varactor C-V midpoint (V)
     -
     - 0.94
     - 0.80
     - 0.91
     - 0.91
   * - Tail line step (mV)
     -
     - 0.91
     - 1.03
     - 1.04
     - 0.82

Note that with low resistors and capacitors at slow_cold the gate-to-well
voltage of the varactor reaches 2.20 V, because the tank loses less there and
swings further.

The rows not yet built (model, logic bench and flow) and every other open item
are listed in ``signoff/pending``.

8. Layout
=========

The core pair, the band array and the varactor block are drawn by one short
Magic script each (``layout/``), from the kit's device generators, and built
by ``make layout``. The inductor stays off the core as a model, and tank_p and
tank_n are labelled on metal5 for it. Each block has one p-tap ring on vss,
its only substrate tie. The areas and extracted wiring capacitances below are
from the sign-off runs of the three block configurations on 2026-12-24, which
passed DRC (the kit's KLayout deck and Magic's full rules, antenna and density
rules not run) and LVS with capacitance-only extraction.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Arrangement
   * - lcvco_core
     - 78.7 x 24.0
     - 1888
     - 724
     - two rows of 148 fingers, A B B A over B A A B, two shorted dummies at
       each row end, n-tap ring on tail inside the p-tap ring
   * - lcvco_band
     - 167.6 x 161.2
     - 27017
     - 2423
     - 30 MIM units in a 6 x 5 grid, each bit centred on the array with its p
       and n units interleaved, switch between the two MIMs of a unit, pulls
       below, drivers and vmid along the bottom edge
   * - lcvco_var
     - 350 x 216
     - 75742
     - 5303
     - slices as rows of 82 fingers with p and n fingers interleaved and
       dummy end fingers, coupling MIMs under the metal5 tank straps, bias
       line along the bottom edge in its own wells

The leaves that are not regular arrays (core, CML buffer, level stage and
divider) are xschem sheets drawn by hand with wires. Netgen with the kit's
setup compared each one's netlist with that of the generated sheet it
replaced and reported that the circuits match uniquely, for all four
(2026-12-24). The core's generated sheet already had the vss port. The band
array, varactor and tail sheets stay generated by ``xschem/*_leaves.py``,
and the band array and varactor sheets no longer carry wire estimates.

The pictures below are drawn from the GDS by ``doc/plot_layout.py``.

.. image:: lcvco_core_layout.png
.. image:: lcvco_band_layout.png
.. image:: lcvco_var_layout.png

Each block's own configuration holds its locked row on the drawn block, with
the other leaves from their schematic netlists. The figures of the following
table are from those runs (extracted). The band array's row is judged with 30
mismatch samples at tt, and its slow_cold and fast_hot figures are single
nominal runs of the same bench (``signoff sim``, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - core.swing_vpp, bands 0 and 15 at 0.9 V (Vpp)
     - at least 0.8
     - 2.106
     - 2.425
     - 1.702
   * - var.kvco_ratio over 0.5 to 1.3 V, bands 0 and 15
     - at most 3.0
     - 2.387
     - 2.395
     - 2.467
   * - band.min_step_ff (fF)
     - at least 0
     - 287.2
     - 330.8
     - 252.0

The core configuration simulates Magic's netlist as extracted, one
transistor a finger. The whole-circuit benches and the varactor configuration
simulate the extraction with its parallel fingers joined into multi-finger
devices (``make extracted``), because ngspice runs the 1518 separate fingers
of the three blocks about 30 times slower. On the core at tt both netlists
give band 0 at 0.9 V within 0.06 MHz of each other (1488.3 MHz) and swings of
2.061 and 2.106 Vpp.
