CTIA blocks for the model parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* A 1 TOhm shunt on every node gives the bias chain and the floating t an operating point.
.option rshunt=1e12

* Supplies, reference and bias, one bias block for every instance below
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref 0 0.9
Vlow vlow 0 0
Iref iref 0 1u
Xbias vdd 0 iref vbpc vbn vbnc vclamp bias

* T-network in high gain, in driven and out held
Xtn_in tn_in_in tn_in_out vlow vdd vlow vdd 0 tnetwork
Vtn_in_in tn_in_in 0 0.9 ac 1
Vtn_in_out tn_in_out 0 0.9

* T-network in high gain, out driven and in held
Xtn_out tn_out_in tn_out_out vlow vdd vlow vdd 0 tnetwork
Vtn_out_in tn_out_in 0 0.9
Vtn_out_out tn_out_out 0 0.9 ac 1

* T-network in low gain, in driven and out held
Xtn_low tn_low_in tn_low_out vlow vdd vdd vlow 0 tnetwork
Vtn_low_in tn_low_in 0 0.9 ac 1
Vtn_low_out tn_low_out 0 0.9

* T-network in low gain, out driven and in held
Xtn_low_drive tn_lowd_in tn_lowd_out vlow vdd vdd vlow 0 tnetwork
Vtn_lowd_in tn_lowd_in 0 0.9
Vtn_lowd_out tn_lowd_out 0 0.9 ac 1

* OTA transconductance, inp driven and out held mid-ramp
Xota_gm vdd 0 ota_gm_inp ota_gm_inn ota_gm_out iref vbpc vbn vbnc ota
Vota_gm_inp ota_gm_inp 0 0.9 ac 1
Vota_gm_inn ota_gm_inn 0 0.9
Vota_gm_out ota_gm_out 0 1.2

* OTA output capacitance and inn-to-out coupling, out driven
Xota_out vdd 0 ota_out_inp ota_out_inn ota_out_out iref vbpc vbn vbnc ota
Vota_out_inp ota_out_inp 0 0.9
Vota_out_inn ota_out_inn 0 0.9
Vota_out_out ota_out_out 0 1.2 ac 1

* OTA input capacitance, inn driven
Xota_in vdd 0 ota_in_inp ota_in_inn ota_in_out iref vbpc vbn vbnc ota
Vota_in_inp ota_in_inp 0 0.9
Vota_in_inn ota_in_inn 0 0.9 ac 1
Vota_in_out ota_in_out 0 1.2

* OTA output range and gain, as an inverting stage of gain 10 around vref
* The 10 GOhm feedback loads out by 0.1 nS, which lowers the A0 read from this sweep by 13 to 24%
* at tt, since A0 is near 2e5, but the model's high-gain output by under 0.1%. Larger resistors let
* the input pair's leakage lift out by up to 1 V.
Xota_swing vdd 0 vref ota_swing_inn ota_swing_out iref vbpc vbn vbnc ota
Vota_swing ota_swing_src 0 0.9
Rota_swing_in ota_swing_src ota_swing_inn 1g
Rota_swing_fb ota_swing_inn ota_swing_out 10g
Cota_swing ota_swing_out 0 1p

* Kit MIM units with their series resistors raised, before any analysis
.include $RUN/mim_series.spice

.control
set num_threads=1
let omega = 2*pi*100k

* T-network capacitances and OTA small-signal at 100 kHz
ac lin 1 100k 100k
let tn_in_ff = -imag(i(vtn_in_in))/omega*1e15
let tn_transfer_ff = imag(i(vtn_in_out))/omega*1e15
let tn_out_ff = -imag(i(vtn_out_out))/omega*1e15
let tn_low_in_ff = -imag(i(vtn_low_in))/omega*1e15
let tn_low_transfer_ff = imag(i(vtn_low_out))/omega*1e15
let tn_low_out_ff = -imag(i(vtn_lowd_out))/omega*1e15
let ota_gm_us = real(i(vota_gm_out))*1e6
let ota_out_ff = -imag(i(vota_out_out))/omega*1e15
let ota_in_out_ff = imag(i(vota_out_inn))/omega*1e15
let ota_in_ff = -imag(i(vota_in_inn))/omega*1e15
print tn_in_ff tn_transfer_ff tn_out_ff tn_low_in_ff tn_low_transfer_ff tn_low_out_ff
print ota_gm_us ota_out_ff ota_in_out_ff ota_in_ff

* OTA output against its input, out from 0 V to the supply, for the window and A0
dc vota_swing 0.99 0.57 -2m
wrdata ota_swing.txt v(ota_swing_out) v(ota_swing_inn)
.endc
.end
