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

RESULTS_TABLE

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
