pigwide LNA datasheet
=====================

pigwide is an inductorless, fully differential, noise-cancelling low-noise
amplifier for the RF input of a terrestrial and cable TV tuner on SKY130. It
covers 40 MHz to 1 GHz from a 75 ohm source through an external balun and
drives the tuner's mixer directly. It runs from one 1.62 to 1.98 V supply
and needs no inductor, no trim and no clock.

Each half is a common-gate stage for the input match and a common-source
stage for the gain. The common-gate gate is driven through a MIM capacitor
from its own half's common-source output, which carries -A times the pin
voltage, so the common-gate device's transconductance is boosted by 1 + A and
a 37.5 ohm match needs only about 4 mS. The output stage sums each half's
common-gate drain with the opposite half's common-source output, which
cancels the common-gate device's noise. A constant-gm bias block sets every
transconductance as a multiple of one resistor, so the gain holds over
process, supply and temperature.

Block diagram
-------------

::

     75 ohm  balun
     source -)||(-- inp --+--> lna_cg  M2+ with RL1 ------------ cgp --> M5+ --+
             )||(         |       ^ gate through C2                             +--> outp   (lna_out)
       centre tap to vss  |       |                              csn --> M6+ --+
                          +--> lna_cs  M1+, M4+ over M3+, RL2 -- csp --> M6- of outn
                    inn -- the other half, a mirror image, gives cgn, csn and outn
                    en ---> lna_bias  constant gm, start-up --> vb_cg, vb_cs, vb_casc

lna_cg, lna_cs, lna_out and lna_shunt form the core cell lna_core. lna_shunt
is an active shunt that holds the common-source pair's common mode, so that
the supply pin is a positive conductance at every frequency. The bias block
lna_bias also holds the damped supply decoupling (about 10 ohm in series with
110 pF).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - Common-gate sources, 37.5 ohm each in differential mode. They need a
       DC path to vss (the balun's centre tap), which returns about 0.4 mA
       from each pin.
   * - outp, outn
     - output
     - To the mixer, DC about 0.86 V at tt. Each must be AC-coupled. The
       specification's load is 0.5 pF and 2 kohm a side.
   * - en
     - input
     - 1.8 V CMOS level. High turns the LNA on, low leaves leakage only.
       Each time en switches, the bias block's start-up node is driven
       outside the rails for some tens of nanoseconds, and its start-up
       devices then see more than 2.0 V.
   * - gain_low
     - input
     - 1.8 V CMOS level. High takes 6 dB off the gain, low (or tied to vss)
       is full gain. It drives two inverters inside the IP.
   * - vdd
     - supply
     - 1.62 to 1.98 V.
   * - vss
     - ground
     -

en and gain_low are static pins, driven by the SoC's control registers. The IP holds no
logic, register or clock, so it has no logic testbench, synthesis flow or
logic fault.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Source
     - 75 ohm differential through a balun with its centre tap to vss (the
       testbenches use a 2 uH primary and two 0.5 uH secondary halves, coupling
       0.9999, winding Q of 200 at 40 MHz)
   * - Load
     - 0.5 pF and 2 kohm (AC-coupled) on each output
   * - Supply network
     - any passive network with no resonance of over 30 ohm from 10 kHz to
       300 kHz (see Supply below)
   * - Pad and ESD on each input pin
     - up to 0.4 pF to vss (the SoC's bond pad and ESD devices, which are not
       part of the IP); every row below holds with it as at bare pins, except
       the low-gain NF, which misses its own 5.0 dB at bare pins too (rows
       ending in _pad, and Pad below)

Performance
-----------

Every figure below is from one run of ``make signoff`` on commit c6af648 over the five corners
of the specification (tt, slow_hot, slow_cold, fast_cold and fast_hot), on the
whole LNA drawn and extracted (capacitance only) unless the table says
otherwise. "model" marks a figure of the Python model, whose parameters come
from simulations of the extracted netlist at the same corner. Rows with a
sample count are the fixed-seed mismatch run at tt. The limits of rows named in
the specification are the specification's, and the others are the design's own.

.. include:: datasheet_rows.rst

The bias holds every transconductance rather than every current, so the
supply current follows the mobility. The supply power in full gain is highest
at fast_cold (43.6 mW) and lowest at slow_cold (18.6 mW), from the function
bench. The specification sets the 36 mW limit at tt alone, and the supply
feed should be sized for the fast corners.

Gain and NF at each corner are in the first figure below, and the differential
S11 in the second, from the ac, noise and sparam benches on the extracted LNA.

.. image:: gain_nf_corners.png

.. image:: s11_corners.png

Supply
------

The real part of the supply pin's admittance is positive from 1 MHz to 5 GHz
at every corner, +27.3 mS at least (fast_cold), and +26.5 mS at least in each
of 30 mismatch samples at tt. From about 15 kHz to 300 kHz, where the M4 bias
loop and the shunt hand the common mode over to each other, it is negative at
four of the five corners. It is lowest near 50 kHz: -19.4 mS at fast_cold,
-16.4 mS at tt, -7.9 mS at slow_cold and -7.2 mS at slow_hot, while fast_hot
stays at +0.9 mS or more (supply bench from 1 kHz, whole LNA extracted). At
10 kHz it is positive again at every corner.

The inverse of -19.4 mS is 52 ohm, so a supply network must keep its
impedance well under that from 10 kHz to 300 kHz, and we ask for 30 ohm. An
ordinary regulator output with its decoupling meets this. An LC filter does
not when it resonates in that band with some Q: 10 uH with 1 uF resonates at
50 kHz with 3.2 ohm of characteristic impedance, about 95 ohm at a Q of 30,
and would oscillate with the LNA at fast_cold. Damp such a filter (a series
resistor of about 3 ohm with its capacitor brings its Q near 1), or move its
resonance above 300 kHz. This rule comes from the AC figures, and no
transient was run with such a filter. The figure below is from the supply
bench on the extracted LNA at every corner (``make plots``).

.. image:: supply_corners.png

These supply networks were also run in transient. Each kicks vdd with 1 pC and
the input with 0.1 pC and reads the outputs over the last 100 ns of 600 ns.

.. list-table::
   :header-rows: 1

   * - Feed
     - Bench
     - Ringing, worst of five corners
   * - 1 nH, 0.2 ohm
     - kick
     - 0.0090 mV (slow_hot)
   * - 10 nH, 0.5 ohm
     - kick_feed
     - 0.0041 mV (fast_hot)
   * - 100 nH, 1 ohm
     - kick_feed100
     - 0.0047 mV (fast_hot)

These figures hold at the five corners. At the crossings of the
specification's ranges run by ``make crossings`` (commits a288329 and fb0eba5, whole LNA
extracted), one case breaks them: with fast devices at 1.98 V and resistors and
capacitors at their high corner, the real part is negative from about 3 to
60 MHz, -33.8 mS at 85 C and -12.5 mS at -40 C, and the 100 nH feed rings at
876 and 900 mV, so the LNA oscillates there with that feed. The other seven
crossings are positive, +9.7 mS at least (fs, 1.62 V, 85 C). This case is
open (Open items below).

Pad
---

In the SoC each input pin carries the pad ring's bond pad and ESD devices.
The IP's budget for them is 0.4 pF a pin to vss, and rows ending in ``_pad``
in the table above hold the specification's limits with it at every corner.
The gain and bandwidth rows are taken from the pin voltage, as the
specification defines them, so the pad does not move them; NF, S11 and K are
referred to the source and do move. The table below compares the two at the
corner where each is worst (make signoff run named above).

.. include:: datasheet_pad.rst

Gain step
---------

gain_low high turns off a switched segment of each output device (8 of its
14 fingers), which takes 6 dB off the gain and leaves the match, the noise
cancellation and the output common mode as they are. The rows of the
performance table that name low gain, the step or the gain change are the
design's own, and every full-gain row keeps its limit. Each low-gain bench
runs both modes, and the figures below are from the same run of
``make signoff`` on the whole LNA extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at 500 MHz (dB)
     - Low-gain NF, 40 MHz to 1 GHz (dB)
     - Power, full and low gain (mW)
     - Common-mode excursion after a change (mV)
   * - tt
     - 6.10
     - 4.16
     - 34.9, 30.2
     - 32
   * - slow_hot
     - 6.28
     - 5.12
     - 27.2, 24.2
     - 32
   * - slow_cold
     - 6.32
     - 3.70
     - 18.6, 16.5
     - 47
   * - fast_cold
     - 5.82
     - 3.74
     - 43.6, 36.4
     - 34
   * - fast_hot
     - 5.95
     - 5.22
     - 42.9, 37.4
     - 31

The low-gain NF misses its 5.0 dB target at slow_hot (at 1 GHz) and at
fast_hot (at 40 MHz), where halving the output stage's transconductance
raises its noise terms most. IIP3 in low gain is -8.2 dBm at tt against
-7.9 dBm in full gain. One microsecond after gain_low changes, either way,
the gain is within 0.03 dB of its settled value at every corner, and the
outputs' common mode, averaged over a period of the tone, has moved by 47 mV
at most. With en low the supply current is leakage only whatever gain_low is
(2.3 uA at fast_hot with gain_low high, off_low bench).

.. image:: gain_step_corners.png

Linearity over frequency and level
----------------------------------

IIP3 is held to the specification only at tt for tones at 450 and 460 MHz.
The sweeps below cover every corner and the band. They take too long for CI
and are made by ``make sweeps``, which writes the table. They were run again
on the design with the shunt and the gain step, in full gain, and their IIP3
at tt and 450 MHz (-7.88 dBm) agrees with the sign-off run's (-7.9 dBm).

IIP3 is lowest at slow_cold, where it falls under the -12 dBm of the
specification's tt row at every tone (-14.1 dBm at 100 MHz, -13.1 dBm at
450 MHz and -12.6 dBm at 900 MHz). There
the bias draws the least current for the same transconductance, 11.5 mA in
all against 19.6 mA at tt, so every device runs at a smaller overdrive. A
system that needs -12 dBm over temperature must allow for this.

.. include:: linearity.rst

Model
-----

``pigwide/model.py`` gives the gain, noise factor and cancellation residual
from the design's equations (the design notes, Model). Its parameters come
from operating-point, AC and noise runs of the extracted netlist at each
corner, made by the model bench. At 500 MHz its NF is within 0.13 dB of
``.noise`` at every corner in full gain and within 0.11 dB in low gain
(model_nf and model_nf_low in the table above). Against the noise
bench's curves (compared before the shunt was added) it is within 0.17 dB
from 40 to 500 MHz at every corner, and
reads 0.04 to 0.39 dB high at 1 GHz (worst at slow_hot), because it takes the
node admittances at 500 MHz as a conductance and a capacitance.

The first figure below sweeps RL1 against A Rs at tt. The model's NF at
500 MHz follows the simulated points within 0.032 dB. The second compares the
LNA with the usual common-gate, common-source LNA of the same supply current,
in which M2 alone must match the source (gm2 = 1/Rs, 2.5 mA a side against
0.36 mA here) and the common-source pair keeps about two thirds of its
current. At 500 MHz the model gives the unboosted LNA 4.13 dB against 2.95 dB
at tt (``make plots``).

.. image:: model_balance.png

.. image:: model_boost.png

Layout
------

The whole LNA is drawn. The core and the bias block are each drawn by a
script with the kit's Magic device generators, and the top cell joins them
with the bias lines, the two self-bias loops, the supply straps and the pins.
The whole LNA is 560 by 507 um (284,100 um2, lna.area_um2), of which the core
is 551 by 334 um (184,200 um2, with the shunt inside the same outline) and the
bias block 335 by 131 um (44,000 um2).
Each of the three cells passes Magic and KLayout DRC with no error and netgen
LVS (``signoff/lna_top.toml``, ``signoff/lna_core.toml`` and
``signoff/lna_bias.toml``). The pins are labelled on the top cell's metal:
inp and inn on met3 at its left and right edges, outp, outn and vdd on met5
(outp and outn at its top edge), en and vss on met3 below the core, and
gain_low on met4 below the core.

.. image:: layout_lna.png

Open items
----------

These figures are open and listed in ``signoff/pending``:

- The supply conductance is negative from about 15 kHz to 300 kHz (-19.4 mS
  near 50 kHz, fast_cold), outside the 1 MHz to 5 GHz of its row.
- NF at tt misses the 3.0 dB stretch row, and the common-mode conversion
  misses the -30 dB stretch row.
- The low-gain NF misses its 5.0 dB target at slow_hot and fast_hot, and
  with the pad too.
- With 0.4 pF of pad, NF at slow_hot and 1 GHz meets the 4.5 dB row but not
  the 4.3 dB that the design budgets for the pad.
- At the crossing of fast devices, 1.98 V and high resistors and capacitors
  the supply conductance is negative from about 3 to 60 MHz, and a 100 nH
  feed makes the LNA oscillate (Supply above).
