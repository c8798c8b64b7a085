* synthetic, written by tests/cases/make_caps_cases.py
.subckt caparray_diff TOP0 BOT0 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 SH
X0 TOP0 BOT0 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X3 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X4 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X5 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X6 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X7 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X8 TOP3 BOT3 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X9 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X10 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X11 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X12 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X13 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X14 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X15 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X16 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X17 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X18 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X19 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X20 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X21 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X22 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X23 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X24 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X25 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X26 SH SH sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw0 BOT0 TOP0 2.275e-16
Cw1 SH TOP0 2.5e-14
Cw2 TOP0 untied_substrate 1.5e-15
Cw3 BOT0 untied_substrate 5.6e-15
Cw4 BOT1 TOP1 6.825e-16
Cw5 SH TOP1 5e-14
Cw6 TOP1 untied_substrate 1.5e-15
Cw7 BOT1 untied_substrate 1.68e-14
Cw8 BOT2 TOP2 2.275e-16
Cw9 SH TOP2 7.5e-14
Cw10 TOP2 untied_substrate 1.5e-15
Cw11 BOT2 untied_substrate 5.6e-15
Cw12 BOT3 TOP3 9.1e-16
Cw13 SH TOP3 1e-13
Cw14 TOP3 untied_substrate 1.5e-15
Cw15 BOT3 untied_substrate 2.24e-14
Cw16 SH untied_substrate 2.75e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends caparray_diff
