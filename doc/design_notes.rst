.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ---------------------------------------------------------------------------

===================
lcvco design notes
===================

Each entry gives a failure met while designing, its cause and the fix. Figures
are from schematic simulations unless stated otherwise.

1. Bias and output chain
========================

1.1 Tail drain switches without headroom
----------------------------------------

A pfet_01v8 drain switch with its bulk on vdd and its source near 1 V barely
conducted (6.7 kOhm for W = 10 um at tt), because body effect lifted its
threshold to about 1 V. The switches are pfet_01v8_lvt at L = 0.35 um with
6 um a unit, which drop 0.10 V at tt and 0.13 V at slow_cold in band 15.

1.2 Late tail after power-up
----------------------------

With no filter bypass the tail took 66 us to reach 90 % of its current, which
is the late-start case of the plan review. An NMOS shorts each filter resistor
while rst_n is low, so the tail reaches 90 % in 0.61 us, set by the 100 uA
reference charging the filter capacitors.

2. Band search logic
====================

2.1 Counter timing at ss_100C_1v60
----------------------------------

A plain 8-bit clk_div counter missed a 2.5 ns period by 0.32 ns in a rough
pre-layout timing check, with five gate levels after clock-to-Q. The counter
was split into two 4-bit halves joined by a registered carry, which gave
+0.27 ns in the same check.

2.2 $isunknown on a concatenation
---------------------------------

In Icarus 13, ``$isunknown`` on a concatenation returned 1 with every bit
known. The reset test checks one declared vector of the outputs instead.

2.3 Summary line hidden by $fatal
---------------------------------

``$fatal`` printed lines after the test summary, so the last line was not
the pass and fail count. The testbench ends with ``$finish_and_return``.
