# simtherm

simtherm converts die temperature to a 10-bit code by balancing the charging times of two capacitors. It is an on-die sensor IP for a SKY130 microcontroller, on the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 °C), and it calibrates itself at every power-up.

A reference current I_REF charges the fixed capacitor C_REF, and the difference current I_SUB = 3·I_PTAT − 1.25·I_REF charges a binary-weighted MIM capacitor DAC. Two comparators watch both ramps cross the 0.6 V threshold, and a NAND-latch arbiter reports which came first. The controller runs a successive-approximation search over the DAC code until both ramps cross together. C_REF is 15/16 of the DAC's full scale, so the balanced code is 960·I_SUB/I_REF. At power-up the controller first feeds I_REF to both ramps and finds the unity code u, and every later result c is published as round(960·(2c + 1 + 2p)/(2u + 1 + 2p)), where p is the fixed capacitance on ramp_dac in LSB. This removes the capacitor ratio error and most of the comparator mismatch. The controller also reads both requests: a race in which both have been high for five cycles with no grant is a tie and counts as a reference win, a race with a missing request raises `error`, and so does a search that ends at 0 or 1023, which is what a dead ramp gives.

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
               └─────────────────────────────────────────────────────────────┘◀─ win_ref, win_dac,
                                                                                 req_ref, req_dac
```

## Results

All figures below come from the clean-clone `.ci/run` of commit 53b8b3b (its `signoff run` of `simtherm.toml` and `cap_array.toml`), unless a row says otherwise; the run of ce7f850 before it gave the same figures except one ripple phase pattern (see Running it). Whole-circuit rows are simulated in ngspice on the schematic netlists of ptat_core, iref_gen, subtractor, comparator and arbiter, with the capacitor array as the merged extraction of its drawn layout. Limits are the specification's.

| row | limit | tt 27 °C | tt -40 / 85 °C | slow -40 / 85 °C | fast -40 / 85 °C | bench |
|---|---|---|---|---|---|---|
| start-up to first valid code | ≤ 2.0 ms | 1.302 ms | 1.322 / 1.288 ms | 1.528 / 1.484 ms | 1.140 / 1.134 ms | conversion |
| code − 960·I_SUB/I_REF (typical) | ±3 LSB | −0.17 LSB | | | | conversion |
| code − 960·I_SUB/I_REF (corners) | ±6 LSB | | −0.45 / −0.98 LSB | −0.44 / −0.53 LSB | −1.49 / −1.54 LSB | conversion |
| output code | 0 to 1023 | 525 | 178 / 834 | 173 / 829 | 183 / 840 | conversion |
| unity code u before calibration, u − 960 | printed | −8 | −7 / −8 | −8 / −8 | −7 / −7 | conversion |
| supply shift, 1.62 to 1.98 V | ±2 LSB | 0 LSB | | 0 LSB (-40 °C) | 0 LSB (85 °C) | supply |
| ripple shift, 100 mV at 1 MHz, worst of 8 phases | ±3 LSB (stretch ±1) | 1 LSB (0 0 0 0 and 1 0 1 0) | | 1 LSB at -40 °C (1 at every phase) | 0 LSB at 85 °C (0 at every phase) | ripple |
| half current, code − 960 after calibration, 10 samples | ±2 LSB | −1 to 0 LSB | | 0 to 1 LSB (-40 °C) | | half_ref |
| u − 960 before calibration, 10 mismatch samples | printed | −23 to −1 LSB | | −25 to 0 LSB (-40 °C) | | half_ref |

No race in any of these runs had both grants high in turn before its reset. Outside CI, one conversion between the temperature ends (fast, 0 °C) had such a race, a tie inside one time step; doc/design_notes.rst has the conversions at 0 and 50 °C, and the tie stands in `signoff/pending`.

Block rows, from the same run, at each corner's own supply and at -40 and 85 °C where the bench sweeps temperature:

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| least bias branch current, -40 / 85 °C | ≥ 50 nA (project goal 59 nA) | 70.9 / 73.8 nA | 61.3 / 64.1 nA | 84.0 / 87.0 nA | bias |
| OTA loop phase margin, -40 / 85 °C | ≥ 45° | 69.5 / 80.5° | 71.4 / 84.0° | 66.2 / 76.7° | ota_loop |
| PTAT start-up to 1%, -40 / 85 °C | ≤ 250 µs | 103.2 / 101.8 µs | 111.3 / 103.4 µs | 101.9 / 101.3 µs | ptat_start |
| 960·I_SUB/I_REF shift, 1.62 to 1.98 V (project row) | ±0.5 LSB | 0.036 | 0.117 | 0.053 | line |
| fixed ramp_dac capacitance p (project row) | 6.5 to 8.5 LSB | 7.69 LSB | 6.78 LSB | 10.37 LSB (missed) | cap_array |
| comparator tail headroom at VTH (project row) | ≥ 100 mV | 636 mV | 275 mV | 973 mV | comparator |
| ratio shift of the ramp sources from I_REF to I_REF/2, sigma of 10 samples (project row) | ≤ 0.5 LSB | 0.14 LSB | 0.41 LSB | | mismatch |
| unity offset of the ramp sources before calibration, sigma of 10 samples (project row) | ≤ 6 LSB | 6.33 LSB (missed) | 7.18 LSB (missed) | | mismatch |

In that run signoff noted that the operating points of the ota_loop bench converged only through ngspice's transient fallback. The bench asks for it (`optran`), because the PTAT core also has a zero-current operating point, and it fails a run whose VBE loop has not settled to within 5 mV.

The drawn capacitor array (`cap_array.toml`, extracted layout): DRC clean, LVS matches (293 devices, 15 ports), extraction holds 1912 fF of wiring, and reference_ratio reads 959.89 to 961.98 LSB over the three corners (limits 946 to 974); its planted layout fault is caught by LVS. The array is 28187 µm².

The model, the supply current, the controller's own bench, reset test and routed flow, and the datasheet are not built yet; they stand in `signoff/pending` with every row that is not met.

## Running it

The project needs the SKY130 kit in `$PDK_ROOT` (sky130A), xschem, ngspice with d_cosim and Icarus's `ivlng` shim, Icarus Verilog, Yosys, Magic, KLayout, Python 3 and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the specification's limits; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

```
make sim      # netlists, the drawn array and its extraction, the controller, and the whole circuit at tt
make check    # the project's own tests: readout of the benches, controller smoke test
```

`make sim` prints the figures of the conversion bench at tt, among them `code` at 27 °C. CI runs `.ci/run`, which builds everything from source, runs `make check` and then `signoff run` on each configuration in `signoff/`: `cap_array.toml` for the drawn array (DRC, LVS, extraction and reference_ratio) and `simtherm.toml` for the whole design.

Outside CI, `make crossings` runs each block's bench at the crossings of the ranges, `make temperatures` converts at 0 and 50 °C at each corner, `make steps` reads the major-step errors of the extracted array at tt, slow and fast, and `make model-checks` reruns the block benches at slow with ngspice's model checks on. Their results are in doc/design_notes.rst. `make layout-png` redraws doc/cap_array_layout.png from the layout.

Every whole-circuit deck runs the controller inside ngspice through d_cosim and Icarus, with the core, the kit's buffer cells between them, and the clock and threshold through 10 kΩ with 5 ns edges. The capacitor array is its extraction with parallel devices merged (44 MOS, where a flat extraction holds 520), and with its MIM units joined by net pair and size (11 instances, where Magic writes 346 with the dummies). Gear integration, a maximum step of 100 ns and a charge tolerance of 0.1 fC are used throughout: larger steps let the simulated comparator delays wander between races, and with the default charge tolerance a single step can span a request edge and flip the arbiter's latch. The linear solver is ngspice's sparse solver, not KLU. The readout fails any run in which both grants were high in turn within one race.

Run times of the last finished clean-clone `.ci/run`, of commit 53b8b3b, with an empty HOME, on this machine's 8 cores: 57.1 minutes wall time and 439 CPU-minutes (`time`: user 435.8 min, sys 3.0 min), against an aim of 30 minutes. ngspice's own analysis time of the whole-circuit runs in that run, with eight runs sharing the machine:

| bench | runs | simulated | CPU time of one run | CPU time, all runs |
|---|---|---|---|---|
| conversion | 7 | power-up to the first valid code, 1.13 to 1.53 ms | 5.9 to 7.9 min | 46 min |
| supply | 3 | two conversions, VDD stepped before the second | 7.8 to 9.6 min | 26 min |
| ripple | 6 | one clean and four rippled conversions | 27.4 to 38.7 min | 198 min |
| half_ref | 20 | calibration and one conversion in half mode | 7.0 to 8.6 min | 158 min |
| everything else: block benches, mismatch, the drawn array's checks, builds and tests | | | | about 11 min (user CPU time less the analysis time above) |

The run of ce7f850 before it, on the same circuits, benches and rows, took 48.6 minutes and 369 CPU-minutes while the machine was less busy. Both runs gave the same verdicts and the same figures except the per-phase ripple shifts at tt with the 500 ns delay (0 1 1 0 in ce7f850, 1 0 1 0 in 53b8b3b, worst 1 LSB in both): these runs do not repeat exactly from one CI run to the next. On a 2-core machine the same work would take about 369 / 2 = 185 to 439 / 2 = 220 minutes or more, well over CI's 2-hour limit; this stands in `signoff/pending` as whole_circuit_cpu.

## Files

| folder | contents |
|---|---|
| circuits/ | xschem leaf cells (ptat_core, iref_gen, subtractor, cap_array, comparator, arbiter) and simtherm_core.spice above them |
| layout/ | cap_array.tcl, the Magic script that draws the capacitor array, its extraction script, the MIM merge of the extraction (merge_caps.py) and the picture script |
| logic/ | simtherm_ctrl.sv, its d_cosim wrapper and the SPICE subcircuit with the kit's buffer cells |
| benches/ | ngspice decks, one per bench, readout.py, which reads the whole-circuit waveforms, the crossings configuration, the major-step deck's generator and the model-check script |
| signoff/ | simtherm.toml and cap_array.toml, the unchanged copies of the locked limits, and the pending list |
| tests/ | the project's own tests, test cases and planted faults |
| doc/ | design review, design notes, layout picture |
