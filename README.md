# Lecmono

Lecmono is a second-order, single-bit, continuous-time sigma-delta modulator for a wearable
biopotential chip on IHP SG13G2. It converts a 2 kHz band at a 512 kHz clock (OSR 128) and feeds back
with delayed return-to-zero pulses: each DAC pulse starts half a period after the sampling edge and
lasts T/4 (488.3 ns). The chip has no faster clock, so a trimmed RC monostable sets the width. The
macro is hand-written SPICE on the kit's sg13_lv MOS, rppd resistors and cap_cmim capacitors, with a
SystemVerilog sequencer that holds the integrators in reset after power-down.

```
                  vrefp vrefn vcm
                         |
 inp,inn --Rin1--+--[C1, OTA1]--x1--Rin2--+--[C2, OTA2]--x2--> StrongARM + SR latch --q--> dout
                 |                        |                      (rising clk)
               Rdac1                    Rdac2
                 |                        |
                 +---- three-level RZ DAC +<-- q, window
                                 ^
 clk --> clock gate --> monostable: rppd into cap_cmim + 4-bit trim --> window --> window_out
              ^         (starts on the falling edge)
 pd --> bias (beta multiplier, bias_ok) --> sequencer (bias_ok synchroniser, four clocks) --> rst_int, ready
```

## Macro ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | analog input, vcm +/- 0.4 V peak at full scale |
| vcm, vrefp, vrefn | in | common mode (0.6 V) and DAC references (0.9 V, 0.3 V) |
| clk | in | 512 kHz, 50 % duty; the rising edge samples, the falling edge starts the pulse |
| pd | in | power-down, high active; must be high while the supply ramps |
| trim0 to trim3 | in | monostable trim code, trim0 the least significant bit |
| dout | out | bitstream, valid after the rising edge |
| ready | out | high once the integrators are released |
| window_out | out | buffered DAC window, for the production trim |

## Results

Every figure below is from the transistor schematic (estimated wire loads, no layout yet), printed by
the named bench of `signoff run signoff/lecmono.toml` in the CI run of commit 69be1f5, whose circuits
and benches are the ones here, at the corners tt (tt, 1.2 V, 27 C), slow (ss, rppd and cmim wcs, 1.08 V, -20 C) and fast (ff, bcs, 1.32 V, 85 C). Rows
with supply and temperature in parentheses ran at the four ends of both ranges at each corner. The
loop model, the sequencer's own bench and its flow are not built yet.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Sinc2 mean error at +0.4 FS DC, trimmed | at most 2 % FS | 0.11 | 0.39 | 0.30 | `loop_dc` |
| Same, 3 mismatch samples at tt | at most 2 % FS | 0.50 to 1.71 | | | `loop_dc` |
| Peak swing x1 / x2, differential | | 0.42 / 0.22 V | 0.32 / 0.15 V | 0.50 / 0.30 V | `loop_dc` |
| Pulse width error, trimmed (1.08 to 1.32 V, -20 to 85 C) | at most 3 % | 1.05 | 1.00 | 1.11 | `pulse` |
| Same, 5 mismatch samples at tt | at most 3 % | at most 1.17 | | | `pulse` |
| Trim code chosen | | 6 | 0 | 14 | `pulse` |
| Untrimmed width error (code 8, 27 C, 1.2 V) | reported | 4.9 | 24.3 | 12.8 | `pulse` |
| Width at window_out against the DAC window | at most 0.3 % | 0.03 | 0.04 | 0.01 | `pulse` |
| Pulse-width jitter (estimate from .noise and kT/C) | at most 100 ps | 73.6 | 75.4 | 73.0 | `jitter` |
| Same at 85 C and 1.08 V | at most 100 ps | 97.4 | 98.4 | 93.9 | `jitter` |
| OTA1 DC gain / phase margin / CM phase margin | 60 dB / 55 deg / 55 deg | 69.3 / 111.5 / 66.7 | 70.5 / 108.3 / 67.5 | 66.8 / 112.0 / 64.8 | `ota1` |
| OTA2 DC gain / phase margin / CM phase margin | 60 dB / 55 deg / 55 deg | 70.7 / 110.8 / 68.0 | 72.2 / 107.9 / 68.6 | 68.3 / 110.8 / 66.3 | `ota2` |
| Bias start-up to 90 % | at most 8 us | 1.68 | 1.74 | 1.61 | `bias_start` |
| Wake-up to a running loop | at most 20 us | 12.70 | 12.71 | 12.70 | `wakeup` |
| Active power | at most 150 uW | 104.5 | | | `power` |
| Power-down current, references and vcm included | at most 200 nA | 63.2 | | | `power` |
| DAC window left in power-down | at most 0.1 V | 78 nV | | | `power` |
| SNDR at -6 dBFS (model) | at least 74 dB | not built | | | |

The jitter at 85 C and 1.08 V meets its row with under 2 % to spare, and the mismatch samples of the
loop show how OTA1's offset, multiplied by 1 + Rin1/Rdac1 = 6.3, moves the DC mean (1.71 % FS in
the worst of three samples). Both are the first things to improve.

### Run time

A 20-clock run of the whole macro was timed first: the 16-code trim sweep (22 clock periods at a 5 ns
longest step) took 5.2 CPU-minutes and 20 loop clocks 4.6 CPU-minutes, about 14 CPU-seconds a clock,
because every clock edge ripples through some twenty transistor-level gates. `loop_dc` therefore runs
272 clocks and has a 120-minute limit. At tt it took 53 minutes of wall time and 50 CPU-minutes on a
loaded 8-core machine. The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 52
minutes of wall time and 384 CPU-minutes on 8 cores, well over the 200 CPU-minutes that would let it
finish within 120 minutes on 2 cores. That budget is listed as open in `signoff/pending`.

## Drawn blocks

The DAC, the trim array and the monostable are drawn by KLayout scripts on the kit's PCells
(`layout/`, `make layout`, pictures in `doc/` by `make pictures`). Each has a sign-off configuration
of its own for DRC, LVS, extraction and one row on the extracted netlist. In `signoff/lecmono.toml`
the monostable, with the trim array inside its layout, and the DAC are simulated as extracted.

| Block | Area | Row on the extracted netlist | tt | slow | fast |
|---|---|---|---|---|---|
| dac | 704 um2 | vcm switch on-resistance, at most 3000 Ohm | 652 | 2080 | 457 |
| trim_array | 3889 um2 | worst code step against the mean, at most 10 % | 3.36 | 3.09 | 3.70 |
| monostable | 34719 um2 | width error at code 8, 27 C and 1.2 V, -18.9 to 21.6 % | 0.77 | 19.11 | -16.04 |

In the trim array each bit's units stand in columns of their own (bit 2 on the left, bit 3 in the
two middle columns, bits 1 and 0 with the free slot on the right), inside a ring of grounded dummies.
An off bit's bottom plate floats, so any coupling between two bits' plates or lines moves the code
steps. Every bottom-plate line therefore runs only under its own bit's plates to a switch outside the
ring, and bit 1 leaves upwards so that it never passes under bit 0. Every unit has the same via stack
and a TM1 stub on each side that is not joined to a neighbour, so that each bit's plate parasitic
grows with its unit count.

The monostable's comparator pair sits under the right edge of ct2, with ct1, ct2 and the trim array
to its left and the threshold capacitors and divider to its right, so ramp and vth rise straight from
the pair into their plates. The channel between the N and P rows is split in two halves (N devices
reach the lower one, P devices the upper one), and every track spans only its own pins. Ramp and vth
run on the lowest tracks with a grounded track above each. Extracted, ramp carries 60 fF of wiring, of
which about 40 fF is the fringe of the MIM top plates, vth 59 fF, and no other signal net more than
84 fF (c1). The fixed timing capacitors (23.7 and 21.0 um square) centre the untrimmed width at code
8 between the row's limits at the slow and fast corners. With the extracted monostable, `pulse` picks
codes 8, 2 and 15 at tt, slow and fast, and its worst trimmed errors over supply and temperature are
1.92, 1.66 and 2.21 %. The fast corner uses the last code. The row takes a step as 2.7 % of T/4 at
every corner, but a step scales with the corner's RC: it is 15.0 ns (3.1 % of T/4) at slow and
10.3 ns (2.1 %) at fast, so the codes reach about -14.7 to +24.8 % and the row's window sits towards
the fast end of that reach.

## Commands

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog, Yosys and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

The main job, the whole transistor loop at the typical corner, trimmed, with +0.4 FS DC at its input.
It prints the trim code, the peak integrator swings and the sinc2 mean over 256 clocks:

    python3 -m pip install -r requirements.txt && make loop

The tests of the trim routine and of the measurements:

    python3 -m pip install -r requirements.txt && make test

CI (`.ci/run`) runs the tests and `signoff run` on every configuration in `signoff/`.

## Production trim

The trim is set at 27 C and 1.2 V. The tester steps the code through 0 to 15, one code a clock period
with the clock running and the modulator powered up, and measures the width of each high pulse at
`window_out`. The trim routine (`model/trim.py`) then picks the code whose worst error from T/4 over
-20 to 85 C is least, using rppd's coefficient of 170 ppm/K. The benches `pulse` and `loop_dc` trim
exactly this way before they measure.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: bias, ota1, ota2, integrator, comparator, dac, monostable, trim_array, lecmono |
| `rtl/` | the sequencer |
| `flow/` | synthesis of the sequencer to kit cells and its SPICE netlist |
| `benches/` | ngspice decks and the command benches' scripts |
| `model/` | the trim routine and the measurements the benches use |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/faults/` planted faults |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `doc/` | design review table and design failure notes |
