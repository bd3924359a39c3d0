Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a second reading of the plan. Each finding below states the case that fails, how serious it is, what was changed, and the bench row or test that now covers it. A finding whose cover is listed as pending is not yet shown by a run.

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
