# simtherm

simtherm converts die temperature to a 10-bit code by balancing the charging times of two capacitors. It is an on-die sensor IP for a SKY130 microcontroller, on the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 °C), and it calibrates itself at every power-up.

A reference current I_REF charges the fixed capacitor C_REF, and the difference current I_SUB = 3·I_PTAT − 1.25·I_REF charges a binary-weighted MIM capacitor DAC. Two comparators watch both ramps cross the 0.6 V threshold, and a NAND-latch arbiter reports which came first. The controller runs a successive-approximation search over the DAC code until both ramps cross together. C_REF is 15/16 of the DAC's full scale, so the balanced code is 960·I_SUB/I_REF. At power-up the controller first feeds I_REF to both ramps and finds the unity code u, and every later result c is published as round(960·(2c + 1 + 2p)/(2u + 1 + 2p)), where p is the fixed capacitance on ramp_dac in LSB. This removes the capacitor ratio error and most of the comparator mismatch.

```
 ┌──────────┐  ┌────────────┐  ┌──────────────┐  ramp_ref  ┌────────────┐  req_ref   ┌─────────┐  win_ref
 │ptat_core │─▶│ iref_gen   │─▶│ subtractor   │───────────▶│ cap_array  │─▶ comp. ──▶│ arbiter │─────────▶
 │beta mult.│  │VBE/R + OTA │  │ 3·I_PTAT −   │  ramp_dac  │ C_REF, DAC │─▶ comp. ──▶│ mutex   │─────────▶
 │+ start-up│─▶│+ PTAT share│─▶│ 1.25·I_REF   │───────────▶│ switches   │  req_dac   └─────────┘  win_dac
 └──────────┘  └─────▲──────┘  └──────▲───────┘            └─────▲──────┘      ▲ VTH (0.6 V through 10 kΩ)
                     │ half           │ cal                      │ rst_ramp, dac[9:0]
               ┌─────┴────────────────┴──────────────────────────┴───────────┐
  clk, rst_n ─▶│ simtherm_ctrl (SystemVerilog FSM)                           │─▶ code[9:0], unity[9:0],
  test_half ──▶│ wait for bias, calibrate, convert, normalize                │   valid, error
               └─────────────────────────────────────────────────────────────┘◀─ win_ref, win_dac
```

## Results

RESULTS_TABLE

## Running it

The project needs the SKY130 kit in `$PDK_ROOT` (sky130A), xschem, ngspice with d_cosim and Icarus's `ivlng` shim, Icarus Verilog, Yosys, Python 3 and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the specification's limits; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

```
make sim      # netlists from xschem, the controller for d_cosim, and the whole circuit at tt, 27 °C
make check    # the project's own tests: readout of the benches, controller smoke test
```

`make sim` prints the figures of the conversion bench, among them `code` at 27 °C. CI runs `.ci/run`, which builds everything from source, runs `make check` and then `signoff run signoff/simtherm.toml`.

RUN_TIMES

## Files

| folder | contents |
|---|---|
| circuits/ | xschem leaf cells (ptat_core, iref_gen, subtractor, cap_array, comparator, arbiter) and simtherm_core.spice above them |
| logic/ | simtherm_ctrl.sv, its d_cosim wrapper and the SPICE subcircuit with the kit's buffer cells |
| benches/ | ngspice decks, one per bench, and readout.py, which reads the whole-circuit waveforms |
| signoff/ | simtherm.toml, the unchanged copy of the locked limits, and the pending list |
| tests/ | the project's own tests, test cases and planted faults |
| doc/ | design review, design notes |
