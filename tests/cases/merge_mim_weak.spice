* merge_mim_weak

.subckt merge_mim_weak top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 bottom top 50f
.ends merge_mim_weak
