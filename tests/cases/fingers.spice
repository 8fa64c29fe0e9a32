* three fingers of one pfet, one of them drawn the other way round, and a shorted dummy
.subckt pair a b t
X0 a b t t sky130_fd_pr__pfet_01v8 ad=0.825p pd=5.33u as=1.55p ps=10.62u w=5u l=0.15u
X1 t b a t sky130_fd_pr__pfet_01v8 ad=0.825p pd=5.33u as=0.825p ps=5.33u w=5u l=0.15u
X2 a b t t sky130_fd_pr__pfet_01v8 ad=0.825p pd=5.33u as=1.55p ps=10.62u w=5u l=0.15u
X3 t t t t sky130_fd_pr__pfet_01v8 ad=0.825p pd=5.33u as=1.55p ps=10.62u w=5u l=0.15u
X4 a t b sky130_fd_pr__res_high_po_0p35 l=9u
Cw0 a t 1f
.ends pair
