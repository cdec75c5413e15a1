* merge_mim, mim units and the coupling that Magic writes between their plates

.subckt merge_mim top bottom sense
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=3 mult=3
X2 bottom top sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 top sense sky130_fd_pr__cap_mim_m3_1 l=10 w=20
X4 sense bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 top bottom 0.4125p
C1 sense top 21.5f
C2 bottom sense 80f
C3 top VSUBS 3.1f $ **FLOATING
.ends merge_mim
