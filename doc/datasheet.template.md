# Gotlume datasheet

Gotlume is the burst-mode VCSEL driver of an indirect time-of-flight depth sensor on IHP SG13G2. It switches 2 to 32 mA of modulation current into the emitter as square-wave bursts at up to 400 MHz, adds up to 8 mA of DC bias, and sleeps between bursts with every leg cut. Every device is an sg13_hv transistor, an rppd resistor or a MIM capacitor, on one supply of 3.0 to 3.6 V.

The data input is terminated on chip and amplified by a resistively loaded pair. The pre-driver's loads are rppd resistors with PMOS active inductors beside them, whose gate resistors make them inductive on the conducting side and speed both edges. Two open-drain switch pairs, one for each segment of a cascoded mirror, steer the modulation current between the emitter on outp and a matched dummy on outn. A second cascoded mirror sinks the bias current from outp. Each gate line of both mirrors has its own buffer, powered only while the driver is enabled, so that the driver delivers full pulses within 20 ns of waking.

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
  en_mod and en_bias enable the blocks, and either keeps the core bias alive.
```

Gotlume has no logic. Its enable and range inputs drive sg13_hv inverters inside the blocks that they switch, because the kit's standard cells are low-voltage devices. It therefore has no logic bench, no reset test and no OpenROAD flow.

## Pins

The subcircuit `gotlume` takes its pins in the order of this table.

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| inp, inn | input | CML, 400 mV p-p at each pin, common mode 2.0 V | data, DC-coupled, 50 ohm rppd from each pin to a centre tap bypassed by a MIM capacitor |
| outp | output | 2.0 V or more while sinking 40 mA | open drain to the emitter's cathode, sinks Ibias plus Imod while data is high and Ibias while data is low |
| outn | output | as outp | open drain to a matched dummy, sinks Imod while data is low |
| iref_mod | input | 25 to 100 uA sunk | sets Imod to 320 x iref_mod with range high, or 80 x iref_mod with range low |
| iref_bias | input | 0 to 100 uA sunk | sets Ibias to 80 x iref_bias |
| iref_core | input | 100 uA sunk | biases the input stage, the pre-driver and the gate-line buffers |
| range | static input | CMOS, 0 or vdd | high selects 8 to 32 mA, low selects 2 to 8 mA |
| en_mod | input | CMOS, 0 or vdd | low puts the input stage, pre-driver and modulation source to sleep |
| en_bias | input | CMOS, 0 or vdd | low puts the bias source to sleep |
| vdd, vss | supply | 3.0 to 3.6 V | one supply for every block |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Data rate in a burst | | | 400 | MHz |
| Modulation current, range high | 8 | | 32 | mA |
| Modulation current, range low | 2 | | 8 | mA |
| Bias current | 0 | | 8 | mA |
| Voltage on outp and outn while sinking 40 mA | 2.0 | | | V |

The figures in this datasheet come from simulation at the corners below, with the bench conditions of the architecture (section Bench conditions). Each corner pairs a process corner of the transistors with one of the rppd resistors and MIM capacitors, and the slow corners take the high resistor value.

<!-- generated corners -->

## Absolute limits

Gotlume is simulated only within the operating conditions above, so no figure covers a supply above 3.6 V or a temperature outside -40 to 85 C.

The kit rates the gate of an sg13_hv device for 3.3 V. Every gate that is driven from rail to rail has the rated length, 0.6 um or more for NMOS and 0.5 um or more for PMOS. At vdd of 3.6 V these gates still see 0.3 V more than the kit's 3.3 V rating. This is an exception to the kit's rating that you accept by running Gotlume above 3.3 V, as the design review records in finding DR10.

The node table (`make nodes` on the circuits of commit 8fb363d, on the schematic at ff_hot, from a run that starts asleep) shows that no device shorter than the rated length sees more than 3.3 V on wake, awake or asleep, and that a device's voltage passes the supply only at an edge, by 126 mV or less. Finding C3 of the design review records internal nodes kicked past vdd by up to 0.6 V on wake in an earlier version of the design. In the present run the largest device voltage, the wake included, is 3.726 V. In sleep every internal node stays within 0.1 V of the rails, which the row `sleep_excursion` below holds.

## Electrical characteristics

Min and Max are taken over every corner of the row, and over its mismatch samples where it has them. Typ is the middle value at tt, over the edges, pulses or cases that the run prints and over the samples at tt. The limit is the specification's for the specification's rows and the project's own for the others. Signoff judges the whole driver on the schematic, because the input stage and bias source are not drawn. "Schematic, drawn blocks extracted" means that the pre-driver, output stage and modulation source in that schematic are their extracted layouts. Extracted alone means a drawn block's own run on its extraction. Model means the Verilog-A model. A row marked open stands on the project's open list, and its reason is given under Open and unmet items.

<!-- generated runs -->

<!-- generated electrical -->

### Drawn blocks

Each drawn block also has a configuration of its own, with DRC, LVS, extraction and one row on the block alone, simulated from its extraction.

<!-- generated blocks -->

## Curves

The curves are plotted by `make curves`, which runs `signoff sim` into build/datasheet/ outside CI. Each plot's title and caption name the run behind it.

The burst below is the load current of the burst bench (eight 1.25 ns pulses at 400 MHz, 32 mA in the high range, 8 mA of bias) at tt and at the corner with the slowest rise. The right-hand plot shows the fourth pulse.

<!-- generated curve curve_burst.png -->

The edges and pulse widths at each corner are those of the electrical table, one point for each pulse and mismatch sample. The dashed lines are the specification's limits.

<!-- generated curve curve_corners.png -->

The full scale follows iref_mod from 25 to 100 uA in both ranges. The right-hand plot gives each point's error from the ideal ratio of 320 or 80. The specification's 10% applies at 100 uA, the full scale of each range.

<!-- generated curve curve_fullscale.png -->

The wake-up plot shows each case of the wakeup bench at tt and at its slowest corner, as the current over its own final value from the enable's 50% point. The cases are both data levels, iref_mod of 25 and 100 uA, both ranges, and en_bias alone. The band is the 10% of the wake-up row and the dashed line its 20 ns.

<!-- generated curve curve_wakeup.png -->

## Layout

The pre-driver, output stage and modulation source are drawn in Magic from the kit's device generators. The pre-driver's outputs leave on its east edge, beside the output stage, with short gate wires of equal length. Each switch pair is interdigitated, with its drains and tails sized for 40 mA at 85 C. The modulation source's 80-unit and 240-unit segments and its reference unit share one common-centroid array with dummy units around it, the reference drawn like an element with dummies at its ends. Its ground is a TopMetal1 plane along the whole array, fed from both ends, and both tails leave from the array's centre. The input stage and bias source are not drawn.

<!-- generated layout -->

The plots below were drawn by `make layout-plots` from the layout scripts of commit 38cd14b on 2026-12-21, with the kit's KLayout layer colours, from the same GDS files that runs B, C and D read.

![Pre-driver layout](layout_predriver.png)

![Output stage layout](layout_output_stage.png)

![Modulation source layout](layout_modulation_source.png)

## Application notes

### Emitter and its supply

Connect the emitter's cathode to outp and its anode to an emitter supply of its own, and give outn a matched dummy load to a supply at the same level. The benches model the emitter as 25 ohm from an emitter supply at vdd to outp, with 0.5 pF from outp to vss, and the dummy the same on outn. At 40 mA this model drops 1.0 V, which leaves 2.0 V on outp at a supply of 3.0 V for the switches and the mirror below them. If your emitter drops more, the output pair and the modulation source lose that headroom, and the row `tail_headroom` shows how little is left at ss_hot.

The chip supply, vdd, carries only the driver's own current, since the modulation and bias currents flow from the emitter supply. The benches include no bond wire or package. A bond wire's inductance in series with the emitter adds a drop on outp at every edge, which no figure here includes, so you should check the headroom on outp with your own package model.

### Reference currents

Gotlume takes three reference currents, each sunk by its pin from a source that you connect to vdd. iref_mod sets the modulation current (320 x iref_mod with range high, 80 x iref_mod with range low), iref_bias sets the bias current (80 x iref_bias), and iref_core biases the input stage, the pre-driver and the gate-line buffers at 100 uA. None of them is trimmed.

While Gotlume is awake, iref_mod sits 0.43 to 0.71 V below vdd, closest to it at ss_cold, and iref_bias and iref_core sit 0.60 V or more below it (node table, schematic). Your sources must hold their current with that little voltage across them. The benches' sources are PMOS mirrors of 200 um by 2 um on rails of their own, which hold their current down to 0.4 V across them. Each bench mirror also has 20 pF from its gate to its rail, which holds the gate still when the pin falls on wake. Give your sources the same. A mirror whose gate is not decoupled, or more capacitance on a pin than the mirror's own, iref_mod most of all, makes the currents overshoot on wake and can take the wake-up past the specification's 20 ns. A source with less compliance takes the current down with it. With a 20 um by 2 um PMOS as the iref_mod source, the high-range full scale fell to 29.4 mA at ss_hot (design review, finding P2), and a weak iref_core source lowers both tails by about 10% (finding C5).

In sleep every leg is cut, the reference diodes included, so each reference pin rises toward the compliance of your source, which is vdd for the benches' sources.

### Enables and wake-up

en_mod wakes the input stage, the pre-driver and the modulation source, and en_bias wakes the bias source. Either enable keeps the core bias alive, so en_bias alone gives the bias current with no modulation. In the burst benches both enables rise together with a 100 ps edge, 20 ns before the first data edge. The wake-up row holds every case within 10% of its own final current 20 ns after the enable's 50% point, at every corner, for data held high or low, iref_mod of 25 or 100 uA, either range, and en_bias alone. These cases ran at 8 mA of bias. A smaller bias wakes more slowly and overshoots more. Well below 1 mA the bias takes longer than 20 ns to come within 10% of its final value, and at 1 mA or less the emitter's peak on wake is far more than 10% over its final current. At 8 mA of bias the row `wake_peak` holds the emitter's overshoot on wake within 10% of its final current.

Raise the enables at least 20 ns before your first data edge. Hold data low while Gotlume sleeps and until your burst starts, so that the modulation current flows into the dummy and the emitter carries only the bias. The burst benches hold data low before the first pulse and after the last, and the sleep rows were simulated with data held low as the enables fall, so lower the enables only after data has returned low. Note that the emitter takes a short pulse of extra current as en_mod falls, even with data held low, and that raising en_mod while en_bias is high moves the bias briefly. Change en_mod outside the time in which your sensor collects light.

### Data input

Drive inp and inn differentially, each from 50 ohm with 400 mV of swing at the pin and a common mode of 2.0 V, as the benches do. The input stage's two loads are equal, so the stage passes the data's crossings on without moving them, and the width of every pulse comes from the pre-driver, the switches and the mirror (rows `width_spread` and `centre_spread`).

The bench data_range runs the 32 mA burst with the data source changed one way at a time: 300 and 500 mV of swing at each pin, 30 and 150 ps edges (0 to 100%) at 400 mV, and common modes of 1.6 and 2.4 V. The rows `width_swing` and `width_edge` in the table above give how far the pulse width moves between the two swings and between the two edges. The shift between the two common modes is printed by the bench as `width_common_ps` and has no row. In the CI run of commit 2b31d92 it was 0.84 ps at most, at ss_hot. These are the tested ranges of the input: 300 to 500 mV of swing, 30 to 150 ps edges and 1.6 to 2.4 V of common mode. Nothing outside them was simulated.

At 300 mV the input pair does not switch its tail over fully: the off device keeps up to 7.8% of it at ss_hot with data held (schematic), which stands on the open list as `input_limiting`. The pulse widths still meet `width_swing` there.

### Range and settings

range, iref_mod and iref_bias are static settings. Set them before you enable Gotlume or between bursts, and do not change them during a burst.

## Open and unmet items

Every item below is unmet or not yet built. The project's open list gives each reason, and a row on it is still simulated and printed in the tables above. An open binding row blocks a release.

<!-- generated open -->

## Regenerating this datasheet

Every generated part of this datasheet says so. To write it again, run the sign-off of the driver and of each drawn block, then `make datasheet`:

```
make layout
signoff run signoff/gotlume.toml
signoff run signoff/predriver.toml
signoff run signoff/output_stage.toml
signoff run signoff/modulation_source.toml
make curves
make datasheet
```

`make datasheet` stops on a missing file, a missing row, a line it cannot read, or a run whose input files differ from the working tree. A row may have no figure only if it stands on the open list, or if it is a stretch row whose bench does not exist yet.
