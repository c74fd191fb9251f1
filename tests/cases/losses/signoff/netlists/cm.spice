* cm, extracted by Magic
.subckt cm TA BA TB BB
X0 TA BA sky130_fd_pr__cap_mim_m3_1 l=8.69 w=8.69
X1 TB BB sky130_fd_pr__cap_mim_m3_1 l=8.69 w=8.69
Cw0 BA BB 3.0e-15
Cw1 BA TA 10.0e-15
Cw2 BA TB 1.2e-15
Cw3 BA untied_substrate 9.0e-15
Cw4 BB TA 1.4e-15
Cw5 BB TB 10.4e-15
Cw6 BB untied_substrate 7.0e-15
Cw7 TA TB 0.1e-15
Cw8 TA untied_substrate 4.0e-15
Cw9 TB untied_substrate 6.0e-15
Cw10 TA untied_substrate 0.5e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cm
