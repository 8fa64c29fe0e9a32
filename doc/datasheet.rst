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
slices and the band array. Slice 0 gates directly on the tank. Slices 1 and 2
are coupled through MIM capacitors, with gate biases of about 0.35 and 0.64 V
made by mirror units of pbias into res_high_po. The three C-V steps overlap,
so the aggregate C-V is spread over the tuning range and Kvco stays within a
narrow ratio in every band.

Each band unit is two 17.4 um MIM capacitors in series with an nfet_01v8
switch between their bottom plates (0.29 pF differential when on). The bottom
plates are pulled through 30 kOhm res_high_po to the complement of the bit,
so they sit at VDD when off and no junction follows the tank below ground.
Off switch gates sit at a 0.9 V tap, which keeps every gate-drain voltage of
the switch under 1.8 V.

The large-signal C-V of lcvco_var, driven differentially at 1.25 GHz with
0.45 V peak on each side, is given in the following table in fF differential.
It is from the var_cv bench in the sign-off run of 2026-12-24 (schematic).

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
     - 938
     - 1007
     - 1158
     - 1313
     - 1452
     - 1558
     - 1626
   * - slow_cold
     - 917
     - 910
     - 1002
     - 1162
     - 1333
     - 1479
     - 1586
   * - fast_hot
     - 1058
     - 1196
     - 1330
     - 1450
     - 1542
     - 1603
     - 1639

4.2 Bias
--------

The tail array mirrors ibias on filtered gate lines (corner under 10 kHz).
A base of 36 units of 50 uA is always on. The tail code adds 9, 18 and 36
units and the band code adds 3, 6, 12 and 24 units, so the tail current
tracks the band and the swing stays near 0.5 V single-ended. Units are
switched in their drains, and each filter resistor is shorted while rst_n is
low, so the tail is up 0.6 us after power-up.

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

The figures below are from the schematic, with junction areas and estimated
wire loads, and none is from an extracted layout. They come from the sign-off
run of 2026-12-24 (``signoff run signoff/lcvco.toml``), and the cal figures from
``signoff sim signoff/lcvco.toml cal`` at each corner on the same day after the
last band-driver change. The corners are tt (1.8 V, 27 C), slow_cold (ss,
1.71 V, -40 C, high resistors and capacitors) and fast_hot (ff, 1.89 V, 105 C,
low resistors and capacitors). The limits are the specification's.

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
     - 0.871
     - 0.845
     - 0.896
     - GHz
   * - Highest frequency of all bands, vtune 0.3 to 1.5 V
     - at least 1.35
     - 1.703
     - 1.733
     - 1.621
     - GHz
   * - Least overlap of adjacent bands serving 0.95 to 1.35 GHz
     - at least 0
     - 31.7
     - 26.0
     - 27.5
     - MHz
   * - Kvco max/min over 0.5 to 1.3 V, worst band
     - at most 3.0
     - 1.60
     - 2.63
     - 2.82
     -
   * - Kvco max/min at 0.9 V over the serving bands (stretch)
     - at most 3.5
     - 3.11
     - 3.14
     - 3.02
     -
   * - Least differential swing
     - at least 0.8
     - 1.81
     - 1.98
     - 1.55
     - Vpp
   * - Supply pushing at 0.9 V, worst band
     - at most 25
     - 8.2
     - 9.8
     - 4.1
     - MHz/V
   * - Start-up, operating point to 90 % of swing
     - at most 300
     - 6
     - 4
     - 6
     - ns
   * - Search, reset release to done
     - at most 1500
     - 1427
     - 1427
     - 1427
     - ns
   * - Searched band at 0.4 V
     - at least 1.25
     - 1.325
     - 1.315
     - 1.304
     - GHz
   * - Searched band at 1.4 V
     - at most 1.25
     - 1.207
     - 1.205
     - 1.206
     - GHz
   * - Divided output after the search, 0.9 V
     - 300 to 325
     - 315.4
     - 317.9
     - 309.6
     - MHz
   * - Tank over divided frequency
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     -
   * - Power, worse of band 0 and band 15
     - at most 20
     - 13.6
     -
     -
     - mW
   * - Least band step under mismatch, 30 samples
     - at least 0
     - 292.2
     -
     -
     - fF
   * - Phase noise at 1 MHz from 1.25 GHz, estimate (stretch)
     - at most -115
     - -126.2
     -
     -
     - dBc/Hz

The start-up limit is met with a 1 mA, 1 ns kick of the
tank at the start of the bench, so it shows the growth of the oscillation
rather than its start from noise. Note that the varactor gate-to-well voltage
reaches 2.05 V at tt, 2.14 V at slow_cold and 1.94 V at fast_hot at the ends of
the tuning range, above the 1.8 V rating of pfet_01v8. The amplitude loop that
comes later must bound the swing.

The tuning curves of every band at the three corners are shown below. Each
plot was made by ``doc/plot_tuning.py`` (``make plots``) from the tune bench
of the sign-off run of 2026-12-24, on the schematic. The shaded strip is 0.95
to 1.35 GHz.

.. image:: tuning_tt.png
.. image:: tuning_slow_cold.png
.. image:: tuning_fast_hot.png

The figures without a limit are given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Varactor C-V midpoint (var_cv bench)
     - 0.86
     - 1.00
     - 0.73
     - V
   * - Tail line step when the tail code steps (tail_step bench)
     - 1.01
     - 0.84
     - 1.06
     - mV
   * - Stepped against settled tuning point (tune bench)
     - -0.013
     - -0.044
     - 0.037
     - MHz
   * - Searched band
     - 4
     - 4
     - 4
     -

6. Phase noise estimate
=======================

ngspice has no periodic noise analysis, so phase noise is a Leeson estimate.
The pn bench takes the differential parallel resistance and Q of the tank in
band 4 from an .ac run, and the tail current noise at twice the carrier from
.noise. The amplitude is the current-limited 2/pi times the tail current times
that resistance. The noise factor is that of Rael and Abidi for a tail-fed
cross-coupled pair, 1 + gamma + 4/9 of the tail noise over the tank's own
noise, with gamma = 2/3.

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
     - each band at vtune 0.3 to 1.5 V in 0.1 V steps, each point from its own
       operating point, 45 ns transient measured from 30 ns; one point reached
       by a step from 0.8 V
   * - push
     - whole circuit
     - each band at 0.9 V at two supplies 0.1 V apart inside 1.71 to 1.89 V
   * - cal
     - whole circuit and lcvco_search in d_cosim
     - rst_n released at 200 ns, search, divided output, then the searched
       band at 0.4 and 1.4 V from their own operating points
   * - power
     - whole circuit
     - bands 0 and 15, supply current averaged in a transient
   * - band
     - lcvco_band
     - AC capacitance of every code, 30 mismatch samples
   * - pn
     - tank in band 4, lcvco_tail
     - .ac tank loss, .noise of the tail, Leeson estimate
   * - tail_step
     - lcvco_tail
     - tail code stepped mid-run
   * - var_cv
     - lcvco_var
     - large-signal C-V at 1.25 GHz and 0.45 V peak

Benches feed vtune through 1 kOhm, ibias from 1 MOhm and 0.5 pF, control pins
through 1 kOhm (clk_ref and rst_n through 200 Ohm with 100 ps edges), and load
out_p and out_n with 50 fF and clk_div4 with 20 fF. A run whose log shows
ngspice's transient operating point fails.

The power-up case (``make ramp``) ramps the supply over 1 us and releases
rst_n at 2 us. Its run of 2026-12-24 at tt (schematic,
``signoff sim signoff/lcvco.toml ramp --corner tt``, 424 s of CPU) ended the
search 1427 ns after the release in band 4 without fail, with 315.4 MHz at
clk_div4 and a division ratio of 4.000. It was not run at the other corners.

The rows not yet built (model, logic bench and flow) and every other open item
are listed in ``signoff/pending``.
