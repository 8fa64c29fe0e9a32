.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ---------------------------------------------------------------------------

===================
lcvco design notes
===================

Each entry gives a failure met while designing, its cause and the fix. Figures
are from schematic simulations unless stated otherwise.

1. Tank
=======

1.1 Varactor midpoint above 0.9 V
---------------------------------

A pfet_01v8 slice at L = 0.5 um put its C-V step near 0.95 V at tt, and gate
biases at or above 0 V only move steps higher, so the combined C-V could not
be centred on 0.9 V. The slices use L = 0.15 um (slice 0) and L = 0.18 um
(slices 1 and 2), whose thresholds are lower.

1.2 False operating point in a stepped sweep
--------------------------------------------

Changing vtune and rerunning the transient in one ngspice session made band 15
start from a false operating point (tail node at -4 V) from the second step
on, and it read 1.3 GHz. Every tuning point is now set with ``alterparam``
followed by ``reset``, so the circuit is read again before each operating
point.

1.3 Stale measurement reused
----------------------------

A 20-cycle window did not fit in 20 ns below 1 GHz, and the failed ``meas``
kept its old value. The C-V deck measures 10 cycles and clears its values
before each step.

1.4 Band 15 above 0.95 GHz
--------------------------

The first tank missed coverage_low at 0.986 GHz at tt, because the tank budget
counted on a 0.86 pF extraction spare that is not in the schematic. The band
unit grew from a 15 um to a 17.4 um MIM (LSB 0.29 pF differential) with the
switch scaled to 67 um, which adds about 1 pF in band 15 without a fixed
capacitor.

1.5 Kvco ratio at slow_cold and fast_hot
----------------------------------------

After the larger band unit, the ratio was 3.42 at slow_cold (top bands) and
3.21 at fast_hot (band 0). At slow_cold slice 0's high threshold left the C-V
slope at 0.5 to 0.6 V at a quarter of its peak, and at fast_hot the curve ran
out above 1.2 V. Slice 0 was enlarged, slice 1 cut to one device at 0.35 V and
slice 2 given three devices at 0.64 V, which gave 2.63 and 2.77.

1.6 Coupled slice in accumulation
---------------------------------

A first retune with slice 2 biased at 0.8 V made slow_cold worse (about 4.6 by
a C-V estimate). A coupled slice whose gate sits above vtune is in
accumulation and adds a negative C-V slope at low vtune, so the slice biases
stay at or below about 0.65 V.

1.7 Slow plates after a cleared bit
-----------------------------------

In the first whole-circuit search at tt the search ended one band high (band
3, 1.319 GHz at 0.9 V, reach_high missed at 1.257 GHz). When a trial clears a
bit, its bottom plates rise to VDD through the pull resistors and the MIM
(60 kOhm and about 0.6 pF), and the tank ran up to 300 MHz slow for about
100 ns, inside the next count window. The pulls were halved to 30 kOhm and a
trial window opens 7 clk_ref cycles after the decision instead of 3, which
takes the search from 163 to 179 cycles (1.43 us).

1.8 Weak plate drivers
----------------------

With the faster plates of 1.7, the search at slow_cold still ended one band
high (reach_high missed at 1.263 GHz). Each bit's plate driver was a 2 um
pfet feeding two 30 kOhm pulls a unit, so for bit 3 it sat near 0.8 V, at the
threshold of the gate inverter that it also drives, and held the cleared
switches on for over 100 ns. The plate drivers now scale with the bit's units
(4 um pfet and 2 um nfet a unit), and the search lands in band 4 at every
corner.

2. Bias and output chain
========================

2.1 Tail drain switches without headroom
----------------------------------------

A pfet_01v8 drain switch with its bulk on vdd and its source near 1 V barely
conducted (6.7 kOhm for W = 10 um at tt), because body effect lifted its
threshold to about 1 V. The switches are pfet_01v8_lvt at L = 0.35 um with
6 um a unit, which drop 0.10 V at tt and 0.13 V at slow_cold in band 15.

2.2 Late tail after power-up
----------------------------

With no filter bypass the tail took 66 us to reach 90 % of its current, which
is the late-start case of the plan review. An NMOS shorts each filter resistor
while rst_n is low, so the tail reaches 90 % in 0.61 us, set by the 100 uA
reference charging the filter capacitors.

3. Band search logic
====================

3.1 Counter timing at ss_100C_1v60
----------------------------------

A plain 8-bit clk_div counter missed a 2.5 ns period by 0.32 ns in a rough
pre-layout timing check, with five gate levels after clock-to-Q. The counter
was split into two 4-bit halves joined by a registered carry, which gave
+0.27 ns in the same check.

3.2 $isunknown on a concatenation
---------------------------------

In Icarus 13, ``$isunknown`` on a concatenation returned 1 with every bit
known. The reset test checks one declared vector of the outputs instead.

3.3 Summary line hidden by $fatal
---------------------------------

``$fatal`` printed lines after the test summary, so the last line was not
the pass and fail count. The testbench ends with ``$finish_and_return``.
