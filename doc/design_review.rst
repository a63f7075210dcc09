Design review findings
======================

The plan was reviewed twice before design work, by reading and hand
calculation only, and the first landed design was reviewed again by runs at
crossings of the specification's ranges. These tables keep each finding with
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
     - Loops met, 82 degrees (M4) and 95 degrees (M5) or more at every
       corner. Common-mode conversion open (stretch row), worst sample
       -16.0 dB, best -51.6 dB.
   * - R2
     - Supply rail rings through the CS common mode, real part of the supply
       admittance about -0.22 S.
     - serious
     - R1's decoupling and a damped vdd decoupling in lna_bias (10 ohm with
       about 110 pF).
     - kick bench: ring_mv after vdd and input kicks, and the lowest real
       part of the supply admittance
     - Ringing met at every corner with the 1 nH feed (0.021 mV) and the
       10 nH feed (0.027 mV). The real part of the supply admittance is
       positive above about 50 MHz but down to -444 mS near 5 MHz
       (slow_cold), listed in ``signoff/pending`` (see T2).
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
     - Start-up at a 5 ns step, separate 600 ns kick benches at 20 ps.
     - each bench timed once at tt (README)
     - Met. The extracted LNA made the transient benches slow (see
       ``doc/failures.rst``). The slowest bench (iip3) takes 11 minutes and
       the whole sign-off of the four configurations 15 minutes on 8 cores.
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
   * - S1
     - With en low the RL2 centre held at its working level keeps M4 and M6
       conducting, so milliamps flow in power-down, and no row measures it.
     - serious
     - The centre is pulled to vdd while en is low, so M4 and, through csp
       and csn, M6 carry no current, M5 has none to sink, and vb_cs, vb_cg
       and vb_casc are pulled to vss in lna_bias.
     - startup bench, supply current with en low (own row off_current,
       10 uA at most)
     - Met. 2.3 uA worst, at fast_hot.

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
     - kick_feed bench (own row ringing_feed, 2 mV at most), kick bench
       (own row supply_conductance, 0 S at least), loops bench for the two
       loops whose decoupling moved
     - Ringing met at every corner (0.027 mV). Conductance open: positive
       above about 50 MHz, -444 mS near 5 MHz at slow_cold, after four
       attempts recorded in ``doc/failures.rst``.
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
     - Open. -16.0 dB worst. The T2 fix moved it little, so supply bounce is
       not its main cause.
