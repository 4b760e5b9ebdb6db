Design notes
============

Each note records a failure met while the blocks were designed, with its
cause and the fix now in the circuit. Every figure comes from a schematic
simulation at the named corner: the design-time test decks of each block,
which are not kept, unless a bench of this repository is named.

Divider
-------

Trim steps moved with the corner
   Tap segments 2.85 um wide beside 1.41 um legs made the steps 0.5% larger
   at the slow corner and 0.4% smaller at the fast one. The poly width bias
   (about 5.5 nm at ss) moves narrow resistors more than wide ones. Every
   resistor of the string is now 1.41 um wide, and a wide segment is built
   from parallel units, so the ratios no longer depend on the corner.

Step mismatch margin
   Two parallel 1.41 um units a segment gave a worst step of 9.77 mV over
   four seeds at three corners. Four units a segment give 9.71 mV.

Feedback factor above the Cff zero
   A 0.29 pF shunt meant to set the high-frequency feedback factor to 0.8
   gave 0.6, because the poly-to-substrate capacitance of the string (about
   0.75 pF) already loads the top tap. The shunt was removed.

Low taps rolled off
   With all of Cff on the top tap, code 15 lost 23 degrees at 10 MHz,
   because the lower taps reach it through up to 23 kohm of tap segments.
   Cff is now split between the top and the bottom tap.

Over-voltage tap lifted by Cff
   With the OV tap on the main string, a fast VOUT rise reached it with a
   gain near 0.76 instead of 0.38. It now has its own compensated string,
   and its ratio stays within 0.371 to 0.386 from 1 Hz to 100 MHz.

Over-voltage comparator
-----------------------

Hysteresis too large
   A 0.25 uA hysteresis sink gave 36.6 mV at VOUT, because the input pair
   runs in moderate inversion. A 0.13 uA sink gives 20 mV.

Slow release at the fast corner
   The falling delay at 11 mV of overdrive was 195 ns, set by the gain-stage
   PMOS (W=2, L=2) loading the first stage. A 1/1 device gives 92 ns.

Disabled leakage
   Minimum-length logic and the gain stage leaked 69 nA at ff and 85 C.
   0.5 um logic devices and a pull-up on the first stage bring it to 6 nA.

OTA and bias
------------

Reference disturbed by the PI network
   With Rin returned to the soft-start node, the charge of Ci flowed into the
   10 pF soft-start capacitor behind 270 kohm, and the reference moved 40 mV
   on a 20 to 200 uA load step with a slow tail. A follower (4 uA) now drives
   Rin from the soft-start node, and the disturbance is below 1 mV. Its
   offset (about 2.2 mV) is removed by the trim.

Reference follower latched low
   The first start-up hold of the follower sensed the side of the pair that
   is the feedback input in a follower, so it deadlocked. A small bleed
   replaces it, at about 1 mV of offset.

Compensation sized for the wrong load
   The nulling resistor was sized for the 1 pF load first assumed on vctrl,
   but the sixteen starving gates and the replica present about 0.2 pF. The
   zero sat too low, leaving 52 degrees at the slow corner with the crossing
   near 190 MHz. Rc is now 7 kohm (eight times that in the low range) and Cc
   0.3 pF.

Clamp level spread over corners
   A clamp threshold taken from the constant-gm current (PTAT over R) spread
   from 23 to 54 uA a segment over the corners and sat at the full-load
   current at the slow corner. The threshold is now a scaled copy of one
   driver segment into a resistor, which tracks the starving device, and
   the level is 43 to 50 uA a segment at the three corners.

Bias start-up collapsed at the slow corner
   A strong start-up kick with large core devices let the current fall back
   towards zero, recovering only after about 8 us, and a W=0.42, L=20 kick
   device stopped the simulator with a time step too small. Smaller core
   devices, an L=8 kick and a 0.1 pF hold on the running node fix both.

Clamp took the integrator at full load
   The knee clamp (a driver segment's copy into a 60 kohm knee with a diode)
   began to pull on stage1 well below the level at which it limits: at the
   fast corner it already took more from stage1 at 25 uA a segment than a
   4 mV input error gives, so vctrl stalled and the low range settled below
   its window (the second design review, R13). The knee current is now
   copied and rectified against a 1 uA offset from ib, so the pull stays at
   zero up to the knee and then rises steeply. ota_ac, rebuilt at the
   full-load segment current of each corner (vctrl 0.869, 0.541 and 1.183 V),
   reads a clamp share of at most 0.0021% of the first-stage current there,
   the half-share point at 1.87 to 1.98 times the full-load segment current,
   and a DC gain of 50.5 to 61.8 dB, with phase margins of 66.4 to 81.0
   degrees (ota_ac at tt, slow and fast in the sign-off run of commit
   0a6f5b0, schematic OTA).

Bias stayed at zero current while enabled
   The start-up kick was armed by a 'running' node that only EN low reset,
   so a bias core that reached its zero-current state with EN high (after a
   supply dip, say) stayed there, and bias_ok stayed high (R14). A copy of
   the core current is now compared with a reference that tracks the core
   ((VDD - Vgs) into 3.3 Mohm); while the copy is below half, 'starved'
   drives the kick, which pulls pgate and ngate towards the running point
   together, and pulls bias_ok low at once. bias_ok rises again only after a
   second copy of the current has cleared the 'stale' node. The OTA and its
   soft start run only while EN and bias_ok are both high, and pump_ctrl
   already stops the clock and re-arms on bias_ok. bias_zero (start at zero
   current with EN high, then forced to zero for 1 us and released) reads
   bias_ok rising after 0.23 to 0.72 us, falling 179 to 292 ns after the
   current drops below half, and rising again 0.43 to 0.73 us after release;
   bias_dip (1 us to 0.5 V) reads bias_ok below 0.15 mV at the end of the dip
   and back 0.23 to 0.49 us after the supply returns (both at tt, slow and
   fast in the sign-off run of commit 0a6f5b0, schematic). In the dip, bias_ok and other high nodes sit up to
   0.44 V above the falling supply for a few ns, since the 10 ns supply edge
   is faster than the nodes; no row holds the dip's junction figure. The
   whole pump, once each at slow outside CI (``make rearm``, schematic
   blocks with the extracted core): started with EN high and the bias core's
   gates set to zero current, it settles within 30 mV 18.0 us after the
   start at 2.9915 V (startup_zero); through the dip from a regulating
   state it is back within 30 mV 15.5 us after the supply returns, at
   2.9874 V (startup_dip). Both show 0 logic upsets. Their junction figures
   (0.502 V at ctop1 to nw1, and 0.764 V at cbot2 to VDD while the charged
   bottom plate sits above the dipped supply) and stress figures (1.52 and
   1.17, the PI network's xrz_short) are those of the open junction_forward
   and device_stress rows. Each run took 18 to 19 CPU-minutes. The same
   zero state had stopped ov_trip in one fast-corner sample before the
   repair (the comparator's output high from the start, no trip found);
   ov_trip at fast now trips at 3.141 to 3.161 V in all four samples.

PI node driven past the rails
   With Ci between the whole of Rz and vctrl, the free plate of Ci followed
   every fast step of vctrl. At start-up the hold released vctrl from VDD to
   the clamp level in about 100 ns and took that plate to -1.25 V, below the
   threshold of the lvt range switch on it, which left the node on the
   1.2 Mohm low-range string with 2.96 V across the switch (stress 1.519,
   startup at slow). On disable vctrl stepped to VDD and took the plate
   0.6 V above VDD. Ci now sits between two parts of Rz (three and two
   units), so while the pump is held off a step of vctrl or of the reference
   follower divides along the string. The range switches sit at the string
   ends, beside inn and vctrl, and are complementary because vctrl is 0.54 V
   at slow, with equal gate areas so that their charge cancels at the enable
   edge. The OTA's worst stress at start-up is 0.965 (startup at slow,
   schematic OTA, extracted core). Moving Ci to inn with all of Rz on the
   vctrl side (1.055) and an lvt input pair on the follower (a 50 mV gain in
   a block-only run) were tried first.

Release overshoot
   The release from 200 to 20 uA overshot by 81 to 94 mV against 75 mV
   (load_step, sign-off run of commit 0a6f5b0). Rin is two units instead of
   three, with the low-range string still seven times longer, so the
   proportional gain rises from 2.67 to 3.5 and the PI zero moves from 96 to
   110 kHz. load_step reads 65.3, 63.1 and 73.3 mV at slow, tt and fast,
   with one peak and no ringing, and settles in 2.29 to 2.82 us (the fast
   and slow runs before the bleed keeper below, which is off while the pump
   runs). The model gives the loop at least 77.3 degrees of phase margin in
   the high range and 94.7 in the low range over their load ranges at the
   three corners (model bench, see "Model").

Follower bleed node below ground
   When the bias stops on disable, the gate capacitance of the long bleed
   pair pulled its middle node 0.47 V below ground. A keeper gated by run_b
   holds it at ground (0.149 V below, reenable at slow).

Power-up from zero supply stopped at its first step
   A whole-pump run whose supply ramps from 0 V at the slow corner stopped in
   its operating point, and with uic at its first step, naming the deep
   n-well's ps2dn stand-in (R25). A 200 ohm series resistance on each
   substrate diode did not help, and neither did removing the three diodes:
   every node went to NaN. Removing one block at a time, then one device of
   the OTA at a time, found the cause in the reference follower's bleed, a
   w=0.42, l=20 nfet_01v8: alone, that device fails to evaluate at zero drain
   voltage at ss (at -40 and at 27 C), and passes at tt and ff and at
   l = 8, 10, 15 and 30. The bleed is now two l=10 devices in series (8 to
   12% less current than one l=20 at tt). The cold bench also makes the
   clock, the reference and the tied-high pins rise with the supply, as the
   circuits driving them would. ``make cold`` (startup_cold at slow, run
   before the bias and clamp repairs above were merged, schematic blocks
   with the extracted core) then powers up: within 30 mV 20.0 us after the
   ramp starts (15 us after the supply is up), 2.9948 V at the end, with the
   junction at 0.513 V (ctop1 to nw1, the n-well lag still open as
   junction_forward), a stress ratio of 1.03 and 4 logic upsets while the
   supply ramps. Since that run has logic upsets, its figures show that the
   netlist powers up and do not count as whole-circuit figures. It took 21
   CPU-minutes. The trim bench at reltol 1e-4 (``make tight``, nominal
   sample at slow, schematic blocks with the extracted core, commit 4862e37),
   whose operating point had failed the same way, now completes: the
   untrimmed output reads 2.9968 V and takes code 8, the trimmed outputs are
   2.9966 V high and 2.9958 V low, with 0.07 mV of window drift and 0 logic
   upsets, in 14.3 minutes on a loaded machine.

Testbenches
-----------

Bias settling read through a numerical error
   bias_start first read 2.65 us at tt and 3.60 us at the slow corner: the
   output current dipped by 3.5% when bias_ok switched and crept back over
   about 3 us. The dip came and went with a 5 fF load on bias_ok, and at
   reltol 1e-5 it was gone, with the current inside 2% of its final value
   0.09 us after EN at every corner. The bench now runs at that tolerance.
   Its OTA load is also a follower at 1.2 V instead of an open loop with
   both inputs tied, so its output no longer wanders.

False flop upset at the default tolerance
   In the trim run of one fast-corner mismatch sample, the second range
   synchronizer flop dropped to 0 on a clock edge at 9.686 us, where the
   time step had been cut several times, and recovered one cycle later. The
   pump ran on one segment for a cycle and the ripple read 50 mV. The same
   run at reltol 1e-4 keeps the flop high, with 6.4 mV of ripple. The whole
   trim bench at reltol 1e-4 then failed its operating point in a slow-corner
   sample (time step too small at the deep n-well substrate diode), so it
   runs at the default tolerance and the ripple row stays listed as open.

Inline comments read as nodes
   The netlist reader kept a '$' comment as part of an instance line, so the
   bias block's scan took the last word of a comment for the device's model
   and failed. It now drops a '$' after a blank, as ngspice does, and keeps
   a '$' inside a word.

Loop gain vectors named like functions
   Vectors named mag and ph in an ngspice control block clash with its
   functions and gave wrong phase margins. They were renamed.

Unity-gain point inside the clamp
   With both inputs at 1.2 V in unity gain, the OTA output sits at 1.2 V,
   which at the fast corner is inside the vctrl clamp, and the DC gain read
   9.6 dB. ota_ac now shifts the feedback by the difference between 1.2 V and
   the vctrl at which one driver segment carries its full-load 25 uA, so the
   output sits at the regulation point (40.6 dB and 73 degrees at fast, high
   range).

Trim pin without a ground node
   A source line with one node was accepted without an error and left a trim
   pin at 0.84 V, so the trim inverter drew crowbar current. Every pin of the
   benches is now driven through 1 kohm from a source to node 0.

Start-up overshoot read as zero
   startup and reenable took the overshoot as the largest deviation from the
   final output with its sign, which a start-up from 0 V, or the dip of a
   re-enable, always makes negative, so the overshoot read 0 mV at every
   corner. The overshoot is now the highest point above the final output,
   and the release overshoot of load_step is read the same way.

Time step of the whole-circuit runs
   func_high at tt took 10 minutes of CPU for 10 us, because a 0.2 ns print
   step also capped the internal step at 0.2 ns. A 1 ns print step leaves the
   step to the truncation error control.

Logic edges crossed in one step
   At the default tolerances a 20 MHz whole-circuit run crossed every edge of
   the control logic's clk_in with at most one solution point between 10 and
   90%, and in one fast-corner trim run a synchronizer flop changed state on
   a falling clock edge. Settings were chosen on a 2 us func_high run at tt
   (schematic, one ngspice thread, CPU seconds with about 6 s of set-up),
   counting the solution points inside each of the 80 clk_in edges:

   .. list-table::
      :header-rows: 1

      * - Settings
        - CPU
        - Points inside an edge, least and median
        - Edges with one point or none
      * - default (trapezoidal, trtol 7, reltol 1e-3)
        - 28 to 31 s
        - 1, 1
        - 80
      * - gear
        - 50 s
        - 0, 1
        - 41
      * - trtol 1
        - 68 s
        - 1, 3
        - 2
      * - reltol 1e-4
        - 71 s
        - 1, 4
        - 2
      * - steps bounded at 0.1 ns
        - 116 s
        - 1, 1.5
        - 40
      * - gear, trtol 1
        - 84 s
        - 3, 5
        - 0
      * - gear, reltol 1e-4
        - 98 s
        - 3, 6
        - 0
      * - clock edges written in ten points
        - 54 s
        - 5, 7
        - 0
      * - gear, clock edges written in ten points
        - 60 s
        - 6, 7.5
        - 0
      * - gear, clock edges written in five points
        - 56 s
        - 4, 4.5
        - 0

   Every whole-circuit bench now uses gear integration (the configuration's
   spice options) and writes each 1 ns clock edge as a piecewise-linear
   source with ten points, which forces the solver through every clock edge
   at 0.1 ns for about twice the CPU time of the default. The kit's cell
   netlists also get junction areas (0.29 um of diffusion each side) where
   the logic netlist is written. Every whole-circuit run counts the
   synchronizer and clock-gate output changes that its inputs do not explain
   (logic_upsets), and every steady-state run prints the change of the mean
   output between the halves of its window (window_drift_mv).

Backward charge read from the switch ports
   Once the switches had ports of their own, the backward charge was read from
   the terminal current, and taking only its negative part gave 0.29 pC an edge
   at tt against 0.150 pC from the device currents. The negative part also holds
   the charge that couples through the switch's overlap and junction
   capacitances while its plate swings, which flows back within the same
   stretch. The figure now nets the charge over each stretch in which the
   switch is reverse biased (0.117 pC an edge at tt, func_high, 5 us run).

Shorter runs from fitted operating points
   Tighter integration doubled the CPU time of a whole-circuit run, so the
   runs were shortened. vctrl, the PI node and VOUT at full load were read at
   the end of 10 us (high range) and 40 us (low range) runs at each corner
   and fitted to the supply, and the benches start from that fit. func_high
   now runs 5 us (window drift 0.11 mV at tt, 166 s of CPU), func_low 20 us
   (0.83 mV at tt), load_step 13 us and the trimmed runs of the trim bench
   5 and 20 us. The untrimmed run keeps 8 us, because a mismatch sample can
   sit 60 mV from the preset.

Integrator charge left by the fitted presets
   The fitted presets set VOUT, vctrl, the follower, the amplifier's
   input and the PI node to one value per supply, but a mismatch sample
   regulates up to 30 mV of VOUT and 8 mV of follower level away, and the
   untrimmed run of the ss process at 27 C and 1.8 V needs a full-load vctrl
   of 0.79 to 0.81 V against the fit's 0.868 V. The difference sits as
   charge on Ci, which leaves with a time constant near (Rin + Rz) Ci, 1.7 us
   in the high range and about eight times that in the low range, so the
   trim windows drifted by up to 4.05 mV (trim_window_drift, sign-off run of
   commit 0a6f5b0). Every steady-state run now starts from the sample's
   own balance. An operating point is solved first with a behavioural
   servo holding VOUT through 10 ohm where the amplifier puts vctrl at its
   preset, so VOUT and the follower carry the sample's offsets, and both
   become the .ic values of VOUT, the follower, the amplifier's input and
   the PI node, with the servo switched off for every transient. The run is
   then made twice: the first finds vctrl (its mean over five periods) and
   the plate voltages at a period boundary, which preset the second.
   ngspice's alterparam and reset keep the mismatch draw, which the trim
   bench checks. The untrimmed and trimmed high-range runs are now 1.5 us
   and 2.5 us, the low-range ones 10 us and 12 us, func_high 1.5 us and
   2.5 us and func_low 10 us and 12 us.

   Two versions of the servo failed at slow. A current proportional to the
   vctrl error held two samples at a false balance (VOUT at -99.8 V with
   the input pair cut off and vctrl at its hold level), so the servo's
   output is bounded to 3.0 V +-0.1 V. With that bound at a slope of 1 V/V
   the low-range operating point of one sample did not converge and fell
   back to the same false state at the bound; at 0.1 V/V it converges. A
   balance at the bound, or with the follower more than 30 mV from the
   reference, now fails the run. Holding the plates and the PI node with
   .ic while the servo also acted gave operating points that did not
   converge in the transient's own solution, which is why the balance is a
   separate operating point.

Matrix solver
   The sparse solver spent 6.8 s factoring in a 1 us func_high run at tt
   (36.5 s of analysis); KLU took 3.7 s (31.8 s) with the same time points,
   so every whole-circuit run uses KLU. The device evaluations, about 650
   BSIM4 transistors, take the remaining two thirds. A charge tolerance of
   0.1 pC cut the time points by a quarter but was not taken, because it is
   half of the backward-charge limit.

Switch stage and clock
----------------------

Starved edges stall the cross-coupled pair
   With both plate edges current-starved, each top plate stays clamped by the
   switch it gates, and the cross-coupled pair passes the driver current
   backwards. Below about 300 uA a driver the pump stalls (at 20 MHz and
   vctrl 1.05 V the output was -1.3 uA with the plates stuck at 0.64 to
   0.79 V), and one low-range segment is far below that. A 0.72 pF MIM on
   each bottom plate, driven on the phase edge, now steps the plate by about
   0.85 V. The step lies past the midpoint of the top-plate swing and short
   of its 1.11 V free swing at the fast corner, so it moves no charge to VOUT
   itself, and the starved current carries the rest of the edge.

First kick too small
   A 0.43 pF kick left both top plates parked near the midpoint with all
   four switches half on, and the plant went negative (-16.5 uA at vctrl
   1.2 V). The kick capacitor is 0.72 pF.

Kick at enable pulled a plate below ground
   The kick nodes floated while EN was low. Enabling with phi2 high pulled
   kick1 low and stepped cbot1 to -0.71 V, which forward-biased the drain
   junctions of its driver and put 2.6 V across a 1.8 V switch. Both kick
   nodes are now held low while EN is low.

Well lagging a kicked plate at start-up
   While VOUT is still low, each n-well must follow its top plate up and down
   every half period. On a kicked edge (about 1.1 V in 1 ns) a 2 um selector
   left the well 0.64 to 0.83 V below the plate, so the p+ diffusion of the
   output switch conducted into the well. The n-well selectors are 40 um and
   the p-well selectors 4 um.

Kit well diode breaks the operating point
   The kit's p-well to deep n-well diode, with its anode near 1.5 to 2.5 V
   behind a finite impedance, gave a false operating point (17 uA flowing at
   0.17 V forward) and then a time step too small on the first step. ngspice
   takes the model's series resistance as 0.9 nohm. That junction is modelled
   by its zero-bias capacitance. The substrate diodes, whose anode is on VSS,
   work and stay.

Replica mismatch
   Narrow replica devices made the pull-down current 1.5 to 2 times the
   pull-up. Each segment is now built from four copies of the replica's own
   unit devices.

Pull-up over budget
   The pull-up was 279 ohm at the slow corner against 250. The switch PMOS
   is six units, giving 233 ohm.

Disabled leakage of the switch stage
   The first hold devices on the kick nodes and minimum inverters leaked
   0.9 uA at ff and 85 C. They were removed or shrunk, leaving pump_core at
   0.28 uA before the kick holds described above came back as single 0.42 um
   NMOS devices.

Clock overlap at the fast corner
   Smaller phase buffers let the phases overlap at the 10% level at the fast
   corner. The cross-coupling now takes the buffered phases, and the
   buffers are 3/1.5 um so that 20 fF of phase wiring keeps the non-overlap
   under 0.5 ns at the slow corner.

Clamp below the full-load current
   The vctrl clamp was set for 25 uA a segment, the ideal half-period charge
   spread over the whole half period. The segments need 41 to 50 uA at full
   load, because the top plate takes part of each half period to rise to
   VOUT, so the clamp at 43 to 63 uA held the pump below 200 uA and the
   output sagged by up to 280 mV in a mismatch sample. The knee resistor is
   now 60 kohm, which clamps at 81 to 100 uA a segment at the three corners.

Bias zero-current state at the operating point
   The constant-gm core has a second, zero-current operating point. Its
   start-up kick is armed by the running node, which only EN low resets, so
   a whole-circuit run that starts with EN high can settle in the zero
   state. In one fast-corner mismatch sample the operating point did: the
   bias, the OTA and the comparator had no current, the comparator output
   sat high, and the clock never ran. Every run that starts enabled now sets
   the bias core's gates with a node set, so the operating point converges
   to the running state. Start-up from EN is shown by bias_start, startup
   and reenable. The bias could not leave the zero state by itself while
   EN stayed high; see "Bias stayed at zero current while enabled".

Conditional corner presets broke the kit parameters
   A .if block that picked the vctrl preset by supply made ngspice lose the
   kit's process parameters ("undefined parameter" in the model files), and
   every whole-circuit run stopped. The preset is now a parameter expression
   of the supply, which .ic accepts.

Kick too small on the drawn core
   The extracted core adds about 1.2 pF of wiring and junction to each
   bottom plate, which the 0.72 pF kick capacitor had been sized without, so
   the kick fell short of the top plate's midpoint. The kick capacitors are
   0.9 pF at the top level, and the step is 0.699 to 0.870 V over the
   corners (pump_core's kick_step_v row in the sign-off run of commit
   0a6f5b0, extracted core).

Synchronizers started at zero
   The operating point of a run that starts in regulation left the kit
   flops of the run synchronizer at 0, so the clock gate held the clock for
   the first cycles and the output dipped by about 35 mV at the start of the
   window (a whole-circuit run of an earlier revision with the extracted
   core, whose record is not kept). Every run that starts in regulation now sets each synchronizer
   flop's storage node and its inverse as a running pump has them.

Undershoot of floating stack nodes
   The inner node of a NAND stack, and the node between a driver segment's
   switch and its current-starving device, float while their switch is off.
   Charge injection on the phase edges pulls them 0.2 to 0.35 V below
   ground, which the junction check counts as forward bias and the stress
   check as up to 2.2 V across a 1.8 V device. This is open: it needs a
   keeper or more node capacitance, not a wider switch, since the injected
   charge and the node capacitance both scale with width.

Rows still open
---------------

These rows stay on the pending list with their best figures. Each entry gives
the attempts made at it, with the run that measured each.

junction_forward and reenable_junction_forward
   1. The n-well selectors went from 2 to 40 um and the p-well selectors to
      4 um ("Well lagging a kicked plate at start-up"): the n-well lag fell
      from 0.64 to 0.83 V to 0.487 V (startup at slow, sign-off run of commit
      0a6f5b0).
   2. The kick nodes are held low while EN is low ("Kick at enable pulled a
      plate below ground"). On a branch not merged (helper-core2, commit
      743c9be), each bottom plate was also tied to ground for its down
      phase through six 2 um clamps while a replica showed the drivers
      starved. In reenable runs of that commit (``signoff sim``, extracted
      core) the re-enable junction fell from 0.607 to 0.495 V at tt and from
      0.596 to 0.448 V at fast, and the worst junction moved out of the
      switch stage to an internal node of a kit flop of the run synchronizer
      (xrun_sync_1, a_805_47#, below ground). The same commit raised the
      backward charge at slow from 0.1655 pC (func_high on main, commit
      4c1b8a2) to 0.2014 pC, above its 0.2 pC row: the two charge switches
      each carried 0.095 pC instead of 0.077 pC backwards, with the
      'starved' gate held at -0.10 to 0.03 V, so the clamps did not
      conduct. The likely cause is the clamps' drain and gate-overlap
      capacitance on each plate, not analysed further. The change was not
      merged.
   3. On the same branch, each n-well and its plate were held at VDD by a
      VOUT-gated pfet while VOUT was low, so the first kicked edges started
      where the selector conducts: the switch stage's worst junction at
      start-up fell from 0.487 to 0.214 V (startup at slow, extracted core),
      but at fast the hold forward-biased its own VDD diffusion and was
      reverted. A finger of each p-well selector gated by the other plate
      brought the p-well within 0.172 V of its plate, but raised the
      backward charge to 0.2356 pC at tt and was reverted.
   What is left: the n-well lag at slow (0.488 V, startup at slow of commit
   743c9be, the same as main) and the p-well lead at fast in the switch
   stage, and under them the floating internal nodes of the kit latch and
   flops (see below), which no change of the switch stage reaches.

device_stress and reenable_device_stress
   1. The clocks of every NAND stack moved to the ground side (R17), and the
      scans were widened to every device of every block.
   2. The PI node was kept inside the rails ("PI node driven past the
      rails"): the PI network's switch went from 1.519 to below 1 (startup at
      slow), which left the worst devices inside the kit cells of the
      control logic (1.029 to 1.101, sign-off run of commit 292e9bc). On the
      unmerged branch of the bottom-plate clamps, the high-range NAND's
      stack node was held at ground while disabled (reenable at fast: 2.08
      to 1.995 V across the EN-gated device); in its reenable runs the
      worst device became the OTA's reference-buffer input (xbuffer_in_p,
      1.171 at tt, 1.185 at fast), against a switch-stage device of the
      extracted core (x15, 1.235 at tt, 1.276 at fast) in reenable runs of
      main at commit 4c1b8a2.
   3. The kit cells were compared alone through the start-up sequence
      (benches/cell_stress.py at the three corners): dlxtn and dfrtp at drive
      strengths 1, 2 and 4, the dlxbn and dfrbp variants, set flops with
      inverted data, and the integrated clock gate dlclkp in place of the
      latch and the AND. The worst figure at fast stays 1.09 to 1.10 in
      every choice, and a plain and3_1 reaches 1.034. In every kit latch and
      flop the feedback path has a clocked device next to the storage node
      and a data-driven device at the rail, and the node between them floats
      while both are off. As the clocked device turns off, its charge pushes
      that node 0.07 to 0.26 V past the rail, while at fast the supply leaves
      only 60 mV below the 1.95 V rating. No choice of kit cell avoids it.
      Control logic built from the project's own transistors, with the
      clocked devices at the rail side of each stack as in clock_gen, is
      the remaining way, and is not built.

CPU time of CI
   1. The extracted core with its exactly parallel fingers folded into m=
      (401 devices to 121).
   2. The KLU solver for the whole-circuit runs, which cut the factor time
      by about half.
   3. The balanced two-pass start of the steady-state runs ("Integrator
      charge left by the fitted presets"), which took the trim bench from
      161 to 100 run-minutes.
   CI went from 371.5 CPU-minutes (commit 0f3883d) to 220.9 (commit
   292e9bc, on a machine loaded by other simulations).
   In the next session, with the model, logic and flow benches added (about
   14 CPU-minutes), the fresh-clone runs of commits 208ca1a and aad9a12 took
   487.0 and 493.9 CPU-minutes with nothing else running: the same trim,
   start-up and load-step runs took about twice as long on that session's
   machine (load_step 41.5 run-minutes against 28 for commit 292e9bc under
   load). Start-up at slow then took just over 30 minutes, which ran past
   signoff's default limit for a bench (commit 208ca1a) and past a 30-minute
   time-out of the project's own deck runner (commit aad9a12); the runner
   now has no time-out in seconds and the long benches set 60 minutes.
   What would cut the most is the trim bench (161 of 475 run-minutes, three
   runs of 4 to 22 us for each of twelve samples).

Trim bench restarted away from regulation
   In the sign-off run of commit 5fa1f92 each trim run's second pass set
   the output back to the operating point's balance, which in the high
   range lies up to 7 mV from the sample's regulation, and the read window
   needed 2.5 us of second pass to settle (up to 38 periods to 0.3 mV).
   The untrimmed and high runs took 5.3 minutes each and the low run 3.2
   (tt sample 1 of that run). Fix, for the trimmed high-range run only: its
   second pass goes on from the first pass's output at its last period
   boundary (whole.settle_lines, carry_output) and reads 1.5 us instead of
   2.5. ``signoff sim`` trim at tt: the high run took 3.6 minutes, its
   window drift at most 0.17 mV, the same codes, trimmed outputs within
   0.5 mV of the run of 5fa1f92, ripple up to 0.19 mV higher (the shorter
   window still holds 0.1 to 0.2 mV of the settling tail). At fast (the
   high runs of a ``signoff sim`` trim whose low runs were stopped, with
   the untrimmed run of the second failed attempt below picking the same
   codes): drift at most 0.14 mV, trimmed outputs within 0.62 mV. Slow was
   not run before the sign-off run. In the fresh-clone sign-off run of
   commit 90205f4 (all three corners, four samples): the twelve high runs
   took 49.2 run-minutes against 63.6 for the unchanged untrimmed runs of
   the same run (59.1 each in the run of 5fa1f92); trimmed high outputs
   within 0.62 mV of the run of 5fa1f92, the untrimmed and low figures
   unchanged to the last digit, ripple 1.88 to 2.89 mV (1.82 to 2.70),
   trim window drift at most 0.40 mV and no logic upsets. The whole of CI
   still took more CPU time than before (534.9 against 476.9 minutes),
   because the unchanged decks ran 8 to 25% longer in that run.
   Two attempts failed and were not kept. Carrying the output in the low
   range: with the high-range presets of vctrl a 10 us first pass can end
   14 mV from regulation (tt sample 2), and the low window (8 us second
   pass) drifted 0.68 mV. Carrying it in the untrimmed run, which runs at
   27 C and 1.8 V with the typical corner's vctrl preset: at fast the
   first pass ends 7 to 8 mV from regulation, and with a 1.25 us read
   window the drift was 0.84 mV (0.74 mV with a 2 us first pass), with
   means up to 2.7 mV from the run of 5fa1f92. Both keep the balance
   restart and their old lengths.

Where a whole-circuit run spends its time
   Not a fix, a reading for the next attempt at the CPU budget. ngspice's
   ``rusage all`` after a 0.2 us transient of the trim bench's high deck
   at tt (sample 1 of the run of 5fa1f92, one thread): 943 time points
   (105 rejected), 3465 Newton iterations (3.7 a point), 9.4 s of
   transient time, of which 6.9 s is device load, 1.1 s factor and 0.3 s
   solve. The untrimmed run of that sample holds 204 time points a 50 ns
   period, about 75 of them in the 2 ns after each clock edge (the
   smallest step 2.4 ps); the 1 ns step bound gives about 50. The benches
   outside trim (start-up, re-enable, range change, load step, func_high,
   func_low) take about 300 of the 462 run-minutes of that run, so on this
   machine trim alone cannot bring CI to 200 CPU-minutes: each run's cost
   per time point, or its number of points at the edges, has to fall too.

Model
-----

The model takes every parameter from block runs of its own corner, made by
the model bench (the switch stage as the folded extracted core, the OTA, the
bias and the divider from their schematics). Figures below are from the
model bench run once at each corner by ``signoff sim`` on its first
complete revision.

First-order output resistance too high
   1/(2 f Cfly) plus the two path resistances gave 1186 ohm at slow against
   931 ohm from the transistor run, a 25 mV miss over a 100 uA step. The
   exact two-phase form with each path's own conduction time gives 854 to
   867 ohm there, and the 200 uA full-drive output lands within 0.99 to
   6.47 mV of the transistor run at the three corners.

False OTA balance at slow
   A linear servo on vfb let the operating point settle with vfb 1.095 V
   below VREF, where the hold keeps vctrl high. The servo is bounded to
   1.2 V plus or minus 0.1 V by a tanh, and a balance more than 30 mV from
   VREF fails the run.

Noise vectors lost
   A save line in the noise deck left .noise with nothing saved. That deck
   has no save list, and each noise analysis is followed by
   ``setplot previous``. The KLU solver of the whole-circuit runs breaks
   .noise, so both noise decks select the sparse solver after the header.

PI fit turned by parasitics
   Far above the PI zero the input pair's capacitance turns the measured
   ratio. The fit reads only the points from the lowest frequency up to the
   zero.

Tap impedance with the switch tree
   The tap impedance carries about 37 kohm of the trim switch tree. The tap
   resistance is taken as the impedance at DC less that at 10 MHz.

Triode branch read from the output conductance
   Labelling the pull-up's region from port data called every point triode,
   because the pump's output conductance (130 to 450 uS at every corner)
   comes from the switch stage as well as the pull-up. The plant is
   gm/(g_out + s Cout) with g_out read at two held outputs, which carries
   the triode branch at slow without a region guess.

Noise above the stretch limit
   The output noise from 1 kHz to 10 MHz is estimated at 228 to 262 uV
   against the 200 uV stretch row. The amplifier side dominates (0.83 uV per
   root hertz at vfb at 1 kHz, mostly flicker, including the reference
   follower, the soft start and the 10 kohm source), and the divider adds
   72 nV per root hertz. The switch stage's own noise is not in the
   estimate. The row is a stretch row and is printed.

Control logic
-------------

Falling-edge monitor fired at reset
   The testbench's monitor of clk_pump also fired on the x to 0 change at
   reset, and a single monitor on any change could miss a zero-width pulse.
   Separate rise and fall monitors read only clk and the edge times, and
   ignore the time before reset.

Latch to clk_pump path untimed
   OpenSTA puts no gating check on the AND3 that drives clk_pump, so the
   path from the clock-gate latch to clk_pump is unconstrained. The absence
   of a runt pulse rests on the zero-delay testbench and on the 24 ns setup
   slack at the latch input.

Load sweep
----------

Efficiency printed under a load sweep
   post.py computes the efficiency of func_high and func_low at their
   default loads (200 and 25 uA), so a run with ``--at load=`` prints a
   wrong efficiency (201.6% at 20 uA). The sweep of make efficiency takes
   the efficiency again at each run's own load from the deck it simulated;
   the sign-off rows use the default loads.

Backward charge at light load
   In the efficiency sweep (make efficiency, tt) the backward charge per
   plate edge grows as the load falls: 0.223 pC at 100 uA, 0.313 at 50 and
   0.485 at 20 uA in the high range, and 0.77 pC at 25 uA to 1.30 pC at
   2.5 uA in the low range, against the 0.2 pC that the project's row holds
   at 200 uA. The plates slew at the regulated current, which is smaller at
   light load, so they spend longer near the crossing. Its cause is not
   analysed further, and no row holds it.

Crossings of the ranges
-----------------------

``make crossings`` runs the blocks' shortest benches, func_high and func_low
at four corners outside the sign-off set: ss with 1.89 V and -40 C, ff with
1.71 V and 85 C, and tt with the passives high at 1.89 V and 85 C and low at
1.71 V and -40 C (schematic blocks, extracted core, after the bias and clamp
repairs). The bias, the comparator, the divider and the core hold:
bias_start settles in 0.062 to 0.257 us, the trip point is 3.141 to
3.162 V over four samples a corner, the trim step 9.67 to 9.71 mV with a
range of at least 70.69 mV, and pump_core_kick steps the plate by 0.692 to
0.875 V (extracted core alone).

ota_ac misses its full-load point there
   ota_ac holds vctrl at the full-load value fitted to the supply of the
   three sign-off corners. At the crossings that value sets a segment
   current of 0.15 uA (ss, 1.89 V) to 81 uA (tt, passives low) instead of
   full load, so the clamp sweep finds no half-share point at ss with 1.89 V
   and ff with 1.71 V, and with the passives skewed the clamp ratio reads
   2.91 to 3.00 and 1.48 to 1.53 and the high-range unity frequency 25.2 MHz.
   This is open: the bench needs a full-load point that it finds itself,
   for example a servo on the segment current, and is listed.

Function runs at the crossings
   func_high and func_low once started from operating points fitted to the
   three sign-off corners' supply, and at the crossings their windows
   drifted by 2.3 to 46 mV. With the balanced two-pass start (see "Integrator
   charge left by the fitted presets") make crossings (commit 4862e37)
   settles func_high at all four crossings, 2.995 to 3.000 V with at most
   0.34 mV of drift, and func_low at three of them, 2.992 to 3.001 V. Two
   cases stay open and are listed. At ff with 1.71 V and 85 C func_low
   cycles with a period of about 3 us: the output falls by about 50 mV in
   one low-range cycle and recovers, giving 53 mV of ripple around 2.929 V,
   while the synchronizers and the clock gate stay steady and the backward
   charge reaches 5.4 pC a plate edge. At the same crossing func_high's
   backward charge is 0.622 pC against the 0.2 pC of the project's row.
   ota_ac at ss with 1.89 V still finds no half-share point, as above.
