pigwide design
==============

The LNA is four blocks, one hand-written subcircuit each in ``spice/``, joined
in ``spice/lna.spice``. Each half of the core is a common-gate stage (M2) for
the match, a common-source stage (M1 under the cascode M3, with the PMOS M4
reusing its current) for the gain, and an output stage (M5 and M6) that sums
the two paths. The figures quoted here are from the ``op`` and ``ac`` benches
at tt on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - Common-gate sources. The balun's centre tap returns about 0.5 mA from
       each pin to vss.
   * - outp, outn
     - output
     - To the mixer, DC about 0.86 V at tt, AC-coupled into 0.5 pF and
       2 kohm a side.
   * - en
     - input
     - 1.8 V CMOS. High turns the LNA on, low leaves leakage only.
   * - vdd
     - supply
     - 1.62 to 1.98 V.
   * - vss
     - ground
     -

How it works
------------

Per half, with the pin voltage vin, the common-source stage gives
csp = -A vin with A = (gm1 + gm4) RL2. The common-gate gate is driven from csp
through C2, so M2 sees -(1 + A) vin and the input resistance is
1/(gm2 (1 + A)). The common-gate drain carries (RL1/Rs) vin. M5 takes its gate
from that drain and M6 from the opposite half's csn, so both push the same
signal into outp. The channel noise of M2 reaches cgp and csp with the same
size and sign and cancels in the output when RL1 = A Rs.

The design point at tt is gm1 = 46 mS and gm4 = 60 mS (6 mA a side),
RL2 = 100 ohm, A = 5.0, gm2 = 5.2 mS at 0.48 mA, RL1 = 206 ohm,
gm5 = 23 mS and gm6 = 27 mS at 2.8 mA, and Rout = 40 ohm. The differential
gain is 18.2 dB and the supply current 18.7 mA.

Sizing
------

Sizes come from the gm/ID tables that ``make tables`` sweeps for nfet_01v8 and
pfet_01v8 at L = 0.15, 0.3, 0.5 and 1 um at each corner (``scripts/tables.py``,
which also gives fT, gm ro, the thermal noise factor and the flicker-to-thermal
ratio at 40 MHz). Two facts of the kit shaped the design:

- nfet_01v8 has a thermal noise factor of 1.3 to 2 and, at L = 0.15 um, drain
  flicker noise three to five times its thermal noise at 40 MHz. M1 is
  therefore at L = 0.5 um (flicker 0.7 times thermal) and M5 at 0.3 um, and
  the PMOS M4 carries the larger share of the CS transconductance.
- pfet_01v8 at L = 0.15 um has gm ro of only about 8, so M4's output
  resistance shunts RL2. RL2 is 100 ohm a side to reach A = 5.

Each coupling capacitor is about five times the gate load it drives, Miller
included (C1 = 8 pF, C4 = 12 pF, C5 = 2 pF, C2 = 0.5 pF), with the bottom plate
on the driving side. The gate bias resistors are res_high_po of 150 kohm (RB1,
RB2, RB4) and 500 kohm (RB5).

Common mode and bias
--------------------

No amplifier sets a common mode. The RL2 centre feeds the M4 gates through
RB4, so the CS stage biases itself at csp = vdd - Vsg4. M6 is DC-coupled to
csn and mirrors M4 at about half its width. The Rout centre feeds the M5 gates
through RB5, so the outputs sit at Vgs5. Both centres are decoupled by about
60 pF of MOS capacitance.

lna_bias is a constant-gm core (a 1:4 NMOS pair with a 1.75 kohm res_high_po),
so every gm is a multiple of 1/Rbias and A is a ratio of like resistors. The
core draws 50 uA at tt and falls to 32 uA at slow_cold, where the higher
mobility gives the same gm at less current. vb_cs comes from a 1/50 replica
of M1 under a replica of M3, vb_cg from a 1/8 replica of M2, and vb_casc from
a replica of M3 over 0.37 V. A start-up branch pulls the PMOS gates down while
the NMOS gate is low and draws only leakage once the core runs. lna_bias also
holds the damped vdd decoupling (10 ohm with about 110 pF).

Power-down
----------

While en is low, lna_bias pulls vb_cs, vb_cg and vb_casc to vss and turns its
core off, and a PMOS switch in lna_cs pulls the RL2 centre to vdd. M4 then has
no gate drive, csp and csn sit at vdd so M6 is off, and M5 has no current to
sink. The supply current is 0.07 uA or less at every corner.

When en rises, vb_cs rises through 100 kohm and 10 pF, so M1 turns on slower
than the M4 loop can follow and csp never falls far below its working level.
The M2 gate stays within 26 mV of its source, and the supply current settles
within 29 us at every corner.
