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

The core (lna_cg, lna_cs and lna_out) is drawn as one cell, lna_core. The
design is described in `doc/design.rst`, the review findings and their status
in `doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`.

## Results

Every figure below is from one run of `make signoff` (`signoff run` on
`signoff/lna.toml` and `signoff/lna_core.toml`) over the five corners tt,
slow_hot, slow_cold, fast_cold and fast_hot. The core is drawn and extracted
(capacitance only). The bias block is its schematic, with junction areas and
estimated wire loads on the bias lines. Rows of the specification at tt alone
say so.

| row | limit | worst | corner |
|---|---|---|---|
| differential gain at 500 MHz | 8 dB min | 16.2 dB | fast_hot |
| upper -3 dB frequency | 1.2 GHz min | 1.35 GHz | slow_hot |
| lower -3 dB frequency | 20 MHz max | 1.03 MHz | fast_cold |
| gain peaking, 10 MHz to 10 GHz | 1 dB max | 0.79 dB | slow_hot |
| NF, 40 MHz to 1 GHz | 4.5 dB max | 4.28 dB | slow_hot |
| differential S11, 40 MHz to 1 GHz | -8 dB max | -9.65 dB | slow_hot |
| Rollett K, 10 MHz to 10 GHz | 1 min | 101 | slow_cold |
| IIP3, 450 and 460 MHz tones | -12 dBm min | -6.9 dBm | tt only |
| supply power | 36 mW max | 35.2 mW | tt only |
| 500 MHz gain in transient | 8 dB min | 16.2 dB | fast_hot |
| start-up settling | 50 us max | 39.6 us | slow_cold |
| supply current once started | 5 mA min | 11.5 mA | slow_cold |
| ringing after kicks, 1 nH feed | 2 mV max | 0.021 mV | slow_hot |
| ringing after kicks, 10 nH feed (own row) | 2 mV max | 0.025 mV | slow_hot |
| lowest supply conductance, 1 MHz to 5 GHz (own row) | 0 S min | -436 mS, missed | slow_cold |
| M4 and M5 bias loop phase margin (own rows) | 45 deg min | 82 deg | slow_cold |
| supply current with en low (own row) | 10 uA max | 2.3 uA | fast_hot |
| largest device voltage in start-up (own row) | 2.0 V max | 1.98 V | fast_cold |
| gain, NF, S11 and K over 30 mismatch samples (own rows) | as above | 18.2 dB, 3.65 dB, -9.83 dB, 110 | tt |
| model against simulated NF | 0.5 dB max | not built | |
| NF at tt (stretch) | 3.0 dB max | 3.49 dB, missed | tt |
| common-mode conversion, 30 samples (stretch) | -30 dB max | -17.4 dB, missed | tt |
| core gain, drawn core alone (`lna_core`) | 8 dB min | 16.2 dB | fast_hot |

The drawn core is 184,200 um2 (lna_core.area_um2) with 7,590 fF of wiring
capacitance (lna_core.wiring_fF), and passes DRC (Magic and KLayout) and LVS
(netgen).

![Layout of lna_core](doc/layout_core.png)

![Gain and NF at tt](doc/curves_tt.png)

The curves are from the ac and noise benches at tt on the extracted core,
plotted by `make plots`, and the layout by `make layout-plot`.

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
`make layout` draws the core into `build/gds/lna_core.gds` (the benches use
it), `make tables` sweeps the gm/ID tables into `build/tables/gmid.csv`,
`make sim BENCH=noise CORNER=slow_hot` runs one bench at one corner,
`make op CORNER=slow_cold` prints the schematic's operating point and headroom,
`make crossings` runs the short benches at the crossings of the specification's
ranges (outside CI), and `make signoff` runs every configuration in
`signoff/`.

## Sign-off

`signoff` is a required tool. It runs the benches in `bench/` at every corner
and the mismatch samples, and judges each figure against the specification's
limits in `signoff/lna.limits.toml` (the whole LNA, configuration
`signoff/lna.toml`) and `signoff/lna_core.limits.toml` (DRC, LVS, extraction
and the core's own gain row, configuration `signoff/lna_core.toml`). Only a
run whose last line reads `SIGNOFF PASS` is signed off. `.ci/run` installs
the packages, runs the tests, runs `signoff run` on every configuration and
prints `signoff/pending`.

The benches below were timed in one run of `make signoff` on 8 cores, which
took 11 minutes for both configurations. Each time is one run at tt on the
extracted core.

| bench | time |
|---|---|
| ac, noise, sparam, loops, mismatch (each sample) | 2 to 10 s |
| function | 52 s |
| kick, kick_feed | 141 s, 134 s |
| startup | 302 s |
| iip3 | 541 s |
