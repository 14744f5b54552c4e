Design review
=============

The first table lists the findings of the design reviews of the plan (Design review of the
canary-therm plan, sections 1 to 30) with the fix in this project and the test or run that covers
each. The second lists the cases of the project's own second review. The sign-off rows named here
simulate all five drawn analog blocks from their extracted layout; the make targets name what they
run. Where a test is not built yet, the item is on the
pending list of the sign-off, ``signoff/pending``.

Findings of the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - #
     - failing case
     - severity
     - fix in this project
     - test or run
   * - 1
     - nfet_01v8 against pfet_01v8 carries almost no threshold signal
     - blocker
     - VA from a weak-inversion nfet_01v8 stack, VB from a strong-inversion nfet_01v8 diode of
       MN2's finger; the temperature comes from inversion level (design notes, Transfer decision)
     - ``make transfer`` (study and transistor sweep at tt, ss, ff, sf, fs); sweep bench
   * - 2
     - a 7-bit search has no range for process offset
     - blocker
     - 9-bit raw search in half units (8 bits before the ninth bit), offset input holding the
       part's raw code at 27 C, code from the distance
     - sweep bench prints the raw code at each temperature and its distance from 0 and 511,
       and raw_margin; the transfer sweep prints the raw codes at -20, 27 and 100 C at five
       corners (88 to 406, ``make transfer``, extracted, commit 37a7778)
   * - 3
     - MN2 falls into triode at the low supply
     - blocker
     - nfet_01v8 follower lifts MN2's drain, nfet_01v8 cascode on MN2, deep n-well stack
     - ``make headroom`` (VDS - VDsat of every device at ss, -20 C, 1.595 V): at least 0.100 V
       at codes 0, 256 and 511 with the half unit's steering pair at 0.42/0.2 (commit 37a7778,
       schematic); returnmap, core_zero, core_ramp at three corners (extracted)
   * - 4
     - the supply budget does not close
     - blocker
     - cascodes on every copy, MN2 cascode, copies built alike so VA and VB see equal drains
     - transfer sweep prints the crossing shift for 1.595 to 2.005 V (0.54 to 0.68 code at
       -20 C, commit 91abc5f, schematic); scratch operating points give 0.69 to 0.88 mV of
       VA - VB at -20 C on the blocks of commit 4599ef1, over the 0.5 LSB budget, and three
       attempts are in the design notes (pending: supply_budget); supply bench at -20 and
       100 C (extracted)
   * - 5
     - the trim residual re-lands at each power-up
     - major
     - each conversion is a straight and a swapped search, raw their rounded mean
     - ``make trim_step_off``: the trim forced one step up and down moves the mean code by
       0.500, 0.250 and 0.125 raw code at tt, ss and ff over eight temperatures an eighth of a
       raw code apart, 0.28, 0.14 and 0.07 output LSB (extracted, the nine-bit blocks of commit
       d14e725; 0.62 output LSB at tt at eight bits, commit 3f71da0); the sweep bench prints the
       trim code at each temperature
   * - 6
     - the slope-spread gate was too loose
     - major
     - transfer gates at 1.5 % (ss, ff) and 4 % (sf, fs)
     - transfer study and sweep; sweep bench at ss_cold and ff_hot; sf and fs miss, on the
       schematic and on the model fitted from the extracted core and array alike (pending:
       transfer_sf_fs)
   * - 7
     - the code is unknown after reset
     - major
     - en low clears code, raw and valid
     - logic smoke deck ``benches/ctrl_smoke.sp``; the reset test ``benches/sar_reset.sv``
       (logic_reset: no unknown output in 161 samples from the first clock edge with en low)
   * - 8
     - the CI run time exceeds its budget
     - major
     - see findings 11 and 19
     - the whole sign-off run's CPU time, printed by ``.ci/run``: 44 CPU-minutes on a clean
       clone of commit 3ce997d
   * - 9
     - SAR settling is unbudgeted
     - minor
     - array outside the loop, units never switch off, steering make-before-break
     - ``make settling`` (single trials at ss, -20 C, 1.62 V)
   * - 10
     - the array inside the loop leaves 0.1 mV per LSB
     - blocker
     - steered array outside the loop into MB; 0.94 to 1.05 mV per LSB
     - ``make transfer``; temp_error, supply_code_change, ripple_code_shift at three corners
   * - 11
     - the whole CI run would not land on a 2-core machine
     - blocker
     - default tolerance, one clock a trial, merged bit devices, sweep from the operating point,
       short settle build for the comparator bench
     - ``.ci/run`` prints the run's CPU and wall time; the README records them
   * - 12
     - the preamplifier's gain of 4 forces reltol=1e-4
     - major
     - two-stage nfet-input preamplifier, gain 64 to 81; reltol=1e-4 removed
     - comp_staircase at the default tolerance, held at the three CI corners by the project's
       row comparator_staircase; comparator_offset over 30 samples; noise
   * - 13
     - the core departs from the specification's devices
     - major
     - core in nfet_01v8 and pfet_01v8 with the nfet_01v8 follower and a MIM capacitor on X
     - ``make headroom``; returnmap; ``make settling``
   * - 14
     - the first review's tests are not all built
     - major
     - headroom, settling, trim forced one step off, power-on case and ripple phase built
     - ``make headroom``, ``make settling``, ``make trim_step_off``, ``make power_on`` and
       the phase-stepped ripple bench
   * - 15
     - a correction read in absolute raw acts as a slope error
     - blocker
     - code = correction table of (raw - offset), generated from the typical transfer by
       ``scripts/correction.py``, never refitted
     - ``tests/test_correction.py``; sweep bench reads through the same table at three corners
   * - 16
     - PMOS cascodes do not fit under a 1.3 V stack at ss_cold
     - blocker
     - deep n-well MN1 and MA1 and a = 0.146 bring VA to 1.06 V; unit VSD 0.37 V and cascode
       0.18 V at ss, -20 C, 1.595 V
     - ``make headroom`` (unit and cascode margins at least 0.102 V, commit 4599ef1,
       schematic); transfer sweep supply lines; supply bench
   * - 17
     - MN2's drain follows the supply one for one
     - major
     - nfet_01v8 cascode on MN2 from a ground-referenced diode bias
     - transfer sweep supply lines; returnmap and start-up benches
   * - 18
     - switched array units cannot match, settle and start up together
     - blocker
     - every unit always on, steered by a pfet pair that is also its cascode; unit 0.84/20 at
       1.5 % sigma, drawn as single fingers in a point-symmetric common-centroid plan with
       dummies (``layout/core_array.py``)
     - ``make settling``; ``make mismatch`` (ten fixed-seed samples at tt, each array unit its
       own draw): array part at most 0.38 C, 3 sigma estimated at 0.66 C against the plan's
       0.4 C (pending: array_mismatch); array_bit_error on the extracted array alone, at most
       0.16 % at the three corners (clean-clone run of commit 4599ef1)
   * - 19
     - the CI budget needs shorter simulated time
     - major
     - short conversions (16 clocks, 18 with the ninth bit), sweep temperatures from their
       operating point in parallel, the drawn blocks simulated from a merged extraction, records
       on the real-number model
     - ``.ci/run`` CPU time: 64 CPU-minutes on a clean clone of commit d14e725
   * - 20
     - the supply and ripple rows read raw codes, whose LSB at -20 C is one to two output LSB
     - major
     - both rows read output LSB: the supply row's figure is the largest output-code change that
       the op-point move can cause (finding 28), and the ripple bench's post script reads its
       mean shift through the correction's local slope where the part reads; the ninth bit
       (finding 22)
     - supply and ripple benches in CI at tt, ss_cold and ff_hot (supply_code_change,
       ripple_code_shift); supply_code_change reads 2 LSB at ss_cold and -20 C (pending:
       supply_code_change)
   * - 21
     - I_T follows the supply through MP3's drain
     - major
     - the paths were measured one at a time with ideal stand-ins; MN2's cascode gated from the
       stack and MN2 of nine fingers lower the move by a third, and six recorded attempts over
       two revisions did not reach 0.5 output LSB (design notes, "The crossing against the supply
       in output LSB" and "The supply row in output LSB at ss and -20 C"; pending:
       supply_budget)
     - ``make supply_move``; the supply bench; ``make headroom`` prints the room from VDD to the
       stack against what MP3 and a cascode need
   * - 22
     - the raw step at -20 C is 1.5 C, so 26 to 28 output codes are never reached
     - major
     - a ninth search bit with a half unit: the raw step is 0.72 C at -20 C
     - ``make model_transfer``, an eighth of a degree apart from -20 to 100 C: no code is left
       unreached at tt, ss, ff, sf or fs; ``make transfer`` prints the raw codes at five corners
   * - 23
     - the error rows clip at code 127, so a part that reads high at 100 C is not seen
     - major
     - the sweep, the mismatch run, the batch row and the model's records read the correction
       without clipping and print the clipped figure beside it; a 30-seed population
     - sweep bench (temp_error_c unclipped, temp_error_clipped_c beside it); the project's row
       batch_error (ten fixed-seed samples in CI, each within 3.0 C); ``make mismatch`` over
       seeds 1 to 30; ``make model_transfer`` and ``make model_mismatch``
   * - 24
     - the core's mismatch is set by the devices that set I_T
     - major
     - MN2 and MB as three in series of three 0.5/10 fingers (MN2's VGS sigma 0.80 mV against
       2.48 mV); the stack as two by two 16/1 fingers was tried and dropped (design notes)
     - ``make sensitivity`` (one device at a time at its own VGS sigma, -20, 27 and 100 C);
       ``make mismatch`` (30 seeds); ``make model_mismatch`` draws the core's shift from that
       population; ``make transfer`` at five corners
   * - 25
     - power-down makes every code a first code, and no row checks its value
     - major
     - switches in the start-up and comparator take the analog blocks to zero current while en
       is low; the settle count is 80 cycles, set from the core's restart at ff and 100 C (design
       notes, Restart after power-down and the settle count); the sweep, supply and ripple
       benches run a bench-only build that holds the power-down off
     - restart_code (first raw code after 1 ms of power-down against the code from the operating
       point, at ss_cold and ff_hot, within one raw code), restart_time and power_down_current,
       all from the restart bench, which toggles en twice and drops it once in the middle of a
       conversion; the logic bench checks the power-down's release and runt pulses on en
   * - 26
     - neither way of fixing MP3's drain fits at ss, -20 C and 1.595 V
     - blocker
     - the room is written down on the headroom operating point (0.396 V against 0.452 V for
       MP3 and a cascode); the attempts are recorded, and the items stay pending
     - ``make headroom``; ``make transfer`` at five corners; return map at codes 0 and 255
   * - 27
     - a finer unit at 8 bits cannot give the 0.94 C step and the margins at sf and fs
     - major
     - the ninth bit with a half unit of two 0.84/19.43 fingers in series
     - ``make transfer`` (extracted): raw margins of at least 88 codes from either end at tt, ss,
       ff, sf and fs; array_bit_error (the array alone, bit 0 within 0.45 % of half a unit)
   * - 28
     - a supply figure from one conversion at each supply reports the crossing's place in a code
     - major
     - the row's figure is the largest output-code change that the continuous move, rounded up to
       whole raw codes, can cause through the correction near that end; the whole converter's
       own change is printed beside it
     - the supply bench (``benches/supply.py``) at tt, ss_cold and ff_hot at -20 and 100 C in CI,
       with tests of the reading in ``tests/test_transfer.py``
   * - 29
     - the run-time count leaves out the ninth bit, the restart and the hub's flow
     - major
     - the whole run is timed on a clean clone at every landing, and the README gives CPU-seconds
       per simulated microsecond of the longest benches
     - ``.ci/run``'s printed CPU time, recorded in the README with its commit (3851, 4003 and
       4019 CPU-seconds on clean clones of commits d14e725, 777626c and 4a0f13c, 8 cores)
   * - 30
     - ripple is partly rectified into a shift of the code
     - major
     - MIM plates on STACK and VA in the top take the supply coupling of the drawn core's lines
       off the weak-inversion stack and bring VA's share of a supply step down to VB's (design
       notes, "Ripple rectified through the stack")
     - ripple bench in CI, in output LSB; ``make ripple_frequency`` at 3 and 27 MHz at tt

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - #
     - case
     - state
   * - 1
     - Only en low resets the logic. On silicon en can rise with the supply, so the flip-flops
       never see a reset while powered.
     - the README states an integration requirement (en low while VDD rises), and
       ``make power_on`` shows that with en high from the start no code comes by 108 us; the run
       stops where en falls (pending: power_on_run); the choice is in the design notes
   * - 2
     - One clock of settling after a 64-code step leaves a few percent of the step.
     - changed by the new array: a step moves only VB, which settles in under 0.2 us at tt
       (design notes); ``make settling`` shows it at ss and -20 C
   * - 3
     - With a 1 MHz clock and 10 MHz ripple every decision meets the ripple at the same phase.
     - the ripple bench steps the phase by an eighth of the period from one conversion to the
       next and prints the largest single-phase shift beside the mean
   * - 4
     - The skewed corners sf and fs can change the slope by several percent.
     - measured: +7.88 % (sf) and -6.93 % (fs) in the transfer sweep (``make transfer``,
       extracted, commit 37a7778; pending: transfer_sf_fs)
   * - 5
     - The array's drains follow the supply while MP4's hardly moves.
     - every copy is cascoded from a VDD-referred bias, so the units' drains hold their VSD; the
       crossing moves 0.88 (ff) to 1.37 (ss) half-unit codes at -20 C over 1.595 to 2.005 V
       (``make transfer``, extracted, commit 37a7778)

Notes of the review without a failing case
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - note
     - state
   * - the comparator's input switches must conduct at the inputs' common mode at ss, -20 C
       and at ff, 100 C on the low supply
     - ``make crossings`` runs comp_staircase at ss, -20 C, 1.62 V and at ff, 100 C, 1.62 V,
       each also with R and C at the other corner: no wrong decision at any of them; the project's
       row comparator_staircase holds the same bench at the three CI corners
   * - the preamplifier cannot use pfet_01v8 loads at that common mode
     - the preamplifier's loads are lvt devices (``spice/comparator.sp``); the noise bench
       gives a gain of 64 to 81 at the three corners
   * - the ripple bench's 5 ns edges set the time step of the longest run
     - the top's 18 pF MOS decoupling damps the 1 nH supply feed, which rang on every edge;
       see the design notes and the run time in the README
