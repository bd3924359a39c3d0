# Gotlume at the crossings

The sign-off corners pair slow transistors with 3.0 V and wcs passives, and fast ones with 3.6 V and bcs passives. The supply, temperature and passive ranges of the specification also allow the four crossings below. You run each block's shortest bench once at each of them with `make crossings`, outside CI. The target adds the four corners to each block's own configuration under build/crossings/ and runs `signoff sim` there, so the drawn blocks run extracted and the input stage and bias source from their schematics.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_3v6 | ss | 3.6 V | -40 C | wcs |
| ss_bcs | ss | 3.0 V | -40 C | bcs |
| ff_wcs | ff | 3.6 V | -40 C | wcs |

The figures below come from one run of `make crossings` on the circuits and layout scripts of commit 54ce656, on 2026-12-21.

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
| Rise at 32 mA (ps) | 145.5 | 111.3 | 134.0 | 96.6 | 250 |
| Fall at 32 mA (ps) | 160.9 | 139.4 | 155.6 | 127.3 | 250 |
| Pulse width at 32 mA (ns) | 1.242 to 1.243 | 1.232 | 1.231 to 1.232 | 1.237 to 1.238 | 1.20 to 1.30 |
| Pulse width at 8 and 2 mA, low range (ns) | 1.223 to 1.243 | 1.228 to 1.237 | 1.202 to 1.235 | 1.242 to 1.263 | 1.20 to 1.30 |
| Pulse width at 8 mA, high range (ns) | 1.207 | 1.187 | 1.181 | 1.206 | 1.20 to 1.30 |
| Slowest edge of the other settings (ps) | 171.5 | 203.6 | 197.4 | 190.0 | 250 |
| Tail minimum in the burst (V) | 0.976 | 1.353 | 0.847 | 1.613 | 0.7 |
| Hand-over at 32 mA (%) | 86.7 | 77.6 | 77.6 | 79.6 | 90 |
| Hand-over in the other settings (%) | 49.1 to 83.7 | 34.0 to 74.1 | 32.2 to 73.8 | 42.2 to 76.6 | 90 |
| Full scale, high range (mA) | 31.86 | 32.09 | 32.09 | 32.22 | 28.8 to 35.2 |
| Full scale, low range (mA) | 8.04 | 8.10 | 8.01 | 8.14 | 7.2 to 8.8 |
| Bias current (mA) | 8.39 | 8.18 | 8.05 | 8.21 | 7.2 to 8.8 |
| Supply power (mW) | 60.0 | 72.6 | 58.3 | 75.2 | 70, at tt only |

Every figure that holds at the sign-off corners also holds at the crossings. The 8 mA high-range width (1.181 ns at ss_bcs) and the hand-over in every setting miss as they do at the corners, and both stay on the open list with their attempts in the design failure notes. Supply power exceeds 70 mW at the two 3.6 V crossings, since the buffer currents are set by reference currents and the power scales with the supply. The specification's power limit applies at the typical corner only, where the driver took 66.2 mW in the CI run recorded in the README.

## Not run

The wake-up, sleep, loop, peaking and node benches were not run at the crossings, and neither were mismatch samples of the burst.
