Lecmono datasheet
=================

Lecmono is a second-order, single-bit, continuous-time sigma-delta modulator for biopotential signals,
a hard macro on IHP SG13G2. It converts a 2 kHz band at a 512 kHz clock (OSR 128) into a bitstream
for an off-macro decimator. The feedback is a delayed return-to-zero pulse: each DAC pulse starts half
a period after the sampling edge and lasts T/4 (488.3 ns), which makes the loop insensitive to the
comparator's delay. The chip has no clock faster than 512 kHz, so an RC monostable with a 4-bit trim
sets the pulse width. A sequencer holds the integrators in reset after power-down until the bias is
up and four clocks have passed.

Block diagram
-------------

::

                     vrefp vrefn vcm
                            |
   inp, inn --Rin1--+--[C1, OTA1]--x1--Rin2--+--[C2, OTA2]--x2--> StrongARM + SR latch --> dout
                    |                        |                      (rising clk)
                  Rdac1                    Rdac2
                    |                        |
                    +---- three-level RZ DAC +<-- decision, window
                                    ^
   clk --> clock gate --> monostable: rppd into cap_cmim + 4-bit trim --> window --> window_out
                 ^         (starts on the falling edge)
   pd --> bias (beta multiplier, bias_ok) --> sequencer (synchroniser, four clocks) --> ready

The two active-RC integrators form a CIFB loop with k1 = 4 and k2 = 6.5 for the pulse from T/2 to
3T/4, which gives the noise transfer function (1 - z^-1)^2 (Oliaei and Aboushady, "Jitter effects in
continuous-time sigma-delta modulators with delayed return-to-zero feedback", section 2.2). Between
pulses the DAC holds its resistors at vcm, so the integrators see the same network at all times.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - in
     - analog input, vcm +/- 0.4 V peak at full scale (0.8 V peak differential), 400 kOhm a side
   * - vcm, vrefp, vrefn
     - in
     - common mode 0.6 V and DAC references 0.9 V and 0.3 V, from the chip
   * - clk
     - in
     - 512 kHz, 50 % duty; the rising edge samples, the falling edge starts the DAC pulse
   * - pd
     - in
     - power-down, high active, asynchronous; must be high while the supply ramps
   * - trim0 to trim3
     - in
     - monostable trim code, trim0 the least significant bit
   * - dout
     - out
     - bitstream, valid after the rising clock edge
   * - ready
     - out
     - high once the integrators are released
   * - window_out
     - out
     - buffered DAC window, for the production trim

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -20 to 85 C
     -
   * - Clock
     - 512 kHz, 50 % duty
     - 2 ns edges through 1 kOhm in every bench
   * - vcm, vrefp, vrefn
     - 0.6, 0.9, 0.3 V
     - 100 Ohm source resistance in every bench
   * - Input
     - up to -1.5 dBFS for 74 dB SNDR
     - the second-order single-bit loop overloads above about -1 dBFS (model)
   * - Trim code
     - 0 to 15
     - set once at production test, see below

Performance
-----------

Figures come from a clean-clone CI run (``signoff run`` of every configuration, an empty HOME,
8 cores), named above the table, at the corners tt (tt MOS, typical rppd and cmim, 1.2 V, 27 C),
slow (ss, wcs, 1.08 V, -20 C) and fast (ff, bcs, 1.32 V, 85 C). The schematic rows of the drawn
blocks come from ``make schematic`` (``signoff sim`` of ``pulse`` and ``jitter`` with
``--schematic``) on the same circuits. Min and max are taken over the three corners, and for a row
over supply and temperature also over the four ends of both ranges at each corner, where the tt
column gives the worst of tt's four ends. A mismatch row gives only its least and greatest sample
(for the offset, the mean minus and plus 3 sigma), and a row simulated at tt alone gives only the tt
column. A limit of "reported" marks a figure that a bench prints and no row judges. The level says
what was simulated: the loop model, a schematic with estimated wire loads, a drawn block as
extracted from its layout, or the whole macro in transistors, in which the monostable (with its trim
array) and the DAC are extracted and every other block is a schematic.

The table is written by ``make datasheet RUN="the clean-clone CI run of commit 1234567"``
(``model/datasheet.py``) from the spec folders that ``signoff run`` leaves in ``build/signoff`` and
from that of ``make schematic``. It stops, naming the row or figure, when any of them is missing or
garbled, rather than leave a cell empty.

.. include:: results.rst

The SNDR rows come from the loop model, which takes every parameter from block simulations at the
same corner and mismatch sample (the ``model`` bench): the integrators' elements, their in-band noise
from ``.noise`` in their loops, both OTAs' DC gain, the trimmed width, its start and its jitter from
the monostable, the start-path gates' delay jitter and the StrongARM's offset and delay. The DC mean
rows come from the whole transistor loop, trimmed, over 272 clocks (``loop_dc``), and the same run
compares the model's sinc2 mean, noiseless, with its own (``model_agreement``).

The pulse-width jitter is an estimate, because ngspice has no periodic noise analysis and its devices
make no noise in a transient. The comparator's input-referred noise comes from ``.noise`` with both
inputs held at the measured threshold, integrated up to 1/(2 td) with its delay td from a transient;
the timing and threshold capacitors add their kT/C. The rss of the three, over the ramp's slope at
the threshold in a transient at the same corner, is the jitter.

Production trim
---------------

The width is set at production test at 27 C and 1.2 V, with the clock running and the modulator
powered up:

1. Step the code from 0 to 15, one code each clock period, and measure the width of each high pulse
   at ``window_out``. The 16 widths must rise with the code; a table that does not is rejected.
2. For each code, move its width to -20 and 85 C with rppd's temperature coefficient of 170 ppm/K
   and take the larger error from T/4 (488.28 ns).
3. Program the code whose larger error is least, the lower code on a tie.

The routine is ``model/trim.py`` (``pick_code``), and the benches ``pulse``, ``jitter``, ``loop_dc``
and ``model`` trim exactly this way before they measure. ``window_out`` is a buffered copy of the DAC
window, and its width matches the window's within 0.016 to 0.035 % (extracted). Untrimmed (code 8) the width is 1.7, 20.7 and 16.2 %
off T/4 at tt, slow and fast, so the trim is needed at every corner except tt. The codes chosen are
7, 2 and 14 at tt, slow and fast.

Power-down
----------

With pd high the bias, both OTAs, the monostable's divider and timing resistor and the comparator are
off, the sequencer's clock is gated, and the DAC holds its resistors at vcm. The supply current is then
110 nA at tt, references and vcm included. At fast (85 C) leakage raises it to 2.2 uA; the
row holds the typical corner only. The integrators' input resistors stay connected, so a
full-scale input still drives 0.86 uA a side into the macro through Rin1 and Rdac1 to vcm; no row
limits it, and the source must allow for it. After pd falls, bias_ok rises once the bias start-up has
let go (about 0.1 to 0.2 us), and the sequencer releases the integrators after two synchroniser flops
and four counted clocks.

Interface requirements
----------------------

The chip must give the macro a quiet supply, quiet references and a static trim code. The figures
below come from the clean-clone CI run of commit 50aa8a7 unless a line says otherwise.

**Supply.** The monostable's threshold filter is split 3:5 between vdd and vss, so a fast supply step
moves the threshold by 5/8 of itself at once while the ramp, charged through the timing resistor,
follows only slowly. A 10 mV step of the supply 100 ns before the crossing lengthens that pulse by
0.19 ns per mV at tt and by 0.24 ns per mV at 85 C and 1.08 V (``jitter``,
``supply_step_ns_per_mv``). Supply noise above a few hundred kHz, which differs between the start of a
ramp and its crossing, therefore adds width jitter of that sensitivity times its rms. The width jitter
is limited to 100 ps and the circuit's own is 81.5 ps at 85 C and 1.08 V, so the supply noise
above about 300 kHz must stay under 0.26 mV rms, which leaves the sum in quadrature within
100 ps. Slower supply changes are tracked, because the threshold divider and the ramp both scale with
vdd.

**References.** Noise on vrefp - vrefn changes the charge of each pulse. White noise of density e over
a pulse of width T/4 gives each pulse a relative charge error of e / (Vref sqrt(2 T/4)), which the
loop passes like width jitter, unshaped, so the in-band rms at the input is
FS e / (Vref sqrt(2 (T/4) OSR)) = 119 e for FS = 0.8 V, Vref = 0.6 V and OSR = 128 (e in V/rtHz,
differential, white up to well above 2 MHz). For 74 dB at -6 dBFS the noise may reach 56 uV rms, and
the plan's noise budget takes 36 uV of it. The 43 uV that is left sets the reference-noise limit at
0.36 uV/rtHz differential. A slow change of the reference scales the conversion gain, by 0.1 % for
every 0.6 mV.

**Reference load.** Each DAC pulse connects both DAC resistors to vrefp on one side and vrefn on the
other, whatever the decision, so vrefp sources and vrefn sinks a rectangular pulse of T/4 in every
clock, with short spikes at its edges that the bench's 10 pF decoupling and 100 Ohm source absorb.
vcm carries almost no net current. From ``power`` with the loop running at full scale:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Current
     - slow
     - tt
     - fast
   * - From vrefp, average, uA
     - 1.23
     - 1.36
     - 1.50
   * - From vrefp, during the window, uA
     - 4.60
     - 5.05
     - 5.57
   * - Into vrefn, average, uA
     - 1.23
     - 1.36
     - 1.51
   * - Into vrefn, during the window, uA
     - 4.59
     - 5.03
     - 5.53
   * - From vcm, average, uA
     - 0.02
     - 0.02
     - 0.03
   * - From vcm, during the window, uA
     - 0.01
     - 0.03
     - 0.06

**Trim code.** The trim bits switch the bottom plates of the timing capacitor's units, so a bit that
changes while the ramp runs changes that pulse's width. The code must be static while the loop runs, or
changed in power-down.

**Clock.** A glitch in the low phase of the clock (a short high pulse) resets the trigger latch and
ends the running pulse early, and its rising edge makes the comparator decide once more. The loop
then has one short pulse and one extra decision, and recovers like from any single wrong pulse. This
is stated from the circuit and was not simulated here. Stopping the clock at either level leaves no
window open.

**Overload.** A second-order single-bit loop overloads above about -1 dBFS (``make sweep``). In a
whole-macro run of the review of the built macro, after 11 clocks at 1.25 FS and a return to 0.2 FS,
x2 stayed at the rails for about 8 clocks and x1 rang to +0.81 and -0.48 V (0.39 V at most in normal
operation), still ringing 20 clocks later. The macro has no overload detection yet, so the decimator
must discard the output after an overload until the loop settles, or the chip must pulse pd.

Plots
-----

Made by ``model/plots.py`` (``make schematic plots``) from the clean-clone CI run of commit 50aa8a7, its
schematic rows from ``make schematic`` in the same clone, and the loop model with the parameters that the
``model`` bench wrote at tt in that run.

.. image:: spectrum.png
   :alt: Output spectrum of the loop model at -6 dBFS at tt

.. image:: sndr_level.png
   :alt: SNDR of the loop model against input level at tt

.. image:: width_temperature.png
   :alt: Trimmed pulse-width error against temperature at tt, slow and fast, extracted and schematic

.. image:: ota_loop.png
   :alt: Loop gain and phase of both OTAs in their integrators at tt, slow and fast

The drawn core, from ``make pictures``:

.. image:: layout_monostable.png
   :alt: Layout of the monostable with its trim array

.. image:: layout_trim_array.png
   :alt: Layout of the trim array

.. image:: layout_dac.png
   :alt: Layout of the DAC switches

What was not run
----------------

- No transistor run gives an SNDR: a 2^16-clock transistor record would take days, so the SNDR is the
  model's, and the model is held to the transistors on the DC mean only.
- The OTAs, bias, comparator and integrators are simulated as schematics with estimated wire loads.
  Only the monostable (with its trim array) and the DAC switches are drawn and extracted, and
  extraction is capacitance only.
- The crossings outside the three corners (ss MOS hot, ff MOS cold, passives against transistors)
  ran on the final circuits, outside CI (``doc/crossings.rst``), and every row was met there. The
  closest is OTA2's common-mode phase margin (schematic), 57.2 deg of at least 55 at ss MOS with bcs passives,
  1.08 V and -20 C; the trimmed width (extracted monostable) is at most 1.75 % of 3 % (ss MOS, -20 C, 1.08 V).
- Inputs above about -1 dBFS overload the loop in the model (``make sweep``); no bench of the project
  runs the transistors in overload, and the recovery above is from the design review's whole-macro run.
