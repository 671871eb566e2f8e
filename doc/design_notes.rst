Design notes
============

Each note gives a failure met while building the first cut, its cause and its fix. Figures
are from schematic simulations of the block benches in ``tb/blocks/`` (``make blocks``) at
the corner named, unless a note names another run.

Mixer and bias
--------------

Conversion gain of the planned current ratio
   With the fold current about twice the quad current, each transconductor carried about
   the quad's current and the mixer gave 2.55 V/V (8.1 dB) at typical, in the mixer_gain
   bench run on a quickly sized copy of the mixer at that ratio. The gain is
   (2/pi) gm R, and with R fixed by the 0.3 V load drop it scales with the transconductor
   current over the quad current. Each transconductor now carries about 2.6 times its quad
   output current (160 uA against 61 uA), with 4.98 kohm loads, for 5.28 V/V (14.4 dB).

Mixer mirror error from drain voltage
   The ib_mix diode sat at 0.31 to 0.43 V while the tail sat at 0.19 V, so the tail and
   fold currents came out 14 to 22% low and the output common mode reached 0.63 V. A
   transconductor replica cascode on vg_rf now holds the ib_mix diode and the fold
   reference sink at the tail's drain voltage.

Fold sources and their reference at different drops
   The fold sources' drop moves with vdd (0.27 to 0.7 V) while their reference diode's
   follows its own gate-source voltage, and the output common mode multiplies any fold
   error by about 3.5. A quad replica on vg_lo holds the reference drain at the folded
   node's level, and vg_lo tracks vdd. The common mode is now 0.305 to 0.312 V.

Bias turnaround mirror error
   The mirror from the ibias diode to the PMOS reference was 9% off at fast_hot, because
   its drain swings with vdd. Self-cascoded NMOS pairs fixed it.

Power-down leak through the vg_lo divider
   The vdd-referenced vg_lo string drew about 13 uA in power-down. A PMOS switch at its top
   opens it.

Folded-node pole
   Fold sources at L = 0.5 um put the folded-node pole at 2.6 GHz with little margin. They
   are now L = 0.3 um, which the matched reference drop allows, and the pole is 2.4 to
   2.7 GHz over the corners.

Mixer output pole above 10 MHz
   The quad's output resistance loads the output node, so the first output capacitors gave
   10.4 MHz at fast_hot. About 20% more capacitance gives 6.6 to 8.6 MHz.

IF amplifier and ladder
-----------------------

Bias copy 14% high
   An NMOS 1:1 copy at L = 1 um had its drain 0.3 V above the diode's. Both devices are now
   L = 4 um, and the copy is within 1.5%.

Bypass barely sped up the ladder
   With 115 uA in each stage, the second stage's 4.5 kohm load dominated the ladder, so
   the bypass only took the time constant from 106 to 78 ns, and 0.5% of the offset was
   left at the end of auto-zero at slow_cold. The stages now run at 60 and 170 uA with
   the same gain, which halves the second load, and the ladder's own resistor rose to
   4.5 kohm.

Slow bias start after power-down
   With L = 1 um tails the PMOS bias slewed slowly (10 uA into about 1.7 pF). Tails and
   diode at L = 0.5 um and a wider bypass switch cut the slow_cold residual at the end of
   auto-zero from 1950 to 1000 ppm, for about 2.5% less tail current at slow_cold.

Comparator and DAC
------------------

Stage gain limited by drain-induced barrier lowering
   Auto-zero forces each stage's drain to its gate voltage (0.2 to 0.4 V of drain-source
   voltage), where the output conductance is 10 to 15 uS at 10 uA. Plain rppd loads gave
   a gain of 6.9 at typical and 5.3 at fast_hot. A PMOS bleed now carries 40% of each
   side's current, so the load can be 1.7 times larger at the same drop, and the gains are
   9.7, 7.2 and 12.3 at typical, fast_hot and slow_cold.

Miller capacitance of large input devices
   Input pairs of W 40 um and L 1 um raised the stage gain, but their gate capacitance cut
   the input divider to 0.29 and the interstage coupling to 0.40, for a total gain of 7.6.
   W 20 um and L 0.5 um with 0.4 pF coupling capacitors give a total of 25 at typical.

Auto-zero switches too weak at slow_cold
   A 2 um transmission gate measured 35 to 70 kohm with its node at 0.55 to 0.6 V at 1.08 V
   and -40 C. PMOS-heavy gates (8 um and 4 um PMOS) keep the phase margin at 94 degrees
   or more.

Every decision went one way
   A NAND SR latch loaded the StrongARM's two outputs unequally, and with a small overdrive
   every decision went to the heavier side. Equal inverters on both outputs now feed a NOR
   SR latch.

Output glitch near balance
   Both latch outputs dip to about 0.5 V before one wins, and an inverter with a mid-rail
   threshold let the dip reset the SR latch for about 1 ns. The inverters after the latch
   have a weak PMOS, so their threshold sits low, and no glitch was seen at any corner.

Comparator power-down current
   Each tail leaked about 0.7 uA with the full supply across it at fast_hot. A series
   switch under each tail and under the bleed reference cut the cell's power-down current
   to 0.31 uA.

Loop-gain probe
   Voltage injection alone read a 1.9 GHz crossover instead of 48 MHz, because the 86 kohm
   drain is not a low impedance against the gate capacitance. The az_loop bench uses double
   injection (voltage and current).

Offset after auto-zero
----------------------

Slow gate bias after power-down
   At slow_cold 30 samples of the offset bench gave -2.60 to +2.71 mV at 3 sigma. In the
   worst sample (seed 21, no tone) the ladder moved 1.6 mV after az1 opened, because vg_rf
   and the RF gates settled with a time constant near 96 ns through the 10 uA replica and
   the mixer's rhigh and 1 pF. A replica at 40 uA cut the drift to 0.47 mV, and bypassing
   the ladder for 24 of the 32 auto-zero cycles (16 before) cut it to about 0.02 mV. The
   three corners then read within ±1.75 mV at 3 sigma (schematic, ``make mismatch``).

Lag as long as a ramp leg
   The ladder lags the pin by 140 to 170 ns. In a shortened ramp with a step at release the
   two trips lagged unequally, and a slope taken at the leg's ends read the gain 10 to 50%
   wrong. The tone now leads in from zero for a quarter leg, and the slope is taken over
   the middle half of each leg, moved by the lag found from the two trips.

Slope window too narrow
   A quarter-leg slope window read offsets up to 6% high on the readout's stand-in chain.
   The middle half of the leg reads within 1 to 2%.

Time step and the change of self-mixing
   Against gear at 0.05 ns (typical, seed 3), gear at 0.1 ns read the ladder 0.39 mV high
   after release, gear at 0.125 ns 0.64 mV high and trapezoidal at 0.125 ns 0.25 mV high.
   The offset bench steps trapezoidally at 0.125 ns, which is also cheaper. The 0.25 mV was
   seen on one seed only.

Readout grid set the 3 sigma figure
   The offset bench takes each trip at the strobe after the ladder crosses, and one strobe
   is 0.56 to 0.72 mV at the comparator, so the mean of the two trips sits on a grid of
   about 0.35 mV. Of 90 samples at fast_hot, 89 read -0.35, 0 or +0.35 mV, and the grid
   rather than the circuit set the 3 sigma figure of ``make mismatch``. A plain ramp slow
   enough for 0.1 mV needs legs of about 1 us instead of 0.4 us, because the ladder lags
   the pin by 140 to 170 ns and a trip of ±3 mV must still fall inside its leg.
   ``make mismatch`` now runs the ``offset_fine`` bench. It steps the tone past 3 mV and
   back, holds it just short of zero so that the ladder comes to the middle slowly, and
   sweeps through zero at about 0.15 mV a strobe. Each trip is read from the ladder at the
   strobe that tripped and at the one before, so the lag drops out, and the ladder's level
   with no tone comes from the down leg and the leg after it, which mirror each other.
   Over the first 60 ns of the up and down legs, whose histories differ back to the lead,
   the same mean read 0.06 to 0.13 mV off (nominal runs at the three corners, with a lead
   20 ns longer), while the down leg and the leg after it agreed with a reading late in the
   legs within 0.001 mV.
   All 120 samples at slow_cold and fast_hot then read at a step of 0.15 to 0.19 mV, and
   3 sigma fell from within -0.94 to +0.91 mV to within -0.81 to +0.59 mV on the same seeds
   (``make mismatch`` at commit a97c65d, front end extracted). One sample costs 1.32 to
   1.34 times the CI bench's (133 and 136 s against 101 and 102 s at slow_cold and
   fast_hot without mismatch, each pair run side by side on an idle machine). The CI bench
   keeps its own readout and grid.

Drawn front end
---------------

Figures in this section are from the extracted layouts unless a note says otherwise, each
from ``signoff sim signoff/eis_front.toml BENCH`` at the corner named.

Latch-up spacing in the IF amplifier
   The p+ diffusions inside the n-wells of the second tail and the input pairs sat more
   than 20 um from an n-tie (LU.a). Every well now has an n-tap on both sides.

Notch in the capacitor top plate
   The TopMetal1 tongue from each capacitor's top plate was 0.12 um off the plate edge and
   left a notch under the 1.64 um minimum width (TM1.a). The tongue is now aligned with the
   plate edge.

Folded-node wiring
   The first drawing put the folded-node pole at 1.62 GHz at fast_hot, because fp carried
   38 fF of wiring: its channel bus ran beside tail and every riser crossed it, and fp sat
   on the quad's outer diffusions. fp and fn now sit on the quad units' middle diffusions
   and are strapped on Metal5 above the row, with the fold-source and quad drains joined by
   a Metal2 trunk. That gave 1.97 GHz.

Folded nodes shorted
   fn's Metal5 risers crossed the fp strap, and LVS found the two nets merged. The risers
   now hop over the other strap on Metal4.

Long gate buses
   A 241 um g1 bus beside other buses raised the input network's loss at 400 MHz from 0.58
   to 0.97 dB (both in mixer_phase). The coupling capacitors and gate-bias resistors now sit
   next to the loads and the g1, g2, lop and lon buses are spaced, for 0.81 dB, and the
   fast_hot conversion gain rose from 11.65 to 12.12 dB.

One finger a device in the extracted netlist
   Magic keeps every gate finger as a device, so the drawn cells first had 227 and 90
   devices, and one extracted conversion slot cost 4.5 core-minutes against 3.0 on the
   schematic (both at typical on a loaded machine). The wide devices now use wider fingers, with every mirror and replica group
   kept on one finger size: the transconductors are 16 fingers of 2 um, the quad 4 fingers
   of 4 um, the fold sources 7 fingers of 5 um and the IF tails 6 and 17 copies of their
   diode's one finger. The cells now extract to 146 and 54 devices, and a slot costs about
   2.5 core-minutes (see CI cost below). The mirror ratios fix the tails' finger counts, so
   fewer devices would need larger reference currents.

Folded-node pole under 2 GHz
   Wider fingers alone only lifted the pole to 2.01 GHz at fast_hot, because the drain
   junction and the metal between fingers scale with width rather than finger count. The
   fold sources are now 35 um by 0.25 um, the same W/L as 42 um by 0.3 um with a sixth less
   drain, and the pole reads 2.28, 2.41 and 2.12 GHz at typical, slow_cold and fast_hot.
   The shorter fold sources left the 30-sample offset at typical unchanged (-1.38 to +1.35
   mV at 3 sigma, schematic).

Drain straps off level or off grid
   6 um fold-source fingers put their drain strap above the quad's, and the script refused
   the folded-node trunk. Straps now sit at a fixed 2 um above the active area. 10.625 um
   fingers in the IF amplifier put a strap's centre on a 2.5 nm point and broke the via
   rules, so strap heights are rounded to 10 nm.

Sequencer, flow and power-down
------------------------------

Figures in this section are from ``signoff sim signoff/eisprobe.toml powerdown`` with the
routed sequencer's kit cells at transistor level, eis_mixer and eis_ifamp extracted and the
other cells as schematics, at 125 C and 1.32 V as the row takes them.

Flops unknown from time zero
   A logic testbench that declared rst_n and en low at time zero gave the sequencer's
   asynchronous clear no falling edge that Icarus saw, so every flop stayed unknown until en
   first rose. On the chip the power-on reset holds rst_n low before any input is defined,
   so the testbenches start rst_n and en unknown and drive them low at 1 ns. The RTL did not
   change.

Icarus misreads unknown bits in an array
   ``$isunknown`` on an array element picked by a loop variable always returned 1 in Icarus
   13, which gave 2515 false failures in the first logic run. The bench passes the element
   through a function argument first.

Clock tree ahead of the gate
   The flow's first tree put eight buffers on clk ahead of the clock gate, and they toggled
   through power-down: 18.6 uA at typical. The tree is now built behind the gate only, so clk
   drives just the latch and the AND. Typical fell to 2.76 uA.

Power-down current at fast_hot
   With the tree behind the gate the row read 10.96 uA at fast_hot against 5 uA, and the
   cells alone leaked 9.12 uA at the operating point. A single-cell run at ff, 125 C and
   1.32 V puts a ``sg13g2_dfrbpq_1`` at 100 nA, a ``sg13g2_buf_1`` at 21 nA and a
   ``sg13g2_buf_4`` at 73 nA. The first sequencer had 55 flops and 48 port buffers among its
   317 cells. It was rewritten around one edge counter, with the same ports, cycle for cycle
   the same outputs, and every analog control still from a flop, and its ports are left
   unbuffered. That gives 23 flops in 198 cells and 6.23 uA at fast_hot. An area-oriented
   try on top of that (the search flag taken from the trial, smaller clock buffers, less hold
   margin) came out at 222 cells whose single-cell leakages add up to 4.86 uA, against
   4.71 uA for the 198 cells, so it was dropped without a power-down run. The three attempts and
   what is left are listed below the cost table.

Slow power-down runs
   The first power-down run with the sequencer's 3,750 devices ran past 10 minutes, about
   28 ms a solver step. A 0.25 ns step limit (0.4% off the 0.1 ns figure), a 0.1 us settle
   and the tree behind the gate brought it to 4.3 core-minutes, and the smaller sequencer to
   3.2. Both are over the 2 core-minutes of the budget, which stands in ``signoff/pending``.

Missing build products in the power-down deck
   The deck still includes the rig, whose d_cosim model names the sequencer's Icarus image,
   so it stopped while ``build/seq/eis_seq.vvp`` and ``build/gds`` were missing. ``make
   signoff`` builds both before ``signoff run``.

Stale flow after a change of its settings
   The flow's own make tracks the RTL but not ``flow/config.mk``, so a changed setting
   resumed from stale stages and stopped in clock-tree synthesis on a net that the new
   synthesis had renamed. ``make flow`` now starts afresh when anything in ``flow/`` is newer
   than the last run's log.

Logic bench in quadrature mode
------------------------------

Figures in this section are from ``make logic``, the RTL with the model in Icarus.

Crossbar control named cross
   The sequencer's crossbar control was first called cross, which SystemVerilog reserves
   for covergroups, so Icarus rejected the port list with a syntax error. The control is
   named swap in the RTL, eis_dac, eis_core and eis_pgate.

Quadrature ports left unconnected
   After the quadrature ports were added to the sequencer, the logic bench, the reset test
   and the model's top still instanced it without mode, swap, ref_q, code_i and code_q.
   Icarus leaves an unconnected input floating, so the sequencer could not tell whether
   its conversion was the last, and valid never rose. The logic bench gave 1596 failures,
   the reset test 6 unknown outputs, and the model's top no valid code, so the model bench
   could not find the model's p20. Every instance now connects the new ports, the model
   takes swap and ref_q, and the model's top holds mode at 0 unless it is given +mode=1.

Mode pin set with en
   The first quadrature cases set the mode pin and raised en in the same time step. The
   model of eis_pgate's latch, transparent only while en is low, kept the old level, and
   every quadrature case ran the power mode (1624 failures). The bench now sets the pin 1
   ns ahead of en, and en still rises exactly three cycles after it fell. The latch on the
   chip needs the same order.

swap high in the cycle of valid
   The bench first expected swap low in the cycle where valid rises, which gave 18
   failures. The sequencer clears swap on the edge after the selects return to code 0, so
   the crossbar never switches on the same edge as a select. The bench now expects swap low
   from the next cycle and checks on every edge that swap moves only while code 0 is
   selected before and after it.

Case names shared between modes
   The quadrature case at 180 degrees was first named like the power mode's anti-phase
   case, and the test of the planted sign fault, which sorts the failed cases by mode from
   their names, counted it as a power-mode failure. Every case name is now unique.

Unpacked parameter arrays
   Icarus 13 refuses an unpacked array as a parameter ("sorry: unpacked array parameters
   are not supported yet"), so the three wake-up delays are three named parameters.

Recorded runs
-------------

Gate bias noise counted at baseband
   The first noise estimate froze the quad in one switched state and integrated the whole
   ladder noise from 100 kHz. It read 4.1 mV rms at the ladder at typical (schematic), most
   of it the RF gate bias resistors' noise, which reaches the gates in full below the 8 MHz
   corner of their coupling capacitors. A switching quad moves that noise away from
   baseband. The estimate now takes each source's own spectrum, keeps the sources from the
   quad onwards at baseband and takes the sources ahead of the quad near 400 MHz.

Shorted folded nodes
   A second try took the noise after the quad with the folded nodes shorted to ground and
   read 1.9 mV rms. The short made each quad device a common-gate stage from a grounded
   source, so its flicker noise reached the load in full, where the fold sources' high
   impedance degenerates it. The per-source split above replaced it. The IF amplifier and
   ladder alone, driven from two 5 kohm rppd resistors, give 0.41 mV rms.

Plots named in order
   A noise analysis leaves its own plots, so the ladder noise of the second analysis was not
   where the deck looked, and a vector of another plot can be read only as PLOT.NAME. The
   deck reads the plots by the names that ngspice gives them in order (``ac2``).

Model lag from a small-signal run
   The model bench first took the mixer's lag from an AC run of the folded node against
   rf_in at 400 MHz, 8.8 degrees at typical, while ``make phase`` put the chain's peak at
   +18.4 degrees, so the model's phase curve sat 10 degrees off the transistors. The AC run
   misses the switching quad's own delay against the reference. The mixer deck now adds a
   third 200 ns part with the spur 90 degrees ahead and takes the lag from the quadrature
   output over the in-phase one: 17.8 degrees at typical (``signoff sim
   signoff/eisprobe.toml model --corner typical``, mixer extracted).

Phase readout printed the slot number
   ``echo "phase_code = $&code_$k"`` expanded ``$&code_`` and then ``$k``, so every slot
   printed its own number as its code. The phase decks now print only each slot's phase,
   and the table pairs it with the readout's own ``code`` line.

Peak code off zero phase
   ``make phase`` at typical peaks at +18.4 degrees (fitted), where the architecture
   expected it near 0. The spur's path through the input switch, the coupling capacitor and
   the folded node lags the reference's path to the quad gates by that much at 400 MHz. The
   code at 0 degrees is 40, against 42 at the peak. No change was made to the circuit. The
   datasheet gives the lag, and the model carries it as ``MIXER_LAG_DEG``.

Model
-----

Figures in this section are from the model bench (``signoff sim signoff/eisprobe.toml model
--corner NAME``), with eis_mixer and eis_ifamp extracted in its decks and chain slots.

Icarus top never left reset
   The first conversion top set reset low in its declaration, so the sequencer's
   asynchronous reset saw no falling edge at time zero and every phase stayed unknown.
   The top now asserts reset 1 ns in and releases it at 5 ns, as the rig does.

DAC full scale from an ideal mirror
   ``dac_steps`` feeds the string from its own 4 uA mirror and reads 88.99 mV of full scale
   at typical, while eis_bias gives the string 4.19 uA and 92.27 mV, 0.32 dB more. The
   model's DAC deck feeds the string from eis_bias, as the chain does.

Vectors lost between operating points
   The DAC deck's second ``op`` opens a new plot, so the code 0 level taken in the first
   was out of reach. It is kept in a variable between the two.

Mixer gain read too early
   Halves of 160 ns read the mixer gain 0.04 dB under ``mixer_gain``'s 200 ns, and the
   model's p20 sat 0.2 dB above the chain's. The deck now uses 200 ns halves, as the block
   bench does.

Chain search stepping by 0.1 dB
   The first search stepped 0.1 dB from a seed that read code 20, and the chain, 0.1 to
   0.3 dB more sensitive than that model at typical, took four slots (14.7 core-minutes on
   a loaded machine). Each next level is now the middle of the levels that every code read
   so far allows, with codes taken as proportional to the peak, and the same chain takes
   three slots.

Planted DAC bias fault gave no figure
   With the comparator's third gain stage, the chain under ``dac_bias_crossed`` read code 8
   at the model's -54.9 dBm, and its search did not close within its five slots, so the
   model bench exited without a figure and the fault check counted the row as not moved
   (CI run on commit 1850fc8). The chain search now stops as soon as its readings put
   the chain's p20 more than the specification's 1.5 dB from the model's, and prints the
   least error that they allow: with the patch, code 19 at -47.5 dBm after code 8 at -54.9
   dBm gives 7.5 dB after two slots (``signoff sim signoff/eisprobe.toml model --corner
   typical`` on a patched copy, front end extracted). A search that spends its slots with
   its readings still within 1.5 dB of the model gives no figure, as before.

CI cost
-------

With the quadrature mode the clean-clone run of ``.ci/run`` on commit e39cc0b took 60.1
minutes and 301.4 core-minutes (18004 s user, 76 s system) with SIGNOFF PASS for both
configurations. The spec phase took 2948 s and the fault phase 479 s. Its costs and
schedule, one ngspice thread a run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Start and end in its phase, minutes
   * - rail, quadrature mode until valid, 0.2 ns
     - 3
     - 81.3
     - 20.2 to 49.1
   * - offset (30 samples)
     - 30
     - 76.9
     - 2.6 a sample
   * - model (block decks and three slots)
     - 1
     - 23.5 (its decks' sum)
     - 0.0 to 11.7
   * - faint (two slots)
     - 3
     - 21.5
     - 0.0 to 14.5
   * - transfer (five slots, 0.1 ns)
     - 1
     - 20.9
     - 0.0 to 20.9
   * - conversion (two slots)
     - 3
     - 20.6
     - 0.0 to 7.0
   * - quadrature (one slot, 0.125 ns)
     - 3
     - 20.1
     - 23.2 to 30.1 (fast_hot)
   * - offtone (four slots)
     - 1
     - 14.7
     - 0.0 to 14.7
   * - powerdown
     - 3
     - 10.2
     -
   * - ``dac_bias_crossed`` fault (model again)
     - 1
     - 15.9 (its decks' sum)
     - 0.0 to 8.0
   * - ``ibias_switch_polarity`` fault (powerdown again)
     - 3
     - 10.5
     - 0.0 to 6.7

Every bench that also ran on 46ce6ec cost about 40% more here (the offset samples 2.6
against 1.8 core-minutes each). Two offset samples at typical, run on one thread each while
only the rail runs were left, took 130 s a sample with the DAC before the sign crossbar and
134 s with it, so the crossbar's four switches are not the cause. The quadrature rail deck
sets the spec phase's length, because its row is the project's own and starts only once
every locked run has started. The table below is the run on 46ce6ec, before the
quadrature mode.

The table gives each bench's cost in the clean-clone run of ``.ci/run`` on commit 46ce6ec
(30.7 minutes on 8 cores, 9620 s user and 48 s system, so 161.1 core-minutes), which gave
SIGNOFF PASS for both configurations. Every chain row runs with eis_mixer and eis_ifamp
extracted, eis_pgate holds 51 MOS, and the chain decks other than transfer step at most
0.125 ns. A run's cost is the time from its deck to the end of its log, one ngspice thread
each. A fault reruns its row at every corner of that row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Start and end in its phase, minutes
   * - transfer (five slots, 0.1 ns)
     - 1
     - 14.3
     - 0.0 to 14.3
   * - offtone (four slots)
     - 1
     - 9.9
     - 0.0 to 9.9
   * - model (block decks and three slots)
     - 1
     - 8.4
     - 0.0 to 8.4
   * - conversion (two slots)
     - 3
     - 15.2
     - 0.0 to 5.2
   * - faint (two slots)
     - 3
     - 15.1
     - 0.0 to 5.2
   * - offset (30 samples)
     - 30
     - 53.7
     - 1.8 a sample
   * - powerdown, with the sequencer's cells
     - 3
     - 5.9
     -
   * - rail, routed cells from ready until valid
     - 3
     - 23.5
     - 14.3 to 22.8
   * - ``ibias_switch_polarity`` fault (powerdown again)
     - 3
     - 5.8
     - 0.0 to 3.9
   * - ``dac_bias_crossed`` fault (model again, two slots)
     - 1
     - 5.6
     - 0.0 to 5.6
   * - az_loop, flow, logic and the logic fault
     - 6
     - under 0.2
     -
   * - rtl, flow, drawn front end (DRC, LVS, extraction, two decks, its fault), tests
     -
     - about 3, the rest of the total
     -

The spec phase took 1366 s (22.8 minutes) and the fault phase 335 s (5.6 minutes). A chain
slot now costs 2.5 to 2.9 core-minutes, against 4.5 to 5.1 on b1f46cf with 189 MOS in
eis_pgate and a 0.1 ns step. The rail row is the project's own, so its three runs start
only once the locked rows have started, 14.3 minutes in, and their 7.6 minutes each set the
end of the spec phase, which is over the 18 minutes aimed at. Without them the phase would
have ended near 15 minutes. The total is 1.1 core-minutes and 0.7 minutes over the 160
core-minutes and 30 minutes aimed at, and ``ci_cost`` stands in ``signoff/pending``.

Longest benches first
   ``signoff run`` starts its runs in the order of the rows, and the locked rows now start
   with the transfer, offtone and model benches. On b1f46cf those three and five of the six
   conversion and faint decks took the eight cores at once, and the five-slot transfer deck
   (1403 s) set the spec phase's length of 1488 s, against 1961 s on e0dd7cc with the
   earlier order. The whole run took 35.7 minutes against 40.2. The fault phase (505 s)
   starts only once the spec phase has ended, and the DAC bias fault's block decks and two
   slots run one after another, so the run stays over the 30 minutes that CI aims at.

Cost of the isolation gates in every slot
   The design review estimated that the switched rail adds about 3% to a chain slot. One
   slot at -54.9 dBm at typical (front end extracted, the other cells schematic) cost 339 s
   of CPU with eis_pgate and 229 s with eis_pgate replaced by 1 ohm links, both run side by
   side on a machine with seven other ngspice runs. Over the first 0.6 us the two took the
   same number of Newton iterations (29370 and 29747), and the matrix load time rose from
   74.9 s to 96.9 s: the cost follows the device count, and eis_pgate's 189 transistors are
   30% of the chain's 626. Of those 189, 174 are in the 29 isolation gates of six
   transistors each. Isolating with single-stage gates from the sequencer's inverted outputs (a NOR with iso for the controls held low, a
   NAND with ready for those held high) would take 116 transistors instead of 174; it needs
   inverted ports on the routed sequencer, and is not built.

Truncation tolerance lowered for the sequencer
   Every chain deck logs "Reducing trtol to 1 for xspice 'A' devices": with the d_cosim
   sequencer present, ngspice lowers the truncation tolerance from SPICE's default of 7 to
   1, and the steps shrink under the 0.1 ns limit. Over the first 0.6 us of a slot at
   typical, ``set xtrtol = 7`` took 7316 time points against 9473 and 78 s of CPU against
   109 s; over the whole slot 293 s against 339 s, with the same code (8, under the planted
   DAC bias fault), valid time (1.777 us) and supply current (1.012 mW against 1.012 mW).
   The conversion deck at slow_cold and fast_hot then read 23 and 33, and 17 and 24, valid
   after 1.777 and 1.757 us and a rail sag of 2.05% and 2.31%, as the clean-clone CI run on
   a40ef22 did with the lowered tolerance (``signoff sim signoff/eisprobe.toml conversion
   --corner slow_cold,fast_hot``, front end extracted). The chain decks now keep 7.

Step limit of the chain decks
   Every chain deck was run at 0.1 ns and at 0.125 ns on f1a8f2b, in two clones side by
   side with two runs each, with eis_mixer and eis_ifamp extracted and the other cells as
   schematics (``signoff sim signoff/eisprobe.toml conversion faint --corner
   typical,slow_cold,fast_hot`` and ``signoff sim signoff/eisprobe.toml transfer offtone
   model --corner typical``, each deck at the corners of its rows). A deck takes 0.125 ns
   only where it read the same codes, valid within the same clock edge and supply power
   within 0.5% at every corner. The valid times agreed within 0.1 ns and the power within
   0.02% everywhere. The transfer deck read -49 dBm as 39 at 0.125 ns against 40 at 0.1 ns,
   so it keeps 0.1 ns. The earlier comparison on 268c80b, with the larger isolation, had
   read the conversion deck alike at both steps.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Corner
        - Codes at 0.1 ns
        - Codes at 0.125 ns
        - Wall time, s (0.1 / 0.125 ns)
        - Step taken
      * - conversion
        - typical
        - 20, 28
        - 20, 28
        - 348 / 307
        - 0.125 ns
      * - conversion
        - slow_cold
        - 23, 33
        - 23, 33
        - 343 / 308
        - 0.125 ns
      * - conversion
        - fast_hot
        - 17, 24
        - 17, 24
        - 381 / 327
        - 0.125 ns
      * - faint
        - typical
        - 6, 8
        - 6, 8
        - 378 / 311
        - 0.125 ns
      * - faint
        - slow_cold
        - 7, 10
        - 7, 10
        - 346 / 327
        - 0.125 ns
      * - faint
        - fast_hot
        - 5, 7
        - 5, 7
        - 365 / 336
        - 0.125 ns
      * - transfer
        - typical
        - 14, 20, 28, 40, 56
        - 14, 20, 28, 39, 56
        - 896 / 791
        - 0.1 ns
      * - offtone
        - typical
        - 0, 11, 28, 27
        - 0, 11, 28, 27
        - 725 / 645
        - 0.125 ns
      * - model (chain search)
        - typical
        - 20, 19, 20
        - 20, 19, 20
        - 626 / 526
        - 0.125 ns
      * - quadrature (I, Q)
        - typical
        - -14, 15
        - -14, 15
        - 357 / 312
        - 0.125 ns
      * - quadrature (I, Q)
        - slow_cold
        - -17, 18
        - -17, 18
        - 352 / 317
        - 0.125 ns
      * - quadrature (I, Q)
        - fast_hot
        - -12, 12
        - -12, 12
        - 365 / 321
        - 0.125 ns

   Over all runs the CPU time fell from 4295 s to 3761 s (12%), and the model bench's own
   count from 10.40 to 8.74 core-minutes. The phase decks of ``make phase`` keep 0.1 ns, as
   their recorded table was made.

   The quadrature rows were compared later, on 89edcb2 with the same netlists, all six runs
   side by side two at a time (``signoff sim`` of the quadrature deck at both steps, every
   corner). Quadrature valid agreed within 0.02 ns (3.497, 3.497 and 3.477 us) and the power
   within 0.01% (1.097, 0.887 and 1.326 mW), so the deck takes 0.125 ns. No step failed the
   comparison.

Step limit of the rail deck
   The quadrature rail deck at 0.2 ns costs about three times what the power-mode deck
   did, because it runs 3.5 us instead of 1.8 us with a fifth more cells. Coarser limits
   were tried on commit 2771713 with the 274 routed cells, each run on one thread beside
   other ngspice runs (``signoff sim signoff/eisprobe.toml rail`` for the full runs, copies
   of its deck with another limit for the others). Over the first 0.6 us at typical, 0.5 ns
   took 3134 time points and 209 s of CPU against 4715 and 259 s at 0.2 ns, with the same
   sag (28.33 mV) and 1.8% less mean current, because most steps fall at the clock edges
   whatever the limit.

   .. list-table::
      :header-rows: 1

      * - Limit and options
        - Corner
        - Result
        - CPU
      * - 0.2 ns, gear
        - typical, slow_cold, fast_hot
        - full run, figures in the rail table above
        - 21.3 to 24.2 minutes
      * - 0.3 ns, gear
        - slow_cold, fast_hot
        - passes the wake-up (run to 0.15 us only)
        - 0.8 minutes each
      * - 0.4 ns, gear
        - typical
        - time step too small 6.7 ns after en
        -
      * - 0.5 ns, gear
        - typical
        - passes the first 0.6 us, sag as at 0.2 ns
        - 3.5 minutes
      * - 0.5 ns, gear
        - slow_cold, fast_hot
        - time step too small 13.9 and 3.7 ns after en
        -
      * - 0.5 ns, gear, a pulse source pacing the steps at 0.2 ns through the wake-up
        - fast_hot
        - time step too small 3.7 to 3.9 ns after en
        -
      * - 0.5 ns, gear, mode pin low
        - fast_hot
        - time step too small 3.7 ns after en
        -
      * - 0.5 ns, gear, reltol 2e-3 or trtol 20
        - typical
        - time step too small 6.4 ns after en
        -
      * - 0.7 ns, gear
        - typical
        - time step too small 6.0 ns after en
        -
      * - 1 ns, gear, with the comparator or a plain source on cmp
        - typical
        - time step too small 6.1 ns after en
        -
      * - 1 ns, gear, reltol 1e-4
        - typical
        - time step too small 36.8 ns after en, as ready rises
        -
      * - 1 ns, trapezoidal
        - typical
        - time step too small 6.1 ns after en
        -

   itl4 100 and a run without KLU stopped at 1 ns like the others. The deck keeps 0.2 ns,
   and a corner costs over 20 core-minutes against the 8 aimed at. A limit that passes the
   wake-up is a matter of luck with this netlist, so none is taken without a full run at
   every corner.

Looser absolute tolerances, tried and not taken
   vntol 10 uV and abstol 0.1 nA in the chain's options, against the defaults, left the
   conversion deck's CPU time at typical and fast_hot unchanged (605 s against 609 s, the
   two runs side by side on af91bd9 at 0.125 ns) with the same codes, so the defaults stay.

Time-outs on a shared machine
   A clean-clone run on 04afacf shared the 8 cores with a four-job ``make mismatch``. A
   conversion slot took about 9 minutes instead of about 3, and the five-slot transfer and
   the four-slot offtone deck passed their 40 and 30 minute time-outs, so signoff gave no
   figure for their rows. The time-outs are now 60 and 45 minutes, and CI was run again with
   the machine otherwise idle.

Attempts on the power-down row
------------------------------

The row ``powerdown_current`` asks at most 5 uA at 125 C and 1.32 V at every corner, with
the routed sequencer's kit cells in the deck. Each attempt below is a run of ``signoff sim
signoff/eisprobe.toml powerdown`` (eis_mixer and eis_ifamp extracted, the other cells and
the kit cells as schematics).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sequencer
     - typical
     - slow_cold
     - fast_hot
   * - 1
     - first RTL, 317 cells, clock tree of the stock flow
     - 18.6 uA
     - not run
     - not run
   * - 2
     - first RTL, 317 cells (55 flops), tree behind the clock gate
     - 2.76 uA
     - 0.98 uA
     - 10.96 uA
   * - 3
     - one edge counter, 198 cells (23 flops), ports unbuffered
     - 1.79 uA
     - 0.81 uA
     - 6.23 uA
   * - 4
     - the same cells on vdd_seq behind eis_pgate, switched off while en is low
     - 0.37 uA
     - 0.12 uA
     - 1.37 uA

At fast_hot the third attempt split into about 1.2 uA for eis_core, 0.6 uA for the clock
that still reached the gate's latch and AND, and about 4.4 uA of cell leakage, of which the
23 flops took 2.3 uA. No sizing of the macro or the logic removes cell leakage while the
cells stay powered, so the fourth attempt puts the sequencer on its own switched rail, as
described in the next section. It meets the row at every corner.

Switched rail of the sequencer
------------------------------

``spice/eis_pgate.spice`` holds the header, its decoupling capacitor, the wake-up delay, the
clock gate, the mode latch and the isolation, all on vdd, in 78 MOS. The routed cells sit on vdd_seq. Every
sequencer output rests low in reset, and while ready is low one NMOS holds each of them
low. pd_n, row0_n and col0_n are turned back by one inverter each, so the macro sees pd,
row0 and col0 high. While en is low the header is off and clk reaches only one NAND. When en rises the header turns on, and ready
follows after an RC delay. ready is the sequencer's enable, so its flops stay cleared and
its own synchroniser starts the conversion from reset. When en falls the delay's capacitor
is emptied within a few nanoseconds, so the isolation closes long before the rail decays.

Header device
   Off-leakage at ff, 125 C and 1.32 V, and on-resistance at ss, -40 C and 1.08 V, were
   measured on single devices: sg13_lv_pmos at 0.13 um leaks 12 nA/um at 2.7 kohm um, at
   0.5 um 1.2 nA/um at 7.8 kohm um, and sg13_hv_pmos at 0.45 um 0.08 nA/um at 29 kohm um.
   The thick-oxide device gives four times less leakage at the same resistance, so the
   header is 400 um of it (72 ohm). Note that the thin NMOS leaks more at longer channels
   (13 nA/um at 0.13 um, 85 nA/um at 0.5 um at ff and 125 C), so the always-on NMOS stay at
   minimum length and only the PMOS are made longer.

Rail load and droop
   A transistor run of the routed cells on an ideal 1.08 V rail at ss and -40 C drew 40 uA
   on average, 2 mA at peak, and 0.30 to 0.48 pC in each half cycle. The decoupling
   capacitor carries the edge charge that the header cannot follow. The rail deck (bench
   ``rail``, judged by the ``seq_droop`` row) runs the routed kit cells behind eis_pgate,
   both as schematics, in quadrature mode from en until the quadrature valid. The mode pin
   is high ahead of en and falls 20 ns after it. An ideal comparator puts the signal at
   +42.5 codes in the first conversion and -21.5 codes in the second, so I reads +42 and Q
   reads -21, and the trial selects, swap and ref_q all switch. No two searches can select
   all seven rows, so row1, row7, col1 and col7 stay low. Every output carries 20 fF. The
   sag is the worst drop of vdd_seq below vdd from ready's rise, when the flops leave reset,
   until valid. ``signoff sim signoff/eisprobe.toml rail`` at each corner, with 274 routed
   cells and a 0.2 ns step limit (``doc/results/rail.rst``), gives the figures below. The
   typical and slow_cold runs are of commit a9bec2d. The fast_hot run is of 2771713 with
   the limit set to 0.2 ns and the run 40 ns longer, which is the same deck but for its
   comments. The CPU times were taken with other ngspice runs on the machine.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow_cold
        - fast_hot
      * - rail within 2% of vdd after en, ns
        - 11.2
        - 21.0
        - 8.0
      * - ready after en, ns
        - 37.5
        - 54.3
        - 27.7
      * - valid after en, us
        - 3.481
        - 3.501
        - 3.480
      * - codes of I and Q
        - +42, -21
        - +42, -21
        - +42, -21
      * - sag from ready until valid, 20 pF, %
        - 3.31
        - 2.94
        - 4.06
      * - mean current from ready until valid, uA
        - 66.6
        - 57.5
        - 88.1
      * - CPU time, minutes
        - 22.3
        - 23.7
        - 21.3

   In power mode, with the earlier 227 cells, the same capacitor sagged by 3.42, 3.03 and
   4.20% (``make rail`` at commit 0e79bcf). The quadrature sequencer draws more mean
   current (88.1 against 65.5 uA at fast_hot), but its worst sag is lower, so the
   capacitor stays at 20 pF with 0.9 points of margin at fast_hot. d_cosim draws nothing
   from a rail, so the chain decks still load vdd_seq with two inverters that draw the
   cells' charge in each half cycle, and the conversion deck still prints their sag. The
   stand-in reads lower than the cells (2.32% against 3.63% at fast_hot in the first rail
   deck) and no longer sets the row.

Sag over the whole conversion
   The first rail deck ran 0.5 us and took the sag from pd's fall, so it saw only the
   first 20 cycles of auto-zero (3.63% at fast_hot with 10 pF). Run until valid, the same
   capacitor let the rail sag by 5.93% at fast_hot, over the 5% row. The worst edge is the
   one where the cycle counter carries from 63 to 64, 1.36 us after en in the settle phase,
   because seven count flops and their decode switch together. At fast_hot 15 pF
   (100 um square) gave 4.93% and 20 pF 4.21% (``signoff sim signoff/eisprobe.toml rail
   --corner fast_hot``, schematic), in the rail deck as it stood before the time-step fix
   below. The sag falls only about as the root of the capacitance, because
   the header refills the rail while the edge is still drawing. The capacitor is now
   20 pF (115.5 um square), which left 0.8 points at fast_hot in power mode for the rail's
   wiring in the routed block, which no schematic deck sees.

Time step too small in the rail deck
   Driven through the rig's 100 ohm, the clock pin stopped the rail deck at slow_cold 0.70 us
   after en with a time step too small. A comparator built from a trial node of its own,
   with a steeper decision, stopped it at typical 1.76 us after en. The deck now drives clk,
   rst_n and en straight from their sources. The comparator is a behavioural current into
   10 kohm and 100 fF, so no source forces cmp. Every step limit above 0.2 ns stopped the
   quadrature deck at one corner or another between 3.7 and 37 ns after en, while the rail
   wakes up or ready rises, and ngspice named cmp or vdd_seq. With cmp held by a plain source the 1 ns run
   stopped at the same time, so the stall comes from the wake-up and not from the
   comparator. The deck keeps 0.2 ns. The limits tried are listed in the next section.

Bridges scaled by the rail
   A first rig scaled each d_cosim output by v(vdd_seq) in a behavioural source, so a sagging
   rail would reach the isolation gates. At slow_cold the transient stopped with a time step
   too small at the first count edge, where a scaled output fell from 1.07 V to 0 within one
   step. The bridges now swing to vdd as before, and the sag is judged by the droop row on
   the rail deck with the real cells.

Slot length
   The wake-up adds about 40 ns to enable-to-valid (1.737 to 1.777 us at typical), which
   moved valid past the readout's fixed reading time of 1.79 us into the slot at the slower
   corners. The slot is now 1.9 us and the readout reads 50 ns before the slot ends.

Power-down split
   With the quadrature mode's eis_pgate (78 MOS, a 12 MOS mode latch and 16 more holds)
   the powerdown deck reads 0.365, 0.116 and 1.343 uA at typical, slow_cold and fast_hot
   (``signoff sim signoff/eisprobe.toml powerdown`` at each corner on commit 2771713, front
   end extracted, sequencer's kit cells, each run about 2.6 core-minutes). A copy of the
   fast_hot run with separate sources for eis_core, the header, the clock gate, the mode
   latch and the rest of eis_pgate, run once with clk running and once with it stopped,
   splits it as follows:

   .. list-table::
      :header-rows: 1

      * - Part
        - uA
      * - eis_core, with the bias generator's output
        - 1.199
      * - header's leakage into the unpowered cells (vdd_seq rests at 1.6 mV)
        - 0.031
      * - clock gate's input, 0.006 of it with clk stopped
        - 0.015
      * - mode latch
        - 0.007
      * - isolation, wake-up delay and enable inverter
        - 0.090
      * - total
        - 1.343

   The split at commit 0e79bcf, before the quadrature mode, gave 1.248 uA for eis_core and
   0.020 uA for the isolation, the wake-up delay and the enable inverter, of 1.315 uA. The
   isolation's single NMOS holds had taken that last part from 0.11 to 0.02 uA. Its rise to
   0.090 uA with 16 more holds has not been split further. The total stays well inside the
   plan's budget of 2.7 uA.

Quadrature mode
---------------

The quadrature deck (``tb/quadrature.sp``, bench ``quadrature``) runs one slot of 3.62 us at
every corner with a -55 dBm spur at 152.81 degrees, which is 135 degrees plus the mixer's
lag at typical, so I is negative and Q positive. The mode pin is high from the start of the
slot until 20 ns after en and low for the rest of it, so a reading in mode 1 shows that
eis_pgate's latch holds the mode. The reference sources follow ref_q as it leaves the
sequencer's bridge: both sides advance by a quarter turn while ref_q is high, with its own
100 ps edge. The slot length is the chain's ``slot`` parameter, which ``.csparam`` hands to
the readout, and the power-mode decks keep 1.9 us. The readout reads code_i and code_q 50 ns
before the slot ends, and gives no figure for a slot whose valid did not rise or whose code
bits were not at a rail.

At 0.125 ns the deck gives these figures (``signoff sim build/step/step.toml quadrature
quadrature_step`` on 89edcb2, eis_mixer and eis_ifamp extracted, the other cells as
schematics). Each row's limit is met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - code_i, code_q
     - -14, 15
     - -17, 18
     - -12, 12
     -
   * - sign errors
     - 0
     - 0
     - 0
     - 0
   * - abs(abs(I) - abs(Q)), codes
     - 1
     - 1
     - 0
     - at most 2
   * - phase error, degrees
     - -1.97
     - -1.64
     - 0.00
     - within 10
   * - quadrature valid after en, us
     - 3.497
     - 3.497
     - 3.477
     - at most 4
   * - power from en until valid, mW
     - 1.097
     - 0.887
     - 1.326
     -
   * - CPU time, s
     - 312
     - 317
     - 321
     - 360

The power-mode decks read exactly as before the new rig: on 4012399 with the split d_cosim
ports, the conversion deck at typical read codes 20 and 28, valid after 1.77731 and 1.77728
us and 1.05846 and 1.04246 mW with the old reference sources and the same with the new
ones (``signoff sim signoff/eisprobe.toml conversion --corner typical``, extracted front
end).

``make quadrature RECORD_JOBS=3`` on 89edcb2 (``doc/results/quadrature.rst``, extracted
front end) swept a -49 dBm spur from 0 to 315 degrees at each corner. With each corner's
own lag every phase reads within 1.8 degrees at typical, 0.7 at slow_cold and 1.0 at
fast_hot, and within 2.2 degrees everywhere with the typical lag. Every sign is right, and
sqrt(I^2 + Q^2) lies 0.9 to 4.0 codes above the power mode's code (39, 46 and 34). A
three-measurement deck cost 15.3 to 16.4 core-minutes and a power-mode slot about 3.

Chain decks hung at the first output
   On 4012399 every chain deck ran without end: ngspice spent all its time in the Icarus
   shim's ``step``, waiting for an output change that it could not unpack. The shim moves
   one 32-bit word a port, and the sequencer's outputs had grown to one 45-bit port. The
   d_cosim wrapper now sends them in two ports of 24 and 21 bits, which d_cosim joins in
   the same order, so the decks' bridges are unchanged.

Readout names made from two variables
   A first readout named the sign bit ``bit_i$k6``, which ngspice expands as the variable
   ``k6`` and fails. The sign bit is now read in the same loop as the magnitude bits, under
   ``bit_i$k$b``.

Mixer lag at the extreme corners
   The sweep's table takes the lag of each corner from the model bench (``make model`` on
   268c80b): 19.31 degrees at slow_cold and 17.40 at fast_hot, with 17.81 at typical. The
   sweep bears this out, because with 17.81 the slow_cold phases read 1.0 to 2.2 degrees
   low, and with 19.31 within 0.7. The rows read every corner against 17.81, so the lag's
   spread of 1.9 degrees falls inside the phase row.

Testbenches
-----------

Icarus cannot be restarted
   A deck that ran two conversions as two analyses (alterparam, reset, run) lost the
   sequencer in the second one: d_cosim reported 0 inputs and 0 outputs from Icarus. The
   conversions of a bench now share one transient, one slot of 1.84 us each, with enable
   low for three cycles between them and the tone level stepped while enable is low.

Behavioural sources take only literal PWL points
   A B-source PWL of parameters is refused. Each tone's level is a PWL voltage source of
   parameters, which the B-source multiplies by the carrier.

Differential vectors in measures
   ``meas find v(a,b)`` and ``par()`` fail in a control block. The ladder's two nodes are
   measured apart and subtracted.

Accuracy of the transient
   One -55 dBm conversion at typical, run alone from the conversion deck with the first
   cut of the comparator, took 6.5 minutes at reltol 1e-4. At reltol 1e-3 with KLU it took
   3.1 minutes and read the same code (19), so the whole-chain decks run at reltol 1e-3.

Parameters inside control blocks
   ``{vdd}`` is not substituted inside ``.control``, so a readout that needs the supply
   measures ``v(vdd)`` first. In ``let``, ``>`` redirects output to a file, so comparisons
   use ``gt``. A ``meas`` and a ``let`` of one name made the sign-off read two values for one
   figure, so every readout name is used once.

Chain decks started with every control low
   d_cosim holds every output at zero until Icarus first answers, so the initial operating
   point saw pd low and no DAC select high, where the comparator's gates and the DAC output
   have no DC path. At ss, 1.08 V and -40 C with bcs passives the matrix was singular at
   mix_p and neither slot gave a code. The wrapper now sends pd, row0 and col0 inverted,
   and an inverting bridge restores them, so every chain deck starts from the reset state
   (pd high, code 0 selected). The conversion deck then read 22 and 31 at that corner
   (``signoff sim tb/crossings.toml conversion --corner ss_fast_passives``, schematic).

Off-tone read at the floor
   The code for no tone is 0, so an off-tone that pulled the level down also read 0. The
   off-tone is now added to a -52 dBm in-phase pedestal, and its shift is read from the
   pedestal's code. At typical the pedestal reads 29 and the off-tone moves it by -1, against
   11 codes for -60 dBm on frequency (``signoff sim signoff/eisprobe.toml offtone --corner
   typical``, schematic).

Coarser time step
   A 0.2 ns step limit in place of 0.1 ns moved the -55 dBm code at typical from 21 to 20 and
   took 6.7 core-minutes for the two slots of the conversion deck, against 6.0 (both
   schematic, on a loaded machine), because more steps were rejected. The chain decks keep
   0.1 ns.

Cells outside a configuration
   The drawn front end's configuration lists only eis_mixer and eis_ifamp, so its decks
   stopped on an unknown eis_bias and eis_lpf. Those decks now include both from
   ``spice/``, and the chain's configuration drops the copies, since it lists the cells.

A point measure on a scalar
   Reading the IF gain at 100 kHz from a one-point AC run failed with "indexing a scalar".
   The gain is now a ``meas ac`` on a three-point sweep around 100 kHz.

The rig needs the sequencer's image
   The offset deck runs no sequencer, but it includes the rig, whose d_cosim model names
   ``build/seq/eis_seq.vvp``, and signoff refused every sample while that file was missing.
   ``make mismatch`` now builds the sequencer first.

Failed measures leave no mark
   A failed measure keeps the value that its vector had before. Every time that a readout
   depends on is preset to an impossible value and checked before any figure is printed,
   so a missing edge gives no figure rather than a stale one.

Datasheet plots
---------------

Plots that re-ran the model bench
   ``make plots`` ran the model bench at slow_cold and fast_hot and the waveform deck before
   drawing, and its only run timed out on a fully loaded machine, so the datasheet had no
   plots and no lag at those corners. The runs are now recorded once by ``make transfer``
   and ``make model`` into tables in ``doc/results/``, and ``make plots`` reads those tables
   and nothing else. No table of the waveform deck is recorded, so its plot and the deck are
   dropped.

Model corner past its time-out
   The first ``make model`` after the switched rail ran beside ``make transfer``, and at
   slow_cold the bench's log ends after four slots (code 19 at -56.8, -56.6, -56.5 and
   -56.4 dBm), about 30 minutes in, which is the bench's time-out, and the table listed its
   figures as missing. Run again with the machine otherwise idle, the fifth slot read code
   20 at -56.3 dBm, 0.5 dB from the model's -56.8 dBm, in 20.6 core-minutes (``make model``
   on 268c80b). The bench's time-out stays at 30 minutes.

Six ngspice runs from two model corners
   The model bench runs its three block decks side by side, so two corners at once held six
   ngspice runs on a machine shared with other work. ``make model`` sets
   ``MODEL_BLOCK_JOBS=1``, which runs them one after another. The mixer deck takes about 50 s
   and the other two about 1 s each (``make model``, extracted), so this adds seconds.

Histogram reader behind the table's format
   The first ``make plots`` after the four mismatch draws stopped on "'default' is no
   number": the histogram's reader took the draw column for a sample's index, while ``make
   mismatch`` writes there the draw's name, ``default`` or the base seed of ``--seed``. The
   reader now takes a draw as the writer names it and refuses a seed listed twice within a
   draw, and a test reads back what the writer writes.

A log axis drops code 0
   The first plot of code against input power had a logarithmic code axis, on which a code of
   0 is not drawn at all. The axis is now linear, and a slot that gave no code is marked
   below code 0.

Hot offset of the comparator
----------------------------

A second draw of the offset bench at fast_hot (``signoff sim signoff/eisprobe.toml offset
--corner fast_hot --samples 30 --seed 7``, front end extracted) gave -1.89 to +1.85 mV at
3 sigma (sigma 0.62 mV), with samples 70003 at +2.01 mV and 70023 at -1.48 mV and the
other 28 within ±0.73 mV. The figures come in steps of about 0.35 mV, half the bench's
resolution. The source is the StrongARM latch, whose offset the two auto-zeroed stages
divide by only 15 at 125 C.

Probes
   Each probe below ran ngspice on a copy of a sample's deck, or on the comparator alone
   with the ladder as 7.7 kohm and 13 pF a side and the sequencer's release timing.

   * Ladder drift. With no tone, the ladder of sample 70003 moved by -0.07 mV between the
     opening of az1 and 1.3 us, and that of 70023 by -0.18 mV. The change of self-mixing
     is therefore small against the 2 mV of 70003.
   * Residual after release. With no tone, ga and gb moved apart by 0.01 to 0.15 mV when
     az1 opened, which the second stage stores, and g2a and g2b by under 0.1 mV after az2
     opened, about 0.04 mV at the input.
   * Latch inputs at the trips. In 70003 the latch turned over with its inputs at -20 to
     -30 mV, and in 70023 at +14 to +28 mV, where the preamplifier rested at +3.4 and
     -1.5 mV. The latch's own offset made both figures.
   * Time step. Sample 70003 with gear steps of 0.05 ns and reltol 1e-4 read 2.02 mV
     against 2.01 mV, so the figure does not come from the solver.
   * Stage gains at 125 C. From the input to the latch the gain is 0.375 (input divider),
     7.1 (first stage), 0.75 (coupling) and 7.3 (second stage), so 14.6 in all, against
     26 at typical.
   * Comparator alone over 40 seeds. The sigma is 0.53 mV at fast_hot and 0.21 mV at
     typical. With mismatch on one group of devices at a time (20 seeds), the latch gives
     0.53 mV, the second stage 0.11 mV, the az1 switches 0.07 mV, the az2 switches
     0.05 mV, the output inverters and SR latch 0.08 mV, and the first stage and the
     capacitors nothing.
   * Threshold sensitivity. A 10 mV step in series with one gate moved the offset by
     0.083 mV a mV for the latch's input pair, 0.054 for its NMOS pair, 0.015 for its PMOS
     pair and 0.059 for the second stage's pair. With the kit's threshold mismatch the
     latch's input and NMOS pairs give 0.30 mV each.

Larger latch devices do not help
   Four times the area on the latch's input, NMOS and PMOS pairs cut the latch's part only
   from 0.50 to 0.46 mV, and a wide input pair gave 0.45 mV, because the slower latch
   lets its cross-coupled pairs decide more of the outcome (0.073 mV a mV for the NMOS
   pair, against 0.054).

Third stage with auto-zero
   An auto-zeroed third stage on az2 brought the comparator alone to 0.135 mV, but at
   fast_hot ``comp_decide`` made three wrong decisions. After 3 us at 16 codes, well
   leakage of about 0.2 nA into the off PMOS switch's diffusion moved the third floating
   gate by 3.7 mV. Switches of L 0.5 um halved the shift, and four times the coupling
   capacitor still left one wrong decision.

Fix
   A third stage, sized like the second, is coupled directly from d2a and d2b to the
   latch, with no switches and no floating gates. It divides the latch's offset by 7 more,
   and the comparator alone has a sigma of 0.19 mV at fast_hot and 0.14 mV at typical over
   40 and 20 seeds. What remains is mostly the second and third stages' pairs (0.10 and 0.12 mV).
   The stage draws 20 uA more, about 0.03 mW at fast_hot.

Figures after the fix
   All chain figures below have eis_mixer and eis_ifamp extracted and the other cells as
   schematics.

   * ``offset`` at fast_hot, ``--seed 7`` (``signoff sim signoff/eisprobe.toml offset
     conversion --corner fast_hot --samples 30 --seed 7``): -0.88 to +0.73 mV at 3 sigma
     (sigma 0.27 mV), worst sample -0.38 mV (70021). Sample 70003 now reads 0.00 mV.
   * ``offset`` at slow_cold, from ``make mismatch``: -0.72 to +0.63 mV (sigma 0.23 mV) on
     the default draw and -0.82 to +0.52 mV (sigma 0.22 mV) on ``--seed 7``, every sample
     with a figure.
   * ``offset`` at fast_hot on the default draw: ``make mismatch`` with the fine readout on
     a97c65d read -0.66 to +0.59 mV at 3 sigma (sigma 0.21 mV), every sample with a figure
     (``doc/results/mismatch.rst``). Seed 4 had read -1.34 mV, the worst of that draw,
     before the fix.
   * ``conversion`` at fast_hot (same run as the seed-7 draw): 17 and 24 codes, a step of
     7, valid at 1.737 us and 1.21 mW, against 1.18 mW before. Its 30 mismatch samples
     stepped 6 to 8 codes.
   * ``conversion`` at typical and slow_cold and the ``offset`` row at typical were not
     run after the fix. ``doc/results/mismatch.rst`` still holds the three-corner run made
     before it, and ``doc/results/mismatch.csv`` has not been written yet.
   * The clean-clone CI run on a40ef22, which also has the switched rail, then gave 20 and
     28, 23 and 33, 17 and 24 codes at typical, slow_cold and fast_hot, and the ``offset``
     row at typical -0.71 to +0.76 mV at 3 sigma (sigma 0.24 mV).
   * ``az_loop`` at every corner: phase margins 95.4 to 109.7 degrees, stage gains 9.66,
     12.31 and 7.22 at typical, slow_cold and fast_hot as before.
   * ``comp_decide`` at every corner: no wrong decision, delays of 1.01, 1.32 and 1.09 ns,
     supply 71.6, 60.2 and 83.3 uA and power-down current 0.10, 0.12 and 0.34 uA at
     typical, slow_cold and fast_hot (0.31 uA at fast_hot before).

Drift after a long overdrive at 125 C
   The same leakage reaches the first two stages' gates. In ``comp_decide`` at fast_hot,
   after 3.2 us at 16 codes, the half-code decisions that follow see the input shifted by
   about 0.65 mV toward the earlier level, and the second stage's output keeps only
   0.73 mV for a half code. The decisions are still right, with and without the third
   stage, but the margin is small. A conversion holds the input for at most 0.64 us
   before its search.
