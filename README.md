# pigwide

pigwide is an inductorless, fully differential, noise-cancelling LNA for the
input of a terrestrial and cable TV tuner SoC on SKY130. It covers 40 MHz to
1 GHz from a 75 ohm differential source at 1.62 to 1.98 V and -40 to 85 C.

The common-gate input pair gives the match, and each common-gate gate is driven
through a MIM capacitor from its own half's common-source output, so its
transconductance is boosted by 1 + A and it needs only about 4 mS. The
common-source pair reuses its current in a PMOS. The output stage adds each
half's common-gate drain to the opposite half's common-source output, which
cancels the common-gate noise when RL1 = A Rs.

```
 75 ohm  balun
 source -)||(-- inp --+--> lna_cg  M2+ with RL1 ------------ cgp --> M5+ --+
         )||(         |       ^ gate through C2                             +--> outp   (lna_out)
   centre tap to vss  |       |                              csn --> M6+ --+
                      +--> lna_cs  M1+, M4+ over M3+, RL2 -- csp --> M6- of outn
                inn -- the other half, a mirror image, gives cgn, csn and outn
                en ---> lna_bias  constant gm, start-up --> vb_cg, vb_cs, vb_casc
```

The whole LNA is drawn: the core (lna_cg, lna_cs and lna_out) as one cell,
lna_core, the bias block as lna_bias, and the top cell lna from both. The IP
holds no logic (en and gain_low are static CMOS pins), so it has no logic testbench, flow or
logic fault. The datasheet for integration is the pigwide LNA datasheet
([doc/datasheet.rst](doc/datasheet.rst)). The design is described in the design
notes, pigwide design ([doc/design.rst](doc/design.rst)), the review findings and
their status in Design review findings
([doc/design_review.rst](doc/design_review.rst)), and the failures met on the
way in Design failures ([doc/failures.rst](doc/failures.rst)).

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | common-gate sources, 37.5 ohm each; the balun's centre tap returns about 0.4 mA from each to vss |
| outp, outn | output | to the mixer, about 0.86 V DC at tt, AC-coupled into 0.5 pF and 2 kohm a side |
| en | input | 1.8 V CMOS, high turns the LNA on, low leaves leakage only |
| gain_low | input | 1.8 V CMOS, high takes 6 dB off the gain, low (or tied to vss) is full gain |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Every figure below is from one run of `make signoff` (`signoff run` on each
configuration in `signoff/`) on commit c6af648, over the five corners tt,
slow_hot, slow_cold, fast_cold and fast_hot, on the whole LNA drawn and
extracted (capacitance only). Rows of the specification at tt alone say so,
and rows over mismatch are the 30 fixed-seed samples at tt. The model rows
compare the Python model with `.noise` on the same extracted netlist.

| row | limit | full gain, worst | low gain, worst |
|---|---|---|---|
| differential gain at 500 MHz | 8 dB min | 18.1 dB (fast_hot) | 12.2 dB (fast_hot) |
| upper -3 dB frequency | 1.2 GHz min | 1.27 GHz (slow_hot) | 1.33 GHz (slow_hot) |
| lower -3 dB frequency | 20 MHz max | 1.01 MHz (fast_cold) | 1.06 MHz (fast_cold) |
| gain peaking, 10 MHz to 10 GHz | 1 dB max | 0.87 dB (slow_hot) | 0.73 dB (slow_hot) |
| NF, 40 MHz to 1 GHz | 4.5 dB max (low gain 5.0 dB, own row) | 4.30 dB (slow_hot) | 5.22 dB (fast_hot), missed |
| NF at tt | 3.0 dB max (stretch) | 3.49 dB, missed | 4.16 dB |
| NF at slow_hot, bare pins and with 0.4 pF of pad a pin | 4.5 dB max (low gain 5.0 dB) | 4.30 dB, 4.49 dB with the pad | 5.12 dB, 5.30 dB with the pad, missed |
| NF at tt, bare pins and with 0.4 pF of pad a pin | 3.0 dB max (stretch) | 3.49 dB, 3.65 dB with the pad | 4.16 dB, 4.31 dB with the pad |
| differential S11 with 0.4 pF of pad a pin (own rows) | -8 dB max | -8.62 dB (slow_hot) | -8.63 dB (fast_hot) |
| differential S11, 40 MHz to 1 GHz | -8 dB max | -9.64 dB (slow_hot) | -9.65 dB (fast_hot) |
| Rollett K, 10 MHz to 10 GHz | 1 min | 84 (slow_cold) | 127 (tt) |
| IIP3, 450 and 460 MHz tones | -12 dBm min | -7.9 dBm (tt only) | -8.2 dBm (tt only) |
| supply power | 36 mW max (tt only) | 34.9 mW | 30.2 mW |
| model against simulated NF at 500 MHz | 0.5 dB max | 0.12 dB (slow_hot) | 0.10 dB (fast_cold) |

| row of the gain step (own rows) | limit | worst |
|---|---|---|
| step at 500 MHz | 5.5 to 6.5 dB | 5.82 dB (fast_cold), 6.32 dB (slow_cold), 6.10 dB at tt |
| step over 30 mismatch samples | 5.5 to 6.5 dB | 6.06 to 6.15 dB |
| step flatness, 40 MHz to 1 GHz | 0.5 dB max | 0.19 dB (slow_cold) |
| gain 1 us after gain_low changes, against its settled value | 0.2 dB max | 0.03 dB (fast_cold) |
| output common-mode excursion after a change | 50 mV max | 47 mV (slow_cold) |
| supply current with en low and gain_low high | 10 uA max | 2.3 uA (fast_hot) |

| other row | limit | worst |
|---|---|---|
| 500 MHz gain in transient | 8 dB min | 18.1 dB (fast_hot) |
| start-up settling | 50 us max | 43.1 us (slow_cold) |
| supply current once started | 5 mA min | 11.5 mA (slow_cold) |
| ringing after kicks, 1 nH, 10 nH and 100 nH feeds (the last two own rows) | 2 mV max | 0.0090, 0.0041, 0.0047 mV |
| lowest supply conductance, 1 MHz to 5 GHz (own row) | 0 S min | +27.3 mS (fast_cold) |
| the same over 30 mismatch samples (own row) | 0 S min | +26.5 mS |
| M4, M5 and shunt loop phase margins (own rows) | 45 deg min | 63, 95 and 57 deg (slow_cold, slow_hot, slow_cold) |
| the same loops with gain_low high (own rows) | 45 deg min | 63, 97 and 58 deg (slow_cold, slow_hot, slow_cold) |
| supply current with en low, averaged 15 to 30 us after en falls, before the outputs' coupling capacitors have discharged; the settled leakage at fast_hot is higher (own row) | 10 uA max | 2.661 uA (fast_hot) |
| largest gate voltage of M1, M2 and M5 in start-up and power-down (own row) | 2.0 V max | 1.98 V (fast_cold) |
| RL1 against A Rs, from the model (own row) | 0.8 to 1.25 | 0.85 (fast_cold) |
| gain, NF, S11 and K over 30 mismatch samples (own rows) | as the rows above | 20.4 dB, 3.59 dB, -9.72 dB, 91 |
| common-mode conversion, 30 samples (stretch) | -30 dB max | -10.5 dB, missed |
| core gain, drawn core alone (`lna_core`) | 8 dB min | 18.1 dB (fast_hot) |
| bias settling, drawn bias block alone (`lna_bias`) | 50 us max | 40.8 us (slow_cold) |
| gain of the drawn top cell (`lna_top`) | 8 dB min | 18.1 dB (fast_hot) |

The low-gain NF misses the design's 5.0 dB target at slow_hot (5.12 dB, at
1 GHz) and fast_hot (5.22 dB, at 40 MHz), and its row is open in
`signoff/pending` after three attempts. The design notes (Gain step) have
both modes at every corner.

In the SoC each input pin also carries a bond pad and ESD devices. The IP's
budget for them is 0.4 pF a pin, and own rows (ending in `_pad`) hold the
specification's limits with it at every corner. Every one is met but the
low-gain NF, which misses at bare pins too. NF with the pad at slow_hot meets
the 4.5 dB row but not the 4.3 dB that the design budgets for the pad; three
attempts at the pins' own capacitance are in the design failures.

At one crossing of the specification's ranges that the five corners leave out
(fast devices at 1.98 V with high resistors and capacitors, `make crossings`
on commits a288329 and fb0eba5) the supply conductance is negative from about 3 to 60 MHz
(-33.8 mS at 85 C) and a 100 nH supply feed makes the LNA oscillate. This is
open in `signoff/pending`; the other crossings meet every row but the
low-gain NF.

The whole LNA is 284,144 um2 (lna.area_um2), of which the core is
184,205 um2 (lna_core.area_um2) and the bias block 44,036 um2. Each of the
three cells passes DRC (Magic and KLayout) and LVS (netgen). Four planted
slips, in five fault runs, are each caught: M6's gates drawn on their own half (LVS in `lna_core`, and
the transient gain of the whole LNA), RL1 at the RL2 unit's length (the
model's balance row), the shunt amplifier's gate filter capacitor joined on
the wrong side of its resistor (the supply conductance row), and M6's
switched segment drawn with the always-on segment's finger count (the step
row).

![Layout of the whole LNA](doc/layout_lna.png)

![Gain and NF in both gain modes at every corner](doc/gain_step_corners.png)

The core holds an active shunt (`spice/lna_shunt.spice`) that holds the
common-source pair's common mode at AC ground, so that the supply pin is a
positive conductance from 1 MHz to 5 GHz at each of the five corners. From
about 15 kHz to 300 kHz it is still negative at four corners (-19.4 mS near
50 kHz, fast_cold), and at the crossing of fast devices, 1.98 V and high
resistors it is negative from about 3 to 60 MHz; `signoff/pending` lists both.
The design notes (Supply port) explain the cause and the shunt.

The curves are from the ac, ac_low, noise and noise_low benches on the
extracted LNA, plotted by `make plots`, and the layout by `make layout-plot`.
The datasheet has the rest of the plots, the model's figures and the
linearity sweeps.

Rows still open, with their reasons, are listed in `signoff/pending`, which CI
prints.

## Set-up and use

The project needs ngspice 45, Magic 8.3 with the sky130A PDK under `PDK_ROOT`,
Python 3.11 with `venv`, GNU make and the sign-off command `signoff` (which
itself runs netgen and KLayout), all present on the project's machines. Python
packages are installed into `build/venv` from `requirements.txt`.

Run the main job (the whole LNA in transient at tt):

    make function

Run the tests of the measurement code:

    make test

Both commands install what they need on first use. Other targets:
`make layout` draws the core, the bias block and the top cell into
`build/gds/` (the benches use them), `make tables` sweeps the gm/ID tables into
`build/tables/gmid.csv`, `make sim BENCH=noise CORNER=slow_hot` runs one bench
at one corner, `make op CORNER=slow_cold` prints the schematic's operating
point and headroom, `make signoff` runs every configuration in `signoff/`,
`make datasheet` writes the datasheet's tables from that run, `make plots` and
`make layout-plot` draw the committed plots, and `make crossings` and
`make sweeps` run the crossings of the specification's ranges and the
linearity sweeps (both outside CI).

## Sign-off

`signoff` is a required tool. It runs the benches in `bench/` at every corner
and the mismatch samples, and judges each figure against the limits. The
specification's limits are in `signoff/lna.limits.toml` (the whole LNA,
configuration `signoff/lna.toml`) and `signoff/lna_core.limits.toml` (DRC, LVS,
extraction and the core's own gain row, configuration `signoff/lna_core.toml`).
`signoff/lna_bias.toml` and `signoff/lna_top.toml` hold the bias block's and
the top cell's own DRC, LVS, extraction and one row each. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `.ci/run` installs the packages, runs
the tests, runs `signoff run` on every configuration and prints
`signoff/pending`.

The benches below were timed in one run of `make signoff` on commit 5827606,
on 8 cores with nothing else running. The four configurations took 13 minutes
of wall time and 70 minutes of CPU time (`time`, user), against 19 minutes
and 119 minutes for the decks of commit e80bfc2 on the same machine, which
had no gain step. The longest single run was 2.8 minutes (gain_change). Each
time below is one run at tt on the extracted LNA, with the other benches
running beside it, and the last column is the bench's runs at every corner
and sample added up. `.ci/run` prints the CPU time and the longest runs at
its end.

| bench | one run at tt | all its runs |
|---|---|---|
| ac, ac_low, sparam, sparam_low, supply, noise, noise_low, off_low (each) | 4 to 8 s | 0.4 to 3.8 min |
| loops, model | 11 s, 28 s | 0.9, 2.1 min |
| function | 21 s | 1.7 min |
| kick, kick_feed, kick_feed100 | 60 s, 32 s, 32 s | 5.4, 2.6, 2.8 min |
| startup | 89 s | 7.2 min |
| iip3, iip3_low (tt only) | 156 s, 161 s | 2.6, 2.7 min |
| gain_change | 169 s | 13.4 min |

The four planted faults took 109 s of the whole LNA's run. In that run the
configurations ran one after another, and lna_bias, lna_core and lna_top took
about 2 minutes after the whole LNA's 9 (again so on 0b74787). `make signoff`
now runs them beside the whole LNA's, and prints each log whole once all
four have ended.
