* Folded-cascode OTA
.subckt ota vdd vss inp inn out vbp vbpc vbn vbnc

* tail
XM0 tail vbp vdd vdd sg13_hv_pmos w=48u l=4u ng=12 $ 12 uA, twelve copies of the 1 uA bias unit

* input pair
* The hv pmos reaches only about 20 uS/uA here, so gm is 121 uS at 6 uA, not 170 uS.
* 100 um2 each for 1/f noise, 0.20 pF of gate, own n-well on the tail.
XM1 fold1 inp tail tail sg13_hv_pmos w=125u l=0.8u ng=10
XM2 fold2 inn tail tail sg13_hv_pmos w=125u l=0.8u ng=10

* pair dummies
* End fingers of the two pair rows, gate and outer contact on tail so that they stay off.
* Each shares its row's end drain, two on fold1 and two on fold2.
XMD1 fold1 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1 $ one pair finger
XMD2 fold1 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1
XMD3 fold2 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1
XMD4 fold2 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1

* folding current sinks
* 8 uA each, so 2 uA flows in each cascode branch. With 1.5 uA the reset-phase margin was
* 64.7 degrees at tt behind a 4 kOhm switch, against 67 now.
XM3 fold1 vbn vss vss sg13_hv_nmos w=15u l=4u ng=2 $ fifteen bias units, long for low gm and noise
XM4 fold2 vbn vss vss sg13_hv_nmos w=15u l=4u ng=2

* nmos cascodes, each two units drawn A B B A with its partner
XM5a mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u ng=1 $ 8 um in all, wide for gm at the fold pole, 2 um for 91 dB of gain
XM5b mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u ng=1
XM6a out vbnc fold2 vss sg13_hv_nmos w=4u l=2u ng=1
XM6b out vbnc fold2 vss sg13_hv_nmos w=4u l=2u ng=1

* wide-swing pmos mirror
XM7 top1 mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2 $ wide and short to keep the mirror pole near 100 MHz
XM8 top2 mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2

* pmos cascodes, each two units drawn A B B A with its partner
XM9a mirror vbpc top1 vdd sg13_hv_pmos w=3u l=1u ng=1 $ 6 um in all, halved for the A B B A units
XM9b mirror vbpc top1 vdd sg13_hv_pmos w=3u l=1u ng=1
XM10a out vbpc top2 vdd sg13_hv_pmos w=3u l=1u ng=1
XM10b out vbpc top2 vdd sg13_hv_pmos w=3u l=1u ng=1
.ends ota
