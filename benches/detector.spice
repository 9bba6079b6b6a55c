* Photodiode model

.subckt detector pd light vss

* Junction capacitance
CPD pd vss 1.3p

* Photocurrent, 1 pA for each volt on light
BPHOTO pd vss i=1e-12*v(light, vss)

* Dark current, 100 fA at 70 C and doubling every 7 C
BDARK pd vss i=100e-15*pow(2, (temper - 70)/7)

* Both currents are noiseless here, because shot noise is added in the noise estimate.

.ends detector
