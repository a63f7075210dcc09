Design failures
===============

Each failure met while bringing up the LNA, with its cause and fix.

Coupling capacitor C1 at half its value
---------------------------------------

The first ac run gave a pin-to-gate ratio of 0.77 for M1, where 0.9 was expected.
C1 had been drawn as 45 um by 45 um, which is 4 pF at the kit's 2 fF/um2 and not
the intended 8 pF. C1 is now 63 um by 63 um and the ratio is 0.84 at 500 MHz
(ac bench, tt).

No model for a 1150 um PMOS
---------------------------

ngspice stopped with "could not find a valid modelname" once M4 grew to
1150 um. The kit's pfet_01v8 bins end near a total width of 1000 um. M4 is now
two parallel instances of 580 um in each half.

Common-source gain of 2.9 instead of 5
--------------------------------------

With RL2 = 55 ohm, A came out at 2.85. M4 at L = 0.15 um has gm ro of only
about 8, so its output resistance (about 170 ohm) shunts RL2. RL2 was raised to
100 ohm a side and A is now 5.0 at 500 MHz (ac bench, tt).

Source resistor not at 290 K in the noise bench
-----------------------------------------------

With ``temp=16.85`` on the 75 ohm source, a lone 75 ohm source into a 75 ohm
load read NF = 3.40 dB instead of 3.01 dB. ngspice 45 sets the resistance from
that instance temperature but takes the noise temperature as TNOM plus the
given value, which is 317 K. The noise deck now sets the source's ``dtemp`` to
16.85 C less the circuit temperature after an operating point, and
``tests/test_source_temperature.py`` checks the bench's own setting at -40,
27 and 85 C.

Start-up of 60 to 80 us
-----------------------

The first whole-LNA start-up bench settled in 58 to 81 us against the 50 us
limit (sign-off run of the four corners). vb_cs was ramped through 400 kohm and
10 pF, and M1's gate followed through a further 500 kohm and 9 pF. Because M1's
current is exponential in vb_cs near threshold, reaching 5% of the final
current takes four to five of those time constants. The ramp resistor is now
100 kohm and RB1 and RB4 are 150 kohm.

Bias start-up latch that never started
--------------------------------------

The first start-up circuit of lna_bias was a latch with no static current. On
both supply ramps, leakage through the wide PMOS mirror set it to its done
state while vdd was still low, so the core stayed at zero current. It was
replaced by a static sense of the NMOS gate, which pulls the PMOS gates down
while that gate is low.

Start-up stalled at slow_cold
-----------------------------

The second start-up injected current from vdd into the NMOS gate through a
device whose gate sat on the PMOS gate line. At slow_cold the high threshold of
the long pfet_01v8 left too little voltage between the two lines, and the core
crept up at nA currents. The start-up now pulls the PMOS gate line to vss
instead.

Start-up branch leaking while the core runs
-------------------------------------------

The sense pull-up leaked 46 nA at fast_cold with the core running. A series
PMOS gated by vb_casc now cuts it to 5.5 nA (bias block bench, fast_cold).

M1 replica off at the real drain voltage
----------------------------------------

A plain diode-connected M1 replica sets the gate voltage at a drain voltage
near 0.85 V, while M1 works at 0.3 V, so M1 carried 4.5 mA instead of 5 mA.
The replica now sits under a replica of the cascode M3, which holds its drain
where M1's is.

MOS capacitor longer than the model bins
----------------------------------------

An nfet_01v8 capacitor at L = 30 um stopped ngspice with "could not find a
valid modelname". The kit's bins end at L = 20 um, so the bias capacitors use
L = 20 um or less.

Device voltage row at the supply's own value
--------------------------------------------

The own row on the largest gate voltage in start-up was first written with a
1.98 V limit. At fast_cold it read 1.98012 V, which is the full 1.98 V supply
across M2 while en is low plus the ringing of the 1 nH feed after the 100 ns
ramp, not a gate pushed outside the rails. The row was set to 2.0 V before it
first passed, and its text says why.

NF over the limit at fast_hot
-----------------------------

At ff, 1.62 V and 85 C the noise figure was 4.67 dB at 40 MHz against the
4.5 dB limit (noise bench, schematic). A had fallen to 3.99 there, against 5.0
at tt and 5.76 at slow_cold. The constant-gm bias raises the M1 current by
38% at fast_hot to hold gm, and M4 at L = 0.15 um then has an output resistance
of about 80 ohm, which shunts RL2 (about 120 ohm at tt and 170 ohm at
slow_cold). M4 is now at L = 0.18 um, M1 is 600 um wide for more gm at the same
current, and RL1 and RL2 were raised by about 15%. A now spans 6.4 to 8.2 over
the five corners and the worst NF is 4.14 dB, at slow_hot (ac and noise
benches, schematic).

Output current of 6.3 mA after M4 was lengthened
------------------------------------------------

M6 mirrors M4 through csn, so its current follows M4's gate voltage. With M4
at L = 0.18 um and M6 still 480 um at L = 0.15 um, M6 carried 6.3 mA a side and
the LNA drew 47 mW at tt. Lengthening M6 to match cost 8% of f_high at
slow_hot, because its gate load sits on csn. M6 stays at L = 0.15 um and is now
216 um wide, for 3.1 mA at tt and 1.6 to 4.2 mA over the five corners (op
bench).

Supply pin ringing with a 10 nH feed
------------------------------------

With a 10 nH, 0.5 ohm feed the LNA oscillated in common mode near 280 MHz,
0.9 V peak to peak on each output at tt. The real part of the supply admittance
was about -0.2 S from 1 MHz to 300 MHz. Supply ripple moves csp and csn
together by A4 = gm4 RL2 times the ripple (the M4 gates are held by C4 to the
grounded pins), and M6, whose source is vdd and gate is csn, then draws less
current as vdd rises. With the RL2 centre decoupled to vdd, M4's extra current
circulated through that decoupling and never reached the pin. The RL2 centre is
now decoupled to vss and the Rout centre to vdd, so that M4's current from the
ripple is drawn from the pin and only M5's current reaches it through the
output stage at RF. The 10 nH ringing is now a few microvolts at every corner.

Negative supply conductance below 50 MHz
----------------------------------------

Below the corner of the RL2 centre decoupling (about 50 MHz) the centre follows
csp, so the common-mode load of the CS pair is M4's output resistance, and csn
moves by more than ten times the ripple at 6 MHz. The output stage then draws
-0.50 S from the pin at 6 MHz at tt, against +0.10 S for the CG pair and
+0.02 S for the CS pair. Three further attempts did not bring the real part
of the supply admittance to zero or above:

- A series resistor of 6 ohm from the pin to the core's supply. A negative
  conductance behind a resistor larger than its inverse makes the inner node
  unstable once the pin is decoupled, and the core oscillated at 75 mV on each
  output with the 10 nH feed.
- RB4 at 15 kohm instead of 150 kohm, so that the M4 bias loop is ten times
  faster. The lowest real part stayed at -0.39 S, and NF at 40 MHz rose by
  0.07 dB.
- Twice the RL2 centre decoupling (about 120 pF). The lowest real part went
  from -0.38 S to -0.34 S.

The row was left open after these attempts. The active shunt at the RL2
centre described in the design notes (Supply port) closed it, after the
failures below.

f_high below the limit after extraction
---------------------------------------

The first extraction of the drawn core gave f_high = 1.16 GHz at slow_hot
against the 1.2 GHz limit, with NF 4.45 dB at 1 GHz and 0.89 dB of gain
droop from 35 MHz to 500 MHz (ac and noise benches on the extracted core).
The schematic had 1.38 GHz. Lumped capacitors added to the schematic showed
that the CS outputs (csp, csn, about 250 fF of wiring each, mostly inside M4)
and the CG drains with the M5 gates behind C5 (about 100 fF) cost about 8%
each. Three steps, each run on the extracted core at slow_hot:

- M5 at L = 0.25 um and 108 um wide instead of 0.3 um and 130 um, which lowers
  the load that C5 reflects onto cgp: 1.21 GHz, NF 4.44 dB.
- M5 and RB5 moved beside C5 in the layout, and shorter signal tracks:
  1.24 GHz, NF 4.43 dB.
- A 0.8 pF MIM from each CG drain to the opposite CS output, which carries the
  same signal from a lower impedance, with RL2 lowered to 185 ohm a unit:
  1.35 GHz, NF 4.28 dB.

Lowering RL1 to 210 ohm was tried too. It gave 1.26 GHz but NF 4.51 dB, and
was not kept.

Transient benches of an hour on the extracted core
--------------------------------------------------

On the extracted core the kick bench took 26 minutes a corner and the IIP3
bench 19 minutes, with the machine loaded by the other corners. Magic extracts
every gate stripe as a device, and the 60 pF centre decouplings alone were
700 devices of 20 um by 1 um. They are now 4 instances of 576 um at L = 3 um
a node with 24 um stripes, 192 devices in all for the same capacitance, and
the kick bench runs two shorter transients (600 ns at a 20 ps step) in two
benches. The slowest bench (IIP3) now takes 9 minutes at tt.

A first try with 40 um stripes at L = 2 um failed Magic's latch-up rules
(LU.2 and LU.3, 48 places each), because the middle of a 40 um stripe lies
more than 15 um from the tie ring. The 24 um stripes keep every diffusion
within it (sign-off run of ``signoff/lna_core.toml``).

Model NF 0.8 dB above the simulator
-----------------------------------

The first cut of the model read 3.71 dB at 500 MHz (tt) against 2.93 dB from
``.noise``, with M1's term at 0.65 where the simulator's device shares gave
0.35. Three causes, found one at a time against the simulator's noise
contributions grouped by device (model bench, extracted core, tt):

- The admittance of M1's drain node was taken from M3's source current without
  M3's gds times csp, which is large because csp carries A times the pin. The
  node came out as a negative conductance and the cascode passed 1.7 times
  M1's noise. With that term the cascode passes 0.97 and NF read 3.15 dB.
- CX had been folded into the admittances of cgp and csp, which holds for the
  signal but not for a noise current at either node. CX is now its own element
  between cgp and the opposite CS output, and RL1's and M2's terms came down
  to the simulator's (3.13 dB).
- The M1 and M4 gates follow csp through their gate-drain capacitance, a
  negative feedback of about 1.1 mS on csp that the signal alone does not show.
  With it the terms at csp agree and the error is 0.006 dB at tt and 0.11 dB or
  less at every corner.

Top cell: a sliver of met5
--------------------------

The first top cell failed DRC in Magic and KLayout at one place (met5.1, width
under 1.6 um), where the m5 route from vb4 met the via onto cmcs 0.11 um short
of the via's own m5 enclosure. The route now runs 0.4 um past the via
(``signoff/lna_top.toml``).

Bias block: three DRC rules in the first drawing
------------------------------------------------

The first drawing of lna_bias failed Magic's rules in three places: n-well
spacing between two PMOS tie rings (nwell.2a), minimum met1 area on the small
gate contacts at the bottom of some devices (m1.6), and the generator's
0.5 um res_high_po, which P+poly.1a refuses. The rings and contacts were
redrawn, and the decoupling's series resistors are now 0.52 um long, which
raises the damping resistance by about 1%. A second try drew xrcasc as two
stripes, whose extra contact heads raised vb_casc by 27 mV at tt, so it is one
16 um stripe as in the schematic (``signoff/lna_bias.toml``).

IIP3 under -12 dBm at slow_cold
-------------------------------

The linearity sweeps (``make sweeps``, whole LNA extracted) give an IIP3 of
-13.2 dBm at 100 MHz and -11.9 dBm at 450 MHz at slow_cold, against -6.6 dBm
at tt. The constant-gm bias holds each transconductance, so at -40 C, where
the mobility is highest, it does so at the least current (11.5 mA in all
against 19.6 mA at tt) and every device has less overdrive. The specification
sets IIP3 at tt alone, so nothing was changed, and the datasheet gives the
figure at every corner.

P1dB 3 dB low with a short settle
---------------------------------

The first compression bench settled 200 ns after each reset before its window.
The gain kept recovering for about a microsecond while the gate bias lines
followed the rectified signal (2.5 dB between 0.2 and 1.5 us at -8 dBm), and
the input P1dB came out about 3 dB low. Each level now settles for 1 us
(``bench/sweep_p1db.sp``, schematic, tt).

Shunt amplifier without headroom when its gate was self-biased
--------------------------------------------------------------

The first shunt amplifier took its gate bias from its own drain through a
resistor. Its source is the RL2 centre (0.82 V at tt), so with body effect the
gate and drain sat at 1.69 V at tt and 1.87 V at fast_cold, and the PMOS load
was in triode (0.06 V under its saturation voltage). Only vdd - Vsg4, about
1 V, is left above the centre for the amplifier and its load. A divider from
the drain to vdd lowered the drain by 0.2 V and gave both devices 0.2 V or
more at every corner (op runs of the schematic at five corners).

Shunt loop ringing on the undamped decoupling
---------------------------------------------

With the centre decoupled by 60 pF and nothing else, the shunt's gain had
rolled off by the time the loop crossed over on that capacitance, and the
upper crossing had 20 to 31 degrees of margin (loops bench, schematic, every
corner). An ideal shunt of that shape in a held-node run gave a supply
conductance of -50 to -150 mS near 130 MHz, where the shunt's inductive
roll-off resonates with the decoupling. 10 ohm in series with the decoupling
and the accumulation-mode PMOS of the review's S2 raised the margin to 63 to
75 degrees.

Shunt corner multiplied by its own bias loop
--------------------------------------------

A later amplifier set its gate from its drain through 500 kohm and 28 pF (an
11 kHz corner), with 0.75 uA through the resistor for the level shift. That DC loop has the amplifier's gain of about 30, so the
amplifier's own lower corner moved to about 330 kHz, beside the M4 loop's
crossover. The M4 loop's margin fell to -29 to +29 degrees and the shunt
loop's lower crossing to -28 to +29 degrees (loops bench, schematic). The
amplifier's gate now comes from a replica on the same source through the same
filter, outside any loop, and the DC level of its drain is set by a PMOS
source carrying most of its current and a 10 kohm resistor carrying the rest.
Both margins are now above 60 degrees at every corner.

Shunt corner beside the M4 loop's crossover
-------------------------------------------

With the sink's gate biased through 150 kohm and coupled by 1.5 pF (a corner
near 620 kHz), the shunt took over the centre just where the M4 loop crossed
unity, and both loops had 28 to 36 degrees of margin. The M4 branch behaves as
a resistance with an inductance above its 70 kHz corner, and the shunt as a
resistance with a series capacitance below its own, so the two resonate when
the shunt comes in late. 500 kohm and 3 pF put the shunt's corner near
100 kHz, and the M4 loop now crosses near 30 kHz with 63 degrees or more.

Core layout with the shunt: met4 spacing at the sense join
----------------------------------------------------------

The first drawing of the shunt failed Magic's met4.5b and KLayout's m4.5ab in
one place. The 4.3 um wide cmcs pad for the top cell's sense join lay 0.35 um
from the g1p channel, and met4 wider than 3 um needs 0.4 um. The pad's edge now
lies 0.45 um from the channel (``signoff/lna_core.toml``).

Supply conductance negative below 300 kHz
-----------------------------------------

With the supply bench started at 1 kHz, the real part of the supply admittance
is negative near 50 kHz at every corner, from about 15 kHz to 300 kHz at
fast_cold and tt. Its lowest is -25.4 mS at fast_cold, -21.6 mS at tt, -11.7
and -11.0 mS at the slow corners and -2.1 mS at fast_hot (supply bench, whole
LNA extracted). A board filter of
a few microhenries and a microfarad, resonating there with a Q of 30, has a
resonant impedance of 50 to 100 ohm, more than the 39 ohm that -25.4 mS
stands, and would oscillate with it.

Held-node runs (the design notes, Supply port) traced it to the RL2 centre
being held while the M4 gates sit at the pins' potential. Below the RB4 and C4
corner the M4 gates follow the centre, and above it C4 holds them to the pins,
so wherever the shunt holds the centre, a ripple v drives gm4 v into csp and
csn, which rise by about 4.6 v at 10 kHz. M6 then loses current, and below
its crossover (about 0.8 MHz) the M5 loop makes M5 follow, so that current
leaves the pin. With the centre held by 1 mF from 1 kHz up, the conductance is
-4.7 to -6.0 mS at tt and -7.6 to -8.7 mS at fast_cold from 1 kHz to 50 kHz.
No placement of the shunt's corner can therefore bring those two corners to
0 S, and today's placement adds a resonance of the M4 branch (a resistance
with an inductance above its corner) with the shunt (a resistance with a
series capacitance below its corner) near 50 kHz.

These attempts were each run on the schematic with the supply and loops
benches at tt and fast_cold (today's design gives -21.9 and -25.5 mS there on
the schematic), and none was kept:

- The shunt's lower corner ten times lower, XRBS and XRCG at 5 Mohm (5.4 mm
  each): -10.2 and -11.2 mS, lowest from 10 kHz to 50 kHz. The M4 loop then
  crosses at 3.3 kHz with 93 degrees or more, and the shunt loop keeps
  72 degrees. XRBS alone at 5 Mohm gave -10.9 and -12.2 mS.
- The M4 loop ten times faster, RB4 at 15 kohm (a corner near 700 kHz):
  -7.9 and -10.0 mS, with 92 degrees or more on the M4 loop. NF at 40 MHz rose
  by 0.07 dB at tt (3.35 to 3.42 dB, now the highest of the band there) and
  0.06 dB at slow_hot (noise bench, schematic). With XRBS at 100 kohm as well,
  so that the shunt's corner stays under the faster loop's, the dip moved to
  200 kHz and reached -12.3 and -14.0 mS. With the shunt's corner ten times
  lower instead, it came to -5.6 and -7.3 mS, close to the held centre's.
- The M4 gates biased from the centre through an RC filter returned to vdd
  (5 Mohm or 0.5 Mohm with 26 or 77 pF of PMOS capacitance), so that they
  follow vdd above the filter's corner (0.4 to 12 kHz). The filter's pole, the
  RB4 and C4 pole and the shunt's series capacitance left the M4 loop with -8
  to +11 degrees and the shunt's lower crossing with -8 to +9, so none of the
  four filters is stable, whatever the AC conductance shows.
- The shunt amplifier's PMOS load given a gate line filtered to vss (500 kohm
  and 28 pF), so that a rising vdd pushes more current into x and the shunt
  pulls the centre below vss. It raised the lowest conductance from 1 MHz to
  5 GHz from +20.7 to +27.6 mS at tt and from +14.4 to +23.4 mS at fast_cold,
  and 200 kHz from -8.3 to +0.2 mS at tt, but the dip near 50 kHz went to
  -25.4 and -30.5 mS, because there the M4 gates follow the centre down and
  M4 injects more. With the shunt's corner ten times lower it gave -8.8 and
  -11.7 mS.

Holding the M5 gates made the conductance +39 mS or more from 30 kHz to
300 kHz (held bench, tt and fast_cold), so the next place to look is the
output stage, whose M5 loop carries M6's lost current to the pin. The row
``supply_conductance_low_frequencies`` stays in ``signoff/pending`` with the
figures above.

Benches that ran only on the extraction
---------------------------------------

The ac bench probed the M1 and M4 gates as ``xlna.xcore.xcs_g1p``, the flat
name of the extraction, so on the schematic (``signoff sim ... --schematic``)
it stopped with "no writable vector found". The model bench traced only a flat
netlist and failed on the schematic with "0 nets for M1's gate". The ac bench
now probes ``xlna.xcore.xcs.g1p``, the schematic's name, which signoff maps
onto the extraction, and the model bench expands the schematic's
subcircuits before it traces the nets.

Gain step: switches sized from the saturated gm
-----------------------------------------------

The first source switches were sized with 1/gm from the gm/ID tables (taken
at 0.6 V across the device) as their on-resistance. At slow_cold the op gave
Ron gm of 0.015 for the NMOS and 0.034 for the PMOS against 0.05 for both, so
the NMOS was three times too large and the two degenerated their segments
unequally (op bench, schematic). The tables now also give the on-resistance at
zero drain voltage (``ron_ohm_um``), which agrees with the op within 1%.

Gain step: NMOS switch above its Ron gm at 85 C
-----------------------------------------------

Sized at slow_cold, the NMOS switch gave Ron gm of 0.073 at fast_hot and 0.059
at slow_hot, since its on-resistance rises with temperature while the
constant-gm bias holds its segment's gm. The PMOS stayed at 0.04 at every
corner. The NMOS switch is now sized at the hot corners, 0.047 at worst
(op bench, schematic).

Gain step: low-gain NF over 5.0 dB
----------------------------------

The plan expected about 4.97 dB of low-gain NF at slow_hot and 1 GHz. On the
whole LNA extracted it is 5.10 dB there and 5.21 dB at fast_hot and 40 MHz,
where the flicker noise of the remaining M5 segment is doubled. Three
attempts were run on the extraction (noise bench with gain_low high, ac bench
in full gain, at slow_hot and fast_hot), each with no extra current:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Low-gain NF, slow_hot / fast_hot (dB)
     - Full-gain NF, slow_hot (dB)
     - f_high, slow_hot (GHz)
     - Peaking, slow_hot (dB)
   * - Rout 40 ohm, M5 108 um
     - 5.33 / 5.41
     - 4.35
     - 1.35
     - 0.78
   * - Rout 60 ohm, M5 108 um (kept)
     - 5.10 / 5.21
     - 4.29
     - 1.28
     - 0.86
   * - Rout 60 ohm, M5 126 um at the same current
     - 5.07 / 5.14
     - 4.28
     - 1.26
     - 0.93

A wider M5 lowers the Rout and M6 terms a little but loads cgp, and its
peaking leaves 0.07 dB to the limit, so it was not kept. On the schematic,
with an earlier split of 8 and 10 fingers, Rout at 60 ohm with M5 at 144 um
or at 126 um and L = 0.3 um, and Rout at 72 ohm alone each brought fast_hot
to 4.98 to 5.09 dB, but with f_high of 1.48 to 1.52 GHz at slow_hot on the
schematic, which extraction lowers by about 17%. The target stays open in
``signoff/pending``.

Gain step layout: shunt row over RL1's vdd track
------------------------------------------------

With M6 at 15.4 um fingers instead of 18 um its row was 2.6 um lower, and so
were RL2 and RL1 above it. The strip between the Rout centre decoupling and
RL1's vdd track then no longer held the shunt's rows, and the layout script
stopped at "the shunt's XMC row reaches RL1's vdd track". The M6 and M5 rows
now keep the heights of their earlier fingers, so nothing above them moves.

Gain change: output common mode jumps by 210 mV
-----------------------------------------------

With the gain step as first drawn, the output common mode of the gain_change
bench moved by 210 mV after gain_low fell and by 115 to 120 mV after it rose,
against 50 mV (210.2 mV on the schematic and 210.9 mV on the whole LNA
extracted, tt). There were two causes. The switches were driven weakly (the
PMOS switches straight from the pin through the SoC's 1 kohm, the NMOS
switches from a 4 um inverter), so the two switched segments turned off or
on nanoseconds apart, and their current difference charged the Rout centre
decoupling. And when XS5 switches, s5p and s5n move by up to 0.62 V and kick
the M5 gates by 8 to 11 mV through the segment's gate-source capacitance,
which RB5 lets recover only over about a microsecond.

The switches now have strong drivers, and a MIM from gain_low_b to each M5
gate puts the kicked charge back (the design notes, Gain step). The runs on
the way, each the worst of the two directions of the gain_change bench:

.. list-table::
   :header-rows: 1

   * - Design
     - Netlist
     - Excursion (mV)
   * - 4 um inverter, PMOS switches from the pin
     - schematic and extracted, tt
     - 210.2 and 210.9
   * - strong drivers with a 2 and 1 um small inverter, no MIM
     - schematic, tt
     - 72.7
   * - the same with MIMs of 1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 3.0 and 3.4 um
     - schematic, tt
     - 44.5, 37.7, 30.2, 30.1, 32.3, 34.7, 40.0, 53.7
   * - the same with 2.2 um MIMs
     - schematic, five corners
     - 26.2 (fast_cold) to 43.9 (fast_hot)
   * - the same with 2.2 um MIMs
     - extracted, tt and slow_hot
     - 46.7 and 50.9
   * - the same with 2.0 um MIMs
     - extracted, five corners
     - 43.5 (fast_cold) to 54.7 (fast_hot), 53.9 at slow_cold
   * - small inverter 8 and 4 um, 2.0 um MIMs (kept)
     - extracted, five corners
     - 31.4 (fast_hot) to 47.4 (slow_cold)

The extraction adds 11.2 fF from gain_low_b to g5p and 6.1 fF to g5n
through the M5 row's tracks, so the drawn MIMs overcompensated, and the
kit's generator draws no MIM under 2 um (1.6 and 1.8 um came out as 2 um
after extraction, and the layout script now stops on such a size). Schematic
copies with that coupling added as capacitors and 2 um MIMs then showed a
spike in the first nanoseconds at the change, where the PMOS switches lagged
behind the NMOS switches by the small inverter's delay. At tt, fast_hot and
slow_cold they gave 37.9, 46.5 and 47.4 mV with the small inverter at 2 and
1 um, 28.2, 34.7 and 43.5 mV at 4 and 2 um, 26.5, 25.4 and 42.0 mV at 8 and
4 um, and 24.0, 29.5 and 40.5 mV with the 2 and 1 um small inverter but the
NMOS switches' inverter halved. The 8 and 4 um small inverter was kept,
because it met fast_hot best and leaves both strong inverters at full size.

RL1 fault that also opened the M5 loop
--------------------------------------

The planted fault that draws RL1 at the RL2 unit's length shortens RL1's row, so every row above
it moves down by about 1 um. The top cell joined the Rout centre to vb5 at a fixed height, and its
drop missed the moved vb5 track, so in the fault's copy the M5 gates had no bias. M5 was off and
the gain fell to -18.7 dB (model bench, tt), which the balance row caught for the wrong reason,
and the model bench's low-gain check then stopped the run. The core script now writes its ports'
boxes to ``build/gds/lna_core_ports.tcl``, and the top cell starts the vb5 drop from there. With
the fault planted the gain is 20.1 dB and the balance 0.70 (ac and model benches, tt, whole LNA
extracted), and ``signoff/lna_top.toml`` still passes DRC and LVS.

CI past its time on a slower machine
------------------------------------

On a clean clone of e80bfc2, run on an 8-core machine slower than this one,
the iip3 run at tt did not finish within signoff's 30 minutes for one run, and
the whole CI took 47 minutes and 324 CPU minutes. Every transient deck was
stepped at 10 to 50 ps whatever it carried, and the IIP3 deck ran two 600 ns
transients. The decks are now stepped by the fastest signal that each carries
and run for the settling that their figures need (the design notes,
Transient benches). The noise post also grouped the extraction's 14000 noise
vectors into devices by comparing every pair, 15 s a run over 35 runs. It now
looks up each name's prefixes, and the shares are taken at 40 MHz and 1 GHz
only. ``make signoff`` on this machine went from 119 to 70 CPU minutes
(commits e80bfc2 and 5827606), with the gain step's benches added.

Pad budget: NF with the pad over its 4.3 dB budget
--------------------------------------------------

With 0.4 pF of pad and ESD on each pin, NF at slow_hot and 1 GHz is 4.49 dB on
the whole LNA extracted (noise bench with cpin = 0.4p, commit a288329), under
the specification's 4.5 dB but over the 4.3 dB that architecture revision 4
budgets for the pad. Low-gain NF is 5.30 dB there against 5.0 dB, and NF at
tt is 3.65 dB at 1 GHz with the pad and 3.49 dB without, against the 3.0 dB
stretch row. The plan was to take capacitance of the LNA's own off the pins.
For scale, a pure shunt capacitance does cost NF: a negative cpin of -0.7 pF
(extracted, slow_hot) gives 4.00 dB in full gain and 4.84 dB in low gain,
against 4.30 and 5.12 dB at bare pins. Three attempts at the LNA's own pin
capacitance, each with no extra current, each run on a copy of the netlists of
commit a288329 with the sparam and noise benches (``signoff sim``, ``--schematic``
where the table says schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pin capacitance
     - S11
     - NF
   * - PMOS cascode over M4 (580 um, L = 0.15, one a side), its gate from a
       0.42/0.15 um diode on a 40 uA sink at M1's current density, M4 at
       L = 0.17 so that M6 keeps its mirrored 2.4 mA (schematic)
     - 0.76 pF less a pin at 1 GHz (slow_hot, from the sparam bench's
       admittance)
     - slow_hot with the pad -11.1 to -14.0 dB
     - tt 3.33 to 3.39 dB at 1 GHz and 3.33 to 3.35 dB at 40 MHz; slow_hot
       with the pad 4.24 to 4.32 dB (M6 narrowed instead of M4 shortened)
   * - C1 and C4 turned over, so that their bottom plates (223 fF a pin to
       vss in the extraction) hang on the gates (a copy of the extracted
       netlist with 200 fF moved from each pin to g1 and g4 by plate area)
     - 0.20 pF less a pin
     - slow_hot -9.64 to -9.70 dB
     - slow_hot 4.296 to 4.301 dB bare, 4.490 to 4.495 dB with the pad
   * - M4's gate-drain capacitance neutralised by a capacitor from each M4
       gate to the other half's CS output, 40 to 160 fF (schematic)
     - the Miller part of M4's 110 fF, about 0.8 pF a pin at 160 fF
     - tt -13.5 to -17.4 dB, with the pad -11.9 to -15.0 dB
     - tt 3.334 to 3.359 dB bare and 3.477 to 3.504 dB with the pad, at 1 GHz

The cascode lowers M4's drain-source voltage to about 0.38 V, where M4's own
output resistance (about 190 ohm a half at tt, op bench) takes 10% of its
signal current from the cascode's 20 ohm (14% at fast_hot), and the new
drain node lags M4's current by about 13 degrees at 1 GHz. M1's term of F - 1
rose from 0.41 to 0.48 at 40 MHz and from 0.43 to 0.50 at 1 GHz (tt,
noise bench's device shares). The capacitance on the gates costs as much NF
as on the pin, since it lowers the coupling ratios k1 and k4. M4's Miller
current is a shunt feedback from csp, where M1's noise appears, to the gate,
so removing it takes from the CS stage's noise gain as much as from the
pin's load; the model carries this feedback as kappa4. Narrowing M2 with the
cascode to raise Rin (27 um to 24, 21 and 18 um) gave 0.04, 0.08 and 0.12 dB
of NF for 2.4, 4.5 and 6.5 dB of S11 (schematic, slow_hot, with the pad).
None was kept. The pad rows keep the specification's limits and are met except
the low-gain NF, which misses at bare pins too; the 4.3 dB budget and the
stretch row stay open in ``signoff/pending``.

Supply conductance negative with fast devices and high resistors
----------------------------------------------------------------

``make crossings`` on the whole LNA extracted (commits a288329 and fb0eba5,
the same table) met every row
at seven of the nine crossings, but at ff, 1.98 V with resistors and
capacitors high the real part of the supply admittance is -33.8 mS at 85 C
and -12.5 mS at -40 C, between about 3 and 60 MHz, and the 100 nH feed rings
at 876 and 900 mV. Holding the RL2 centre at AC ground (the held bench, 1 mF
through 1 mohm) brings 85 C to +6.1 mS but leaves -6.5 mS at -40 C. There
are two causes:

- At 85 C the shunt's amplifier has lost its load. With M4's current low
  (high resistors lower the constant-gm reference), Vsg4 is small and the
  centre sits at 1.15 V, so the replica XMCR, whose source is the centre and
  whose body is vss, needs about 0.8 V of gate voltage, and its current
  source XMPC is left 50 mV. XMCR then carries 6.6 uA instead of about 20 uA,
  XMC follows at 78 uA, and XML, which carries more than that, pulls x to
  1.89 V and leaves the triode region only through x's swing (op of the
  schematic). The peak shunt loop gain falls from about 30 to 11 dB (loops
  bench).
- At -40 C the shunt works (29.8 dB), but with the centre held ideally,
  RL2's common-mode voltage from M4's source ripple still reaches the pin
  through the M2 gates (C2) and the M5 gates (C5): holding either at AC
  ground gives +55 and +67 mS, holding the M4 gates to vdd +45 mS (held
  bench, extracted).

Three attempts on the schematic at the two crossings, each on a copy of the
netlists of commit a288329 (supply bench with ``--schematic``, lowest real part
from 1 MHz to 5 GHz, -41.6 and -20.7 mS as the design stands):

.. list-table::
   :header-rows: 1

   * - Attempt
     - 85 C (mS)
     - -40 C (mS)
   * - XMC and XMCR with their bodies on their sources (an isolated p-well
       in a deep n-well), which takes the body effect off the replica
     - -12.2
     - -21.0
   * - XMC and XMCR at L = 0.15 and 0.2 um instead of 0.3 um
     - -19.0 and -34.4
     - -32.3 and -23.7
   * - XRL at 15, 20 and 30 um instead of 10 um, for more shunt gain, with
       XMC and XMCR as the kit's low-threshold NMOS, which the specification's
       device list leaves out (run only to see the gain's effect; with 10 um
       they gave -7.9 and -20.7 mS)
     - -9.6, -12.9 and -19.3
     - -20.1, -20.2 and -22.0

The isolated bodies mend the first cause and keep every corner positive
(+18.3 mS at fast_cold at least, schematic), but the second cause is not in
the shunt, and a common-mode-only hold on the CS outputs or the M2 and M5
gates costs current or differential bandwidth, as the review of the common
mode (R2) works through. Neither was drawn. The case stays listed in
``signoff/pending`` with these figures.
