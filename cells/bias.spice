* Bias mirror
.subckt bias vdd vss vbp vbpc vbn vbnc vclamp

* reference diode
* The bench sinks 1 uA from vbp. Every pmos source in the channel copies this w=4u l=4u unit.
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* fold sink bias
XMP1 vbn vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 $ 0.5 uA
XMN1 vbn vbn vss vss sg13_hv_nmos w=1.15u l=16u ng=1 $ the OTA sinks are thirteen of these, 7.8 uA

* nmos cascode bias
* Strong inversion, so the fold nodes sit at 0.51 to 0.62 V over the corners: 0.19 V or more
* above the long sinks' vdsat, and out can still fall to 0.78 V.
XMP2 vbnc vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMN2 vbnc vbnc vss vss sg13_hv_nmos w=1u l=50u ng=1

* pmos cascode bias
* Leaves about 0.35 V across the mirror devices at every corner.
XMN3 vbpc vbn vss vss sg13_hv_nmos w=1.15u l=16u ng=1 $ one sink unit, 0.5 uA
XMP3 vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=10u ng=1

* reset-sample gate cap
* vclamp supplies the sr level shifter. It sits one replica sr threshold above two diodes, so hr
* can't follow an overloaded CTIA above about 1.5 to 1.8 V, and nothing loads hr while it holds.
XMP4 vclamp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMN4 vclamp vclamp knee vss sg13_hv_nmos w=4u l=0.45u ng=1 $ threshold replica of the sr switch, at twice its width
XMN5 knee knee knee2 vss sg13_hv_nmos w=2u l=1u ng=1
XMN6 knee2 knee2 vss vss sg13_hv_nmos w=2u l=1u ng=1
XC1 vclamp vss cap_cmim w=10u l=10u $ holds vclamp while the shifter switches
.ends bias
