* T-network feedback capacitor

.subckt tnetwork in out rst rst_b gain gain_b vss

* Unit cap_cmim of 1.15 um x 1.15 um (2.17 fF at typical), the smallest square unit that passes
* MIM.f. Every top plate is on t, so the bottom-plate parasitics fall on in, out and vss. The
* TopMetal1 sheet over the drawn units adds 0.24 to 0.35 fF to each of them, which the extracted
* netlist carries and this one does not.

* Cf, 10 units, alone in low gain (21.7 fF here, 24.1 fF extracted)
XCF_1 t in cap_cmim w=1.15u l=1.15u
XCF_2 t in cap_cmim w=1.15u l=1.15u
XCF_3 t in cap_cmim w=1.15u l=1.15u
XCF_4 t in cap_cmim w=1.15u l=1.15u
XCF_5 t in cap_cmim w=1.15u l=1.15u
XCF_6 t in cap_cmim w=1.15u l=1.15u
XCF_7 t in cap_cmim w=1.15u l=1.15u
XCF_8 t in cap_cmim w=1.15u l=1.15u
XCF_9 t in cap_cmim w=1.15u l=1.15u
XCF_10 t in cap_cmim w=1.15u l=1.15u

* C2, 10 units, so that the extracted Cfb = C2*Cf/(Cf+C1+C2) is 1.96 fF (1.78 fF here)
XC2_1 t out cap_cmim w=1.15u l=1.15u
XC2_2 t out cap_cmim w=1.15u l=1.15u
XC2_3 t out cap_cmim w=1.15u l=1.15u
XC2_4 t out cap_cmim w=1.15u l=1.15u
XC2_5 t out cap_cmim w=1.15u l=1.15u
XC2_6 t out cap_cmim w=1.15u l=1.15u
XC2_7 t out cap_cmim w=1.15u l=1.15u
XC2_8 t out cap_cmim w=1.15u l=1.15u
XC2_9 t out cap_cmim w=1.15u l=1.15u
XC2_10 t out cap_cmim w=1.15u l=1.15u

* C1, 101 units, the rest of the 11 x 11 core around the centred Cf and C2 rows
XC1_1 t vss cap_cmim w=1.15u l=1.15u
XC1_2 t vss cap_cmim w=1.15u l=1.15u
XC1_3 t vss cap_cmim w=1.15u l=1.15u
XC1_4 t vss cap_cmim w=1.15u l=1.15u
XC1_5 t vss cap_cmim w=1.15u l=1.15u
XC1_6 t vss cap_cmim w=1.15u l=1.15u
XC1_7 t vss cap_cmim w=1.15u l=1.15u
XC1_8 t vss cap_cmim w=1.15u l=1.15u
XC1_9 t vss cap_cmim w=1.15u l=1.15u
XC1_10 t vss cap_cmim w=1.15u l=1.15u
XC1_11 t vss cap_cmim w=1.15u l=1.15u
XC1_12 t vss cap_cmim w=1.15u l=1.15u
XC1_13 t vss cap_cmim w=1.15u l=1.15u
XC1_14 t vss cap_cmim w=1.15u l=1.15u
XC1_15 t vss cap_cmim w=1.15u l=1.15u
XC1_16 t vss cap_cmim w=1.15u l=1.15u
XC1_17 t vss cap_cmim w=1.15u l=1.15u
XC1_18 t vss cap_cmim w=1.15u l=1.15u
XC1_19 t vss cap_cmim w=1.15u l=1.15u
XC1_20 t vss cap_cmim w=1.15u l=1.15u
XC1_21 t vss cap_cmim w=1.15u l=1.15u
XC1_22 t vss cap_cmim w=1.15u l=1.15u
XC1_23 t vss cap_cmim w=1.15u l=1.15u
XC1_24 t vss cap_cmim w=1.15u l=1.15u
XC1_25 t vss cap_cmim w=1.15u l=1.15u
XC1_26 t vss cap_cmim w=1.15u l=1.15u
XC1_27 t vss cap_cmim w=1.15u l=1.15u
XC1_28 t vss cap_cmim w=1.15u l=1.15u
XC1_29 t vss cap_cmim w=1.15u l=1.15u
XC1_30 t vss cap_cmim w=1.15u l=1.15u
XC1_31 t vss cap_cmim w=1.15u l=1.15u
XC1_32 t vss cap_cmim w=1.15u l=1.15u
XC1_33 t vss cap_cmim w=1.15u l=1.15u
XC1_34 t vss cap_cmim w=1.15u l=1.15u
XC1_35 t vss cap_cmim w=1.15u l=1.15u
XC1_36 t vss cap_cmim w=1.15u l=1.15u
XC1_37 t vss cap_cmim w=1.15u l=1.15u
XC1_38 t vss cap_cmim w=1.15u l=1.15u
XC1_39 t vss cap_cmim w=1.15u l=1.15u
XC1_40 t vss cap_cmim w=1.15u l=1.15u
XC1_41 t vss cap_cmim w=1.15u l=1.15u
XC1_42 t vss cap_cmim w=1.15u l=1.15u
XC1_43 t vss cap_cmim w=1.15u l=1.15u
XC1_44 t vss cap_cmim w=1.15u l=1.15u
XC1_45 t vss cap_cmim w=1.15u l=1.15u
XC1_46 t vss cap_cmim w=1.15u l=1.15u
XC1_47 t vss cap_cmim w=1.15u l=1.15u
XC1_48 t vss cap_cmim w=1.15u l=1.15u
XC1_49 t vss cap_cmim w=1.15u l=1.15u
XC1_50 t vss cap_cmim w=1.15u l=1.15u
XC1_51 t vss cap_cmim w=1.15u l=1.15u
XC1_52 t vss cap_cmim w=1.15u l=1.15u
XC1_53 t vss cap_cmim w=1.15u l=1.15u
XC1_54 t vss cap_cmim w=1.15u l=1.15u
XC1_55 t vss cap_cmim w=1.15u l=1.15u
XC1_56 t vss cap_cmim w=1.15u l=1.15u
XC1_57 t vss cap_cmim w=1.15u l=1.15u
XC1_58 t vss cap_cmim w=1.15u l=1.15u
XC1_59 t vss cap_cmim w=1.15u l=1.15u
XC1_60 t vss cap_cmim w=1.15u l=1.15u
XC1_61 t vss cap_cmim w=1.15u l=1.15u
XC1_62 t vss cap_cmim w=1.15u l=1.15u
XC1_63 t vss cap_cmim w=1.15u l=1.15u
XC1_64 t vss cap_cmim w=1.15u l=1.15u
XC1_65 t vss cap_cmim w=1.15u l=1.15u
XC1_66 t vss cap_cmim w=1.15u l=1.15u
XC1_67 t vss cap_cmim w=1.15u l=1.15u
XC1_68 t vss cap_cmim w=1.15u l=1.15u
XC1_69 t vss cap_cmim w=1.15u l=1.15u
XC1_70 t vss cap_cmim w=1.15u l=1.15u
XC1_71 t vss cap_cmim w=1.15u l=1.15u
XC1_72 t vss cap_cmim w=1.15u l=1.15u
XC1_73 t vss cap_cmim w=1.15u l=1.15u
XC1_74 t vss cap_cmim w=1.15u l=1.15u
XC1_75 t vss cap_cmim w=1.15u l=1.15u
XC1_76 t vss cap_cmim w=1.15u l=1.15u
XC1_77 t vss cap_cmim w=1.15u l=1.15u
XC1_78 t vss cap_cmim w=1.15u l=1.15u
XC1_79 t vss cap_cmim w=1.15u l=1.15u
XC1_80 t vss cap_cmim w=1.15u l=1.15u
XC1_81 t vss cap_cmim w=1.15u l=1.15u
XC1_82 t vss cap_cmim w=1.15u l=1.15u
XC1_83 t vss cap_cmim w=1.15u l=1.15u
XC1_84 t vss cap_cmim w=1.15u l=1.15u
XC1_85 t vss cap_cmim w=1.15u l=1.15u
XC1_86 t vss cap_cmim w=1.15u l=1.15u
XC1_87 t vss cap_cmim w=1.15u l=1.15u
XC1_88 t vss cap_cmim w=1.15u l=1.15u
XC1_89 t vss cap_cmim w=1.15u l=1.15u
XC1_90 t vss cap_cmim w=1.15u l=1.15u
XC1_91 t vss cap_cmim w=1.15u l=1.15u
XC1_92 t vss cap_cmim w=1.15u l=1.15u
XC1_93 t vss cap_cmim w=1.15u l=1.15u
XC1_94 t vss cap_cmim w=1.15u l=1.15u
XC1_95 t vss cap_cmim w=1.15u l=1.15u
XC1_96 t vss cap_cmim w=1.15u l=1.15u
XC1_97 t vss cap_cmim w=1.15u l=1.15u
XC1_98 t vss cap_cmim w=1.15u l=1.15u
XC1_99 t vss cap_cmim w=1.15u l=1.15u
XC1_100 t vss cap_cmim w=1.15u l=1.15u
XC1_101 t vss cap_cmim w=1.15u l=1.15u

* Reset switch and its dummy
XMRST in rst out vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 2.0 kOhm at ss_cold and 3.0 kOhm at ss_hot with both ends at 0.9 V, under the 4 kOhm that reset-phase stability allows
XMRST_DUMMY in rst_b in vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ half size, takes back the channel charge that the switch leaves on in

* Gain switch and its dummy
XMGAIN t gain out vss sg13_hv_nmos w=1u l=0.45u ng=1 $ pole with the capacitance of t at 175 MHz or more with out at 0.9 V and 68 MHz at 1.6 V (ss_hot, extracted), kept small for its charge on t
XMGAIN_DUMMY t gain_b t vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ half size, cancels the gain switch charge on t

.ends tnetwork
