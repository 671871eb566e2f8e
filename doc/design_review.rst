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
       every corner. ``make mismatch`` at fast_hot (125 C) gives -1.50 to +1.42 mV at 3 sigma.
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
     - The ``powerdown_current`` row, with the routed sequencer's kit cells at transistor
       level in the deck. It read 6.23 uA at fast_hot until the sequencer moved onto its
       switched rail (BR1), and is met at every corner since (0.36, 0.11 and 1.31 uA on 46ce6ec).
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
     - Block bench ``mixer_phase`` at every corner, and ``make phase`` at typical, whose
       codes peak at +18.4 degrees with 0.4 dB lost at 0 degrees (``doc/results/phase.rst``).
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
     - The logic bench (``make logic``), which releases rst_n 1, 10 and 19 ns after a clock
       edge with en high and holds en low for exactly three cycles between conversions.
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
     - The ``powerdown_current`` row, with the routed sequencer's cells in the deck and the
       clock running. Only the latch and the AND of the gate see the clock, about 0.6 uA at
       fast_hot.
   * - SR2
     - With a fold to quad current ratio near 2, each transconductor carries about the
       quad's current, and a 0.3 V load drop gives a conversion gain near 2.6 (8 dB).
     - serious
     - Each transconductor carries about twice the quad's current.
     - Block bench ``mixer_gain`` at every corner, and the ``transfer_step`` row.

Review of the first cut
-----------------------

The first cut was run whole, read as netlists and waveforms, and run at the crossings of
the specification's ranges and with 30 mismatch samples at slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR1
     - At ss, 1.08 V and -40 C with bcs passives the conversion deck found no initial
       operating point, because the bridges drove every control low at time zero and the
       comparator gates and the DAC output had no DC path.
     - serious
     - The wrapper sends the bits that reset high inverted and the rig restores them, so
       every chain deck starts from the reset state (pd high, code 0 selected). No
       simulator option stands in.
     - ``make crossings``, whose ``ss_fast_passives`` corner is this case.
   * - FR2
     - The code for no tone is 0, so an off-tone that pulled the level down would also
       read 0 and pass.
     - serious
     - The off-tone's shift is read around a -52 dBm in-phase pedestal, and the on-tone
       shift of -60 dBm from no tone is kept.
     - The ``offtone`` bench (``pedestal_code`` and both shifts printed) and its readout
       tests with shifts of both signs.
   * - FR3
     - The offset bench's 30 samples took about 100 of CI's 128 core-minutes, which does
       not fit a 2-core machine.
     - serious
     - At most 2 core-minutes a sample (see PR3), and a table of each bench's measured
       cost.
     - The cost table in the design notes, and the CI time of each landing.
   * - FR4
     - At fast_hot the ramp spanned only about ±1.7 mV at the comparator, and 2 of 30
       samples never tripped down.
     - serious
     - The ramp is sized from the chain gain expected at the run's temperature, so that
       ±3 mV trips both ways after the lag.
     - The CI ``offset`` bench, where each sample prints its gain, lag and resolution, and
       the ``offset_fine`` bench of ``make mismatch``, whose stand-in chain reads planted
       offsets of +2.6 and -3.0 mV.
   * - FR5
     - At slow_cold the offset reached -2.60 to +2.71 mV at 3 sigma, because auto-zero
       ended before the chain had settled from power-down.
     - serious
     - The RF gate-bias replica runs at 40 uA, so vg_rf and the RF gates settle after
       power-down, and the ladder stays bypassed for 24 of the 32 auto-zero cycles. The
       conversion keeps its 87 cycles.
     - ``make mismatch`` at typical, slow_cold and fast_hot, and the ``offset_az`` row.

Review of the remaining plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - Extraction does not merge gate fingers, so the chain grows from 298 to about 546
       MOS and every slot costs more.
     - serious
     - A table of each bench's measured cost on the extracted netlist, faults counted as
       reruns, kept within 180 core-minutes.
     - The cost table in the design notes.
   * - PR2
     - A fault that moves the model and the transistors alike cannot fail the model row.
     - serious
     - The model bench prints both p20 figures, and the circuit fault names the row that
       it really fails.
     - The ``dac_bias_crossed`` fault, a wiring slip in ``eis_core`` that the model's block
       decks cannot see, which fails ``model_p20``.
   * - PR3
     - A shortened offset bench takes the chain gain from unsettled ramp ends and reads
       the offset about 20% low.
     - serious
     - The gain comes from the ladder's slope over the middle of each leg, a trip outside
       its leg gives no figure, and the lag and resolution are printed.
     - The readout tests, with a lagging chain and a trip outside a leg.
   * - PR4
     - The sequencer's kit cells multiply the powerdown deck's cost.
     - serious
     - At most 2 core-minutes a run, averaged over 20 clock cycles, saving only the
       supply.
     - The powerdown deck reads 20 clock cycles after a 0.1 us settle and saves the supply
       and pd. With the sequencer's 198 cells a run costs about 3.2 core-minutes, over the
       budget, which stands in ``signoff/pending``.
   * - PR5
     - p20 was not defined within a code's width.
     - minor
     - p20 is the least input power that reads 20 or more, found to 0.1 dB, in both.
     - The ``model`` bench, and the readout tests of its search.
   * - PR6
     - The flow's cap was in minutes, not core-minutes.
     - minor
     - At most 15 core-minutes with NUM_CORES set.
     - ``make flow`` with NUM_CORES at 2 costs about 2 core-minutes, and the bench finds
       the flow up to date.
   * - PR7
     - A circuit fault in a drawn cell's schematic moves no chain row once the cell is
       extracted.
     - minor
     - Circuit faults go in cells that stay schematic or in ``eis_core``.
     - The ``ibias_switch_polarity`` fault (``eis_bias``, schematic) and the
       ``dac_bias_crossed`` fault (``eis_core``).
   * - PR8
     - A bench that probes an inner net of a drawn cell crashes under a layout fault.
     - minor
     - The drawn front end's benches probe only ports or nets labelled in the top cell
       (fp, fn, tail, g1 and g2 in the mixer, mid_p, mid_n, tail1 and tail2 in the IF
       amplifier).
     - The ``quad_gate_phase`` layout fault of ``signoff/eis_front.toml``, caught by LVS.

Review of the built design
--------------------------

The built design was read from a clean clone's ``.ci/run`` and from single ``signoff sim``
runs of the chain with eis_mixer and eis_ifamp extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - The power-down current read 6.23 uA at fast_hot against 5 uA, 4.4 uA of it the
       leakage of the sequencer's powered cells, so the ibias fault could not be caught.
     - serious
     - The sequencer sits on vdd_seq behind a thick-oxide PMOS header in eis_pgate, with
       always-on isolation at the reset levels and a wake-up delay that holds it in reset
       until the rail has settled.
     - The ``powerdown_current`` row at every corner (0.38, 0.12 and 1.40 uA), the
       ``ibias_switch_polarity`` fault, every chain row run on the switched rail with a
       stand-in load, the project's ``seq_droop`` row, and ``make rail`` with the routed
       cells (sag 2.66 to 3.63%).
   * - BR2
     - A second draw of 30 offset samples at fast_hot gave 3 sigma -1.89 to +1.85 mV.
     - serious
     - The latch's own offset, near 8 mV sigma at fast_hot, took about 0.5 mV behind
       the two auto-zeroed stages there. A directly coupled third gain stage ahead of the
       latch divides it by about 7 more, without trim.
     - ``make mismatch``, two draws at slow_cold and at fast_hot (``doc/results/mismatch.rst``):
       3 sigma within -0.81 to +0.59 mV in all four with the fine readout (commit a97c65d),
       and within -0.94 to +0.91 mV through the CI readout before it.
   * - BR3
     - The pending row on CI's cost quoted a run on a loaded machine.
     - minor
     - The cost is renewed from the last clean-clone run.
     - The CI cost table in the design notes and ``signoff/pending``, from the clean-clone
       runs on b1f46cf and af5043e: 35.7 and 31.0 minutes, 208.4 and 173.9 core-minutes on
       8 cores, the first over 180.
   * - BR4
     - The datasheet had no plots, because ``make plots`` re-ran the model bench at two
       corners and timed out.
     - serious
     - ``make plots`` draws only from committed tables of recorded runs, and the model
       bench's corner runs are recorded once by ``make model``.
     - ``make plots`` (codes against input power at three corners from ``make transfer``,
       code against phase from ``make phase``, the offset histogram from ``make mismatch``)
       and the readers' tests in ``tests/run_tests.py``.

Review of the quadrature plan and the switched rail
---------------------------------------------------

The plan for a quadrature mode was read against the built netlists, the sequencer and the
benches, after the switched rail and the comparator's third gain stage had landed. The
quadrature mode has since been built, and the last column names the runs that cover each
finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - QR1
     - A sign switch on the ladder side, thrown after auto-zero, puts the stored chain offset
       at the comparator twice instead of cancelling it, so a 5 mV chain offset costs 7
       codes. A switch between the DAC and the reference capacitors inverts the decision
       instead, so a sequencer that keeps a bit on cmp reads 63 for a small negative signal.
     - serious
     - An NMOS crossbar between dac and zero and the reference capacitors, thrown only while
       code 0 is selected, with a magnitude bit kept on cmp XOR sign. In power mode its
       straight pair stays in series, sized alike on both sides.
     - The ``quad_signs`` row on the ``quadrature`` bench at every corner (I -14, -17 and
       -12 codes at typical, slow_cold and fast_hot on 89edcb2), the logic bench's
       ``quad_sign_xor`` fault, and the offset row with the crossbar in place.
   * - QR2
     - The mixer lags by 17.4 to 19.3 degrees over the corners, so every quadrature reading
       is about 18 degrees off, and at 45 degrees I and Q differ by 7.5 to 11.4 codes.
     - serious
     - The phase is read against the chain's in-phase axis, atan2(Q, I) plus the typical
       lag, and the datasheet gives the lag at every corner.
     - The ``quad_phase`` row at every corner (-1.97, -1.64 and 0.00 degrees on 89edcb2),
       the lag table of the datasheet, and the sweep of ``make quadrature``
       (``doc/results/quadrature.rst``).
   * - QR3
     - A quadrature measurement costs about 8 core-minutes a slot, and an 8-phase sweep in CI
       would not fit a CI that already spent about 190 core-minutes.
     - serious
     - One quadrature measurement a corner in CI, the sweep as a recorded make target, and a
       cheaper chain slot (smaller isolation, a checked step limit).
     - The CI cost table in the design notes, with eis_pgate cut from 189 to 51 MOS and the
       step limit. The clean-clone run on 46ce6ec took 161.1 core-minutes. The quadrature deck
       costs about 5.3 core-minutes a corner at 0.125 ns, and the CI total with it stands
       in ``signoff/pending`` under ``ci_cost``.
   * - QR4
     - The droop row read a stand-in of two inverters with charges fixed from 23 flops
       (2.32% at fast_hot, where the routed cells sagged 3.63%), so it could not see the
       sequencer grow.
     - serious
     - The ``seq_droop`` row takes its figure from the rail deck, which runs the routed
       cells behind eis_pgate with no analog chain, and the decoupling capacitor is sized
       for the sequencer as routed.
     - The ``seq_droop`` row on the ``rail`` bench at every corner (3.42, 3.03 and 4.20% with 20 pF on 46ce6ec in
       power mode, 3.31, 2.94 and 4.06% on a9bec2d in quadrature mode).
   * - QR5
     - The sequencer's cells are off or cleared for 30 to 72 ns after en, so a mode pin
       that falls right after en is never read, and no error shows.
     - serious
     - An always-on latch in eis_pgate captures mode, transparent while en is low.
     - The logic bench (``make logic``) and the ``quadrature`` bench at every corner, both
       dropping mode 20 ns after en.
   * - RR1
     - Of 90 offset samples at fast_hot, 89 read -0.35, 0 or +0.35 mV, because the readout
       averages two trips, each quantized to one strobe, so the readout's grid and not the
       circuit set the 3 sigma figure.
     - serious
     - ``make mismatch`` reads the mean trip to 0.1 mV with its own readout, while the CI
       offset bench keeps its cost.
     - The readout test of ``make mismatch`` with planted offsets, and its four draws
       (``doc/results/mismatch.rst``). The CI readout's own test stays a listed miss.
   * - RR2
     - signoff starts its runs in the order of the rows, so the offtone deck started 12.8
       minutes into the spec phase behind the offset samples and ended it.
     - serious
     - The locked rows are ordered with the longest benches first, and the chain slot is
       cheaper.
     - The CI cost table in the design notes, with the schedule of the longest runs.
   * - RR3
     - The rail deck stopped 0.5 us after enable, before the search, where trial, row and
       column switch.
     - serious
     - The rail deck runs the routed cells from enable until valid.
     - The ``seq_droop`` row on the ``rail`` bench.
   * - RR4
     - The logic bench wires en straight to the sequencer, so its first clock edge comes
       within 20 ns of en, while on the chip it comes 30 to 72 ns after, and a sequencer
       that reads mode at the pin would pass.
     - serious
     - The logic bench puts eis_pgate's wake-up delay and a model of its mode latch ahead
       of the sequencer and drops mode 20 ns after en.
     - The logic bench (``make logic``), with ready 30, 51 or 72 ns after en and the mode
       pin dropped 20 ns after en in every quadrature case. A sequencer wired to the pin
       fails it. The ``quadrature`` bench drops the pin 20 ns after en at every corner.
   * - RR5
     - With mode low and en high as vdd ramps, the latch can come up in quadrature, and
       code stays 0.
     - serious
     - Datasheet and README ask for en low while vdd ramps.
     - No deck raises en before vdd settles.

The same reading showed that an output held high at a cell's side would forward-bias that
cell's output PMOS into the unpowered well and charge vdd_seq. eis_pgate therefore holds
only low levels, and the three controls that the macro needs high (pd, row0 and col0) leave
the sequencer inverted and are turned back by one inverter each on vdd.
