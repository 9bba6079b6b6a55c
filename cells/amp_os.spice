* Offset-storing CDS amplifier

.subckt amp_os vdd vss inp inn out vbp vbn

* tail
XMT1 tail vbn vss vss sg13_hv_nmos w=1.15u l=16u ng=1 $ one bias sink unit, 0.5 uA
XMT2 tail vbn vss vss sg13_hv_nmos w=1.15u l=16u ng=1

* input pair
* NMOS, because the inputs sit at vcm, 0.8 V below vdd at ss_cold. The offset is stored, so the
* area is set by 1/f noise and the gate load on x, not by matching.
XM1 fold1 inp tail vss sg13_hv_nmos w=20u l=2u ng=2 $ weak inversion, gm about 13 uS at 0.5 uA
XM2 fold2 inn tail vss sg13_hv_nmos w=20u l=2u ng=2

* folding current sources
* 0.875 uA each, so 1.75 uA here and 0.25 uA in the cascode bias give the 2 uA of the two
* followers that this stage replaces. The tail takes 1 uA, and a fully steered pair starves its
* fold node by 0.125 uA until the loop closes again.
XM3 fold1 vbp vdd vdd sg13_hv_pmos w=3.5u l=4u ng=1 $ 0.875 of the 4u/4u bias unit
XM4 fold2 vbp vdd vdd sg13_hv_pmos w=3.5u l=4u ng=1

* pmos cascodes
XM5 mirror vpc fold1 vdd sg13_hv_pmos w=4u l=1u ng=1 $ wide, so the fold nodes keep 0.23 V or more at every corner
XM6 out vpc fold2 vdd sg13_hv_pmos w=4u l=1u ng=1

* nmos mirror
* A simple mirror is enough: its 0.375 uA leaves out free down to about 0.2 V, and the gain
* stays above 1000 from 1.0 to 2.4 V.
XM7 mirror mirror vss vss sg13_hv_nmos w=1u l=4u ng=1 $ short for a mirror pole well above the loop's crossing
XM8 out mirror vss vss sg13_hv_nmos w=1u l=4u ng=1

* cascode bias
* A diode from vdd carries two sink units in series (about 0.26 uA), so vpc follows vdd and
* sits about 1.0 to 1.1 V below it over the corners.
XM9 vpc vpc vdd vdd sg13_hv_pmos w=1u l=8u ng=1 $ long and narrow for a large |Vgs|
XM10 vpc vbn sink vss sg13_hv_nmos w=1.15u l=16u ng=1 $ sink unit
XM11 sink vbn vss vss sg13_hv_nmos w=1.15u l=16u ng=1 $ sink unit, in series with XM10 for half the current

.ends amp_os
