* merge_passives, resistor segments and mim units as Magic's ext2spice writes them

.subckt merge_passives top bottom bias tap
* three segments in parallel, one drawn the other way round, and one of another length
X0 bias tap bottom sky130_fd_pr__res_high_po_1p41 l=8.9
X1 tap bias bottom sky130_fd_pr__res_high_po_1p41 l=8.9
X2 bias tap bottom sky130_fd_pr__res_high_po_1p41 l=8.9 m=2 mult=2
X3 bias tap bottom sky130_fd_pr__res_high_po_1p41 l=4.67
* two mim units top plate first, and one with its plates the other way, which is another device
X4 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 bottom top sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 top bottom 250f
.ends merge_passives
