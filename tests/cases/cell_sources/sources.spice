* Cell with one element of every kind that a shipped cell must not hold
.subckt sources vdd vss in out
M1 out in vss vss sg13_lv_nmos w=1u l=1u
Vtie in mid dc 0
iload out vss 1u
Egain out vss in vss 10
fcopy out vss vtie 1
Gconductance out vss in vss 1m
hsense out vss vtie 1k
Bsupply out vss v=v(in)*2
aswitch in out switch_model
.ends sources
