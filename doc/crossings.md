# Gotlume at the crossings

The sign-off corners pair slow transistors with 3.0 V and wcs passives, and fast ones with 3.6 V and bcs passives. The supply, temperature and passive ranges of the specification also allow the four crossings below. You run each block's shortest bench once at each of them with `make crossings`, outside CI. The target adds the four corners to each block's own configuration under build/crossings/ and runs `signoff sim` there, so the drawn blocks run extracted and the input stage and bias source from their schematics.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_3v6 | ss | 3.6 V | -40 C | wcs |
| ss_bcs | ss | 3.0 V | -40 C | bcs |
| ff_wcs | ff | 3.6 V | -40 C | wcs |

The figures below come from one run of `make crossings` on the circuits and layout scripts of commit b0023aa, on 2026-12-21.

## Drawn blocks

| Bench | Figure | ff_3v0 | ss_3v6 | ss_bcs | ff_wcs | Row |
|---|---|---|---|---|---|---|
| predriver | swing into 0.4 pF (V) | 1.039 | 1.283 | 1.219 | 1.174 | swing, at least 1.0 V, met |
| predriver | gate rise, 10-90% (ps) | 329 | 401 | 332 | 363 | none |
| predriver | gate fall, 10-90% (ps) | 90 | 103 | 102 | 87 | none |
| output_stage | tail at the crossing (V) | 1.094 | 1.534 | 1.008 | 1.697 | tail_crossing, at least 0.75 V, met |
| output_stage | off-switch leakage (uA) | 22.1 | 0.017 | 0.018 | 0.001 | none |
| mirror | full-scale ratio, ten mismatch samples | 318.0 to 330.5 | 317.1 to 333.0 | 314.9 to 330.1 | 317.7 to 334.5 | full_scale_ratio, 288 to 352, met |

## Whole driver

The burst, the burst settings and the full-scale bench ran without mismatch samples.

| Figure | ff_3v0 | ss_3v6 | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| Pulses in every setting | 8 | 8 | 8 | 8 | 8 |
| Rise at 32 mA (ps) | 136.2 | 106.4 | 124.1 | 94.1 | 250 |
| Fall at 32 mA (ps) | 170.1 | 143.6 | 160.7 | 131.9 | 250 |
| Pulse width at 32 mA (ns) | 1.266 to 1.267 | 1.253 to 1.254 | 1.254 to 1.255 | 1.257 to 1.258 | 1.20 to 1.30 |
| Pulse width at 8 and 2 mA, low range (ns) | 1.248 to 1.266 | 1.251 to 1.258 | 1.227 to 1.257 | 1.261 to 1.285 | 1.20 to 1.30 |
| Pulse width at 8 mA, high range (ns) | 1.228 to 1.229 | 1.210 to 1.211 | 1.205 to 1.206 | 1.227 to 1.228 | 1.20 to 1.30 |
| Slowest edge of the other settings (ps) | 190.3 | 211.0 | 204.5 | 198.9 | 250 |
| Tail minimum in the burst (V) | 0.980 | 1.357 | 0.847 | 1.623 | 0.7 |
| Hand-over at 32 mA (%) | 87.1 | 77.5 | 77.6 | 79.7 | 90 |
| Hand-over in the other settings (%) | 50.0 to 84.0 | 34.9 to 74.2 | 33.5 to 73.8 | 42.9 to 76.8 | 90 |
| Full scale, high range (mA) | 32.11 | 32.09 | 32.09 | 32.22 | 28.8 to 35.2 |
| Full scale, low range (mA) | 8.07 | 8.10 | 8.01 | 8.14 | 7.2 to 8.8 |
| Bias current (mA) | 8.48 | 8.18 | 8.05 | 8.21 | 7.2 to 8.8 |
| Supply power (mW) | 59.8 | 72.6 | 58.2 | 75.2 | 70, at tt only |

Every figure that holds at the sign-off corners also holds at the crossings. The narrowest pulse is 1.205 ns (8 mA in the high range, ss_bcs) and the widest 1.285 ns (low range, ff_wcs). The hand-over misses in every setting as it does at the corners, and stays on the open list with its attempts in the design failure notes. Supply power exceeds 70 mW at the two 3.6 V crossings, since the buffer currents are set by reference currents and the power scales with the supply. The specification's power limit applies at the typical corner only, where the driver took 66.1 mW in the CI run recorded in the README.

## Not run

The wake-up, sleep, loop, peaking and node benches were not run at the crossings, and neither were mismatch samples of the burst.
