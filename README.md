# Gotlume

Gotlume is the burst-mode VCSEL driver of an indirect time-of-flight depth sensor on IHP SG13G2. It switches 2 to 32 mA of modulation current into the emitter as 400 MHz square-wave bursts, adds up to 8 mA of DC bias, and sleeps between bursts with every leg cut. Every device is an sg13_hv transistor, an rppd resistor or a MIM capacitor, on one 3.0 to 3.6 V supply.

The data input is terminated on chip and amplified by a resistively loaded pair. The pre-driver's loads are rppd resistors with PMOS active inductors beside them, whose gate resistors make them inductive at the on side and speed both edges. Two output pairs, one for each segment of a cascoded mirror, steer its current between the emitter and a matched dummy, and a second cascoded mirror sinks the bias current from the emitter. Each gate line of both mirrors has its own buffer, powered only while enabled, so the driver delivers full pulses within 20 ns of waking.

```
               iref_core                                 iref_mod, range
                   |                                            |
 inp --+   +---------------+   +-----------+   +--------------+ |  +-------------------+
       +---| input_stage   |---| predriver |---| output_stage |-+--| modulation_source |
 inn --+   | terminations, |   | pair, rppd|   | switch pairs |tail| cascoded mirror   |
           | pair, core    |   | loads and |   +--------------+    +-------------------+
           | bias          |   | PMOS      |      |        |                ^
           +---------------+   | inductors |     outn     outp --+          |
                   |           +-----------+   (dummy) (emitter) |          |
                   |                 ^                           |   +-------------+
                   +----- vbias -----+---------------------------+---| bias_source |-- iref_bias
                                                                     +-------------+
  en_mod and en_bias enable the blocks; either keeps the core bias alive.
```

## Results

The figures below come from the CI run (`.ci/run`, which calls `signoff run signoff/gotlume.toml`) on a clean clone of commit 2bd3498 on 2026-12-20, on the schematic (no block is drawn yet), with the corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). Rows with mismatch ran fixed-seed samples at every corner. The worst value and its corner are given.

| Row | Limit | Worst (corner) | Source | Status |
|---|---|---|---|---|
| High-range full scale | 28.8 to 35.2 mA | 31.67 to 32.67 mA, farthest at tt sample 4 | schematic, with mismatch | met |
| Low-range full scale | 7.2 to 8.8 mA | 7.90 to 8.17 mA, farthest at tt sample 5 | schematic, with mismatch | met |
| Rise at 32 mA (10-90%) | 250 ps | 182.6 ps (ss_hot) | schematic, with mismatch | met |
| Fall at 32 mA (10-90%) | 250 ps | 178.5 ps (ss_hot) | schematic, with mismatch | met |
| Pulse width at 400 MHz, 32 mA | 1.20 to 1.30 ns | 1.224 ns (ss_cold sample 4) | schematic, with mismatch | met |
| Wake-up to within 10% | 20 ns | 13.9 ns (ss_cold) | schematic | met |
| Sleep current | 10 uA at ff_hot | 1.76 uA (ff_hot) | schematic | met |
| Supply power | 70 mW at tt | 66.1 mW (tt) | schematic | met |
| Buffer loop phase margin | 45 deg | 49.7 deg (ff_hot) | schematic | met |
| Eight pulses, typical corner | 8 | 8 (tt) | schematic | met |
| Eight pulses, every corner | 8 | 8 (every corner) | schematic | met |
| Load self-resonance (own row) | 2 GHz | 2.13 GHz (ss_hot) | schematic | met |
| Rg times gm (own row) | above 1 | 3.14 (ff_hot) | schematic | met |
| Rise without peaking over rise with it (own row) | 1.2 or more | 1.34 (ss_cold) | schematic | met |
| Low-range bursts, 2 and 8 mA (own rows) | 8 pulses, 250 ps | 8 pulses, rise 146 ps (ss_hot), fall 179 ps (ss_cold) | schematic | met |
| Low-range pulse width (own row) | 1.20 to 1.30 ns | 1.221 ns (ss_hot) | schematic | met |
| 8 mA high-range bursts (own rows) | 8 pulses, 250 ps | 8 pulses, rise 88 ps, fall 148 ps (ss_hot) | schematic | met |
| 8 mA high-range pulse width (own row) | 1.20 to 1.30 ns | 1.182 ns (ss_cold) | schematic | open |
| Hand-over at 32 mA (own row) | 90% | 73.9% (ss_cold) | schematic | open |
| Hand-over, other settings (own row) | 90% | 25.1% (ss_cold, 8 mA high range) | schematic | open |
| Emitter peak on wake (own row) | 10% | 1.5% (ss_hot) | schematic | met |
| Bias current, en_bias alone (own row) | 7.2 to 8.8 mA | 7.92 to 8.16 mA | schematic | met |
| Bias current, both enables, data low (own row) | 7.2 to 8.8 mA | 7.98 to 8.43 mA, highest at ff_hot | schematic | met |
| Largest node excursion in sleep (own row) | 0.1 V | 0.090 V (ss_cold) | schematic | met |
| Lowest tail voltage in a burst (own row) | 0.7 V | 0.732 V (ss_hot) | schematic | met |
| Model rise agreement | 15% | not built | model | open |
| Rise time, stretch | 150 ps at tt | 135.5 ps (tt) | schematic | met, printed only |

Every row must also hold after extraction. None of the blocks is drawn yet, so no figure above comes from an extracted layout. The open items, with their best figures, are in signoff/pending, which `make test` prints before the sign-off run.

The burst was also run by hand, outside CI, at the four crossings that the specification's ranges allow (ff at 3.0 V and 85 C with bcs passives, ss at 3.0 V and -40 C with bcs passives, ff at 3.6 V and -40 C with wcs passives, ss at 3.6 V and 85 C with wcs passives), in all four burst settings, on the schematic of commit 907837d. Every setting gave eight pulses, rise and fall of 180 ps or less, and widths of 1.21 to 1.26 ns, except the 8 mA high-range width (1.180 to 1.205 ns) and the hand-over (25 to 85%), which stay open as at the corners. The other benches were not run at the crossings.

The hand-over is the least summed switch current (emitter plus dummy, with the bias taken out) over its held value during a burst. The switch gates cross 0.6 to 0.7 V under their high level, so the switches break before they make and the tail dips at every crossing. The design failure notes record seven ways of raising the crossing that were tried and dropped, and a run with ideal gate drive that puts 90% out of reach at 8 and 2 mA with these switches.

## Layout

Three blocks are drawn, each by a short Magic script under layout/ that places the kit's device generators and wires them by hand. `make layout` writes each GDS under build/gds/ with EXTBlock added over the rppd bodies, extracts it with `signoff extract`, and merges the parallel fingers of the extraction into devices with m, so that the whole driver simulates the extracted blocks in minutes. Each block has its own configuration of kind analog, signoff/BLOCK.toml, with DRC, LVS, extraction and one row on the block alone.

| Block | Area | Matching | Own row |
|---|---|---|---|
| Pre-driver | 4,442 um2 | pair, loads and inductors mirrored about the block's axis, outputs leaving on the output stage's side with 75 fF each | swing at least 1.0 V |
| Output stage | 5,810 um2 | each switch pair interdigitated ABBA in six-finger units, gate buses mirrored, drains and tails sized for 40 mA at 85 C | tails at 0.75 V or more at the crossing |
| Modulation source | 57,435 um2 | both segments and the reference unit in one common-centroid array with dummies, cascodes in the same order | mirror ratio 320 within 10%, with mismatch |

The metal of the output stage and the mirror's tails follows the maximum current densities of the SG13G2 process specification. The input stage and bias source are not drawn and are simulated from their schematics.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Magic and `signoff` on the path. Install the Python packages into the clone and put them first on your path:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
export PATH=$PWD/.venv/bin:$PATH
```

Then `make layout` draws the pre-driver, output stage and modulation source and extracts them, `make sim` runs the burst at the typical corner, prints its figures and writes doc/burst_tt.png, and `make test` draws the blocks, runs the measurement tests and every sign-off configuration. CI runs `.ci/run`, which installs the same packages and calls `make test`.

## Sign-off

The project needs the `signoff` command, installed on the machine, to judge its benches against the limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any item stands in signoff/pending the verdict is SIGNOFF OPEN at best.

`make nodes` rewrites doc/nodes.rst, the table of every node's level with data held low and high and asleep at tt, ss_cold, ss_hot and ff_hot, beside each tail's current, and a table of each device's largest gate and drain voltage at ff_hot.

## Run time

One burst run (`signoff sim signoff/gotlume.toml burst --corner CORNER --samples 0`, including the measurement) took 16.7 s at tt, 16.3 s at ss_cold, 13.0 s at ss_hot and 14.3 s at ff_hot on this machine. The whole CI run (`.ci/run` on a clean clone with an empty HOME, package installation included) took 2 min 55 s on eight cores (commit a3f2942) and 8 min 31 s pinned to two cores with taskset (commit df9587a), against the targets of 30 and 120 minutes.

## Layout of the repository

| Path | Holds |
|---|---|
| circuit/ | one block a file, and gotlume.spice for the top level |
| benches/ | the ngspice decks and their shared bench conditions |
| gotlume/ | the Python package that reads the waveforms and measures them |
| layout/ | one Magic script a drawn block, the GDS finishing step and the finger merge |
| signoff/ | the sign-off configurations, the copied limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| doc/ | the design review, the node table and the design failure notes |
