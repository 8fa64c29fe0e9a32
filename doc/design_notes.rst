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

1.9 Kvco judged between points
------------------------------

The first tune bench took Kvco on 0.1 V chords, so the gain was placed at 0.55
to 1.25 V and the ends of the 0.5 to 1.3 V window were never judged. Taken at
the tuning points themselves, the first varactor gave 3.74 at slow_cold (band
15) and 3.21 at fast_hot (band 0) in the tune runs of 2026-12-24, not 2.63 and
2.82. Kvco is now taken at every point from its neighbours on both sides, with
0.05 V steps next to both window ends.

1.10 Varactor C-V following the threshold
-----------------------------------------

The first varactor's C-V midpoint moved from 0.73 V at fast_hot to 1.00 V at
slow_cold with the pfet threshold, and fixed slice biases cannot straddle that.
The large-signal C-V of one L = 0.15 um device at 0.45 V amplitude has its
midpoint at a gate-to-well voltage of -0.94 V (slow_cold), -0.77 V (tt) and
-0.54 V (fast_hot), while a pfet diode at 0.1 uA/um drops 0.82, 0.59 and
0.31 V. A bias taken as a reference less that drop therefore keeps a coupled
slice in place across the corners. Because a gate cannot go below 0 V, the
lowest slice at slow_cold is always the one whose gate sits on the tank, and
its swing alone must reach down to 0.5 V there.

The redesign went through the prototypes below, each run on the schematic in
bands 0 and 15 at the three corners with 17 tuning points (the worst ratio is
given).

.. list-table::
   :header-rows: 1

   * - Prototype
     - Worst ratio
     - Cause
   * - Two coupled slices of L = 0.15 um on ideal biases that track a diode
       fully (slice 1 at 0.08, 0.18 and 0.31 V at slow_cold, tt and fast_hot)
     - 4.49 (slow_cold, band 15)
     - The coupled slices piled onto slice 0 near 1.0 V at slow_cold.
   * - Slice 1 at 0, 0.18 and 0.39 V, slice 2 at 0.05, 0.35 and 0.60 V,
       ideal sources, 20 kOhm gate resistors
     - 2.60 (slow_cold, band 15)
     - Met, but slice 2 needs more tracking than one diode gives. With slice
       2 only 0.15 V above slice 1 it was 2.89.
   * - The same with 1.5 kOhm gate resistors for a 20 MHz gate pole
     - 3.15 (slow_cold, band 15)
     - The resistors cost 13 % of the swing, and the C-V step of every slice
       narrowed with it.
   * - A diode-tracked line with an offset tap for slice 2, 2 kOhm gate
       resistors
     - 4.87 (slow_cold, band 15)
     - The line sat at 0.08 V and the tap at 0.31 V at slow_cold, and the
       swing was 0.45 V.
   * - Lower taps and 4 tail units a band step
     - 3.43 (slow_cold, band 15)
     - The tap still sat at 0.22 V at slow_cold. Every 50 mV of bias there
       took about 15 % off Kvco at 0.5 V.
   * - One line for both slices, slice 2 at L = 0.25 um, 13-fold coupling,
       8 kOhm gate resistors
     - 2.98 (slow_cold, band 15)
     - The band-15 swing at slow_cold was 0.55 V. With slice 2 at
       L = 0.35 um it was 3.45 with a wrong-sign step.
   * - As above, line 0.02 V lower, 5 tail units a band step, base of 32
       units
     - 2.57 (fast_hot, band 0)
     - Kept, with the coupling raised to about 16-fold and 10 kOhm gate
       resistors.

With every band run (tune bench, 2026-12-24) the kept design gives 2.07 at tt,
2.49 at slow_cold (band 10) and 2.25 at fast_hot (band 0).

1.11 Wrong-sign steps at 0.3 V
------------------------------

At slow_cold the C-V minimum of an L = 0.15 um slice lies near a gate-to-well
voltage of -0.3 V, so a slice whose gate is biased above 0 V sits on its
accumulation side at 0.3 to 0.4 V and raises the frequency there. The bias
line's sink leaves saturation at slow_cold, so the line rests at about 0.04 V
and no slice accumulates. Longer channels accumulate more (L = 0.5 um has its
minimum near -0.5 V), which is why slice 2 stops at L = 0.25 um.

1.12 Gate bias pole against tank loss
-------------------------------------

A gate bias pole above 20 MHz needs gate resistors of 1 to 2 kOhm, which cost
13 % of the swing (section 1.10). The coupled slices instead use MIMs of about
16 times their largest capacitance, so the share of a vtune change that
reaches a gate is at most about 6 % at any frequency, and 10 kOhm gate
resistors. The doublet sits near 1 MHz and is 5 to 6 % deep (var_ac bench).

1.13 Flicker noise of the bias sink
-----------------------------------

With an L = 0.5 um sink on an unfiltered mirror line, the slice bias carried
about 30 nV/rtHz at 1 MHz, which would have put the phase noise estimate near
-110 dBc/Hz. The sink and its diode are now L = 4 um and the sink's gate is
filtered (20 kOhm, 5 pF). The bias term is then -117.6 dBc/Hz at tt (pn
bench, 2026-12-24).

1.14 Slow slice bias after power-up
-----------------------------------

In the first power-up runs of the redesigned varactor (supply ramped over
1 us, rst_n released at 2 us) the slice bias line overshot to 0.29 V at tt and
was still 0.1 V above its final value at the release, and at slow_cold it had
not settled within 2 % by then, so the ramp bench failed. The sink's gate
filter (100 kOhm with 13 pF of gate and MIM) held the sink off while the
diode charged the line, and the 20 kOhm gate resistors added 0.4 us. The
filter resistor was cut to 20 kOhm and the gate resistors to 10 kOhm. The line
now settles 0, 435 and 342 ns after the supply arrives at tt, slow_cold and
fast_hot (``make ramp``, 2026-12-24), and moves by at most 1.6 mV during the
search.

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

4. Corners, crossings and mismatch
==================================

4.1 Corner crossings
--------------------

The shortest bench of each block (band, var_cv, var_ac, tail_step, span,
power and tune) ran once at four crossings with ``make crossings`` on
2026-12-24 (``benches/crossings.toml``, 27 min of wall time, 76 min of CPU).
No block stopped working and no row was missed. The least margins were the
Kvco ratio at 2.48 (ff_hot_low), band 15 at 1.5 V at 0.908 GHz (ss_rc_low)
and the coupled slice gain at 6.2 % (ss_rc_low). The varactor gate-to-well
voltage reached 2.20 V at ss_rc_low, which the datasheet gives. The figures
are in the datasheet, section 7.

4.2 Mismatch
------------

The cal bench ran with 5 fixed-seed mismatch samples at tt in the sign-off
run of 2026-12-24. The kit's mismatch reaches every repeated instance (core
pair, varactor slices, CML pair), and the samples differ by 2.4 MHz at 0.4 V
and 0.3 MHz at 1.4 V, because the devices are wide (about 1 mV of threshold
sigma in the core, 3 mV in the CML pair). The least margins were 83 MHz on
reach at 0.4 V and 57 MHz on reach at 1.4 V, and the division ratio was 4.000
in every sample.

4.3 Slow and cold C-V at the bottom of the range
------------------------------------------------

At slow_cold the varactor alone, driven at 0.45 V peak, loses 0.4 % of its
capacitance from 0.3 to 0.4 V (var_cv: 816 to 812 fF), because every slice's
gate sits near 0 V and the L = 0.15 um C-V is flat there. In the running tank
the swing at slow_cold is 0.55 V or more and no step has the wrong sign at any
corner or crossing, but an amplitude loop that holds the swing lower must
recheck the kvco_sign row.


5. Layout
=========

5.1 One transistor a finger
---------------------------

Magic extracts every gate finger as its own transistor, 1518 in the core,
band array and varactor together. A 45 ns whole-circuit transient with the
schematic's devices split that way took 122 s of CPU against 3.7 s. The
benches of the whole circuit now simulate the extraction with its parallel
fingers joined into one multi-finger device each (``layout/fingers.py``, run
by ``make extracted``), keeping every extracted capacitor. On the drawn core at
tt the joined netlist gave 1488.29 MHz and 2.061 Vpp in band 0 at 0.9 V, and
the netlist of single fingers 1488.35 MHz and 2.106 Vpp. The configuration
of the core itself simulates Magic's netlist of single fingers.

5.2 No substrate tie in the core
--------------------------------

The pair sits in one n-well on ``tail`` and had no port on the substrate, so
the drawn core could not carry a guard ring. lcvco_core gained a ``vss`` port
with no device on it, and the layout ties a p-tap ring around the well to it.

5.3 Extraction copied back onto itself
--------------------------------------

With ``extracted`` set in a configuration, ``signoff extract`` on that
configuration wrote the joined netlist back as Magic's, so a layout change
never reached the benches, and on a clean build it stopped for want of the
joined file. ``make extracted`` uses a configuration of its own
(``layout/extract.toml``) that only names the layouts.

5.4 Tank straps over the other side
-----------------------------------

In the first band array the metal5 straps of one tank side crossed the top
plates of the other side in the middle column, which put 127 fF between
tank_p and tank_n. The middle column ties its N plates sideways and its P
plates to a spine between the pair, and the direct coupling fell to 7 fF.

5.5 Band array off capacitance
------------------------------

Extracted at tt, the array holds 556 fF with every bit cleared against 225 fF
in the schematic. Most of the rise comes from the kit's MIM cell itself,
which Magic extracts with 27.4 fF between its plates beside the device and
1.8 fF from the top plate to the substrate, about 410 fF a side over 15
units. The extraction is used as Magic gives it, which places the bands
lower than the schematic does.

5.6 Locked core row with schematic leaves
-----------------------------------------

The configuration of the core first listed all seven leaves as cells, and
signoff failed the swing row because six of them have no layout. The bench
now takes those six from their schematic netlists itself, and the core is
the configuration's only cell.

5.7 Layout drawn over a saved cell
----------------------------------

An early varactor script loaded the lcvco_var.mag that a previous run had left
in the build folder and drew over it, which shorted nets in LVS. The script
now creates the cell in memory before it draws.

6. Model and logic
==================

6.1 Core taken as a charge device
---------------------------------

The first model took the core and CML input from the same triangle on the
tank nodes as the varactor and weighted their C(v) over the cycle. Against a
sinusoidal drive at the same amplitude this gave 1.47 pF a side in place of
1.39 pF, and the model ran 1.1 to 1.35 % low in every band at tt. The pair's
common-source node follows the history of the cycle, not the tank voltage of
the moment, so the core is now taken as a describing function under a
sinusoidal drive at a grid of amplitudes. The varactor and band array agreed
with the sinusoidal drive within 0.2 % and keep the weighted C(v).

6.2 One ibias for many tails
----------------------------

The first block decks shared one 100 uA ibias among every tail instance, so
each tail ran on a fraction of its reference (13 to 46 uA into the held node
in place of 3.3 to 7 mA). Each tail instance now has its own ibias source.

6.3 Loss as plain f^2
---------------------

Scaling the varactor and band array loss from one drive frequency as f^2
overstated it at 1.46 GHz by 12 % (varactor) and 73 % (band array, whose
loss barely moves with frequency), and the amplitude at slow_cold came out
18 % low. The loss is now taken at 0.85 and 1.45 GHz and interpolated.

6.4 Inductor at 27 C
--------------------

The inductor's .ac ran without the corner's temperature, so its series loss
kept its 27 C value at -40 and 105 C. The model's amplitude was 10 to 18 %
low at slow_cold and 8 to 15 % high at fast_hot. The deck now includes the
corner's header. After 6.3 and 6.4 the amplitude agreed within 4 %.

6.5 Count read as the counters stop
-----------------------------------

The stock flow timed the path from the clk_div counters through the sum and
the comparison into the sequencer at 7.4 to 8.1 ns at ss_n40C_1v60. With two
clk_ref cycles between the end of the window and the read, the counters can
still change up to three clk_div periods after the window closes, which
leaves under 1 ns at a 220 MHz clk_div, so a gate-level search could read a
torn count in the lowest bands it tries. A trial now waits three cycles after
its window (42 cycles, 183 in all), which leaves 8.5 ns, and the SDC bounds
the crossing at that.

6.6 Output multiplexer on the raw manual pin
--------------------------------------------

band, busy, done and fail were multiplexed by the manual pin itself, so a
toggle of manual between clk_ref edges could show a band code held for a few
ns or pulse a status bit. Every output is now a register, and manual reaches
them only through its synchronizer.
