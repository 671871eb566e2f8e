# eisprobe

eisprobe is an on-chip spur detector for a direct digital synthesizer on IHP SG13G2. It
reports the strength of one clock-induced spur at a known frequency, so the chip can tune
its own spur cancellation. The synthesizer supplies a reference tone in phase with the
spur. eisprobe multiplies the spur by the reference, amplifies and filters the product,
auto-zeroes the whole chain with the RF input shorted, and finds the DC level with a 6-bit
binary search against a resistor-string DAC.

```
              ref_p/ref_n (400 MHz, in phase)
                    |
rf_in --[input switch]--[folded Gilbert]--[IF amp x2]--[RC ladder]--[comparator]--> cmp
              ^ rf_short     14 dB          2 x 10 dB     <= 2 MHz       ^   ^ az1 az2 strobe
              |                                                          |   |
              +------------------------ eis_seq (SystemVerilog) --------+   +-- [string DAC] <-- row, col
                                          clk rst_n en --> code[5:0] valid
```

The analog macro `eis_core` (SPICE, six leaf cells in `spice/`), the sequencer `eis_seq`
(`rtl/eis_seq.sv`) and its power switch `eis_pgate` (`spice/eis_pgate.spice`) are
delivered separately and joined at chip level. The sequencer's cells sit on their own rail,
vdd_seq, which a PMOS header in eis_pgate switches off while en is low. Always-on devices in
eis_pgate hold every control at its reset level while the rail is off or ramping, and hold
the sequencer in reset until the rail has settled.

## Results

The figures below come from the clean-clone run of `.ci/run` on 2026-12-23 at commit
e39cc0b, on a machine with 8 cores: SIGNOFF PASS for eisprobe (19 of 19 specification
items in 2950 s, 4 of 4 planted faults caught in 480 s) and for eis_front, and 100 of the
project's tests passed with 1 listed miss. The run took 60.1 minutes and 301.4
core-minutes (18004 s user and 76 s system), against the 30 minutes and 180 core-minutes
aimed at, so the time stands in `signoff/pending` as `ci_cost`. The quadrature rail deck
alone took 81 core-minutes over its three corners. In every chain row eis_mixer and eis_ifamp are extracted from their drawn
layouts, and eis_bias, eis_lpf, eis_dac, eis_comp and eis_pgate are schematics. The
power-down and droop rows add the routed sequencer's kit cells at transistor level on vdd_seq.
Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
fast_hot (ff, 1.32 V, 125 C, bcs passives). The [datasheet](doc/datasheet.rst) gives every
figure with its run and netlist.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| code step from -55 to -52 dBm | at least 4 codes | 8 (20 to 28) | 10 (23 to 33) | 7 (17 to 24) |
| least step over -58 to -46 dBm in 3 dB steps | at least 4 codes | 6 (codes 14, 20, 28, 40, 56) | | |
| enable to valid code | at most 2 us | 1.777 | 1.777 | 1.757 |
| offset after auto-zero, 3 sigma of 30 mismatch samples | within 2 mV | worst 0.87 | -0.61 to +0.48 and -0.81 to +0.45 (`make mismatch`) | -0.66 to +0.59 and -0.75 to +0.57 (`make mismatch`) |
| -60 dBm on tone less -40 dBm at 420 MHz | at least 1 code | 10 (-60 dBm moves code 0 to 11; -40 dBm at 420 MHz moves a pedestal of 28 to 27) | | |
| active power, bias current included | at most 2.5 mW | 1.058 | 0.853 | 1.286 |
| power-down current at 125 C and 1.32 V, sequencer's cells on vdd_seq behind eis_pgate (quadrature eis_pgate) | at most 5 uA | 0.37 | 0.12 | 1.34 |
| sag of vdd_seq from ready until quadrature valid, routed cells behind eis_pgate (project row) | at most 5% | 3.31 | 2.94 | 4.06 |
| quadrature sign errors, -55 dBm at 152.81 degrees (project row) | 0 | 0 (I -14, Q +15) | 0 (-17, +18) | 0 (-12, +12) |
| abs(abs(I) - abs(Q)) (project row) | at most 2 codes | 1 | 1 | 0 |
| read phase less the spur's, typical lag (project row) | within 10 deg | -1.97 | -1.64 | 0.00 |
| enable to quadrature valid (project row) | at most 4 us | 3.497 | 3.497 | 3.477 |
| phase margin of the auto-zero loops | at least 60 deg | 105.3 | 95.4 | 107.9 |
| input power for code 20, model against transistors | at most 1.5 dB | 0.1 (-54.9 against -55.0 dBm) | | |
| failed checks of the logic bench (RTL and model) | 0 | 0 | | |
| outputs unknown after reset (RTL) | 0 | 0 | | |
| worst setup slack, slow and fast, 5% derate (flow) | at least 0 ns | 8.89 | | |
| worst hold slack, slow and fast, 5% derate (flow) | at least 0 ns | 0.10 | | |
| routing violations (flow) | 0 | 0 | | |
| code step from -65 to -62 dBm (stretch) | at least 1 code | 2 (6 to 8) | 3 (7 to 10) | 2 (5 to 7) |
| mixer conversion gain, drawn front end | at least 11 dB | 14.15 | 15.56 | 12.33 |
| IF gain at 100 kHz, drawn front end | 16 to 24 dB | 19.95 | 22.81 | 16.28 |

Every row is met at every corner where it runs. The power-down current, missed at fast_hot
before (6.23 uA), now reads 1.31 uA because the sequencer's cells are switched off with
their rail. In the same run each planted fault moved its row from pass to fail (the figures
of the faults are from the run on 46ce6ec, and `quad_sign_xor` failed the logic bench
on e39cc0b):
`ibias_switch_polarity` raised the power-down current to 10.2 to 11.4 uA, `az_release_order`
failed 140 checks of the logic bench, `dac_bias_crossed` put the chain's p20 at least 7.5 dB
from the model's, and in eis_front `quad_gate_phase` failed LVS.

Recorded runs outside CI back the corners, each with its table in `doc/results/`.

| Run | Result |
|---|---|
| `make mismatch` | offset at 3 sigma over two draws of 30 seeds a corner: -0.61 to +0.48 and -0.81 to +0.45 mV at slow_cold, -0.66 to +0.59 and -0.75 to +0.57 mV at fast_hot, all four within the specification's 2 mV, every sample read at a step of 0.15 to 0.19 mV (fine readout, front end extracted, commit a97c65d) |
| `make crossings` | every block works at four crossings of the ranges, and the conversion steps 6 to 9 codes from -55 to -52 dBm; the IF gain falls to 15.64 dB at ff, 1.08 V and 125 C with bcs passives, under the drawn front end's 16 dB, and stands in `signoff/pending` |
| `make phase` | the code at -49 dBm peaks when the spur leads the reference by 18.4 degrees (fit), 0.4 dB above the code at 0 degrees (front end extracted) |
| `make noise` | estimated code noise 0.84, 0.70 and 1.04 codes rms at typical, slow_cold and fast_hot, -83.2 dBm referred to the input at typical (schematic, from `.noise`) |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the macro, eis_pgate and, through its header, the sequencer |
| rf_in | input | 0 V DC | tap on the synthesizer's 50 ohm output |
| ref_p, ref_n | input | 300 mV peak per side | reference tone, AC coupled inside the macro |
| ibias | input | 10 uA into the pin | bias from the chip's bias generator, blocked in power-down |
| clk | input | 50 MHz CMOS | sequencer clock, gated inside while en is low |
| rst_n | input | CMOS | reset, asserted asynchronously and released through a synchroniser |
| en | input | CMOS | powers the macro and starts one conversion; hold it low while vdd ramps up and for at least 3 cycles between conversions |
| mode | input | CMOS, set 1 ns before en rises | 0 power mode, 1 quadrature; held by eis_pgate's latch from en's rise |
| code[5:0] | output | CMOS | searched code of the power mode, 0 to 63 |
| code_i[6:0], code_q[6:0] | output | CMOS | signed codes of quadrature mode, sign (bit 6, high for negative) and magnitude |
| ref_q | output | CMOS | asks the synthesizer for the reference advanced by 90 degrees |
| valid | output | CMOS | code valid, held until en falls |

Between the parts run pd, rf_short, az1, az2, bypass and strobe, the one-hot DAC selects
row[7:0] and col[7:0] (code = 8 row + col), the sign crossbar's swap, and the comparator's
decision cmp. Every
output of the sequencer rests low in reset. pd, row0 and col0 leave it inverted (pd_n,
row0_n, col0_n) and are turned back by one inverter each on vdd in eis_pgate, and the
other controls run straight to their blocks. Each control enters its block through the
block's own inverter. The sequencer's own ports are wired as follows.

| eis_seq port | Net | From or to |
|---|---|---|
| supply | vdd_seq | eis_pgate's header |
| clk | clk_seq | eis_pgate's clock gate, clk while en is high |
| en | ready | eis_pgate's wake-up delay, en delayed by 20 to 33 ns after the rail settles |
| rst_n, cmp | rst_n, cmp | the chip and the comparator |
| mode | mode_l | eis_pgate's mode latch |
| pd_n, row0_n, col0_n | pd_n, row0_n, col0_n | eis_pgate's inverters, which drive pd, row0 and col0 |
| every other output | rf_short to valid | the macro's controls (swap included), ref_q, the codes and valid |

Until ready rises, one always-on NMOS in eis_pgate holds each sequencer output low, so the
macro sees code 0 selected (row0 and col0 high) and pd high, because the DAC's output
floats when no select line is high, and code and valid low.

A conversion starts when ready rises, 28 to 52 ns after en over the corners, and then takes
87 cycles of the 50 MHz clock: 2 to synchronise, 32 of
auto-zero with the RF input shorted (the first 24 with the ladder bypassed), 2 to release
az1, az2 and rf_short in that order, 32 to settle, 18 to search (trial, wait and strobe
for each bit) and 1 to register the code. The macro powers down again once valid rises.

## Set-up

You need the machine's own tools on PATH: ngspice 45 with its Icarus bridge (ivlng),
Icarus Verilog, KLayout, Magic, Netgen, OpenROAD, Yosys, Python 3, GNU make, the IHP SG13G2
kit under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`. The sign-off command
`signoff` must be installed too, because the project's checks are its runs. Only `make
plots` fetches a package: it installs matplotlib from PyPI into `build/venv`.

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer and converts a -55 dBm and a -52 dBm tone at the typical corner, then says in one sentence which codes they read and their step |
| `make check` | what CI runs: builds everything, runs `signoff run signoff/eisprobe.toml` and `signoff run signoff/eis_front.toml` whole, runs the project's own tests and prints `signoff/pending` |
| `make logic` | runs the sequencer's logic bench and reset test in Icarus with the model, in seconds, printing `failures` and `reset_unknowns` |
| `make flow` | takes the sequencer through the stock OpenROAD flow (`$FLOW_HOME`, `NUM_CORES` cores, 2 by default) into `build/flow/` and prints its worst setup and hold slack over the slow and fast corners and its routing violations |
| `make blocks` | runs the block benches at every corner, into `build/blocks/` |
| `make layout` | draws eis_mixer and eis_ifamp into `build/gds/` and renews their snapshots in `doc/` (needs KLayout) |
| `make mismatch` | runs the fine offset bench over two draws of 30 fixed mismatch seeds (signoff's default and `--seed 7`) at slow_cold and fast_hot, outside CI, and writes `doc/results/mismatch.rst` and the per-sample `doc/results/mismatch.csv` |
| `make crossings` | runs each block's shortest bench and the conversion deck at four crossings of the supply, temperature and process ranges, outside CI, and writes `doc/results/crossings.rst` |
| `make phase` | converts a -49 dBm spur at 13 phases from -90 to +90 degrees against the reference at typical, outside CI, and writes `doc/results/phase.rst` |
| `make quadrature` | converts a -49 dBm spur at 8 phases from 0 to 315 degrees in quadrature mode, and once in power mode in phase, at typical, slow_cold and fast_hot, outside CI, and writes `doc/results/quadrature.rst` and `doc/quadrature_phase.png`; run it as `make quadrature RECORD_JOBS=3` on a shared machine |
| `make noise` | estimates the code noise from `.noise` at every corner, outside CI, and writes `doc/results/noise.rst` |
| `make transfer` | converts -58 to -46 dBm in 3 dB steps and -65 and -62 dBm at every corner, outside CI, and writes `doc/results/transfer.rst` and `transfer.csv` |
| `make model` | runs the model bench at slow_cold and fast_hot, outside CI, and writes `doc/results/model.rst` |
| `make plots` | draws the datasheet's plots into `doc/plots/` from the committed tables in `doc/results/` alone, and fails when one is missing |

`.ci/run` installs the Debian packages it needs and calls `make check`.

## Sign-off

The project's sign-off is `signoff run` on its two configurations. `signoff/eisprobe.toml`
simulates every chain bench at the typical, slow_cold and fast_hot corners with the drawn
cells extracted, runs the offset bench over 30 mismatch samples and plants the faults
listed in it. `signoff/eis_front.toml` checks the drawn cells (see below). The last line of
each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, with its reason. That list also holds
every part of the specification not yet built.

## Drawn front end

The multiplier and the IF amplifier are drawn by `layout/eis_front.py` with the kit's
KLayout PCells. Each cell holds two rows of devices on either side of a channel of Metal4
buses, one bus a net, and every terminal rises straight to its bus (on Metal3 from the
upper row, on Metal5 from the lower). In the mixer the transconductor pair is
common-centroid with a dummy at each end, each switching pair of the quad is
interdigitated, and the loads and capacitors of the two sides sit side by side, mirrored
about the cell's axis. The folded nodes fp and fn leave the channel and run on Metal5
above the quad, because their capacitance sets the folded-node pole. Each input pair of
the IF amplifier has an n-well of its own, tied to its sources.

Magic extracts every gate finger as a device of its own, so the wide devices use few, wide
fingers. Each mirror or replica group shares one finger size with its devices, as listed
below, and a mirror's ratio is its finger count over its diode's.

| Group | Finger (W by L, um) |
|---|---|
| transconductors xm1 and xm2, their vg_rf replicas xmndc and xmnc, and xmnr in eis_bias | 2 by 0.2 |
| mixer tail xmnt, its diode xmnd and the fold reference sink xmnf | 2 by 0.5 |
| fold sources xmf1 and xmf2 and their diode xmpd | 5 by 0.25 |
| switching quad and its vg_lo replica xmqr | 4 by 0.13 |
| IF tails xtail1 and xtail2 and their diode xtaildio | 2.5 by 0.5 |

`signoff run signoff/eis_front.toml` checks both cells for DRC, LVS and extraction, and
simulates the two rows of the drawn front end on the extracted netlists. It plants
`tests/faults/quad_gate_phase.patch`, which gives one quad device the wrong reference
phase, and LVS must catch it. The gains, areas and wiring capacitances below come from
that configuration's run in the clean-clone CI run named under Results (SIGNOFF PASS),
and the pole from `signoff sim signoff/eis_front.toml mixer_phase --corner
typical,slow_cold,fast_hot` on the same commit. Every figure is from the extracted layouts.

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| mixer conversion gain (`mixer_gain`), dB | at least 11 | 14.15 | 15.56 | 12.33 |
| IF gain at 100 kHz (`ifamp_gain`), dB | 16 to 24 | 19.95 | 22.81 | 16.28 |
| mixer folded-node pole (`mixer_phase`), GHz | above 2 | 2.28 | 2.41 | 2.12 |

| Cell | Area (um2) | Wiring capacitance (fF) | Extracted devices |
|---|---|---|---|
| eis_mixer | 33471 | 647 | 146 |
| eis_ifamp | 10247 | 243 | 54 |

The pole is not a row of that configuration. On the schematic (the same command with
`--schematic`) it reads 2.62, 2.75 and 2.46 GHz, and about 17 fF of wiring and
finger-to-finger metal on each folded node takes it down to 2.12 GHz at fast_hot once
extracted. Benches of the drawn cells may probe only ports and the nets labelled in the
top cell: fp, fn, tail, g1 and g2 in the mixer, and mid_p,
mid_n, tail1 and tail2 in the IF amplifier.

![eis_mixer layout](doc/eis_mixer.png)

![eis_ifamp layout](doc/eis_ifamp.png)

## Offset bench

The offset bench (`tb/offset.sp`) runs the sequencer's auto-zero and release from sources
timed in clock cycles, holds the DAC at code 0 and strobes the latch every cycle. The
phase lengths in `tb/offset_ramp.spice` must equal those in `rtl/eis_seq.sv`, and the
readout tests check that they do. After release an in-phase tone leads in from zero for a
quarter leg, ramps up for one leg of 0.4 us and down for another, and then turns up again.
The peak is set from the chain gain expected at the corner's temperature.

The readout (`tb/offset_trip.spice`) takes the trip of each leg as the one point where the
latch changes its decision and then holds it. Because the chain enters both legs already
following a ramp, the two trips lag alike, and their mean at the pin, referred to the
comparator through the chain gain, is the offset. The gain is the ladder's slope over the
middle half of each leg, delayed by the lag that the two trip times give. A trip outside
its window, a latch that is stuck or chatters, or a ladder that does not follow the ramp
gives no `offset_mv`, which fails the row. Each sample also prints these figures:

| Figure | Meaning |
|---|---|
| `chain_gain` | ladder slope over pin slope in mid-leg |
| `lag_ns`, `lag_mv` | delay of the trips behind the pin, in time and referred to the comparator |
| `resolution_mv` | change at the comparator input between two strobes |
| `offset_mv` | mean trip referred to the comparator input |

Note that the mean of the two trips moves in steps of half `resolution_mv`, about 0.3 mV.

### Fine offset bench

`make mismatch` runs the `offset_fine` bench of `tb/recorded.toml`, which resolves the mean
trip to 0.1 mV. Its deck (`tb/offset_fine.sp`) drives the chain as the CI deck does, and
the readout tests check that the two decks differ only in the tone and the readout. After
release the tone (`tb/offset_fine_ramp.spice`) steps out to 9 mV at the ladder for 120 ns,
then back to 0.5 mV short of zero, and holds there for 200 ns so that the ladder comes to
the middle slowly. It then sweeps through zero to 2.6 mV in 400 ns, about 0.15 mV a
strobe, and steps out to 9 mV for 80 ns. The down leg and the leg after it repeat this
inverted, each 0.68 us long. The shape is scaled by the CI ramp's gain estimate.

The readout (`tb/offset_fine_trip.spice`) finds each leg's trip with the same window checks
as the CI readout, so a stuck or chattering latch, a trip outside its window or a missing
ladder node gives no figure. It reads the ladder at the strobe that tripped and at the one
before and takes the trip at their mean, so the chain's lag does not enter. The ladder's
level with no tone is its mean over the first 60 ns of the down leg and of the leg after
it, which mirror each other. Each sample prints these figures:

| Figure | Meaning |
|---|---|
| `resolution_mv` | larger ladder step across the two strobes of a trip |
| `offset_mv` | ladder level with no tone less the mean trip |

A sample within about 1 mV of zero trips during the slow sweep and reads at 0.14 to
0.19 mV a step, so its offset is rounded by less than 0.1 mV. A sample further out, up to
about ±4 mV, trips where the ladder moves fast and reads at about 0.6 mV a step.
A sample costs about 1.33 times the CI bench's, for 2.28 us of simulated time against 1.74 us.

`make mismatch` runs the bench over two draws of 30 fixed seeds at slow_cold and fast_hot
and writes `doc/results/mismatch.rst`, one line a corner and draw, and
`doc/results/mismatch.csv`, one line a sample. The table names samples that read coarser
than 0.2 mV. Samples without a figure and draws that fail are included. `RECORD_JOBS` sets
its job count (4 by default).

## Logic bench

The `logic` bench of `signoff/eisprobe.toml` runs `make logic`, which compiles
`rtl/eis_seq.sv` with the real-number model `model/eis_model.sv` in Icarus and runs two
benches in a few seconds. The self-checking bench (`tb/logic/eis_seq_tb.sv`) prints one
line for each failed check and then `failures`, the number of failed checks. The reset test
(`tb/logic/eis_seq_reset.sv`) prints `reset_unknowns`. Both rows hold at zero, and no
corner bears on them.

The bench reaches the sequencer through a model of eis_pgate, as the chip does. The
sequencer's en is eis_pgate's `ready`, which rises 30, 51 or 72 ns after the bench's en
(the cases take the three in turn) and falls with en at once, so a pulse of en shorter than
the delay never reaches the sequencer. The sequencer's mode comes from a model of
eis_pgate's mode latch, which is transparent while en is low and closes when en rises. The
bench sets the mode pin 1 ns ahead of en. In every quadrature case it drops the pin 20 ns
after en, before the sequencer's first edge, so a sequencer that read the pin would run
the power mode. In two power-mode cases it raises the pin 20 ns after en instead.

The bench runs 32 power-mode conversions and 36 quadrature measurements whole and cuts 19
short with en or rst_n. Each is traced with one sample a clock cycle from the first edge
after ready and checked as follows.

| Check | Passes when |
|---|---|
| phase lengths | pd falls after 2 cycles of synchroniser, auto-zero lasts 32 cycles with the ladder bypassed in the first 24, release takes 2, the first trial comes 32 cycles after rf_short falls, the search takes 18, and valid rises in cycle 87 |
| release order | az1, az2 and rf_short fall in that order, on three successive edges, and never rise again in the conversion |
| bypass | high in the first 24 cycles of auto-zero and nowhere else |
| strobes | six strobes, each high for one cycle, in the third cycle of each bit |
| selects | row and col are one-hot at every strobe and select code 0 outside the search |
| search | each trial sets the next bit on the comparator's earlier decisions, and the registered code equals those decisions |
| code | the code agrees with the model (see below) |
| valid | valid, a stable code, pd high and code 0 selected are held until en falls, and everything clears within 1 ns of en falling |
| wake-up | every output rests at its reset level at each clock edge between en and ready, and en dropped 25 ns after it rose never starts the sequencer |
| quadrature sequence | two conversions, each with the phase lengths, release order, strobes and selects above, then one idle cycle with every control low and pd low at the macro, and valid in cycle 173 |
| sign | one more strobe comes at code 0, three cycles ahead of the MSB trial, and swap takes its inverted decision on the next edge, holds it through the search, is low again one cycle after code 0 returns, and moves only while code 0 is selected on both sides of the edge |
| signed search | each trial sets the next bit on the earlier decisions XOR the sign, and code_i and code_q equal the sign and those decisions |
| ref_q | low through the first conversion, high from the idle cycle until en falls |
| codes of the modes | code_i and code_q are zero in the power mode and until valid, code is zero in quadrature mode, and swap and ref_q stay low in the power mode |
| valid time | at most 2 us from en in the power mode and 4 us in quadrature mode |
| enable | en low for exactly three cycles starts a clean conversion, and en dropped in the synchroniser, auto-zero, release, settling, the first strobe or the last strobe clears the outputs with no valid, as it does in quadrature mode at the first conversion's last strobe, in the idle cycle, in the second auto-zero, at the second sign strobe and at the last strobe |
| reset | rst_n asserted during a conversion clears the outputs, and released 1, 10 or 19 ns after a clock edge with en high it starts a conversion whose phases keep their full length, in both modes |
| modes in turn | a power-mode conversion after a quadrature one and the reverse, so the latch and the clear see each change |

The expected code is taken from the model's own equations and parameters: the in-phase
level at the comparator over one code, rounded down and limited to 0 to 63. Where that
level lies within a margin of a threshold, either code next to it passes. The margin is
0.02 of a code plus the share of the level that the model's two ladder poles leave
unsettled at the first strobe (about 0.05 of a code at full scale with the default
parameters). The tones include codes 0 and 63, a tone above full scale, a level on a
threshold, codes 21 and 42 (alternating bits) and two tones whose in-phase product is
negative (180 and 100 degrees).

In quadrature mode the same equations give a signed level for each conversion, the second
with the reference advanced by 90 degrees, and the margin is taken at the sign strobe, 29
cycles after release. The sign must match the level's, and the magnitude is the level's
size rounded down and limited to 63. A level within the margin of zero passes with either
sign and magnitude 0. The model decides an exact zero as negative, so with no tone both
codes read -0. The spurs lie in all four quadrants, on both sides of both axes, less than a
code either side of zero, at magnitudes 1, 21, 42 and 63, and above full scale.

| Valid time | Power mode | Quadrature mode |
|---|---|---|
| clock edges from en to the edge that registers valid, 72 ns wake-up | 91 (1.808 us) | 177 (3.528 us) |
| clock edges from the release of rst_n with en high | 87 | 173 |

The chip asserts rst_n from power-up, before its inputs are defined, so the reset test
starts rst_n, en and mode unknown and drives them low at 1 ns. It releases rst_n between
clock edges with en low and then raises en for 200 cycles, long enough for a quadrature
valid. It runs once in the power mode and then, after asserting rst_n again, in quadrature
mode. It samples every output bit twice a cycle, and `reset_unknowns` is the number of bits
found unknown with en low plus the number found unknown after en rises, over both modes.
Note that a testbench which declares rst_n and en low at time zero gives the clear no
falling edge in Icarus, so every flop stays unknown. The chip's clear acts on its level,
and the RTL is unchanged.

`tb/logic/run_logic.py` prints the two figures only when both benches compiled, ran to
their end with status 0 and printed their count once, as a whole number. Each bench stops
itself with a non-zero status after a fixed number of cycles, so a bench that hangs gives
no figure.

| Figure | Value | Run |
|---|---|---|
| `failures` | 0 of 41918 checks, 11183 clock cycles | `make logic` on ff335c8, RTL and model, 1.4 s of CPU |
| `reset_unknowns` | 0 | the same run |
| `failures` with `tests/faults/az_release_order.patch` applied | 520 | `make logic` on a copy of ff335c8 with the patch applied |
| `failures` with `tests/faults/quad_sign_xor.patch` applied | 294, in 28 quadrature measurements and no power-mode conversion | the same, with this patch |
| `failures` with the sequencer's mode taken from the pin | 812 | the same, with the bench's `.mode (mode_l)` changed to `.mode (mode)`, not committed |

The planted fault `az_release_order` releases az2 one cycle ahead of az1. The model's code
does not change, and the release-order checks catch it. The planted fault `quad_sign_xor`
keeps each magnitude bit on cmp alone. swap stays low in the power mode, so every
power-mode conversion passes. Every quadrature measurement with a negative code fails on
its codes, because a negative product under 32 codes reads 63 and a larger one reads 0. A
sequencer wired to the mode pin runs the power mode in every quadrature case (six strobes,
no ref_q, no second conversion), and the quadrature mode in the power-mode cases whose pin
rises after en.

## Model

`model/eis_model.sv` is a real-number model of `eis_core` with the same control pins. It
takes the spur's peak at rf_in (`rf_peak_v`) and its phase, multiplies them by the mixer
and IF gains, filters the product through two poles, stores the ladder and DAC levels
while either comparator stage is auto-zeroed, and decides on each strobe. With ref_q high
the reference is advanced by 90 degrees, so the product follows the sine of the phase less
the lag, and with swap high the DAC's step enters the decision with the opposite sign, as
the crossbar in eis_dac gives it. Both pins stay low in the power mode, so its figures are
unchanged. Its parameters are block figures at one corner, which the model bench sets from
its own short decks in `tb/model/`. The model bench converts in the power mode. The model
top (`tb/model_top.sv`) also runs a quadrature measurement with `+mode=1` and then prints
`code_i` and `code_q` as signed numbers.

| Parameter | Figure | Deck |
|---|---|---|
| MIXER_GAIN_DB | `mixer_gain_db` | `mixer.sp`, -45 dBm in phase, sign flipped at 200 ns |
| MIXER_LAG_DEG | `mixer_lag_deg` | `mixer.sp`, output with the spur 90 degrees ahead over the in-phase output |
| IFAMP_GAIN_DB | `ifamp_gain_db` | `ladder.sp`, IF amplifier and ladder at 1 kHz |
| LADDER_POLE1_MHZ, LADDER_POLE2_MHZ | `ladder_pole1_mhz`, `ladder_pole2_mhz` | `ladder.sp`, two real poles fitted at 1 MHz |
| DAC_FULL_SCALE_MV, DAC_CODE0_MV | `dac_full_scale_mv`, `dac_code0_mv` | `dac.sp`, codes 0 and 63 with the string fed by eis_bias |

The lag is taken from a transient because the switching quad adds its own delay to the
folded node's, which a small-signal run misses. At typical the small-signal lag read 8.8
degrees, against 17.8 degrees from the transient and a peak at +18.4 degrees in `make
phase`.

The model bench (`tb/model_bench.py`, bench `model`) runs these decks on the corner's
netlist, converts with the model and `rtl/eis_seq.sv` in Icarus (`tb/model_top.sv`), and
then converts with the chain in ngspice, one slot a run. p20 is the least input power on a
0.1 dB grid that reads code 20 or more. Each search guesses its next level from the codes
read so far, each taken as proportional to the peak, and stops once two levels 0.1 dB
apart read under 20 and 20 or more. The model's search starts from the level that its
parameters give and may spend 12 conversions. The chain's search starts from the model's
p20 and may spend 5 slots, 4 to 5 core-minutes each in the clean-clone CI run. It stops
early once its readings put the chain's p20 more than the specification's 1.5 dB from the
model's, and then prints the span of levels where the chain's p20 can lie
(`p20_chain_first_dbm`, `p20_chain_last_dbm`) and, as `p20_error_db`, the least error
that span allows. A code that falls as the level rises, a level outside -80 to -30 dBm or
a search that spends its slots with the readings still within 1.5 dB of the model gives no
figure, and the bench then exits non-zero. The row `model_p20` judges `p20_error_db` at
typical.

The typical figures below come from the model bench of the clean-clone CI run on 268c80b,
and the slow_cold and fast_hot figures from `make model` (`doc/results/model.rst`, at the
same commit). All are with eis_mixer and eis_ifamp extracted. The parameters come from the
block decks, the model's p20 from the model and the chain's p20 from the transistors.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `mixer_gain_db` | 14.15 | 15.56 | 12.33 |
| `mixer_lag_deg` | 17.81 | 19.31 | 17.40 |
| `ifamp_gain_db` | 19.96 | 22.83 | 16.29 |
| `ladder_pole1_mhz` | 16.26 | 13.95 | 19.09 |
| `ladder_pole2_mhz` | 1.504 | 1.257 | 1.821 |
| `dac_full_scale_mv` | 92.27 | 121.41 | 59.50 |
| `p20_model_dbm` (model) | -54.9 | -56.8 | -53.2 |
| `p20_chain_dbm` (transistors) | -55.0 | -56.3 | -53.6 |
| `p20_error_db` (at most 1.5 at typical) | 0.1 | 0.5 | 0.4 |
| cost, core-minutes | 17.1 (3 slots) | 20.6 (5 slots) | 17.1 (4 slots) |

The planted fault `tests/faults/dac_bias_crossed.patch` crosses the comparator and DAC
bias outputs where `eis_core` instances eis_bias. The model's decks wire their own bias,
so the model keeps its parameters and its p20 of -54.9 dBm at typical. The chain reads
code 8 there and code 19 at -47.5 dBm, so its p20 lies at -47.4 dBm or above, and the bench
stops after those two slots with `p20_error_db` at 7.5, the least error they allow; the row
fails (`signoff sim signoff/eisprobe.toml model --corner typical` on a copy with the patch
applied, eis_mixer and eis_ifamp extracted, 13.1 core-minutes on a loaded machine).

## Sequencer and flow

`rtl/eis_seq.sv` counts the edges of one conversion in a single 7-bit counter and registers
every analog control from it, so the macro sees no decode glitch on pd, rf_short, az1, az2,
bypass or strobe. The DAC selects are decoded from the trial and a registered search flag,
which change together at most once a bit, two cycles ahead of the strobe. The sequencer has
23 flops because each leaks about 100 nA at ff and 125 C, and the power-down row counts
them. One latch and an AND gate ahead of every flop stop the clock while en is low.

`make flow` takes the sequencer through the stock OpenROAD-flow-scripts for ihp-sg13g2
(`flow/config.mk`, `flow/eis_seq.sdc`, run by `flow/run_flow.py`) at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate at 50 MHz. The clock tree
is built behind the gate only, so clk reaches just the latch and the AND, and the ports are
left unbuffered. `flow/run_flow.py` prints the worst setup and hold slack over both corners
and the violations after detailed routing, and it fails on a missing or garbled report.
`make cells` turns the routed netlist (198 cells, 1,748 transistors, fillers and taps left
out) into a subcircuit of the kit's cells for the power-down deck
(`flow/netlist_spice.py`).

| Figure | Value | Run |
|---|---|---|
| worst setup slack | 8.92 ns | CI, `flow` bench |
| worst hold slack | 0.09 ns | CI, `flow` bench |
| routing violations | 0 | CI, `flow` bench |
| active power, slow corner | 36.7 uW | the flow's `report_power`, default activity |
| active power, fast corner | 55.9 uW | the same report |
| flow cost | about 2 core-minutes with NUM_CORES at 2 | `make flow` under `/usr/bin/time`, outside CI |


## Files

| Path | Contents |
|---|---|
| `spice/` | one leaf cell a file, and `eis_core.spice`, which wires them |
| `rtl/` | the sequencer |
| `flow/` | the OpenROAD flow's configuration, constraints, run script and netlist converter |
| `model/` | the real-number model of `eis_core` |
| `tb/` | one deck a bench, the rig and readouts they share, the d_cosim wrapper, block benches in `tb/blocks/`, the logic bench and reset test in `tb/logic/`, the model bench with its decks in `tb/model/`, the phase sweep in `tb/phase/`, the noise deck of the recorded runs (`tb/recorded.toml`), the crossing corners, and the scripts that table recorded runs, read the tables back and draw the plots |
| `signoff/` | the configuration, the copied limits and the pending list |
| `layout/` | the drawing script of the front end and its snapshot script |
| `doc/` | the datasheet, design review table, design notes, the layout snapshots, the datasheet's plots in `doc/plots/` and recorded results in `doc/results/` |
| `tests/` | readout tests, their cases and the planted faults |
