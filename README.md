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

The figures below are printed by the named bench of `signoff run signoff/lecmono.toml` in @CIRUN@,
at the corners tt (tt, 1.2 V, 27 C), slow (ss, rppd and cmim wcs, 1.08 V, -20 C) and fast (ff, bcs,
1.32 V, 85 C). Rows with supply and temperature in parentheses ran at the four ends of both ranges at
each corner. The monostable (with its trim array inside) and the DAC are simulated as extracted from
their layouts, marked *extracted*; the other blocks are transistor schematics with estimated wire
loads. The loop model, the sequencer's own bench and its flow are not built yet.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
@TABLE@

The jitter is an estimate from `.noise` and kT/C at each corner, because ngspice has no periodic noise
analysis. In power-down the closed DAC window holds the resistors at vcm, so a full-scale input still
drives @INPUTUA@ uA a side into the macro through Rin1 and Rdac1 (`power`, tt); no row limits it.

The crossings that the three corners leave out are in `doc/crossings.rst` (`make crossings`, outside
CI). There OTA1's DC gain falls below 60 dB at 85 C and 1.08 V (53.7 to 59.9 dB), and `wakeup` gives no
figure at two of the nine crossings. Both are listed in `signoff/pending`. The crossings ran before the
monostable was drawn, on its schematic without wire estimates and with the shorter timing resistor
of that time, so its figures there are the schematic's.

### Run time

@RUNTIME@

## Commands

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog, Yosys and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

The main job, the whole transistor loop at the typical corner, trimmed, with +0.4 FS DC at its input.
It prints its progress (the trim sweep, then every 16 clocks of 272), and at the end the trim code,
the peak integrator swings and the sinc2 mean over 256 clocks. It takes @LOOPTIME@:

    python3 -m pip install -r requirements.txt && make loop

The tests of the trim routine and of the measurements:

    python3 -m pip install -r requirements.txt && make test

CI (`.ci/run`) builds the sequencer and the layouts, runs the tests and `signoff run` on every
configuration in `signoff/` side by side, and prints its wall and CPU time. `make layout` draws the
DAC, the trim array and the monostable into `build/gds/` and writes the monostable's extraction with
its fingers merged; `make pictures` draws the PNGs in `doc/`. `make crossings` runs each block's
shortest bench at the crossings and writes `doc/crossings.rst`.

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
| `flow/` | synthesis of the sequencer to kit cells and its SPICE netlist, the monostable's extraction and finger merge |
| `layout/` | KLayout scripts of the DAC, the trim array and the monostable |
| `benches/` | ngspice decks and the command benches' scripts |
| `model/` | the trim routine and the measurements the benches use |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/faults/` planted faults |
| `signoff/` | the macro's sign-off configuration, the drawn blocks' configurations, the copied limits and the pending list |
| `doc/` | design review table, design failure notes, the crossings and the layout pictures |
