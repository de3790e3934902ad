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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its minimum, typical
and maximum over the corners, the production trim, the interface requirements and the main curves.
The main rows, from the clean-clone CI run of commit 50aa8a7 (an empty HOME, 8 cores), at the corners
tt, slow (ss, wcs passives, 1.08 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C):

| Row | Limit | tt | slow | fast | Level |
|---|---|---|---|---|---|
| SNDR, -6 dBFS tone, 2 kHz band | at least 74 dB | 80.74 | 80.32 | 80.22 | model |
| Same, 5 mismatch samples at tt | at least 74 dB | 80.44 to 81.83 | | | model |
| Sinc2 mean error at +0.4 FS DC, trimmed | at most 2 % FS | 0.70 | 0.81 | 0.04 | transistors |
| Same, 3 mismatch samples at tt | at most 2 % FS | 0.73, 0.66, 0.63 | | | transistors |
| Model against transistors, sinc2 mean | at most 0.5 % FS | 0.061 | 0.024 | 0.000 | model |
| nbias / pbias ripple at the OTAs' gates, loop running | at most 2 mV | 0.24 / 0.04 | 0.28 / 0.05 | 0.30 / 0.04 | transistors |
| Same, 3 mismatch samples at tt | at most 2 mV | 0.23 to 0.25 / 0.04 to 0.05 | | | transistors |
| Pulse-width error, trimmed, over supply and temperature | at most 3 % | 1.59 | 1.66 | 0.92 | extracted |
| Same, 5 mismatch samples at tt | at most 3 % | 0.73 to 2.35 | | | extracted |
| Pulse-width jitter (estimate), at 85 C and 1.08 V | at most 100 ps | 79.1 | 81.5 | 76.5 | extracted |
| Wake-up to a running loop | at most 20 us | 13.02 | 13.15 | 13.00 | transistors |
| Active power | at most 150 uW | 88.4 | 52.8 | 147.6 | transistors |
| Power-down current, tt | at most 200 nA | 110 | | | transistors |

That run ended SIGNOFF PASS for all four configurations: all 36 rows of `signoff/lecmono.toml` met
and every planted fault caught. Only `ci-time` stays in `signoff/pending`. The crossings that the
three corners leave out ran again, outside CI, on the final circuits (`make crossings`,
`doc/crossings.rst`, run in the clean clone of that CI run after it ended, 24.4 minutes of wall
time and 82 CPU-minutes), and every row was met at all nine. The closest is OTA2's common-mode phase margin (schematic), 57.2 deg of at
least 55 at ss MOS with bcs passives, 1.08 V and -20 C (62.0 deg there before OTA2's currents were
cut); the trimmed width (extracted monostable) is at most 1.75 % of 3 % (ss MOS, -20 C, 1.08 V), and 0.22 % at ff MOS with
typical passives, 85 C and 1.32 V, the crossing that was closest before at 2.88 %.

### Run time

The clean-clone CI run of commit 50aa8a7, on an otherwise idle 8-core machine, took 41.8 minutes of
wall time and 242.9 CPU-minutes, against a budget of 30 minutes and 150 CPU-minutes, and ended
SIGNOFF PASS on all four configurations. Neither budget is met, so `ci-time` stays in
`signoff/pending`, and the run is also over the 200 CPU-minutes that CI must never exceed, which a
2-core machine finishes within CI's 120 minutes. Two of its six `loop_dc` loops stalled at a window
close (fast, 0.75 T into clock 126, and mismatch sample 2, 0.75 T into clock 68) and ran again under
gear integration, 34.5 and 32.2 CPU-minutes against 18.4 to 20.0 for the other four, and `power`
ran again with a shorter step at tt and slow. The fast loop ends last, and with the planted faults
after it sets the wall time. The run of commit 6710f1f, whose monostable extraction had 0.06 fF more
on the ramp, took 30.5 minutes and 183.1 CPU-minutes: there only mismatch sample 3 stalled (8.75
clocks in, 23.1 CPU-minutes against 14.9 to 15.9 for the other five loops). A change that small
moves the stalls to other window closes, so which loops stall is not a property of the bench.
Most benches also ran more slowly than in the run of 6710f1f: the remainder (schematic benches, the
drawn blocks' configurations, builds and tests) took 6.6 against 5.7 CPU-minutes, as on the slower
day of the run of 2686cc4, which took 33.5 minutes and 206.8 CPU-minutes on the
circuits of 64791e2 (26.9 minutes and 170.0 there; see the failure notes). The earlier run of
commit edcdf57, with the comparator at 2/3 of a unit, took 40.8 minutes and 205.6 CPU-minutes,
because its slow loop stalled 270 clocks in and ran again from the start.

Each command bench prints its own CPU time with that of the simulators it ran (`cpu_seconds`), and
the measured column sums them over the bench folders of the run of 50aa8a7 (in brackets, that of
6710f1f); the deck benches, the drawn blocks'
configurations, the build and the tests share the rest of the total. The allocation is what the
budget leaves each bench once the drawn integrators of the next stage are priced in: their
extraction is sized from the monostable's, which added 39 % to a clock of the whole macro, on the
three whole-macro benches.

| Bench or step | Runs | Allocation, CPU-minutes | Measured, CPU-minutes |
|---|---|---|---|
| `loop_dc` (trim sweep, 272 clocks of the macro, the model) | 6 | 55 | 143.5 (100.3) |
| `pulse` (8 trim sweeps, 35 widths) | 35 | 12 | 21.1 (18.2) |
| `model` (block runs, then the loop model) | 8 | 10 | 19.0 (21.2) |
| `jitter` | 6 | 7 | 13.1 (11.2) |
| `power` (trim of the monostable, then the macro) | 3 | 5 | 21.0 (12.0) |
| `wakeup` | 3 | 4 | 12.4 (8.4) |
| the four planted faults | | 5 | 6.2 (6.1) for the model fault, the rest in the remainder |
| `ota1`, `ota2`, `int1_noise`, `bias_start`, `ota1_offset`, drawn blocks' configurations, `logic`, `flow`, build and tests | | 9 | 6.6 (5.7), the remainder |
| room for the drawn integrators (39 % on `loop_dc`, `wakeup` and `power`) | | 25 | |
| total | | 132 | 242.9 (183.1) |

A `loop_dc` run takes 13 to 20 CPU-minutes when it does not stall, almost all of it in the loop's
272 clocks. The whole macro evaluates some 226 PSP103 devices, and no setting tried so far cuts the
three clusters of time points at the clock edges and the window's close by the factor the budget
needs. The attempts are in the table below.

A 24-clock run of the whole macro at tt took 167 CPU-seconds on the schematic, 287 with Magic's
extraction of the monostable and 232 with its fingers merged, on a machine shared with other
simulations. On commit c1f9441 the same run took 66 CPU-seconds (13360 accepted and 4465 rejected
time points, 60939 Newton iterations), and the 24-clock rows below compare with it. Because the CPU
time of a run moves by up to a tenth on a shared machine, those rows give time points and Newton
iterations, which do not move. Every change of simulator setting was checked once against the
stricter setting at tt:

| Change | Compared with | Result | Used |
|---|---|---|---|
| width transients at a 5 ns longest step | 2 ns | widths within 0.03 %, a third less time | yes, until the comparator's current was cut |
| width transients at 2 ns again | 5 ns, `pulse` at fast with the comparator at 2/3 of a unit | trimmed width at 85 C and 1.32 V 495.40 ns against 491.85 (0.7 %), as `jitter` at 0.5 ns (495.41) and the loop's windows (495.44); the same code; time within the spread of a shared machine | yes |
| `power` at 20 ns | 5 ns | active power 0.3 %, power-down current 0.01 %, a third less time | yes |
| `wakeup` at 20 ns | 5 ns | same wake-up time on the schematic, but stalls on the extracted macro | no |
| `loop_dc` with trapezoidal integration | gear | sinc2 mean 0.012 % FS, loop width 0.016 %, a quarter less time | yes |
| `loop_dc`'s loop at `xtrtol=2` (ngspice sets `trtol` to 1 with XSPICE devices) | gear at `trtol` 1 | sinc2 mean 0.012 % FS, loop width 0.014 %, 13 % less time than trapezoidal at 1 | yes |
| `loop_dc`'s loop at `xtrtol=2`, again after the OTA1 and bias repairs | gear at `trtol` 1, tt | sinc2 mean 0.40540 against 0.40552 (0.012 % FS), loop width 480.921 against 480.851 ns (0.015 %) | yes |
| `loop_dc`'s deck with `rshunt=1e12` | the same deck without it (CI of afe447f) and gear at `trtol` 1 | at tt sinc2 mean 0.40540 both, width 480.922 against 480.921 ns; the two samples that stalled in CI ran through, within 0.025 % FS of their gear restarts; no stall in four trial loops nor in the six of the CI of 89b7f19 | yes |
| `loop_dc`'s trim sweep at `xtrtol=2` | the sweep at `trtol` 1 | all 16 widths within 0.01 ns, the same code, 11 % less time | yes, until the sweep of the monostable alone |
| gear at `xtrtol=2` for the loop's first try | trapezoidal at `xtrtol=2` | one of four loops at tt (nominal and three samples) stalled after about 215 clocks | no |
| `loop_dc`'s loop at `xtrtol` 3 or 7 | `xtrtol=2` | one pulse in ten to twenty 2.4 % short (trigger latch flips), up to 35 % less time | no |
| trim sweep at a 10 or 20 ns longest step | 5 ns | widths 0.5 % off at code 15 (10 ns), two short pulses and another code (20 ns) | no |
| `jitter`'s transient at a 2 ns longest step | 0.2 ns (CI of c15abe6) | at tt 64.01 against 64.0 ps, 81.98 against 82.0 ps at 85 C and 1.08 V, kick 13.8 mV both, a quarter of the time; but on the schematic at fast the trigger latch flipped within one step | no |
| `jitter`'s transient at 0.5 ns | 1 ns on the schematic at fast; 0.2 ns in the CI of c15abe6 | 63.85 and 81.48 ps at both steps; in the CI of afe447f 64.0, 67.4, 60.8 ps and 82.0, 83.8, 79.2 ps at 85 C and 1.08 V, as at 0.2 ns; a third of the time | yes |
| `pulse` with trapezoidal integration | gear | one trimmed width 0.23 % off | no |
| `chgtol` of 1e-13 and 1e-12 | 1e-14 | widths 0.5 % off, or on the 2 ns step grid | no |
| clock gate in transistors, flops co-simulated | whole sequencer co-simulated | the same time points, 13 % more time | no |
| `loop_dc`'s trim sweep on the monostable deck at 2 ns, with that deck's instances listed first in the macro under mismatch | the strict run's sweep of the macro (gear at `trtol` 1, 5 ns) at tt; the macro's sweep at `xtrtol=2` at slow, fast and in mismatch samples 1 and 2 | code 7 both at tt, the 16 widths within 0.006 %; codes 2, 14, 8 and 7 both at slow, fast and in samples 1 and 2, widths within 0.008, 0.020, 0.014 and 0.013 %; 38 to 47 CPU-seconds against 75 to 97 | at the corners; under mismatch until the stalls below |
| the same sweep without reordering the macro | the macro's sweep, mismatch sample 1 | another sample: widths 0.23 % shorter, code 8 against 7 | no |
| the macro reordered in every run | its own order, tt | the loop stalled at 234.75 T, where its own order runs through, and ran again under gear (sinc2 mean 0.40674 and width 481.562 ns, as the strict run), 29.4 CPU-minutes in all | no |
| the macro reordered under mismatch, on the final circuits | its own order | all three sample loops of a clean-clone CI run of 485b170, stopped there, stalled at a window close (0.75 T into clocks 182, 201 and 249) and ran again under gear, where the corners' loops ran through; the samples sweep the macro again | no |
| the monostable deck's sweep at 5 ns | 2 ns, tt and fast | codes 14 and 15 0.6 % short at tt, codes 7, 11, 12, 13 and 15 0.53 to 0.64 % short at fast, the others within 0.05 %, the same codes; 27 against 47 CPU-seconds | no |
| every trim sweep ending at 22 T | 23 T, monostable deck at tt | the same 16 widths to the last digit, 4 % fewer time points | yes |
| `loop_dc` with the monostable sweep, ending at 22 T | the strict run at tt | code 7 both, and the loop the same as before the sweep moved: sinc2 mean 0.40686 against 0.40674 (0.012 % FS), loop width 481.633 against 481.562 ns (0.015 %); 12.5 CPU-minutes against 23.3 | yes |
| `loop_dc`'s loop at a 40 ns longest step | 20 ns, 24 clocks at tt | the same 23 decisions, loop widths 0.008 % shorter; 6 % fewer time points, but only 2.5 % fewer Newton iterations, and 70.5 against 70.7 CPU-seconds in two runs side by side | no |
| `dac_bridge` edges of 0.2 or 2 ns at the co-simulated sequencer's outputs | 1 ns, 24 clocks at tt | time points within 0.4 %, Newton iterations within 1.4 %, loop widths within 0.002 % | no |
| trapezoidal damping `xmu=0.3` | 0.5, 24 clocks at tt | loop widths 0.45 % longer, 4 % more Newton iterations | no |
| `abstol=1e-10` | 1e-12, 24 clocks at tt | loop widths within 0.002 %, 2.8 % fewer Newton iterations | no |
| `wakeup` at a 10 ns longest step first | 5 ns at tt, slow and fast | no stall; wake-up time within 0.001 us, common modes within 2 uV, first-pulse error 0.59 against 0.58 % at fast; 198, 169 and 148 against 216, 179 and 157 CPU-seconds | yes |
| `pulse`'s four supply and temperature runs of a corner or mismatch sample sharing one trim sweep at 27 C and 1.2 V | a sweep in every run (CI of 2686cc4) | all 25 runs at tt (the corner and five samples, each at four supply and temperature cases) print the same figures and the same 16 widths to the last digit; 13.1 against 27.0 CPU-minutes | yes |
| a stalled loop retried first with trapezoidal integration at a 15 ns longest step | gear at 20 ns (mismatch sample 3 of the CI of 2686cc4) | the loop ran through the window close where trapezoidal at 20 ns stalls, with fewer time points than gear (159903 against 242876), but twelve pairs of its time points fell within the 1 ps that `wrdata` prints, and the measurements refuse a time that does not increase | no |

The three loops that stalled in the runs of commit afe447f (two in its CI run, one in the gear trial)
all stopped at the window's close, 0.747 T into their clock, with Newton failing rather than the
truncation error naming a node. With the node shunt, none of the six loops of the CI run of 89b7f19
stalled.

At the corners `loop_dc` sweeps its trim code on the monostable deck of `pulse` (`monostable_deck` in
`benches/common.py`), behind the macro's clock inverters and window buffers, at a 2 ns longest step.
ngspice draws a mismatch sample device by device in the order of the expanded netlist, so a smaller
deck draws another sample. A mismatch sample therefore sweeps the whole macro in its own process, as
the strict run (`--strict`) does. For a while the bench wrote a copy of `lecmono` with the monostable
deck's instances first, so that both decks drew the same sample, but in a clean-clone CI run of
commit 485b170 (stopped once the stalls were seen) all three reordered sample loops stalled at a window close and ran again under gear,
while the three corner loops in their own order ran through.

On commit c1f9441 at tt, run by hand on a machine shared with other simulations, the bench took 12.5
CPU-minutes with a 39-second sweep, mismatch sample 1 took 12.8, and the strict run 23.3. Before
these changes, `signoff sim` of the bench at tt took 17.9 minutes of wall time, 3.1 of them in the
macro's sweep, which stalled at 22.81 T and ran again. The loop itself takes about 12 CPU-minutes, and no
setting in the table shortens it: its time points sit in the three clusters at the clock edges and
the window's close, where the steps fall to about 10 ps through the switching logic.

## Bias and power

The bias block is a weak-inversion beta multiplier whose 1 uA unit is PTAT over rppd: 0.71, 1.02
and 1.45 uA at slow, tt and fast (`bias_start`). Every OTA current is a copy of nbias or pbias, and
both lines carry 1 pF where they leave the block. The monostable's comparator starves between pulses
and wakes with every ramp, and its tail's swing once kicked nbias by 26.5 mV peak to peak in every
clock (`doc/failures.rst`). Its gate line, ncomp, therefore comes from a diode of its own with 3 pF,
a copy of the core's unit, so the comparator's 72-unit tail keeps its 72 uA while it is awake and
its current at the crossing, its delay and its jitter stay as they were. The kick now stays on ncomp,
while nbias and pbias ripple by a few tenths and a few hundredths of a millivolt (`loop_dc`, rows
`nbias_ripple` and `pbias_ripple`, at most 2 mV). ncomp settles to 1 % within 5.0 us of pd falling at
slow, long before the integrators are released (`bias_start`, `comparator_settle_us`). The
monostable's layout was not redrawn, because its bias pin simply takes ncomp in place of nbias.

The bias current is PTAT, so the fast corner (1.32 V, 85 C) draws the most. Before this change the
macro drew 159.5 uW there at code 8. A run of the power deck with a supply source for each block
(once, not kept as a bench) put 54.8 uA in integrator 1, 23.3 uA in integrator 2, 36.1 uA in the
monostable and 5.2 uA in the bias. The OTAs' class-A second stages and OTA2's pair gave up the
difference: OTA1's sinks went from 12 to 9 units a side, OTA2's from 4 to 3, and OTA2's pair from 6
to 4 units. A comparator at 2/3 of a unit would have saved as much, but its longer delay left the
trim range too short at the slow corner. `power` now trims the monostable first, as the production
test does, and the row `active_power_corners` holds 150 uW at every corner.

## Drawn blocks

The DAC, the trim array and the monostable are drawn by KLayout scripts on the kit's PCells
(`layout/`, `make layout`, pictures in `doc/` by `make pictures`). Each has a sign-off configuration
of its own for DRC, LVS, extraction and one row on the extracted netlist (figures from the CI run of
commit 89b7f19). In `signoff/lecmono.toml` the monostable, with the trim array inside its layout, and
the DAC are simulated as extracted. Magic writes each finger of a multi-finger device as a device of
its own, so `flow/merge_fingers.py` joins parallel fingers back into the PCell's ng-finger devices
(182 into 48 in the monostable, 56 into 32 in the DAC), and both blocks' own configurations and the
macro's simulate those netlists.

| Block | Area | Row on the extracted netlist | tt | slow | fast |
|---|---|---|---|---|---|
| dac | 704 um2 | vcm switch on-resistance, at most 3000 Ohm | 652 | 2080 | 457 |
| trim_array | 3889 um2 | worst code step against the mean, at most 10 % | 3.36 | 3.09 | 3.70 |
| monostable | 33867 um2 | width error at code 8, 27 C and 1.2 V, -18.9 to 21.6 % | 1.72 | 20.78 | -15.64 |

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
run on the lowest tracks with a grounded track above each. The band capacitor (xcb) stands right of
the pair, with its gate strap dropping onto the o1 track. Because one 16 pF plate would exceed the
kit's largest MIM device (MIM.g, 5625 um2), cf2 is drawn as two halves of 52.68 um by 63.2 um.
Extracted, ramp carries 59 fF of wiring, vth 89 fF (mostly the fringe of the large filter plates),
o1 51 fF, and no other signal net more than 77 fF (nbias).

The trim range is set by the timing resistor (489.6 um in eight segments) and the fixed timing
capacitors (23.7 and 14.8 um square). The code steps are about 3 % of the width at the slow corner and
2 % at the fast one, so a longer resistor with less fixed capacitance was needed to bring the spread
between the corners inside the sixteen codes. At 27 C and 1.2 V the width crosses T/4 near code 2.3 at
the slow corner and code 14.3 at the fast one.

## Sequencer through OpenROAD

The sequencer also runs through the stock OpenROAD flow on the kit's ihp-sg13g2 platform, from the
RTL to a routed layout (`flow/config.mk`, constraints in `flow/sequencer.sdc`, `make flow` into
`build/flow/`). Its GDS is not used by the analog layout yet. The flow times the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners in one run, with derates of 0.95 early and 1.05 late, and the
bench `flow` reads the worst slack of both corners after routing and the detailed router's violations.
pd is timed as changing at most half a period after a rising clock edge, so that the clock gate's
enable keeps its setup and hold check, and bias_ok, which enters the synchroniser, keeps only a bound
of one period. rst_int and ready have half a period outside, and gclk, the clock itself, only a load.

The figures below are from `signoff sim signoff/lecmono.toml flow --corner tt`, which took 50 s of
wall time and 58.5 CPU-seconds with two OpenROAD threads. The setup slack is that large because the
clock runs at 512 kHz. The cells take 396 um2, but the platform's power grid needs a core of at
least 53.6 um, so the core is 60.48 um square. The clock gate drives the five flops and the gclk port
buffer directly, so the tree builder inserts no buffer.

| Row | Limit | slow | fast | Worst path |
|---|---|---|---|---|
| Setup slack after routing | at least 0 ns | 975.65 | 976.19 | the ready flop to rst_int against its output delay, slow |
| Hold slack after routing | at least 0 ns | 0.171 | 0.069 | pd to the clock gate's enable, fast |
| Detailed-route violations | 0 | 0 | | |

## Loop model

The loop model (`model/loop.py`) runs the loop from its circuit elements, so that the SNDR rows take
seconds where a transistor run takes hours. Each integrator is the per-side active-RC circuit:

    V1' = Vin/(Rin1 C1) - d dac_level/(Rdac1 C1) - leak1 V1
    V2' = (V1 + n2)/(Rin2 C2) - d dac_level/(Rdac2 C2) - leak2 V2
    leak_i = (1/Rin_i + 1/Rdac_i)/(A_i C_i)

These hold for an ideal OTA. An OTA of finite bandwidth is a single pole, and its summing node e_i
becomes a state of its own. Its first stage charges the Miller cap with gm1 e_i, so its output moves
at wu_i = gm1/Cc for each volt on the summing node, and the summing node holds its own capacitance
Cs_i (the OTA's input and the network's parasitics) beside C_i:

    V_i' = wu_i (e_i - V_i/A_i)
    (C_i + Cs_i) e_i' = I_i - C_i V_i'
    I_1 = (Vin - e_1)/Rin1 - (d dac_level + e_1)/Rdac1
    I_2 = (V1 + n2 - e_2)/Rin2 - (d dac_level + e_2)/Rdac2

With an infinite wu_i these reduce to the first form, which `Loop.nominal()` keeps.

The comparator decides sign(V2 - offset) at each rising edge, and d is that decision (+1 or -1) from
pulse_start to pulse_start + pulse_width after the edge and 0 otherwise. Between these events the
states are solved exactly with matrix exponentials, the tone riding along as a sine and cosine state,
so the model has no time step. The first integrator's noise is referred to the input and the second
one's adds to V1. Both are held for a clock at a time and shaped in the FFT of the record to
white^2 + flicker^2/f, and the jitter is drawn for each pulse. Every draw comes from numpy's generator
with the run's seed.

A run takes the loop and returns the decisions, 0 or 1, at the edges after the integrators are
released from reset:

    from model.loop import Loop, run
    loop = Loop.from_json("corner.json")
    bits = run(loop, level_fs=0.5, clocks=2**16, tone_hz=476.5625, seed=0, release=0.0, noise=True)

The states start at zero `release` seconds after a sampling edge, the tone (amplitude
level_fs * full_scale, DC without tone_hz) starts with phase zero at that edge, and `states=True` also
returns V1 and V2 at every edge. With `noise=False` the noise and jitter fields are ignored, as for
the comparison with a noiseless transistor transient. `Loop.nominal()` gives the design values
(ideal OTAs, no noise, jitter or offset), `loop.replace(gain1=1e3)` a checked variant for sweeps.
`Loop.from_json` and `Loop.from_dict` take exactly these keys, all in SI units, and reject a missing
or unknown key, a value that is not a finite number and a value no circuit can have, naming the key:

| Key | Unit | Meaning | Nominal |
|---|---|---|---|
| period | s | clock period T | 1.953125 us |
| full_scale | V | differential input peak at 0 dBFS | 0.8 |
| dac_level | V | differential DAC level, vrefp - vrefn | 0.6 |
| rin1, rdac1, c1 | Ohm, F | integrator 1, per side | 400 k, 75 k, 24.41 p |
| rin2, rdac2, c2 | Ohm, F | integrator 2, per side | 500 k, 288.5 k, 13.02 p |
| pulse_start | s | pulse start after the sampling edge, start-path delay included | T/2 |
| pulse_width | s | pulse width | T/4 |
| gain1, gain2 | V/V | OTA DC gain, finite in a file | infinite |
| bandwidth1, bandwidth2 | rad/s | OTA unity-gain angular frequency gm1/Cc, finite in a file | infinite |
| sum_cap1, sum_cap2 | F | summing-node capacitance beside C1 or C2, per side | 0 |
| comparator_offset | V | referred to V2 | 0 |
| comparator_delay | s | at most half of pulse_start, checked only | 0 |
| noise1_white, noise1_flicker | V/rtHz, V/rtHz at 1 Hz | integrator 1 noise at the modulator input | 0 |
| noise2_white, noise2_flicker | V/rtHz, V/rtHz at 1 Hz | integrator 2 noise at its own input | 0 |
| width_jitter, delay_jitter | s rms | per pulse, the delay moving both edges | 0 |

A jitter larger than a sixth of the room it has (the width, the time from the decision to the pulse,
the time from the pulse to the next edge) is rejected, because a jittered edge must stay inside its
clock. `FirstOrderLoop` is the first integrator alone in a first-order loop, for the jitter test.

### OTA bandwidth and the charge through Rdac1

To make OTA1's output ramp during a pulse, its summing node must sit at e_1 = I_1/G_1, where
G_1 = C1 wu1 + 1/Rin1 + 1/Rdac1, and it settles there with tau_1 = (C1 + Cs1)/G_1. With the tt figures
of `ota1.sp` (3.372 MHz, 3.213 pF) that is 13.5 mV for the 7.2 uA of a +1 pulse at +0.4 FS, and
52 ns, so Rdac1 passes about 1.6 % less charge inside the window than with an ideal OTA. The charge is
delayed, not lost. The integral of e_1 over a run is the change of V1 over wu1, which stays bounded,
so between the pulses the input current keeps the summing node off vcm and Rdac1 carries the rest.
Edge to edge the charge is unchanged, and so is the DC mean. Modelled as a charge lost from every
pulse, the same shortfall would move the sinc2 mean by about 0.65 % FS.

`rdac1_charges()` takes the arguments of `run()`, makes the same run and returns, for every pulse, the
charge through Rdac1 from the summing node into the DAC inside the window and from the edge that
decided the pulse to the next edge, beside the ideal charge d dac_level width / Rdac1. Each clock is
solved once more in three pieces with the charge, the input and d as extra states, so the charges are
exact as well. `window_fraction()` and `clock_fraction()` divide the sum of each by the sum of the
ideal charges. We use the sums because they are what the sinc2 mean sees: the summing node's error
follows d, so a mean of each pulse's own ratio would show a shortfall edge to edge too. The sums are
undefined where the pulses nearly cancel, at inputs near zero, and are refused there.

`model/spectrum.py` takes the decisions to an SNDR. The record is windowed with a four-term
Blackman-Harris window, which keeps a coherent tone on its own bin and three on either side. Bins 0
to 3 (DC) and the tone's seven bins are left out. The harmonics' seven-bin groups inside the band make
the distortion, and all other bins up to 2 kHz the noise. `coherent_tone(2**16, T)` gives 476.5625 Hz
(61 cycles), so that the second to fourth harmonics fall in the band. `sndr()` returns the SNDR,
signal, noise and distortion in rms volts at the input and in dBFS, and the mean noise density.

At the nominal values the ideal loop gives 84.0 dB with a tone of half full scale (-6 dBFS) over
2^16 clocks, and a sinc2 mean of 0.3998 over 512 clocks at +0.4 FS. One 2^16-clock run with both
noises, both jitters and both OTA poles took 0.9 to 1.3 CPU-seconds on one core of a machine shared
with other simulations, where the model without the poles took 1.4. A jittered pulse costs one matrix
exponential and a short Taylor series about it rather than an exponential of its own. `make sweep` (outside CI, about 20 CPU-seconds) runs the nominal loop
over input level, width and delay jitter, width error and OTA gain and writes `doc/sweep.rst`. The
loop overloads above -1 dBFS (`doc/failures.rst`).

### The model bench

`model` (`benches/model_bench.py`) takes every figure of the loop from simulations of the blocks at
its corner and mismatch sample, writes them to `model_parameters.json` in its run folder and runs the
model at -6 dBFS over 2^16 clocks with seed 1:

| Parameter | Simulation |
|---|---|
| Rin, Rdac, C of both integrators, dac_level | `.op` and a 1 kHz `.ac` of the integrators' own resistor and cap subcircuits; each Rdac with the DAC switch and the references' 100 Ohm source, window open |
| noise1, noise2 | `.noise` of each integrator closed around its OTA with its real loads (`int1_noise.sp`, `int2_noise.sp`), the in-band spectrum fitted as white^2 + flicker^2/f |
| gain1, gain2 | the DC gain of `ota1.sp` and `ota2.sp` |
| bandwidth1, bandwidth2 | the same benches' open-loop gain at 10 kHz times 10 kHz, with the dominant pole taken out (`gbw_mhz`) |
| sum_cap1, sum_cap2 | the same benches: the OTA's input capacitance from the voltage-injection run, plus the parasitics of a copy of the network with its own sources against its cap alone (`sum_cap_pf`) |
| pulse_width, pulse_start, width_jitter | one session on the monostable behind the macro's two clock inverters: the trim sweep at 27 C and 1.2 V, then the trimmed pulse at the corner (width, start after the clock edge), `.noise` of the comparator and kT/C of its two inputs over the ramp's slope, as `jitter` does |
| delay_jitter | each start-path stage (both clock inverters, the set gate, both sides of the trigger latch, both window buffers) with its input held at its trip point in `.noise`, its output noise over its output's slope at the pulse start |
| comparator_offset, comparator_delay | the StrongARM alone (`strongarm.sp`): a +/-20 mV ramp over 80 clocks (0.5 mV a clock) for the switching point, then a 10 mV overdrive step |

The end-path gates (comparator output to the window) are left out of width_jitter. At tt each
start-path gate adds 0.1 to 0.6 ps and all seven 1.0 ps (0.8 to 1.4 ps over the corners), against 60
to 70 ps from the comparator and the capacitors (CI run of commit 89b7f19).

With the OTA poles in the model, `signoff sim signoff/lecmono.toml model --corner C --samples 0` with
the benches and model of commit 5596d79 (OTA2 then with a 6-unit pair) gave an SNDR of 82.01, 81.47
and 81.14 dB at tt, slow and fast, and the tt parameters with ideal bandwidths 80.86 dB, within the
spread of the noise draws (80.5 to 82.4 dB over seeds 1 to 5 with the poles). On the final circuits
the clean-clone CI run of commit 50aa8a7 gave 80.74, 80.32 and 80.22 dB, with OTA1's gain-bandwidth
at 3.36 MHz and its summing node at 3.22 pF at tt, and OTA2's at 4.13 MHz and 0.19 pF. With its seed
fixed, the figure still moves like a new draw of the noise when any parameter moves, because the
bitstream changes: at tt a width of 481.648 ns gives 80.74 dB and one of 481.662 ns 82.09 dB
(`signoff sim` of `model` at tt, on the monostable's extraction of commit 50aa8a7 and of 8159db5).

`loop_dc` runs the same model noiseless for its own DC input, decisions and release time, with the width and
start of that run's own windows, and prints the difference of the two sinc2 means as
`model_error_pct`.

`loop_dc` also integrates the transistor current through Rdac1, (v(dac1n) - v(sumn)) - (v(dac1p) -
v(sump)) of integrator 1 over Rdac1 alone (an `.op` of the resistor at a pulse's voltages), over every
window after the release and over each window's clock from sampling edge to sampling edge. It prints
the sums against the ideal charge of the run's own windows as `rdac1_window_charge_pct` and
`rdac1_clock_charge_pct`, beside the model's `model_rdac1_window_charge_pct` and
`model_rdac1_clock_charge_pct`. It writes the model's parameters to `model_parameters.json` and the
run's release, decision count, sinc2 mean and Rdac1 alone to `model_run.json` in its run folder, and
`python3 -m model.effects FOLDER` reruns the model from them with one effect at a time moved from its
nominal to its measured value.

The figures below come from the tt loop of the clean-clone CI run of commit 50aa8a7, on the
schematic with the DAC and the monostable as extracted. The transistor loop's sinc2 mean was 0.40698
and the model's 0.40637 (`model_error_pct` 0.061 % FS), and the charges were:

| Charge through Rdac1, against the ideal | Transistors, tt | Model, tt | Transistors, slow and fast | Model, slow and fast |
|---|---|---|---|---|
| inside the windows | 97.80 % | 98.39 % | 97.36, 98.05 % | 98.23, 98.49 % |
| edge to edge | 99.99 % | 100.01 % | 99.90, 100.00 % | 100.02, 100.05 % |

The breakdown that follows comes from a run of `loop_dc` at tt with the benches and model of commit
5596d79, whose loop gave the sinc2 mean and width of the CI run of commit 64791e2 (0.40686 and
481.63 ns). Of the transistors' 2.07 % shortfall in the windows, 1.91 % comes from the summing node and 0.16 %
from the DAC's switching edges, and edge to edge the two leave 0.005 %. The summing node held 13.9 mV
on average over a +1 window and 17.2 mV over a -1 window, about 17 % more than the single pole's 11.8
and 14.9 mV, and it peaked at 18 mV (21 mV at most) some 18 ns after a pulse started, where the pole
rises with its 52 ns. We looked at this once by hand with an AC run of the closed integrator at tt,
which is not kept in the bench. Its summing node's conductance was 533 uS from 10 to 100 kHz, as
C1 wu1 + 1/Rin1 + 1/Rdac1 gives, but its capacitance came out at about -4 pF from 100 kHz to 1 MHz, the
mark of OTA1's second pole and nulling zero, which a single pole can't hold. The model is therefore
right on the steady part of the held-back charge and too slow at the pulse's start, and neither
reaches the mean.

`python3 -m model.effects build/signoff/lecmono/spec/loop_dc/tt` on the CI run of commit 50aa8a7, from the nominal model
(0.40015 over the run's 264 decisions, 0.40000 averaged over 8192 clocks):

| Effect | Measured, against nominal | Change over 264 decisions, % FS | Averaged over 8192 clocks, % FS |
|---|---|---|---|
| pulse width | 481.62 ns, against 488.28 | +0.537 | +0.553 |
| pulse start (start-path delay) | 980.12 ns, against 976.56 | -0.024 | -0.000 |
| DAC switch and reference source in Rdac1 | 75.226 kOhm, against 75.000 alone | +0.098 | +0.121 |
| resistors, caps and references at the corner | Rin1 400.1 kOhm with its source, C1 24.40 pF, Rdac2 288.36 kOhm, C2 13.00 pF | -0.024 | -0.010 |
| OTA bandwidth and summing-node capacitance | 3.364 and 4.129 MHz, 3.219 and 0.185 pF | -0.012 | -0.000 |
| OTA DC gain | 82.5 and 71.1 dB | -0.024 | -0.006 |
| all of them | | +0.623 | +0.659 |
| transistor loop against the whole model | | +0.061 | |

The column over the run's decisions moves in steps of 0.012 % FS, the sinc2's 2/128^2, so the
averaged column shows the lasting part of each effect. The trimmed width, 1.36 % short at tt,
accounts for most of the transistor loop's 0.70 % FS error against the input, and the DAC switch and
the reference's 100 Ohm source for 0.12 % more. The OTA poles and the pulse delay change only the
loop's dynamics and leave the mean. What the model leaves unexplained is five steps of the sinc2 at
tt, and two and none at slow and fast.

## Commands

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog, Yosys and the IHP SG13G2
kit under `$PDK_ROOT`, and the bench `flow` needs OpenROAD-flow-scripts under `$FLOW_HOME` (by
default `/opt/orfs/flow`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

The main job, the whole transistor loop at the typical corner, trimmed, with +0.4 FS DC at its input.
It prints its progress (the trim sweep, then every 16 clocks of 272), and at the end the trim code,
the peak integrator swings, the sinc2 mean over 256 clocks and the model's, and the charge through
Rdac1 in the windows and edge to edge beside the model's. It builds the sequencer, the layouts and
their extractions first. From a fresh clone of commit e7ec5ac with an empty HOME, with `make crossings`
running beside it, it took 14.2 minutes of wall time and 14.1 CPU-minutes, and gave code 7 and a sinc2
mean of 0.40686 (0.686 % FS). On the current monostable layout the CI run above gives code 7 and
0.40698 (0.698 % FS):

    python3 -m pip install -r requirements.txt && make loop

The tests of the trim routine and of the measurements (288 passed in 19 seconds from a fresh clone of
commit e7ec5ac, the sequencer's synthesis included):

    python3 -m pip install -r requirements.txt && make test

The sequencer's logic bench, `logic` in `signoff/lecmono.toml` (`benches/logic.py`), compiles the RTL
with the kit's Verilog models in Icarus Verilog 13 and runs two testbenches in about a second:

    signoff sim signoff/lecmono.toml logic --corner tt

`benches/sequencer_tb.sv` compares gclk, ready and rst_int with a reference model of the release, in
which ready rises on the sixth gated clock edge after pd is low and bias_ok high (two synchroniser
flops, then four counted clocks). It moves pd and bias_ok at six phases of the clock, with short pulses
on both, a late bias_ok and 4000 random changes from a fixed seed, and prints the mismatches as
`failures`. `benches/sequencer_reset_tb.sv` resets one sequencer by pd and another by a low bias_ok,
and counts the outputs that read x or z during and after the reset as `unknown_outputs`. Both rows
allow 0. The clock gate's latch has no reset, so the reset test starts the clock low. From a clock
that starts high, gclk is unknown up to its first falling edge, while every flop is held in reset. The
planted fault `tests/faults/sequencer_release_three.patch` releases on the third counted clock and
must fail `logic_bench`.

The loop model's sweep, written to `doc/sweep.rst` (15 seconds from a fresh clone of commit e7ec5ac):

    make sweep

The datasheet's plots, from the CI run's `build/signoff/lecmono/spec` and the drawn blocks' benches
run on their schematics (`make schematic`, about 20 CPU-minutes). Where no sign-off run is there, it
runs `signoff run signoff/lecmono.toml` first: from a fresh clone of commit e7ec5ac with an empty HOME
that took 51 minutes of wall time and 239 CPU-minutes in all, beside a `make crossings` run, and ended
SIGNOFF PASS:

    make schematic plots

The datasheet's results table, `doc/results.rst`, from the same spec folders of all four
configurations and of `make schematic`, with the run that they come from. It runs the sign-off of any
configuration whose spec folder is missing; in the same fresh clone, after the command above, it ran
the three drawn blocks' sign-off (all SIGNOFF PASS) and wrote the table in 44 seconds:

    make datasheet RUN="the clean-clone CI run of commit 1234567"

CI (`.ci/run`) builds the sequencer and the layouts, runs the tests and `signoff run` on every
configuration in `signoff/` side by side, and prints its wall and CPU time. `make layout` draws the
DAC, the trim array and the monostable into `build/gds/` and writes the monostable's extraction with
its fingers merged; `make pictures` draws the PNGs in `doc/` (15 seconds from a fresh clone of
commit e7ec5ac, the layouts and extractions included). `make flow` runs the sequencer through
OpenROAD into `build/flow/` (44 seconds from the same fresh clone). `make crossings` runs each block's
shortest bench at the crossings and writes `doc/crossings.rst`; it builds what it needs. On the
final circuits it took 24.4 minutes of wall time and 82 CPU-minutes with its four jobs, with
`make schematic` beside it for its first four minutes.

## Production trim

The trim is set at 27 C and 1.2 V from the 16 widths read at `window_out`, by `model/trim.py`; the
datasheet gives the procedure. The benches `pulse`, `jitter`, `loop_dc` and `model` trim exactly this
way before they measure. `pulse` sweeps once for each corner or mismatch sample: the first of its runs
there to reach the sweep runs it and leaves the code and the 16 widths beside the run folders, and the
runs at the other supply and temperature cases read them (`shared_trim` in `benches/common.py`, keyed
on the deck, the model header without the run's temperature and supply, and the cell netlist). Each
run prints which run swept.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: bias, ota1, ota2, integrator, comparator, dac, monostable, trim_array, lecmono |
| `rtl/` | the sequencer |
| `flow/` | synthesis of the sequencer to kit cells and its SPICE netlist, its OpenROAD flow configuration and constraints, the monostable's extraction and finger merge |
| `layout/` | KLayout scripts of the DAC, the trim array and the monostable |
| `benches/` | ngspice decks and the command benches' scripts |
| `model/` | the trim routine, the measurements the benches use, the loop model, its SNDR, its sweep and its effect table |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/faults/` planted faults |
| `signoff/` | the macro's sign-off configuration, the drawn blocks' configurations, the copied limits and the pending list |
| `doc/` | design review table, design failure notes, the crossings and the layout pictures |
