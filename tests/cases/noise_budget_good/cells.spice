* noise budget case, written by tests/cases/make_noise_budget_cases.py
.subckt ota vdd vss inp inn out vbp vbpc vbn vbnc
X1 fold1 inp tail tail sg13_hv_pmos w=12.5u l=0.8u
X4 fold2 inn tail tail sg13_hv_pmos w=12.5u
+ l=0.8u
X2 fold1 vbn vss vss sg13_hv_nmos w=15u l=4u
X3 top1 mirror vdd vdd sg13_hv_pmos w=16u l=2u
X6 fold1 vss pair1 tail sg13_hv_pmos w=10u l=1u
.ends ota
