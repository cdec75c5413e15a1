* merge_mim_uncoupled

.subckt merge_mim_uncoupled top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 top VSUBS 3.1f
.ends merge_mim_uncoupled
