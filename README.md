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
holds no logic (en is a static CMOS pin), so it has no logic testbench, flow or
logic fault. The datasheet for integration is `doc/datasheet.rst`. The design
is described in `doc/design.rst`, the review findings and their status in
`doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`.

## Results

The figures below are from `signoff sim signoff/lna.toml` runs of the ac,
ac_low, noise, sparam, loops, supply and model benches at the five corners
tt, slow_hot, slow_cold, fast_cold and fast_hot, and from `signoff run` on
`signoff/lna_core.toml`, `signoff/lna_top.toml` and `signoff/lna_bias.toml`,
all with the gain step and on the LNA drawn and extracted (capacitance
only). Rows marked "before the gain step" are from the last whole run of
`make signoff` on the design without it. Their benches (the transients and the
mismatch samples) were not rerun, and `signoff/pending` lists them. Rows of
the specification at tt alone say so. The model row compares the Python model
with `.noise` on the same extracted netlist.

| row | limit | worst | corner |
|---|---|---|---|
| differential gain at 500 MHz | 8 dB min | 18.1 dB | fast_hot |
| upper -3 dB frequency | 1.2 GHz min | 1.28 GHz | slow_hot |
| lower -3 dB frequency | 20 MHz max | 1.02 MHz | fast_cold |
| gain peaking, 10 MHz to 10 GHz | 1 dB max | 0.86 dB | slow_hot |
| NF, 40 MHz to 1 GHz | 4.5 dB max | 4.29 dB | slow_hot |
| differential S11, 40 MHz to 1 GHz | -8 dB max | -9.64 dB | slow_hot |
| Rollett K, 10 MHz to 10 GHz | 1 min | 82.7 | slow_cold |
| IIP3, 450 and 460 MHz tones (before the gain step) | -12 dBm min | -8.1 dBm | tt only |
| supply power (before the gain step) | 36 mW max | 35.2 mW | tt only |
| 500 MHz gain in transient (before the gain step) | 8 dB min | 15.6 dB | fast_hot |
| start-up settling (before the gain step) | 50 us max | 43.1 us | slow_cold |
| supply current once started (before the gain step) | 5 mA min | 11.6 mA | slow_cold |
| ringing after kicks, 1 nH feed (before the gain step) | 2 mV max | 0.0068 mV | fast_hot |
| model against simulated NF at 500 MHz | 0.5 dB max | 0.12 dB | slow_hot |
| gain step at 500 MHz (own row) | 5.5 to 6.5 dB | 5.82 and 6.32 dB, 6.10 dB at tt | fast_cold, slow_cold |
| gain step flatness, 40 MHz to 1 GHz (own row) | 0.5 dB max | 0.19 dB | slow_cold |
| upper -3 dB frequency in low gain (own row) | 1.2 GHz min | 1.34 GHz | slow_hot |
| lower -3 dB frequency in low gain (own row) | 20 MHz max | 1.06 MHz | fast_cold |
| gain peaking in low gain (own row) | 1 dB max | 0.72 dB | slow_hot |
| ringing after kicks, 10 nH feed (own row, before the gain step) | 2 mV max | 0.0068 mV | fast_hot |
| ringing after kicks, 100 nH and 1 ohm feed (own row, before the gain step) | 2 mV max | 0.0058 mV | fast_hot |
| lowest supply conductance, 1 MHz to 5 GHz (own row) | 0 S min | +26.9 mS | fast_cold |
| the same over 30 mismatch samples (own row, before the gain step) | 0 S min | +19.1 mS | tt |
| M4 and M5 bias loop phase margin (own rows) | 45 deg min | 63 deg | slow_cold |
| shunt loop phase margin (own row) | 45 deg min | 57 deg | slow_cold |
| supply current with en low (own row, before the gain step) | 10 uA max | 2.3 uA | fast_hot |
| largest device voltage in start-up (own row, before the gain step) | 2.0 V max | 1.98 V | fast_cold |
| RL1 against A Rs, from the model (own row) | 0.8 to 1.25 | 0.85 | fast_cold |
| gain, NF, S11 and K over 30 mismatch samples (own rows, before the gain step) | as above | 17.8 dB, 3.59 dB, -9.72 dB, 120 | tt |
| NF at tt (stretch) | 3.0 dB max | 3.48 dB, missed | tt |
| common-mode conversion, 30 samples (stretch, before the gain step) | -30 dB max | -15.5 dB, missed | tt |
| core gain, drawn core alone (`lna_core`) | 8 dB min | 18.1 dB | fast_hot |
| bias settling, drawn bias block alone (`lna_bias`) | 50 us max | 40.8 us | slow_cold |
| gain of the drawn top cell (`lna_top`) | 8 dB min | 18.1 dB | fast_hot |

The low-gain NF (noise bench with gain_low high) is 5.10 dB at slow_hot and
5.21 dB at fast_hot against the design's 5.0 dB target, and is listed in
`signoff/pending`. `doc/design.rst` (Gain step) has both modes at every
corner.

The whole LNA is 284,140 um2 (lna.area_um2), of which the core is
184,200 um2 (lna_core.area_um2) and the bias block 44,000 um2. Each of the three cells passes DRC (Magic and KLayout) and
LVS (netgen). Four planted faults are caught: M6's gates drawn on their own
half (LVS in `lna_core`, and the transient gain of the whole LNA), RL1 at
the RL2 unit's length (the model's balance row), and the shunt amplifier's gate
filter capacitor joined on the wrong side of its resistor (the supply
conductance row). Since the gain step only the first, in `lna_core`, was run.

![Layout of the whole LNA](doc/layout_lna.png)

![Gain and NF at every corner](doc/gain_nf_corners.png)

The core holds an active shunt (`spice/lna_shunt.spice`) that holds the
common-source pair's common mode at AC ground, so that the supply pin is a
positive conductance from 1 MHz to 5 GHz at every corner. From about 15 kHz
to 300 kHz it is still negative (-25.4 mS near 54 kHz, fast_cold), which
`signoff/pending` lists. `doc/design.rst` (Supply port) explains the cause and the shunt.

The curves are from the ac and noise benches on the extracted LNA, plotted by
`make plots`, and the layout by `make layout-plot`. The datasheet has the rest
of the plots, the model's figures and the linearity sweeps.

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

The benches below were timed in one run of `make signoff` on 8 cores. The
whole run took 22 minutes for the four configurations, of which 19 minutes
were the whole LNA's benches and 2 minutes its planted faults. Each time is one
run at tt on the extracted LNA, with the other benches running beside it.

| bench | time |
|---|---|
| ac, noise, sparam, supply, loops, mismatch (each sample), model | 2 to 12 s |
| function | 88 s |
| kick, kick_feed, kick_feed100 | 242 s, 252 s, 224 s |
| startup | 578 s |
| iip3 | 916 s |
