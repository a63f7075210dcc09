pigwide design
==============

The LNA is four blocks, one hand-written subcircuit each in ``spice/``, joined
in ``spice/lna.spice``, the first three as one drawn cell, lna_core
(``spice/lna_core.spice``). Each half of the core is a common-gate stage (M2) for
the match, a common-source stage (M1 under the cascode M3, with the PMOS M4
reusing its current) for the gain, and an output stage (M5 and M6) that sums
the two paths. Each figure quoted here names its bench, and whether it comes
from the schematic, from the LNA with only the core extracted (the runs made
before the bias block and the top cell were drawn), or from the whole LNA
extracted.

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
   * - gain_low
     - input
     - 1.8 V CMOS, static. High takes 6 dB off the gain, low is full gain.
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

Each CG drain is also tied to the opposite CS output by a 0.8 pF MIM (CX).
Both nodes carry the same signal, so CX carries little current in band. The
CS output is the faster node (about 90 ohm against RL1's 240 ohm), and above
about 1 GHz cgp follows csn through CX. The CG path then keeps up with the CS
path. Together with RL2 lowered from 210 to 185 ohm a unit, CX raised f_high
at slow_hot from 1.24 to 1.35 GHz and cut NF at 1 GHz from 4.43 to 4.28 dB
(ac and noise benches, extracted core).

The design point at tt is gm1 = 56 mS and gm4 = 63 mS (6.2 mA a side),
RL2 = 92 ohm, A = 7.0, gm2 = 3.9 mS at 0.36 mA, RL1 = 240 ohm,
gm5 = 21 mS and gm6 = 18 mS at 2.4 mA, and Rout = 60 ohm. The supply current
is 19.4 mA (op runs of the schematic at tt) and the differential gain 21.0 dB
(ac bench, tt, whole LNA extracted).

Sizing
------

Sizes come from the gm/ID tables that ``make tables`` sweeps for nfet_01v8 and
pfet_01v8 at L = 0.15, 0.3, 0.5 and 1 um at each corner (``scripts/tables.py``,
which also gives fT, gm ro, the thermal noise factor and the flicker-to-thermal
ratio at 40 MHz). Two facts of the kit shaped the design:

- nfet_01v8 has a thermal noise factor of 1.3 to 2 and, at L = 0.15 um, drain
  flicker noise three to five times its thermal noise at 40 MHz. M1 is
  therefore at L = 0.5 um (flicker 0.7 times thermal), and the PMOS M4 carries
  the larger share of the CS transconductance. M5 is at L = 0.25 um, which
  trades some flicker noise at 40 MHz, where NF has room, for less load on
  cgp.
- pfet_01v8 at L = 0.15 um has gm ro of only about 8, so M4's output
  resistance shunts RL2. The constant-gm bias raises the CS current by about
  40% at fast_hot, where that resistance fell to about 80 ohm and A to 4.0,
  against 5.8 at slow_cold. M4 is therefore at L = 0.18 um, and A now spans
  5.8 (fast_hot) to 7.2 (slow_cold) on the extracted core.

Because the bias holds gm rather than current, the hot corners set the noise
figure. The device noise rises with temperature while gm does not, so the
worst NF is at slow_hot and fast_hot, at 1 GHz, about 0.8 dB above tt. M1 is
600 um wide at L = 0.5 um for a gm/ID of about 9. RL1 is 240 ohm, under A Rs
(260 ohm at tt), because the cgp pole is the slowest in the LNA and the M2
term is small either way. M6 mirrors M4 by width at a shorter length than M4,
because its gate load sits on csn. Its current is therefore checked at every
corner (1.6 to 4.2 mA, op bench).

Each coupling capacitor is about five times the gate load it drives, Miller
included (C1 = 11 pF, C4 = 15 pF, C5 = 2 pF, C2 = 0.5 pF), with the bottom plate
on the driving side. A parasitic on the gate side would cost as much, because
the large capacitor reflects it onto the driving node almost one to one, and it
would also lower the coupling ratio. The gate bias resistors are res_high_po of 150 kohm (RB1,
RB2, RB4) and 500 kohm (RB5).

Common mode and bias
--------------------

No amplifier sets a common mode. The RL2 centre (cmcs) feeds the M4 gates
through RB4 (pin vb4), so the CS stage biases itself at csp = vdd - Vsg4. M6 is
DC-coupled to csn and mirrors M4 by width. The Rout centre (cmout) feeds the M5
gates through RB5 (pin vb5), so the outputs sit at Vgs5. The two loops are
closed outside the core, in ``spice/lna.spice``, so that the loops bench can
open each one at a pin with a Tian probe. The M5 loop crosses unity near
0.8 MHz with 95 degrees or more of phase margin. The shunt of the next section
holds the RL2 centre from about 100 kHz up, so the M4 loop now crosses near
30 kHz, with 63 degrees or more (loops bench, every corner).

Both centres are decoupled by about 60 pF of MOS capacitance, the RL2 centre
to vss and the Rout centre to vdd, so that the CS and output pairs see their
load resistors in common mode too at RF. The choice of rail matters for the
supply pin, not for the signal. With the RL2 centre returned to vss, M4's
share of the supply ripple current is drawn from the pin, and with the Rout
centre returned to vdd only M5's current reaches the pin through the output
stage.

lna_bias is a constant-gm core (a 1:4 NMOS pair with a 1.75 kohm res_high_po),
so every gm is a multiple of 1/Rbias and A is a ratio of like resistors. The
core draws 50 uA at tt and falls to 32 uA at slow_cold, where the higher
mobility gives the same gm at less current. vb_cs comes from a 1/50 replica
of M1 under a replica of M3, vb_cg from a 1/8 replica of M2, and vb_casc from
a replica of M3 over 0.37 V. A start-up branch pulls the PMOS gates down while
the NMOS gate is low and draws only leakage once the core runs. lna_bias also
holds the damped vdd decoupling (10 ohm with about 110 pF).

Supply port
-----------

The supply pin must be a positive conductance at every frequency, so that no
passive supply network (a package, an RC filter, a regulator's output) can make
the LNA oscillate. Before the shunt described here it was not. Its real part
was -0.2 to -0.44 S from about 1 MHz to 45 MHz at every corner, and a feed of
a few tens of nanohenries made the LNA oscillate in common mode.

The cause was found by holding one node at a time at AC ground with 1 uF (the
``held`` bench, a copy of the supply bench run by hand with ``signoff sim
signoff/lna.toml held --at hold_cmcs=1u``). These runs were made on the whole
LNA extracted, as it stood before the shunt (commit 0859a94). Each figure is
the real part of the supply admittance in mS.

.. list-table::
   :header-rows: 1

   * - Node held
     - Corner
     - 1 MHz
     - 5 MHz
     - 25 MHz
     - 100 MHz
     - Lowest, 1 MHz to 5 GHz
   * - none
     - tt
     - -183
     - -372
     - -88
     - +76
     - -372
   * - RL2 centre to vss
     - tt
     - +53
     - +26
     - +23
     - +61
     - +21
   * - RL2 centre through 10 ohm
     - tt
     - +35
     - +5
     - +1
     - +46
     - -1
   * - RL2 centre through 30 ohm
     - tt
     - +3
     - -31
     - -33
     - +43
     - -38
   * - M5 gates
     - tt
     - -100
     - -56
     - +86
     - +131
     - -118
   * - M2 gates
     - tt
     - -258
     - -183
     - +79
     - +164
     - -279
   * - M4 gates to vdd
     - tt
     - +27
     - +25
     - +40
     - +74
     - +25
   * - none
     - slow_cold
     - -206
     - -438
     - -70
     - +89
     - -444
   * - RL2 centre to vss
     - slow_cold
     - +45
     - +28
     - +28
     - +68
     - +26
   * - RL2 centre through 10 ohm
     - slow_cold
     - +30
     - +12
     - +11
     - +57
     - +9
   * - RL2 centre through 30 ohm
     - slow_cold
     - +2
     - -18
     - -18
     - +52
     - -22
   * - M5 gates
     - slow_cold
     - -125
     - -109
     - +74
     - +118
     - -170
   * - M2 gates
     - slow_cold
     - -273
     - -297
     - +66
     - +150
     - -371
   * - M4 gates to vdd
     - slow_cold
     - +22
     - +23
     - +34
     - +68
     - +22

M4's gates sit at the pins' common mode, which the balun ties to vss, while
its source moves with vdd. A ripple v on vdd then drives gm4 v into each CS
output. Between the M4 loop's corner (about 70 kHz) and the corner of the
centre decoupling (about 50 MHz) nothing holds the CS common mode, so csp and
csn move by several times v. That common mode reaches the supply pin with a
negative sign twice, through C2, M2, cgp and C5 into M5, and through the M6
gates. Holding the M4 gates to vdd removes the source, and holding the RL2
centre removes the path. The centre needs about 10 ohm or less to vss from
about 100 kHz to 50 MHz. Runs of the schematic with an ideal resistor in place
of the hold put the need at about 7 ohm at tt and 3 to 4 ohm at fast_cold,
where the remaining paths leave the least margin. Passive decoupling would
need several nanofarads there, so the centre is held by an active shunt.

The shunt (``spice/lna_shunt.spice``, in lna_core) is an NMOS sink XMS on the
RL2 centre, driven through a 3 pF MIM (XCS) by a common-gate amplifier XMC
whose source senses the centre. A rise of the centre lowers XMC's current,
raises its drain x, and through XCS raises the sink's gate, so the sink draws
more. The loop gain is about 30 dB from 1 to 10 MHz, and the centre sees a few
ohms. Each device's DC comes from a replica, and no DC loop runs through the
shunt:

- The sink's gate is biased from vb_cg through 500 kohm, so XMS runs at M2's
  current density (1.3 mA and 14 mS at tt) whatever the amplifier's offset.
  Its current passes through M4 and RL2 to the centre. This lifts csp and csn
  about 50 mV above the M4 gates, so M6, which mirrors M4 through csn, carries
  2.5 mA instead of 3.1 mA. That is the 2 mW that the shunt needed, and the
  supply power at tt stays at 35.2 mW.
- XMC's gate comes from a 1/12 replica (XMCR) on the same source through
  500 kohm and 28 pF, so its gate is quiet above 11 kHz and its current
  tracks the centre's level and the body effect.
- The load of x is a PMOS source XML, mirrored from a vb_cg replica, which
  carries about 90% of XMC's current, and a 10 kohm resistor XRL, which carries
  the rest and sets the DC level of x. We first tried a resistor from x to
  XMC's gate as the bias, and the loop gain of that bias moved the amplifier's
  lower corner up to about 330 kHz, beside the M4 loop's crossover
  (the design failures).

Only about vdd - Vsg4 (0.87 V at fast_hot, 1.1 V at slow_cold) is left above
the centre for XMC and its load, which is why the amplifier is a common-gate
stage with its gate apart from the stack.

Two loops now act on the centre. Below about 70 kHz the M4 loop holds it, and
above about 100 kHz the shunt does. The shunt's lower corner (500 kohm with
XCS) is placed near the M4 loop's corner, which keeps both loops' margins
(the design failures), but the supply pin is not passive where they hand over
(below). At the top the loop crosses over near 300 to 500 MHz, where the
amplifier has rolled off, and 10 ohm (XRZ1 to XRZ10) in series with the
centre decoupling damps it. The decoupling is now an accumulation-mode PMOS
with its n-well on vss, which keeps its capacitance at slow_cold, where the
centre sits at 0.52 V, under an NMOS threshold. Without the 10 ohm the upper
crossing had 20 to 31 degrees, and with it the shunt loop has 57 degrees or
more at every corner (loops bench, Tian probe between cmcs and sense).

The shunt senses and drives one node, which is pure common mode, so its own
noise reaches csp and csn equally and cancels in the differential output. NF
at slow_hot went from 4.29 to 4.31 dB, because M5 and M6 carry less current.

.. list-table::
   :header-rows: 1

   * - Figure (whole LNA extracted, five corners)
     - Before the shunt
     - With the shunt
   * - Lowest supply conductance, 1 MHz to 5 GHz
     - -444 mS (slow_cold)
     - +21.8 mS (fast_cold)
   * - The same over 30 mismatch samples at tt
     - not run
     - +19.1 mS
   * - M4 loop margin
     - 82 degrees
     - 63 degrees (slow_cold)
   * - Shunt loop margin
     - no shunt
     - 57 degrees (slow_cold)
   * - Ringing, 10 nH and 0.5 ohm feed
     - 0.027 mV
     - 0.0068 mV
   * - Ringing, 100 nH and 1 ohm feed
     - not run
     - 0.0058 mV
   * - Supply power at tt
     - 35.2 mW
     - 35.2 mW
   * - NF, worst
     - 4.29 dB (slow_hot)
     - 4.31 dB (slow_hot)
   * - Gain, worst
     - 16.2 dB (fast_hot)
     - 15.6 dB (fast_hot)

Below 300 kHz, where the M4 loop and the shunt hand over, the real part is
still negative. The supply bench now starts at 1 kHz and prints the lowest
conductance from 1 kHz to 5 GHz (yre_min_1k_ms) beside the row's figure from
1 MHz (yre_min_ms), with spot figures at 10, 50 and 200 kHz. On the whole LNA
extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest, 1 kHz to 5 GHz
     - At 10 kHz
     - At 200 kHz
     - Lowest, 1 MHz to 5 GHz
   * - tt
     - -21.6 mS at 45 kHz
     - +7.8 mS
     - -6.6 mS
     - +25.6 mS
   * - slow_hot
     - -11.0 mS at 34 kHz
     - +3.4 mS
     - +2.3 mS
     - +30.4 mS
   * - slow_cold
     - -11.7 mS at 34 kHz
     - +3.2 mS
     - +1.6 mS
     - +31.8 mS
   * - fast_cold
     - -25.4 mS at 54 kHz
     - +12.9 mS
     - -9.2 mS
     - +21.8 mS
   * - fast_hot
     - -2.1 mS at 48 kHz
     - +10.4 mS
     - +13.1 mS
     - +44.1 mS

We traced it with the held bench again, now from 1 kHz with 1 mF holds
(``signoff sim signoff/lna.toml held --at hold_gs=1m``), on the whole LNA
extracted at commit e80bfc2. The held bench runs on the extracted LNA only,
because its inner nodes carry the extraction's names. Each figure is the real
part of the supply admittance in mS.

.. list-table::
   :header-rows: 1

   * - Node held
     - Corner
     - 1 kHz
     - 10 kHz
     - 50 kHz
     - 100 kHz
     - 300 kHz
     - 1 MHz
     - Lowest, 1 kHz to 1 MHz
   * - none
     - tt
     - +9.2
     - +7.8
     - -21.5
     - -15.3
     - +2.4
     - +53.7
     - -21.6
   * - RL2 centre to vss
     - tt
     - -4.7
     - -5.3
     - -5.4
     - -3.0
     - +11.0
     - +59.1
     - -6.0
   * - M4 gates to vdd
     - tt
     - +27.2
     - +38.7
     - +36.5
     - +36.0
     - +36.7
     - +39.9
     - +22.0
   * - sink gate (gs)
     - tt
     - +9.2
     - +7.6
     - +1.5
     - -7.2
     - -71.0
     - -147
     - -151
   * - amplifier gate (gc)
     - tt
     - +6.5
     - +2.6
     - -17.9
     - -14.4
     - +2.6
     - +53.8
     - -17.9
   * - amplifier output (x)
     - tt
     - +9.3
     - +8.5
     - +3.1
     - -5.9
     - -68.5
     - -107
     - -122
   * - M5 gates
     - tt
     - +5.4
     - -3.9
     - +59.3
     - +62.7
     - +61.9
     - +70.2
     - -3.9
   * - none
     - fast_cold
     - +13.1
     - +12.9
     - -25.2
     - -20.0
     - +0.9
     - +66.6
     - -25.4
   * - RL2 centre to vss
     - fast_cold
     - -7.6
     - -8.0
     - -8.1
     - -5.2
     - +10.4
     - +72.4
     - -8.7
   * - M4 gates to vdd
     - fast_cold
     - +27.5
     - +49.5
     - +46.6
     - +45.8
     - +46.8
     - +53.0
     - +20.5
   * - sink gate (gs)
     - fast_cold
     - +13.1
     - +11.5
     - +5.1
     - -3.3
     - -63.0
     - -124
     - -136
   * - amplifier gate (gc)
     - fast_cold
     - +9.6
     - +5.9
     - -20.2
     - -18.5
     - +1.2
     - +66.7
     - -21.2
   * - amplifier output (x)
     - fast_cold
     - +13.1
     - +12.4
     - +7.0
     - -1.5
     - -60.1
     - -89.5
     - -113
   * - M5 gates
     - fast_cold
     - +6.4
     - -4.8
     - +70.3
     - +79.6
     - +77.2
     - +83.1
     - -6.0

With the shunt switched off (gs or x held) the pin is passive up to about 50
kHz, because the M4 loop holds the centre and the M4 gates follow vdd through
it. The dip is therefore made where the shunt takes the centre over. Holding
the centre itself does not remove it, though. Below the RB4 and C4 corner the
M4 gates follow the held centre, and above it C4 holds them to the pins, so a
ripple v drives gm4 v into csp and csn, which rise by about 4.6 v (held bench
at 10 kHz, tt, with csp printed). M6 loses current, and below the M5 loop's
crossover (about 0.8 MHz) M5 follows it, so the current leaves the pin. That
leaves about -5 mS at tt and -8 mS at fast_cold wherever the centre is held
under 100 kHz, while the slow corners and fast_hot stay positive (+3.3 mS or
more at slow_cold and +19.7 mS or more at fast_hot with the centre held).
Between the M4 loop and the shunt the two branches also resonate near 50 kHz,
which takes tt and fast_cold to -22 and -25 mS. Holding the M4 gates to vdd
removes the dip, and holding the M5 gates leaves only -4 to -6 mS near 10 kHz.

The shunt's lower corner was moved down and up, the M4 loop was made ten times
faster, and the M4 gates and the shunt's amplifier load were given vdd
references. The best, the shunt's corner ten times lower with RB4 at 15 kohm,
reached -5.6 mS at tt and -7.3 mS at fast_cold on the schematic, at the held
centre's figure, and none was kept (the design failures). The design is
therefore unchanged, the supply_conductance rows keep their band from 1 MHz,
and ``signoff/pending`` lists the band below it. The datasheet gives the supply
network rule that this leaves.

The "with the shunt" figures are from one sign-off run of ``signoff/lna.toml``,
and the others from the run before the shunt. With XCS landed on the replica's
node instead of x, so that the sink gets no drive, the supply conductance is
-48 to -78 mS (supply bench, schematic, tt, slow_cold and fast_hot). The lower
M6 current alone therefore does not make the pin passive.

Power-down
----------

While en is low, lna_bias pulls vb_cs, vb_cg and vb_casc to vss and turns its
core off, and a PMOS switch in lna_cs pulls the RL2 centre to vdd. M4 then has
no gate drive, csp and csn sit at vdd so M6 is off, and M5 has no current to
sink. vb_cg low also turns off the shunt's sink and its replicas, and with the
centre at vdd the shunt amplifier has no current. The supply current averaged
15 to 30 us after en falls, before the outputs' coupling capacitors have
discharged, is 2.661 uA at worst (fast_hot, startup bench, whole LNA
extracted, ``make signoff`` on commit c6af648). The settled leakage at
fast_hot is higher.

When en rises, vb_cs rises through 100 kohm and 10 pF, so M1 turns on slower
than the M4 loop can follow and csp never falls far below its working level.
The largest gate voltage of M1, M2 and M5 during start-up and power-down is
the supply itself (1.98 V at fast_cold), and the supply current settles within
43 us at every corner (startup bench, whole LNA extracted, worst at slow_cold).

Gain step
---------

gain_low high takes 6 dB off the gain for strong channels, so that the mixer
sees 6 dB less signal. gain_low low is the full gain, so an SoC that never
drives the pin gets the LNA as before. The step halves the output stage's
transconductance after the two paths have been summed, so the match, A, the
balance RL1 = A Rs and the common-gate noise cancellation do not change.

M5 and M6 are each split into an always-on segment (XM5P, XM6P) and a
switched segment (XM5SP, XM6SP), and each switched segment is cut at its rail
end by a switch in its source: an NMOS to vss under M5's (XS5P) and a PMOS to
vdd over M6's (XS6P). Each switch gets the whole supply as gate drive with no
body effect, and nothing new touches outp, outn, cgp or csn. The NMOS
switches take gain_low through one inverter in lna_out and the PMOS switches
through two, so both are on in full gain and both off in low gain.
The remaining segments run at the same current density as before, so the
M5 loop holds the outputs at Vgs5 in both modes (0.862 and 0.863 V at tt, op
runs of the schematic).

The loops bench opens each of the three loops in both modes. With gain_low
high the M5 loop crosses unity a little lower (0.62 against 0.73 MHz at tt)
and keeps 96.9 degrees or more of phase margin, the M4 loop 63.1 degrees and the
shunt loop 57.7 degrees, each at least as much as in full gain (loops bench
at every corner on the whole LNA extracted, ``make signoff`` on commit 0b74787).

The switched segment is 8 of each device's 14 fingers, not half. Halving
the devices doubles their output resistance, and at tt the op gives
ro5 = 2.3 kohm and ro6 = 450 ohm a side against Rout of 60 ohm and the
mixer's 2 kohm, so equal segments would give only about 5.5 dB. With the
switched fraction x and the ratio r of the devices' output conductance to
the rest of the output node's, the step is (1 + (1 - x) r)/((1 - x)(1 + r)),
which for 6.0 dB needs x = (1 + r)/(2 + r), about 0.55 at tt. 8 of 14
fingers (0.57) gives 6.10 dB at tt with the switches' degeneration counted.
r is largest at the fast corners, where ro6 falls to 240 ohm, so the step is
smallest there.

In full gain each switch degenerates its segment by 1/(1 + Ron gm). The PMOS
switch was sized from the gm/ID tables' on-resistance at zero drain voltage
(``ron_ohm_um``, 3660 ohm um at 1.62 V of gate drive and slow_cold) for
Ron gm = 0.04 with its segment. The NMOS switch is drawn in M5's row, so at
M5's length. The tables give it 875 ohm um at slow_cold, but its
on-resistance rises 1.7 times at 85 C while the constant-gm bias holds the
segment's gm, so it is sized at the hot corners instead. The products are
0.022 to 0.047 for the NMOS and 0.037 to 0.039 for the PMOS over the five
corners (op bench, schematic), so gm5/gm6 moves by less than 1%.

When gain_low changes, the two switched segments must stop or start
together. Any difference between their currents charges the Rout centre
decoupling, and the M5 loop takes about a microsecond to bring the outputs
back, so the output common mode jumps. The switches are therefore driven
hard. XINVP and XINVN (20 and 10 um) drive the NMOS switches as gain_low_b,
and a small inverter (XBUFP and XBUFN, 8 and 4 um) followed by XDRVP and
XDRVN (20 and 10 um) drives the PMOS switches as gain_low_p. Each switch
pair is about 2 pF of gate, and the two turn within a gate delay of each
other. A second, slower effect remains. When XS5 opens or closes, the source
of M5's switched segment (s5p, s5n) moves by up to 0.62 V, and the segment's
gate-source capacitance kicks the M5 gates by 8 to 11 mV (gain_change bench
with these nodes saved, schematic, tt, drivers without the MIMs). Those
gates are held only through RB5, so the outputs drift for about a
microsecond. A MIM from gain_low_b, which moves the other way, to each M5
gate (XCKP, XCKN) puts that charge back.

The compensation is the MIM and the wiring together. In the extracted
netlist the M5 row's gain_low_b tracks, which run the length of the row to
the switches at its ends, add 11.2 fF to g5p and 6.1 fF to g5n, beside about
9.5 fF for each MIM. With the small inverter first drawn at 2 and 1 um, the
schematic was best with MIMs of 2.0 to 2.2 um square (30 mV at tt,
gain_change bench). On the extraction
2.2 um gave 50.9 mV at slow_hot, and 2.0 um, the smallest MIM that the kit's
generator draws, gave 53.9 mV at slow_cold and 54.7 mV at fast_hot. In those
runs the PMOS switches turned late, which showed as a spike in the first few
nanoseconds after the change. With the small inverter at 8 and 4 um the
spike is gone, and with 2 um MIMs every corner is met. The best
compensation still moves with the corner (slow_cold wants less and fast_hot
more), so slow_cold keeps the least margin. These are the gain_change
bench's figures on the whole LNA extracted, with the final design:

.. list-table::
   :header-rows: 1

   * - Corner
     - Common-mode excursion (mV)
     - Gain error 1 us after the change (dB)
     - Step (dB)
     - Low-gain power (mW)
   * - tt
     - 32.4
     - 0.024
     - 6.10
     - 30.2
   * - slow_hot
     - 31.6
     - 0.012
     - 6.28
     - 24.2
   * - slow_cold
     - 47.4
     - 0.007
     - 6.32
     - 16.5
   * - fast_cold
     - 34.0
     - 0.029
     - 5.82
     - 36.4
   * - fast_hot
     - 31.4
     - 0.021
     - 5.95
     - 37.4

The same design on the schematic gives 21 to 30 mV at four corners but
49.6 mV at fast_hot (gain_change bench, schematic), where the missing track
coupling leaves it undercompensated. The MIMs and the drivers' wiring load
g5p and g5n a little, so the ac, ac_low, noise and noise_low benches were
rerun at tt and slow_hot on the whole LNA extracted. f_high fell from 1.279
to 1.274 GHz at slow_hot, the full-gain NF rose by 0.007 dB or less, the
low-gain NF at slow_hot went from 5.10 to 5.12 dB, and gain and step moved
by 0.04 dB or less.

The step costs about 0.4 in F - 1 at slow_hot, because halving gm_o doubles
the M5 and M6 terms and multiplies the Rout term by 1/(1 - x)^2, about 4.7.
Rout was raised from 40 to 60 ohm (two units a side instead of three) to lower
that term. It brought the low-gain NF at slow_hot from 5.33 to 5.10 dB and the
full-gain NF from 4.35 to 4.29 dB, and cost f_high at slow_hot, which went
from 1.35 to 1.28 GHz (all on the whole LNA extracted). The low-gain NF still
misses its 5.0 dB target at slow_hot (1 GHz) and at fast_hot (40 MHz, where
M5's flicker noise is doubled). The design failures record the attempts.

These figures are from one run of ``make signoff`` on commit 33ef9df, with
the drivers, on the whole LNA extracted (ac, ac_low and noise_low benches).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain full / low (dB)
     - Step (dB)
     - Step flatness (dB)
     - f_high full / low (GHz)
     - f_low low (MHz)
     - Peaking low (dB)
     - NF full / low (dB)
   * - tt
     - 20.99 / 14.90
     - 6.10
     - 0.14
     - 1.50 / 1.58
     - 0.76
     - 0.52
     - 3.49 / 4.16
   * - slow_hot
     - 20.27 / 13.98
     - 6.28
     - 0.18
     - 1.27 / 1.33
     - 0.56
     - 0.73
     - 4.30 / 5.12
   * - slow_cold
     - 20.49 / 14.17
     - 6.32
     - 0.19
     - 1.30 / 1.37
     - 0.60
     - 0.67
     - 3.02 / 3.70
   * - fast_cold
     - 20.89 / 15.07
     - 5.82
     - 0.10
     - 1.90 / 1.99
     - 1.06
     - 0.34
     - 2.90 / 3.74
   * - fast_hot
     - 18.09 / 12.13
     - 5.96
     - 0.09
     - 1.85 / 1.93
     - 0.94
     - 0.34
     - 4.13 / 5.22

IIP3 in low gain is -8.2 dBm at tt against -7.9 dBm in full gain (iip3_low
and iip3 benches), since the gates of M5 and M6 keep their swing while the
outputs swing half as much. The supply power falls by 3 to 7 mW in low gain,
from 34.9 to 30.2 mW at tt (gain_change bench, which reads it in both
modes). With en low the current is leakage only whatever gain_low is, 2.3 uA
at fast_hot with gain_low high (off_low bench). The step over the 30
mismatch samples at tt stays between 6.06 and 6.15 dB.

The model takes the low-gain parameters from a second set of runs with
gain_low high, in which the switched segments are left out once the model
bench has checked that their switches have cut them (under 1% of the
stage's current). Its low-gain NF at 500 MHz is within 0.10 dB of
``.noise`` at every corner, and its step within 0.002 dB of the simulated
one (model bench). At tt the low-gain terms of M5 and M6 (0.22 and 0.10 of
F - 1) are twice their full-gain values, and that of Rout (0.18) is 4.7
times, as 1/(1 - x)^2 above expects.

The supply current falls from 19.4 to 16.8 mA at tt in low gain, 35.0 mW
against 30.3 mW (op runs of the schematic).

Pins and the pad
----------------

In the SoC each input pin also carries a bond pad and the pad ring's ESD
devices. Architecture revision 4 budgets 0.4 pF a pin to vss for them (a bare
pad of about 0.1 pF and a dual diode for 2 kV HBM of about 0.3 pF). The
fixture puts cpin from each pin to vss, 0 by default, so that the
specification's rows stand at bare pins as it states them, and own rows hold
the same limits with cpin = 0.4 pF at every corner: gain, f_high, f_low,
peaking, NF, S11 and K in full gain, and the step, its flatness, f_high,
f_low, peaking, NF, S11 and K in low gain. The ac benches give gain and
bandwidth from the pin voltage to the output, as the specification defines
them, so the pad does not move those figures; it moves NF, S11 and K, which
are referred to the source.

What loads each pin
~~~~~~~~~~~~~~~~~~~

One pin at tt. The device capacitances are from the op bench on the
schematic (``make op CORNER=tt``), the wiring and plate parasitics from the
extracted netlist of the whole LNA that the benches use, and A and the
coupling ratios k1 and k4 from the ac bench on that netlist (A = 7.0,
k1 = 0.835, k4 = 0.880 at 500 MHz). The op run was made on commit 11d711a and
the others on a288329, whose circuits are the same.

.. list-table::
   :header-rows: 1

   * - Load
     - How it reaches the pin
     - pF a pin
   * - M1's gate, 1.95 pF with overlaps, and its gate-drain capacitance,
       165 fF, which M3 keeps from being multiplied
     - through C1 (11.4 pF drawn, 0.5 pF of parallel fringe): C1 (1 - k1)
     - 1.97
   * - M4's gate, 1.38 pF with overlaps
     - through C4 (15.0 pF drawn, 0.7 pF of fringe)
     - 1.15
   * - M4's gate-drain capacitance, 110 fF (85 fF of it overlap), across
       which csp swings by 1 + A = 8.0
     - through C4, as the Miller part of C4 (1 - k4), which is 1.88 pF
       with the gate's part
     - 0.73
   * - M2's gate-source capacitance, 44 fF, which the gate boost moves
       against the source by about 1 + A, and its source junction, 14 fF
     - directly, M2's source is the pin
     - 0.37
   * - the bottom plates of C1 and C4 (13000 um2 of metal 3) and the pin's
       wiring, to vss
     - directly (extracted)
     - 0.22
   * - wiring to other nets (M2's gate, cgp, the other pin, csp)
     - directly (extracted)
     - 0.01
   * - sum
     -
     - 4.45

The source sees less than this sum above about 100 MHz: M2's input
conductance gm2 (1 + A) takes A's phase, which leads at 40 MHz and lags from
a few hundred MHz on, so the capacitance read from the sparam bench's
admittance at tt is 5.6 pF at 40 MHz, 2.1 pF at 500 MHz and 2.3 pF at
1 GHz, with Rin 36.8, 37.7 and 42.2 ohm (single-ended equivalents of the
differential admittance, commit a288329).

What the capacitance costs
~~~~~~~~~~~~~~~~~~~~~~~~~~

A pure shunt capacitance at the pin costs NF at the top of the band, because
it takes signal current from the source before the CS stage, whose noise is
not cancelled. At slow_hot and 1 GHz on the extraction, NF is 4.30 dB at
bare pins, 4.49 dB with 0.4 pF, and 4.00 dB with -0.7 pF (a negative cpin,
for scale only; noise bench, commit a288329).

The LNA's own pin capacitance does not behave so. Most of it is gate
capacitance behind C1 and C4, which moving to another node would only
lower the coupling ratios, and M4's Miller part is a shunt feedback from
csp, where the CS stage's own noise appears, to its gate: taking it away
raises the CS noise as much as it unloads the pin. Three attempts at it,
each run at no extra current, are in the design failures (Pad budget: NF
with the pad over its 4.3 dB budget): a PMOS cascode over M4 took 0.76 pF
off each pin and gave 2.9 dB of S11 with the pad at slow_hot, but NF rose
by 0.05 to 0.08 dB, since M4's own output resistance at the cascode's lower
drain voltage takes a tenth of its signal current and the new drain node
lags at 1 GHz. Turning C1 and C4 over moved their plates' 0.2 pF onto the
gates and left NF and S11 where they were. Neutralising M4's gate-drain
capacitance gave up to 3.9 dB of S11 and 0.025 dB more NF. None was kept,
so the LNA carries the pad on the design as it was.

Transient benches
-----------------

On the extracted LNA a transient costs about 5 ms of CPU a time point, so
each transient bench's step is set by the fastest signal that it carries and
its length by the slowest settling that its figure needs. The ringing rows
keep their 600 ns runs and 100 ns windows. Each change was checked against
the deck it replaced at tt on the whole LNA extracted, before the gain step
(startup also at fast_cold). The CPU times were read with ``time`` on one
``signoff sim`` run each, with other runs beside them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - Now
     - Figure, before and now
     - CPU time, before and now
   * - iip3
     - 10 ps, 400 ns settling, two 10 MHz beats, two levels
     - 50 ps, 200 ns settling, one beat, two levels
     - IIP3 -8.12 and -8.16 dBm, IM3 slope 3.00 and 3.02
     - 583 and 114 s
   * - startup
     - 5 ns
     - 50 ns, with ngspice's own finer steps at the ramps
     - settling 34.70 and 34.69 us, off current 0.091 and 0.090 uA
       (tt); 28.70 and 28.70 us, 0.071 and 0.068 uA (fast_cold)
     - 347 and 52 s
   * - kick (1 nH feed)
     - 20 ps
     - 50 ps, 10 points a period at 2 GHz
     - 0.00112 and 0.00118 mV
     - 164 and 92 s (wall)
   * - kick_feed (10 nH)
     - 20 ps
     - 100 ps, 80 points a period at the feed's resonance
     - 0.00118 and 0.00119 mV
     - 157 and 74 s
   * - kick_feed100 (100 nH)
     - 20 ps
     - 100 ps
     - 0.00291 and 0.00280 mV
     - 161 and 75 s
   * - function
     - 10 ps, 100 ns
     - 25 ps, 60 ns
     - gain 18.408 and 18.407 dB, power 35.19 and 35.19 mW
     - 73 and 38 s

Each IIP3 run still holds two levels, so the IM3 slope is checked in every
run. The new gain_change bench is stepped at 200 ps, 10 points a period of its
500 MHz tone, whose figures agree with a 100 ps run within 0.4 mV and
0.004 dB at tt, slow_cold and fast_hot.

With the gain step in, the CPU time of ``make signoff`` on this machine was
back at that of the old decks without it, so the steps were widened once more.
The table compares each deck with the one before it at tt on the whole LNA
extracted with the gain step, with eight runs side by side and CPU time read
with ``time``. A start-up run at 100 ns saved only 10% and moved the off
current by 3%, so start-up stays at 50 ns.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - Now
     - Figure, before and now
     - CPU time, before and now
   * - kick (1 nH feed)
     - 50 ps
     - 100 ps, 20 points a period at the feed's resonance
     - 0.00294 and 0.00296 mV
     - 100 and 67 s
   * - kick_feed (10 nH)
     - 100 ps
     - 200 ps, 40 points a period at the feed's resonance
     - 0.00343 and 0.00344 mV
     - 58 and 44 s
   * - kick_feed100 (100 nH)
     - 100 ps
     - 200 ps
     - 0.00438 and 0.00430 mV
     - 64 and 44 s
   * - function
     - 25 ps
     - 50 ps, 40 points a period of the tone
     - gain 20.985 and 20.983 dB, power 34.94 and 34.94 mW
     - 43 and 35 s

The noise benches (noise at every corner and in all 30 mismatch samples, and
noise_low) now run 40 MHz to 1 GHz in 5 MHz steps, the band that their rows
read, instead of 10 MHz to 2 GHz. Each device's share of the output noise
is taken from a second analysis at 40 MHz and 1 GHz only, where it is
printed, and the post groups the extraction's 14000 noise vectors into
devices in a time linear in their number. Every figure of both benches is
unchanged to the printed digits at tt, and a noise run with its post went
from about 36 s to 11 s.

After these changes ``make signoff`` (commit 5827606) took 13 minutes of wall
time and 70 minutes of CPU time on 8 cores, against 117 CPU minutes before
them (commit 33ef9df, with gain_change at 100 ps) and 119 for the decks of
commit e80bfc2 without the gain step. Every figure of the whole LNA's rows
moved by less than 0.5% of its value, and every fault was caught.

The limit of the ringing rows reads the last 100 ns of 1 us after a kick. The
kick benches have read the last 100 ns of a 600 ns run since the first cut,
about 0.5 us after the kicks, where a ring that dies out is larger than at
1 us. A ring that grows slowly enough to stay under 2 mV at 0.6 us but not at
1 us would pass here.

Crossings
---------

The short benches (ac, noise, sparam, kick and kick_feed) were run once at each
crossing of the specification's ranges that the corners leave out, by ``make
crossings`` on the extracted core, before the shunt was added. The table below
is from that run. Every row was met at every crossing except the supply
conductance, which was open at every corner too. NF is highest at the hot
crossings (4.18 dB at fs, 1.62 V and 85 C), and f_high lowest with fast
devices and high resistors at 85 C (1.53 GHz).

With the shunt and the gain step, ``make crossings`` ran all nine crossings
on the whole LNA extracted, with the ac, ac_low, noise, noise_low, sparam,
kick, kick_feed, kick_feed100, supply and loops benches, and the rows that
carry the 0.4 pF pad again with it (commit a288329, about 13 minutes with five
crossings at a time, and again on fb0eba5 with three at a time, which gave the
same table). Its table is the Crossings document beside this one, generated
by the script. Every row is met at seven crossings but the low-gain
NF rows, which are listed at the corners too: low-gain NF is 5.03 dB at fs,
1.62 V and 85 C and 5.06 dB at ss, 1.62 V and 85 C with low resistors, and
5.14 to 5.22 dB with the pad at three crossings. NF in full gain is highest at
fs, 1.62 V and 85 C (4.18 dB, 4.37 dB with the pad), and f_high lowest at ff,
1.98 V and 85 C with high resistors (1.45 GHz).

At ff, 1.98 V with high resistors and capacitors the supply conductance is
negative between about 3 and 60 MHz, -33.8 mS at 85 C and -12.5 mS at -40 C,
and the 100 nH feed rings at 876 and 900 mV: the LNA oscillates there with
that feed. Two causes were found with the held bench and the op of the
schematic. At 85 C the shunt's replica XMCR, whose source is the RL2 centre
at 1.15 V and whose body is vss, leaves its current source 50 mV, so XMC's
current falls and XML pulls x to the rail; the shunt's loop gain falls from
about 30 to 11 dB. At -40 C the shunt works, but with the centre held at AC
ground RL2's common-mode voltage still reaches the pin through the M2 and M5
gates (-6.5 mS with a 1 mohm hold). Three attempts on the schematic are in
the design failures (Supply conductance negative with fast devices and high
resistors); isolating XMC's and XMCR's bodies mends the first cause, but not
the second, and none was drawn. The case is listed in ``signoff/pending``.

The table from the run before the shunt:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdd, temp, res and cap
     - Gain (dB)
     - f_high (GHz)
     - Peaking (dB)
     - NF max (dB)
     - S11 max (dB)
     - K min
     - Ringing, 1 and 10 nH (mV)
     - Supply conductance (mS)
   * - sf_1v62_hot
     - sf, 1.62 V, 85 C, typical
     - 17.94
     - 1.582
     - 0.5476
     - 4.133
     - -9.946
     - 126.8
     - 0.00843, 0.01115
     - -299.4, missed
   * - sf_1v98_cold
     - sf, 1.98 V, -40 C, typical
     - 20.56
     - 1.62
     - 0.5501
     - 2.723
     - -12.09
     - 100.8
     - 0.007648, 0.0064
     - -454.8, missed
   * - fs_1v62_hot
     - fs, 1.62 V, 85 C, typical
     - 17.9
     - 1.569
     - 0.568
     - 4.178
     - -10.13
     - 127.8
     - 0.008283, 0.01154
     - -297.4, missed
   * - fs_1v98_cold
     - fs, 1.98 V, -40 C, typical
     - 20.63
     - 1.592
     - 0.5789
     - 2.758
     - -12.39
     - 101.2
     - 0.007055, 0.00617
     - -460.4, missed
   * - ff_1v98_hot
     - ff, 1.98 V, 85 C, low
     - 17.84
     - 1.975
     - 0.3888
     - 3.919
     - -10.91
     - 187.2
     - 0.001312, 0.003642
     - -252.4, missed
   * - ss_rc_low_cold
     - ss, 1.62 V, -40 C, low
     - 17.17
     - 1.751
     - 0.3907
     - 2.969
     - -11.44
     - 131.7
     - 0.006166, 0.02256
     - -402.8, missed
   * - ss_rc_low_hot
     - ss, 1.62 V, 85 C, low
     - 16.77
     - 1.687
     - 0.4274
     - 4.045
     - -10.87
     - 139
     - 0.001204, 0.004605
     - -317.6, missed
   * - ff_rc_high_cold
     - ff, 1.98 V, -40 C, high
     - 21.07
     - 1.581
     - 0.7273
     - 2.828
     - -10.74
     - 115.9
     - 0.01058, 0.01768
     - -378.2, missed
   * - ff_rc_high_hot
     - ff, 1.98 V, 85 C, high
     - 20.03
     - 1.526
     - 0.7775
     - 4.121
     - -10.15
     - 130.5
     - 0.008137, 0.01694
     - -302.3, missed

Model
-----

``pigwide/model.py`` is the LNA as the equations above, solved for the
differential half circuit (half p, with csn = -csp and cgn = -cgp). The pin,
cgp and csp follow from Kirchhoff's current law at each node, with M2's drain
current gm2 (k2 csp - vin) - gmb2 vin + gds2 (cgp - vin) and CX carrying
jw CX (cgp + csp) out of both nodes. outp follows from gm6 csp - gm5 k5 cgp into
the output node. Each noise source is a current into one of these nodes (M2's
channel between cgp and the pin, M1 through the cascode, M4, RL2 and the RB1
and RB4 gate noise into csp, RL1 into cgp, and M5, M6, Rout and the mixer's
resistor into outp), and its term of the noise factor is its share of the
differential output noise against the source's own. The balun's loss is its
winding resistance over 75 ohm.

Two effects had to be written in before the model agreed with the simulator.
CX couples cgp to the opposite CS output, and a noise current at cgp does not
move csn the way the signal does, so CX is its own element rather than part of
the node admittances. The M1 and M4 gates also follow csp through their
gate-drain capacitance (about 1.2% and 0.7% of their gate capacitance), which
is a negative feedback of about 1.1 mS on csp. Without it the terms of M1, M4
and RL2 came out 12 to 20% high and the NF 0.2 dB high at tt.

The parameters come from the model bench (``python3 -m pigwide.model_bench``),
which simulates the same netlist as the other benches, the whole LNA extracted.
It finds each device and resistor by the nets at its terminals, since extraction
renames them, and expands the subcircuits of a schematic first, so that
``--schematic`` runs trace the same way. A finger of M5 or M6 whose source is
not the rail belongs to the switched segment, and the device on that source
net to the rail is its switch. The segment's gm, gmbs and gds are then
degenerated by 1/(1 + (gm + gmbs + gds)/gds_switch) from the op, so the model
sees the whole stage's transconductance in full gain. An operating point of the whole LNA in the benches' fixture gives
gm, gds and the capacitances of every finger. Two AC points (1 MHz and 500 MHz)
give the coupling dividers, their corners, and the admittances of the pin, cgp,
csp and outp, as the current that the devices drive into each node over its
voltage. One replica of each device at its own bias, with its drain held, gives
its drain noise current from 20 MHz to 2 GHz, which is fitted as thermal noise
plus flicker noise falling as f to a fitted power. Replicas of the loads, the gate
resistors and the MIM capacitors give their values at the corner. The bench then
runs ``.noise`` at 500 MHz and prints nf_error_db against the model. The
cancellation_balance row holds RL1/(A Rs) between 0.8 and 1.25, and a fault with
RL1 at the RL2 unit's length (about 180 ohm) brings it to 0.66 to 0.80.

With RL1 moved from 0.67 to 1.31 times A Rs (unit lengths from 1.8 to 4.8 um)
on the extracted netlist at tt, the model's NF at 500 MHz is within 0.032 dB of
``.noise`` at every point (``make plots``). The NF falls as RL1 rises, from
3.10 to 2.78 dB, because RL1's own noise falls and the CG path gains, while M2's
term stays under 0.03. At 500 MHz the CG path lags the CS path, so the
cancellation is only partial in any case (the residual is 0.8), and the
boosted M2 is too small for that to matter. RL1 is held under A Rs for the
bandwidth instead.

The model's unboosted LNA of the same supply current needs gm2 = 1/Rs, which at
M2's gm/ID takes 2.5 mA a side instead of 0.36 mA, and leaves the CS pair 35%
less current. Its NF at 500 MHz is 4.1 dB against 2.9 dB for the boosted LNA.

Layout
------

The core (lna_cg, lna_cs and lna_out, both halves) is one cell, lna_core, drawn
by ``layout/lna_core.tcl`` with the kit's Magic device generators. ``make
layout`` writes ``build/gds/lna_core.gds`` with the other two cells, and
``make layout-plot`` draws ``doc/layout_lna.png`` and ``doc/layout_core.png``. The device sizes sit in one table at the top of the
script, named as the netlist's instances, so that a size change is one edit
there and one in ``spice/``. The three layout scripts share their few drawing
helpers (grid snapping, rectangles, vias, labels and device placement) in
``layout/draw.tcl``.

The P half is on the left and the N half on the right, mirror images about
x = 0. Every matched pair is one row of units centred on the axis, common
centroid (P N N P) where the finger count splits evenly and interdigitated
otherwise, with a shorted dummy at each end and a tie ring around the row. The
MIM capacitors form a row at the top with their bottom plates on the driving
side. M5 and RB5 sit just above C5, so that cgp and the M5 gates stay short,
and the centre decouplings sit beside the rows of pairs. Ports are labelled on
metal in the cell.

The shunt is one common-mode block, so it sits on the P side only, in the strip
between the Rout centre decoupling and RL1's vdd track. Its rows run outward
from the sink XMS, which is strapped on met3 to the RL2 centre track (about
0.15 ohm), and each replica lies beside its main device with dummies. XCS lies
just above RL1's vdd track with its bottom plate on x, which the drains reach
through short tongues, so that x and the sink's gate stay short. The slow
parts (XRBS, XRCG and XCC) lie under the decoupling rows. The ten XRZ units
form one row on the axis between the two decoupling banks. The sense pin is
labelled on met4 between XMC and XMCR and joined to cmcs on met5 in the top
cell, as vb4 is. The shunt fits inside the old outline, so the core is still
184,200 um2.

The gain step is drawn in the M5 and M6 rows themselves. Each row holds, from
the left, the P half's switch, then the four segments as P always-on,
P switched, N always-on, N switched, mirrored about the axis, and the N half's
switch at the right end. Every segment is split into two units at mirror
positions, so it is common-centroid with its twin in the other half, and the
always-on units, the part that remains in low gain, have the row's centroid
too. The switch's source diffusion is on the switched segments' source
track, so no wire but that track lies between the two. These rows carry three
nets in some bands, so a third m3 track runs between the usual two. The
M5 and M6 fingers are narrower than before (7.7 and 15.4 um against 9 and
18 um), and the two rows keep their earlier heights, so that nothing above
them moved. The switch drivers lie in the N half's strip between the Rout
centre decoupling and RL1's vdd track, the free mirror image of the shunt's
strip. From the inside there are a PMOS row (XINVP, XDRVP), the gain_low_a
channel, an NMOS row (XINVN, XDRVN) and the small inverter. Both rows list
the inverter first, so each track height carries one net across the strip
and every track can run to its channel over the other units. The small
inverter's fingers are narrower than the rows', so the row generator would
put its tracks at other heights. Its two devices are drawn apart, with
drain and source on m1 stubs to the sides and their tracks at the rows'
heights.
gain_low runs on met4 at x = 48.5 um from the core's lower edge, where it is
labelled, up to the drivers. gain_low_p comes down at x = 51.5 um to the
M6 row's switch gates. gain_low_b rises at x = 54 um, turns under the MIM
row and goes up between CX and C2 to the M5 row. XCKP and XCKN lie beside
the M5 row above CX, mirrored about the axis, with their tops level with
C5's so that their top plate bars join C5's, and their bottom plates rise on
met3 to the M5 row's lower gain_low_b track. The top cell carries gain_low on
down into the gap above the bias block, where its pin is.

lna_bias is drawn by ``layout/lna_bias.tcl`` in the same way. The constant-gm
pair is one row (B B A B B, the K = 4 units around the unit device) with a
dummy at each end inside its own tie ring. The PMOS mirror on pbias is one
diffusion of 30 fingers of 10 um, in pairs sharing a drain and ordered
symmetrically about the centre, so that every branch has the array's
centroid, with a dummy finger at each end and an n-well ring. The NMOS
replicas sit beside the mirror, and the damped decoupling fills the lower part
of the cell. Its vdd and vss straps run along its left and right edges on met3,
and the bias lines and en leave from the middle of its top edge.

The top cell lna (``layout/lna.tcl``) places the bias block 30 um below the
core, centred on its axis. Each bias line leaves the core downwards on met4,
turns on met3 at its own level in the gap and drops onto its pin on met4, so
the lines cross without a via. The two self-bias loops (cmcs to vb4, cmout to
vb5) and the shunt loop (cmcs to sense) close on met5 over the core, which the core leaves free, and so do the
outputs and the vdd strap. The core's bottom met3 bar carries vss straight down
to the bias block's vss strap.

``signoff/lna_core.toml``, ``signoff/lna_bias.toml`` and
``signoff/lna_top.toml`` hold each cell's DRC, LVS and extraction and one row
each, and ``signoff/lna.toml`` judges every row of the specification on the
whole LNA's extraction. The loops bench opens the self-bias loops between the
blocks, so it runs on the core's and the bias block's own extractions, without
the top cell's wiring.

.. image:: layout_lna.png
