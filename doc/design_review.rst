Design review
=============

The plan of the channel was reviewed against the specification before design work, by working
concrete cases through it by hand. The table keeps each failing case, its fix and what covers it
now. Figures are from the schematic, in the run ``signoff run signoff/readout.toml`` unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The .noise run of the integrating channel has no DC operating point: with rst and gain
       open, 20 pA pulls pd below ground and .noise linearises a dead loop.
     - high
     - The signal deck holds the same channel in high-gain integration with both samples
       tracking and no photocurrent, adds noiseless 1 Tohm paths from out to in and to t (corner
       with Cfb under 100 Hz), lowers gmin to 1e-15, and then runs the transient after
       ``alterparam``. The post script refuses an operating point with out outside 0.85 to
       1.6 V or in more than 1 mV from vref.
     - signal bench at every corner (out 0.902 V, in 0.03 mV from vref at tt);
       ``tests/test_signal.py`` and ``tests/test_operating_point.py``, where an operating point
       outside the window fails
   * - R2
     - Shot noise in a transient varies one 20 pA frame by 2%, which alone breaks the gain
       sigma, and the SNR would count it twice.
     - high
     - Transients are noiseless. The detector's shot noise enters only the estimate, as
       2q(Iph+Idark) through the simulated transimpedance from pd to outs with the CDS weight.
     - gain_sigma row (0.46%); ``tests/test_cds_noise.py``, white current noise through an ideal
       integrator gives q I Ts / Cfb^2 within 1%
   * - R3
     - An overloaded high-gain frame reads as dark, because both samples clip and outs - outr
       falls toward zero.
     - high
     - hr is limited in series, not by a shunt clamp: the sr level shifter runs from vclamp,
       one replica sr threshold above two diodes, so the sr switch stops conducting above about
       1.5 to 1.8 V (hr_overload_v of the frame bench: 1.62 V at ff_cold to 1.81 V at ss_cold).
     - overload row, at least 250 mV (327.5 mV worst, ss_cold), with the 20 pA frame that
       follows it in the function rows
   * - R4
     - One cycle of gain release is too short: the pedestal then grows to 2 to 3.4 q/Cf and
       pushes the signal sample past the top of the window.
     - medium
     - Three cycles of gain release and 30 of settle in the sequencer, and a half-size dummy on
       the reset switch.
     - frame bench prints the CTIA output at the signal sample (1.33 V at tt); the crossing of
       ss with bcs passives at 3.0 V is not run yet (pending: crossings)
   * - R5
     - The reset-phase phase margin sits at the 60 degree row with an 8 kOhm reset switch.
     - medium
     - Reset switch of 2.0 kOhm at ss_cold (1u/0.45u); OTA fold and mirror poles raised.
     - phase_margin row at every corner (68.6 degrees worst, ff_cold); planted fault
       long_reset_switch (40 degrees, caught)
   * - R6
     - The level shifter's worst case lies between the locked corners, at vdd 3.6 V with vddd
       1.08 V, where it can stick.
     - medium
     - Pull-downs sized at about 2.5 times the cross-coupled pull-ups at sf, -20 C, vdd 3.6 V,
       vddd 1.08 V (from a scratch deck while designing, not kept).
     - ``make design-checks CORNER=ss_cold`` with the sequencer check deck; runs at ss and sf
       with vdd 3.6 V and vddd 1.08 V were made with a scratch deck while designing and are not
       kept, so the crossing bench is pending (crossings)
   * - R7
     - The dark budget left out the follower pair, whose offset can reach 27 mV at 3 sigma.
     - medium
     - Follower 10 um2 and source 16 um2 of gate.
     - dark_mismatch row, 20 samples at 70 C (5.8 mV worst)
   * - R8
     - The CPU budget did not close at 2 minutes a frame.
     - medium
     - One 64 us high-gain frame takes 4.3 s of CPU on one core at tt (dark bench deck run
       alone). gain_sigma and dark_mismatch share one set of 20 samples.
     - the whole sign-off run took 48 s on 8 cores, and ``.ci/run`` on a clean clone 64 to 70 s in
       three runs
   * - R9
     - Both samples hold photocharge, so mismatch between the two sample paths enters the gain
       about three times.
     - low
     - Budget corrected to about 0.8% against 2%.
     - gain_sigma row (0.46%)
   * - R10
     - A shunt clamp on hr that sinks the overload current at 1.5 V still draws nA at 1.3 V,
       where the normal 20 pA reset sample sits, and droops it by tens of mV over the hold, so
       a channel with too little real signal can pass.
     - high
     - No shunt clamp: hr is limited in series by capping the sr gate drive (R3), so nothing
       loads hr while it holds.
     - reset_sample_hold row, hr change over the 20 us hold at 20 pA, ff and 70 C, at most 1 mV
       (0.003 mV)
