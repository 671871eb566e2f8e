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

The analog macro `eis_core` (SPICE, six leaf cells in `spice/`) and the sequencer
`eis_seq` (`rtl/eis_seq.sv`) are delivered separately and joined at chip level.

## Results

RESULTS_TABLE

## Set-up

You need the machine's own tools on PATH: ngspice 45 with its Icarus bridge (ivlng),
Icarus Verilog, Python 3, GNU make and the IHP SG13G2 kit under `PDK_ROOT`. The sign-off
command `signoff` must be installed too, because the project's checks are its runs.

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer and converts a -55 dBm and a -52 dBm tone at the typical corner, printing both codes (`code_m55`, `code_m52`) |
| `make check` | what CI runs: builds everything, runs `signoff run signoff/eisprobe.toml` whole, runs the project's own tests and prints `signoff/pending` |
| `make blocks` | runs the block benches at every corner, into `build/blocks/` |

`.ci/run` installs the Debian packages it needs and calls `make check`.

## Sign-off

`signoff run signoff/eisprobe.toml` is the project's sign-off. It simulates every bench at
the typical, slow_cold and fast_hot corners, runs the offset bench over 30 mismatch samples
and plants the faults listed in the configuration. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, with its reason. That list also holds every part of the specification
not yet built.

## Files

| Path | Contents |
|---|---|
| `spice/` | one leaf cell a file, and `eis_core.spice`, which wires them |
| `rtl/` | the sequencer |
| `tb/` | one deck a bench, the rig and readouts they share, the d_cosim wrapper, block benches in `tb/blocks/` |
| `signoff/` | the configuration, the copied limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | readout tests, their cases and the planted faults |
