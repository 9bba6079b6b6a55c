* Offset-storing CDS

.subckt cds_os vdd vss in az az_b tr tr_b cap cap_b int int_b hold hold_b vcm vcm_amp out vbp vbn

* Reference level
* The bench sets vcm to 2.2 V. out runs from vcm down to about vcm - 1.0 V for an overloaded
* frame, and the amplifier's mirror holds its gain down to 1.0 V. Above vcm the pmos cascodes
* keep about 0.4 V of headroom at vdd 3.0 V, and the pmos switches on x, f and out still see
* 2.2 V of gate drive.

* hold switch, opens at the start of the read
XMHOLD_N in hold sample vss sg13_hv_nmos w=2u l=0.45u ng=1 $ 1.2 kOhm at 0.9 V, so the CTIA's reset loop still sees Cin
XMHOLD_P in hold_b sample vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ passes a railed CTIA output
XMHOLD_ND sample hold_b sample vss sg13_hv_nmos w=1u l=0.45u ng=1 $ half size
XMHOLD_PD sample hold sample vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ half size

* capped path, closed with az
* The gate swings to vclamp only, so plate can't follow the CTIA above about 1.5 to 1.8 V and
* an overloaded frame stores a capped reset level.
XMCAP sample cap plate vss sg13_hv_nmos w=4u l=0.45u ng=1 $ 1.3 kOhm at 0.9 V with a 2.2 V gate

* signal path, closed from just after the reset sample to the end of the read
XMINT_N sample int plate vss sg13_hv_nmos w=2u l=0.45u ng=1
XMINT_P sample int_b plate vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ carries the level above 1.8 V that the cap switch blocks

* input and feedback capacitors
* Top plates on x, so the bottom-plate parasitics fall on driven nodes.
XCIN x plate cap_cmim w=30.5u l=30.5u $ 1.40 pF, the CTIA load of the passive CDS after its reset sample
XCF2 x f cap_cmim w=30.5u l=30.5u $ equal to Cin, G = 1

* auto-zero switches
* The x switch sets the pedestal: when az opens, its channel charge stays on x and reaches out
* through Cf2. The charge on f does not, because tr then ties f to out.
XMAZ_X x az_b out vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ 8.5 kOhm, its pole with Cin and Cf2 lies 40 times above the az loop's crossing
XMAZ_XD x az x vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 $ half size
XMAZ_F f az_b vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1

* transfer switch
XMTR_N f tr out vss sg13_hv_nmos w=1u l=0.45u ng=1
XMTR_P f tr_b out vdd sg13_hv_pmos w=1u l=0.45u ng=1

* amplifier
Xamp vdd vss vcm_amp x out vbp vbn amp_os

* Wire estimates
CWIRE_IN in vss 5f
CWIRE_SAMPLE sample vss 2f
CWIRE_PLATE plate vss 2f
CWIRE_X x vss 2f
CWIRE_F f vss 2f
CWIRE_OUT out vss 5f

.ends cds_os
