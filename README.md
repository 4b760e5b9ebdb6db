# patina-pump

patina-pump is a regulated charge-pump doubler on SKY130 that makes a trimmed
3.00 V rail from the 1.8 V core supply, to bias a PIN photodiode array. Two
60 pF MIM flying capacitors are pumped by four cross-coupled 5 V switches onto
a 400 pF MIM output capacitor. The clock never stops: regulation acts through
current-starved bottom-plate drivers whose starving gate (vctrl) is set by a
two-stage Miller OTA acting as a PI controller, so both plates slew at one
regulated current, cross together, and spread each half period's charge over
the whole half period. Its main figure is output ripple.

```
 CLK --[pump_ctrl: EN gate, synchronizers, clock gate]--[clock_gen]-- phi1 phi2
                                                                        |
 VDD --[pump_core: 2 x 8 starved driver segments, Cfly 2 x 60 pF,      v
        4 cross-coupled 5 V switches with bulk selectors]----------------+-- VOUT (400 pF)
                 ^ vctrl                                                 |
 VREF --[ota: soft start, buffer, PI network, Miller OTA, clamp]<-- vfb --[divider, TRIM[3:0]]
    |                                                        vov --[ov_comp]-- ov --> pump_ctrl
 [bias: constant-gm, bias_ok] --> ota, ov_comp, pump_ctrl
```

## Results

Every figure below comes from the sign-off run of commit 0a6f5b0, `bash
.ci/run` in a fresh clone with an empty HOME (the run named in
signoff/pending), which ended in SIGNOFF FAIL on the rows marked "not met,
listed": they were added to signoff/pending after that run, with their
figures. The sign-off run of commit 0f3883d, with the same circuit and
benches, gave the same figures and ended in SIGNOFF OPEN. The blocks
are simulated from their schematics (first-cut transistors, the kit's
standard cells for the control logic), and pump_core is drawn by
layout/pump_core.py and simulated as Magic extracts it, with parallel
fingers folded, in every whole-circuit run. Corners: typical (tt, 1.8 V,
27 C), slow (ss, 1.71 V, -40 C) and fast (ff, 1.89 V, 85 C); rows with
mismatch take four fixed-seed samples at each corner. The model is not
built yet. The trim bench's rows (output after trim, untrimmed output,
ripple, efficiency and the low-range supply current) come from runs whose
windows still drift by up to 4.05 mV (trim_window_drift, listed), so they
do not count as settled figures until that row is met; they are marked
"unsettled". Every whole-circuit run counts 0 logic upsets.

| Row | Limit | Typical | Worst over corners and samples | Status |
|---|---|---|---|---|
| Output, high range, 200 uA, code 8 | 2.93 to 3.07 V | 2.996 V | 2.994 V (fast) | met |
| Output, low range, 25 uA, code 8 | 2.93 to 3.07 V | 2.993 V | 2.989 V (fast) | met |
| Output after trim, high range | 3.000 V +-25 mV | | 2.990 V (fast, sample 4); 2.990 to 3.008 V | met, unsettled |
| Output after trim, low range | 3.000 V +-25 mV | | 2.973 V (fast, sample 2) | 11 of 12, unsettled, listed |
| Untrimmed output (27 C, 1.8 V) | printed | | 2.961 to 3.007 V | printed, unsettled |
| Ripple, 200 uA | at most 25 mV | 2.3 mV (func_high) | 7.0 mV (slow, sample 2) | met, unsettled |
| Efficiency, 200 uA | at least 55% | 61.3% (func_high) | 56.3% (fast, sample 1) | met, unsettled |
| Supply current, low range, 25 uA | at most 140 uA | 96.6 to 106.0 uA | | met, unsettled |
| Trim step | at most 10 mV | | 9.71 mV | met |
| Trim range (smaller side) | at least 70 mV | | 70.77 mV | met |
| Load step 20 to 200 uA, deviation | at most 150 mV | | 97.9 mV (fast) | met |
| Load step, settling to 30 mV | at most 5 us | | 3.39 us (fast) | met |
| Output rise after a 200 to 20 uA release | at most 75 mV | 82.7 mV | 94.0 mV (fast) | not met, listed |
| Start-up time to 30 mV | at most 20 us | | 17.9 us (slow) | met |
| Start-up overshoot | at most 60 mV | | 3.0 mV (slow) | met |
| Bulk junction forward voltage, start-up | at most 0.3 V | 0.313 V | 0.487 V (slow) | not met, listed |
| Device stress over rating, start-up | at most 1.0 | | 1.52 (slow) | not met, listed |
| Backward charge per plate edge | at most 0.2 pC | 0.174 pC | 0.2036 pC (fast) | not met, listed |
| OTA phase margin, high and low range | at least 60 deg | 66.4 deg (tt, high) | 66.4 and 70.4 deg | met |
| Bias settling to 2% | at most 2 us | | 0.37 us (slow) | met |
| Over-voltage trip | 3.10 to 3.20 V | | 3.141 to 3.162 V | met |
| Re-enable after 1 us off: time, overshoot | 20 us, 60 mV | | 15.7 us, 3.4 mV (slow) | met |
| Re-enable: junction, stress | 0.3 V, 1.0 | | 0.612 V (tt), 1.30 (fast) | not met, listed |
| Range change at 25 uA, excursion | at most 150 mV | | 140.9 mV (fast) | met |
| Loop phase margin, model agreement, logic bench and flow | | | | not built, listed |

Rows of the project's own configuration, same run: the settled low-range
output after the range change (2.93 to 3.07 V) reads 2.911 V at fast (not
met, listed); the window drift of func_high and func_low is at most 0.42 mV
(at most 1), and of the trim runs up to 4.05 mV (not met, listed); every
whole-circuit run counts 0 logic upsets. The vctrl clamp takes at most
0.0021% of the OTA's first-stage current at the full-load segment current
(at most 1%), and takes half of it at 1.87 to 1.98 times that current; the
OTA's unity frequency is at least 32.4 MHz high and 4.70 MHz low. The bias
block, started at zero current with EN high, raises bias_ok within 0.72 us,
drops it within 292 ns of losing its current and raises it again within
0.73 us; through a 1 us dip to 0.5 V it drops bias_ok and raises it 0.49 us
after the supply returns. signoff/pump_core.toml passes drc, lvs and pex on
the drawn core, with its full-drive output of 3.205 V and output resistance
of 931 ohm at slow and a kick step of 0.70 to 0.87 V.

Other figures of func_high at the typical corner, 200 uA: the supply current
of 543 uA splits into 500 uA for the switch stage, 30.8 uA for the OTA,
4.8 uA for the clock generator, 3.4 uA for the bias, 2.5 uA for the logic and
2.1 uA for the comparator (the divider draws from VOUT). The disabled supply
current is 0.02 to 0.81 uA over the corners. Every row that is not met is
listed with its cause in signoff/pending.

Outside CI, once each (recorded in the design notes): a power-up from a
supply ramp at slow (`make cold`), the whole pump from a zero-current bias
with EN high and through a supply dip at slow (`make rearm`), and the
blocks' shortest benches with func_high and func_low at the crossings of the
specification's ranges (`make crossings`).

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | core supply |
| VOUT | output | 3.00 V trimmed | rail on the internal 400 pF |
| VREF | input | 1.2 V | reference, no DC current drawn |
| CLK | input | 1.8 V logic | 20 MHz in the high range, 2.5 MHz in the low range |
| EN | input | 1.8 V logic | high runs the pump; low stops the clock at the input, turns the bias off and pulls vctrl to VDD |
| RANGE | input | 1.8 V logic | high: eight driver segments and full OTA bias (up to 200 uA); low: one segment and one eighth of the bias (up to 25 uA) |
| TRIM[3:0] | input | 1.8 V logic | code 8 is the untrimmed default, higher codes raise VOUT by about 9.65 mV a step |

CLK may run at 20 MHz only while RANGE is high. To enter the low range, slow
CLK to 2.5 MHz first and then take RANGE low; to leave it, raise RANGE first
and then CLK.

## Running it

Two commands do everything on a fresh machine of this kind, from the
repository root:

    make pump          # whole pump at the typical corner, both ranges
    bash .ci/run       # installs the test packages, builds, runs pytest and signoff

`make pump` synthesises the control logic into kit cells and runs the func_high
and func_low benches at the typical corner, printing the regulated output,
ripple, efficiency and the supply current split by block. `bash .ci/run` runs
`make check`, which is the test command: pytest on the model, the trim
procedure, the netlist writer and every measurement script, then
`signoff run` on each configuration in signoff/.

CPU time: the whole of `bash .ci/run` took 371.5 CPU-minutes (22216 s user
and 75 s system, as .ci/run prints them) and 51.5 minutes on 8 cores in the
sign-off run of commit 0f3883d, the last one (356.6 and 49.7 for commit
0a6f5b0), against a budget of 200 CPU-minutes; this is listed in
signoff/pending. Minutes of each bench in the run of commit 0f3883d, read by
`python3 flow/bench_times.py build/signoff/patina_pump/spec` from the file
times of its run folders (each run is one single-threaded ngspice job, eight
at a time on 8 cores, so its wall time bounds its CPU time):

| Bench | Runs | Shortest | Longest | Total |
|---|---|---|---|---|
| trim | 12 | 12.52 | 14.41 | 160.82 |
| startup | 3 | 16.85 | 18.89 | 53.59 |
| reenable | 3 | 15.95 | 18.83 | 51.30 |
| range_change | 3 | 11.20 | 12.39 | 35.71 |
| load_step | 3 | 10.96 | 11.58 | 33.51 |
| func_high | 3 | 4.67 | 4.91 | 14.31 |
| func_low | 3 | 2.58 | 3.11 | 8.77 |
| ota_ac | 3 | 0.83 | 1.70 | 3.43 |
| disabled | 3 | 1.05 | 1.16 | 3.34 |
| ov_trip | 12 | 0.10 | 0.13 | 1.37 |
| bias_zero, bias_dip, bias_start | 3 each | 0.09 | 0.12 | 0.90 |
| divider_dc | 12 | 0.01 | 0.02 | 0.17 |

Other targets: `make tables` sweeps the gm/ID, on-resistance and inverter
delay tables of the six device types at the three corners into build/tables,
and `make logic` writes the logic netlist.

## Sign-off

The project needs the `signoff` command (installed on this machine kind, read
`signoff help`), which holds every figure of the benches to the locked limits
in signoff/patina_pump.limits.toml at the typical, slow and fast corners. Only
a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet,
and parts that are not built yet, are listed in signoff/pending, which CI
prints; while any stands there the run ends in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file, and the top level patina_pump.spice |
| rtl/ | pump_ctrl.sv |
| benches/ | ngspice decks, the command benches and the measurement scripts |
| model/ | the trim procedure and the sizing-table sweep |
| flow/ | the Yosys netlist writer |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | pytest |
| layout/ | pump_core.py, the gdstk script that draws the switch stage (doc/pump_core_layout.png) |
| crossings/ | configurations with the corners at the crossings of the ranges, run outside CI |
| doc/ | design review and design notes |
