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

RESULTS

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

VERIFICATION
