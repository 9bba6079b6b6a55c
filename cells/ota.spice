* Folded-cascode OTA
.subckt ota vdd vss inp inn out vbp vbpc vbn vbnc

* tail
XM0 tail vbp vdd vdd sg13_hv_pmos w=48u l=4u ng=12 $ 12 uA, twelve copies of the 1 uA bias unit

* input pair
* The hv pmos reaches only about 20 uS/uA here, so gm is 121 uS at 6 uA, not 170 uS.
* 100 um2 each for 1/f noise, 0.20 pF of gate, own n-well on the tail.
XM1 pair1 inp tail tail sg13_hv_pmos w=125u l=0.8u ng=10
XM2 pair2 inn tail tail sg13_hv_pmos w=125u l=0.8u ng=10

* pair dummies
* End fingers of the two pair rows, gate and outer contact on tail so that they stay off.
* Each shares its row's end drain, two on pair1 and two on pair2.
XMD1 pair1 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1 $ one pair finger
XMD2 pair1 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1
XMD3 pair2 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1
XMD4 pair2 tail tail tail sg13_hv_pmos w=12.5u l=0.8u ng=1

* pair cascodes
* out moves fold2 by 0.4% of its swing, and through the pair's gate-drain overlap that motion
* reached inn in parallel with the 2 fF Cfb. These devices hold the pair's drains, which now
* move 0.0004% of out, and take the pair's drain capacitance off the fold nodes. Gate on vss,
* so the drains sit one |Vgs| above ground (about 1.04 V at tt) and the pair keeps 0.45 V.
XM11 fold1 vss pair1 tail sg13_hv_pmos w=10u l=1u ng=1 $ in the pair's well, the body effect lifts pair1 clear of fold1
XM12 fold2 vss pair2 tail sg13_hv_pmos w=10u l=1u ng=1

* pair cascode dummies
* Whole units at the two ends of the cascode row, every terminal on tail so that they stay off.
XMD5 tail tail tail tail sg13_hv_pmos w=10u l=1u ng=1 $ one cascode unit
XMD6 tail tail tail tail sg13_hv_pmos w=10u l=1u ng=1

* folding current sinks
* 7.8 uA each, so 1.6 uA flows in each cascode branch. Four times the gate area of the first cut
* at 0.6 of its gm takes their 1/f noise down about ten times. Vdsat is 0.34 V, and fold sits
* 0.19 V above it at ff_cold.
XM3 fold1 vbn vss vss sg13_hv_nmos w=15u l=16u ng=2 $ thirteen bias units
XM4 fold2 vbn vss vss sg13_hv_nmos w=15u l=16u ng=2

* folding sink dummies
* End fingers of the two sink rows, gate and outer contact on vss. Each shares the drain of the
* finger beside it, so both fold nodes carry two.
XMD7 fold1 vss vss vss sg13_hv_nmos w=7.5u l=16u ng=1 $ one sink finger
XMD8 fold1 vss vss vss sg13_hv_nmos w=7.5u l=16u ng=1
XMD9 fold2 vss vss vss sg13_hv_nmos w=7.5u l=16u ng=1
XMD10 fold2 vss vss vss sg13_hv_nmos w=7.5u l=16u ng=1

* nmos cascodes, each two units drawn A B B A with its partner
XM5a mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u ng=1 $ 8 um in all; 4 um long gave 0.24% at fold2 but 63.6 degrees, 6 um 57 degrees
XM5b mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u ng=1
XM6a out vbnc fold2 vss sg13_hv_nmos w=4u l=2u ng=1
XM6b out vbnc fold2 vss sg13_hv_nmos w=4u l=2u ng=1

* nmos cascode dummies
* Whole units at the ends of both cascode rows, every terminal on vss.
XMD11 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1 $ one cascode unit
XMD12 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1
XMD13 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1
XMD14 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1

* wide-swing pmos mirror
XM7 top1 mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2 $ wide and short to keep the mirror pole near 100 MHz
XM8 top2 mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2

* mirror dummies
* End fingers of the two mirror rows, gate and outer contact on vdd, each sharing a top drain.
XMD15 top1 vdd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 $ one mirror finger
XMD16 top1 vdd vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XMD17 top2 vdd vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XMD18 top2 vdd vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* pmos cascodes, each two units drawn A B B A with its partner
XM9a mirror vbpc top1 vdd sg13_hv_pmos w=3u l=1u ng=1 $ 6 um in all, halved for the A B B A units
XM9b mirror vbpc top1 vdd sg13_hv_pmos w=3u l=1u ng=1
XM10a out vbpc top2 vdd sg13_hv_pmos w=3u l=1u ng=1
XM10b out vbpc top2 vdd sg13_hv_pmos w=3u l=1u ng=1

* pmos cascode dummies
* Whole units at the ends of both cascode rows, every terminal on vdd.
XMD19 vdd vdd vdd vdd sg13_hv_pmos w=3u l=1u ng=1 $ one cascode unit
XMD20 vdd vdd vdd vdd sg13_hv_pmos w=3u l=1u ng=1
XMD21 vdd vdd vdd vdd sg13_hv_pmos w=3u l=1u ng=1
XMD22 vdd vdd vdd vdd sg13_hv_pmos w=3u l=1u ng=1
.ends ota
