Design notes
============

Failures met while the first cut was designed, with their cause and fix. Figures are from schematic simulations in ngspice.

PTAT start-up held on
   A pull-up PMOS with its gate at VSS (W=0.42, L=100) was meant as a weak start-up current. It carried 107 nA and never released. It was replaced by a sense, kick and release circuit: a capacitor holds the sense node low through the supply ramp, the kick device pulls the start node up while sense is low, and the running core clears it. The start-up branch draws no static current.

PTAT core stuck off at -40 C
   A PMOS start device with its gate on the core's NMOS gate could not pull vp_ptat below about 1 V, because of its own threshold and body effect, so the core stayed in its zero-current state. NMOS injectors that pull vp_ptat and vpc_ptat down while the start node is high fixed it.

OTA loop unstable
   With 1.8 pF on the OTA output the phase margin of the I_REF loop was about -9 degrees. The pole at the VBE/R node sits near 150 kHz. Miller compensation formed a local positive loop at the break point, so the loop is compensated by about 7 pF of MIM to VDD with a series res_xhigh_po of about 110 kOhm, which gives 63 to 81 degrees.

Bias branches below 60 nA
   The OTA tail was squeezed at 85 C, so the input pair was widened from W=4 to W=20. The vnc_ref bias fell to 53 nA at slow and 85 C, so it is now fed by a mix of VBE/R and PTAT units (64 nA or more). The diode tops had only 0.08 V across them, so the bias stack was lengthened to L=32.

Switched cascode gates did not settle
   Passing vnc_ref (0.74 V) through an NMOS switch at 1.62 V and -40 C leaves almost no overdrive. The gate stayed low and I_SUB was off by 0.7% after a change of ``cal``. The switches now sit on the top gates (0.57 to 0.64 V).

First cut off target
   The first cut gave 960 I_SUB/I_REF of 134, 485 and 797 at -40, 27 and 85 C, with I_PTAT of 107 nA. The PTAT resistor was set to 75 um and the VBE/R resistor to 895 um.

Icarus shim loops on a wide port
   A d_cosim output port wider than 32 bits makes the Icarus interface loop forever. The wrapper splits its outputs into a 13-bit vector to the core and a 22-bit vector to the testbench. The d_cosim instance still has one input and one output vector in SPICE.

Slow digital time steps
   XSPICE cuts trtol to 1 for a circuit with digital devices, which more than doubled the controller's cost (233k iterations for 1.5 ms). Every whole-circuit deck sets ``xtrtol=7``.

Arbiter latch flipped in simulation
   In the first whole-circuit run at 85 C the code came out 28 LSB high. A single race at code 865 showed why: once the losing request rose, about 1 us after the winner, the NAND latch flipped and both grants had been high in turn, so the controller could see the late grant first. The latch nodes rang by about 1 mV from step to step under trapezoidal integration. With Gear integration the latch held in that race, and every simulation now runs with ``method=gear``. The cause in the circuit itself turned up later (see the late request below).

Capacitor array too slow to simulate
   With a separate switch and pull-down instance for every unit, cap_array held 522 transistors and a whole conversion took about 11 CPU-minutes. The units of one bit share their plate net, so their switches are one instance with ``mult`` (still one minimum device per unit in the layout), which leaves 44 transistors and the same p (6.49 LSB at tt). The 250 capacitors stay separate instances, because they are matched.

Relaxed tolerances broke a conversion
   To save time, a conversion was tried with ``reltol=2e-3`` and device bypass. At 85 C the run lost a race (unity code 978 and a code 19 LSB low), and bypass alone moved the measured ramp currents by about 0.1%. Both were dropped. A maximum step of 1 us gave the same codes as 100 ns at tt and 27 C, but not elsewhere: at 85 C it let the simulated delay of a comparator vary from 371 to 543 ns between races, and one race was lost. The whole-circuit decks keep a maximum step of 100 ns, where the delays follow the ramp slopes.

First comparator disturbed the shared bias
   The first comparator had a PMOS-load second stage and a hysteresis unit that was switched on and off. When it fired, those PTAT units left triode and pulled vp_ptat down by 22 mV, which sped up the other comparator and shrank output gaps to 0.85 of the input gap. The second stage is now an NMOS pair on a local sink, and the hysteresis unit is steered between two drains, so vp_ptat stays within 1 uV and the output gap equals the input gap within 0.12 ns.

Sub-unit bits heavy
   Longer switches on bits 2 to 0 keep their R*C equal to a unit's, but their channel capacitance made the bits 1.50, 2.26 and 4.12 LSB. The plates were trimmed to 4.33, 2.85 and 1.45 um, which brings them within 0.03 LSB.

Comparator sink short of headroom
   The second-stage sink had only 85 to 88 mV at slow and -40 C. Narrowing the mirror load from W=1 to W=0.5 raised it to 118 mV.

Code moved 16 LSB from 1.62 V to 1.98 V
   The first whole-circuit supply run read 519 at 1.62 V and 535 at 1.98 V at tt. The drains of the K = 8 device group of the beta multiplier sat on vp_ptat, one VSG below VDD, so the whole supply step landed on them and drain-induced barrier lowering moved I_PTAT by 2%. Half of that reaches the ratio through the 51% PTAT share of I_REF. A self-biased NMOS cascode on both sides of the core (W=40, L=4, gate 6 x 50 um of res_xhigh_po above the core's gate) fixed it. The line bench now moves 960 I_SUB/I_REF by at most 0.14 code at every corner, and the whole circuit shifts by 0 LSB at tt. Cascodes with L=2 left twice that shift. The core resistors were trimmed from 12.5 to 12.3 um to bring the codes back within 1.2% of their earlier values.

OTA loop bench overstated the margin
   The inductor break left the gate load of vg_in off vg_out, which overstated the phase margin by about 8 degrees (54.9 degrees at fast and -40 C by the exact loop gain). The bench now takes its operating point from a closed-loop transient and measures the loop gain by double injection at the break, checked against a circuit of known loop gain. Ccomp grew from 60 to 72 um square and its series resistor shrank from L=15 to L=10.5 to restore the margin. A plain operating point had landed on a false res_xhigh_po solution at slow and 85 C.

Arbiter latch flipped by a late request
   With the cascoded PTAT core in place, the conversion at tt and 27 C came out 8.7 LSB high. In the race that went wrong the reference ramp crossed 478 ns first and won, and when the DAC request rose 480 ns later the latch flipped and both grants had been high. In each NAND of the latch the request device sat on top of the stack, so the late request shared the charge of the empty stack node into the held-high node and pulled it toward the other gate's threshold. The request device now sits at the bottom of each stack, with the latch's own input on top, so a late request finds the top device off and cannot reach the held node.

Code moved 5 LSB under supply ripple at tt
   The ripple bench at tt read shifts of 5 0 0 1 1 1 0 0 LSB, and its last conversion took 1.41 ms instead of 0.47 ms. Single races at a fixed code (c = 519), run from a core-only scratch deck that is not kept, with the ripple released at eight phases, showed the mechanism: vp_ptat and vpc_ptat, the gates of every PTAT copy, had only wire capacitance to VSS besides their diodes of a few uS, so each 100 mV supply edge moved the source-gate voltage of the PTAT copies for about a microsecond. The ramp sources' drain junctions passed charge to the ramps, the comparator tails and hysteresis units changed current, and the comparator delay (about 540 ns) swung from 420 to 680 ns with the ripple phase. In the same kind of races at the fast corner (codes 831 to 841) both comparators once fired on the same supply edge, their requests rose together over 90 ns, and the arbiter's latch stayed metastable in the simulation for the rest of the race, which in the whole circuit ends in the race timeout and a recalibration. A 2 pF MIM capacitor from each of vp_ptat and vpc_ptat to VDD holds these gates to the supply: the delay swing fell to 480 to 610 ns, the races at c = 519 moved by +1 LSB at every phase (+1 or 0 before), no race at the fast corner was left undecided, and the whole-circuit ripple bench read 1 3 1 1 1 1 0 1 LSB at tt and 1 at every phase at slow. At fast it read 0 -2 -1 12 -2 -2 -2 -2: one conversion is 12 LSB high from a single wrong race. A rerun that saved the arbiter's nodes found it: the reference won that race by 327 ns, and when the DAC request rose, 50 ns after a falling supply edge, the latch flipped and both grants had been high in turn, as in the arbiter note above; why the held latch gave way this time is still open (see the pending list). PTAT start-up at slow and -40 C grew from 105 to 111 us.

Calibration race left undecided at slow and 85 C
   In the conversion run at slow and 85 C of the sign-off run after the bias decoupling, the seventh calibration race lasted 124.8 us, the 64-cycle race timeout, so the controller raised ``error`` and calibrated again, and the first valid code came at 1.914 ms instead of 1.426 ms (the limit is 2 ms). During calibration both ramps carry I_REF, so near the unity code their crossings lie within a few ns of each other. The comparator outputs rise over 50 to 90 ns, so two requests that close rise together. The likely cause, from the undecided race at the fast corner described above (requests 5 ns apart, both rising over 90 ns, both grants low for the rest of the race), is that Gear integration with time steps of several ns damps the latch's regeneration and holds it at its metastable point, where the filter keeps both grants low; the calibration race itself saved no latch nodes. A real latch leaves that point within nanoseconds. The fix still to make is a sharper request edge (an inverter pair at each comparator output), so that a lead of a few ns reaches the latch as a whole edge and is resolved in small steps.

PTAT mirror units outside their model at ss
   With ngspice's own model checks on (signoff's start-up file turns them off), every deck holding ptat_core stopped at ss with "Pclm is not positive". A check of every MOS size in the design at tt, ss, ff, sf and fs, at -40 and 85 C, found two sizes that fail, both only at ss: the start-up sense pair (pfet_01v8 W=0.42 L=20) and the PTAT mirror unit (pfet_01v8 W=1 L=8), which sits in every block. Any pfet_01v8 of W from 1.0 to about 1.2 um and L from 6 to 16 um falls in the failing bin. The sense pair is now W=0.5 L=20 and the mirror unit W=0.84 L=8 in every block, so every copy keeps its ratio to the core. At tt the line bench moved from 523.28 to 524.52 (960 I_SUB/I_REF), and the PTAT start-up time from 103.1 to 103.2 us at -40 C.

Arbiter flips removed with a tighter charge tolerance
   Side-by-side conversions at fast and 85 C, before and after the speed changes (parallel devices merged in ptat_core and iref_gen, the clock pin as a capacitance) and chgtol=1e-15: the earlier run had three races in which both grants were high in turn before the reset (released at 412, 628 and 972 us), the new one none. The code went from 838 to 836 (960 I_SUB/I_REF is 835.95) and the unity code stayed at 959. One calibration race changed its decision, with a request gap of 0.9 ns before and 9.4 ns after. The readout now fails any run with such a race.

Grant check tripped during the supply ramp
   The first runs with the grant check failed at every corner on a race "released" at 3 ns: the output buffers follow VDD up, so rst_ramp crosses half of VDD during the ramp while both grants are undefined. The check now skips releases while VDD is below 80% of its peak.

Ramp combs through the capacitor array
   The first drawing put each unit's bit switch and pull-down under the unit, with ramp_dac and ramp_ref combs running through the array. The combs were about 600 um long and p came to 12.3 LSB. Each unit still has its own minimum switch, but the switches sit in a bank beside the array, grouped by plate net with shared ramp contacts, so ramp_dac touches only the bank. p is now 6.13 LSB at tt in the array bench (6.41 with the comparators in the cap_array bench), against 6.49 on the schematic.

Plate wiring of the small bits
   With the units of every bit placed point-symmetric about the array's centre, the plate tracks of the small bits (about 0.2 fF/um) added 2 to 4 LSB of error at the major code steps. Unshielded and side by side, those tracks also coupled neighbouring bits by up to 11 fF, which no trim can take out, and a first shielded layout with a track for each row still left -1.56 LSB at fast (code 256) and +1.32 LSB at slow (code 512). Bits 7 to 3 now share the two middle rows, row 8 mirroring row 7, with the smallest bits nearest the centre and bit 3 as two half-size units. Each of these bits has one plate track in the gap between the rows, with VSS shields between the tracks, and the units of bits 8 to 3 are trimmed (sides from 6.285 down to 3.92 um) so that each bit, wiring included, weighs as much per unit as bit 9. Bits 2 to 0 are smaller than one unit and stay in the switch bank, since any track into the array (about 13 fF) would outweigh them. ``make steps`` charges 20 extracted arrays (codes 0, 1023, 2^b and 2^b - 1) from constant currents and reads the major-step errors, at commit 2ad5a69 within 0.23 LSB at tt. The wiring does not follow the MIM corners, so -0.95 LSB is left at fast (code 256) and +0.83 LSB at slow (code 512), against +1.11 and +0.79 before.

C_REF on the drawn array
   With 120 units the extracted array read reference_ratio of about 968 LSB at tt, because the ramp_ref wiring adds to C_REF. C_REF now has 119 units, which gives 960.87 at tt, 959.89 at slow and 961.98 at fast.

Ramp-source mismatch that calibration cannot see
   The first cut's ramp-source copies (4 x W=1 L=8 NMOS) and PMOS output mirrors sat in moderate inversion, so their ratio moved with current and calibration at I_REF did not hold at I_REF/2. The PMOS mirrors are now 32 x W=100 L=0.5 each (1600 um2, inversion coefficient 0.010 at I_REF at fast and 85 C). In calibration, ``cal`` joins the gate of the ramp_dac mirror to the gate of the ramp_ref mirror and turns off the ramp_dac diode through its cascode gate, so the unity ratio and its shift at half current depend only on the two output devices. The NMOS copy that feeds I_REF to the mirrors must keep iref_gen's unit, so it stays in moderate inversion, and its error is shared by both ramps. An intermediate size of 16 x W=100 L=1 gave a ratio shift of sigma 0.144 LSB at tt and 0.325 at slow. The mismatch bench now reads sigma 0.089 at tt and 0.252 at slow over 10 samples (limit 0.5).

Unity spread of the ramp sources over its budget
   The kit models the mismatch of pfet_01v8 as a threshold shift alone, 5.856 mV um / sqrt(W L mult) a device, the same in every bin and at every length, so no length or bin gives less mismatch for the same area. In calibration the unity code sees only Mout_ref against Mout_dac, at about 27 LSB a millivolt at tt and 31 at slow (a 1 mV source in series with each gate, mismatch off); the output cascodes add about 0.4 LSB and nothing in iref_gen counts, since its copy feeds both ramps. At 1600 um2 each that predicts a sigma of 5.6 LSB at tt and 6.3 at slow, and the 10 samples read 6.33 and 7.18. Doubling the fingers to 64 x W=100 L=0.5 gave 4.59 and 5.38 LSB (4.04 and 4.74 by analysis) with a ratio shift of sigma 0.09 and 0.24 LSB, but ramp_dac then needed 58 to 101 us at slow to settle to 0.05% after ``cal`` fell. The same 3200 um2 built by length, 32 x W=100 L=1 for both diodes and both outputs, reads 4.43 LSB at tt and 4.89 at slow (3.88 and 4.29 by analysis), with a ratio shift of 0.13 and 0.34 LSB. The longer outputs shield the ratio from the cascodes, and ramp_dac settles in 27 to 32 us at tt and 36 to 85 us at slow, longest where I_SUB is lowest (about 25 nA). That is beyond the controller's 64 us wait for some samples, so the controller now waits 48 cycles (96 us) after any change of ``cal`` or ``half``, which adds 32 us to the start-up. The instance names and their order are unchanged, so every device keeps its draw, and the sampled sigma stays 13% above the analytic one in all three sizes. Mismatch bench runs at tt and slow, commits 895acf3 and adfe051.

I_SUB copy disturbed by its own switch
   With the copy's gate held at VSS during calibration, reconnecting it to isub shared charge and pulled isub down. ramp_dac then ran 33% below its final current 16 us after ``cal`` fell, and reached 0.05% only after about 50 us at slow -40 C. The copy now conducts all the time, and NMOS switches steer its output to the mirror or to VDD.

PMOS steering switch short of headroom
   gate_dac sits near 0.84 V on a 1.62 V supply, and a PMOS switch there had 0.8 V of body bias. At slow -40 C the switch node fell to 18 mV, the copy went into triode, and I_SUB read 17 nA instead of 31. NMOS switches with their gate at VDD are used, and the cascode takes the drop.

Current through the join of the mirror gates
   Joining the two mirror gates while both diodes conducted sent any difference between the two I_REF copies through the join switch, which is weak at slow -40 C, so the gates differed. The ramp_dac diode is turned off through its cascode gate while ``cal`` is high, so the join carries no DC current, and the separate calibration copy is gone.

Comparator latched by its hysteresis
   With three hysteresis units against three tail units, o1 was held at the tail and M2 had no drain voltage. M1 took the whole tail and the output stayed high when the ramp fell back to 0.45 V. The hysteresis now comes from a quarter-size device M2x switched beside M2, out of the tail current, so there is no separate hysteresis branch.

Large input pair added to p
   The larger input pair (pfet_01v8_lvt W=10 L=4, 40 um2 a side, against 1 um2 in the first cut) sat in triode at the start of the ramp, with d1 above the tail, and its channel charge moved with the ramp. p rose from 6.5 to 13.7 LSB at tt. Wide first-stage loads (W=40 L=1) hold d1 below the tail. p on the extracted array is now 7.70 LSB at tt, 6.79 at slow and 10.41 at fast (cap_array bench), so the controller takes 7.5 LSB and the fixed_capacitance window moved to 6.5 to 8.5 LSB with its width kept. The fast corner is outside it (see the pending list). Each comparator's input charge from 0 to 0.6 V is worth 10 fF at tt and 27 fF at ff and 85 C.

Input pair in triode at the fast corner
   With the ramp at 0 V the comparator's first-stage loads (nfet_01v8 W=40 L=1) held d1 at 0.34 V at ff and 85 C, where the LVT input pair's threshold is only 0.25 V. M1 then sat deep in triode (28 mV across it against a saturation voltage of 131 mV), and 52 fF of its gate-drain capacitance moved with the ramp, while at slow it was saturated with 164 mV. p read 7.69, 6.78 and 10.37 LSB at tt, slow and fast, so the fast corner missed its window. LVT loads of the same size lowered d1 by about 0.1 V and gave 7.48, 6.77 and 8.82 LSB, still a miss, and since tail2 sits one VGS of M8 below d1, it fell to about 10 mV at slow and -40 C and that branch carried 58.4 nA, under the 59 nA goal, so that change was dropped. The second stage now reads d1 and o1 through LVT PMOS followers (W=4 L=1, wells at VDD) on three PTAT units each, and the loads are nfet_01v8_lvt W=160 L=0.5, which hold d1 at 0.17 V at ff and 85 C and keep M1 saturated at every corner. p on the extracted array reads 7.45, 6.76 and 8.45 LSB at tt, slow and fast (commit aeb68b3 with the array of 2ad5a69), inside the 6.5 to 8.5 window around the controller's 7.5. Most of the remaining spread comes from the switch drains and wiring, which do not follow the MIM capacitance. The comparator is 0.3 to 0.5 us slower, draws about 200 nA more before the crossing, and the follower branches carry 61.3 nA at slow and -40 C, the least of the bias bench. The input pair is unchanged, and by analysis the loads and followers raise the input offset from about 2.55 to 2.60 mV.

Comparator second stage dead before the crossing
   A common-source second stage left its PTAT load in triode with o2 at VDD, carrying no current until the comparator fired. That broke the 50 nA floor and kicked vpc_ptat at every crossing. The second stage is now an LVT NMOS differential pair whose tail always conducts, from three PTAT units (61 nA at slow -40 C).

Bent test ramp in the offset check
   In a scratch skew test the half-slope ramp bent to a lower slope at 0.6 V, and a 2 mV test offset read 289 ns instead of 206 ns. A test ramp must keep its slope through VTH for the whole comparator delay.

Crossings of the ranges
   ``make crossings`` runs each block's shortest bench, outside CI, at three corners beyond tt, slow and fast: ff at 1.62 V and 85 C (res and cap low), ss at 1.62 V and -40 C with res and cap low, and ff at 1.98 V and 85 C with res and cap high. The rows that sweep temperature ran at -40 and 85 C at each. Slow and cold (ss, 1.62 V, -40 C, res and cap high) is the slow corner of CI itself. On the schematic, with the drawn array extracted, at commit 67dc6a7:

   .. list-table::
      :header-rows: 1

      * - row
        - ff, 1.62 V, 85 C
        - ss, res and cap low
        - ff, res and cap high
      * - bias_floor (nA, least of -40 / 85 C)
        - 83.9
        - 84.0
        - 61.3
      * - ota_phase_margin (deg, least)
        - 65.9
        - 65.8
        - 71.2
      * - ptat_start_up (us, longest)
        - 103.5
        - 104.7
        - 104.6
      * - line_rejection (LSB)
        - 0.053
        - 0.128
        - 0.002
      * - comparator_headroom (mV)
        - 616
        - 275
        - 973
      * - fixed_capacitance p (LSB, window 6.5 to 8.5)
        - 10.38, missed
        - 8.82, missed
        - 8.02

   Every block works at every crossing. p is missed where the MIM capacitance is low, because the comparator's input charge does not scale with the array. Its error reaches the code as (p - 7.5)(1 - I_SUB/I_REF), at most about 2.4 LSB at -40 C, and it stays listed with the fast corner's miss.

   The same crossings on commit 4723680 (the half-mode tail, the I_SUB cascode bias, the redrawn array and the 660 fF latch), with isub_copy added: every row held but fixed_capacitance at ss with res and cap low, where p read 1.02 LSB above the controller's 6.5 LSB (limit 1 LSB). bias_floor read 61.3 nA or more, ota_phase_margin 65.9 degrees or more, ptat_start_up and iref_start_up 104.7 us or less, line_rejection 0.121 LSB or less, isub_copy_bow 0.012% or less and comparator_headroom 272 mV or more. At ff with res and cap high p sat 0.79 LSB below the controller's, and at ff and 1.62 V 0.72 LSB above it. The miss stands in the pending list.

Model checks on
   ``make model-checks`` reruns every block bench (bias, ota_loop, ptat_start, line, comparator, cap_array) at the slow corner in plain ngspice with its model checks on, from the decks that signoff writes. At commit 67dc6a7 all nine runs were clean. At commit 4723680, with isub_copy added to the list, all ten runs were clean. Before the bin changes, ptat_start and ota_loop stopped with "Pclm is not positive".

Temperatures between the ends
   The rows sweep only -40, 27 and 85 C, so ``make temperatures`` converts at 0 and 50 C at each corner, outside CI. On the schematic with the drawn array extracted, at commit ce7f850 (chgtol 0.1 fC, the loser's stack node clamped in the arbiter):

   .. list-table::
      :header-rows: 1

      * - corner, temperature
        - code
        - 960 I_SUB/I_REF
        - error (LSB)
        - first code (ms)
      * - tt, 0 C
        - 383
        - 384.26
        - -1.26
        - 1.286
      * - tt, 50 C
        - 644
        - 646.30
        - -2.30
        - 1.294
      * - slow, 0 C
        - 378
        - 379.38
        - -1.38
        - 1.512
      * - slow, 50 C
        - 640
        - 641.25
        - -1.25
        - 1.494
      * - fast, 0 C
        - no value
        -
        -
        -
      * - fast, 50 C
        - 650
        - 652.36
        - -2.36
        - 1.142

   Five runs gave a valid code within the +-3 LSB of the typical row. The run at fast and 0 C failed the readout's grant check in the calibration race released at 644 us: both requests rose in the same 12 ns time step, the latch came out of that step with the DAC grant high, and in the next step of 3.7 ns it went over to the reference, which the controller then read. Two requests inside one time step are a tie at the simulation's time resolution (12 ns is about 0.3 LSB here), and either decision is right for it, but no grant may change once given, so the run counts as failed. It stands in the pending list as arbiter_tie_within_a_step. At commit 0789557 (chgtol 1 fC, no clamp) tt and slow at 0 and 50 C read the same codes within 1 LSB (tt 50 C gave 645).

   The same conversions on commit 43ff0da, with the slow arbiter latch and chgtol at its default (the ``signoff sim`` command of ``make temperatures``, three corners side by side), all gave a valid code and passed the grant check:

   .. list-table::
      :header-rows: 1

      * - corner
        - code, error at 0 C
        - code, error at 50 C
        - first code (ms)
      * - tt
        - 384, -0.33 LSB
        - 645, -1.37 LSB
        - 1.348 / 1.330
      * - slow
        - 379, -0.71 LSB
        - 641, -0.42 LSB
        - 1.546 / 1.546
      * - fast
        - 388, -2.19 LSB
        - 651, -1.42 LSB
        - 1.168 / 1.176

   On commit 4723680, with p at 6.5 LSB in quarter steps and the redrawn array, every run gave a valid code within -0.07 to +0.61 LSB of 960 I_SUB/I_REF: 384 and 646 at tt (0 and 50 C, errors -0.07 and +0.29 LSB), 380 and 641 at slow (+0.61 and +0.23), and 390 and 652 at fast (+0.05 and +0.32), with the first code at 1.24 to 1.63 ms.

Arbiter flips under the sharper request edges
   The comparator's new output inverters give request edges of about 170 ps. In the ripple bench at fast, before the ripple started, the latch flipped in three races with chgtol=1e-15: one time step of about 30 ns carried req_ref through its whole edge, and in the 2.5 ns step that carried req_dac 31 ns later the latch landed in the DAC state. ngspice starts each Newton solve from the previous point, and with both a full input swing and a latch of a few fF in one step it can converge to the other stable state. A short run of the same deck with chgtol=1e-16 had no flip up to 640 us, where a 20 ns maximum step also worked at 1.9 times the cost, and 10 fF on each latch node did not help. CI then runs with chgtol=1e-16, and its conversion at tt and -40 C still flipped once (race released at 674 us, a 24.5 ns step over req_ref and a 2.2 ns step over req_dac). Short runs of that deck up to 712 us with chgtol=1e-17 (6% more time points) or with the last output inverter lengthened from L=0.15 to L=1 (1% more) had no flip there, but the fast deck run to 1.11 ms with chgtol=1e-16 still flipped with either change: in races released at 644 and 1040 us with chgtol=1e-17, and at 1040 us with the longer inverter. Neither is a fix, so neither is taken. The next step is to keep the solver from taking a request edge and the latch's answer in one step, for example with a maximum step near 10 ns during each race's crossing window only, or an arbiter whose decision does not rest on a few-fF node.

Late request met a floating stack node
   A rerun of the tt, -40 C conversion deck that saved the latch's inner nodes (commit c6bbf3e, chgtol=1e-16) showed the step that flipped the race released at 674 us. req_ref rose at 708.224 us and won; 28 ns later a 2.2 ns step carried req_dac from 0 to 1.6 V, and the latch came out of that step in the DAC state. Before it, the DAC side's stack node, between the latch device (gate hold_ref, at 0 V) and the request device at the bottom, floated at 0.99 V with nothing but two off devices on it, so the step that turned the request device on met a node with no conductance of its own. MCR and MCD now clamp each stack node to VSS while the other side's grant is high; the logic is unchanged, since a clamp acts only while the device above it is off. The same deck then ran to its first code with no flipped race: code 178 against 178.45 (-0.45 LSB), 473 CPU-s. The ripple deck at fast with no start delay, which failed on a flipped race in the CI run of c6bbf3e (race released at 1040 us, before the ripple starts), then ran through with none: clean code 840 and a shift of 0 in each of its four rippled conversions, 2020 CPU-s. The slow, 85 C conversion gave 829 against 829.53 (-0.53 LSB). The latch still leaves its held state in a few time steps after the reset, while both requests are still high and the comparators recover (666.1 and 714.1 us in the same deck). These come after the controller has taken its decision and outside the window that the grant check reads, so no code depends on them. In the clean-clone CI run of ce7f850, none of the 36 whole-circuit runs had a race whose grant changed before its reset; outside CI, one conversion between the temperature ends still did, in a tie (see the temperatures note).

Device bypass for speed
   ``.option bypass=1`` skips a device's evaluation while its terminal voltages change by less than the tolerances. Side by side with the clamped arbiter, it cut a conversion from 462 to 326 CPU-s at tt and from 421 to 301 at fast 85 C, at the same number of time points. It was not taken: at fast and -40 C it moved 960 I_SUB/I_REF to 186.52 (184.49 in the CI run of c6bbf3e without it), most likely because a weak-inversion current moves by about 3% per mV, which the voltage tolerances let pass unevaluated, and with it the tt, -40 C deck flipped the latch in two races (578 and 1256 us). KLU in place of the sparse solver took 8% less CPU over the first 250 us of the same deck with the same time points, but in the clean-clone CI run of 39074ce two of the ten half_ref samples at tt (5 and 7) stopped in their initial operating point with "6.37472e+166, 2 out of range for ^" in the body B-source of an iref_gen resistor (the kit's res_xhigh_po model), an ngspice error that voids a run. The same deck with the sparse solver passes that operating point, so every simulation names the sparse solver again, and that CI run was stopped.

MIM units kept apart by the extraction
   Magic's ext2spice merges the array's parallel switches but keeps every MIM unit apart, 346 in all with 97 dummies whose plates are both on VSS, and each unit brings two internal nodes from the kit's subcircuit. ``layout/merge_caps.py`` now joins the units of each net pair and size into one instance with ``mf`` and ``m``, so mismatch still draws the sigma of all its units, and drops the shorted dummies. The array keeps 11 units, and signoff/cap_array.toml still ends in SIGNOFF PASS. Side by side, the first 300 us of the conversion deck at tt and -40 C took 47.2 CPU-s against 55.9 with the same 6916 time points and 16816 iterations, and the fast conversions gave the same codes (183 and 840) as the clean-clone CI run of 6878143.

Charge tolerance at its default
   chgtol=1e-16 makes the time step follow every node of a fraction of a femtocoulomb, most of all after each ripple edge. Side by side on a scratch copy of the slow ripple deck with the ripple switched on at 250 us, the default 1e-14 took 4234 time points and 47.2 CPU-s to 250 us against 5196 and 55.0, and 4387 points and 62 CPU-s for the next 100 us of ripple against 7666 and 101. On the design of commit bfaa460 (6878143 with the array's MIM units merged), CI's seven conversions, its ripple runs at tt and fast and the block benches at tt, slow and fast ran again with the default. The block figures moved by under 0.04 LSB and the codes by at most 2 LSB, and the ripple runs took 1072 to 1130 CPU-s against 1908 to 2327. But the conversion at tt and 27 C failed the grant check: one time step of 40.7 ns carried req_dac through its edge and the DAC grant went high, and in the next step of 19 ns, which carried req_ref, the latch came out in the other state. The stack node was clamped, so this is the Newton solve landing in the other stable state of the latch when a whole request edge falls in one step. At fast, 2 or 3 of the 60 races of each ripple run also ended as ties decided by the controller, where 1e-16 resolved request gaps of 2.4 to 8.7 ns. A scratch copy of that deck with each request gated by the other side's grant (an inverter and a NOR a side, so that a late request never reaches the held latch) flipped in the same step: with both requests high, the gated latch still has two consistent states, and the Newton solve of a 19 ns step lands in the other one. So chgtol stays at 1e-16.

Latch flip in a near-tie of half mode
   In the clean-clone CI run of 7e46635, half_ref at tt, mismatch sample 7, failed the readout's grant check in the race released at 1562 us, one of the last races of the half-mode conversion, where both ramps carry I_REF/2 and the code sits near the unity code, so the two requests come within a few ns of each other. One time step of 14 ns carried req_dac to 1.47 V and the DAC grant to 1.8 V, and the next step of 4.4 ns carried req_ref through its whole edge, after which the latch stood in the reference state. The stack nodes were clamped, so this is again the Newton solve of a step that holds a whole request edge landing in the latch's other stable state. A rerun of the deck to 1640 us flipped in the same step, and so did a rerun of half_ref at tt through signoff, where the other samples repeated their CI figures, so the run is repeatable. On scratch copies, 50 fF or 200 fF on each request line (5 fF now) let that race pass, with both requests rising in one 6.7 ns step and the reference state taken at once, which shows only that the trajectory changed. The other 19 samples read -1 to +1 LSB, and calibration_unity stands in the pending list with this sample. A latch whose decision cannot be carried across by one step is the next thing to try: on the same scratch deck, 200 fF on each hold node kept the DAC state through that step, so the request that came about 4 ns earlier won, but that has not been run over whole CI runs yet.

A slow arbiter latch
   Every flip so far came from one time step that carried a whole request edge together with the latch's answer. A tighter chgtol only shortens the steps on average. ngspice weighs a capacitor's truncation error against that capacitor's own current, so capacitance added to a node does not make its edge any more visible. Each MOS model also starts the Newton solve of a new step from a straight line through the last two points, and after a step that held a whole edge that start lies far past the rails. A latch whose nodes settle much faster than the step then has two solutions to choose from.

   Each hold node now carries 200 fF (CHR, CHD), which makes them switch in 1.5 to 3 ns at tt (arbiter alone, 170 ps request edges), and a grant then follows its request by 0.9 ns. With chgtol at 0.1 fC, half_ref at tt (``signoff sim``, 4f6eb4f with the capacitors) read -1 to +1 LSB in all ten samples, +1 in sample 7, with no flip. With chgtol at its default of 10 fC, the conversions at tt, slow and fast (at -40, 27 and 85 C where the rows ask), half_ref at tt and the ripple runs at tt and fast had no flip either, and every conversion code stayed within 1 LSB of the clean-clone CI of 09f78b0, which ran at 0.1 fC without the capacitors. half_ref at tt took 35.7k to 37.2k time points a run against 52.3k to 54.2k at 0.1 fC. So every simulation now runs with chgtol at its default.

   The capacitors alone do not make the latch immune. With a maximum step of 200 ns the conversion at fast and 85 C flipped in the race released at 1072 us, and a rerun that saved the latch's nodes showed how. One step of 49.8 ns carried both requests from 0 to 1.98 V and left the latch in the DAC state (hold_dac at 0.015 V), and the next step of 18.2 ns, with both requests steady, ended in the reference state (hold_dac at 1.897 V). The circuit has no path for that, since hold_ref can only fall through a device whose gate is hold_dac. Three more changes were tried at 200 ns, and none is kept. With another 100 fF on each request line, the same run flipped in the race released at 1080 us. A filter of 100 kOhm (res_xhigh_po) and 100 fF on each request passed the conversions and the ripple runs at fast and half_ref at tt. But in the clean-clone CI of df8fdbc the ripple run at tt with no start delay lost its DAC comparator: in a step that carried a request edge the filter node jumped to 332 V, where the kit's resistor model turns negative, and ran away to over 20 kV, so req_dac stayed at -0.92 V and only two rippled conversions came. The readout took those two as a result, so it now fails a ripple run with fewer than four rippled conversions. A transmission gate (L=2) into the same 100 fF avoids the resistor model, but the conversion at fast and 85 C flipped again (race released at 530 us), because one 49.2 ns step carried the DAC request through the filter and the latch. At 100 ns the capacitors alone had no flip in the runs above, but the clean-clone CI of e06aa11 (capacitors, default chgtol, 100 ns) flipped in the supply run at slow, in the race released at 2014 us: one 40.7 ns step carried req_dac and the DAC grant, and the next, 16 ns, carried req_ref and ended in the reference state. That CI was stopped there.

   So the latch itself is now slow. Its eight devices are W=0.42 L=8, and with the 200 fF on each hold node a hold node takes 150 to 300 ns to switch at tt, longer than the solver's 100 ns maximum step, and a grant follows its request by about 95 ns. No step can then carry a whole decision, and the Newton start of the next step stays close to the answer. The size passes ngspice's own model checks at tt, ss, ff, sf and fs at -40 and 85 C. On this latch, with chgtol at its default, the conversions at fast with a 200 ns maximum step (the case that flipped above) gave codes 182 and 841, the supply run at slow a shift of 0, and half_ref at tt -1 to 0 LSB over the ten samples. None of these runs had a flip, and every race, requests in one step included, ended with one grant, so the controller's tie rule was not needed. The decks keep the 100 ns maximum step, and no filter is used. In the clean-clone CI of 43ff0da every whole-circuit run passed the grant check, calibration_unity read -1 to +1 LSB over its 20 samples, and the run took 36.1 minutes and 268 CPU-minutes against 61.0 and 457 for 09f78b0. The block benches moved little with the default chgtol, but p at fast read 8.49 LSB against 8.45, 0.015 LSB inside its window.

Small bits about the centre
   We tried to move bit 2 into the array as two point-symmetric halves beside bit 3's half-size units (row 7, column 7 and row 8, column 8). Each half is a MIM rectangle 1.53 um wide on its own shielded middle track, and bit 3 moves to the far side of its cell. Bits 1 and 0 were not drawn, because the centre track of bit 2 alone carried 21.6 fF to VSS and 2.2 fF to other plates, about as much as bit 1 (22.5 fF at tt) and twice bit 0 (11.3 fF). Three trims were measured on the extracted layout, as uncommitted changes to commit 4f6eb4f, with ``signoff run signoff/cap_array.toml``, ``make steps`` and ``signoff sim signoff/simtherm.toml cap_array``. Every one was DRC clean and matched LVS (295 devices). reference_ratio read 960.7 to 961.5 LSB, and p stayed at 7.45, 6.76 and 8.45 LSB at tt, slow and fast. The steps did not hold, because more than half of bit 2's weight is now wiring, which does not follow the MIM corners. With 1.53 by 2.55 um halves and bit 3 at 3.88 um, code 512 read +1.57 LSB at slow. Retrimmed to 2.74 and 3.91 um, code 512 read +1.35 LSB at slow, and code 4 read -0.13 and +0.22 LSB at slow and fast, against +0.01 and -0.07 with bit 2 in the bank. Bit 8 at 6.29 um then moved the slow error to code 256 (+1.24 LSB). Bit 2 stays in the bank, and so do bits 1 and 0.

OTA tail halved in half mode
   The OTA tail (Mtail, three units) mirrored vn_ref, and ``half`` doubles the diode behind vn_ref, so the tail halved together with every ramp copy. The bias bench held half low and never saw it. It now runs twice, once with half low and once with half high from power-up, and on the circuit of commit 4316706 it read 37.7 nA a side at tt and -40 C with half high (37.6 at 85 C), against 75.9 with half low. A tail copied from the VBE/R branch alone would have a zero-current state, because Ccomp pulls vg_out up during the supply ramp, and a tail from PTAT units would add about 120 nA to the core. So Mtail_half, three more units with their gate on vn_half, sits beside Mtail, and half switches it in together with Mtop_half. The tail keeps its current and its start-up path through the PTAT share in both modes. With half low Mhalf_off holds its gate at VSS, and iref_gen's supply current at tt and -40 C reads 639.65 nA, as before.

   On the schematic at commit 4ff1cd2 (``signoff sim`` of bias at tt, slow and fast, -40 and 85 C) each OTA side carries 64.5 to 89.5 nA in both modes, and the least branch is the same in both modes, 61.3 nA in the comparator follower at slow -40 C. The analog core draws 3.12 uA at tt and 27 C with half low. ptat_start now also holds one I_REF chain with half low and one with half high, each with its own core and subtractor, and I_REF is within 1% of its final value by 109.9 us at slow -40 C in both. A scratch deck stepped half at slow -40, tt 27 and fast 85 C: the ramp_ref current was within 0.05% 27 to 30 us after half rose and 17 us after it fell, well inside the controller's 96 us wait, and the circuit without Mtail_half settled within 0.3 us of that. A scratch copy of ota_loop with half high gave phase margins within 0.3 degrees of half low.

A comparison read as a redirection
   In an ngspice control block, ``let open = abs(offset_mv) > 5`` writes the value to a file named 5, so the vector holds the offset itself. The first ptat_start deck with the I_REF chains then read both chains as an open VBE loop at tt. A ``let`` uses ``gt`` and ``lt`` for comparisons, while ``if`` compares as expected.

I_SUB copy bowed by its cascode
   isub sits one VGS of the I_SUB diode above VSS, and with the diode at 4 x W=25 L=2 that was only 0.28 to 0.31 V at 85 C. The cascodes of the diode and its copy shared vnc_ref with the I_REF units, which left the diode's cascode 28, 32 and 25 mV of VDS at 85 C at tt, slow and fast (isub_copy, commit d7880ee), against 4 UT of 124 mV. In that corner of triode the diode's bottom device sees less drain voltage than the copy's, so the copy ratio rose from 1.0010 at -40 C to 1.0042 at 85 C at tt. The ratio changed by 0.327%, 0.273% and 0.392% from -40 to 85 C at tt, slow and fast, about 2.7 LSB at 85 C. A constant ratio is trimmed out, but this change is not.

   The diode and its copy are now 4 x W=10 L=5, a W/L of 8 in the same 200 um2 of gate, which puts isub at 0.37 V or more at 85 C. Their cascodes (4 x W=10 L=2) get a gate of their own, vnc_sub, from four PTAT quarter units (I_PTAT, 82 nA at slow -40 C to 168 nA at fast 85 C) into a self-cascode pair: Mbias_sub, a tenth of the cascode's W/L, over a foot with the same gate. In weak inversion the foot sits at UT ln(1 + 6), and mid_sub sits about UT ln(10 I_PTAT/I_SUB) above it. The threshold drops out, so the bias follows the cascode's VGS over temperature and corner, and the bottom devices get a drain voltage that grows with UT. The simulated foot is 55 to 86 mV, above the 39 to 60 mV of that formula, because the foot runs in moderate inversion.

   isub_copy on commit 6899637 reads a change of +0.005%, +0.010% and -0.0004% at tt, slow and fast. The least cascode VDS is 207 mV (fast, 85 C), and the least bottom VDS is 140 mV at -40 C and 165 mV at 85 C, both at fast. With the new diode alone and the cascodes back on vnc_ref, the cascode had 115 to 128 mV at 85 C, short of 4 UT at tt and fast, so the own gate is kept. It also leaves the I_SUB pair independent of vnc_ref, which is set for the I_REF units. The planted fault tests/faults/isub_cascode_shared_gate.patch puts back the old diode and the shared gate, and the row then reads 0.09% to 0.13%.

   The new branch draws 120 nA at tt and 27 C, so the sum of the block supply currents in the bias bench goes from 3.117 to 3.237 uA (two comparators). At mid-ramp and tt 27 C, I_SUB went from 109.30 to 109.26 nA and the ramp_dac source from 109.46 to 109.38 nA, against 200.01 nA on ramp_ref, so 960 I_SUB/I_REF moved from 525.38 to 525.01. At 85 C it fell by 2.6 to 3.7 LSB and at -40 C by 0.2 LSB. The line bench reads 0.040, 0.110 and 0.068 LSB at tt, slow and fast (0.030, 0.112 and 0.053 before). The mismatch bench gives the same sigma as before within 0.001 LSB, 0.13 and 4.43 LSB at tt and 0.34 and 4.89 LSB at slow. ramp_dac settles in 27 to 32 us at tt and 41 to 85 us at slow (35 to 85 us before), inside the controller's 96 us. Every block bench, isub_copy included, is clean with ngspice's model checks on at slow. The bench sets -40 C and 85 C itself in ``.control``. Its VBE there, 0.75619 and 0.50481 V at tt, equals that of the bias bench run at those temperatures through signoff's header. All figures are from the schematic at commit 8377864, which adds the capacitor below.

VBE loop slowed by a lighter vnc_ref
   Taking the I_SUB cascodes off vnc_ref also took 100 um2 of gate each off that node, and the VBE loop of iref_gen then came up much later after power-up. In the bias deck the time for vr to reach 0.3 V went from 75 to 222 us at slow and -40 C, and from 57 to 99 us at fast and 85 C, and with ``half`` high from the start the slow run at -40 C still had vr near 0 V at 300 us. A capacitor of 0.5 or 1 pF from vnc_ref to VSS brought every corner back, while 2 pF to VDD did not, so the loop's start leans on vnc_ref being held down during the PTAT kick. With a 1 pF MIM capacitor (Cvnc_ref, 22 x 22 um) from vnc_ref to VSS, vr reaches 0.3 V in 53 to 75 us at tt, slow and fast at -40 and 85 C (commit 8377864, with the capacitor in the subtractor). The capacitor now sits in iref_gen, which makes vnc_ref, so that the loop's start no longer depends on the load that another block puts on that node.

Hold edges shorter than a step at fast and -40 C
   The arbiter alone, with requests of 50 ns edges 100 ns apart (a scratch deck at five corners, not kept), showed that the 200 fF latch does not hold its promise everywhere. Its hold node fell (10 to 90%) in 84 ns at ff, 1.98 V and -40 C, 135 ns at ss and -40 C, 178 ns at tt and 27 C and 182 ns at ff and 85 C, so at the fast corner and -40 C a whole hold edge fits in one 100 ns step. The whole-circuit runs there had no flip, but nothing held them apart from the step. CHR and CHD are now 18 x 18 um (about 660 fF). The hold edge then takes 251 ns at ff and -40 C, 346 ns at tt and -40 C, 411 ns at ss and -40 C, 521 ns at tt and 27 C, 558 ns at ff and 85 C and 770 ns at ss and 85 C, and a grant follows its request by 165 to 453 ns. The regeneration time constant, from the resolution time of request gaps of 10 ps and 0.1 fs, is 0.22 us at ff, 0.38 us at tt and 27 C and 1.81 us at ss and -40 C, so the controller's tie call after 5 cycles (10 us) still spans 5.5 time constants at the slowest corner. A larger capacitor would pass 2 us there, so the hold edge at fast and -40 C cannot grow much further this way.

A 200 ns maximum step, side by side
   With the 660 fF latch, the 200 ns step was run beside the 100 ns one on the schematic with the earlier drawn array, each pair started together with ``signoff sim``. The conversions at tt and 27 C, slow at -40 and 85 C and fast at -40 and 85 C gave the same code and unity code at both steps, with 17 to 18% fewer time points and 8 to 17% less analysis time. Two calibration races at slow had both requests cross within one 100 ns step, and the 200 ns runs placed them 22.5 ns (-40 C) and 19.7 ns (85 C) apart. At 85 C that race went to the other side, although the unity code stayed at 953. The supply runs gave the same codes at every corner. half_ref over its ten samples at tt and at slow read every code and unity code within 1 LSB of the 100 ns run, with 18% fewer time points and 12 to 16% less analysis time, apart from the sample with the false operating point described below, which was wrong at both steps. The ripple runs, which hold most of CI's time, were stopped before they ran. A race placed 19.7 ns apart at one step changed its decision, which the judging rules of this lever (code and unity within 2 LSB, no changed decision in a race decided by more than 10 ns, no late grant) do not allow, so the decks keep 100 ns.

False operating point in a mismatch sample
   half_ref at tt read -7 LSB in mismatch sample 9 once the I_SUB cascode bias and the half-mode tail were in (``signoff sim``, commit 4226cbc and later), with a unity code of 975 and races of 16 to 22 us in place of about 50 us. The initial operating point, taken with VDD at 0 V, had landed on a false solution of res_xhigh_po with the VBE/R node of iref_gen at -22.4 kV, so the VBE loop never ran and I_REF was several times too large for the whole run. The codes still looked plausible, because both ramps took the same wrong current, and the run took 19.7k time points against about 37k for the other samples. Smaller steps kept the false state (50 and 20 ns read -3 and -2 LSB). The whole-circuit decks now start every node at 0 V with the supply (``uic``), which is the true state at t = 0, and the readout fails a run in which the VBE/R node, now saved by every whole-circuit deck, leaves the rails by more than 0.5 V. With ``uic`` the same sample read a unity code of 970 and -1 LSB in 38.2k points, and sample 8 read the same codes as before.

Ripple run too short at slow
   In the clean-clone CI of commit cd6f95e both ripple runs at slow ended at their 4 ms stop with three rippled conversions of four, so the readout failed them. With the slower latch every race waits a little longer for its grant, and at slow the strobes came at 1.632, 2.266, 2.900 and 3.534 ms, which puts the fifth at about 4.17 ms. The ripple deck now runs to 5 ms at most. It still stops 1 us after its fifth strobe, so the other corners take no longer. The same CI failed every ripple run on the readout's new rail check as well, which then judged every saved vector and took the deck's strobe counter (up to 5 V) for a node. The check now reads the VBE/R node only.

One unit size in the array
   The trimmed units of bits 8 to 3 (see the note on the plate wiring of the small bits) held the major steps at tt only, so the array was redrawn with every unit at 6.29 um and the same local wiring (commit 882d029). Every unit's stub runs from its strip to the centre of its band, and every four units of a row share one plate track that runs the whole row to the last trunk, between VSS shields, so each bit carries the same length of track per unit. Bit 5 has two units in each middle row and takes the track on the middle band's centre line, which both rows reach. The first extraction showed three couplings between DAC plates, which count at some code steps and not at others. The top plates of neighbouring rows across a gap coupled bits 9 and 8 by 11.6 fF, and a VSS grid on m4 between all caps took that to 0.36 fF. Across a strip the top plates face each other unshielded, so every strip now pairs a row of C_REF with a row of the DAC: bit 9 is in rows 1, 3, 12 and 14, bit 8 in rows 5 and 10, the middle bits in rows 7 and 8. The plate trunks moved to a 1 um pitch with VSS lines between them. Per unit, bits 9, 8 and 7 then read 15.48, 15.41 and 15.40 fF of wiring, bits 6 and 5 15.73 and 16.43 fF (their bank lines and trunks), and bits 7, 6 and 5 still couple by 1.22, 0.59 and 0.57 fF, where the middle stubs cross the other middle tracks.

   The bank bits of that cut each had one stub plate (m2, 4 by 20 um, under their own VSS sheet) and first-guess MIM sizes. The step bench (``signoff sim signoff/cap_array.toml steps``, commit 882d029, extracted layout) read -0.32, -1.03, -1.68, -1.94, -2.65, -3.09, -3.39, -3.07 and -2.70 LSB at codes 2 to 512 at tt and down to -3.82 LSB at fast. Bits 4 to 0 carried 16 to 24 fF of wiring each, so together they were about 2.8 LSB heavy, and bit 5 carried 0.9 fF more wiring per unit than bit 9.

Bank bits and track lengths trimmed by extraction
   The cap corners move a unit's MIM by about +14% (cap high, slow) and -14% (cap low, fast), and they leave the wiring alone. A bit of k units (k = 2, 1, 1/2, 1/4 and 1/8 for bits 4 to 0) that is matched to k units at tt but carries wiring S instead of k w_u is then off at a cap corner by about 0.14 (k w_u - S) / 12.4 LSB. Here w_u is the array's wiring per unit, 15.4 fF in the extraction plus about 0.6 fF of switch junctions, and 12.4 fF is one LSB at tt.

   Bits 4 and 3 are now two and one array units (6.29 um), and each has a stub plate of m2 under the VSS sheet, 4 um wide per unit, whose length (17.5 and 11.0 um) brings its wiring to 31.1 and 15.7 fF. Their MIM follows the unit's at every corner, so only a wiring error counts, and 8 fF of it would cost 0.1 LSB. Bits 2 to 0 have no stub plate. Their switch, plate line and via stack carry 6.9, 6.2 and 5.6 fF, and their MIM squares (4.445, 2.835 and 1.545 um) are trimmed at tt. The exact solve of both cap corners is not needed for them: with 6 to 7.5 fF of wiring (junctions included) against k w_u of 8, 4 and 2 fF, the formula gives 0.01 to 0.05 LSB each, and a small square has a larger share of perimeter, which moves its MIM further with the cap corner and takes part of that back. The bank keeps its fixed table of positions, with minimum switches and a dummy ring.

   Per unit, bits 6 and 5 carried 0.2 and 0.9 fF more wiring than bit 9, because their trunks and bank lines serve fewer units, and bits 8 and 7 carried 0.07 and 0.2 fF less. Bit 9 set the reference, and each bit's tracks now start at their own x, set from the extraction: bits 9, 8 and 7 start 0.77, 3.85 and 7.3 um before the common start, under the dummy column, and bits 6 and 5 0.3 and 12.2 um after it. A track shortened between the shields loses 0.228 fF/um, and one lengthened past the shields gains about 0.10 fF/um. Bits 9 to 5 now carry 15.18, 15.18, 15.19, 15.15 and 15.09 fF per unit to VSS and the gate lines, and 0.22 fF per unit to C_REF.

   The trim took two passes. A model of the major steps from the extracted netlist (each MIM from the kit's area and perimeter terms at each corner, the wiring, and about 0.3 fF per switch junction, fitted to the first cut's bench) set the first sizes, at commit f2ab069. The bench then read about 0.07 LSB below the model from code 16 up, mostly because bits 3 to 1 were 0.5 to 0.8 fF heavy, so the second pass took each bit's weight from the bench itself (the nine steps and the full scale solved for the ten bit errors), at commit 30f78a0. Two attempts failed on the way. Bits 9 and 8 could not be shortened from the left, because rows 10, 12 and 14 have a unit in column 0 whose via sits 0.6 um from the track's start (the script now stops on a track trimmed past its first unit), so bit 9 became the reference and the lighter bits were lengthened. The first lengthening fell short by half, since a track beyond the shields gains less than half as much per um as one between them.

   The middle bits still couple by 1.22 (bits 7 and 6), 0.59 (6 and 5) and 0.54 fF (7 and 5), where their stubs cross the other middle tracks. At a major step these couplings cancel exactly: codes 2^b and 2^b - 1 both charge the coupling between bit b and each lower bit, and neither charges the couplings among the lower bits. At other codes they move a step by up to about 0.1 LSB (code 223 to 224, 1.13 fF).

   Major-step errors of the extracted layout (``signoff run signoff/cap_array.toml``, commit 30f78a0), in LSB:

   .. list-table::
      :header-rows: 1

      * - code
        - tt
        - slow
        - fast
      * - 2
        - +0.037
        - +0.061
        - +0.019
      * - 4
        - +0.019
        - +0.053
        - -0.024
      * - 8
        - -0.028
        - -0.091
        - +0.025
      * - 16
        - -0.031
        - -0.093
        - +0.019
      * - 32
        - -0.013
        - -0.076
        - +0.037
      * - 64
        - -0.011
        - -0.074
        - +0.038
      * - 128
        - -0.016
        - -0.078
        - +0.031
      * - 256
        - -0.023
        - -0.084
        - +0.022
      * - 512
        - -0.029
        - -0.089
        - +0.016

   The first pass (f2ab069) read -0.19, -0.24 and -0.16 LSB at worst (code 512 at tt, slow and fast).

   C_REF keeps 119 units, and reference_ratio reads 964.4, 963.1 and 965.9 LSB at tt, slow and fast. With 118 units it would read about 956, no nearer to 960. The fixed charge p of the whole ramp_dac node, comparator included (``signoff sim signoff/simtherm.toml cap_array``, commit 30f78a0), reads 6.47, 5.93 and 7.24 LSB at tt, slow and fast, a spread of 1.31 LSB.

   The bank bits are not about the array's centre. They sit 123 to 129 um to its right and within 17 um of it in y, while bits 9 to 5 and C_REF are point-symmetric and see no linear gradient. A linear gradient of 1%/100 um along x makes the bank's 31 LSB heavier or lighter by 0.39 LSB, which moves the steps at codes 32 to 512 by 0.39 LSB and those at codes 2 to 16 by under 0.02 LSB. Along y the same gradient moves no step by more than 0.02 LSB.

Mirror legs below the bias floor
   The bias bench listed the diodes that mirror legs sum into (Mtop_diode, Mbias_n0) and not the legs. Three legs of iref_gen ran below 50 nA at every corner: the half PTAT unit of the I_REF share (two L=8 tops in series, 10.56 nA at slow and -40 C), the PTAT unit of the vnc_ref bias (20.45 nA) and its two VBE/R units (49.85 nA, and 33.3 nA at slow and 85 C). The bench now holds every MOS of ptat_core, iref_gen, the subtractor and the comparator that carries bias current, and a test checks that list against the netlists. On the old circuit it read 10.56 nA at slow and -40 C (``signoff sim`` of bias, commit 6d917dd).

   The share is 3.5 PTAT units for every 4 units of the I_REF diode, and half a unit cannot reach the floor in any leg of its own. We first put seven half units (series pairs) in one leg. A pair carries 0.516 of a unit, not 0.5, so the share came to 3.61 units, and 960 I_SUB/I_REF in the bias bench fell by 15 LSB at slow and -40 C and by 37 LSB at 85 C, a span 3.4% shorter and an LSB near 0.198 C. The sum is now doubled instead: 8 VBE/R units and 7 PTAT units into an 8-unit diode, with an 8-unit half diode, which is exactly 7/8 of a PTAT unit per diode unit, and every copy of vn_ref keeps its current. The old pair gave 3.516 units, so 960 I_SUB/I_REF rose from 525.0 to 529.2 at tt and 27 C, and from 173.5 and 827.1 to 176.1 and 833.8 at slow and -40 and 85 C (a span 0.6% longer). iref_gen now draws 852 nA at tt and 27 C against 642, and the analog core 3.45 uA against 3.24.

   The vnc_ref bias is one leg of three PTAT units (61.3 nA at slow and -40 C). It now rises with temperature where the old mix was flat, and with the four-device stack the I_REF sinks kept 0.101 V at slow and -40 C (0.109 V before), so the stack has a fifth L=8 device, which gives 0.115 V. The bottoms sit deeper in saturation when hot as well, so the I_REF copy that feeds ramp_ref no longer follows the supply as the ramp_dac path does, and line_rejection moved from 0.040, 0.110 and 0.068 LSB to 0.187, 0.122 and 0.284 LSB at tt, slow and fast (limit 0.5).

   Doubling the half diode made the dip of vn_ref larger when half joins the 11 unit gates on vn_half (held at VSS) to it: 135 mV against about 110 mV before. Over 30 mismatch samples at tt and 30 at slow, two runs then landed on the false solution of the res_xhigh_po string during the dip, with the VBE/R node at -14.5 kV, and half read 5.7 and 0.2 times the full current. A MIM capacitor on vn_ref (Cvn_ref) takes the dip to 91 mV at 0.5 pF, and all 60 samples pass. 1 pF also passed, but I_REF then settled up to 66 us later after power-up (176.7 us at slow and -40 C).

   On the schematic at commit 536a5be (``signoff sim`` at tt, slow and fast): the least branch is 61.3 nA at slow and -40 C, as before, in the comparator's follower. The OTA loop keeps 65.9 to 84.0 degrees of phase margin (66.3 to 84.0 before), I_REF settles within 101.0 to 128.4 us in both modes of half (101.0 to 110.2 before), and isub_copy, comparator and cap_array read as before. The mismatch rows read 0.114 and 3.57 LSB at tt and 0.297 and 3.91 LSB at slow over the ten fixed samples (0.105, 3.43, 0.274 and 3.77 before). The samples draw differently once devices are added or removed, and over 30 samples they read 0.118 and 4.15 LSB at tt and 0.311 and 4.58 LSB at slow, against 0.127, 4.39, 0.332 and 4.84 for the old circuit.

   In the clean-clone CI of commit 6705acc every row held where it held before. The ripple shift at fast and 85 C read 2 LSB at two of its eight phases (1 LSB at commit 4723680), so the 1 LSB stretch is missed there. The clean code moved from 838 to 841, and a scratch deck with the bias blocks alone, the same ripple on their supply at fast and 85 C, moved 960 I_SUB/I_REF by 0.36 LSB on average against 0.43 LSB on the old iref_gen, so the larger shift is where the rounding of the two codes falls, not a larger sensitivity.
