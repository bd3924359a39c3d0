# Design failures

Each note gives what failed, why, and what was changed. The runs named are hand runs of the project's benches on the schematic unless a note says otherwise.

## Tail sources starved by their sleep switches
The input stage carried about 3 mA instead of 5 mA, and the pre-driver 7 mA instead of 12 mA (op point at tt). The sleep switch sat in the source of each core-unit mirror and its 60 mV drop came straight off the gate-source voltage. The switches now sit in the drain, where the drop only lowers Vds.

## Pre-driver off side not fully off at ss_hot
With 0.6 V from the input stage, the pre-driver's held high level was 2.68 V at 3.0 V (ss_hot), because the off device still carried about 1.4 mA. The input stage loads went from 120 to 200 ohm for a 0.85 V swing, and the level-shift resistor from 160 to 140 ohm so that the conducting device stays saturated at ss_cold.

## Active inductor slower than a bit
A 150 um PMOS with a 2 kohm gate resistor had a gate time constant near 1 ns, so the on-side level kept drifting through each 1.25 ns bit. The inductor is now a 400 um PMOS with a 380 ohm gate resistor, about 0.15 ns.

## Large load resistors lowered the crossing
With 400 ohm loads the inductor carried nearly all of the on-side current and the edges were fast, but the off side no longer reached vdd within a bit and the switch crossing fell, so the tail dipped to 0.56 V at ss_hot and ss_cold. The loads are 215 ohm, which holds the off side at vdd (DR1).

## Core bias overshoot on wake
The core bias buffer starts with its sense node preset at vdd, and vbias overshot to 1.5 V and took about 10 ns to settle with a 1 pF compensation capacitor. The capacitor is now 0.3 pF, and vbias settles in about 5 ns, and the loops bench gives about 63 degrees of phase margin at tt.

## Loop gain read wrongly by voltage injection
Breaking each buffer loop with a series voltage source alone gave margins above 150 degrees, or a loop gain that never fell below 1, because the follower's gate loads the break point as heavily as the sense node does. The loops bench now uses Middlebrook's double injection (a voltage and a current run).

## Bench reference sources out of compliance
The first bench references (10 um by 1 um PMOS mirrors) lost 2 to 4% of their current at ss_hot, where the reference pins sit near 2.3 V on a 3.0 V rail. They are now 200 um by 2 um, within 0.2% from 1.5 V to 2.5 V.

## Modulation source: reference cascode biased from vbias
With the cascode bias taken from vbias, the reference leg stayed blocked until vbias settled, the sense node ran to vdd and the output overshot by several times. The cascode bias is now referenced to an rppd from the supply, so it is ready at once.

## Modulation source: 14 pF gate line inside the loop
Driving the whole mirror gate line from the follower needed about 3 pF on the sense node for 60 degrees of margin, and the 25 uA wake-up then took far over 20 ns. An rppd between the follower and each segment's gate line (650 ohm for the 80-unit line, 400 ohm for the 240-unit line) now isolates the lines from the loop.

## Modulation source: mirror drains kicked below ground in sleep
Falling gate lines pulled the mirror drains about 0.1 V below vss, and the cascodes leaked microamps for tens of nanoseconds. Small clamps now hold the drains at vss in sleep.

## Bias source: overshoot with the sense node preset high
With the follower's sense node preset toward vdd and no isolation, the bias current overshot by 35 to 175% on wake. The sense node is now preset at vss and a 1.2 kohm rppd isolates the 2.5 pF gate line.

## Bias source: follower pull-down only from vbias
The follower's bias sink came only from vbias, which settles after the loop, so the gate line was not pulled back after the output cascode's kick (9.7% overshoot at ss_hot). Most of each follower's current now flows in an rppd.

## Modulation source: overshoot on wake in the whole driver
In the whole driver at tt the emitter peaked at 54 mA against 40 mA (range high, 100 uA) and the slowest case woke in 18.4 ns. The reference cascode's gate came from a buffer that took about 6 ns, so the pin's current and charge piled onto the sense node, which rose to 3.0 V past its hold circuit. The reference cascode gate is now a resistor-fed diode that settles within about 1 ns, the pin enters through a common-gate PMOS, the follower is a super source follower, and the gate line is split per segment. The worst emitter peak is now under 6% and the worst wake-up about 13.5 ns (ss_cold).

## Bench reference sources kicked on wake
The large bench PMOS mirrors coupled the pin's drop on wake into their gate node, which 25 uA recharges only slowly, and delivered up to 20% extra current for about 10 ns. The bench mirrors now have 20 pF on their gate nodes.

## Tail capacitance narrowed the pulses
With 20 um cascodes the modulation source loaded the tail with about 7 pF in the high range (its AC admittance at 10 MHz, hand run at tt), the tail could not follow the dip at each switch crossing, both switches lost current there, and the 32 mA pulses came out 1.20 ns wide at ss_cold (one mismatch sample at 1.1975 ns). The cascodes then went to 6 um, which gave about 3.9 pF in the high range and 1.2 pF in the low range in the same hand run, and the narrowest pulse in the CI run was 1.219 ns. They are now 3 um (see the note on the 8 mA high-range width below).

## Cascode replica loop without gain at ss_cold
After the cascodes were narrowed, their replica sat higher and the bias PMOS above it went into triode at ss_cold, so the cascode loop's gain fell to 0.9 and the loop bench could not find a crossover. The replica's degeneration went from 7.8 to 6.3 kohm, which keeps the PMOS saturated and gives 63 degrees at ss_cold.

## Load self-resonance under 2 GHz at ss_hot
The on-side load resonated at 1.80 GHz at ss_hot, because the pair's drain and the 380 ohm gate resistor set a large inductance against the node's capacitance. The pair is now 110 um and the gate resistor 330 ohm, which gives 2.08 GHz at ss_hot and costs about 10 ps of rise time there.

## Low-range pulses narrow at 2 mA
At 2 mA in the low range the pulses were 1.10 ns wide at ss_cold (8 mA gave 1.18 ns). At each crossing both switch gates sit about 0.3 V below the high level, and 2 mA needed about 250 ps to pull the tail that far, so the output lost current at both edges. Three attempts did not close it:
1. Cascodes narrowed from 20 to 6 um, the source's capacitance in the low range from about 3.1 to 1.2 pF: worst width from 0.98 to 1.10 ns. Kept.
2. Pre-driver tail cut from 13 to 6 and 9 mA, for a smaller swing: 1.107 ns at ss_cold. Not kept.
3. Pre-driver loads lowered from 215 to 160 and 130 ohm, for a faster approach to the high level: 1.113 and 1.123 ns at ss_cold, but the load's self-resonance fell to 1.88 and 1.72 GHz. Not kept.
Each mirror segment now has its own switch pair (75 um for the 80 units, 225 um for the 240), so in the low range the small pair runs at four times the current density with a quarter of the tail capacitance. With the tails at their design current as well, the worst low-range width in the CI run is 1.221 ns.

## Switches break before they make
The switch gates rise in about 400 ps and fall in about 120 ps, so they cross 0.6 to 0.7 V under their high level, and the summed switch current dips to 74% (ss_cold) to 85% (ff_hot) of its held value at 32 mA. A resistive load with a switched tail current falls linearly and rises exponentially, so the crossing sits at about 57% of the swing below the top. The first six candidates below were each added to the first cut (commit 7c3e804) and run by hand with the burst deck at tt, and at ss_cold and ss_hot where named. None was kept.
1. A cross-coupled PMOS pair beside the loads (20 and 60 um): the crossing did not move (0.65 V under the top at tt and ss_cold), because each PMOS conducts only after the other side has fallen by its threshold, which is after the crossing.
2. PMOS bleed sources on both outputs with a fixed gate (50 to 200 um): the crossing rose to 0.36 V under the top and the 32 mA hand-over reached 92% at tt, but the rise went from 150 to 164 to 199 ps, because the bleed slows the falling gate that now sets the output edge. With the segment pairs, 100 um at ss_hot gave 87.7% and a fall of 206 ps, and the 8 mA high-range width stayed at 1.194 ns at ss_cold.
3. PMOS pull-ups on the switch gates driven from the opposite input-stage output (20 to 300 um): 84 to 94% at tt for a rise of 156 to 240 ps. With the segment pairs, 100 um gave 1.184 ns (ss_cold) and 1.193 ns (ss_hot) at 8 mA in the high range, and a fall of 208 ps at ss_hot.
4. Series NMOS in the pair's drains, each gated by the opposite output (60 and 150 um): the rising output's low level (2.1 V) is too high to block the other side, and the narrow version lowered the off side to 2.98 V.
5. The pre-driver's tail split in two with an rppd between the halves: the crossing rose, but the input stage's 0.85 V no longer turned the off side fully off above a few tens of ohms, so the off switch carried 0.4 to 5 mA.
6. Up to 3 pF on the pre-driver's common source: no change, because the input stage crosses at the middle of its swing.
7. After the tails reached their design current, the bleed sources of attempt 2 were tried again on the present circuit (150 and 250 um, gate 1.5 V under vdd): 150 um gave 1.212 ns (ss_cold) and 1.214 ns (ss_hot) at 8 mA in the high range and a 32 mA hand-over of 89.1 and 91.7%, but a rise of 213 ps and a fall of 227 ps at ss_hot, against 182 and 178 ps without them, which leaves too little of the 250 ps for the layout and mismatch. 250 um reached 95% and 286 ps. Not kept.
Runs with ideal pulse sources in place of the pre-driver (100 ps edges, outside the product) show the limit of the switches themselves, on the present circuit at tt and ss_cold. With the falling gate delayed by 100 ps, so that the gates cross 0.12 to 0.14 V under the top, the hand-over is 90.4 to 91.2% at 32 mA, 84 to 85% at 8 mA in the high range, 89% at 8 mA in the low range and 56 to 57% at 2 mA, and a 200 ps delay changes none of these by more than a point. The gate-drain capacitance of the switches couples each gate edge into outp and outn, and the tail's return after the overlap draws its charge from the switches, so the 90% row in the 8 and 2 mA settings is out of reach with these switches. The hand-over rows and the 8 mA high-range width (1.183 ns at ss_cold) stay open.

## 8 mA high-range pulses narrow
At 8 mA in the high range each segment's switch pair runs at a quarter of its 32 mA density, so the break before make costs more of each pulse, and the narrowest pulse was 1.186 ns at ss_cold in the CI run of commit 664df90, while the 32 mA widths sat at 1.229 to 1.247 ns and the low-range ones at 1.212 to 1.243 ns. Every setting was narrower than 1.25 ns, so the input stage now widens every pulse by the same amount. Its outn load went from 200 to 254 ohm (XRn). The differential swing of the input stage is then larger with data high than with data low, so both data crossings move towards the low state, the rising one earlier and the falling one later. In a run of the four corners on a copy of commit 664df90 with this change (signoff run of the driver's configuration, spec only), the change that commit b0023aa then made, the widths were 1.209 to 1.229 ns at 8 mA in the high range, 1.251 to 1.270 ns at 32 mA with mismatch and 1.242 to 1.266 ns in the low range. The 32 mA rise went from 158 to 144 ps at worst and the fall from 169 to 179 ps, and the low-range fall from 206 to 221 ps. At the crossings the widths stayed within 1.205 and 1.285 ns. The pulse width now depends more on the edge rate of the data source, so the datasheet gives it for the bench's 50 ps edges.

## Tails short of their design current
The pre-driver's tail carried 11.3 of its 13 mA at tt and 10.2 mA at ss_hot, and the input stage 4.2 to 4.4 of its 5 mA. The core unit that sets vbias sat with its drain near 2.1 V, and the tail units at 0.4 to 0.8 V, so channel-length modulation alone took about 13%. At ss_hot the pre-driver's mirror also had only 0.41 V across it. A diode-connected NMOS now drops the core unit's drain to about 0.8 V, the input stage's level shift went from 140 to 70 ohm to lift the pre-driver's common source, and the sleep switches were widened. Both tails now carry their current within 5% at ss_cold and ss_hot (node table), and the pre-driver was trimmed from 13 to 12 mA to hold the power at tt under 70 mW.

## Sleep switches kick their mirror drains below vss
After the widening, the sleep switches kicked the tail mirrors' drains 0.12 to 0.15 V below vss as they opened, before the clamps beside them turned on. A local inverter pair now closes the clamp first and opens the switch one inverter later. A single fast inverter driving the clamp was itself kicked 0.2 V below vss by its falling input.

## Bias source: wake overshoot after the follower supplies went
Removing the follower supply switches and lengthening the followers raised the bias-alone wake peak from 4.9% to 12.2% at ss_cold, and the wake-up to 17.6 ns. The larger follower gate slowed the cascode line, so the 80 mirror units left triode after vg had settled and their released gate charge pushed vg above vg_ref. The followers are now 33 um wide and the cascode sense capacitor 9 fF, which brought the peak to 1.6% or less.

## Bias source: slowed cut gates
Driving the bias source's cut switches from a second internal inverter, to slow their edges, delayed the sinks and the cascode reference and gave wake peaks of 5 to 6%. The cuts stay on en_bias, are narrower, and en_b clamps hold the nodes they leave floating.

## Core bias: weakly held sense node
An NMOS preset of core_sense left the node weakly defined, so it crept to 3.33 V in a long sleep, and the wakeup bench's sleep operating point failed at ss_cold. A PMOS preset and the core unit's cascode replaced it. A PMOS switch gated by core_off in the core unit's drain was tried first and passed vdd to the core unit on wake (3.41 V at ff_hot).

## Modulation source: slower 25 uA wake with rated lengths
Lengthening the follower, the reference cascode and the diode to 0.6 um slowed the 25 uA wake-up by 2 to 4 ns at ff_hot. The follower keeps its width, the diode its size, and the sense kick capacitor went from 54 to 66 fF.

## Enable gate kicked below vss
Widening the NOR's pull-downs to 2 um kicked core_off 0.22 V below vss through their own channel charge. At minimum size the kick is 0.08 V or less. The NOR's series node floated about 0.13 V above vdd while awake, and an NMOS to vss, an NMOS to core_off and a 35 fF capacitor each failed on it. A small PMOS gated by core_off now holds the node at vdd whenever either enable is high.

## Enable keeper fought the NOR
The PMOS added to hold the NOR's series node was first gated by core_off. With en_mod high and en_bias low, it and the NOR's lower PMOS formed a path from vdd to core_off against the 0.3 um pull-down, so core_off sat at 0.7 to 0.9 V, about 0.1 mA ran from vdd to vss, and the core unit fell to 90 uA at ff_hot, taking both tails 9% low. No row ran that state, and the review found it. The keeper is now gated by the inverted en_bias, so it conducts only while that PMOS is off. The small inverter that makes the inverted en_bias kicked its own output 0.24 V below vss as en_bias fell, and a 24 fF capacitor on that node holds it within 0.1 V.

## Pre-driver's sleep switch gate above vdd on wake
On wake at ff_hot, vbias overshoots by about 70%, the pre-driver's tail drops to 0.06 V, and its recovery coupled through the 600 um switch into the gate node, which the 16 um PMOS of its inverter let rise to 3.87 V for 3 ns. A 64 um PMOS holds it at 3.69 V. Widening the NMOS of that inverter as well turned the tail off so fast in sleep that the pre-driver's outputs rang 0.1 V past vdd, so it stays at 4 um.

## Bias source: wider cascode load lost the loop's gain
Widening the bias PMOS and the replica's load PMOS to 20 um, to give the load more headroom under the follower at ss_hot, left the cascode loop with a gain of 0.97 at 1 kHz at ss_hot with 25 uA, so the loops bench found no crossover. Both are back at 10 um, and the bias current stays 2.4% low at ss_hot.

## Drawn blocks simulated ten to forty times slower
With the three blocks drawn, one burst at tt took more than ten minutes instead of 15 s, because Magic extracts every finger as a device: 1,382 in the modulation source alone. `make layout` now merges fingers that share their nets and size into one device with m (layout/merge_fingers.py), keeping every extracted capacitor, and the whole driver simulates that netlist. A burst at tt then takes about 50 s.

## Peaking weakened by the drawn pre-driver at ss_cold
With the drawn pre-driver, the burst's rise without peaking was only 1.17 times the rise with it at ss_cold (1.33 on the schematic), under the 1.2 of its row, while the drawn load resonated at 2.6 to 3.0 GHz. The gate resistors went from 330 to 490 ohm, which gives 1.27 at ss_cold and a drawn self-resonance of 2.23 GHz at ss_hot.

## Coupling in the drawn modulation source kicked its logic past vdd in sleep
In the drawn modulation source, en_b and enable ran on neighbouring channel tracks with 47 fF between them, and en_b's rise at sleep lifted enable 0.1 V over vdd at ff_hot. load_gate, rising to vdd in sleep, lifted range_high 0.16 V over vdd through 4 fF. A vdd track now runs between en_b and enable (6 fF left), and the range inverter is 4 and 16 um instead of 2 and 4 um.

## Wake-up slowed by the first floorplan of the modulation source
With every array line routed to the left end, mirror_sense carried 142 fF of wiring and the wake-up at ss_cold took 28.3 ns. The array lines now come down at the array's centre, under the reference loop, which leaves 56 fF on mirror_sense and a wake-up of 17.6 ns.

## Measurements misled by the extracted netlists
Three of the project's measurements read an extracted netlist wrongly. The peaking bench took the least conductance up to 100 GHz, which the drawn load turns negative there, so 1/Rg is now read up to 20 GHz. It also shorted only the inductor fingers whose drain Magic had listed first, so it now takes whichever of drain and source is not on the bulk. The sleep bench counted the floating nets that Magic extracts for resistor bodies, which sit 0.3 V beyond the rails, so it now leaves out nets that no device touches.

## Generator gate pads under the Metal2 area rule
Every gate pad of the kit's MOS generators, for any finger count, is under Metal2's minimum area (M2.d, 0.144 um2) until a wire lands on it, and unused pads fail KLayout's DRC. Each drawn block gives every pad a short Metal2 stub or joins the pads in a comb.

## Model stopped on its own time constants
The first model wrote each pole as a unit conductance with tau times ddt, and tau chosen by the direction of the transition. OpenVAF made an implicit equation of each such ddt, and ngspice stopped with timestep too small 19 ps into the run. Each state node now has a fixed 1 pF capacitance and a conductance of 1 pF over tau, which gives the same time constant. The slew stages also made the operating point's matrix singular where their tanh had saturated, and a linear term of 0.1% of the slope now keeps it solvable.

## Model records read repeated times
The 1000-pulse records failed to read, because the step and burst sources of each data pin put breakpoints a rounding error apart, and the steps of about 1e-21 s between them printed as repeated times. The stimulus now merges breakpoints closer than 10 fs (minbreak). Records run with a 5 ps largest step also showed a spread of pulse width of up to 0.7 ps that came from the time steps alone, so they now run with 2 ps, as the model bench does, and the spread falls below 0.01 ps.

## Input stage not limiting at 300 mV
With equal loads the 150 um input pair left its off device 9 to 18% of the tail at 300 mV of data swing (static hold at 2.0 V of common mode, schematic), and the 32 mA width moved 4.6 ps (ss_hot) and 4.8 ps (ff_hot) between 300 and 500 mV. The pair is now 400 um, which leaves 1.1 to 7.8% and moves the width by 2.5 ps or less (data_range bench on the schematic input stage). Five other changes were run and dropped:
1. A pair of 450 to 600 um. At 600 um the off device kept 0.4 to 5.0%, but its Miller and gate load behind 25 ohm slowed the pin edge from 56 to 139 ps (10-90), the stage's output from 106 to 205 ps (20-80) and the 32 mA rise by 15 ps at ss_hot, and the width then moved 3.46 ps with swing at ss_hot (3.1 ps at 500 um, 2.8 ps at 450 um).
2. A 1200 um pair, static hold only: 0.85% at 2.0 V of common mode at ss_hot, but 2.6% at 2.4 V, because there the off device's gate-source voltage cannot fall below its gate less the stage's low output level, whatever the width.
3. The level shift lowered from 70 to 50 and 38 ohm, to lift the outputs out of the pair's triode at 2.4 V: with 600 um the share at ss_hot and 2.4 V went only from 5.0 to 3.8 and 3.6%, while the pre-driver's saturation margin at ss_cold fell from 0.30 to 0.21 and 0.17 V.
4. MIM capacitors from each input to the opposite output, about the pair's gate-drain capacitance: the pin edge at 600 um went from 139 to 96 ps, but the larger output load slowed the stage's output from 205 to 231 ps.
5. L of 0.6 um at the same W/L (540 um): 5.8% against 5.7% at ss_hot, with more capacitance.
A 2.4 pF capacitor on the shift node, against the common-mode bump at each crossing, moved neither the bump nor the switch-gate crossing. At 85 C the off device still keeps 5 to 8% at 300 mV. By hand estimate, 1% there needs a pair of about 1.1 mm at 5 mA, which was not run dynamically and is nearly three times the width that attempt 1 shows the edges can bear.

## Settings spread by the switch-gate crossing
With equal input-stage loads, the 8 mA high-range pulses are 1.186 to 1.208 ns wide and the spread of width over the four settings is 36 to 52 ps, of centre 13 to 21 ps (burst_settings, drawn blocks extracted, schematic input stage at 150 um). At 8 mA in the high range both switch pairs run at a quarter of their density, so at each mid-swing crossing the tail must move about 0.55 V with little current; 1 pF added to tail_240 and 0.33 pF to tail_80 cost 35 ps at 8 mA and 13 ps at 32 mA. At 2 mA in the low range the gate-drain capacitance of all 300 um of switches injects about 0.8 mA while a gate moves. Runs with ideal gate ramps through 20 ohm in place of the pre-driver (1.2 V swing, each falling gate delayed, tt) show the reach of gate timing alone:

| Edges, falling gate delay | 32 mA high | 8 mA high | 8 mA low | 2 mA low | Width spread |
|---|---|---|---|---|---|
| 50 ps, none | 1.2450 ns | 1.2345 ns | 1.2460 ns | 1.2460 ns | 11.5 ps (centre 14.9 ps) |
| 100 ps, none | 1.2425 ns | 1.2143 ns | 1.2410 ns | 1.2410 ns | 28 ps |
| 100 ps, 100 ps | 1.2574 ns | 1.2567 ns | 1.2639 ns | 1.3098 ns | 53 ps |
| 150 ps, none | 1.2420 ns | 1.1980 ns | 1.2395 ns | 1.2093 ns | 44 ps |
| 150 ps, 90 ps | 1.2535 ns | 1.2408 ns | 1.2540 ns | 1.2574 ns | 16.6 ps (centre 11.9 ps) |
| 200 ps, 150 ps | 1.2564 ns | 1.2480 ns | 1.2580 ns | 1.2604 ns | 12.4 ps, 32 mA rise 181 ps |

The drawn pre-driver behaves like the 150 ps drive with no delay: its differential slew at the crossing is 13.8 V/ns, set by about 0.75 pF a side and 12 mA, and a resistive load with a lagging inductor pushes the releasing side with exactly the held current. Delaying the falling gate helps the quarter-density settings and widens the 2 mA pulses. These candidates were run at tt (4, 10 and 14 also at ss_cold and ss_hot) and dropped:
1. A cross-coupled hold PMOS gated from the other inductor's gate (100 and 200 um, 32 mA only): the crossing rose from 0.65 to 0.59 and 0.52 V under the top and the hand-over to 84 and 87%, but the rise grew to 127 and 141 ps and the fall to 155 and 168 ps, as its gate load slowed the inductor.
2. A hold PMOS with its own gate rppd (400 and 800 um): hand-over 89 and 90%, rise 238 and 362 ps. Holding against 12 mA needs about a millimetre of PMOS.
3. A third pair leg with a replica-biased gate (110 um, 6 kohm, 100 uA): the held swing fell to 1.04 and 1.10 V and the rise grew to 168 and 146 ps. The pair's overdrive is 0.5 to 0.7 V against a 0.9 V input swing, so no fixed gate level is off when held and on at the crossing.
4. Capacitors from each output to the other inductor's gate (0.1, 0.25 and 0.5 pF): 0.25 pF gave a spread of 45 ps (ss_cold) and 43 ps (ss_hot), but the 2 mA fall reached 270 to 308 ps, and 0.5 pF left the held levels unsettled within a bit.
5. Pull-ups kicked through 0.5 pF and resting at vdd (200 um): 8 mA high-range width 1.183 ns, since the devices add about 0.2 pF to each output.
6. The pair's gates driven through a series rppd with a cross-gated PMOS bypass, and 2 to 3 pF on the common source: 1.175 and 1.164 ns at 8 mA high, rise 169 and 212 ps, because the bypass needs nearly the whole input swing before it conducts.
7. 2 and 6 pF on the pre-driver's common source, and a 220 or 330 um pair with 3 pF: at most 3 ps wider, with slower edges.
8. A regenerative cross-coupled pair on 2 or 3 mA of the tail: no change, the crossing slew stayed at 13 V/ns.
9. A 13 mA pre-driver tail: 1.1909 ns at 8 mA high, no change.
10. 1 mA bleed sources with a 13 mA tail: 6 ps (tt) and 8 ps (ss_cold) wider at 8 mA high, spread 48 ps (ss_cold) and 45 ps (ss_hot), supply power 69.9 mW at tt, and the bleeds conduct in the held low state.
11. Complementary pull-ups gated by the pair's own inputs (40 and 80 um): no change.
12. MOS varactors on the switch gates: no gain.
13. Capacitive coupling from the tails to one gate: up to 42 ps narrower.
14. Neutralising capacitors of 35 fF from each gate to the opposite drain: centre spread 14 and 16 ps (ss_cold, ss_hot) against 21 and 16 ps, width spread unchanged, and the 2 mA pulses glitch once the falling gate is delayed.
Two probes outside the pre-driver moved the spread: 3 um cascodes in the schematic modulation source took it from 42 to 36 ps (8 mA high from 1.199 to 1.207 ns), and ideal 30 ps edges into the pre-driver from 47 to 34 ps.

## Pulse tops and low levels creeping
Each 32 mA pulse top crept by 2.3 to 4.4% of the swing after its edge and each low level by 1.1 to 2.6% (burst, flat_top_pct and flat_low_pct, drawn blocks extracted). Moving the burst from 20 to 120 ns after enable changed the first top by up to 0.5 points and the others by about 0.1, so little of it was the wake-up's settling. The 0.8 V step on outp reached the bias source's cascode gate line through the cascode's gate-drain capacitance, and the slow cascode loop answered with up to 0.9 mA. A second cascode with its gate on vdd now sits between outp and the first, whose drain then moves 21 to 31 mV for the whole step, and the bias part of the creep is 0.03 to 0.1 mA. The tail's kick at each crossing reached the mirror's gate lines, which now carry MOS capacitors at both ends of the array (2.3 to 2.4 pF on the 240-unit line, 1.0 pF on the 80-unit line), and the 240-unit line's resistor went from 400 to 190 ohm so that the line still settles in 2.4 ns. The tops are now 0.45 to 1.24% and the low levels 0.33 to 0.86%, and ss_cold still misses the 1% of its row on the tops. These were run and dropped:
1. The shield's gate held by a PMOS diode and a 2 or 4 pF MIM capacitor: the bias part fell to 0.06 to 0.09 mA, but the 1.77 to 1.80 V gate left the cascode 0.29 to 0.32 V at ss_cold and ss_hot, the diode kept charging the capacitor in sleep (8.96 uA at ff_hot), and the gate took tens of nanoseconds to settle on wake.
2. A 400 um shield instead of 800 um: rise 111 against 117 ps at ss_cold, but low levels of 0.46 to 0.56% against 0.33 to 0.37%.
3. MIM holds of 6 and 2 pF with the line resistors at 190 and 314 ohm: wake-up 20.45 ns and wake peak 20.4% at ss_cold (range low, 100 uA), because the lines' extra charge wound up the loop. MOS capacitors store much less charge on wake.
4. MOS holds of 4.7 and 1.7 pF: wake-up 28.0 ns at ss_cold with the resistors unchanged, and a wake peak of 16.4% at ss_hot with both lowered. The 80-unit line keeps its 650 ohm.
5. Holds of twice the kept size, drawn: tops 1.47% at ss_cold and 1.04% at tt, where the tail's recovery overshoots. Smaller holds gave 1.07% at ss_cold and 0.92% at ss_hot. With the present pre-driver no hold size brings both ss_cold and ss_hot under 1%.
6. Holding the cascode lines made every top worse: MOS capacitors gave 1.50% at ss_cold against 1.18%, a range switch four times wider with a 40 ohm isolation resistor 1.30%, and ideal 20 and 10 pF capacitors (a probe) 1.22% at ss_hot against 1.05%. The cascode lines were left unheld then. Once the cascodes were narrowed, small holds on them became worth having (see the next notes).
7. One TopMetal1 ground plane 43 um wide failed the kit's slot rule (no TopMetal1 wider than 30 um without slits). The plane is now a 29 um strip and two 5.4 um strips bridged at every slot.
With ideal make-before-break gate drive in place of the pre-driver (a probe outside the product), the same blocks hold every top and low level within 0.09 to 0.34% at ss_cold and ss_hot, so the rest of the creep at ss_cold is the tail's dip at the crossing.

## Rising switch gate slow to reach its top
The pre-driver's rising switch gate came within about 0.5 V of its top quickly and took 300 to 500 ps for the rest, as its inductor turned off while the gate resistor pulled its gate up behind the output, so at 8 mA in the high range each pulse's falling edge came 38 ps early and its rising edge 10 ps late against 32 mA (ss_cold), and the pulses were 1.184 to 1.198 ns wide. Each side of the pre-driver now has a 5 um hold, gated by the pair's own input and fed from the pair's tail, which draws about 0.5 mA through the rising side's gate resistor, so that side's inductor gate sits about 0.25 V under its output and the inductor keeps pulling until the switch gate reaches its top. The hold costs no supply current, and the held high level sits about 0.1 V under vdd. The pair went from 110 to 150 um so that it still switches fully and the swing stays above 1.0 V. These were run and dropped (8 mA high range at ss_cold, short scratch bursts from the operating point unless named):
1. Input-stage loads of 260 ohm for a 1.3 V swing: 5 ps wider, but the 32 mA width moved 3.56 to 3.76 ps between 300 and 500 mV of data swing at ss_hot (3.1 ps at 230 ohm). That change grows with the input stage's swing and with the pre-driver pair's width (2.2 ps at 110 um, 3.3 ps at 150 um), and the holds take off 0.6 ps.
2. Holds that charge a 0.4 to 1.6 pF capacitor from the inductor gate, reset by the opposite input: 1.6 pF gave 1.2052 ns (ss_cold) and 1.2092 ns (ss_hot), but the charge comes from the output through the gate resistor over about 1 ns, so the switch gates sagged 0.1 V in each bit and the 32 mA tops crept 4.3 to 4.9%. 0.4 pF gave only 1.3 ps.
3. Charge dumped into the pre-driver's common source at each edge (0.5 to 1.5 pF charged from vdd): 1 to 2 ps narrower, since it only slows the falling gate.
4. Holds of 10 um, or holds with a tail of their own (0.4 to 0.8 mA): 13 to 30 ps wider, but the swing at ff_hot fell to 0.91 to 0.98 V, because a hold lowers the high level at every corner alike.
5. A 130 um pair with the holds: swing 0.991 V. A 170 um pair with 7 um holds: 1.2077 ns, but the load resonated at 2.00 GHz with a 1.000 V swing.
6. A cross-coupled PMOS pair on the outputs (60 and 150 um): 2.5 and 7.6 ps narrower, as the fight and the added capacitance slow the falling gate.
7. A hold PMOS gated from the opposite inductor gate (50 and 100 um): 6 and 10 ps wider, but the 2 mA fall reached 216 to 233 ps.
8. Holds in series with 0.6 to 3 kohm, to weaken them at ff_hot: the swing spread over the corners no better.
9. Single sweeps: loads of 160 and 140 ohm gave 2.5 and 5 ps, gate resistors of 400 and 600 ohm gave -4 and 4.4 ps with the resonance at 2.48 and 2.07 GHz, inductors of 300 and 500 um gave -6.4 and 5 ps, a 13 mA tail -1.7 ps, an input stage at 6 and 7 mA with its swing kept 2 and 3 ps.
10. Output switches at 90% and 80% of their width: 1.6 and 4 ps wider, but the width's change with data swing rose to 2.9 ps, and at 80% the tail's lowest voltage fell 57 mV.
11. The 154 fF between tail_240 and the drain plates taken out (a probe): 0.2 ps at 8 mA in the high range and 8.5 ps narrower at 2 mA in the low range.
12. 3 um cascodes in the schematic modulation source (a probe): 11 ps wider at 8 mA high and a spread of 30 to 36 ps, but the full scale at ss_hot fell to 28.52 mA in the high range and 7.19 mA in the low range, both under their rows.
No correction that follows the setting was built, because no block that acts on the switch gates sees iref_mod or range. The tails are the only nodes that follow the setting there, and their held level moves about 0.7 V over the corners while the gap between 32 and 8 mA is only 0.41 to 0.49 V.

## Tail capacitance at 8 mA in the high range
At 8 mA in the high range the pulses were 1.179 ns wide at ss_cold with the redrawn modulation source, whose ground plane and wider risers had added about 0.12 pF to tail_240 and 0.04 pF to tail_80. The cascodes are now 3 um units at 0.45 um, drawn as ten-finger elements with vias only at the tail end of each drain strip and at the strap end of each source strip, the tail lines sit 4.7 um from the plane and 4.6 um from each other, and the cascode gate combs run on the source side of the cascode row. At 2 GHz (AC admittance of the drawn block alone at tt) tail_240 went from 1.12 to 0.62 pF and tail_80 from 0.50 to 0.31 pF, and with the pre-driver of that time the 8 mA high-range width went from 1.179 to 1.201 ns at ss_cold and ss_hot. The narrower cascode needs its gate about 0.1 V higher, so the cascode bias was rebuilt to keep the mirror drains at their former level: a one-unit replica, bias PMOS of 16 um, a 96 um follower on a light sink, and a 212 ohm line resistor for the loop's margin. MOS capacitors of 0.63 and 0.21 pF now hold the two cascode lines, because the lighter tail no longer hid the drains' recovery after each crossing and the ss_hot tops crept about 1.2%. These were run and dropped:
1. 3 um cascodes at 0.5 um with the bias unchanged: 1.2075 ns at ss_cold on the schematic, but the 8 um bias PMOS was left 0.24 V against the 0.33 V it needs at ss_cold, the loop's gain fell to 0.63 and the loops bench found no crossover. With a 3 um replica instead the mirror drains fell to 0.34 V at ss_hot and the ratio to 305.
2. Bias PMOS of 24 and 32 um: the loop's gain came back, but the larger gate node delayed the cascode line about 3 ns on wake, and the wake peak reached 10.2% at ss_cold.
3. Less bias current (a 57 to 84 kohm reference resistor), less replica degeneration, or 0.5 um bias PMOS: wake peaks of 6.3 to 10%, or a loop gain of 0.67 to 1.44 at ss_hot.
4. Mirror drains lowered to 0.35 V at ss_hot, to keep the 8 um bias pair: 1.1954 ns (ss_cold) and 1.1962 ns (ss_hot) drawn, but the mirror sat in triode and the 32 mA tops crept 1.5 to 2.0% at ss_hot.
5. A 144 um follower on a light sink: the wide gate delayed the cascode line on wake (6.8% peak at ss_cold). A 72 um follower on a 1 um sink left 43 degrees at ff_hot.
6. 4 um cascodes at 0.45 um: 1.2024 ns against 1.2072 ns for 3 um (schematic, ss_cold). 2.5 um units would need the mirror drains at 0.31 V at ss_hot, and were not run.
7. No holds on the cascode lines, drawn: the ss_hot tops crept 0.99 to 1.25%.
8. Larger cascode-line holds (0.6 and 1.4 pF drawn): ss_cold tops of 0.86 to 0.91%, and only 1.1 ps more at 8 mA high with ideal capacitors added.
9. Twenty 1.5 um fingers in place of ten 3 um ones: 162 fF more wiring on tail_240. Tail straps moved further from the plane changed nothing or added coupling to vss.

## Pre-driver pair over its rating on wake
On wake, vbias overshoots to 1.64 V before it settles at 0.94 V (ff, 3.6 V), because the core bias's follower starts with its gate preset at vdd. The input stage's tail then pulled both of its outputs down to 0.4 V, which turned the pre-driver's pair and holds off while the pre-driver's own tail pulled its common source to vss. The pair and holds, at L 0.45 um, took 3.29 to 3.60 V from drain to source for about 2 ns at ff_hot and at ff, 3.6 V, -40 C, against the 3.3 V that the kit allows below 0.6 um. The node table missed it because its run started awake. The input stage's tail gate is now fed through 4.5 to 5.4 kohm of rppd (w 1 um, l 19 um), which holds the tail back for the 2 ns of the overshoot, and the node table's run now starts asleep and includes the wake.
1. A follower drain switch of 1 to 3 um in place of 20 um, to limit the follower's current on wake (probe runs on the schematic): the overshoot fell to 0 to 0.2 V, but the follower ran short of current. With 2 um the core loop still sat at its rail 40 ns after wake at ss_cold, and with 3 um it took 20 to 40 ns to settle.
2. Half that rppd (l 9.5 um) on the input stage's tail gate: the pair still took 3.03 to 3.07 V at ff and 3.6 V.
3. An ideal 3 kohm on the pre-driver's tail gate alone: 2.80 V on the pair at ff, 3.6 V, -40 C, but the pre-driver's inputs still fell to 0.4 V. Ideal 3 kohm on both tail gates gave 2.1 to 2.3 V. The rppd of l 19 um on the input stage's alone, which was kept, gave 2.26 V there and 2.51 V at ff_hot.
