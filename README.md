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

Gotlume has no logic. Its enable and range inputs drive sg13_hv inverters inside the blocks, so the project has no logic bench, reset test or OpenROAD flow.

To integrate Gotlume, read its datasheet, doc/datasheet.md: pins, operating conditions, the electrical table over the corners, curves and application notes. This README covers the design, its verification and how you run it.

## Results

The figures below come from the CI run (`.ci/run`, which calls `make test`) on a clean clone of commit 2b31d92 on 2026-12-21, with the pre-driver, output stage and modulation source drawn and extracted and the input stage and bias source on the schematic (signoff judges this whole driver on the schematic), at the corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). Rows with mismatch ran fixed-seed samples at every corner. The worst value and its corner are given.

| Row | Limit | Worst (corner) | Source | Status |
|---|---|---|---|---|
| High-range full scale | 28.8 to 35.2 mA | 32.21 to 33.68 mA, nearest a limit at tt sample 9 | schematic, drawn blocks extracted, with mismatch | met |
| Low-range full scale | 7.2 to 8.8 mA | 7.93 to 8.37 mA, nearest a limit at ff_hot sample 9 | schematic, drawn blocks extracted, with mismatch | met |
| Rise at 32 mA (10-90%) | 250 ps | 147.0 ps (ss_hot) | schematic, drawn blocks extracted | met |
| Fall at 32 mA (10-90%) | 250 ps | 156.9 ps (ss_hot) | schematic, drawn blocks extracted | met |
| Pulse width at 400 MHz, 32 mA | 1.20 to 1.30 ns | 1.238 to 1.252 ns, nearest a limit at ss_hot sample 1 | schematic, drawn blocks extracted, with mismatch | met |
| Wake-up to within 10% | 20 ns | 16.99 ns (ss_cold) | schematic, drawn blocks extracted | met |
| Sleep current | 10 uA at ff_hot | 2.64 uA (ff_hot) | schematic, drawn blocks extracted | met |
| Supply power | 70 mW at tt | 67.05 mW (tt) | schematic, drawn blocks extracted | met |
| Buffer loop phase margin | 45 deg | 50.4 deg (ff_hot) | schematic, drawn blocks extracted | met |
| Eight pulses, typical corner | 8 | 8 (tt) | schematic, drawn blocks extracted | met |
| Eight pulses, every corner | 8 | 8 (every corner) | schematic, drawn blocks extracted | met |
| Load self-resonance (own row) | 2 GHz | 2.095 GHz (ss_hot) | schematic, drawn blocks extracted | met |
| Rg times gm (own row) | above 1 | 3.85 (ff_hot) | schematic, drawn blocks extracted | met |
| Rise without peaking over rise with it (own row) | 1.2 or more | 1.42 (ss_cold) | schematic, drawn blocks extracted | met |
| Low-range bursts, 2 and 8 mA (own rows) | 8 pulses, 250 ps | 8 pulses, rise 115.6 ps (ss_hot), fall 191.5 ps (ss_cold) | schematic, drawn blocks extracted | met |
| Low-range pulse width (own row) | 1.20 to 1.30 ns | 1.234 to 1.246 ns, nearest a limit at ss_hot | schematic, drawn blocks extracted | met |
| 8 mA high-range bursts (own rows) | 8 pulses, 250 ps | 8 pulses, rise 73.6 ps, fall 141.7 ps (ss_hot) | schematic, drawn blocks extracted | met |
| 8 mA high-range pulse width (own row) | 1.20 to 1.30 ns | 1.214 ns (ss_hot) | schematic, drawn blocks extracted | met |
| 8 mA high-range pulse width, with mismatch (own row) | 1.20 to 1.30 ns | 1.213 to 1.225 ns, nearest a limit at ss_hot sample 1 | schematic, drawn blocks extracted, with mismatch | met |
| Hand-over at 32 mA (own row) | 90% | 84.1% (ss_cold) | schematic, drawn blocks extracted | open |
| Hand-over, other settings (own row) | 90% | 50.5% (ss_cold, 8 mA high range) | schematic, drawn blocks extracted | open |
| Spread of pulse width over the four settings (own row) | 10 ps | 30.5 ps (ss_cold) | schematic, drawn blocks extracted | open |
| Spread of pulse centre over the four settings (own row) | 5 ps | 15.4 ps (ss_hot) | schematic, drawn blocks extracted | open |
| Pulse tops flat at 32 mA (own row) | 1% of the swing | 0.64% (tt) | schematic, drawn blocks extracted | met |
| Low levels flat at 32 mA (own row) | 1% of the swing | 0.39% (ff_hot) | schematic, drawn blocks extracted | met |
| Width change from 300 to 500 mV of data swing (own row) | 3 ps | 2.39 ps (ss_hot) | schematic, drawn blocks extracted | met |
| Width change from 30 to 150 ps data edges (own row) | 5 ps | 0.19 ps (ss_hot) | schematic, drawn blocks extracted | met |
| Emitter peak on wake, 8 mA of bias (own row) | 10% | 3.6% (ss_hot) | schematic, drawn blocks extracted | met |
| Bias current, en_bias alone (own row) | 7.2 to 8.8 mA | 7.84 to 8.14 mA | schematic, drawn blocks extracted | met |
| Bias current, both enables, data low (own row) | 7.2 to 8.8 mA | 7.88 to 8.23 mA, highest at ff_hot | schematic, drawn blocks extracted | met |
| Largest node excursion in sleep (own row) | 0.1 V | 0.068 V (ff_hot) | schematic, drawn blocks extracted | met |
| Lowest tail voltage in a burst (own row) | 0.7 V | 0.805 V (ss_hot) | schematic, drawn blocks extracted | met |
| Model rise agreement | 15% | 2.06% (ss_hot) | model against the same | met |
| Model rise (own row) | 250 ps | 148.5 ps (ss_hot) | model | met |
| Rise time, stretch | 150 ps at tt | 118.8 ps (tt) | schematic, drawn blocks extracted | met, printed only |
| Pulse-width error at 800 MHz, stretch | 60 ps | 9.2 ps (ss_hot) | model | met, printed only |

The four settings are 32 and 8 mA in the high range and 8 and 2 mA in the low range. The pulse centre is the mean of a pulse's two 50% crossings of load current, less the same mean of the data source. The flat rows hold the load current within 1% of the swing of its level at the data edge, from 300 ps after each 50% crossing to the next data edge. The data-range bench also prints the width change between 1.6 and 2.4 V of common mode (width_common_ps), 0.84 ps at most (ss_hot) in the same run, and has no row for it. The model rows compare the Verilog-A model, fitted at each corner by the model bench, with the driver at the same corner, drawn blocks extracted (see Model below).

Each drawn block also passed its own configuration in the same run (SIGNOFF PASS): DRC with no error, LVS matched, and its own rows at every corner on the extraction. The pre-driver's swing is 1.015 V or more (ff_hot), the output stage's tails sit at 0.937 V or more at the crossing (ss_hot), and the mirror ratio of the modulation source is 316.9 to 324.6 with its tails at 1.5 V and 307.7 or more with them at 0.7 V (76.6 or more in the low range), with mismatch. The open items, with their present figures, are in signoff/pending, which `make test` prints before the sign-off runs. The list also holds `input_limiting`: at 300 mV of data swing the input pair's off device keeps up to 7.8% of its tail at ss_hot, so the input stage does not yet limit fully, although the width rows above are met.

Outside CI, `make crossings` runs each block's shortest bench at the four crossings that the specification's ranges allow, with the drawn blocks extracted. Its results in doc/crossings.md come from an earlier commit and were not run again for this one.

The hand-over is the least summed switch current (emitter plus dummy, with the bias taken out) over its held value during a burst. The switch gates still cross under the middle of their top, so the switches break before they make and the tail dips at every crossing. The design failure notes record the ways of raising the crossing that were tried and dropped, and runs with ideal gate drive on the same switches that put 90% out of reach at 8 and 2 mA.

The same dip sets the spread of the pulses over the four settings (32 and 8 mA in the high range, 8 and 2 mA in the low range). The 8 mA high-range pulse, whose switches carry a quarter of their current per width, comes out about 27 ps narrower and 12 to 15 ps earlier than the others, so the rows `width_spread` (10 ps) and `centre_spread` (5 ps) stay open. With ideal gate ramps in place of the pre-driver the same switches reached 11.5 to 16.6 ps and 11.9 ps at best, so a better gate drive alone cannot meet them with these switches (design failure notes).

## Layout

Three blocks are drawn, each by a short Magic script under layout/ that places the kit's device generators and wires them by hand. `make layout` writes each GDS under build/gds/ with EXTBlock added over the rppd bodies, extracts it with `signoff extract`, and merges the parallel fingers of the extraction into devices with m, so that the whole driver simulates the extracted blocks in minutes. Each block has its own configuration of kind analog, signoff/BLOCK.toml, with DRC, LVS, extraction and one row on the block alone.

The areas are those of the drawn blocks' sign-off runs in the CI run of commit 2b31d92.

| Block | Area | Matching | Own rows |
|---|---|---|---|
| Pre-driver | 4,618 um2 | pair, loads, inductors and holds mirrored about the block's axis, outputs leaving on the east edge beside the output stage | swing at least 1.0 V |
| Output stage | 5,810 um2 | each switch pair interdigitated ABBA in six-finger units, gate buses mirrored, inner drain strips 0.86 um, drains and tails sized for 40 mA at 85 C | tails at 0.75 V or more at the crossing |
| Modulation source | 72,629 um2 | both segments and the reference in one common-centroid array with dummies, the reference drawn like an element (the middle finger of five, with dummies at its ends), cascodes of 3 um units in the same order, a TopMetal1 ground plane along the array fed from both ends, both tails leaving from the array's centre | mirror ratio 320 within 10% with the tails at 1.5 V and at 0.7 V, and 80 within 10% at 0.7 V in the low range, with mismatch |

`make layout-plots` draws each block's GDS with the kit's KLayout layer colours into doc/layout_predriver.png, doc/layout_output_stage.png and doc/layout_modulation_source.png.

Every via stack and strip that carries the modulation current, in the output stage and the modulation source, is sized by the maximum current densities of the SG13G2 process specification, and each script's notes give the estimated drop of each high-current path. In the modulation source an element's source sits 1.8 to 2.8 mV above the vss pins, the reference's 0.35 mV above the elements' mean, and the farthest element's drain 13 to 18 mV below its tail pin. The extraction has capacitance only, so these drops are estimates that no run includes. The input stage and bias source are not drawn and are simulated from their schematics.

## Planted faults

Each sign-off run also plants three faults, each a patch under tests/faults/ that the faults check applies to a copy of the project. Each patch begins by saying that it is a deliberate test bug, and the check passes only when the patched copy fails where the table says.

| Fault | Patch | Must fail |
|---|---|---|
| Input stage tail written with m=15 for m=50 | half_input_tail.patch | row tail_headroom in signoff/gotlume.toml (0.678 V at ss_hot in the faults check of the CI run of commit 2b31d92) |
| Bias cascode reference leg with its cut switch's gate on vdd | uncut_reference.patch | row sleep_current in signoff/gotlume.toml (107.0 uA at ff_hot in the same check) |
| One 80-unit element's tail riser landed on the 240-unit line | tail_riser.patch | the extraction's comparison with the schematic when `make layout` draws the modulation source |

The first fault also slows the edges. In a `signoff sim` of the burst on a patched copy of commit 8fb363d, whose circuits differ from those of 2b31d92 only in comments, the 32 mA rise at ss_hot was 169.5 to 171.3 ps, against 145.7 to 147.0 ps without it, the pulse tops crept 9.2 to 9.3% of the swing, and the hand-over rose to 92%.

## Model

model/gotlume.va is a Verilog-A model of the whole driver, for runs too long for the transistors. It terminates the data input in 100 ohm, limits v(inp)-v(inn) with a tanh, delays the result in two slew-limited stages and shapes it with two real poles. Every delay and pole has one value for the rising and one for the falling transition, picked smoothly (by a tanh) from the sign of the step still to go, because the transistors fall more slowly than they rise and the model must carry the pulse-width error that follows. outp sinks the bias plus the full scale times the shaped data, outn sinks the full scale times its complement, and both currents fall off smoothly as their drain nears vss. The model uses only ddt, tanh and other smooth functions, since OpenVAF compiles cross, timer, transition, idtmod and absdelay into wrong code.

| Parameter | Default | Meaning |
|---|---|---|
| full_scale | 32 mA | modulation current steered between outp and outn |
| bias | 8 mA | current that outp sinks with data low |
| rise_delay, fall_delay | 100 ps, 75 ps | delay of each transition from the data's 50% crossing |
| rise_fast, rise_slow | 36 ps | the two poles of a rising transition |
| fall_fast, fall_slow | 43 ps | the two poles of a falling transition |
| termination | 100 ohm | differential input resistance |
| limit_voltage | 0.1 V | scale of the input tanh |
| knee_voltage | 0.3 V | drain voltage below which the output current falls |

`make model` compiles the model with OpenVAF into build/gotlume.osdi, which is never committed, and `make test` does this before the sign-off runs. A deck loads it with `pre_osdi build/gotlume.osdi` in its .control section, as benches/model.sp does.

The model bench, `signoff sim signoff/gotlume.toml model --corner tt`, fits the model at each corner from the transistors of that corner. The bench runs these steps:

1. It simulates the whole driver, with the drawn blocks extracted, under the burst's conditions at 32 mA (benches/model_step.sp): wake-up, a 10 ns step up and a 10 ns step down, and six pulses at 400 MHz.
2. gotlume/fit.py fits a delay and two real poles to each step by least squares over one 400 MHz bit after the data edge, normalised by the level before the edge and the median over the middle half of that bit. The emitter's own 12.5 ps pole is taken out of the fit, since the model's load adds it again.
3. A trial run of the model sets its delays so that its own step fits to the transistors' delays, because the limiter and the slew stages start each delay slightly early.
4. The model runs the same stimulus behind the same data source and emitter model (benches/model.sp), then a burst of eight pulses at 800 MHz.

The bench prints each of the model's 400 MHz rises (model_rise_ps), the difference between the model's mean rise and the transistors' over the same pulses, in % (rise_error_pct), and the width error of each 800 MHz pulse against the source's 50% width (pulse_error_800_ps). It also prints the transistors' mean edges and the fitted delays and poles, and writes the parameters to fit.json in its run folder. A failed simulation or fit stops it with a message.

| Corner | Transistor rise | Model rise | Rise error | Rise delay, poles | Fall delay, poles | Width error at 800 MHz |
|---|---|---|---|---|---|---|
| tt | 118.6 ps | 118.3 ps | 0.28% | 131.7 ps, 33.7 and 33.7 ps | 112.5 ps, 41.2 and 41.2 ps | 6.7 ps |
| ss_cold | 114.6 ps | 114.9 ps | 0.19% | 140.7 ps, 32.6 and 32.6 ps | 119.7 ps, 39.9 and 39.9 ps | 8.7 ps |
| ss_hot | 145.5 ps | 148.5 ps | 2.06% | 132.9 ps, 43.0 and 43.0 ps | 117.4 ps, 46.8 and 46.8 ps | 9.2 ps |
| ff_hot | 130.5 ps | 130.2 ps | 0.21% | 119.4 ps, 37.4 and 37.4 ps | 104.1 ps, 43.8 and 43.8 ps | 4.8 ps |

The table comes from the model bench in the CI run of commit 2b31d92. At every corner the fit puts the two poles of each edge together (a critically damped pair), with a residual of 1.08 to 1.49% of the step, rms. Note that the model holds its level from the first bit after an edge on, so it leaves out any slower settling of the transistors after that bit.

`make records`, which CI does not run, runs the model bench at the four corners into build/records/fit and then gotlume/records.py. That script runs the model with each corner's fit for a burst of 1000 pulses at 400 MHz and at 800 MHz and writes doc/records.md, with the mean, spread and error of the pulse width, the first-pulse error and any failure.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Magic, OpenVAF and `signoff` on the path. Install the Python packages into the clone and put them first on your path:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
export PATH=$PWD/.venv/bin:$PATH
```

Then `make layout` draws the pre-driver, output stage and modulation source and extracts them, `make sim` runs the burst at the typical corner, prints its figures and writes doc/burst_tt.png (last written at commit 54693d4), and `make test` draws the blocks, compiles the model, runs the measurement tests and every sign-off configuration. CI runs `.ci/run`, which installs the same packages and calls `make test`.

## Sign-off

The project needs the `signoff` command, installed on the machine, to judge its benches against the limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any item stands in signoff/pending the verdict is SIGNOFF OPEN at best.

`make datasheet` writes doc/datasheet.md from its template, doc/datasheet.template.md, and from the sign-off runs of the driver and of the three drawn blocks under build/signoff/, so run those first. It stops on a missing file or row, a line it cannot read, or a run whose input files differ from the working tree. `make curves` runs the burst, full-scale and wake-up benches with `signoff sim` into build/datasheet/ and plots the datasheet's curves into doc/, outside CI. It reads the driver's sign-off run as well.

`make nodes` rewrites doc/nodes.rst, the table of every node's level with data held low and high and asleep at tt, ss_cold, ss_hot and ff_hot, beside each tail's current, and a table of each device's largest gate and drain voltage at ff_hot.

## Run time

At commit 54693d4, one burst run with the three blocks extracted (`signoff sim signoff/gotlume.toml burst --corner CORNER --samples 0 -j 1`, including the measurement) took 44.6 s at tt, 49.2 s at ss_cold, 45.9 s at ss_hot and 45.4 s at ff_hot, and the model bench (`signoff sim signoff/gotlume.toml model --corner CORNER -j 1`) took 52.2, 58.3, 56.0 and 55.3 s. The eight runs ran side by side, each pinned to a core of its own. `make records` took 3 min 39 s with three jobs (commit 6b5c2d0).

The whole CI run (`.ci/run` on a clean clone with an empty HOME, package installation, drawing and extraction included) took 13 min 4 s on eight cores (commit 2b31d92, with the model bench, the data-range and settings benches and the planted faults). The driver's sign-off took 498 s of it for its rows and 49 s for its faults. A run pinned to two cores took 20 min 1 s at commit 6c872d8, before the settings, data-range and 8 mA mismatch benches were added, and was not repeated. The targets are 30 and 120 minutes.

With two cores on this machine, the runs behind the first draft of the datasheet (commit 597c120) took 12 min 33 s for `signoff run signoff/gotlume.toml --only spec -j 2`, 25 s, 19 s and 119 s for the predriver, output_stage and modulation_source configurations, 3 min 45 s for `make curves`, and under a second for `make datasheet`.

## Layout of the repository

| Path | Holds |
|---|---|
| circuit/ | one block a file, and gotlume.spice for the top level |
| benches/ | the ngspice decks and their shared bench conditions |
| gotlume/ | the Python package that reads the waveforms, measures them, fits the model, and writes the datasheet and its curves |
| model/ | the Verilog-A model of the driver, compiled by OpenVAF |
| layout/ | one Magic script a drawn block, the GDS finishing step and the finger merge |
| signoff/ | the sign-off configurations, the copied limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet (doc/datasheet.md, written from doc/datasheet.template.md), the design review, the node table, the crossings, the long model records, the design failure notes and the plots |
