Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the
plan. Each finding below was shown with a failing case. The test or run that covers it is
named in the last column. Items marked pending stand in ``signoff/pending`` with the part
that will bring them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One resistively loaded PMOS stage of 20 dB needs a 0.72 V load drop at slow_cold,
       which leaves the pair in triode at 1.08 V.
     - serious
     - The IF amplifier is two cascaded stages of about 10 dB with about 0.25 V of drop each.
     - Block bench ``ifamp_gain`` (gain, output range and tail headroom at every corner) and
       the ``transfer_step`` row.
   * - DR2
     - Comparator stages whose auto-zeroed output equals their input keep only 0.38 V of
       drop and reach a gain of 3.4 to 4.8, so the latch term alone breaks the offset row.
     - serious
     - Stages near 0.5 uA a square with about 0.5 V of drop (gain at least 6 at every
       corner) and a StrongARM sized for 5 mV sigma.
     - The ``offset_az`` row, and ``gain1`` and ``gain2`` printed by the ``az_loop`` bench at
       every corner. The 125 C mismatch run is pending.
   * - DR3
     - Reading the preamplifier at codes 0 and 1 leaves out the latch, so a 20 mV latch
       offset would pass.
     - serious
     - The offset is the mean of the latch's own trip points while an in-phase tone ramps
       through zero and back with the DAC at code 0.
     - The ``offset`` bench, and the readout tests with a planted offset of both signs
       through a lagging chain (``tests/run_tests.py``).
   * - DR4
     - In power-down the ibias pin still sank 10 uA and the clock ran, and the figure read
       only the vdd pin.
     - serious
     - The ibias switch opens in power-down, the bench feeds ibias from a PMOS source on
       vdd and counts it, and the sequencer gates its clock ahead of every flop.
     - The ``powerdown_current`` row. The sequencer's cells at transistor level in that deck
       are pending until the flow gives a netlist.
   * - DR5
     - After release a DAC step kicks a 1.9 pF ladder node by about 3 codes, and 1.4 codes
       remain at the strobe.
     - serious
     - At least 13 pF per side on the ladder's last section.
     - ``ladder_drift_mv`` of the ``transfer`` bench (ladder node at every strobe) and the
       ``transfer_step`` row.
   * - DR6
     - The quad's 1/gm against the fold source's drain capacitance puts a pole between 0.4
       and 2 GHz, so up to 6 dB and 45 degrees are lost at 400 MHz.
     - serious
     - The folded-node pole stays above 2 GHz at every corner.
     - Block bench ``mixer_phase`` at every corner. The reference phase sweep is pending.
   * - DR7
     - NMOS switches on nodes near 0.6 V have 0.38 to 0.48 V of drive at 1.08 V.
     - minor
     - Transmission gates or PMOS on every node above about 0.4 V.
     - The ``az_loop`` and ``offset`` benches (``az_loop`` at slow_cold).
   * - DR8
     - Several numbers of the plan were wrong (IF tail margin, gain tolerance, full-scale
       spread, noise budget, CI time).
     - minor
     - Corrected in the plan.
     - The datasheet's tables, and CI time in each closing note.
   * - DR9
     - A 1.6 MHz ladder reaches 2.0 MHz with best-case passives at -40 C.
     - minor
     - 1.5 MHz at typical.
     - Block bench ``lpf_ac`` at every corner.
   * - DR10
     - A 348 ohm rhigh unit is about half head resistance, so the full scale is not set by
       the sheet resistance.
     - minor
     - Units at least 2 um wide, and the full scale set from the simulated chain gain.
     - Block bench ``dac_steps`` at every corner.
   * - DR11
     - An enable pulse shorter than two cycles could leave valid high with an old code, and
       an asynchronous reset release could cut the first auto-zero short.
     - minor
     - Enable low for at least three cycles, and reset released through a synchroniser.
     - The logic bench, pending.
   * - DR12
     - With fold and tail currents in a ratio near 2.5, a 2% mirror error moves the mixer's
       output common mode by about 35 mV.
     - minor
     - Both currents from one mirror tree.
     - Block bench ``ifamp_gain`` driven from the mixer's common mode at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - With en low the clock still toggles the enable synchroniser, the reset synchroniser
       and their clock buffers, and 76 fF switched at 50 MHz and 1.32 V uses the whole
       5 uA. A bench that stops the clock after reset would not see it.
     - serious
     - One latch-based clock gate driven by en and rst_n sits ahead of every flop, and the
       flops are cleared asynchronously while en is low, so only that latch sees the clock.
       The powerdown deck keeps the clock and the reference running.
     - The ``powerdown_current`` row. The gate-level sequencer in that deck is pending.
   * - SR2
     - With a fold to quad current ratio near 2, each transconductor carries about the
       quad's current, and a 0.3 V load drop gives a conversion gain near 2.6 (8 dB).
     - serious
     - Each transconductor carries about twice the quad's current.
     - Block bench ``mixer_gain`` at every corner, and the ``transfer_step`` row.
