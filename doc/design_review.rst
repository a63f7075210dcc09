Design review findings
======================

The plan was reviewed twice before design work, by reading and hand
calculation only, and the first landed design was reviewed again by runs at
crossings of the specification's ranges. The active shunt of the supply port
was reviewed by reading and hand calculation before it was designed. These tables keep each finding with
the run that covers it and its status. Figures are from one sign-off run of
``signoff/lna.toml`` over the five corners (tt, slow_hot, slow_cold,
fast_cold and fast_hot), with the whole LNA drawn and extracted, unless a row
names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - RL2 and Rout centres float at RF, so the input common mode does not
       cancel (-9 dB conversion predicted over 30 seeds).
     - serious
     - RL2 centre and Rout centre decoupled by about 60 pF of MOS
       capacitance each (now to vss and to vdd, see T2), and both self-bias
       loops checked for stability.
     - mismatch bench, 30 seeds at tt, with v(csp)/vcm and v(outp)/vcm;
       loops bench, phase margin of the M4 and M5 loops (own rows pm_m4 and
       pm_m5, 45 degrees at least)
     - Loops met, 63 degrees (M4) and 95 degrees (M5) or more at every
       corner. Common-mode conversion open (stretch row), worst sample
       -15.5 dB, best -37.2 dB.
   * - R2
     - Supply rail rings through the CS common mode, real part of the supply
       admittance about -0.22 S.
     - serious
     - R1's decoupling and a damped vdd decoupling in lna_bias (10 ohm with
       about 110 pF).
     - kick bench: ring_mv after vdd and input kicks, and the lowest real
       part of the supply admittance
     - Met. Ringing 0.0068 mV or less with the 1 nH, 10 nH and 100 nH feeds,
       and the real part of the supply admittance +21.8 mS or more from
       1 MHz to 5 GHz at every corner, with the shunt of S1 to S6.
   * - R3
     - NMOS flicker noise sets the NF at 40 MHz.
     - serious
     - M1 at L = 0.5 um, M4 (PMOS) carries 53% of the CS transconductance,
       A of about 7. M5 went from L = 0.3 to 0.25 um for bandwidth (see T3).
     - noise bench at every corner, with the device shares at 40 MHz and
       1 GHz
     - Met. NF at 40 MHz is 4.07 dB at worst (fast_hot), where the 1 GHz
       figure is 4.13 dB.
   * - R4
     - Coupling divider and corner scaling use up the NF margin at 1 GHz.
     - serious
     - C1 = 11 pF and C4 = 15 pF, A budgeted through the divider.
     - ac bench (A and the pin-to-gate ratios), noise bench at slow_hot
     - Met. M1 and M4 ratios 0.84 and 0.88 at 500 MHz (tt). Worst NF
       4.29 dB at slow_hot, 1 GHz.
   * - R5
     - One long start-up transient at a fine step would take most of CI.
     - serious
     - Each transient bench stepped by the fastest signal that it carries
       and run for the settling that its figure needs, separate 600 ns kick
       benches, IIP3 from one beat at two levels, noise on the band only.
     - each bench timed in one ``make signoff`` (README), each changed deck
       against the one before at tt (the design notes, Transient benches)
     - Met. The extracted LNA made the transient benches slow (see
       the design failures). On commit 5827606, with the gain step, the
       four configurations took 13 minutes and 70 CPU minutes on 8 cores,
       against 119 CPU minutes for the decks of e80bfc2 without it, and the
       longest run (gain_change) 2.8 minutes.
   * - R6
     - en rising drives the M2 gate below ground.
     - minor
     - While en is low the RL2 centre is held at vdd, so M4 and M6 are off,
       and vb_cs rises through 100 kohm and 10 pF, slower than the M4 loop
       follows.
     - startup bench, largest gate-to-drain and gate-to-source voltage of
       M1, M2 and M5 (own row device_voltage)
     - Met. The largest voltage is the full supply across M2 while en is
       low (1.98 V at fast_cold).
   * - R7
     - Gate resistor noise at 40 MHz exceeds its allowance.
     - minor
     - RB1 and RB4 are 150 kohm with 11 and 15 pF, RB5 500 kohm with 2 pF.
     - noise bench NF at 40 MHz, and the model bench's term of the gate
       resistors
     - Met. The model bench gives the gate resistors 0.013 of the noise
       factor at 40 MHz (tt, extracted), against the 0.05 allowed, and the
       model agrees with .noise within 0.11 dB at every corner.
   * - R8
     - Node capacitances about twice the plan's, poles lower.
     - minor
     - Each node budgeted with its next stage and the MIM plates.
     - ac bench at slow_hot
     - Met. f_high is 1.34 GHz at slow_hot and peaking 0.79 dB (see T3).
   * - R9
     - The S-parameter bench terminates the pin common mode resistively.
     - minor
     - None beyond R1.
     - kick bench with the balun in place, K with mismatch samples later
     - Met. K is 100 or more at every corner, and 108 or more in each of
       30 mismatch samples at tt (own row k_mismatch).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - E1
     - With en low the RL2 centre held at its working level keeps M4 and M6
       conducting, so milliamps flow in power-down, and no row measures it.
     - serious
     - The centre is pulled to vdd while en is low, so M4 and, through csp
       and csn, M6 carry no current, M5 has none to sink, and vb_cs, vb_cg
       and vb_casc are pulled to vss in lna_bias.
     - startup bench, supply current with en low (own row off_current,
       10 uA at most)
     - Met. 2.661 uA worst, at fast_hot, over the window that the
       off_current row names.

Review of the first design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - T1
     - NF of 4.67 dB at ff, 1.62 V and 85 C, where A fell to 3.99 against
       RL1/Rs of about 5.5.
     - serious
     - M4's output resistance at L = 0.15 um moved A, because the constant-gm
       bias raises the current by 40% there. M4 is at L = 0.18 um, M1 wider
       for more gm at the same current, RL1 and RL2 raised.
     - fast_hot, a locked corner
     - Met. A spans 5.8 to 7.2 over the corners. NF at fast_hot is
       4.13 dB.
   * - T2
     - The supply pin is a negative resistance (-0.13 to -0.24 S), and a
       10 nH, 0.5 ohm feed makes the LNA oscillate near 280 MHz.
     - serious
     - The RL2 centre is decoupled to vss and the Rout centre to vdd, so
       that M4's current from supply ripple is drawn from the pin and only
       M5's current reaches it through the output stage at RF.
     - kick_feed bench (own row ringing_feed, 2 mV at most), supply bench
       (own row supply_conductance, 0 S at least), loops bench for the two
       loops whose decoupling moved
     - Met. Four attempts without a shunt are recorded in
       the design failures, and the active shunt (S1 to S6) brought the
       lowest conductance from -444 mS to +21.8 mS (fast_cold).
   * - T3
     - NF 4.22 dB and f_high 1.38 GHz at slow_hot leave little for
       extraction.
     - serious
     - The first extraction gave 1.16 GHz. M5 at L = 0.25 um, M5 beside C5
       in the layout, and a cross capacitor from each CG drain to the
       opposite CS output.
     - the sign-off run on the extracted LNA
     - Met. f_high 1.34 GHz and NF 4.29 dB at slow_hot, with the whole
       LNA drawn and extracted.
   * - T4
     - Common-mode conversion of -13.2 dB shares T2's cause.
     - minor (stretch row)
     - None beyond T2.
     - mismatch bench, 30 samples at tt
     - Open. -15.5 dB worst with the shunt, -16.0 dB before it. Neither the
       T2 fix nor the shunt moved it much, so supply bounce is not its main
       cause.

Review of the supply port
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - S1
     - 10 ohm at the RL2 centre still leaves the supply conductance negative
       (-6 mS at 25 MHz at tt), and slow_cold starts worse.
     - serious
     - The centre impedance was set from held-node runs at every corner.
       They put the need at about 7 ohm at tt and 3 to 4 ohm at fast_cold,
       not slow_cold, so the shunt was sized at fast_cold.
     - supply bench at every corner (own row supply_conductance)
     - Met. +21.8 mS at fast_cold, +25.6 mS at tt.
   * - S2
     - The shunt loop loses its margin at slow_cold, where the NMOS centre
       decoupling is near threshold.
     - serious
     - Accumulation-mode PMOS decoupling with its n-well on vss, and 10 ohm
       in series with it, which damps the upper crossing.
     - loops bench, Tian probe between cmcs and sense, every corner (own
       row pm_shunt, 45 degrees at least)
     - Met. 57 degrees at slow_cold, 64 degrees at fast_hot.
   * - S3
     - 0.8 mA cannot buy the conductance, and the power row has 0.8 mW of
       room.
     - serious
     - The sink draws 1.3 mA at tt. Its current lifts csp and csn, so M6
       and M5 carry 2.5 mA instead of 3.1 mA a side, which pays for it.
     - function bench at tt (power), noise bench at slow_hot
     - Met. 35.2 mW at tt, NF 4.31 dB at slow_hot.
   * - S4
     - An amplifier offset would set the sink current.
     - serious
     - The amplifier drives the sink's gate through a MIM, and the sink's DC
       is set from vb_cg, at M2's current density.
     - supply bench over 30 mismatch samples at tt (own row
       supply_conductance_mismatch)
     - Met. +19.1 mS in the worst sample.
   * - S5
     - A DC shunt loop would form a slow mode with the M4 loop at start-up.
     - serious
     - No DC loop in the shunt. Every bias comes from a replica through a
       filter outside any loop.
     - startup bench at every corner (locked row startup_time)
     - Met. 43.1 us at slow_cold against 50 us.
   * - S6
     - The sink's standing current shifts the M6 mirror, about 10% of M6's
       current for 0.4 mA.
     - minor
     - Kept, not re-mirrored. At 1.3 mA the shift is about 20% and is the
       power that S3 needed. Gain falls by 0.6 dB, and every gain row keeps
       its margin.
     - ac bench at every corner
     - Met. Gain 15.6 dB at fast_hot against 8 dB.

Review of the gain step
-----------------------

The first plan for the gain step (a shunt across the outputs with a
transmission gate at its midpoint) was reviewed by reading and hand
calculation before it was designed, and R3 of the review of revision 4
reworked its noise budget. Figures are from one run of ``make signoff`` on
commit 33ef9df, at the five corners on the whole LNA extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - G1
     - The midpoint switch sits at the output common mode with body effect
       and does not turn on at slow_cold, so the step falls to about 0.35 dB.
     - serious
     - Switched segments of M5 and M6 cut at their rail ends by source
       switches with the whole supply as gate drive.
     - ac_low bench at slow_cold (own row step_500m, 5.5 to 6.5 dB)
     - Met. 6.32 dB at slow_cold.
   * - G2
     - A midpoint switch big enough would put about 2 pF on each output and
       bring f_high to about 1.05 GHz.
     - serious
     - As G1, with nothing added on outp, outn, cgp or csn.
     - ac bench at slow_hot (f_high), ac_low bench's step flatness at every
       corner (own row step_flatness, 0.5 dB at most)
     - Met. f_high 1.27 GHz at slow_hot, flatness 0.19 dB at worst
       (slow_cold).
   * - G3
     - Equal segments give about 5.4 dB, because the remaining segments'
       output resistance doubles.
     - minor
     - The switched segment is 8 of 14 fingers, set from the op's ro5 and
       ro6.
     - ac_low bench at fast_hot and fast_cold (own row step_500m)
     - Met. 5.82 dB at fast_cold, 5.95 dB at fast_hot, 6.10 dB at tt.
   * - R3
     - Low-gain NF at slow_hot and 1 GHz has no margin against 5.0 dB.
     - serious
     - Rout raised from 40 to 60 ohm at no extra current. A wider M5 was
       tried and not kept (the design failures).
     - noise_low bench at every corner (own row nf_low, 5.0 dB at most),
       and the model's low-gain NF (own row model_nf_low)
     - Open. 5.12 dB at slow_hot (1 GHz) and 5.22 dB at fast_hot (40 MHz),
       listed in ``signoff/pending`` after three attempts.

Review of revision 4 (pins and noise)
-------------------------------------

One reader who had no part in the plan read architecture revision 4 against the
specification and the design as built, by hand calculation only. The common-mode
findings (R2, m2, m3) are not yet worked; these are the findings on the pins and
the noise, with figures from ``make signoff`` on commit c6af648.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - A 0.4 pF pad a pin fails S11 and NF at slow_hot and 1 GHz (about
       -7.7 dB and 4.55 dB predicted), and the current left cannot buy them
       back.
     - serious
     - The fixture carries the pad (cpin), and own rows hold the
       specification's limits with 0.4 pF in both gain modes. The pin's own
       capacitance was attacked three ways at no extra current (a cascode
       over M4, C1 and C4 turned over, M4 neutralised): each gave S11 but
       none gave NF, since M4's Miller part is a feedback that the CS stage's
       noise needs too. None was kept (design failures, Pad budget).
     - ac, noise and sparam benches and their low-gain decks with
       cpin = 0.4 pF at every corner (rows gain_pad to k_low_pad), the table
       of what loads each pin (design notes, Pins and the pad), and make
       crossings with the pad
     - Met with the pad at every corner: S11 -8.62 dB at worst and NF
       4.49 dB at worst, both at slow_hot, against -7.7 and 4.55 dB
       predicted. The 4.3 dB budget is open in ``signoff/pending``.
   * - R3
     - Low-gain NF at slow_hot and 1 GHz has no margin, and fails with the
       pad (5.15 dB predicted).
     - serious
     - The pad rows include low gain. No change at no extra current reached
       5.0 dB: the cascode over M4 took 0.04 dB off it with the pad
       (schematic, slow_hot), and the other two attempts were run in full
       gain only.
     - noise_low bench with and without the pad at every corner (rows nf_low
       and nf_low_pad)
     - Open: 5.12 dB at bare pins and 5.30 dB with the pad at slow_hot (and
       5.22 dB at fast_hot at bare pins), both rows listed in
       ``signoff/pending``.
   * - m1
     - 3.0 dB at tt at 40 MHz and 1 GHz does not fit the power left.
     - minor (stretch row)
     - None; neither current nor pin capacitance is spent on it.
     - noise bench at tt (stretch row nf_typical)
     - Printed, missed: 3.49 dB at 1 GHz, 3.65 dB with the pad. The three
       attempts moved it by +0.005 to +0.05 dB.
