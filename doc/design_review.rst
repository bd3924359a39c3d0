Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a second reading of the plan (R1 to R5). The first cut was then read block by block and its benches run at every corner and at the crossings (DR11 to DR16), and the change that split the output pairs and moved the core unit's drain was read by a reviewer who had only the specification, the plan and the change (C1 to C5, P1 and P2). The pulse-fidelity findings (DR17 to DR23) were answered by a change that was read in the same way (F1 to F6). Each finding below states the case that fails, how serious it is, what was changed, and the bench row or test that now covers it. A finding whose cover is listed as pending is not yet shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_cold and 3.0 V a load made of the PMOS alone holds the pre-driver high level near 2.2 V, so at the switching crossing the tail falls near 0.5 V and the modulation current sags at every edge.
     - serious
     - Each pre-driver load is an rppd to vdd with the active inductor beside it, so the off side sits at vdd. The burst bench prints the lowest tail voltage.
     - burst at ss_cold: tail_min_v, rise, fall, function
   * - DR2
     - At ss_cold the input stage holds the pre-driver gates so high that its conducting device enters triode and the swing collapses.
     - serious
     - A shared 140 ohm rppd in the input stage lowers its output common mode. The node levels at tt, ss_cold and ff_hot are listed in the node table.
     - burst at ss_cold and ff_hot, the node table
   * - DR3
     - At ff_hot the reference diodes kept conducting in sleep and their 300 uA was left out of the sleep current.
     - serious
     - Sleep opens every leg, the reference diodes included, and the bench references are PMOS mirrors whose current falls to leakage. sleep_ua sums vdd, outp, outn and the three reference pins.
     - sleep at ff_hot
   * - DR4
     - At ss_hot with 25 uA, the mirror gate line is kicked on wake and only the reference current pulls it back, which takes about 90 ns.
     - serious
     - Every mirror and cascode gate line has a beta-helper buffer powered only while enabled. The loops bench measures each loop's phase margin.
     - wakeup and loops at every corner
   * - DR5
     - A wake-up time judged on the sum of both sources passed a load 19% low, and a power figure averaged over sleep passed a driver over budget while awake.
     - serious
     - wake_ns is judged per case on that case's own current, and power_mw is averaged from 20 ns after enable to the last data edge with the reference currents counted.
     - wakeup, burst at tt
   * - DR6
     - A data source written with a 1.25 ns pulse width is 1.3125 ns wide at 50%, and levels taken from the nominal 32 mA distort the edges of a smaller pulse.
     - serious
     - The data source is set by its 50% crossings (pulse width 1.1875 ns with 62.5 ps edges). The 10, 50 and 90% levels come from the measured low level and each pulse's own high level.
     - measurement tests with unequal levels, burst
   * - DR7
     - The peaking row taken at mid swing puts the PMOS below threshold, so the row fails by construction.
     - serious
     - The load is measured at the on-side operating point with the rppd in place, and the peaking itself is judged by the transient edges.
     - peaking at every corner, burst
   * - DR8
     - About 150 runs with every mirror unit a separate device exceed two hours on a two-core machine.
     - serious
     - Each mirror segment is one instance with m, faults aim at rows without samples, and every transient sets its maximum step. The README records the CI time for eight and two cores.
     - CI log, README timing table
   * - DR9
     - The edge budget left out the input stage's time constant into the pre-driver gates.
     - minor
     - Each stage is budgeted as C x swing / I, and the input stage carries about 4.5 mA (operating point at tt) into 110 um pre-driver gates.
     - burst at tt and ss_hot
   * - DR10
     - At 3.6 V the enable and range inverters see more than the 3.3 V gate rating.
     - minor
     - Rail-driven gates use L of 0.6 um (NMOS) and 0.5 um (PMOS) or more, and the datasheet lists the 0.3 V excess.
     - netlist reading, datasheet
   * - R1
     - With en_bias high and en_mod low, the bias source's gate-line buffers lost their bias if the core bias followed en_mod alone.
     - serious
     - The core bias diode runs while either enable is high, and vbias reaches both sources.
     - wakeup: bias_alone_ma in the case with en_bias alone
   * - R2
     - No burst ran in the low range, where at 2 mA the tail cannot follow the crossing dip, both switches cut off and each pulse loses about 100 ps.
     - serious
     - The burst_settings bench runs 2 and 8 mA bursts in the low range, and 8 mA in the high range, at every corner with its own rows. Narrower cascodes cut the modulation source's capacitance in the low range from about 3.1 to 1.2 pF (hand AC run at tt), which lifted the worst low-range width from 0.98 to 1.10 ns (ss_cold, 2 mA), still short of 1.20 ns.
     - burst_settings: function_low, rise_low, fall_low, pulse_width_low (open, on the pending list)
   * - R3
     - On wake the pin sits near vdd, so a follower gate tied to it drives the mirror line far above its level and the emitter sees several times its set current for a few nanoseconds.
     - serious
     - The follower gate is cut from the pin in sleep and preset, and the wakeup bench prints the emitter's peak over its final value in every case.
     - wakeup: wake_peak_pct
   * - R4
     - The bias current had no row of its own, so a bias source giving 5 mA instead of 8 mA passed every row, because full scale subtracts it and the burst measures above it.
     - serious
     - fullscale prints bias_ma, the emitter current with both enables high and data held low, with the project's own row of 7.2 to 8.8 mA at every corner.
     - fullscale: bias_current
   * - R5
     - The peaking rows passed with an active inductor that does no peaking, since a small PMOS with a gate resistor resonates above 2 GHz while barely changing the load.
     - serious
     - The peaking_edges bench reruns the 32 mA burst with each inductor's gate resistor replaced by a short in a copy of the netlist, and the project's own row needs the rise without peaking to be 1.2 times the design's or more.
     - peaking_edges: peaking_rise
   * - DR11
     - At tt and ss_cold the switch gates rise in about 400 ps and fall in about 120 ps, so they cross 0.6 to 0.7 V under their high level, the switches break before they make, and each 32 mA pulse loses 19 to 26 ps. At 2 mA in the low range the pulses were 1.10 ns wide.
     - serious
     - Each mirror segment has its own switch pair (75 and 225 um), so the low range runs at four times the density with a quarter of the tail capacitance, and every low-range width now holds. Seven ways of raising the crossing were tried and dropped (design failure notes). The 8 mA high-range pulses, still narrow at ss_cold, are widened with every other setting by an unequal load in the input stage (design failure notes). The hand-over rows stay open, and ideal gate drive shows the 8 and 2 mA hand-over out of reach with these switches.
     - burst: handover (open), burst_settings: pulse_width_low, pulse_width_high8, handover_settings (open)
   * - DR12
     - At ss_hot the pre-driver's tail carried 10.2 of its 13 mA and the input stage 4.2 to 4.4 of its 5 mA, because the core unit's drain sat near 2.1 V against 0.4 to 0.8 V on the tail units, and the pre-driver's mirror had 0.41 V across it.
     - serious
     - A diode-connected NMOS drops the core unit's drain to about 0.8 V, the level shift went from 140 to 70 ohm, and the sleep switches were widened. The pre-driver is now 12 mA. Both tails hold within 5% at ss_cold and ss_hot.
     - node table (tail currents), burst at ss_hot
   * - DR13
     - At ff_hot and ss_cold, 50 ns into sleep, the bias source's mirror drain sat 0.15 to 0.34 V below vss, its follower supplies floated above vdd, and the tail drains of the input stage and pre-driver floated below vss.
     - serious
     - Every mirror drain and cut node is clamped to vss in sleep, the follower drains go straight to vdd, and in the input stage and pre-driver the clamp closes one inverter before the sleep switch opens.
     - sleep: sleep_excursion at every corner
   * - DR14
     - At ff_hot in sleep, six followers, cascodes and core devices shorter than the rated length took 3.6 to 3.72 V.
     - serious
     - Those devices have the rated length, or a cascode keeps the voltage off them. The node table lists each device's largest gate and drain voltage at ff_hot, awake and asleep: none is over 3.3 V below the rated length, and the supply is passed only at edges, by 81 mV or less (make nodes on the schematic).
     - node table (device voltages)
   * - DR15
     - Estimated layout capacitance took the ss_hot rise from 207 to 228 ps, the switch gates alone costing 19 ps.
     - serious
     - The tails at their design current brought the ss_hot rise to 183 ps (sign-off run on the schematic before any block was drawn). The pre-driver, output stage and modulation source are drawn, the pre-driver's outputs leave on the side that abuts the output stage with equal wires, and each switch pair's gate buses are mirror images. The whole driver is simulated with the three blocks extracted.
     - burst at every corner, extracted
   * - DR16
     - Several sizing notes disagreed with the simulated circuit, and the resistor values left out the rppd end resistance.
     - minor
     - Every note was corrected from the simulated values of the present circuit.
     - netlist read
   * - C1
     - With en_mod high and en_bias low, a legal static state, the new keeper and the NOR's series PMOS pulled core_off to 0.7 to 0.9 V against its 0.3 um pull-down, drew about 0.1 mA from vdd, and took the core unit to 90 uA and both tails about 9% low at ff_hot.
     - serious
     - The keeper's gate is the inverted en_bias, so it conducts only while that PMOS is off.
     - netlist read, wakeup with en_bias alone and both enables (no row runs en_mod alone)
   * - C2
     - On wake at ff_hot the pre-driver's sleep-switch gate rose to 3.87 V for 3 ns, as the tail recovering from the vbias overshoot coupled through the 600 um switch.
     - minor
     - The PMOS of that inverter is 64 um, which holds the node at 3.69 V (hand run of the wakeup deck with every node saved). The vbias overshoot itself is unchanged.
     - hand run, wakeup
   * - C3
     - On wake, nor_mid rises 0.6 V above vdd, cascode_ref 0.3 to 0.4 V, core_mid 0.33 V at ss_cold, and push_sense 0.15 V, each for well under a nanosecond.
     - minor
     - Not fixed. The sleep-excursion row covers sleep, where every node holds within 0.1 V. These kicks at wake are recorded here, and the node table lists the device voltages they cause, none over 3.3 V on a device below the rated length.
     - hand run of the wakeup deck with every node saved
   * - C4
     - At ss_hot the bias source's cascode replica leaves its load PMOS 0.315 V against 0.328 V of saturation, so the loop has 4.8 dB of gain and Ibias is 2.4% low.
     - minor
     - Not fixed. Widening the load and its mirror lost the loop's gain at 25 uA (design failure notes). The bias current holds 7.2 to 8.8 mA at every corner.
     - fullscale: bias_current, loops
   * - C5
     - With a reference source of less compliance than the bench's, the iref_core pin at 2.58 V (ss_hot) starves the source and both tails fall about 10%.
     - minor
     - The pin's pass PMOS is 16 um instead of 4 um, which lowers the pin. The pin levels are listed in the node table, and the datasheet will give each reference pin's compliance.
     - node table
   * - P1
     - The hand-over row still fails, 74.5% at ss_cold in the high range, before and after the change.
     - serious
     - Open, on the pending list, with seven recorded attempts and the ideal-drive limit in the design failure notes.
     - burst: handover, burst_settings: handover_settings
   * - P2
     - With a 20u/2u PMOS reference, the iref_mod pin at 2.49 V (ss_hot) leaves the source too little headroom, and the high-range full scale falls to 29.4 mA.
     - minor
     - The pin sits about 0.5 V below vdd by design, to limit the wake overshoot. The datasheet will state that each reference source needs 0.6 V of compliance.
     - fullscale with the bench's references
   * - DR17
     - With equal input-stage loads the output stage takes 15 to 18 ps off each 32 mA pulse and 57 to 63 ps off each 8 mA high-range pulse, the unequal load that widened every pulse by 22 to 25 ps centres one data swing only, and the 8 mA high-range pulse centre sits 12 to 13 ps earlier than the 32 mA one.
     - serious
     - The input stage has equal loads again. In the pre-driver, a small device beside each side of the pair draws about 0.5 mA through the rising side's gate resistor, so that side's active inductor keeps conducting until its output reaches the top, and its pair (150 um) and loads (200 ohm) are sized so the rising switch gate follows; and the modulation source's cascodes are 3 um units at 0.45 um so the tails carry less capacitance for their current. The spreads stay open: width spread 27.7 to 30.5 ps and centre spread 13.8 to 15.4 ps over the corners in the CI run of commit 2b31d92 (schematic top level, drawn blocks extracted), against 11.5 to 16.6 ps and 11.9 ps with ideal gate ramps on the same switches in probe runs.
     - burst_settings: width_spread, centre_spread, pulse_width_high8; burst_high8: pulse_width_high8_mismatch; data_range: width_swing, width_edge
   * - DR18
     - At ss_cold each 32 mA pulse top creeps 2.45% of the swing and each low level 2.55%, from the tail's kick on the mirror's lines and the bias source answering the step on outp.
     - serious
     - A second cascode with its gate on vdd shields the bias source from outp, MOS capacitors hold the mirror's gate lines at the array (2.3 to 2.4 pF and 1.0 pF), and smaller MOS capacitors hold the rebuilt cascode lines (0.63 and 0.21 pF) behind a 212 ohm isolating resistor. Larger holds tip the tops into overshoot at ss_cold (design failure notes). The flat rows are met: tops 0.64% and low levels 0.39% at worst over the corners in the CI run of commit 2b31d92 (schematic top level, drawn blocks extracted).
     - burst: flat_top, flat_low
   * - DR19
     - The modulation source's ground was fed from one end, its tails from one end, and its via stacks carried more than the current-density table allows, which raised full scale by about 2% and took 60 to 95% of the tail margin, simulated nowhere.
     - serious
     - The ground is a TopMetal1 plane along the whole array fed at both ends, both tails are fed from the array's centre, and every stack is sized by the current-density table. The layout script's notes estimate an element's source 1.8 to 2.8 mV above the vss pins and the farthest element's drain 13 to 18 mV below its tail pin, strips and risers included.
     - layout notes of the modulation source, drawn modulation source at every corner
   * - DR20
     - The blocks are joined only by estimated capacitors, 2 to 9 times smaller than the extraction shows, and the input stage and bias source are not drawn.
     - serious
     - Not fixed here. The pre-driver's bench is loaded with 0.6 pF a side, the drawn switch gates at 32 mA with their wire, and its outputs now leave on the edge beside the output stage. Drawing the input stage, the bias source and the top level is the next step of the work order.
     - pending: the whole driver drawn and extracted
   * - DR21
     - The reference unit was two single-finger devices beside 20-finger elements, so its diffusion edges differed from theirs.
     - minor
     - The reference is the middle finger of five, with dummies at both ends, like an element. The script's notes estimate its source 0.35 mV above the elements' mean (0.49 mV at the high sheet resistance).
     - drawn modulation source, mirror ratio with mismatch
   * - DR22
     - The output stage's inner drain strips were 0.76 um of Metal3 carrying 1.67 mA at 40 mA.
     - minor
     - The inner strips are 0.86 um (1.72 mA at 85 C). The outer strips carry half as much and stay 0.76 um.
     - layout notes of the output stage
   * - DR23
     - At ss_cold and 2.4 V of common mode the input pair's on device is in triode and the off device keeps 9% of the tail, and at 1.6 V the tail node has 0.54 V.
     - minor
     - The pair is 400 um instead of 150 um. At 300 mV the off device keeps 1.1 to 2.7% at ss_cold and up to 7.8% at ss_hot over 1.6 to 2.4 V (static hold, schematic), and the tail node has 0.65 V or more at 1.6 V. The datasheet gives the tested ranges with their figures.
     - data_range: width_swing, width_edge, and width_common_ps printed without a row
   * - F1
     - Wake at ff and 3.6 V, 85 C and -40 C. vbias overshoots to 1.64 V, the input stage pulls both outputs down to 0.4 V, and the pre-driver's pair and its new holds, at L 0.45 um, take 3.29 to 3.60 V from drain to source for about 2 ns while the pre-driver's tail sits at vss. The node table missed it because its run started awake.
     - serious
     - The input stage's tail gate is fed through 4.5 to 5.4 kohm of rppd, which holds its tail back for the 2 ns of the overshoot. In probe runs on the schematic, outside the project's benches, the pre-driver's devices now take 2.26 V (ff, 3.6 V, -40 C) and 2.51 V (ff_hot) at most, and the inputs of the pre-driver stay above 1.5 V. The node table's run now starts asleep, and it flags no device under the rated length above 3.3 V. The wake-up row is 16.99 ns at ss_cold in the CI run of commit 2b31d92.
     - node table, wakeup
   * - F2
     - Wake in the high range. On the schematic modulation source the emitter overshoots 16.7% at ss_hot with data high and 100 uA, gate_240 overshoots its final level, and the mirror loop keeps 54.3 degrees at ss_hot against 62.2 before.
     - minor
     - Not changed. With the drawn modulation source extracted, the same case peaks at 40.67 mA on 39.78 mA (2.2%), every wake case peaks at 3.6% or less at ss_hot, and the loops keep 50.4 degrees or more at ff_hot, in the CI run of commit 2b31d92 (schematic top level, drawn blocks extracted). Why the schematic and the extracted block differ this much was not run down.
     - wakeup: wakeup, wake_peak; loops: stability
   * - F3
     - Hand-over. The switch gates cross at 0.49 to 0.55 of their swing at 32 mA, so the summed current dips to 84 to 88% at 32 mA and to 45 to 53% at 8 mA high and 2 mA low.
     - minor
     - Not fixed. The rows stay on the open list with their best figures.
     - pending: handover, handover_settings
   * - F4
     - Flatness at the small settings. On the schematic each 2 mA low level undershoots by about 80 uA after its fall and settles in about 0.6 ns (3.6 to 4.2% of the swing), and the 8 mA high-range tops ring after the peaked rise (1.9 to 2.8%).
     - minor
     - Not fixed. The flat rows are judged at 32 mA only, as the pulse-fidelity section of the plan sets them, so these settings have no row yet.
     - none
   * - F5
     - Spread over the four settings: 23 to 31 ps in width and 19 to 20 ps in centre on the schematic.
     - minor
     - Not fixed. The rows stay on the open list with their best figures.
     - pending: width_spread, centre_spread
   * - F6
     - Compliance of the modulation source at ss_hot. With its tail forced to 0.7 V the current is 3.0% low (1.75% before), against the plan's 2% budget for the off switch and compliance, and its units sit 2 mV from saturation at DC.
     - minor
     - Not changed. The full-scale rows and the mirror ratios with the tails at 0.7 V are met, and the burst's lowest tail voltage is 0.80 V at ss_hot with the blocks drawn.
     - fullscale: full_scale_high, full_scale_low; modulation source: full_scale_ratio_compliance, low_ratio_compliance; burst: tail_headroom
   * - A1
     - Datasheet: it omitted the bench mirrors' 20 pF gate capacitors, stated wake_peak beyond 8 mA of bias, and missed the emitter's pulse as en_mod falls.
     - minor
     - Application notes corrected; circuit not changed.
     - none
