* CDS sample-and-hold

.subckt cds in sr sr_b ss ss_b hr hs vss

* Reset sample
* The sr dummy cancels the overlap charge only if sr_b swings to the same capped level as sr.
* At turn-off the main switch gives more than half its channel charge to the CTIA side, and a
* half-size dummy leaves hr several mV high when cold, so the dummy is a little under half.
XMSR in sr hr vss sg13_hv_nmos w=2u l=0.45u ng=1 $ 175 kOhm at 1.3 V with a 2.2 V gate at ss_cold, 0.21 mV of lag on a 10 mV/us ramp, and no wider because the corner spread of its injection grows with it
XMSR_DUMMY hr sr_b hr vss sg13_hv_nmos w=0.95u l=0.45u ng=1 $ 0.475 of the main switch, hr pedestal within 1 mV from -20 to 70 C at every corner
XCR hr vss cap_cmim w=8.11u l=8.11u $ 100 fF, kT/C of 0.2 mV rms

* Signal sample
XMSS in ss hs vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ 9 kOhm up to 1.6 V at ss_cold with a full gate, small so that its net charge with the dummy matches that of sr within 1 mV
XMSS_DUMMY hs ss_b hs vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half size
XCS hs vss cap_cmim w=8.11u l=8.11u $ 100 fF, equal to Cr

* Fixed load
* With Cr and Cs the CTIA drives about 1.5 pF. The white noise goes as 1/CL, and the loop's pole
* then lies further below 1/Ts, so the CDS passes less 1/f noise too. A larger load lengthens
* the settle ramp past the window at slow transistors with bcs passives.
XCL in vss cap_cmim w=29.4u l=29.4u $ 1.3 pF

* Wire estimates
CWIRE_IN in vss 5f
CWIRE_HR hr vss 2f
CWIRE_HS hs vss 2f

.ends cds
