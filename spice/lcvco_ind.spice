* ----------------------------------------------------------------------
* lcvco_ind.spice  Lumped 5 nH differential inductor model
* ----------------------------------------------------------------------
* The PDK has no inductor model, so ideal elements are used. Two coupled
* halves of 5/3 nH with k = 0.5 give 2 * L * (1 + k) = 5.0 nH end to end.
* Series and shunt loss are balanced so that Q stays near 10 from 0.95 to
* 1.45 GHz at 27 C. The series loss carries the top-metal tc1.

.subckt lcvco_ind tank_p tank_n ct

* coupled halves
l_half_p  tank_p  node_p  1.6667n
l_half_n  node_n  tank_n  1.6667n
k_halves  l_half_p  l_half_n  0.5

* series loss
r_loss_p  node_p  ct      0.90  tc1=3.5e-3
r_loss_n  ct      node_n  0.90  tc1=3.5e-3

* shunt loss
r_shunt   tank_p  tank_n  754

* end capacitance
c_end_p   tank_p  ct      0.1p
c_end_n   tank_n  ct      0.1p

.ends lcvco_ind
