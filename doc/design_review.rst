Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from
the kit's model cards against the specification. The table keeps each fault
that was shown with a failing case, the fix that is now in the circuit, and
the bench or row that covers it. Rows R1 to R12 come from the first review of
the architecture, rows C1 to C4 from a second review of the plan and the
specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast corner, 200 uA: with both plates low in a 1 ns dead time, or a
       slow rising plate against a fast falling one, VOUT and VDD conduct
       backwards through the cross-coupled switches (efficiency near 52%).
     - blocker
     - Current-starved four-transistor driver segments, the pull-down
       mirrored from vctrl so both edges slew at one regulated current, and
       under 0.5 ns of non-overlap.
     - func_high backward_pc_edge, efficiency_high
   * - R2
     - Slow corner: a substrate-body charge switch reaches Vth near 1.55 V
       against 1.36 V of drive, so the top plate stalls 0.17 V short of VDD.
     - blocker
     - Charge switches in deep n-well with each p-well taken to the lower of
       VDD and its top plate by a cross-coupled selector.
     - func_high top_plate_v, function_high and vout_trimmed_high at slow
   * - R3
     - Slow corner: a pfet_01v8 mirror holds the OTA pair's drains near 0.5 V,
       so the pair is in triode and the OTA has no gain. The comparator has
       the same fault.
     - blocker
     - pfet_01v8_lvt mirror and second stage in the OTA and the comparator.
     - ota_ac gain_high_db at slow, ota_phase_margin rows, ov_threshold
   * - R4
     - Fast corner, 20 uA: the pass device that placed vctrl on the pull-up
       gate has 0.62 to 0.72 V of drive against a threshold of 0.78 V.
     - major
     - The pass device is gone. vctrl drives only static starving gates.
     - load_step, func_low
   * - R5
     - Slow corner start-up: with both OTA inputs below the pair's range the
       drivers run fully on and the p-well junction is forward-biased past
       0.3 V.
     - major
     - The OTA holds vctrl high while its pair carries no current, a clamp
       limits each segment to twice its full-load current, and the soft
       start runs from EN.
     - junction_forward, startup_overshoot, startup_time
   * - R6
     - Every corner with mismatch: 0.35 um tap segments carry a head
       mismatch that takes a trim step past 10 mV.
     - major
     - Graded segments at least 1.41 um wide, head resistance included.
     - trim_step, trim_range with four samples
   * - R7
     - Whole-circuit runs that start from EN low pay a full start-up, which
       doubles the CPU time of CI.
     - major
     - EN acts directly on the bias and soft start, the synchronizers gate
       only the clock, and benches preset VOUT, the soft start, Ci and vctrl.
     - CPU time of each bench in the README
   * - R8
     - 200 uA: the first loop numbers left 51 degrees of margin before the
       vctrl decoupling pole.
     - major
     - Kp near 2.7, crossover near 2 MHz, OTA local pole at least 10 MHz,
       no decoupling network.
     - loop_phase_margin rows (model, not built yet), load_step rows
   * - R9
     - Fast corner: the constant-gm resistor is 11% low, so bias-derived
       currents take most of the efficiency reserve.
     - major
     - Budget at fast-corner currents, OTA at 22 uA nominal.
     - efficiency_high at fast, func_high supply split by block
   * - R10
     - Slow corner: 1/(2 f Cfly) plus switch resistance misses the exact
       two-phase output resistance by 83 mV at 200 uA.
     - major
     - The model uses the exact expression with resistances from block
       benches.
     - model_agreement (model, not built yet)
   * - R11
     - 85 C disabled with CLK running: the synchronizer flops and clock gate
       draw about 2.5 uA.
     - minor
     - CLK is gated by EN at the logic input and the flops are held in
       reset.
     - supply_disabled
   * - R12
     - Slow corner: the pull-up regulates in triode, the plant gain falls
       to about 0.3 mS and the crossover to 0.2 MHz.
     - minor
     - Triode branch in the model, switches sized at the regulated output.
     - load_step_settling at slow, model phase margin (not built yet)
   * - C1
     - High range trimmed to 3.025 V, load released from 200 to 20 uA: the
       overshoot, and Cff lifting the OV tap with a gain near 0.76, trip the
       over-voltage clamp in normal use.
     - major
     - The OV tap has a flat frequency response, and the release peak with
       trim error and ripple is held below 3.10 V.
     - load_step release run: rows load_release_overshoot and
       load_release_no_clamp of the project's configuration
   * - C2
     - Running at 200 uA, EN low then high: vctrl floats low while the bias
       is off, so the pull-ups are fully on when the clock restarts before
       the bias has settled.
     - major
     - vctrl is pulled to VDD while EN is low, and the pump clock stays
       gated until bias_ok has passed the synchronizer.
     - startup re-enable run: rows reenable_overshoot and reenable_time
   * - C3
     - Loss of signal at 25 uA: RANGE set low while CLK is still 20 MHz
       leaves one clamped segment against the switching charge of the whole
       stage, and VOUT falls at up to 62 mV/us. No order of RANGE and CLK
       was defined.
     - major
     - The pin table defines the order: CLK runs at 20 MHz only while RANGE
       is high, so CLK is slowed before RANGE falls and raised after RANGE
       rises.
     - range_change bench, row range_change_deviation of the project's
       configuration
   * - C4
     - Code 8 placed at 3.000 V leaves codes 8 to 15 only 67.5 mV of upward
       trim, while the row took half the total span.
     - major
     - 3.000 V lies midway between codes 7 and 8, and divider_dc reports the
       smaller of the two excursions from 3.000 V as range_mv.
     - trim_range
   * - R13
     - Fast corner, 25 uA, low range: the vctrl clamp already pulls stage1
       harder than a 4 mV error at the full-load segment current, so VOUT
       settles at 2.909 V after a range change.
     - blocker
     - A clamp with a sharp threshold: the knee current is copied and
       rectified against an offset from ib, taking under 1% of the
       first-stage current at the full-load segment current.
     - ota_clamp_share_high, ota_clamp_share_low, ota_clamp_ratio rows
       (ota_ac), range_change_low_output, func_low at fast
   * - R14
     - Bias core at zero current with EN high: bias_ok stays high, the
       comparator reads an over-voltage, and the pump stops for good.
     - serious
     - Level-sensitive start-up, bias_ok from a live comparison of the core
       current, soft start and OTA held while bias_ok is low.
     - bias_zero and bias_dip rows at every corner, bias_start; the whole
       pump from a zero-current bias with EN high and through a dip at slow,
       outside CI (make rearm), recorded in the design notes
   * - R15
     - Slow start-up: the output switches' n-wells lag a kicked top plate
       by 0.47 V while VOUT is still low.
     - serious
     - Open, see the pending list.
     - junction_forward, reenable_junction_forward
   * - R16
     - Fast trim run: a synchronizer flop changes on a falling clock edge,
       and a clock-gate latch drops at every closing edge.
     - serious
     - Gear integration, clock edges written point by point, junction
       areas on the kit cells, logic_upsets in every whole-circuit run.
     - the logic_upsets rows of every whole-circuit bench
   * - R17
     - Fast corner: NAND stack nodes undershoot ground, and the stress and
       junction scans cover two of seven blocks.
     - serious
     - Clocks at the ground side of every NAND stack, and the scans cover
       every MOSFET of every block, kit cells included, failing on an
       unrated device.
     - junction_forward, device_stress and their re-enable rows
   * - R18
     - Trim runs read ripple and the output while VOUT still drifts.
     - serious
     - Operating points fitted per corner, window_drift_mv printed and held
       to 1 mV.
     - func_high_window_drift, func_low_window_drift, trim_window_drift
   * - R19
     - ota_ac holds the OTA at half the full-load segment current, so its
       DC gain reads 21 dB low.
     - major
     - ota_ac at the full-load vctrl of its corner, printing the DC gain
       of both ranges.
     - ota_ac gain_high_db and gain_low_db, ota_phase_margin and ota_gbw
       rows
   * - R20
     - The extracted core adds about half again to every whole-circuit run.
     - serious
     - Folded extracted netlist, budget of 200 CPU-minutes, CPU time of
       every bench recorded.
     - CPU time printed by CI
   * - R21
     - Extraction renames devices, so @m probes and LVS break.
     - serious
     - Switch ports of their own read by 0 V sources in the testbench, kick
       MIMs and well junctions at the top level.
     - func_high backward_pc_edge, lvs of pump_core
   * - R22
     - The kick amplitude rests on the flying MIM's bottom-plate
       capacitance, which neither extraction nor the MIM model holds.
     - serious
     - cbot1_sub and cbot2_sub stay at the top level.
     - pump_core kick_step_v row
   * - R23
     - The wire resistance of the switch and plate paths is never checked.
     - minor
     - The layout script prints each path's resistance against 50 ohm.
     - output of make gds (26.6 ohm charge path, 18.9 ohm delivery path)
   * - R24
     - Several tests cannot fail on the mistakes they guard.
     - major
     - Tests rewritten with unequal values in both orders, the real
       hysteresis direction, and a re-enable after 2 us of regulation.
     - pytest, reenable rows
   * - R25
     - A power-up from zero supply at -40 C stops at the deep n-well
       diode.
     - serious
     - The cause was not the diode: the reference follower's w=0.42, l=20
       bleed device fails to evaluate at zero drain voltage at ss. It is two
       l=10 devices in series, and the cold bench raises the pins with the
       supply.
     - startup_cold and the trim bench at reltol 1e-4 at slow, outside CI
       (make cold, make tight), recorded in the design notes


Rows R13 to R25 come from a review of the first transistor design, which
also took in the two changes that design had made to the plan: the edge kick
capacitor on each bottom plate and the follower that drives the PI network's
Rin from the soft-start node. Both were found sound apart from the faults
listed (R15, R22). Each "covered by" entry names a row or bench of the
sign-off configurations, and a row that is still open stands in the pending
list with its best figure.
