Design review findings
======================

The plan was reviewed twice before design work, by reading and hand
calculation only. This table keeps each finding with the run that covers it
and its status on the schematic. Figures are from the sign-off run of
``signoff/lna.toml`` over tt, slow_hot, slow_cold and fast_cold, unless a row
names another run. Nothing has been drawn or extracted yet, so no row is
closed after extraction.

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
     - RL2 centre decoupled to vdd and Rout centre to vss by about 60 pF of
       MOS capacitance each.
     - mismatch bench, 30 seeds at tt, with v(csp)/vcm and v(outp)/vcm
     - Open (stretch row). Worst sample -13.2 dB, best -36.6 dB. With an
       ideal supply the CS common-mode gain is 4.96 against A = 5.02 at
       500 MHz, but through the 1 nH feed it is 7.7, because the common-mode
       current of M4 bounces vdd. The common-gate drain also runs 11% above A
       (Rin about 33 ohm against 37.5 ohm).
   * - R2
     - Supply rail rings through the CS common mode, real part of the supply
       admittance about -0.22 S.
     - serious
     - R1's decoupling and a damped vdd decoupling in lna_bias (10 ohm with
       about 110 pF).
     - kick bench: ring_mv after vdd and input kicks, and the lowest real
       part of the supply admittance
     - Ringing met at every corner (worst 0.005 mV, slow_cold). The real part
       is still below zero from 1 MHz to about 500 MHz (-215 mS near
       20 MHz, tt), where the feed and on-chip capacitance do not resonate.
       Listed in ``signoff/pending``.
   * - R3
     - NMOS flicker noise sets the NF at 40 MHz.
     - serious
     - M1 at L = 0.5 um, M5 at L = 0.3 um, M4 (PMOS) carries 57% of the CS
       transconductance, A of 5.
     - noise bench at every corner, with the device shares at 40 MHz and
       1 GHz
     - Met. Worst NF 4.22 dB at slow_hot. At tt, M1 flicker is 8% and M5
       flicker 5% of the output noise at 40 MHz.
   * - R4
     - Coupling divider and corner scaling use up the NF margin at 1 GHz.
     - serious
     - C1 = 8 pF and C4 = 12 pF, A budgeted through the divider.
     - ac bench (A and the pin-to-gate ratios), noise bench at slow_hot
     - Met. A = 5.01, M1 and M4 ratios 0.84 and 0.90 at 500 MHz (tt). NF at
       slow_hot 4.22 dB on the schematic, so 0.28 dB is left for extraction.
   * - R5
     - One long start-up transient at a fine step would take most of CI.
     - serious
     - Start-up at a 5 ns step, a separate 1 us kick bench at 10 ps.
     - each bench timed once at slow_cold (README)
     - Met. The slowest bench (iip3) takes 51 s.
   * - R6
     - en rising drives the M2 gate below ground.
     - minor
     - While en is low the RL2 centre is held at vdd, so M4 and M6 are off,
       and vb_cs rises through 100 kohm and 10 pF, slower than the M4 loop
       follows.
     - startup bench, largest gate-to-drain and gate-to-source voltage of
       M1, M2 and M5 (own row device_voltage)
     - Met. M2 gate stays within 26 mV of its source. The largest voltage is
       the full supply across M2 while en is low (1.98 V at fast_cold).
   * - R7
     - Gate resistor noise at 40 MHz exceeds its allowance.
     - minor
     - RB1 and RB4 are 150 kohm with 8 and 12 pF, RB5 500 kohm with 2 pF.
     - noise bench NF at 40 MHz
     - Met. Each gate resistor adds less than 1% of the output noise at
       40 MHz (tt).
   * - R8
     - Node capacitances about twice the plan's, poles lower.
     - minor
     - Each node budgeted with its next stage and the MIM plates.
     - ac bench at slow_hot
     - Met on the schematic. f_high is 1.38 GHz at slow_hot and peaking
       0.59 dB. Extraction will lower f_high.
   * - R9
     - The S-parameter bench terminates the pin common mode resistively.
     - minor
     - None beyond R1.
     - kick bench with the balun in place, K with mismatch samples later
     - K is 175 or more at every corner. K over the mismatch samples has not
       been run.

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
     - Met. 0.07 uA worst, at slow_hot.
