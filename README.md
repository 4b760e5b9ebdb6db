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

Every figure below comes from the schematic (first-cut transistors of every
block, the kit's standard cells for the control logic, estimated wire loads),
in `signoff run signoff/patina_pump.toml` as `bash .ci/run` starts it in a
fresh clone of this revision, which ended in SIGNOFF OPEN. Corners: typical
(tt, 1.8 V, 27 C), slow (ss, 1.71 V, -40 C) and fast (ff, 1.89 V, 85 C); rows
with mismatch take four fixed-seed samples at each corner. Nothing is drawn or extracted
yet, and the model is not built yet.

| Row | Limit | Typical | Worst over corners and samples | Status |
|---|---|---|---|---|
| Output, high range, 200 uA, code 8 | 2.93 to 3.07 V | 2.996 V | 2.993 V (fast) | met |
| Output, low range, 25 uA, code 8 | 2.93 to 3.07 V | 2.993 V | 2.985 V (fast) | met |
| Output after trim, high range | 3.000 V +-25 mV | 2.987 to 3.001 V | 2.940 V (slow, sample 3) | 11 of 12 met |
| Output after trim, low range | 3.000 V +-25 mV | 2.993 to 2.998 V | 2.990 V (fast, sample 2) | met |
| Untrimmed output (27 C, 1.8 V) | printed | 2.943 to 3.001 V | 2.940 V (fast, sample 3) | stretch |
| Ripple, 200 uA | at most 25 mV | 2.6 to 6.6 mV | 50.2 mV (fast, sample 3) | 11 of 12 met |
| Efficiency, 200 uA | at least 55% | 61.6 to 63.2% | 58.2% (fast) | met |
| Supply current, low range, 25 uA | at most 140 uA | 92.6 to 102.4 uA | | met |
| Trim step | at most 10 mV | 9.71 mV | 9.71 mV | met |
| Trim range (smaller side) | at least 70 mV | 70.8 mV | 70.8 mV | met |
| Load step 20 to 200 uA, deviation | at most 150 mV | 79 mV | 96 mV (fast) | met |
| Load step, settling to 30 mV | at most 5 us | 3.6 us | 4.7 us (fast) | met |
| Start-up time to 30 mV | at most 20 us | 16.2 us | 17.2 us (slow) | met |
| Start-up overshoot | at most 60 mV | 2.1 mV | 2.4 mV (slow) | met |
| Bulk junction forward voltage | at most 0.3 V | 0.26 V | 0.47 V (slow) | not met |
| Device stress over rating | at most 1.0 | 1.02 | 1.14 (fast) | not met |
| OTA phase margin, high range | at least 60 deg | 73 deg | 73 deg (fast) | met |
| OTA phase margin, low range | at least 60 deg | 79 deg | 73 deg (slow) | met |
| OTA DC gain at the regulation point, high range | | 60.4 dB | 55.2 dB (fast) | printed |
| Bias settling to 2% | at most 2 us | 0.09 us | 0.10 us (slow) | met |
| Over-voltage trip | 3.10 to 3.20 V | 3.135 to 3.159 V | 3.134 V (slow) | met |
| Disabled supply current, 85 C | at most 1 uA | 0.13 uA | 0.84 uA (fast) | stretch, met |
| Loop phase margin, output noise, model agreement | | | | model not built |

Rows of the project's own configuration:

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Backward charge per plate edge, 200 uA | at most 0.2 pC | 0.150 pC | 0.2003 pC (fast) | not met |
| Output rise after a 200 to 20 uA release | at most 75 mV | 77.3 mV | 87.3 mV (fast) | not met |
| Over-voltage trips during that release | 0 | 0 | 0 | met |
| Re-enable after 1 us off: time, overshoot | 20 us, 60 mV | 15.5 us, 2.1 mV | 16.1 us (fast), 2.1 mV (tt) | met |
| Re-enable: junction, stress | 0.3 V, 1.0 | 0.30 V, 1.03 | 0.34 V, 1.14 (fast) | not met |
| Range change at 25 uA, excursion | at most 150 mV | 117 mV | 144 mV (fast) | met |

Other figures of the same run at the typical corner, high range, 200 uA: the
supply current of 528 uA splits into 486 uA for the switch stage, 29.9 uA for
the OTA, 4.6 uA for the clock generator, 3.1 uA for the bias, 2.5 uA for the
logic and 2.1 uA for the comparator (the divider draws from VOUT). The top
plate ends its charging phase 69 mV below VDD. Every row that is not met is
listed with its cause in signoff/pending.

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

Run time of one single-threaded run of each bench, read from the file times
of the same sign-off run (up to eight runs at a time on 8 cores): trim 6.2 to
8.8 minutes a sample (three transients), startup 5.7 to 6.4, reenable 5.1 to
6.0, load_step 4.9 to 6.0, func_high 3.0 to 3.7, range_change 2.5 to 3.2,
func_low 2.1 to 2.4, disabled 0.3, and bias_start, ota_ac, ov_trip and
divider_dc a few seconds each. The whole sign-off run took 23 minutes on 8
cores (168 CPU minutes), so a 2-core machine needs about 90 minutes.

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
| doc/ | design review and design notes |
