Design review
=============

The plan was reviewed against the specification by reading only, before any circuit was drawn. Each row below is a failing case that the review worked through, with the fix that went into the design and the bench or run that shows it handled. Figures from those runs are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Fixed capacitance p on ramp_dac (switch drains, comparator gate, wiring) survives the unity calibration and leaves the code off by -p(1 - I_SUB/I_REF), -10 to -30 LSB with bit switches scaled in width.
     - serious
     - One minimum switch per unit capacitor brings p to a few LSB. The controller publishes round(960(2c + 1 + 2p)/(2u + 1 + 2p)) with p from the cap_array bench at tt. The comparator's LVT loads and level-shifting followers keep its input pair saturated with the ramp at 0 V, so its gate charge, and with it p, stays inside a 2 LSB window at every corner.
     - fixed_capacitance row (cap_array bench, p at each corner), function_typical and function_corners
   * - ``half`` halving each ramp source on its own reads the mismatch of two separate half sources, about 13 codes at tt against the +-2 of calibration_unity.
     - serious
     - ``half`` switches one extra unit into the I_REF diode that every ramp-source input copies. The ramp sources run in deep weak inversion and every unit conducts in every mode.
     - calibration_unity at tt and slow over 10 seeds
   * - The first conversion after calibration is wrong at slow -40 C, because the ramp_dac source's large gate settles from I_REF to I_SUB for 0.4 to 0.9 ms.
     - serious
     - The controller waits 48 cycles (96 us) after any change of ``cal`` or ``half``, and the ramp source's gate is sized to settle to 0.05% within that wait (85 us at most over the 10 mismatch samples at slow, with the 3200 um2 mirrors).
     - start_up_time and function_corners at slow -40 C, half_ref
   * - A standard PMOS input pair has no headroom at 1.62 V and -40 C (VDD - VTH is 1.02 V, the pfet_01v8 threshold about 1.1 V). The same holds for a PMOS-input OTA around VBE and for stacked-diode cascodes.
     - serious
     - pfet_01v8_lvt comparator pair, NMOS-input OTA, low-voltage weak-inversion cascodes.
     - comparator_headroom row (comparator bench), function_corners at slow
   * - About 37 whole-circuit runs at 2 to 8 CPU-minutes each put CI at 37 to 62 minutes on 8 cores and past its limit on 2.
     - serious
     - An explicit maximum time step, only the measured nodes saved, decks that stop once their figures are known, and faults aimed at short benches. The conversion deck was timed before the others were written.
     - run times in the README, signoff report
   * - A search that keeps a bit when the DAC ramp wins returns floor values, so round(960c/u) is biased by -0.5(1 - r) LSB.
     - minor
     - The added halves in the normalization.
     - controller smoke test (known answers)
   * - At ff 85 C the 2 LSB supply row leaves only 0.09% change of I_PTAT/I_REF, and quantizing two codes can add 1 LSB.
     - minor
     - Budget 0.04% for all causes at ff 85 C (cascoded sources, common-mode symmetry of the two ramps).
     - supply_shift at the fast corner
   * - 80 to 90 flip-flops at 500 kHz draw 1.2 to 1.35 uA, over the 1.0 uA logic budget.
     - minor
     - Clock-gate the registers that are idle most of the time (u, the divider, the published code).
     - supply_current, once the routed netlist exists
   * - A PTAT share that flattens I_REF leaves 1.66 C after two-point trim from VBE curvature.
     - minor
     - A share of about 51%, chosen in the model for the least trimmed error.
     - inaccuracy and inaccuracy_stretch, once the model exists
   * - ngspice drops the temperature coefficient of res_xhigh_po, so a branch that shows 55 nA at -40 C runs below 50 nA in silicon.
     - minor
     - At least 60 nA in every bias branch in ngspice, held by a project goal of 59 nA.
     - bias_floor and a goal of 59 nA on its worst figure (spec.bias_floor)
   * - A code near 905 at 85 C leaves about 1.8 sigma of mismatch headroom below full scale at the fast corner.
     - minor
     - I_PTAT/I_REF lowered by about 2%, so the 85 C code sits near 860 at tt.
     - conversion bench at 85 C
   * - The 1 MHz ripple is locked to the 500 kHz clock, so every race of every run sees the same ripple phase and the ripple row can pass while other phases fail.
     - serious
     - The ripple bench calibrates on a clean supply and then converts eight times under ripple that runs 312.5 Hz above 1 MHz, so each conversion sees the ripple 1/8 of a period later than the one before. The shift of largest magnitude is reported.
     - ripple_shift, with every conversion's shift in the run log

Bit polarity, the current fed to each ramp in each mode, race time against the 64-cycle timeout (half mode included), reset charge injection, switch R*C, reset arriving mid-conversion, arbiter metastability, leakage at 85 C, ramp-source compliance at slow -40 C and the capacitor unit size were worked through and found sound.

Review of the first cut
-----------------------

The first cut was reviewed with single-race, block and whole-conversion simulations of the schematic netlists, and the changed plan was read once more against the limits. Each row is a failing case found there.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The NAND-latch arbiter flips in simulation at tt and at ff 85 C under ripple: one step of tens of ns carries a request edge, and Newton lands in the other latch state although no path exists between them. The latch and request nodes hold less charge than chgtol.
     - serious
     - MCR and MCD clamp the loser's stack node to VSS while the winner's grant is high, since a late request met that floating node in the flip at tt -40 C. chgtol=1e-16 removed most other flips but not all (half_ref at tt, sample 7). Step control weighs a capacitor's error against its own current, so more capacitance alone does not make an edge visible. The latch is now slow on purpose (W=0.42 L=8 devices and 200 fF on each hold node, edges of 150 to 300 ns), so no time step holds a whole decision, and chgtol is back at its default. Every whole-circuit deck saves both grants and rst_ramp, and the readout fails a run in which both grants were high in turn before the reset.
     - readout grant check and its tests; ripple_shift at fast; calibration_unity
   * - Two requests that arrive together hold the latch at its metastable point for the whole race, because a noiseless symmetric simulation has no way off it. The controller turned the 64-cycle timeout into ``error`` and a recalibration (first code at 1.914 ms at slow 85 C, half_ref samples with no value).
     - serious
     - A race in which both synchronised requests have been high for 5 cycles with no grant is a tie, decided as a reference win. Only a missing request raises ``error``. The controller reads both requests through synchronisers.
     - tie cases of the controller smoke test and of the d_cosim case; start_up_time at slow 85 C; calibration_unity
   * - Calibration misses ramp-source mismatch that changes with current: the first cut's copies sat in moderate inversion, and their ratio moved by sigma 1.5 to 2.3 LSB between I_REF and I_REF/2.
     - serious
     - Every device of the ramp-source paths in deep weak inversion, with more area.
     - mismatch bench row (ratio shift sigma at tt and slow over 10 samples); calibration_unity
   * - The unity code before calibration can pass the top of the DAC: -17 to +62 LSB over 8 samples at tt, dominated by the comparator offset (1 um2 input pair).
     - serious
     - Less comparator offset and ramp-path mismatch, traded against p, for u inside 960 +- 45 at 4 sigma: a 40 um2 LVT input pair a side, and ramp-source mirrors of 3200 um2 each (32 x W=100 L=1).
     - half_ref's printed spread and the mismatch bench
   * - Comparator nbias and hysteresis branches carry one PTAT unit, 20 nA at slow -40 C, and the bias bench held no comparator, so bias_floor never saw them.
     - serious
     - At least 59 nA in every comparator branch, and every branch of every block in the bias bench.
     - bias_floor and its 59 nA goal
   * - With ngspice's model checks on, ptat_core stops at ss: Pclm is not positive on the sense pair (pfet W=0.42 L=20) and on every PTAT mirror unit (pfet W=1 L=8). signoff turns the checks off, so these simulated outside their model.
     - serious
     - The sense pair is W=0.5 L=20 and the PTAT mirror unit W=0.84 L=8 in every block. A script runs every block bench at slow with the checks on.
     - ``make model-checks``, recorded in the design notes; ptat_start_up
   * - CI took 74 to 88 minutes on 8 cores: each 5 ns clock edge costs about 15 time points, the clock's input cell adds 43% of the Newton iterations, and 139 of 417 MOS are parallel copies.
     - serious
     - Parallel identical devices merged with ``mult=N m=N``, the clock and request pins loaded by their cell's input capacitance, and the ripple rows split over two runs of four rippled conversions.
     - CI wall and CPU time in the README; whole_circuit_cpu in the pending list until the aim is met
   * - Code noise from ``.noise`` is about 0.6 to 1.25 LSB rms, mostly ramp-current channel noise, so the resolution is noise-limited near one LSB at 85 C.
     - minor
     - The datasheet states the noise beside the LSB, as an estimate.
     - datasheet (not written yet)
   * - Several races at fast 85 C are decided by 1 to 3 ns, and changing only the initial step moves the code by about +-2 LSB.
     - minor
     - A speed lever is judged by code and unity within +-2 LSB at fast 85 C, no changed decision in a race with a gap above 10 ns, and no late grant.
     - side-by-side runs recorded in the design notes
   * - The supply bench dropped its second conversion: about 20% of each supply run was simulated and not judged.
     - minor
     - The deck steps VDD within 2 us after the first code, before the next conversion releases its first race, and stops after that conversion.
     - supply_shift; readout tests of the step
   * - Budget check: the analog core draws 2.43 uA at tt, and the ideal code leaves -0.75 C after a two-point trim.
     - minor
     - None needed.
     - supply_current and inaccuracy, once the model and the flow exist
   * - reference_ratio would fail on the drawn array: a met2 comb through a 16 x 16 array adds 8 to 17 LSB to ramp_ref, against a top of 974 with about 965 already.
     - serious
     - C_REF's unit count set from the first extraction, one short comb a ramp.
     - reference_ratio on the extracted array at every corner
   * - A flat extraction of the array holds 522 MOS against the merged schematic's 44 and would slow every whole-circuit run 1.5 to 2.3 times.
     - serious
     - The array is extracted with parallel devices merged, its MIM units joined by net pair and size, and signed off through the ``extracted`` key.
     - recorded CI time
   * - A tie decided at the 64-cycle timeout costs up to 0.33 ms of start-up at slow and leaves both ramps at their rails, which moves the next decision by 0.3 to 7 LSB at -40 C.
     - serious
     - Tie declared 5 cycles after both synchronised requests are high with no grant (see above).
     - start_up_time at slow 85 C; tie case of the smoke test
   * - A dead ramp reads 960 with ``valid`` and no ``error``: a lone request is granted at once, so u = c = 0 (or 1023) gives 960.
     - serious
     - ``error`` when u or c ends at 0 or 1023. No code is published and the controller calibrates again.
     - dead-ramp cases of the controller smoke test
   * - Swapping the ramp sources and averaging needs 40 races before the first code, about 2.2 to 2.6 ms, against 2 ms.
     - serious
     - Not used. Deep weak inversion with more area is the only fix kept for the current-dependent mismatch.
     - start_up_time; calibration_unity

Review of the corners work
--------------------------

The design with every transistor row met at every corner was reviewed by reading each leaf netlist, the layout script, the extraction and the controller, and with short block, arbiter and extraction runs. A second reading checked the changed plan once more. Each row is a failing case found there. Findings on the supply current, the CI budget, the model and the controller's bench are carried by the work on the model and on the routed controller, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The OTA tail of iref_gen mirrored vn_ref, which ``half`` doubles, so in half mode the tail halved: 32.7 nA a side at slow -40 C, below the 50 nA floor. The bias bench held half low.
     - serious
     - A tail unit (Mtail_half, gate on vn_half) that ``half`` switches in beside the diode's extra unit, so the tail keeps its current and its start-up path in both modes. The bias bench runs with half low and with half high.
     - bias_floor and its 59 nA goal, in both modes (least branch 61.3 nA at slow -40 C in both)
   * - Mirror legs into a diode were not in the bias bench. iref_gen's half PTAT unit carried 10.6 nA at slow -40 C.
     - serious
     - I_REF sums 8 VBE/R and 7 PTAT units into 8 diode units, and vnc_ref takes 3 PTAT units.
     - bias_floor
   * - The I_SUB diode's cascode shared vnc_ref and had 24 to 33 mV of VDS at 85 C, so the I_SUB copy ratio bowed by 0.3 to 0.4% from -40 to 85 C, about 2.5 LSB at 85 C, inside the I_SUB that the function rows measure.
     - serious
     - The diode and its copy are 4 x W=10 L=5 on a cascode gate of their own (vnc_sub), made by a self-cascode pair fed from PTAT units, so both cascodes keep 0.2 V or more from -40 to 85 C.
     - isub_copy_bow (isub_copy bench, change of the copy ratio within 0.05% at every corner); inaccuracy once the model is built
   * - Bits 8 to 3 used shrunk units so that MIM plus each bit's track added up at tt. MIM moves about 15% with the cap corner and wiring does not, so the major steps read +0.83 LSB at slow (code 512) and -0.95 LSB at fast (code 256).
     - serious
     - One unit (6.29 um) with the same local wiring for C_REF and bits 9 to 5, every four units of a row on one full-length plate track between VSS shields, each bit's tracks started where its wiring per unit matches bit 9's, and every strip pairing a C_REF row with a DAC row. Bits 4 and 3 are array units beside the bank with stubs trimmed to the array's wiring per unit. Bits 2 to 0 are MIM squares on minimum switches, trimmed at tt, because their error at the cap corners stays under 0.05 LSB. The steps read within 0.093 LSB at every corner.
     - major_steps (steps bench of cap_array.toml, within 0.5 LSB at tt, slow and fast on the extracted layout)
   * - Nothing in CI held the common centroid or the DAC's linearity: a placement slip at equal unit counts passes DRC, LVS and reference_ratio.
     - serious
     - A project test reads the GDS, traces every MIM top plate to its net, and checks the grid, the dummy ring, each net's centroid and the unit counts against the schematic. A planted placement slip fails it. The major steps are a row of the array's configuration.
     - ``make check`` (the array check on the drawn GDS and on the planted slip, drawn in a copy), the planted slip as a fault of cap_array.toml, major_steps
   * - The analog core (3.12 uA at tt 27 C) and the ungated controller (1.96 uA through the stock flow) add to about 5.05 uA against 5 uA.
     - serious
     - The analog core draws 3.45 uA at tt 27 C, which leaves 1.55 uA for the logic. Clock gating with sky130_fd_sc_hd__dlclkp_1 and a tree of the smallest clock buffers come with the routed controller.
     - bias bench supply currents; supply_current, with the routed controller (open)
   * - CI had no room for the last benches: 268 to 314 CPU-minutes already, and the model, agreement, flow and power runs would add about 30 to 50.
     - serious
     - The model's agreement is a bench of its own, so a fault aimed at the model's rows reruns block simulations only. The power row's analog share will come from a core transient over a few races. A 200 ns maximum step was run beside 100 ns and not taken, because a race changed its decision at a 19.7 ns gap, so whole_circuit_cpu stays open with its figures.
     - CI time in the README; whole_circuit_cpu in the pending list
   * - The merged extraction wrote one finger's junction times m, where the end fingers are unshared: ramp_ref's junction fell from 7.99 to 7.57 um2.
     - minor
     - Each merged transistor takes the junctions of its group from a flat extraction, shared out per unit.
     - per-net totals of the merged extraction against the flat one, in ``make check``
   * - The planted layout fault (a C_REF unit dropped) is caught by LVS only, because one unit moves reference_ratio by about 7 LSB inside its window.
     - minor
     - None needed. The placement slip is now a second layout fault, caught by the array check.
     - lvs; the array check's planted slip
   * - Comments that no longer held: Mtop_pnp's current at slow -40 C, the OTA loads' reason, the I_SUB ratio's range, and the controller's wait after ``cal`` (48 cycles, not 32).
     - minor
     - Every device comment of iref_gen and the subtractor now gives its reason and current, in both modes of ``half`` where it changes. The controller's wait after a change of ``cal`` or ``half`` is 48 cycles in every document.
     - reading of the netlists
   * - Icarus gave plausible wrong codes on ``disable fork`` across blocks and did not compile an automatic variable inside a fork.
     - minor
     - The model avoids both, and the controller's bench checks every code against an expectation computed apart from the model's events. Carried by the work on the model.
     - logic_bench (open)
   * - The LSB has 5% margin (0.19 C against 0.2), and a two-point trim through the transistor codes leaves about -1.1 C at 27 C, which passes 2 C but not the 1 C stretch. The PTAT share of I_REF trades the two.
     - minor
     - The model prints the trimmed error and the LSB against the PTAT share. Carried by the work on the model.
     - lsb, inaccuracy and inaccuracy_stretch (open)
   * - A tail copied from the VBE/R branch alone has a zero-current state, because the compensation capacitor pulls vg_out up during the supply ramp, and no bench watched I_REF start.
     - serious
     - The half-mode tail unit follows vn_ref's diode, which the PTAT share starts. ptat_start also watches I_REF settle to 1% with half low and with half high.
     - iref_start_up (ptat_start bench, at most 250 us at -40 and 85 C in both modes)
   * - A row holding the I_SUB copy ratio within 0.05% fails where the cascode has room, because the ratio is 1.0006 already at slow -40 C.
     - minor
     - The row holds the ratio's change from -40 to 85 C, which the trim cannot remove, and the bench prints the ratio at both ends.
     - isub_copy_bow
   * - p spans 6.75 to 8.49 LSB over the corners, a 2 LSB window centred on the controller's 7.5 LSB leaves 0.015 LSB at fast, and half-LSB steps cannot centre it.
     - serious
     - The controller's p is in quarter-LSB steps, round(960(4c + 2 + 4p)/(4u + 2 + 4p)), and the row holds the measured p within 1 LSB of the controller's p at every corner.
     - fixed_capacitance (cap_array bench); controller smoke test
   * - The 200 ns step conflicts with the slow latch, whose hold edges are 150 to 300 ns, and earlier clean-clone CIs lost 1 run in 36 to flips that one run a deck cannot show.
     - serious
     - About 660 fF on each hold node makes every hold edge 251 ns or longer at every corner (84 ns at fast and -40 C with 200 fF), with a regeneration time constant of at most 1.81 us, so the tie call after 5 cycles spans 5.5 of them. The 200 ns step was run side by side and not taken.
     - the grant check of every whole-circuit run; the side-by-side runs in the design notes
   * - The inaccuracy row has only a maximum, so a signed worst error passes any negative error.
     - serious
     - model.inaccuracy_c is the largest absolute error, and the model's tests cover both signs. Carried by the work on the model.
     - inaccuracy (open)
