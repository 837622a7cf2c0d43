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
     - One minimum switch per unit capacitor brings p to a few LSB. The controller publishes round(960(2c + 1 + 2p)/(2u + 1 + 2p)) with p from the cap_array bench at tt.
     - fixed_capacitance row (cap_array bench, p at each corner), function_typical and function_corners
   * - ``half`` halving each ramp source on its own reads the mismatch of two separate half sources, about 13 codes at tt against the +-2 of calibration_unity.
     - serious
     - ``half`` switches one extra unit into the I_REF diode that every ramp-source input copies. The ramp sources run in deep weak inversion and every unit conducts in every mode.
     - calibration_unity at tt and slow over 10 seeds
   * - The first conversion after calibration is wrong at slow -40 C, because the ramp_dac source's large gate settles from I_REF to I_SUB for 0.4 to 0.9 ms.
     - serious
     - The controller waits 32 cycles after any change of ``cal`` or ``half``, and the ramp source's gate is sized to settle to 0.05% within that wait.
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
