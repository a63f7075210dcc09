# pigwide

pigwide is an inductorless, fully differential, noise-cancelling LNA for the
input of a terrestrial and cable TV tuner SoC on SKY130. It covers 40 MHz to
1 GHz from a 75 ohm differential source at 1.62 to 1.98 V and -40 to 85 C.

The common-gate input pair gives the match, and each common-gate gate is driven
through a MIM capacitor from its own half's common-source output, so its
transconductance is boosted by 1 + A and it needs only about 5 mS. The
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

The design is described in `doc/design.rst`, the review findings and their
status in `doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`.

## Results

Every figure below is from the schematic (transistors with junction areas and
estimated wire loads, nothing drawn or extracted yet), from one run of
`signoff run signoff/lna.toml` over the corners tt, slow_hot, slow_cold and
fast_cold. The worst corner is named.

| row | limit | worst | corner |
|---|---|---|---|
| differential gain at 500 MHz | 8 dB min | 17.4 dB | fast_cold |
| upper -3 dB frequency | 1.2 GHz min | 1.38 GHz | slow_hot |
| lower -3 dB frequency | 20 MHz max | 0.93 MHz | fast_cold |
| gain peaking, 10 MHz to 10 GHz | 1 dB max | 0.59 dB | slow_hot |
| NF, 40 MHz to 1 GHz | 4.5 dB max | 4.22 dB | slow_hot |
| differential S11, 40 MHz to 1 GHz | -8 dB max | -15.5 dB | fast_cold |
| Rollett K, 10 MHz to 10 GHz | 1 min | 175 | fast_cold |
| IIP3, 450 and 460 MHz tones | -12 dBm min | -4.9 dBm | tt only |
| supply power | 36 mW max | 33.6 mW | tt only |
| 500 MHz gain in transient | 8 dB min | 17.4 dB | fast_cold |
| start-up settling | 50 us max | 29 us | slow_cold |
| supply current once started | 5 mA min | 10.7 mA | slow_cold |
| ringing after kicks | 2 mV max | 0.005 mV | slow_cold |
| model against simulated NF | 0.5 dB max | not built | |
| NF at tt (stretch) | 3.0 dB max | 3.77 dB, missed | tt |
| common-mode conversion, 30 seeds (stretch) | -30 dB max | -13.2 dB, missed | tt |

![Gain and NF at tt](doc/curves_tt.png)

The curves are from the ac and noise benches at tt, plotted by `make plots`.
Rows still open, with their reasons, are listed in `signoff/pending`, which CI
prints.

## Set-up and use

The project needs ngspice 45, Python 3.11 with `venv`, GNU make and the
sign-off command `signoff`, all present on the project's machines. Python
packages are installed into `build/venv` from `requirements.txt`.

Run the main job (the whole LNA in transient at tt):

    make function

Run the tests of the measurement code:

    make test

Both commands install what they need on first use. Other targets:
`make tables` sweeps the gm/ID tables into `build/tables/gmid.csv`,
`make sim BENCH=noise CORNER=slow_hot` runs one bench at one corner, and
`make signoff` runs every configuration in `signoff/`.

## Sign-off

`signoff` is a required tool. It runs the benches in `bench/` at every corner
and the mismatch samples, and judges each figure against the specification's
limits in `signoff/lna.limits.toml`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `.ci/run` installs the packages, runs the
tests, runs `signoff run` on every configuration and prints `signoff/pending`.

Each bench was timed once at slow_cold with `signoff sim`:

| bench | time |
|---|---|
| ac | 2 s |
| noise | 2 s |
| sparam | 2 s |
| iip3 | 51 s |
| function | 7 s |
| startup | 25 s |
| kick | 45 s |
| mismatch, 30 samples on 2 cores | 14 s |
