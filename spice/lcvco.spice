* ----------------------------------------------------------------------------
* lcvco.spice    LC VCO top level
* ----------------------------------------------------------------------------
* Hand-written. The tank ends go out to the off-core inductor, whose centre
* tap is tied to vss by the level above.

.subckt lcvco vdd vss tank_p tank_n vtune ibias rst_n tail2 tail1 tail0
+ band3 band2 band1 band0 out_p out_n clk_div4

* tank
xcore  tank_p tank_n tail vss                                lcvco_core
xvar   tank_p tank_n vtune pbias vdd vss                     lcvco_var
xband  tank_p tank_n band0 band1 band2 band3 vdd vss         lcvco_band

* bias
xtail  vdd vss ibias rst_n tail0 tail1 tail2
+      band0 band1 band2 band3 tail pbias pcml               lcvco_tail

* output chain
xcml   tank_p tank_n out_p out_n pcml vdd vss                lcvco_cml
xlvl   out_p out_n clk_lvl vdd vss                           lcvco_lvl
xdiv   clk_lvl clk_div4 vdd vss                              lcvco_div4

.ends lcvco
