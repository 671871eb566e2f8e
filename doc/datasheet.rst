eisprobe spur detector
======================

eisprobe measures the strength of one clock-induced spur on the output of an IHP SG13G2
direct digital synthesizer. Your synthesizer supplies a reference tone at the spur's
frequency and in phase with it. eisprobe multiplies the spur by the reference, so the
spur's in-phase amplitude becomes a DC level. That level is amplified, low-pass filtered
and found by a 6-bit binary search against a resistor-string threshold. Before every
search the RF input is shorted inside the macro while the reference keeps running, and the
whole chain's offset, the reference's own self-mixing included, is stored on the
comparator's input capacitors. A conversion takes 87 cycles of a 50 MHz clock and returns
a code from 0 to 63, about 64 times the spur's peak over 1.78 mV. In quadrature mode a
second conversion follows with the reference advanced by 90 degrees, and you get signed
in-phase and quadrature codes, so you learn the spur's phase as well as its strength.

.. code-block:: text

                ref_p/ref_n (400 MHz, in phase)
                      |
  rf_in --[input switch]--[folded Gilbert]--[IF amp x2]--[RC ladder]--[comparator]--> cmp
              ^ rf_short      14 dB          2 x 10 dB     <= 2 MHz       ^   ^ az1 az2 strobe
              |                                                           |   |
              +------------------------ eis_seq (SystemVerilog) ---------+   +-- [string DAC] <-- row, col, swap
                                clk rst_n en mode --> code[5:0] code_i code_q ref_q valid

The IP comes as three parts that you join at chip level: the analog macro ``eis_core`` (six
leaf cells in SPICE, with eis_mixer and eis_ifamp drawn), the sequencer ``eis_seq``
(synthesisable SystemVerilog, taken through the kit's standard cells) and its power switch
``eis_pgate`` (SPICE). The sequencer runs on its own rail, vdd_seq, which eis_pgate switches
off while en is low, so its cells draw nothing in power-down. A real-number model
of the macro, ``model/eis_model.sv``, stands in for the transistors in your own
simulations.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for the macro, eis_pgate and, through eis_pgate's header, the sequencer
   * - rf_in
     - input
     - 0 V DC, high impedance
     - tap on the synthesizer's 50 ohm output
   * - ref_p, ref_n
     - input
     - 300 mV peak per side
     - reference tone at the spur's frequency, AC coupled inside the macro
   * - ibias
     - input
     - 10 uA into the pin
     - bias from your bias generator, blocked in power-down
   * - clk
     - input
     - 50 MHz CMOS
     - sequencer clock, gated inside while en is low
   * - rst_n
     - input
     - CMOS
     - reset, asserted asynchronously and released through a synchroniser
   * - en
     - input
     - CMOS
     - powers the macro and starts one conversion; hold it low while vdd ramps up and for
       at least 3 cycles between conversions
   * - mode
     - input
     - CMOS
     - 0 for the power mode, 1 for quadrature; taken when en rises
   * - code[5:0]
     - output
     - CMOS
     - searched code of the power mode, 0 to 63
   * - code_i[6:0], code_q[6:0]
     - output
     - CMOS
     - signed codes of quadrature mode, sign (bit 6, high for negative) and magnitude
   * - ref_q
     - output
     - CMOS
     - asks your synthesizer for the reference advanced by 90 degrees
   * - valid
     - output
     - CMOS
     - code valid, held until en falls

The parts are joined by pd, rf_short, az1, az2, bypass and strobe, the one-hot threshold
selects row[7:0] and col[7:0] (code = 8 row + col), the sign crossbar's control swap, and
the comparator's decision cmp.
Every sequencer output rests low in reset, so pd, row0 and col0 leave the sequencer
inverted (pd_n, row0_n and col0_n) and are turned back by an inverter each on vdd inside
eis_pgate. Every other control, code and valid runs straight from the sequencer's cell to
its block, with one always-on NMOS of eis_pgate on the net. Each control enters its block
through the block's own inverter. Route them as ordinary logic nets. Wire the sequencer's
own ports as follows.

.. list-table::
   :header-rows: 1

   * - eis_seq port
     - Net
     - Comes from or goes to
   * - supply (vdd)
     - vdd_seq
     - eis_pgate's header
   * - clk
     - clk_seq
     - eis_pgate's clock gate, which passes clk while en is high
   * - en
     - ready
     - eis_pgate's wake-up delay, which rises once vdd_seq has settled
   * - rst_n, cmp
     - rst_n, cmp
     - your reset and the comparator
   * - mode
     - mode_l
     - eis_pgate's mode latch, which holds the mode pin from en's rise
   * - pd_n, row0_n, col0_n
     - pd_n, row0_n, col0_n
     - eis_pgate's inverters, whose outputs pd, row0 and col0 go to the macro
   * - every other output
     - rf_short to valid
     - the macro's controls (swap included), ref_q, the codes and valid, each held by
       eis_pgate

While en is low, or until ready rises, the NMOS holds every sequencer output low. The macro
then sees pd high, code 0 selected (row0 and col0 high, because the string's output floats
when no select is high), the other controls low, and code and valid low. Only low levels
are held at the sequencer's side, because a high level there would forward-bias the output
PMOS of an unpowered cell into its well and charge vdd_seq.

Input power is the power in the 50 ohm line at rf_in. A -55 dBm spur is 0.562 mV peak at
the pin and -45 dBm is 1.778 mV peak.

Operation
---------

Raise en to start a conversion. en turns on the header at once, vdd_seq settles within
8 to 21 ns, and ready releases the sequencer 20 to 33 ns after that (``signoff sim
signoff/eisprobe.toml rail`` at commit a9bec2d, routed kit cells, schematic). From then on
the sequencer counts clock cycles, so every later time is fixed by the clock. The times
below are at typical, where ready rises 38 ns after en.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Ends at
     - What happens
   * - wake-up
     -
     - 0.04 us
     - the header turns on, vdd_seq settles and ready rises
   * - enable synchroniser
     - 2
     - 0.08 us
     - ready is taken into the clock domain
   * - auto-zero, ladder bypassed
     - 24
     - 0.56 us
     - pd falls, rf_short, az1, az2 and bypass rise, code 0 is selected
   * - auto-zero
     - 8
     - 0.72 us
     - bypass falls
   * - release
     - 2
     - 0.76 us
     - az1 falls, then az2, then rf_short, one edge each
   * - settle
     - 32
     - 1.40 us
     - the ladder settles on the spur
   * - search
     - 18
     - 1.76 us
     - for each bit, MSB first: set the trial, wait, strobe
   * - valid
     - 1
     - 1.78 us
     - code and valid are registered and pd rises again

The macro powers down as soon as the code is registered, and code and valid stay until en
falls. When en falls the isolation closes within a few nanoseconds and the header turns
off, so no state survives power-down and every conversion starts from reset. Drop en for at least three cycles before the next conversion. Dropping en during a
conversion ends it at once, with pd high and valid low, and the next rising en starts a
clean conversion. rst_n clears the sequencer at once and is released through two flops,
so a release anywhere between clock edges still gives the first auto-zero its full
length.

The code is the number of thresholds that the in-phase DC level exceeds. The phase between
spur and reference matters as the cosine of its difference, so a reference 60 degrees off
the peak halves the code. The spur's path through the input switch, its coupling capacitor
and the folded node lags the reference's path to the quad by about 18 degrees at 400 MHz,
so the code peaks when the spur leads the reference by that much. ``make phase`` at typical
(eis_mixer and eis_ifamp extracted) fits the peak at +18.4 degrees, and the code at 0
degrees is 40 against 42 at the peak, 0.4 dB less. If your reference can be advanced, a
reference that lags the spur by about 18 degrees gains that 0.4 dB.

.. figure:: plots/code_vs_phase.png
   :alt: code against the spur's phase at -49 dBm

   Code of a -49 dBm spur against its phase to the reference at typical, from ``make
   phase`` (``doc/results/phase.rst``, recorded on 2026-12-22 in commit 689ee53), with
   eis_mixer and eis_ifamp extracted and the other cells as schematics.

Quadrature mode
---------------

In quadrature mode eisprobe measures both components of the spur, so that a canceller can
be given its phase as well as its strength. Set mode at least 1 ns before en rises. The
mode latch in eis_pgate follows the pin while en is low and holds it from en's rise, so you
may change mode again soon after (the benches drop it 20 ns after en). The latch has no
reset, and rst_n does not clear it. If en is already high while vdd ramps up, the latch can
come up in quadrature mode whatever the mode pin is, and code then stays 0. In quadrature
mode the sequencer runs two conversions, each with its own auto-zero. The first (I) runs
with your reference in phase, as in the power mode. For the second (Q) the sequencer raises
ref_q, and your synthesizer must advance the reference by 90 degrees while ref_q is high.
Because each conversion stores the chain's offset with its own reference, the self-mixing
of each phase is removed where it is measured.

Each conversion takes one extra decision. Near the end of settling the comparator decides
once at code 0, where the threshold is zero, and that decision is the sign. For a negative
product the sequencer raises swap, which turns the crossbar between the string's output
and its zero path, so the six magnitude steps see a negative threshold. swap only moves
while code 0 is selected, when both sides of the crossbar sit at tap 0, so nothing stored
on the comparator's capacitors is disturbed. In the power mode the crossbar stays straight
and both paths pass one switch, so the zero path still matches the DAC path.

.. list-table::
   :header-rows: 1

   * - Output
     - Bits
     - Meaning
   * - code_i[6]
     - 1
     - sign of the in-phase product, high for negative
   * - code_i[5:0]
     - 6
     - its magnitude, 0 to 63
   * - code_q[6]
     - 1
     - sign of the quadrature product, high for negative
   * - code_q[5:0]
     - 6
     - its magnitude, 0 to 63
   * - code[5:0]
     - 6
     - stays 0 in quadrature mode

The codes and valid are registered together at the end of the second conversion and held
until en falls. code_i and code_q stay 0 in the power mode.

The table gives the quadrature timing at typical, where ready rises 37 ns after en.
Each conversion keeps the power mode's cycle counts, so valid comes 173 cycles after ready
against 87 in the power mode.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Ends at
     - What happens
   * - wake-up and synchroniser
     -
     - 0.08 us
     - as in the power mode
   * - first conversion (I)
     - 85
     - 1.78 us
     - auto-zero, release, settle, sign at code 0, then the six-bit search
   * - idle
     - 1
     - 1.80 us
     - every control low, pd stays low at the macro, ref_q rises
   * - second conversion (Q)
     - 84
     - 3.48 us
     - the same with the reference advanced
   * - valid
     - 1
     - 3.50 us
     - code_i, code_q and valid are registered

The quadrature deck (``signoff sim signoff/eisprobe.toml quadrature`` at every corner on
commit 89edcb2, eis_mixer and eis_ifamp extracted) gave quadrature valid 3.497, 3.497 and
3.477 us after en at typical, slow_cold and fast_hot, against 4 us. The rail deck with the
routed cells gave 3.481, 3.501 and 3.480 us.

Reading the phase
~~~~~~~~~~~~~~~~~

The chain's in-phase axis is not your reference's. The spur's path through the input switch
and the folded node lags the reference's path by the mixer lag below, so the in-phase
product is K cos(phi - lag) and the quadrature product K sin(phi - lag), where phi is the
spur's phase, positive when the spur leads the reference. Take the spur's phase as
atan2(Q, I) plus the lag, and its amplitude in codes as sqrt(I^2 + Q^2). If your synthesizer
can advance its reference, advancing it by the lag puts the chain's axes on the spur's, and
atan2(Q, I) is then the phase itself.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mixer lag at 400 MHz, degrees
   * - slow_cold
     - 19.31
   * - typical
     - 17.81
   * - fast_hot
     - 17.40

The lags come from the model bench on the extracted front end (``make model``,
``doc/results/model.rst``). If you use the typical lag at every corner, the phase you read
is off by at most the spread of 1.9 degrees.

.. figure:: quadrature_phase.png
   :alt: read phase against the spur's phase in quadrature mode

   Read phase against the phase of a -49 dBm spur, 0 to 315 degrees in 45 degree steps at
   typical, slow_cold and fast_hot, from ``make quadrature`` (``doc/results/quadrature.rst``,
   recorded at commit 89edcb2) with eis_mixer and eis_ifamp extracted and the other cells as
   schematics.

In that sweep every sign was right, the worst phase error was 1.8, 0.7 and 1.0 degrees at
typical, slow_cold and fast_hot with each corner's own lag (1.8, 2.2 and 0.6 degrees with
the typical lag), and sqrt(I^2 + Q^2) read 0.9 to 4.0 codes above the power mode's code for
the same spur in phase (39, 46 and 34).

The quadrature rows, judged in CI at every corner, use a -55 dBm spur at 135 degrees plus
the typical lag, so I is negative and Q positive.

.. list-table::
   :header-rows: 1

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - code_i, code_q
     - -14, +15
     - -17, +18
     - -12, +12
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
   * - quadrature valid, us
     - 3.497
     - 3.497
     - 3.477
     - at most 4

These figures come from the quadrature deck on commit 89edcb2 named above.

Gain plan
---------

Because the wanted signal is DC, the chain is DC coupled from the multiplier to the
comparator, and one auto-zero with the RF input shorted removes every offset along it.
That choice sets the gain plan. The whole offset before auto-zero, up to about 150 mV at
the ladder, must stay inside the IF amplifier's linear range, and the stored offset must
leave room for the signal. More gain ahead of the comparator would therefore spend output
swing without helping the offset, which is referred to the comparator's input.

The 1.2 V sg13_lv devices set how the gain can be spread. A resistively loaded PMOS pair
reaches a gain of about gm/ID times its load drop, and at 1.08 V and -40 C a pair near weak
inversion has gm/ID of about 14. One 20 dB stage would need a 0.72 V drop and leave its
pair in triode, so the IF amplifier is two stages of about 10 dB with about 0.25 V of drop
each. The multiplier's output common mode, its quad current times the rppd load, sits near
0.3 V so that the first IF pair keeps its tail in saturation, and that caps the multiplier
near 14 dB. The folded node's pole stays above 2 GHz, so the in-phase loss at 400 MHz is
small.

.. list-table::
   :header-rows: 1

   * - Node
     - Gain per volt of input peak
     - At -45 dBm
   * - rf_in
     - 1
     - 1.78 mV peak
   * - multiplier output, DC differential
     - 5 (14 dB)
     - 8.9 mV
   * - IF amplifier and ladder output, DC differential
     - 50 (34 dB)
     - 89 mV
   * - string full scale, 64 codes
     -
     - 89 mV, 1.39 mV a code

The string is a chain of rhigh units, whose -2300 ppm/K and process spread move the full
scale against the chain gain across corners. Codes therefore read higher at slow_cold and
lower at fast_hot for the same spur, as the figure and the tables below show.

.. figure:: plots/code_vs_power.png
   :alt: code against input power at three corners

   Code against input power at typical, slow_cold and fast_hot, from ``make transfer``
   (``doc/results/transfer.rst``, run on 2026-12-23 at commit 11aabfa), with eis_mixer and
   eis_ifamp extracted and the other cells as schematics. The dashed line is the gain plan
   at typical, 64 codes at -45 dBm.

At slow_cold a -46 dBm spur already reads 63, the top of the range, so keep the spur under
about -47 dBm if your part may run cold at low supply.

Electrical characteristics
--------------------------

Every figure below is the worst and best over the three corners, with the typical corner
between them. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives). The source names the run that
gave the figure and its netlist: "extracted" means eis_mixer and eis_ifamp extracted from
their layouts with the other cells as schematics, "schematic" means every cell as
schematic, and "model" means ``model/eis_model.sv``. "CI" is ``signoff run
signoff/eisprobe.toml`` in the clean-clone run named in the README.

Conversion, spur in phase with the reference at 400 MHz:

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 15 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - code at -55 dBm
     - 17
     - 20
     - 23
     -
     - CI ``conversion``, extracted
   * - code at -52 dBm
     - 24
     - 28
     - 33
     -
     - CI ``conversion``, extracted
   * - code step from -55 to -52 dBm, codes
     - 7
     - 8
     - 10
     - at least 4
     - CI ``conversion``, extracted
   * - codes at -58, -55, -52, -49, -46 dBm
     - 12, 17, 24, 34, 48
     - 14, 20, 28, 40, 56
     - 16, 23, 33, 46, 63
     -
     - ``make transfer``, extracted
   * - least step of those, codes
     - 5
     - 6
     - 7
     - at least 4 at typical
     - ``make transfer``, extracted
   * - codes at -65 and -62 dBm
     - 5, 7
     - 6, 8
     - 7, 10
     -
     - CI ``faint``, extracted
   * - code step from -65 to -62 dBm, codes
     - 2
     - 2
     - 3
     - at least 1 (stretch)
     - CI ``faint``, extracted
   * - least input for code 20 (p20), dBm
     - -56.3
     - -55.0
     - -53.6
     -
     - ``model`` bench, transistors, extracted
   * - enable to valid code, us
     - 1.757
     - 1.777
     - 1.777
     - at most 2
     - CI ``conversion``, extracted
   * - phase of the peak code, degrees
     -
     - +18.4
     -
     -
     - ``make phase``, extracted
   * - code shift of -40 dBm at 420 MHz, codes
     -
     - -1
     -
     -
     - CI ``offtone``, extracted
   * - -60 dBm shift less off-tone shift, codes
     -
     - 10
     -
     - at least 1
     - CI ``offtone``, extracted
   * - offset after auto-zero, 3 sigma, mV
     - -0.81
     - -0.71, +0.76
     - +0.59
     - within 2 at typical
     - CI ``offset`` (typical) and ``make mismatch`` (slow_cold, fast_hot), extracted
   * - code noise, codes rms
     - 0.70
     - 0.84
     - 1.04
     -
     - ``make noise``, schematic, estimate
   * - phase margin of the auto-zero loops, degrees
     - 93.8
     - 105.7
     - 108.4
     - at least 60
     - CI ``az_loop``, schematic

Codes rise at slow_cold and fall at fast_hot for the same spur, because the string's
full scale follows its rhigh units while the chain gain follows the devices. The min and
max columns above give the code's spread over the corners. If you compare codes against a
threshold, set the threshold from the p20 row or from the model at the corner you expect.

Blocks:

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 15 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - multiplier conversion gain, dB
     - 12.33
     - 14.15
     - 15.56
     - at least 11
     - CI ``mixer_gain``, eis_front, extracted
   * - folded-node pole, GHz
     - 2.12
     - 2.28
     - 2.41
     -
     - ``mixer_phase``, extracted
   * - IF gain at 100 kHz, dB
     - 16.28
     - 19.95
     - 22.81
     - 16 to 24
     - CI ``ifamp_gain``, eis_front, extracted
   * - amplifier output pole, MHz
     - 13.95
     - 16.26
     - 19.09
     -
     - ``model`` bench, extracted
   * - ladder pole, MHz
     - 1.257
     - 1.504
     - 1.821
     -
     - ``model`` bench, extracted
   * - string full scale, 64 codes, mV
     - 59.50
     - 92.27
     - 121.41
     -
     - ``model`` bench, schematic
   * - mixer lag at 400 MHz, degrees
     - 17.40
     - 17.81
     - 19.31
     -
     - ``model`` bench, extracted

Power
-----

The macro draws its supply from vdd only while en is high and the conversion runs. It
powers down as soon as the code is registered.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
     - Source
   * - active power, enable to valid, bias included, mW
     - 1.058
     - 0.853
     - 1.286
     - at most 2.5 at typical
     - CI ``conversion`` at 46ce6ec, extracted, stand-in load on vdd_seq
   * - sequencer and eis_pgate from ready until quadrature valid, uA
     - 66.6
     - 57.5
     - 88.1
     -
     - ``signoff sim signoff/eisprobe.toml rail`` at a9bec2d, routed kit cells, schematic
   * - sag of vdd_seq from ready until quadrature valid, %
     - 3.31
     - 2.94
     - 4.06
     - at most 5
     - ``signoff sim signoff/eisprobe.toml rail`` at a9bec2d, routed kit cells, schematic
   * - power-down current at 125 C and 1.32 V, uA
     - 0.37
     - 0.12
     - 1.34
     - at most 5
     - ``signoff sim signoff/eisprobe.toml powerdown`` at 2771713, extracted, sequencer's
       kit cells behind eis_pgate

The active power counts every current from vdd between en and valid. In the chain benches
the sequencer runs in Icarus, and two inverters on vdd_seq draw the routed cells' charge
in each clock half cycle, so the header and its capacitor carry a realistic load. The rail
deck, which CI runs for the sag row and ``make rail`` records, runs the routed kit cells
behind eis_pgate at transistor level in quadrature mode from en until valid, with an
ideal comparator that settles I on +42 and Q on -21, so that the trial selects, swap and
ref_q all switch. Use it for the sequencer's own current and for the rail's sag. The
power-down figure counts the macro, eis_pgate and the routed sequencer's kit cells at
transistor level, with the clock and the reference running and en low.

At fast_hot the powerdown deck reads 1.343 uA at commit 2771713 (``signoff sim
signoff/eisprobe.toml powerdown --corner fast_hot``, front end extracted, sequencer's kit
cells). A copy of that run with separate supply sources splits it into 1.199 uA for
eis_core, 0.031 uA through the header into the unpowered cells, 0.015 uA for the clock
gate's input, 0.007 uA for the mode latch and 0.090 uA for the isolation, the wake-up
delay and the enable inverter.

Offset and mismatch
-------------------

The auto-zero stores the whole chain's offset, so what is left comes from the comparator's
gain stages, the charge injection of the auto-zero switches and the change of the
reference's self-mixing between the shorted and the open input. A third, directly coupled
gain stage ahead of the latch keeps the latch's own offset out of the figure at 125 C. The
table gives the offset referred to the comparator input over 30 fixed mismatch seeds a
draw, with eis_mixer and eis_ifamp extracted. The specification's limit is 2 mV at 3
sigma, at typical.

Two readouts give these figures. The CI ``offset`` bench takes each trip at the strobe
after it, so its mean trip moves in steps of about 0.35 mV and its sigma is an estimate at
that resolution. ``make mismatch`` runs the ``offset_fine`` bench, which sweeps the tone
through zero at about 0.15 mV a strobe and reads each trip from the ladder, so it resolves
the mean trip to under 0.1 mV for offsets within about 1 mV. Further out, up to about
±4 mV, it still reads, at about 0.6 mV a step, and its table names such samples. None of
the 120 samples below needed that.

.. list-table::
   :header-rows: 1

   * - Corner and draw
     - Mean, mV
     - Sigma, mV
     - 3 sigma range, mV
     - Run
   * - typical
     - +0.02
     - 0.24
     - -0.71 to +0.76
     - CI ``offset``
   * - slow_cold, default seeds
     - -0.06
     - 0.18
     - -0.61 to +0.48
     - ``make mismatch``
   * - slow_cold, seed 7
     - -0.18
     - 0.21
     - -0.81 to +0.45
     - ``make mismatch``
   * - fast_hot, default seeds
     - -0.04
     - 0.21
     - -0.66 to +0.59
     - ``make mismatch``
   * - fast_hot, seed 7
     - -0.09
     - 0.22
     - -0.75 to +0.57
     - ``make mismatch``

The four ``make mismatch`` draws are from one run on 2026-12-23 at commit a97c65d
(``doc/results/mismatch.rst``), where every sample read at a step of 0.15 to 0.19 mV. The
same seeds and circuit through the CI readout (commit 1850fc8) gave a sigma of 0.22 to
0.31 mV and a 3 sigma range within -0.94 to +0.91 mV, widened by that readout's grid. A
code is 1.39 mV at the
comparator at typical, 1.97 mV at slow_cold and 0.86 mV at fast_hot (``dac_steps``,
schematic), so the offset stays under one code at every corner. Before the third stage a
seed-7 draw at fast_hot read -1.89 to +1.85 mV.

.. figure:: plots/offset_histogram.png
   :alt: offset after auto-zero over the mismatch samples at slow_cold and fast_hot

   Offset after auto-zero, referred to the comparator input, over both draws of 30
   samples at slow_cold and at fast_hot, from ``make mismatch``
   (``doc/results/mismatch.csv``, recorded on 2026-12-23 at commit a97c65d), with eis_mixer
   and eis_ifamp extracted and the other cells as schematics. The ``offset_fine`` bench read
   every sample at a step of 0.15 to 0.19 mV at the comparator, so each offset is within
   0.1 mV of its mean trip.

Off-tone selectivity
--------------------

A tone away from the reference frequency becomes a beat, which the multiplier's output
pole, the IF stages and the ladder attenuate. The ``offtone`` bench at typical converts four
slots: no tone (code 0), -60 dBm on frequency (code 11), a -52 dBm in-phase pedestal alone
(code 28) and the pedestal with -40 dBm at 420 MHz added (code 27). A -40 dBm tone 20 MHz
away therefore moves the code by 1 code, against 11 codes for -60 dBm on frequency, and
the specification's margin of at least 1 code is met by 10 (clean-clone CI run on
268c80b, eis_mixer and eis_ifamp extracted).

Noise
-----

The transistors are silent in a transient run, so every code in this datasheet is
noiseless and the code noise is an estimate from ``.noise`` (``make noise``,
``doc/results/noise.rst``, every cell as schematic). ngspice has no periodic noise
analysis, so the quad is frozen in one switched state. The noise of the quad, its loads,
the IF amplifier and the ladder counts at baseband. The noise of the sources ahead of the
quad (RF port, input switch, transconductors, fold sources and their bias) counts at 400
MHz, from where the switching quad brings it down. The auto-zero subtracts two samples about
1 us apart, which doubles white noise and removes slow drift, and the estimate weights the
spectrum accordingly. Poly resistors were checked to give their full thermal noise in
``.noise`` (rppd reads 1.00 of 4kTR).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - noise at the comparator, mV rms
     - 1.16
     - 1.38
     - 0.90
   * - of which from ahead of the quad, mV rms
     - 1.00
     - 1.20
     - 0.77
   * - of which from the quad onwards, mV rms
     - 0.59
     - 0.68
     - 0.45
   * - code noise, codes rms
     - 0.84
     - 0.70
     - 1.04
   * - referred to the input, dBm
     - -83.2
     - -85.9
     - -80.0

The noisiest corner is fast_hot, where a code is smallest. The input-referred figure is
the in-phase spur level whose code equals the code noise. The kT/C noise of the
comparator's capacitors is sampled and is not in the estimate. If you need a steadier
reading, average several conversions, which reduces the white part of the noise by the
square root of their number.

Layout
------

eis_mixer and eis_ifamp are drawn by ``layout/eis_front.py`` with the kit's PCells
(``make layout``). The transconductor pair is common-centroid with a dummy at each end,
each switching pair of the quad is interdigitated, and the loads and capacitors of the two
sides sit side by side, mirrored about the cell's axis. Each input pair of the IF amplifier
has an n-well of its own, tied to its sources. Both cells pass DRC and LVS in
``signoff run signoff/eis_front.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Wiring capacitance, fF
     - Extracted devices
   * - eis_mixer
     - 33471
     - 647
     - 146
   * - eis_ifamp
     - 10247
     - 243
     - 54

.. figure:: eis_mixer.png
   :alt: eis_mixer layout

   eis_mixer as drawn, from ``make layout`` (``layout/snapshot.py``) on 2026-12-22 at commit
   ccfaf2f.

.. figure:: eis_ifamp.png
   :alt: eis_ifamp layout

   eis_ifamp as drawn, from the same ``make layout`` run.

The sequencer goes through the kit's stock OpenROAD flow (``make flow``). Its routed block
is 14,949 um2, of which its 198 cells take 2,818 um2 at the flow's 35% utilisation. It has no
setup, hold or routing violation at the slow and fast Liberty corners with a 5% derate at
50 MHz (the ``flow`` rows in the README's results). Connect its supply to vdd_seq from
eis_pgate and its ground to the macro's vss. eis_pgate's 20 pF decoupling capacitor
(cap_cmim, 115.5 by 115.5 um, 13,340 um2) is a little smaller than the routed block and can
sit over the sequencer's cells where the router leaves Metal5 free. Keep the rail's wiring
between the capacitor and the cells short, because the sag at fast_hot leaves 0.8 points
of the 5% for it.

Using the model
---------------

``model/eis_model.sv`` stands in for ``eis_core`` in your chip-level simulations. It has the
macro's control pins (pd_n, rf_short, az1, az2, bypass, strobe, row0_n, row, col0_n, col,
swap, ref_q and cmp), so you connect it to ``eis_seq`` exactly as the transistors are
connected, with pd, row0 and col0 taken as the sequencer sends them. The RF port and the
reference are replaced by two real inputs: the spur's peak at rf_in in volts
(``rf_peak_v``) and its phase against the reference in degrees (``rf_phase_deg``). A -55 dBm
spur is ``rf_peak_v = 0.562e-3``. The model assumes the reference at its specified level.

The model follows the circuit's equations. The multiplier gives its gain times the peak
times the cosine of the phase less the mixer's lag, divided by the cosine of that lag, so
the gain holds at 0 degrees as it was taken. The IF gain follows, and the ladder is two real
poles stepped every nanosecond, which the bypass shorts. While az1 or az2 is high the
comparator stores the ladder and the threshold, and on each strobe it compares what has
moved since. The threshold is the code times the full scale over 64. A select that is not
one-hot leaves the threshold floating, and the model then decides X. pd clears the
decision, and rf_short removes the spur.

In quadrature mode ref_q advances the reference by 90 degrees, so the product follows the
sine of the phase less the lag instead of its cosine, with the same gain. While swap is
high the crossbar turns the threshold over, so the code's step enters the decision with
the opposite sign, and an unknown swap gives X as a floating select does. Both pins stay
low in the power mode.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - typical
     - slow_cold
     - fast_hot
   * - MIXER_GAIN_DB
     - multiplier gain, spur in phase, per volt of peak
     - 14.15
     - 15.56
     - 12.33
   * - MIXER_LAG_DEG
     - lag of the spur's path against the reference's
     - 17.81
     - 19.31
     - 17.40
   * - IFAMP_GAIN_DB
     - IF amplifier and ladder at DC
     - 19.96
     - 22.83
     - 16.29
   * - LADDER_POLE1_MHZ, LADDER_POLE2_MHZ
     - the two poles of amplifier output and ladder
     - 16.26, 1.504
     - 13.95, 1.257
     - 19.09, 1.821
   * - DAC_FULL_SCALE_MV
     - string full scale, 64 codes
     - 92.27
     - 121.41
     - 59.50
   * - OFFSET_MV
     - offset left after auto-zero, at the comparator input
     - 0
     - 0
     - 0
   * - RAW_OFFSET_MV
     - offset at the ladder before auto-zero, which the auto-zero removes
     - 0
     - 0
     - 0

The values come from the model bench, which sets them from short block decks on the
corner's netlist with eis_mixer and eis_ifamp extracted. The typical values and p20 are from
the model bench in the clean-clone CI run on 268c80b, and the slow_cold and fast_hot values
from ``make model`` (``doc/results/model.rst``, run on 2026-12-23 at the same commit). Pass them as
parameters for the corner you simulate. Set ``OFFSET_MV`` from the offset table above to see
a mismatch case. The bench then finds the least input power that reads code 20 or more, to
0.1 dB, in the model and in the transistor chain. The specification allows 1.5 dB between
them at typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - p20, model, dBm
     - -54.9
     - -56.8
     - -53.2
   * - p20, transistors, dBm
     - -55.0
     - -56.3
     - -53.6
   * - difference, dB
     - 0.1
     - 0.5
     - 0.4

A typical-corner instance looks like this:

.. code-block:: systemverilog

   eis_model #(
     .MIXER_GAIN_DB     (14.15),
     .MIXER_LAG_DEG     (17.81),
     .IFAMP_GAIN_DB     (19.96),
     .LADDER_POLE1_MHZ  (16.26),
     .LADDER_POLE2_MHZ  (1.504),
     .DAC_FULL_SCALE_MV (92.27)
   ) detector (
     .rf_peak_v    (spur_peak_v),
     .rf_phase_deg (spur_phase_deg),
     .pd_n, .rf_short, .az1, .az2, .bypass, .strobe, .row0_n, .row, .col0_n, .col,
     .swap, .ref_q, .cmp
   );

The model has no noise and no nonlinearity, so it reads the transistors' codes only within
the noise estimate above, and it is not meant for tones near full scale, where the IF
amplifier compresses. ``make logic`` runs the sequencer with the model in Icarus through a
self-checking testbench, which is also a worked example of the connection.
