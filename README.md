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

All figures below come from the clean-clone `.ci/run` of commit 43ff0da (its `signoff run` of `simtherm.toml` and `cap_array.toml`), unless a row says otherwise. `simtherm.toml` ended in SIGNOFF OPEN, with every failed item on the pending list, and `cap_array.toml` in SIGNOFF PASS. Whole-circuit rows are simulated in ngspice on the schematic netlists of ptat_core, iref_gen, subtractor, comparator and arbiter, with the capacitor array as the merged extraction of its drawn layout. Limits are the specification's.

| row | limit | tt 27 °C | tt -40 / 85 °C | slow -40 / 85 °C | fast -40 / 85 °C | bench |
|---|---|---|---|---|---|---|
| start-up to first valid code | ≤ 2.0 ms | 1.364 ms | 1.364 / 1.324 ms | 1.562 / 1.518 ms | 1.178 / 1.166 ms | conversion |
| code − 960·I_SUB/I_REF (typical) | ±3 LSB | −1.23 LSB | | | | conversion |
| code − 960·I_SUB/I_REF (corners) | ±6 LSB | | −0.88 / −1.05 LSB | +0.03 / −1.61 LSB | −2.53 / −0.60 LSB | conversion |
| output code | 0 to 1023 | 524 | 178 / 834 | 174 / 828 | 182 / 841 | conversion |
| unity code u before calibration, u − 960 | printed | −7 | −6 / −7 | −6 / −6 | −7 / −7 | conversion |
| supply shift, 1.62 to 1.98 V | ±2 LSB | 0 LSB | | 0 LSB (-40 °C) | 0 LSB (85 °C) | supply |
| ripple shift, 100 mV at 1 MHz, worst of 8 phases | ±3 LSB (stretch ±1) | 1 LSB (1 at every phase) | | 0 LSB at -40 °C (0 at every phase) | 1 LSB at 85 °C (1 at two of 8 phases) | ripple |
| half current, code − 960 after calibration, 10 samples | ±2 LSB | −1 to 0 LSB | | −1 to +1 LSB (-40 °C) | | half_ref |
| u − 960 before calibration, 10 mismatch samples | printed | −20 to +2 LSB | | −20 to +3 LSB (-40 °C) | | half_ref |

Every whole-circuit run passed the readout's grant check, so no race had both grants high in turn. Two earlier clean-clone runs, of commits df8fdbc and e06aa11 with arbiter changes that were then dropped, each lost one run (a ripple run at tt and the supply run at slow); doc/design_notes.rst tells how, and why the arbiter's latch is now slow.

Block rows, from the same run, at each corner's own supply and at -40 and 85 °C where the bench sweeps temperature:

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| least bias branch current, -40 / 85 °C | ≥ 50 nA (project goal 59 nA) | 70.9 / 73.8 nA | 61.3 / 64.1 nA | 84.0 / 87.0 nA | bias |
| OTA loop phase margin, -40 / 85 °C | ≥ 45° | 68.8 / 80.8° | 70.9 / 84.0° | 66.2 / 76.8° | ota_loop |
| PTAT start-up to 1%, -40 / 85 °C | ≤ 250 µs | 103.2 / 101.8 µs | 111.3 / 103.4 µs | 101.9 / 101.3 µs | ptat_start |
| 960·I_SUB/I_REF shift, 1.62 to 1.98 V (project row) | ±0.5 LSB | 0.030 | 0.112 | 0.053 | line |
| fixed ramp_dac capacitance p (project row) | 6.5 to 8.5 LSB | 7.47 LSB | 6.75 LSB | 8.49 LSB | cap_array |
| comparator tail headroom at VTH (project row) | ≥ 100 mV | 633 mV | 273 mV | 974 mV | comparator |
| ratio shift of the ramp sources from I_REF to I_REF/2, sigma of 10 samples (project row) | ≤ 0.5 LSB | 0.13 LSB | 0.34 LSB | | mismatch |
| unity offset of the ramp sources before calibration, sigma of 10 samples (project row) | ≤ 6 LSB | 4.43 LSB | 4.89 LSB | | mismatch |

p at fast moved from 8.45 to 8.49 LSB when the charge tolerance went back to its default (see doc/design_notes.rst), which leaves 0.015 LSB to the top of its window.

In that run signoff noted that the operating points of the ota_loop bench converged only through ngspice's transient fallback. The bench asks for it (`optran`), because the PTAT core also has a zero-current operating point, and it fails a run whose VBE loop has not settled to within 5 mV.

The drawn capacitor array (`cap_array.toml`, extracted layout): DRC clean, LVS matches (294 devices, 15 ports), extraction holds 1981 fF of wiring, and reference_ratio reads 960.55 to 961.06 LSB over the three corners (limits 946 to 974); its planted layout fault is caught by LVS. The array is 28187 µm². C_REF and bits 9 to 3 are placed point-symmetric about its centre; bits 2 to 0, each smaller than one unit, sit in the switch bank. `make steps` on this array (unchanged since commit 2ad5a69) reads the major-step errors of the extracted array within 0.23 LSB at tt, with -0.95 LSB at fast (code 256) and +0.83 LSB at slow (code 512).

The model, the supply current, the controller's own bench, reset test and routed flow, and the datasheet are not built yet; they stand in `signoff/pending` with every row that is not met.

## Running it

The project needs the SKY130 kit in `$PDK_ROOT` (sky130A), xschem, ngspice with d_cosim and Icarus's `ivlng` shim, Icarus Verilog, Yosys, Magic, KLayout, Python 3 and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the specification's limits; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

```
make sim      # netlists, the drawn array and its extraction, the controller, and the whole circuit at tt
make check    # the project's own tests: readout of the benches, controller smoke test
```

`make sim` prints the figures of the conversion bench at tt, among them `code` at 27 °C. CI runs `.ci/run`, which builds everything from source, runs `make check` and then `signoff run` on each configuration in `signoff/`: `cap_array.toml` for the drawn array (DRC, LVS, extraction and reference_ratio) and `simtherm.toml` for the whole design.

Outside CI, `make crossings` runs each block's bench at the crossings of the ranges, `make temperatures` converts at 0 and 50 °C at each corner, `make steps` reads the major-step errors of the extracted array at tt, slow and fast, and `make model-checks` reruns the block benches at slow with ngspice's model checks on. Their results are in doc/design_notes.rst. `make layout-png` redraws doc/cap_array_layout.png from the layout.

Every whole-circuit deck runs the controller inside ngspice through d_cosim and Icarus, with the core, the kit's buffer cells between them, and the clock and threshold through 10 kΩ with 5 ns edges. The capacitor array is its extraction with parallel devices merged (44 MOS, where a flat extraction holds 520), and with its MIM units joined by net pair and size (11 instances, where Magic writes 346 with the dummies). Gear integration, a maximum step of 100 ns and ngspice's default charge tolerance are used throughout. A maximum step of 1 µs let the simulated comparator delays wander between races at 85 °C. The arbiter's latch is slow on purpose (edges of 150 to 300 ns), so that no single time step holds a whole decision and flips it. The linear solver is ngspice's sparse solver, not KLU. The readout fails any run in which both grants were high in turn within one race.

Run times of the clean-clone `.ci/run` of commit 43ff0da, with an empty HOME, on this machine's 8 cores and with nothing else running: 36.1 minutes wall time and 268 CPU-minutes (`time`: user 265.6 min, sys 2.2 min), against an aim of 30 minutes. A second clean-clone run, of 4e34282 (documents and pending reasons changed only), repeated every figure and took 42.0 minutes and 314 CPU-minutes, which shows how much this shared machine moves. The run of 09f78b0, with chgtol at 0.1 fC and the arbiter's fast latch, took 61.0 minutes and 457 CPU-minutes. ngspice's own analysis time of the whole-circuit runs of 43ff0da, with eight runs sharing the machine:

| bench | runs | simulated | analysis time of one run | analysis time, all runs |
|---|---|---|---|---|
| conversion | 7 | power-up to the first valid code, 1.17 to 1.56 ms | 3.9 to 4.7 min | 30 min |
| supply | 3 | two conversions, VDD stepped before the second | 4.2 to 5.8 min | 15 min |
| ripple | 6 | one clean and four rippled conversions | 14.9 to 21.7 min | 111 min |
| half_ref | 20 | calibration and one conversion in half mode | 4.1 to 5.7 min | 99 min |

Most of the saving comes from the charge tolerance at its default, which the slow arbiter latch allows (see doc/design_notes.rst): half_ref at tt takes about 37k time points a run against 53k at 0.1 fC. On a 2-core machine the same work would take about 268 / 2 = 134 minutes (157 by the second run), over CI's 2-hour limit, and the whole run is still 6 to 12 minutes over the aim. This stands in `signoff/pending` as whole_circuit_cpu, with the levers tried.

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
