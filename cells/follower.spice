* PMOS source follower

.subckt follower vdd vss in out vb

* Follower in its own n-well, body on its source
XMFOLLOW vss in out out sg13_hv_pmos w=10u l=1u ng=2 $ 10 um2 of gate for offset, wide for a low |Vgs| and 0.6 V of headroom at 1.6 V in, ss_cold

* Current source, a copy of the 4u/4u diode in the bias block
XMSOURCE out vb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ 1 uA, 16 um2 of gate

* Wire and n-well estimates
CWIRE_IN in vss 1f
CWIRE_OUT out vss 10f

.ends follower
