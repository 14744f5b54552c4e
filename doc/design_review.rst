Design review
=============

The first table lists the nine findings of the design review of the plan (Design review of the
canary-therm plan, sections 1 to 9) with the test or run of this project that covers each. The
second lists the cases of the second review of the plan that held, in the project's own words.
All runs named here are on the schematic. Where a test is not built yet, the item is on the
pending list of the sign-off, ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - #
     - failing case
     - severity
     - fix in this project
     - test or run
   * - 1
     - nfet_01v8 against pfet_01v8 carries almost no threshold signal
     - blocker
     - three pairs tried; nfet_01v8 against an nfet_01v8_lvt diode kept (design notes, Transfer
       decision); it still misses the volts-per-LSB, curvature and corner gates
     - ``make transfer`` (transfer sweep at tt, ss, ff, sf, fs); sweep bench; convert bench
   * - 2
     - a 7-bit search has no range for process offset
     - blocker
     - 8-bit raw search, static offset input, code = clip(raw - offset, 0, 127)
     - sweep bench prints raw codes and raw_margin at each temperature; transfer sweep prints
       the crossings; at ss, ff, sf and fs the raw code still clips (pending: temp_error)
   * - 3
     - MN2 falls into triode at the low supply
     - blocker
     - MP4 is a pfet_01v8_lvt diode, VSG near 0.6 V, instead of the follower (design notes)
     - headroom operating point not built yet (pending: headroom_check)
   * - 4
     - the supply budget does not close
     - blocker
     - cascoded copy MPB, loop devices at L of at least 1 um, supply row in one run
     - transfer sweep prints the VA - VB change for 1.595 to 2.005 V (0.68 mV at tt, over the
       0.25 mV gate); supply bench at -20 and 100 C
   * - 5
     - the trim residual re-lands at each power-up
     - major
     - each conversion is a straight and a swapped search, raw their rounded mean
     - comp_trim bench (``--step-off`` option applies the searched code plus N); the convert run
       with the trim forced one step off is not built yet (pending: trim_step_off)
   * - 6
     - the slope-spread gate was too loose
     - major
     - the transfer sweep gates the slope at 1.4 % of typical at ss and ff
     - transfer sweep; sweep bench at ss_cold and ff_hot in the sign-off run
   * - 7
     - the code is unknown after reset
     - major
     - en low clears code, raw and valid
     - logic smoke deck ``benches/ctrl_smoke.sp``; the Icarus reset test is not built yet
       (pending: logic_reset)
   * - 8
     - the CI run time exceeds its budget
     - major
     - supply and ripple in single runs, bits as finger devices
     - the whole sign-off run in ``.ci/run``; its time is not recorded yet (pending: ci_time)
   * - 9
     - SAR settling is unbudgeted
     - minor
     - first-cut settling of a 64-code step measured below 1 us at tt (scratch run)
     - single-step transient at ss_cold not built yet (pending: settling_transient)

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
       never see a reset while powered and may hold valid high or an unused state; a slow ramp
       can also finish the trim below 1.62 V. The startup bench hides this, because Icarus is
       alive at 0 V and sees en low until the inverter output rises.
     - not built yet: a transistor power-on reset combined with en, released once VDD can
       support a conversion, and a startup run from arbitrary register states (pending: por)
   * - 2
     - One clock of settling after a 64-code step leaves a few percent of the step, so a
       crossing within about 2 codes below a major code (such as 190.2 below 192) is resolved
       to the major code, in both searches alike. Seven temperatures can miss it.
     - not built yet: a second settling cycle for every bit and a transistor conversion with the
       crossing just below code 192 (pending: settle_two_cycles)
   * - 3
     - With a 1 MHz clock and 10 MHz ripple every decision meets the ripple at the same phase,
       so the ripple bench tests one phase only.
     - not built yet: the ripple's delay stepped through its 100 ns period in at least eight
       steps, reporting the largest mean shift (pending: ripple_phase)
   * - 4
     - VA follows one threshold and VB another, and tt, ss and ff move them together; the
       skewed corners sf and fs can change the slope by several percent and clip the raw code.
     - already handled: the transfer sweep runs sf and fs with the other corners and shows the
       27 C crossing moving by +120 (fs) and -90 (sf) codes; the rows it affects are pending
   * - 5
     - The array's drains sit on the ground-referred stack, so their VDS follows the supply
       while MP4's hardly moves, and the mirror ratio changes by much more than the half LSB
       divided by the conducting units that it may.
     - still open and listed: MP4's drain does not yet track the stack node, and the ratio
       change has no separate budget or run (pending: mirror_ratio_supply)
