# simtherm

simtherm converts die temperature to a 10-bit code by balancing the charging times of two capacitors. It is an on-die sensor IP for a SKY130 microcontroller, on the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 °C), and it calibrates itself at every power-up.

A reference current I_REF charges the fixed capacitor C_REF, and the difference current I_SUB = 3·I_PTAT − 1.25·I_REF charges a binary-weighted MIM capacitor DAC. Two comparators watch both ramps cross the 0.6 V threshold, and a NAND-latch arbiter reports which came first. The controller runs a successive-approximation search over the DAC code until both ramps cross together. C_REF is 15/16 of the DAC's full scale, so the balanced code is 960·I_SUB/I_REF. At power-up the controller first feeds I_REF to both ramps and finds the unity code u, and every later result c is published as round(960·(4c + 2 + 4p)/(4u + 2 + 4p)), where p is the fixed capacitance on ramp_dac in LSB, set in quarter-LSB steps from the extracted array (6.5 LSB). This removes the capacitor ratio error and most of the comparator mismatch. The controller also reads both requests: a race in which both have been high for five cycles with no grant is a tie and counts as a reference win, a race with a missing request raises `error`, and so does a search that ends at 0 or 1023, which is what a dead ramp gives. The controller waits 100 cycles after reset and then calibrates without checking the supply or the bias, so rst_n must be held low until VDD is within 1.62 to 1.98 V (the benches release it 10 µs after the end of the 100 µs supply ramp). A reset released while VDD is still low lets calibration run on a low supply, and every later code is then wrong while `valid` stays high and `error` stays low.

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

All figures below come from the clean-clone `.ci/run` of commit 6705acc (its `signoff run` of `simtherm.toml` and `cap_array.toml`), unless a row says otherwise. `simtherm.toml` ended in SIGNOFF OPEN, with every failed item on the pending list, and `cap_array.toml` in SIGNOFF PASS. Whole-circuit rows are simulated in ngspice on the schematic netlists of ptat_core, iref_gen, subtractor, comparator and arbiter, with the capacitor array as the merged extraction of its drawn layout. Limits are the specification's.

| row | limit | tt 27 °C | tt -40 / 85 °C | slow -40 / 85 °C | fast -40 / 85 °C | bench |
|---|---|---|---|---|---|---|
| start-up to first valid code | ≤ 2.0 ms | 1.418 ms | 1.430 / 1.398 ms | 1.634 / 1.614 ms | 1.246 / 1.232 ms | conversion |
| code − 960·I_SUB/I_REF (typical) | ±3 LSB | +0.90 LSB | | | | conversion |
| code − 960·I_SUB/I_REF (corners) | ±6 LSB | | −0.64 / +0.29 LSB | −0.31 / −0.81 LSB | +0.05 / −0.36 LSB | conversion |
| output code | 0 to 1023 | 530 | 180 / 838 | 176 / 833 | 186 / 842 | conversion |
| unity code u before calibration, u − 960 | printed | −3 | −4 / −4 | −4 / −4 | −3 / −3 | conversion |
| supply shift, 1.62 to 1.98 V | ±2 LSB | 0 LSB | | 0 LSB (-40 °C) | 0 LSB (85 °C) | supply |
| ripple shift, 100 mV at 1 MHz, worst of 8 phases | ±3 LSB (stretch ±1) | 0 LSB (0 at every phase) | | 1 LSB at -40 °C (1 at every phase) | 2 LSB at 85 °C (2 at two of 8 phases, 1 at the others) | ripple |
| half current, code − 960 after calibration, 10 samples | ±2 LSB | −1 to 0 LSB | | −1 to 0 LSB (-40 °C) | | half_ref |
| u − 960 before calibration, 10 mismatch samples | printed | −20 to +2 LSB | | −21 to +1 LSB (-40 °C) | | half_ref |

The ripple bench switches the ripple on at the first valid code, so calibration runs on a clean supply. At fast and 85 °C the 1 LSB stretch is missed by two phases of eight (it read 1 LSB at commit 4723680, with a clean code of 838 against 841 now). The bias blocks alone, with the same ripple on their supply at fast and 85 °C, move 960·I_SUB/I_REF by 0.36 LSB on average, against 0.43 LSB before iref_gen was changed (a scratch deck on the schematic netlists, not kept), so the larger shift comes from where the rounding falls. With the same ripple present from power-up, calibration included, the 1 LSB stretch is not met at slow: in such a run at slow and -40 °C the shift passed 1 LSB and stayed within the 3 LSB limit.

Every whole-circuit run passed the readout's grant check, so no race had both grants high in turn, and its check that the VBE/R node of iref_gen stayed within the rails.

Block rows, from the same run, at each corner's own supply and at -40 and 85 °C where the bench sweeps temperature:

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| least current in any MOS that carries bias current, `half` low and high, -40 / 85 °C | ≥ 50 nA (project goal 59 nA) | 70.9 / 73.8 nA | 61.3 / 63.8 nA | 84.0 / 87.2 nA | bias |
| OTA loop phase margin, -40 / 85 °C | ≥ 45° | 68.4 / 80.6° | 70.4 / 84.0° | 65.9 / 76.7° | ota_loop |
| PTAT start-up to 1%, -40 / 85 °C | ≤ 250 µs | 103.2 / 101.8 µs | 111.3 / 103.4 µs | 101.9 / 101.3 µs | ptat_start |
| I_REF start-up to 1%, `half` low and high, -40 / 85 °C (project row) | ≤ 250 µs | 102.4 / 108.6 µs | 110.6 / 128.4 µs | 101.1 / 101.0 µs | ptat_start |
| change of the I_SUB copy ratio from -40 to 85 °C (project row) | ±0.05% | +0.005% | +0.010% | −0.0005% | isub_copy |
| 960·I_SUB/I_REF shift, 1.62 to 1.98 V (project row) | ±0.5 LSB | 0.187 | 0.122 | 0.284 | line |
| fixed ramp_dac capacitance p minus the controller's 6.5 LSB (project row) | ±1 LSB | −0.03 LSB (p 6.47) | −0.57 LSB (p 5.93) | +0.74 LSB (p 7.24) | cap_array |
| comparator tail headroom at VTH (project row) | ≥ 100 mV | 633 mV | 273 mV | 974 mV | comparator |
| ratio shift of the ramp sources from I_REF to I_REF/2, sigma of 10 samples (project row) | ≤ 0.5 LSB | 0.11 LSB | 0.30 LSB | | mismatch |
| unity offset of the ramp sources before calibration, sigma of 10 samples (project row) | ≤ 6 LSB | 3.57 LSB | 3.91 LSB | | mismatch |

The analog core draws 3.45 µA at tt and 27 °C, the sum of the block supply currents in the bias bench with both comparators (`signoff sim` of bias at tt and 27 °C on commit 536a5be): 364 nA in ptat_core, 852 nA in iref_gen, 1097 nA in the subtractor and 567 nA in each comparator.

In that run signoff noted that the operating points of the ota_loop bench converged only through ngspice's transient fallback. The bench asks for it (`optran`), because the PTAT core also has a zero-current operating point, and it fails a run whose VBE loop has not settled to within 5 mV.

The drawn capacitor array (`cap_array.toml`, extracted layout): DRC clean, LVS matches (293 devices, 15 ports), extraction holds 4138 fF of wiring, and reference_ratio reads 964.5, 963.2 and 966.0 LSB at tt, slow and fast (limits 946 to 974). Every major step of the DAC (codes 2^b against 2^b − 1) lies within ±0.037 LSB at tt, −0.093 to +0.061 LSB at slow and −0.024 to +0.038 LSB at fast (project row major_steps, ±0.5 LSB). Both planted layout faults are caught: a C_REF unit dropped, by LVS, and bit 8 placed one row off at equal unit counts, by the array check. The array is 32079 µm². C_REF and bits 9 to 5 use one unit size with the same local wiring and are point-symmetric about the centre of the array, which `make check` reads from the GDS. Bits 4 to 0 sit beside the switch bank, inside their own dummies, and stand in `signoff/pending` for that.

The model, the supply current, the controller's own bench, reset test and routed flow, and the datasheet are not built yet; they stand in `signoff/pending` with every row that is not met.

## Running it

The project needs the SKY130 kit in `$PDK_ROOT` (sky130A), xschem, ngspice with d_cosim and Icarus's `ivlng` shim, Icarus Verilog, Yosys, Magic, KLayout, Python 3, the kit's Python with its klayout module (`$PYTHON_EXE`, /opt/eda/bin/python3 by default) and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the specification's limits; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

```
make sim      # netlists, the drawn array and its extraction, the controller, and the whole circuit at tt
make check    # the project's own tests: controller smoke test, array check on the GDS, measurement code
```

`make sim` prints the figures of the conversion bench at tt, among them `code` at 27 °C. CI runs `.ci/run`, which builds everything from source, runs `make check` and then `signoff run` on each configuration in `signoff/`: `cap_array.toml` for the drawn array (DRC, LVS, extraction, reference_ratio and the major steps) and `simtherm.toml` for the whole design.

Outside CI, `make crossings` runs each block's bench at the crossings of the ranges, `make temperatures` converts at 0 and 50 °C at each corner, `make steps` reads the major-step errors of the extracted array at tt, slow and fast, and `make model-checks` reruns the block benches at slow with ngspice's model checks on. Their results are in doc/design_notes.rst. `make layout-png` redraws doc/cap_array_layout.png from the layout.

Every whole-circuit deck runs the controller inside ngspice through d_cosim and Icarus, with the core, the kit's buffer cells between them, and the clock and threshold through 10 kΩ with 5 ns edges. The capacitor array is its extraction with parallel devices merged (44 MOS, where a flat extraction holds 520), each merged transistor carrying the junctions of its fingers from the flat extraction, and with its MIM units joined by net pair and size (11 instances). Gear integration, a maximum step of 100 ns and ngspice's default charge tolerance are used throughout, and every deck starts all nodes at 0 V with the supply (`uic`), because an initial operating point once landed on a false solution of res_xhigh_po thousands of volts away. A maximum step of 1 µs let the simulated comparator delays wander between races at 85 °C, and 200 ns moved a race's decision (doc/design_notes.rst). The arbiter's latch is slow on purpose (hold edges of 251 ns or more at every corner), so that no single time step holds a whole decision and flips it. The linear solver is ngspice's sparse solver, not KLU. The readout fails any run in which both grants were high in turn within one race, or in which the VBE/R node of iref_gen left the rails.

Run times of the clean-clone `.ci/run` of commit 6705acc, with an empty HOME, on this machine's 8 cores and with nothing else running: 32.6 minutes wall time and 235 CPU-minutes (`time`: user 233.1 min, sys 2.0 min), against an aim of 30 minutes. The clean-clone run of commit 4723680 took 16.3 minutes and 116 CPU-minutes, with the same time points within 2% in every whole-circuit run, so the machine ran about 2.5 times slower per time point. A tt conversion of each circuit, started side by side on this machine, took 31.8k and 31.9k time points, 87.4k and 87.5k Newton iterations and 211.8 and 211.5 s of analysis (commits 6d917dd and 536a5be), so the change of iref_gen costs no time. The clean-clone runs of commits 43ff0da and 4e34282, on other machines of this kind, took 36 to 42 minutes and 268 to 314 CPU-minutes. ngspice's own analysis time of the whole-circuit runs of 6705acc, with eight runs sharing the machine:

| bench | runs | simulated | time points of one run | analysis time of one run | analysis time, all runs |
|---|---|---|---|---|---|
| conversion | 7 | power-up to the first valid code, 1.23 to 1.63 ms | 28k to 36k | 3.5 to 4.0 min | 27 min |
| supply | 3 | two conversions, VDD stepped before the second | 39k to 52k | 3.7 to 5.1 min | 14 min |
| ripple | 6 | one clean and four rippled conversions | 118k to 173k | 12.7 to 17.8 min | 91 min |
| half_ref | 20 | calibration and one conversion in half mode | 38k to 47k | 3.5 to 5.2 min | 85 min |

On a 2-core machine of the speed of this run the same work would take about 235 / 2 = 118 minutes. The model, its agreement runs and the routed controller will add about 30 CPU-minutes, so whole_circuit_cpu stays in `signoff/pending` with its figures.

## Files

| folder | contents |
|---|---|
| circuits/ | xschem leaf cells (ptat_core, iref_gen, subtractor, cap_array, comparator, arbiter) and simtherm_core.spice above them |
| layout/ | cap_array.tcl, the Magic script that draws the capacitor array, its extraction script, the merge of the extraction (merge_caps.py), the array check on the GDS (array_check.py) and the picture script |
| logic/ | simtherm_ctrl.sv, its d_cosim wrapper and the SPICE subcircuit with the kit's buffer cells |
| benches/ | ngspice decks, one per bench, readout.py, which reads the whole-circuit waveforms, the crossings configuration, the major-step deck's generator and the model-check script |
| signoff/ | simtherm.toml and cap_array.toml, the unchanged copies of the locked limits, and the pending list |
| tests/ | the project's own tests, test cases and planted faults |
| doc/ | design review, design notes, layout picture |
