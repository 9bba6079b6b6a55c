* CDS sample-and-hold

.subckt cds in sr sr_b ss ss_b hr hs vss

* Reset sample
* The sr dummy cancels the overlap charge only if sr_b swings to the same capped level as sr.
* An sr_b swinging to full vdd leaves about 50 mV on hr at tt.
XMSR in sr hr vss sg13_hv_nmos w=4u l=0.45u ng=1 $ 116 kOhm at 1.3 V with a 2.2 V gate at ss_cold, 0.14 mV of lag on a 10 mV/us ramp
XMSR_DUMMY hr sr_b hr vss sg13_hv_nmos w=2u l=0.45u ng=1 $ half size
XCR hr vss cap_cmim w=8.11u l=8.11u $ 100 fF, kT/C of 0.2 mV rms

* Signal sample
XMSS in ss hs vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ 9 kOhm up to 1.6 V at ss_cold with a full gate, small so that its net charge with the dummy matches that of sr within 1 mV
XMSS_DUMMY hs ss_b hs vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half size
XCS hs vss cap_cmim w=8.11u l=8.11u $ 100 fF, equal to Cr

* Fixed load, with Cr and Cs it gives the CTIA about 1 pF
XCL in vss cap_cmim w=23.04u l=23.04u $ 800 fF

* Wire estimates
CWIRE_IN in vss 5f
CWIRE_HR hr vss 2f
CWIRE_HS hs vss 2f

.ends cds
