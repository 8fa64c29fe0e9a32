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

   [lcvco_ind]  4.33 nH between tank_p and tank_n, centre tap on vss

The same connections are drawn below by ``doc/plot_blocks.py``, which checks
them against the top-level netlist each time it draws.

.. image:: blocks.png

3. Pins and conditions
======================

3.1 Pins
--------

The pins of the analog top level ``lcvco`` are listed in the following table.
Control pins are CMOS levels of vdd, read at vdd / 2. An xschem symbol of the
top level for integrators is ``xschem/lcvco.sym``. It names the pins in the
order of ``.subckt lcvco`` in ``spice/lcvco.spice``, which must be included
with the leaf netlists, because xschem finds no sheet behind the symbol.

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
     - tuning, 0.3 to 1.5 V; the varactor wells (5156 um2) put 644 fF
       (0.3 V) to 466 fF (1.5 V) of junction capacitance to the substrate
       on it at tt, in no netlist
   * - ibias
     - input
     - 100 uA drawn from the pin by a current source to vss; the pin sits at
       0.27 to 0.66 V over the corners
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
     - CML clock, for a load of 50 fF
   * - clk_div4
     - output
     - CMOS clock at f/4, rail to rail, for a load of 20 fF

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
     - asynchronous assert, synchronised release; low, then released, to
       repeat the band search
   * - clk_div
     - input
     - clk_div4 of the VCO
   * - target[7:0]
     - input
     - edge count threshold, static during the search; 159 for 1.25 GHz,
       121 to 172 over the served range (section 4.3)
   * - manual, band_manual[3:0]
     - input
     - manual mode loads band_manual into band and raises done two to three
       clk_ref cycles after manual rises; band_manual is static
   * - band[3:0]
     - output
     - band code
   * - busy, done, fail
     - output
     - search status; fail when no oscillation is seen or the target lies
       beyond the bands (section 4.3)

Every output of the search is a register on clk_ref, so a change of manual
moves each output once, at a clk_ref edge.

3.2 Operating conditions
------------------------

The IP is specified and verified under the conditions in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - vdd
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 105 C
   * - vtune
     - 0.3 to 1.5 V, through the loop filter (benches: 1 kOhm)
   * - ibias
     - 100 uA
   * - clk_ref
     - 125 MHz, 100 ps edges
   * - tail code
     - 3'b100 (every row of section 5 is at this code)

3.3 Absolute maximum ratings
----------------------------

Every device of the IP is a 1.8 V device of the kit, so vdd and every control
pin must stay within the kit's rating for those devices. The tank is the
exception in normal operation. The largest varactor gate-to-well voltage over
every band and tuning point is 2.02 V at tt, 2.09 V at slow_cold and 1.92 V
at fast_hot (tune bench, section 5), and 2.17 V at the ss_rc_low crossing
(section 7), above the 1.8 V rating of pfet_01v8 and, at tt and slow_cold,
above the 1.95 V up to which the kit's model holds. Until the amplitude loop
bounds the swing, the IP must not be run at a larger swing than these runs
show. A tail code above 3'b100 raises the swing and was not run, and the
lifetime of the varactor at these voltages is not verified.

4. Operation
============

4.1 Tank
--------

The tank is made of a 4.33 nH differential inductor model (Q within 2 % of 10
from 1.0 to 1.5 GHz at 27 C), the core pair (720 um a side), three varactor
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
switch between their bottom plates (0.28 pF differential when on). The bottom
plates are pulled through 30 kOhm res_high_po to the complement of the bit,
so they sit at VDD when off and no junction follows the tank below ground.
Off switch gates sit at a 0.9 V tap, which keeps every gate-drain voltage of
the switch under 1.8 V.

The large-signal C-V of lcvco_var, driven differentially at 1.25 GHz with
0.45 V peak on each side, is given in the following table in fF differential.
It is from the var_cv bench (``make var-cv``, commit 74d9053, the drawn
varactor extracted with Magic's MIM plate term kept). Its midpoint lies at
0.83 V (tt), 0.90 V (slow_cold) and 0.81 V (fast_hot).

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
     - 1346
     - 1436
     - 1615
     - 1821
     - 1991
     - 2098
     - 2150
   * - slow_cold
     - 1284
     - 1313
     - 1459
     - 1716
     - 1946
     - 2091
     - 2157
   * - fast_hot
     - 1469
     - 1577
     - 1720
     - 1868
     - 1992
     - 2080
     - 2132

Note that at slow_cold this C-V rises only from 1283.6 to 1285.0 fF between
0.3 and 0.4 V with a 0.45 V peak. In the running tank the swing at slow_cold
is larger and every step falls the right way, but an amplitude loop that
holds the swing lower must keep this in view.

4.2 Bias
--------

The tail array mirrors ibias on filtered gate lines (corner under 10 kHz).
A base of 32 units of 50 uA is always on. The tail code adds 9, 18 and 36
units and the band code adds 5, 10, 20 and 40 units, so the tail runs 3.4 mA
in band 0 and 7.15 mA in band 15 at the default code. The least swing at
slow_cold is then 1.81 Vpp differential (about 0.45 V peak a side, CI run of
commit 630e133), which keeps every tuning step there the right way. Units are
switched in their drains, and each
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

After rst_n is released and synchronised, the search counts clk_div4 edges
for 8 reference cycles and starts once the count passes 16, which needs
clk_div4 above 125 MHz. The check is repeated up to four times. Each of the
four trials then sets its bit, counts rising and falling edges of clk_div4
for 32 cycles (256 ns) in two counters, and clears the bit when the sum is
below target. The first trial opens its window 3 cycles after the check and
each later trial 7 cycles after the previous decision, because a cleared
bit's plates take about 50 ns to rise. A count of 160 is 1.25 GHz, and one
count is 7.8 MHz. The whole search takes 185 clk_ref cycles (1.48 us) from
the first clk_ref edge after the release.

Each counter sees the count window through two flip-flops on its own edge
and stops within two clk_div4 periods after the window closes. The sum is
read 4 cycles (32 ns) after the window closes. With 1.5 ns for the window to
reach the counters and 8.5 ns for the read path, both bounded in the SDC,
the read is safe for clk_div4 periods up to 11 ns (91 MHz), below the
125 MHz floor of the check.

The search keeps the highest code whose frequency at 0.9 V reaches
target / 128 ns. For a frequency f the target is round(f x 128 ns) - 1, which
gives 159 for 1.25 GHz, and it must lie between 121 (0.95 GHz) and 172
(1.35 GHz). A count reads within one edge of f x 128 ns with the clock phase,
so a band less than one count under the target can be kept or cleared. The
dense sweep of section 11 judges every band that a target can give in this
way, at each corner.

The band is chosen at the temperature of the search. With fast transistors a
band searched at 105 C can fail to reach 1.25 GHz within 0.3 to 1.5 V once
the die cools to -40 C, so the search must be run again (rst_n low, then
released) after a large change of temperature.

The search ends with done in every case, and raises fail in the cases of the
following table. Here c is the 8-cycle count of band 0000 in the check, and
n the 32-cycle count of band 1111 in the last trial.

.. list-table::
   :header-rows: 1

   * - Case
     - Band
     - done after (cycles)
   * - No check count above 16 in five checks
     - 0000
     - 77
   * - Two checks in a row with 15 target / 64 > c + 1
     - 0000
     - 32
   * - Search ends in band 1111 with 16 (n - 1) > 17 target
     - 1111
     - 185

A target up to 16/15 of band 0000's count at 0.9 V is never flagged, and one
more than 8.5 counts above that always is. A target down to 16/17 of band
1111's count is never flagged, and one more than 2 counts under that always
is. The first check is repeated before a fail because an oscillator that
starts inside the check window counts short. The limit above band 0000
holds while band 0000 at 0.4 V runs at most about 8 % above its 0.9 V
frequency (5.5 to 7.8 % today); a wider varactor range must widen it.

5. Electrical characteristics
=============================

The figures below are from the whole circuit with the core pair, band array
and varactor block extracted from their layouts (capacitance only) and the
other leaves from their schematics with junction areas and estimated wire
loads. They come from the ``signoff run signoff/lcvco.toml`` of the CI run of
commit 630e133 (section 12). The model rows compare the
model of section 9 with the same whole circuit, and the rows of the search
logic and its flow are in section 10. The corners are tt (1.8 V, 27 C),
slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors) and fast_hot
(ff, 1.89 V, 105 C, low resistors and capacitors). The limits are the
specification's, except on the rows marked as the project's.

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
     - 0.875
     - 0.850
     - 0.899
     - GHz
   * - Highest frequency of all bands, vtune 0.3 to 1.5 V
     - at least 1.35
     - 1.464
     - 1.484
     - 1.421
     - GHz
   * - Band 0 at 0.3 V with the inductor 10 % larger (project)
     - at least 1.35
     - 1.3954
     - 1.4146
     - 1.3528
     - GHz
   * - Band 15 at 1.5 V with the inductor 10 % smaller (project)
     - at most 0.95
     - 0.9231
     - 0.8962
     - 0.9480
     - GHz
   * - Least overlap of adjacent bands serving 0.95 to 1.35 GHz
     - at least 0
     - 36.4
     - 36.9
     - 30.7
     - MHz
   * - Kvco max/min at every point of 0.5 to 1.3 V, worst band
     - at most 3.0
     - 2.73
     - 2.49
     - 2.44
     -
   * - Tuning steps of the wrong sign over 0.3 to 1.5 V, every band (project)
     - 0
     - 0
     - 0
     - 0
     -
   * - Kvco max/min at 0.9 V over the serving bands (stretch)
     - at most 3.5
     - 3.32
     - 3.69
     - 2.97
     -
   * - Coupled slice gain at 1, 3 and 10 MHz against DC, worst (project)
     - at most 10
     - 6.0
     - 5.5
     - 6.6
     - %
   * - Least differential swing
     - at least 0.8
     - 1.62
     - 1.81
     - 1.36
     - Vpp
   * - Supply pushing at 0.9 V, worst band
     - at most 25
     - 11.9
     - 11.1
     - 6.5
     - MHz/V
   * - Start-up, 1 fC seed to 90 % of swing
     - at most 300
     - 14
     - 12
     - 20
     - ns
   * - Search, reset release to done
     - at most 1500
     - 1475
     - 1475
     - 1475
     - ns
   * - Searched band at 0.4 V
     - at least 1.25
     - 1.331
     - 1.337
     - 1.306
     - GHz
   * - Searched band at 1.4 V
     - at most 1.25
     - 1.202
     - 1.198
     - 1.202
     - GHz
   * - Divided output after the search, 0.9 V
     - 300 to 325
     - 314.3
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
     - 273.6
     -
     -
     - fF
   * - Phase noise at 1 MHz from 1.25 GHz, estimate (stretch)
     - at most -115
     - -117.2
     -
     -
     - dBc/Hz
   * - Tank of the phase noise bench, band 2 at 0.9 V (project)
     - 1.23 to 1.27
     - 1.251
     -
     -
     - GHz
   * - Model against transistors, worst band at 0.9 V (section 9)
     - at most 1.5
     - 0.40
     - 0.63
     - 0.18
     - %
   * - Model against transistors, worst band at 0.4 and 1.4 V (project)
     - at most 1.5
     - 0.57
     - 0.79
     - 0.14
     - %
   * - Failed targets of the dense sweep, model (project, section 11)
     - 0
     - 0
     - 0
     - 0
     -

The stretch row on the Kvco spread across bands is missed by 0.19 at
slow_cold. The tail steps 5 units a band, so the swing rises with the band
code and Kvco at 0.9 V falls in the lower bands. That step is kept because
it holds the swing of the upper bands at slow_cold, which the main row needs
there. The Kvco ratio is read on the bench's 1 kOhm tuning source; with a
stiff source it reads about 3 % higher (design notes, section 1.16).

The search and its reach were also run with 5 fixed-seed mismatch samples at
tt, in the same run. The search ended in band 2 in every sample, and the
spread of the samples is given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Least
     - Greatest
     - Unit
   * - Searched band at 0.4 V
     - at least 1.25
     - 1.331
     - 1.331
     - GHz
   * - Searched band at 1.4 V
     - at most 1.25
     - 1.202
     - 1.202
     - GHz
   * - Tank over divided frequency
     - 3.99 to 4.01
     - 4.000
     - 4.000
     -

Note that the varactor gate-to-well voltage reaches 2.09 V at slow_cold at the
ends of the tuning range, above the 1.8 V rating of pfet_01v8 and the 1.95 V
up to which its model holds, so the absolute maximum swing of the tank is the
one that this figure implies. The amplitude loop that comes later must bound
the swing. The figures without a limit are given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Largest varactor gate-to-well voltage (tune bench)
     - 2.02
     - 2.09
     - 1.92
     - V
   * - Least tank envelope during the search (cal bench)
     - 0.188
     - 0.203
     - 0.164
     - V
   * - Supply to a coupled slice gate at 50 MHz (var_ac bench)
     - -69.2
     - -70.6
     - -65.9
     - dB
   * - Varactor C-V midpoint (var_cv bench)
     - 0.83
     - 0.90
     - 0.81
     - V
   * - Tail line step when the tail code steps (tail_step bench)
     - 0.98
     - 0.82
     - 1.04
     - mV
   * - Band 7 at 0.9 V reached by a 0.1 V step, 1.5 us later, against its own operating point (tune bench)
     - -0.37
     - -0.51
     - -0.18
     - MHz
   * - Searched band
     - 2
     - 2
     - 2
     -

The tuning curves of every band at the three corners are shown below. Each
plot was made by ``doc/plot_tuning.py`` (``make plots``) from the tune bench
of the CI run of commit 630e133, with the drawn blocks extracted. The shaded strip is 0.95
to 1.35 GHz.

.. image:: tuning_tt.png
.. image:: tuning_slow_cold.png
.. image:: tuning_fast_hot.png

The tuning gain of every band is shown below at each corner, taken at every
point from its two neighbours, with the 0.5 to 1.3 V window of the Kvco ratio
shaded (``doc/plot_kvco.py``, same run).

.. image:: kvco_tt.png
.. image:: kvco_slow_cold.png
.. image:: kvco_fast_hot.png

The differential swing at 0.9 V, measured from 20 ns on, is shown for every
band at the three corners against the 0.8 Vpp limit (``doc/plot_swing.py``,
same run). It is lowest in band 0 (1.74, 1.99 and 1.41 Vpp at tt, slow_cold
and fast_hot) and rises with the band code.

.. image:: swing.png

The band search from reset at each corner is shown below as the tank
frequency averaged over 4 ns and the four band bits, with the rst_n release
and done marked (``doc/plot_search.py``, cal bench of the same run). Each
cleared bit pulls the tank briefly below both bands for about 20 ns while its
plates rise, which ends before the next count window opens.

.. image:: search_tt.png
.. image:: search_slow_cold.png
.. image:: search_fast_hot.png

6. Phase noise estimate
=======================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so phase noise is an estimate from .noise and says so. The pn bench
adds two terms at 1 MHz from 1.25 GHz in band 2 at 0.9 V, the band that the
search picks at tt, whose tank runs at 1.251 GHz there with the drawn blocks
extracted. The CI run of commit 630e133 (``signoff sim signoff/lcvco.toml pn
--corner tt`` gives the same) gave a Leeson term of -125.6 dBc/Hz and a bias
term of -117.9 dBc/Hz, -117.2 dBc/Hz in all (schematic leaves with the drawn
blocks extracted).

The Leeson term takes the differential parallel resistance and Q of the tank
from an .ac run, and the tail current noise at twice the carrier from .noise.
The amplitude is the current-limited 2/pi times the tail current times that
resistance, 0.69 V, which lies below the swing that the transient benches
show, so this term reads high. The noise factor is that of Rael and Abidi
for a tail-fed cross-coupled pair, 1 + gamma + 4/9 of the tail noise over the
tank's own noise, with gamma = 1.5 for L = 0.15 um devices (the upper end of
1 to 1.5).

The bias term takes the .noise of the slice bias line bias1 at 1 MHz
(18.7 nV/rtHz) and turns it into FM noise through that line's share of Kvco
(96.3 MHz/V). The share is measured in the same bench: a small DC current is
injected into bias1 and the frequency shift is read from two transients,
while Kvco comes from transients at 0.85 and 0.95 V. The noise is read at
bias1 rather than at the gates, which the 10 kOhm gate resistors filter
further above about 0.8 MHz.

The estimate holds only the noise that the kit's models carry. Two flicker
sources are missing from it, and were estimated by hand at tt on the same
commit:

.. list-table::
   :header-rows: 1

   * - Source
     - Noise at 1 MHz
     - Gain to frequency
     - Term at 1 MHz
   * - Reference resistor behind bias1 (res_high_po, 2 kOhm, 0.8 V)
     - 2.6 nV/rtHz, assumed
     - 96.3 MHz/V (bias1)
     - -135 dBc/Hz
   * - Core pair, both devices
     - 0.79 nV/rtHz a device, input-referred
     - 22.5 MHz/V a device (threshold shift)
     - -155 dBc/Hz

The kit's res_high_po model has no flicker noise. The figure in the table
assumes the normalised flicker noise of the p+ poly resistor of IHP's SG13G2
kit (rppd, an r3_cmc model with its own flicker parameters) at the same width,
length and voltage, from one .noise run of that model; no SKY130 figure was
found. bias1 is taken to follow the resistor's node in full at 1 MHz. With
this figure the bias term moves by 0.1 dB, and with ten times it by 0.7 dB.
The core pair's figure takes the kit's flicker noise of one 720 um pfet at
its mean current of 2.1 mA, and the frequency shift of the whole circuit for
a 5 mV threshold shift of one device (alter of its delvto, two transients).
The pair switches through the cycle, so both figures are estimates and
neither term bounds the phase noise. The tail's own flicker, which reaches
the frequency through the amplitude and the varactor, was not estimated.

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
       1.3 V), each from its own operating point, 35 ns measured from 20 ns;
       Kvco at every point from its neighbours on both sides; one point
       reached by a step from 0.8 V and read 1.5 us later
   * - push
     - whole circuit
     - each band at 0.9 V at two supplies 0.1 V apart inside 1.71 to 1.89 V,
       35 ns measured from 20 ns
   * - cal
     - whole circuit and lcvco_search in d_cosim
     - tank seeded with 1 fC, rst_n released at 200 ns, search, divided
       output, then the searched band at 0.4 and 1.4 V from their own
       operating points; 5 mismatch samples at tt
   * - span
     - whole circuit
     - band 0 at 0.3 V and band 15 at 1.5 V, tank against clk_div4; the same
       two points with the inductor 10 % larger and 10 % smaller (45 ns
       measured from 30 ns)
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
     - tank, tail, varactor and CML in band 2
     - .ac tank loss, .noise of the tail and of bias1, transients for Kvco
       and the share of bias1
   * - tail_step
     - lcvco_tail
     - tail code stepped mid-run
   * - var_cv
     - lcvco_var
     - large-signal C-V at 1.25 GHz and 0.45 V peak
   * - model
     - block runs of section 9, lcvco_model in Icarus, whole circuit
     - every band at 0.4, 0.9 and 1.4 V on transistors as in tune, and the
       same points from the model fitted at the corner; the dense sweep of
       section 11 on that model
   * - logic
     - lcvco_search around lcvco_model, Icarus
     - the cases of section 10, with the model fitted at tt
   * - flow
     - lcvco_search, stock OpenROAD flow
     - reads the reports of ``make flow`` (section 10)

The drawn blocks have configurations of their own (section 8). Their benches
are core (whole circuit with the drawn core, bands 0 and 15 at 0.9 V, tank
swing), var (whole circuit with the drawn varactors, bands 0 and 15 on the
17-point grid of tune), band, the same deck as above on the drawn array, and
band_res, the metal5 resistance of the array's tank combs added to its
extraction in one .ac run.
In the core and var benches the other leaves come from their schematic
netlists.

Benches feed vtune through 1 kOhm, ibias from 1 MOhm and 0.5 pF, control pins
through 1 kOhm (clk_ref and rst_n through 200 Ohm with 100 ps edges), and load
out_p and out_n with 50 fF and clk_div4 with 20 fF. The cal bench seeds the
tank with 10 uA for 100 ps. The benches that measure a settled tank kick it
with 1 mA for 1 ns. A run whose log shows ngspice's transient operating point
fails.

The power-up case (``make ramp``) ramps the supply over 1 us and releases
rst_n at 2 us. Its runs on commit 5753b3f (the drawn blocks extracted, the
other leaves from their schematics, ``signoff sim signoff/lcvco.toml ramp
--corner C``, about 500 s of CPU each) are summarised in the following table.
The search and the circuit are those of the CI run of section 12. A line that
is within 2 % of its final value when the supply arrives settles in 0 ns. The
level stage's self-bias is averaged over whole tank periods, and its
overshoot and its crossings of the final value show that it settles without
ringing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Search, band, fail
     - 1475 ns, 2, no
     - 1475 ns, 2, no
     - 1475 ns, 2, no
   * - clk_div4 after the search (MHz)
     - 314.3
     - 317.9
     - 310.9
   * - Steady and least tank envelope during the search (V)
     - 0.872, 0.192
     - 0.995, 0.202
     - 0.705, 0.167
   * - ptail, pbias, pcml settled (ns)
     - 0
     - 0
     - 0
   * - Slice bias bias1, final (V) and settled (ns)
     - 0.169, 212
     - 0.049, 546
     - 0.378, 397
   * - Level stage self-bias, final (V)
     - 0.857
     - 0.799
     - 0.878
   * - Level stage self-bias, overshoot (mV) and crossings
     - 0.06, 0
     - 0.08, 0
     - 0.10, 0

The shortest bench of each block was also run once at the crossings of the
specification's ranges, outside CI, on commit 630e133 with the drawn blocks
extracted (the benches of ``make crossings``, run as one ``signoff sim
benches/crossings.toml ... --corner C -j 2`` a crossing with one ngspice a
bench, about 83 min of CPU in all). The crossings are slow devices at -40 C
and 1.89 V (ss_cold_high), fast devices at 105 C and 1.71 V (ff_hot_low),
and the passives against the devices (ff_rc_high: ff, 105 C, 1.89 V with
high resistors and capacitors; ss_rc_low: ss, -40 C, 1.71 V with low ones).
Every block works and every row of the specification holds there, as the
following table shows. The two cases with the inductor 10 % off, rows of the
project at the sign-off corners only, are printed there without gating.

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
     - 2.47
     - 2.52
     - 1.36
     - 2.24
   * - Wrong-sign tuning steps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Coupled slice gain against DC (%)
     - at most 10
     - 5.5
     - 6.6
     - 5.1
     - 6.8
   * - Band 0 at 0.3 V (GHz)
     - at least 1.35
     - 1.485
     - 1.420
     - 1.412
     - 1.491
   * - Band 15 at 1.5 V (GHz)
     - at most 0.95
     - 0.850
     - 0.899
     - 0.838
     - 0.914
   * - Band 0 at 0.3 V, inductor 10 % larger (GHz, printed)
     - at least 1.35
     - 1.4160
     - 1.3525
     - 1.3445
     - 1.4219
   * - Band 15 at 1.5 V, inductor 10 % smaller (GHz, printed)
     - at most 0.95
     - 0.8962
     - 0.9482
     - 0.8838
     - 0.9641
   * - Tank over divided frequency, both ends
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - 4.000
   * - Least band step (fF)
     - at least 0
     - 311.8
     - 238.2
     - 313.2
     - 236.7
   * - Power (mW)
     - at most 20 (printed)
     - 17.2
     - 16.0
     - 17.9
     - 15.3
   * - Largest varactor gate-to-well voltage (V)
     -
     - 2.10
     - 1.91
     - 1.86
     - 2.17
   * - Varactor C-V midpoint (V)
     -
     - 0.91
     - 0.80
     - 0.92
     - 0.88
   * - Tail line step (mV)
     -
     - 0.91
     - 1.03
     - 1.04
     - 0.82

The inductor cases miss at the two crossings of passives against devices:
band 0 with the inductor 10 % larger reaches 1.3445 GHz at ff_rc_high,
5.5 MHz short, and band 15 with it 10 % smaller 0.9641 GHz at ss_rc_low,
14 MHz over. The band plan holds a 10 % inductor error at the three sign-off
corners only, because the tank's range is just 0.4 % wider than those two
cases need together (design notes, section 1.15). With low resistors and
capacitors at slow_cold the gate-to-well voltage of the varactor reaches
2.17 V, because the tank loses less there and swings further.

Four faults are planted in copies of the project by ``signoff run``, each a
slip that a designer could make, and each must turn a passing item into a
failing one. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - band_unit_count (lcvco_band.toml)
     - the band array script gives bits 0 to 3 one, two, three and four
       units in place of one, two, four and eight
     - LVS of the drawn array against the schematic
   * - band_tile_bit (lcvco_band.toml)
     - a placement-table slip in the array's Magic script wires a bit-2 unit
       to bit 3
     - LVS of the drawn array against the schematic
   * - band_bits_swapped (lcvco.toml)
     - the top level wires band1 and band2 to the wrong pins of the array
     - model_agreement, because the model's band tables come from the array
       itself while the whole circuit has codes 2 and 4 swapped
   * - search_fall_sync (lcvco.toml)
     - the falling-edge counter takes its enable from the first flop of its
       synchronizer
     - logic_bench, whose synchronizer lag case sees the counter start and
       stop one edge early on every trial

The only open item is the amplitude loop, which comes later and stands in
``signoff/pending``.

8. Layout
=========

The core pair, the band array and the varactor block are drawn by one short
Magic script each (``layout/``), from the kit's device generators, and built
by ``make layout``. The inductor stays off the core as a model, and tank_p and
tank_n are labelled on metal5 for it. In the band array each tank pin is the
whole outer 2 um edge of its comb's base, and the tank line of the level
above must land along that whole edge: fed from a 20 um pin at the middle of
the base the comb reads about 44 mOhm in place of 19 mOhm. Every gate of the
core and the varactor is 2 um wide and contacted at both ends. Every guard
ring is tied to vss by metal, and the band array's plate drivers sit in a
tap ring of their own that meets vss only at the pin. The areas and extracted
wiring capacitances below are from the CI run of commit 630e133, whose block
configurations passed DRC (the kit's KLayout deck and Magic's full rules,
antenna and density rules not run) and LVS with capacitance-only extraction.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Arrangement
   * - lcvco_core
     - 72.1 x 39.8
     - 2868
     - 934
     - six rows of 120 gates of 2 um in A B B A groups of 30, two shorted
       dummies at each row end, n-tap ring on tail inside the p-tap ring,
       tail in on two metal4 straps to metal3 columns at both row ends and
       the middle
   * - lcvco_band
     - 174.0 x 183.2
     - 31878
     - 1858
     - 30 MIM units in a 6 x 5 grid, each bit centred on the array with its p
       and n units interleaved, switch between the two MIMs of a unit, pulls
       below, drivers and vmid along the bottom edge in their own tap ring,
       point-symmetric metal5 combs for tank_p and tank_n
   * - lcvco_var
     - 350.2 x 216.2
     - 75742
     - 6239
     - slices as rows of one gate net each, split by a middle n-tap, in
       common-centroid blocks, coupling MIMs under the metal5 tank plane,
       bias line along the bottom edge in its own wells

The leaves that are not regular arrays (core, CML buffer, level stage and
divider) are xschem sheets drawn by hand with wires. Netgen with the kit's
setup compared each one's netlist with that of the generated sheet it
replaced and reported that the circuits match uniquely, for all four
(2026-12-24). The core's generated sheet already had the vss port. Its
fingers were later split to 2 um by editing the sheet, which LVS holds against
the layout; that edit was not compared with netgen. The band
array, varactor and tail sheets stay generated by ``xschem/*_leaves.py``,
and the band array and varactor sheets no longer carry wire estimates.

The pictures below are drawn from the GDS by ``doc/plot_layout.py``.

.. image:: lcvco_core_layout.png
.. image:: lcvco_band_layout.png
.. image:: lcvco_var_layout.png

Each block's own configuration holds its locked row on the drawn block, with
the other leaves from their schematic netlists. The figures of the following
table are from those configurations in the CI run of commit 630e133
(extracted). The band array's row is judged with 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - core.swing_vpp, bands 0 and 15 at 0.9 V (Vpp)
     - at least 0.8
     - 1.979
     - 2.303
     - 1.579
   * - var.kvco_ratio over 0.5 to 1.3 V, bands 0 and 15
     - at most 3.0
     - 2.73
     - 2.36
     - 2.52
   * - band.min_step_ff (fF)
     - at least 0
     - 273.6
     -
     -
   * - band_res, tank comb loss over the inductor's (%, project)
     - at most 1.5
     - 0.78
     - 0.99
     - 0.61

The core configuration simulates Magic's netlist as extracted, one
transistor a finger. The whole-circuit benches and the varactor and band
array configurations simulate the extraction with its parallel fingers joined
into multi-finger devices (``make extracted``), because ngspice runs the 3597
separate fingers of the three blocks many times slower. The varactor keeps
Magic's MIM plate term and the band array has it taken out (design notes,
section 5.12).

9. Real-number model
====================

``lcvco_model`` (``model/lcvco_model.sv``) gives frequency, Kvco, amplitude
and a divided clock against band, vtune, tail code and corner. It reads its
parameters from a file (``+lcvco_params=FILE``) that the block runs of
``benches/modelfit.py`` write at one corner, and it is the VCO of the logic
bench and the dense sweep. Its ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - band[3:0], tail[2:0]
     - logic
     - band code and tail code (default 3'b100)
   * - vtune
     - real, V
     - tuning voltage
   * - enable
     - logic
     - the tank runs while 1
   * - frequency, kvco
     - real, Hz and Hz/V
     - tank frequency and its slope against vtune (negative)
   * - amplitude
     - real, V
     - differential peak of the tank
   * - clk_div4
     - logic
     - tank frequency divided by 4, while enable is 1 and the tank runs

All quantities are taken per side, as the current into tank_p while tank_p and
tank_n swing in opposition with a single-ended peak a. The frequency is

  f = 1 / (2 pi sqrt(L(f) C / 2)),   C = C_var + C_band + C_core(a)

where L(f) is the inductor's effective inductance from its .ac. The varactor
and band array hold charge as a function of the tank voltage alone, so their
C(v) is taken quasi-statically from a triangle on the tank nodes and weighted
over one cycle of v = a cos(theta) by 2 sin^2(theta), which is the weight of
the fundamental of C(v) dv/dt:

  C_var = (1 / 2 pi) integral of C_var(vtune, a cos(theta)) 2 sin^2(theta) d theta

and likewise for C_band of the code. A plain average over the cycle gives the
ends of the C-V too much weight and misplaces the bands at 0.4 and 1.4 V. The
core and the CML input it carries are taken as describing functions under a
sinusoidal drive at 1.1 GHz, because the pair's common-source node follows the
history of the cycle, so C_core(a) and the core's conductance G_core(a) are
tables against the amplitude (design notes, section 6.1).

The amplitude is where the net conductance of one side vanishes:

  (I_tail(code) / I_tail(default)) G_core(a) + G_var(vtune, a, f) + G_band(f) + 2 G_L(f) = 0

G_core falls as the pair leaves saturation at the top of the swing, which is
where headroom limits the amplitude. G_var and G_band come from the same
sinusoidal drive at 0.85 and 1.45 GHz and are interpolated in frequency, G_L
is the inductor's parallel conductance and I_tail the tail current of each
band and code into a node held at 1.0 V. The model iterates f and a together.
Kvco is the slope of f between vtune plus and minus 10 mV. When no amplitude
satisfies the balance the tank does not start, amplitude is 0 and clk_div4
stops.

The block runs are listed in the following table. With the redrawn blocks
they take about 300 to 370 s of ngspice CPU a corner (model_fit runs of this
change at tt, slow_cold and fast_hot, with other work sharing the machine).

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Table
   * - triangle of 0.9 V peak at 2 V/ns, 31 tuning points from 0.1 to 1.6 V
     - lcvco_var with the pbias of a tail
     - C_var(vtune, v), v from -0.8 to 0.8 V
   * - the same triangle, every code
     - lcvco_band
     - C_band(code, v)
   * - sinusoid at 1.1 GHz, peaks 0.3 to 0.7 V, every band
     - lcvco_core and lcvco_cml with the band's own tail
     - C_core(band, a), G_core(band, a)
   * - sinusoid at 0.85 and 1.45 GHz, peaks 0.3 to 0.7 V, 9 tuning points
     - lcvco_var
     - G_var(vtune, a)
   * - sinusoid at 0.85 and 1.45 GHz, 0.5 V peak, every code
     - lcvco_band
     - G_band(code)
   * - operating points
     - lcvco_tail, every tail code and band
     - I_tail(code, band)
   * - .ac, 0.6 to 1.8 GHz, at the corner's temperature
     - lcvco_ind
     - L(f), G_L(f)

The model bench (``signoff/lcvco.toml``, bench model) fits the model at each
corner, evaluates it for every band at 0.4, 0.9 and 1.4 V, and runs the whole
circuit at the same points as the tune bench does, with the drawn blocks
extracted. Its figures in the CI run of commit 630e133 are given in the
following table. The amplitude row compares the model's differential peak
with half the transistor swing at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Worst band at 0.9 V (model_agreement)
     - at most 1.5
     - 0.40
     - 0.63
     - 0.18
     - %
   * - Worst band at 0.4 and 1.4 V (model_ends, project)
     - at most 1.5
     - 0.57
     - 0.79
     - 0.14
     - %
   * - Worst band, amplitude at 0.9 V
     -
     - 2.8
     - 3.1
     - 0.7
     - %
   * - Band 0 at 0.9 V, model and transistors
     -
     - 1.3605, 1.3605
     - 1.3956, 1.3945
     - 1.3298, 1.3315
     - GHz
   * - Band 15 at 0.9 V, model and transistors
     -
     - 0.8942, 0.8979
     - 0.8715, 0.8771
     - 0.9154, 0.9170
     - GHz

The worst point at the ends is band 0 at 0.4 V at slow_cold, where the model
runs 0.79 % high. The error of every band at the three tuning points and
corners is shown below (``doc/plot_model.py``, same run).

.. image:: model_agreement.png

10. Search logic
================

10.1 Logic bench
----------------

The logic bench (``benches/logic.py``, ``tests/logic/lcvco_search_tb.sv``)
runs ``lcvco_search`` around ``lcvco_model`` in Icarus, with the model fitted
at tt by the same block runs as in section 9. It checks its own results and
prints the number of failed cases and the number of unknown outputs seen at
any clk_ref edge after the first reset. Its cases are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Group
     - Cases
   * - Reset
     - outputs known as soon as rst_n falls, idle outputs
   * - Targets
     - every band reached by a target one count under its own count, and
       targets 157, 158, 159, each with the band expected from the model's
       frequencies at 0.9 V, and done, busy and fail after 185 cycles
   * - Manual mode
     - entry after a search, band_manual changed in manual mode, reset held
       in manual mode with manual synchronised before the sequencer starts,
       release, entry just after a trial decision, a pulse
       between clk_ref edges and one over an edge; band moves once from the
       old legal value to the new one, and no status bit pulses
   * - Reach of the bands
     - a target at 16/15 of band 0000's count (band 0000, no fail) and one
       above it (fail after the repeated check), a target at 16/17 of band
       1111's count (band 1111, no fail) and one under it (fail at the end),
       a 600 MHz VCO (fail after the repeated check)
   * - Clock faults
     - no clock (fail after 77 cycles), a clock under the count floor
       (fail), one just over it (band 0000, no fail), a clock that starts
       during the third check (found within whole retries)
   * - Reset in mid-search
     - outputs cleared at once, then a full search
   * - Synchronizer lag
     - every trial count within one edge of the model's frequency times
       128 ns, both counters stopped at every read, and each counter counting
       from its third own edge after the window opens to its second after it
       closes
   * - Whole run
     - no output value held for less than one clk_ref period outside reset,
       and the search within 1.5 us

The outputs are registers, and manual reaches them through its two-flop
synchronizer, so manual mode takes effect two to three clk_ref cycles after
the pin moves and needs clk_ref running. band_manual is a static setting and
is sampled without a synchronizer.

10.2 Flow
---------

``flow/run.sh`` (``make flow``) takes the search through the stock
OpenROAD-flow-scripts flow for sky130hd with ``flow/config.mk`` and
``flow/lcvco_search.sdc``, then times the routed design in one OpenROAD
session a corner, with that corner's Liberty, the flow's extracted SPEF and
propagated clocks. The SDC sets clk_ref at 8 ns and clk_div at 2.5 ns, a 5 %
derate (0.95 early, 1.05 late), a buf_2 driver on every input and 20 fF on
every output. The crossings are declared as in the following table, each with
its hold check removed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bound
     - Reason
   * - clk_ref to clk_div (window, counter clear)
     - 1.5 ns
     - each counter takes window through its own two-flop synchronizer, and
       the clear is released only while window is low
   * - clk_div to clk_ref (counts)
     - 8.5 ns
     - the counters stop within 1.5 ns and two clk_div periods of window
       falling and are read 32 ns after it, which holds down to a 91 MHz
       clk_div, below the 125 MHz floor of the check
   * - rst_n, manual, target, band_manual
     - 8 ns
     - asynchronous release through synchronizers, a mode pin, and static
       settings

The rows of the logic and the flow in the CI run of commit 630e133 are given
in the following table. The slack of each corner is from the ``make flow`` of
that run, whose reports the flow bench read.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - logic_bench, failed cases of 83
     - 0
     - 0
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
   * - flow_route, detailed-route DRC errors and antenna nets
     - 0
     - 0
   * - flow_setup, worst setup slack (ns)
     - at least 0
     - 0.133 (ss_n40C_1v60); 0.221 at ss_100C_1v60, 1.142 at ff_n40C_1v95
   * - flow_hold, worst hold slack (ns)
     - at least 0
     - 0.173 (ff_n40C_1v95); 0.356 at ss_100C_1v60, 0.254 at ss_n40C_1v60

The SPEF comes from the flow's own extraction at nominal RC and serves every
corner. One flow run takes about 2.5 minutes of wall time and 3 minutes of
CPU.

11. Dense sweep of the search target
====================================

The model bench runs the dense sweep at every corner on the model that it
has just fitted, and ``make sweep`` repeats it from the fits alone
(``benches/sweep.py``, ``tests/logic/lcvco_sweep_tb.sv``). It searches every
target that serves 0.95 to 1.35 GHz, 121 to 172, with the rule of section
4.3. A target serves the frequencies whose count rounds to target + 1,
clipped to 0.95 and 1.35 GHz. Because a count reads within one edge of
f x 128 ns, the bench follows every decision that a band less than one count
under the target can take either way, and judges each band that the search
can then keep. A target passes when its search ends with done, without fail
and in one of those bands, the lowest of them reaches the top of the
interval at 0.4 V and the highest is at most its bottom at 1.4 V. Two more
searches aim beyond band 0000 and band 1111 and must end there with fail.
The count of failed targets is the row sweep_targets (model.sweep_failures,
at most 0 at every corner). The CI run of commit 630e133 (model) gave the
results in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Targets
     - Failed
     - Least margin at 0.4 V (MHz)
     - Least margin at 1.4 V (MHz)
   * - tt
     - 52
     - 0
     - 15.9
     - 11.3
   * - slow_cold
     - 52
     - 0
     - 11.8
     - 12.9
   * - fast_hot
     - 52
     - 0
     - 11.1
     - 5.4

The searches beyond band 0000 and band 1111 ended there with fail at every
corner. With an offset of 2 the CI run of commit 74d9053 failed target 120 at
slow_cold and fast_hot by 0.5 and 0.05 MHz at 0.4 V, so the offset is 1
(design notes, section 6.7).

12. CPU time of CI
==================

CI (``.ci/run``, which calls ``make test``) ran on a clean clone of commit
630e133 with an empty HOME, on 8 cores with nothing else running. It took
34 min 8 s of wall time and 163 min of CPU (160.7 min user, 2.4 min system),
within the 180 min that lets a machine of 2 cores end within 120 minutes.
Every configuration ended SIGNOFF PASS. The last CI, on a clean clone of
commit c30009d, took 31 min 1 s and 150 min of CPU and printed the same
figures. The parts of the first run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Time
   * - ``signoff run signoff/lcvco.toml``, spec check
     - 1189 s of wall time
   * - ``signoff run signoff/lcvco.toml``, faults band_bits_swapped and
       search_fall_sync
     - 254 s of wall time
   * - Spec checks of lcvco_band, lcvco_core and lcvco_var
     - 35, 122 and 145 s of wall time
   * - Measurement tests (197)
     - 29 s
   * - The rest: package install, netlists, layouts, extraction, the search
       for d_cosim and the flow (about 3 min alone)
     - about 4 min of wall time, not timed apart

Under ``make signoff`` each command bench runs one ngspice at a time, because
signoff already runs a job on every core. The longest benches a corner are
tune (1113 to 1169 s of CPU), model (508 to 516 s with the block fit) and cal
(about 240 s). The model fit is made once a corner and read back by the logic
bench and the planted faults (design notes, section 7).
