Design failures
===============

Each note gives what went wrong in a simulation of our own, why, and what changed.

Bias resistor far too small
---------------------------

The first beta multiplier used a resistor of a few kOhm and settled in strong inversion at tens of
microamps a unit, where the constant-gm relation no longer sets the current. The resistor is now
rppd w=0.5u l=205u (about 107 kOhm), which gives 1 uA a unit in weak inversion.

Wide single-finger mirrors
--------------------------

A mirror drawn as one wide finger (w=16u, ng=1) of the 2 um unit carried about 3.7 times the current
a unit per 2 um should, because of the kit's narrow-width effect. Every copy of a bias unit is now drawn
finger for finger, w = N x unit and ng = N.

SR latch with a state-dependent offset
--------------------------------------

The StrongARM outputs drove the NOR latch directly, and the latch's load on the two outputs depended on
its state, so the comparator showed a few millivolts of offset that followed the last decision. Buffer
inverters between the StrongARM and the latch give it an equal load in either state, and it resolves
0.3 mV.

Clock gate latch flips under the trapezoidal method
---------------------------------------------------

With ngspice's default trapezoidal integration the kit's latch clock gate in the sequencer netlist
flipped on a clock edge while its enable was steady, and gclk ran in power-down. Every transistor run
uses the gear method (``method=gear reltol=1e-4`` in the sign-off configuration).

Trim code sweep ramped between codes
------------------------------------

The first trim sweep drove each trim bit with a PWL source whose two points at every step both held the
new level, so the bits ramped linearly over a whole period instead of stepping. The widths came out
non-monotonic (code 4 shorter than code 3) and the trim routine rejected the table. The PWL now holds
the old level up to the clock edge and moves in 5 ns.

Width measured before the threshold settled
-------------------------------------------

The threshold filter (8 pF against the divider's 143 kOhm) takes about five periods to settle after pd
falls, and the first pulses are up to 15 % short. The pulse bench measured from the third period and
read the trimmed width 0.6 % low against the sweep. The sweep now starts at the sixth period and the
width is averaged over periods 7 to 10.

Convergence of the pd net at 85 C and 1.32 V
--------------------------------------------

The pulse bench stopped with "timestep too small" on the pd net, a node driven through 1 kOhm with only
gate capacitance on it. The bench nets driven through a resistance (pd, clock and trim pins) now carry
20 fF of pad and wire capacitance, as on the chip.

Single-stage OTA gain
---------------------

Without cascodes the OTA's first stage gave about 30 dB and the whole OTA 54.6 dB, below the 60 dB row,
because the output conductance of the kit's NMOS hardly falls with length. Cascodes on the input pair,
biased from a replica that follows the tail, bring both OTAs to 67 dB or more at every corner.

Co-simulated sequencer lost after a reset
-----------------------------------------

``loop_dc`` first ran the trim sweep and the loop in one ngspice session, with ``reset`` between them.
Icarus under d_cosim can't be restarted ("This VVP simulation has already run and can not be reused"),
so in the loop run the sequencer was dead, ready never rose and the integrators sat at the rails. The
sweep and the loop now run in two ngspice processes on the same deck and seed, which draw the same
mismatch sample, and the session wrapper treats that message as an error.

Comparisons read as redirections
--------------------------------

The wake-up check ``let running = pulse_error < 0.02 & ...`` failed with "vector running is not
available", because ngspice's control language reads ``<`` and ``>`` as file redirection. The deck
uses ``lt``, ``gt`` and ``and``.

Common mode judged on switching spikes
--------------------------------------

The first wake-up check took the peak of each OTA's common mode and failed on OTA2 (69 mV against
60 mV). The peaks are spikes of a few ns at the DAC edges; between them the common modes sit within
5 mV of vcm. A stuck OTA moves the mean, so the check now averages each common mode over twelve
clocks (2 to 6 mV at tt).

Jitter judged at the middle trim code
-------------------------------------

The jitter bench first ran at code 8. At the slow corner that pulse is 24 % long, its ramp is
shallower, and the estimate read 114 ps at 85 C and 1.08 V. The part runs at its trimmed code, so the
bench now trims at 27 C and 1.2 V first, as ``pulse`` does, and reads 98 ps there.

Looser tolerance for the whole-macro runs
-----------------------------------------

With ``reltol=1e-3`` the whole macro runs about twice as fast, but the monostable alone then showed a
58 ns spurious window pulse and widths off by several ns. Every run keeps ``reltol=1e-4``.

We later ran the ``pulse`` deck (trim sweep and trimmed widths) at ``reltol=1e-3`` on the circuit of
that time at tt, slow and fast and on the resized one at tt, and the ``jitter`` deck at tt and fast.
No spurious pulse appeared. The widths at ``reltol=1e-3`` fall on steps of about 2 ns, the longest
time step, and differ from a ``reltol=1e-5`` run by up to 1.8 ns, which is the width error seen. The
trigger latch is not racing: q rises 0.1 to 0.3 ns after the set pulse, which lasts 1.4 to 1.8 ns,
and a set pulse made eleven times longer gives the same widths to the same 2 ns steps. The error is
numerical, so the circuit is unchanged and the tolerance stays at ``reltol=1e-4``.

Stalled transients in the first whole CI run
--------------------------------------------

One pulse mismatch sample stopped with "timestep too small" during its trim sweep, and ``wakeup``
stopped the same way at slow (on clk, just as bias_ok released the synchroniser 10 ns after a clock
edge) and at fast (on vcm, at a DAC edge). The command benches now run a stalled transient once more
with a longest step three quarters as long, in the same session and sample. ``wakeup`` moves bias_ok
to 30 ns after the clock edge, which is still after the gated clock has reached the synchroniser at
every corner, and gives the references 10 pF of decoupling, as on the chip.

Looser charge tolerance quantised the widths
--------------------------------------------

A 12-clock run of the whole macro took 40 % less time with ``chgtol=1e-13`` and 55 % less with
``1e-12``, but in the monostable alone the swept widths moved by up to 0.5 % with ``1e-13`` and fell
onto the 2 ns grid of the longest step with ``1e-12``. The timing node's charge is below the default
tolerance already, so the option loosens exactly the ramp. Every run keeps the default.

Trapezoidal integration moved one width
---------------------------------------

With ``method=trap`` the code sweep agreed with gear within 0.01 % and took a quarter less time, but
the trimmed width at tt, 85 C and 1.32 V read 492.31 ns against 493.42 ns with gear and 493.37 ns with
gear at ``reltol=1e-5``. The pulse bench therefore stays on gear.

Co-simulation bridges were not the cost of the loop
---------------------------------------------------

The sequencer's gated clock left the co-simulation through a bridge on every clock edge, which looked
like the source of the breakpoints at each edge. With the kit's clock gate at transistor level and
only the flops co-simulated, a 24-clock run of the whole macro took the same 21,700 accepted points
and 13 % more time, because the points sit in the switching of the logic and the DAC at the clock
edges, a few picoseconds apart. The sequencer stays co-simulated whole.

First integrator's CMFB pole under large loads
----------------------------------------------

With the first integrator OTA's loads enlarged for 1/f noise (24u/12u) and still driven by the CMFB,
their 5 to 6 pF of gate capacitance put a pole near 300 kHz on the CMFB node, and the common-mode
phase margin fell to -20 deg at tt. A 1 pF test capacitor on the first sizes' CMFB node alone took the
margin from 67 to 40 deg. The loads are now split: a large fixed part on a static bias carries three
quarters of the current, and only a small part with little gate capacitance sits on the CMFB node.

Fixed loads latched the OTA
---------------------------

With fixed loads biased from plain bias units, the ota1 bench settled with both outputs at 0.14 V.
The bench ties the input common mode to the output common mode, as the reset switches do, so the pair
starved and the loads held the first stage high. A load bias fed by a replica of the input pair
removed that state, but one of 30 mismatch samples in reset still settled with the outputs at 1.15 V,
where the replica's source rose above the load bias and the replica stopped feeding it. The load bias
is now fed by gate devices on inp and inn with a tail of their own, which keep sinking the diode
current at a high input common mode.

Long input pair above its transition frequency
----------------------------------------------

A 96u/16u input pair has an fT of about 2 MHz, below the OTA's 2.3 MHz unity-gain frequency. The
ota1 bench's loop gain rose back above 0 dB from 13 MHz, and its phase margin passed only because it
is read at the first crossing. Part of that rise came from the bench: it drove the OTA's gates from an
ideal source, so the pair's input capacitance never loaded the summing nodes. The loop benches now
inject voltage and current at the loop break and combine them by Tian's formula, print the largest
loop gain above three times the crossover (own rows ``ota1_late_gain`` and ``ota2_late_gain``), and
the pair is 768u/2u, the same area at a far higher fT.

CMFB range too narrow for the split loads
-----------------------------------------

The first split load put 3.5 of the pair's 4 uA in the fixed loads and gave the CMFB a range of
+/-12.5 %. Seven of 30 offset samples sat with their output common mode at 0.96 to 1.12 V, because the
load bias and the tail mismatch by about 4 % and the tail current rises 11 % at a high input common
mode. The fixed loads now carry 3 uA and the CMFB part 1 uA, spanning 0 to 2 uA.

Wider CMFB amplifier cost margin
--------------------------------

Doubling the width of the CMFB amplifier raised the common-mode crossover to 0.36 MHz and took the
common-mode phase margin at fast to 60.4 deg, because of the pole at the cmfb node. The amplifier is
back at 2u/2u (65.1 deg at fast).

Faster comparator with more noise
---------------------------------

Shorter loads (36u/1u) and a shorter pair moved the mirror pole up and cut the comparator delay from
10.4 to 5.4 ns at 85 C and 1.08 V. Its noise is integrated up to 1/(2 td), so the comparator's part
rose from 61 to 75 uV and the jitter to 106 ps. A capacitor on o1 now sets the comparator's band and
a decision time of about 20 ns.

Trim range lost to the comparator delay
---------------------------------------

With 2.5 pF of cmim on o1 and the pair at 0.3 um, the fast corner trimmed at code 15 and was still
1.2 % short. The delay rose to 24 ns at fast and 33 ns at slow, because cmim and the bias resistor
are both at their high corner in slow, and the smaller kick on vth no longer lengthened the fast
pulses as much. The o1 capacitor is now a gate capacitor, whose corner runs the other way, the pair
stays at 0.5 um and the timing resistor is 1.1 % longer. Slow and fast trim at codes 0 and 14 again.

Trim steps uneven after extraction
----------------------------------

In the first drawn trim array an off bit's floating bottom plate coupled to other bits' plates and
lines (6 fF between bits 2 and 3), and bottom-plate parasitics did not scale with the bit weight, so the
code steps read up to 16 % off their mean. A vss shield plane made it worse (25 %). Each bit's units
now stand in columns of their own, every bottom-plate line runs only under its own bit's plates, and
every unit has the same via stack and a TM1 stub on each unjoined side. The worst step is 3.7 %.

Ramp and every net in one long channel
--------------------------------------

The first monostable layout ran every net in one horizontal channel past every device, so the ramp
carried 255 fF of wiring and most other nets about 200 fF, and the untrimmed width read 18 % long at
tt (schematic 4.9 %). The comparator pair now sits under the timing capacitor's edge, the channel is
split in two halves, each track spans only its own pins, and ramp and vth run between grounded
tracks (59 and 89 fF).

Magic writes every finger as a device
-------------------------------------

Magic's extraction of the monostable holds 182 MOS devices against the schematic's 48, one for each
finger, which made a 24-clock run of the whole macro 72 % slower than the schematic. The separate
single-finger devices also read the pulse 2 % longer than the same fingers merged, because the
model's finger count sets more than the junctions. ``flow/merge_fingers.py`` joins parallel fingers
of equal size on the same nets into one device of ng fingers, as the PCell draws it, and every
configuration simulates that netlist (39 % slower than the schematic on the same 24 clocks). The
timing resistor was lengthened by 2 % to 489.6 um to keep the trim centred.

Trim range spread by the code step
----------------------------------

A code step scales with the corner's RC, 3.1 % of the width at slow and 2.1 % at fast, so after
extraction the slow corner wanted code 1.5 and the fast one 15.8, a spread the sixteen codes do not
hold. Moving the fixed capacitors shifts both corners by the same number of codes, so the timing
resistor went from 406.5 um to 480 um over less fixed capacitance (ct2 14.8 um square), which brings
slow to about code 2.3 and fast to 14.3.

Layout slips caught by DRC and LVS
----------------------------------

While drawing the three blocks, DRC found Metal2 bars off the 5 nm grid (placed at thirds of a finger),
stacked-via pads under the minimum metal area (M2.d to M4.d), pSD of the vss tie 0.02 um from the
pair's gate, and a 16 pF filter plate larger than the kit's largest MIM device (MIM.g), which is now
two plates. LVS found a divider interleave with 8 segments of each resistor instead of 6 and 10, the
trim array's switch sources reaching vss only through the substrate, a ramp drop from ct1 that did
not connect (it now comes from ct2) and shield tracks that shorted the window to vss. Each was
corrected in the script that draws the block.

TopVia2 outside TopMetal2 in the monostable
-------------------------------------------

The TopVia2 that lands the trim array's top plate on ct1 sat at the end of a TopMetal2 line that
stopped at the via's centre, so half of the via lay outside TopMetal2 (TV2.d). The kit's KLayout
deck, as the sign-off runs it, reported nothing. The landing now has a 2 um TopMetal2 pad centred on
the via, as the trim array's own TopVia2 has, which leaves 0.55 um of enclosure on every side. In
Magic's extraction (``make layout``) the ramp's wiring went from 59.28 to 59.23 fF.

Start-path stage without an operating point
-------------------------------------------

With the monostable's TopVia2 repaired, ``model`` stopped in mismatch sample 2 at tt on the first
clock inverter's ``.noise``, whose operating point failed at the inverter's trip point in every
method ngspice has. The clock then sits near mid-rail on the monostable's delay chain, set gate and
trigger latch, and within a millivolt of the trip the DC sweep jumps between two states of the latch
(the ramp swings by the full supply). The first three stages, up to the set gate, now hold the
latch's output low, as it is before a pulse. In ``signoff sim`` of ``model`` at tt their figures
moved by about half a percent at most, and the delay jitter stayed at 0.989 ps.

Stalls of the extracted macro
-----------------------------

With the drawn monostable and DAC, the first CI run stopped with "timestep too small" in ``power``
(on vcm at 6.8 us), in ``wakeup`` at fast (on vcm) and tt (on clk), both with a 20 ns longest step,
and in one mismatch sample of ``loop_dc``, whose retry in the same session then failed because the
co-simulated sequencer can't run twice. ``power`` now has the chip's 10 pF decoupling on the references
as ``wakeup`` has, ``wakeup`` is back on a 5 ns longest step, and ``loop_dc`` retries a stalled sweep
or loop in a new ngspice process with a longest step three quarters as long. The planted trim-array
fault's build also rebuilt the monostable's extraction, which the fault breaks, so its build now
remakes only the trim array.

The loop ran at a seventh of the usual truncation tolerance
-----------------------------------------------------------

ngspice lowers ``trtol`` from 7 to 1 in any circuit that holds an XSPICE device, and ``loop_dc`` holds
the co-simulated sequencer and its bridges, so its loop took its steps at a seventh of the tolerance
of ``pulse``, ``wakeup`` and ``power``. That is why ``trtol`` seemed to change nothing in the loop, and
why a stand-in without co-simulation halved its points. ngspice's variable ``xtrtol`` sets the value
instead. With larger values the trigger latch of the monostable sometimes settles to its reset state
within one step, about 11 ns before the comparator would reset it, so one pulse in ten to twenty comes
out 2.4 % short. In 48-clock runs of the whole macro at tt this happened under trap at ``xtrtol`` 3
and 7 and at ``reltol=3e-4``, and under gear at 7, but not under trap at 2 or gear at 3 (41 pulses
each). The latch is not racing in the circuit: the comparator's output is still low in the step where
it flips. The loop runs under trap at ``xtrtol=2``, which agreed with gear at 1 within 0.012 % FS at tt, and its
trim sweep at ngspice's own value. After OTA1's driver was widened, three of the six loops of the CI
run of commit c15abe6 stopped with "timestep too small" under trap (at 236, 371 and 378 us) and ran
again from the start under gear, which nearly doubled their time. Gear at ``xtrtol=3``, tried on all
six loops while that run was finishing, stalled as well (fast, at 267 us), so the stalls are not
trap's alone. They are now the largest cost of CI, and remain open.

Longer steps in the trim sweep
------------------------------

The code sweep at 27 C and 1.2 V costs most of every ``pulse`` and ``jitter`` run. With a 20 ns
longest step instead of 5 ns, two of its sixteen pulses came out 2.6 and 3.4 % short by the same latch
flip, and the trim picked code 8 instead of 7. At 10 ns the widths moved by up to 0.5 % at code 15. The
sweep stays at 5 ns.

Wake-up stalled at ff, 1.32 V and -20 C
---------------------------------------

At the crossing of ff MOS with typical passives at 1.32 V and -20 C, ``wakeup`` stopped with "timestep
too small" on vcm, at 11.24 us in its first transient (at 3.33 us on the schematic monostable). We
found no race in the circuit there. At the last accepted point the comparator output had only begun to
rise and the trigger latch had not moved, and the step fell from about 1 ns to 1e-20 s at that one
point. 100 Newton iterations a step (``itl4``) did not help. The first transient passed that edge with
``reltol=1e-5``, and with vcm driven straight from its source. With a 2 ns longest step it stopped
instead in the clock gate at a falling clock edge (8.79 us). Putting the reference decoupling behind 2
Ohm let this crossing through, but then the crossing of ss MOS with bcs passives at 1.08 V and -20 C
stopped at 7.81 us on pd, and the same deck started without its first transient passed that point. The
same circuit as a command bench, whose netlist differs from the deck's only in the order of its
subcircuits, stalled at slow (12.71 us as a deck in the CI run of commit b2cfd29) at 15.63 us on clk
and, with a 3.75 ns step, at 9.77 us on vcm. The stall is numerical and moves with the time grid, so
the circuit is unchanged. ``wakeup`` is now a command bench (``benches/wakeup.py`` on the circuit in
``benches/wakeup.sp``), and a transient that stalls runs again in the same session with a longest step
of 3.75 ns, then 2.8 ns. Its criteria for a running loop are those of the deck, and its time limit is
30 minutes to leave room for two stalls. At this crossing the second try reads 12.69 us, and at slow
the third reads 12.71 us.

First pulse after release read 2.2 % off at ss, bcs and -20 C
--------------------------------------------------------------

At ss MOS with bcs rppd and cmim, 1.08 V and -20 C, the crossings reported no running loop, because
the first DAC pulse after release read 2.2 % off the pulse eight clocks later. That run used the
schematic monostable and a 20 ns longest step. Repeated that way, the widths keep jumping between
389.2 ns and 380 to 382 ns long after start-up, depending on where the steps fall at the comparator's
trip, and the later pulse happened to be a short one. With the extracted monostable the same 20 ns
step gave 0.002 %.

The monostable itself settles well before release. In the macro at this crossing, with the 5 ns step,
the pulses after pd falls read 264.9, 389.5, 406.2, 408.2 and 408.5 ns against a settled 408.54 ns.
They follow the threshold filter, the slowest part (vth 0.438, 0.643, 0.669, 0.672 and 0.673 V
against 0.67285 V). nbias is within 0.6 mV of its final value from the first pulse on, and the trim
array's open bottom plates do not move. The integrators are released about 11.7 us after pd falls, at
the seventh pulse, and that pulse is within 0.012 % of the settled one (12.71 us to a running loop),
so the circuit is unchanged.

Kit clock gate unknown under Icarus 12
--------------------------------------

Compiled with Icarus Verilog 12.0, the sequencer's reset test read gclk as x from the start and the
sequencer never released. Icarus 12 does not support the timing checks of the kit's Verilog models,
and it leaves the delayed inputs that they drive (delayed_CLK and delayed_GATE of sg13g2_lgcp_1)
undriven, which it reports only among its warnings at compile time. Icarus 13 connects them to the
cell's inputs. The logic bench reads the versions of iverilog and vvp and stops with a message below 13.

Sequencer core too narrow for the power grid
--------------------------------------------

The first run of the sequencer through the OpenROAD flow sized its core from a utilization of 20 %,
which gave a core 41.76 um wide for 359 um2 of cells. The platform's power grid stopped the flow with
PDN-0185, because its TopMetal1 straps take 40 um of pattern at an offset of 13.6 um. The core is now
set to 60.48 um square (126 sites by 16 rows) in the flow's configuration.

Loop overload near full scale
-----------------------------

In the loop model at its nominal values, V2 stays within 0.43 V at the sampling edges up to -1 dBFS,
but closer to full scale it runs away (0.64 V at -0.5 dBFS, 4.8 V at 0 dBFS), and the SNDR falls from
72.9 dB at -1 dBFS to 44.3 dB at 0 dBFS. A sine whose peaks reach full scale asks the single-bit
loop for the same decision at every clock near its peaks, which the loop can't give, so the second
integrator winds up, and in the circuit OTA2 would clip. This is the second-order loop's own limit and
the circuit is unchanged. The largest input that keeps 74 dB in the model is about -1.5 dBFS
(76.5 dB), so the datasheet must give that, not the full scale of the ports table, as the input range.

bias_ok rose during the bias start-up
-------------------------------------

In the ``wakeup`` runs bias_ok rose 26 to 47 ns after pd fell, while the bias was still starting.
Traced in the macro at tt, okx rose 37 ns after pd, with nbias at 0.16 V against its final 0.277 V
and pbias at 0.63 V against 0.775 V. The start-up device pulls pbias down through nbias, so the unit
PMOS copy of the detector conducted far more than its degenerated NMOS replica could sink at that
nbias, and the comparison read "up". Once the start-up lets go the two currents stand in their
design ratio and the detector is right. A 2u/0.5u NMOS now holds okx low while the start-up node is
high. bias_ok then rises 105 ns after pd at tt and 75 ns at fast, when nbias is within 5 mV of its
final value, and ``bias_start`` is unchanged (1.67, 1.70 and 1.59 us).

Trigger latch stepped over at a 2 ns longest step
-------------------------------------------------

With the jitter transient at a 2 ns longest step, ``jitter`` stopped on the monostable's schematic at
fast with "comparator output never rises after the crossing". The window fell from 1.32 V to 0.18 V
in one 0.2 ns step while the comparator output was still at 53 mV, so the trigger latch had been
taken to its reset state about 2 ns early, and the comparator output never reached mid-rail. The
extracted monostable gave the 0.2 ns figures at 2 ns at every corner, but the schematic shows the
margin is thin. At 1 ns and 0.5 ns the same run gives 63.85 and 81.48 ps, both alike, so ``jitter``
and the model bench run their monostable transients at 0.5 ns, at about a third of the time of the
0.2 ns used before.

Planted fault that stopped the operating point
----------------------------------------------

The first fault aimed at the loop model drew the second DAC resistor at a tenth of its length. The
model read 66.2 and 68.2 dB at tt and fast, but at slow the operating point of the OTA1 deck inside
the model bench failed outright ("timestep too small" after gmin and source stepping), with the
second integrator's outputs far beyond the rails, so the run gave no figure and the fault counted as
not caught. A fault must move the figure, not stop the bench. It is now integrator 1's cap drawn
with two of its four squares, which leaves every operating point alone and moves C1 in the model:
54.7 to 73.1 dB at the three corners (``signoff sim`` on a patched copy).

loop_dc loops stalled as the window closed
------------------------------------------

In the CI run of commit afe447f two of the six ``loop_dc`` loops (mismatch samples 2 and 3) stopped
with "timestep too small" at 83.5 and 349.1 us, and a trial with gear at ``xtrtol=2`` stopped at
419.4 us. All three times lie 0.747 T into their clock, where the window closes, and ngspice named no
node ("cause unrecorded"), so Newton had failed rather than the truncation error. Each stall cost a
restart from the first clock, 12 and 22 minutes in that run. With ``rshunt=1e12`` in the loop's deck
the same samples ran through, and at tt the sinc2 mean stayed at 0.40540 and the loop width moved by
0.001 ns. Four loops are a small trial, so a later stall still restarts under gear as before.

Monostable comparator pumped the shared bias
--------------------------------------------

The monostable comparator's 72-unit tail sits at 0 V between pulses, because the timing node holds
its pair off, and rises to about 0.5 V once the ramp wakes it. Its gate hung on nbias, which a 1 uA
diode holds, so every pulse kicked nbias up and then down again as the window closed. In a
whole-macro run at +0.4 FS (code 8, 20 to 40 us) nbias moved by 26.5 mV peak to peak at tt and
33.9 mV at fast, pbias by 10.3 and 13.0 mV, and x1's common mode by 72 and 110 mV, so every current
copied from nbias swung by tens of percent in each clock. The comparator now has a gate line of its
own (ncomp) from its own diode with 3 pF, and nbias and pbias carry 1 pF each where they leave the
bias block. The same run gives 0.28 and 0.34 mV on nbias, 0.03 and 0.04 mV on pbias and 6.7 and
5.3 mV of x1 common mode at tt and fast, while ncomp itself moves by 19 to 27 mV. ``loop_dc`` prints
both ripples and the common mode's, and rows hold the ripple at 2 mV.

Active power over 150 uW at the fast corner
-------------------------------------------

The bias is a weak-inversion beta multiplier, so its unit current is PTAT over rppd: 1.02 uA at tt,
0.71 uA at slow and 1.45 uA at fast (``bias_start``). The macro drew 120.8 uA at fast, 159.5 uW,
where a run of the power deck with a supply source for each block (code 8, not kept as a bench) gave
integrator 1 54.8 uA, integrator 2 23.3 uA, the monostable 36.1 uA (about 30 uA of it in the
comparator's two stages) and the bias 5.2 uA.

We first ran the comparator's own line at 2/3 of a unit (48 uA in its tail) and OTA1's second stage
at 10 rather than 12 units a side: 146.97 uW at fast, trimmed, and the jitter unchanged (63.1
against 63.2 ps at tt). But the comparator's delay grew from 29 to 40 ns at slow, and the
monostable's own row ``untrimmed_width`` (the width at code 8 within the reach of codes 0 and 15)
read 22.74 % against at most 21.6 % at slow in the clean-clone CI run of commit edcdf57. The
comparator is back at one unit, and the current comes out of the OTAs' class-A stages instead:
OTA1's second stage at 9 units a side (6.4 uA at slow against pulses of 3.6 uA), OTA2's at 3 units a
side and OTA2's pair at 4 rather than 6 units, whose noise is divided by integrator 1's gain. That
gives 147.8 uW at fast, trimmed, with OTA2's common-mode margin down from 66 to 61 degrees at fast.

Power bench stalled at the fast corner
--------------------------------------

With the every-corner power row the ``power`` deck ran at fast for the first time and stopped with
"timestep too small" at node vcm, at 9.77 us before the bias change and 3.30 us after it; a 15 ns
longest step stopped at 19.53 us, on a rising clock edge. The full-scale input overloads the loop
there, and the stall moves with the time grid. ``power`` is now a command bench that runs the same
circuit with a ladder of longest steps (20, 15 and 10 ns) and prints the step it used.

Smaller trim deck drew another mismatch sample
----------------------------------------------

To shorten ``loop_dc`` we swept the trim code of mismatch sample 1 on the monostable deck of
``pulse`` instead of the whole macro. ngspice draws a mismatch sample device by device in the order
of the expanded netlist, and in ``lecmono`` the monostable comes after the bias, the integrators and
the comparator, so the smaller deck gave its devices other values. Its widths came out 0.23 % shorter
than the macro's, and it picked code 8 against the macro's 7. For a mismatch sample ``loop_dc`` now
writes its own copy of ``lecmono`` with the monostable deck's instances first, in the same order
(``MONOSTABLE_PATH`` in ``benches/common.py``). Both decks then draw the same sample: for sample 1 the
16 widths agreed within 0.014 %, with code 8 in both. Note that this moved the loop's own mismatch
samples, so the ``dc_mean_mismatch`` figures of earlier runs are from other samples.

Reordered macro stalled at tt
-----------------------------

At first ``loop_dc`` reordered the macro in every run. At tt, where no sample is drawn, the reordered
loop stopped with "timestep too small" at 458.49 us (234.75 T, as a window closed, no node named) and
ran again from the first clock under gear, while the same circuit in its own order had run through
(``signoff sim`` at tt on commit c1f9441). The instance order also sets the order of ngspice's matrix,
and with it where Newton can fail. The macro is now reordered only for a mismatch sample, so the
nominal and corner loops are the same decks as before.

Trim sweep stalled after its last code
--------------------------------------

On the circuit of commit c1f9441 the tt sweep of the whole macro in ``loop_dc`` (``signoff sim`` at tt)
stopped with "timestep too small" at 44.55 us (22.81 T), as a window closed, and ran again at
3.75 ns, which cost a second sweep. That clock holds no pulse that the sweep reads, because the last
code's pulse closes by 21.87 T at the slow corner. Every trim sweep now ends at 22 T.

Short widths in the monostable deck's sweep at 5 ns
---------------------------------------------------

Swept on the monostable deck at a 5 ns longest step, some codes read about 0.6 % (3 ns) short against
the same sweep at 2 ns and the macro's sweep: codes 14 and 15 at tt, and codes 7, 11, 12, 13 and 15
at fast, while every other code agreed within 0.05 %. The codes picked were the same. We did not
find which step makes the error, so ``loop_dc`` sweeps that deck at 2 ns, where all 16 widths agree
with the strict run's sweep of the macro within 0.006 %. ``pulse``, ``jitter`` and ``model`` still
sweep at 5 ns and were not rerun here.

Width transients read short at 5 ns
-----------------------------------

With the comparator at 2/3 of a unit, ``pulse`` at the fast corner gave a trimmed width of 491.85 ns
at 85 C and 1.32 V with a 5 ns longest step, and 495.40 ns with 2 ns, while ``jitter`` at 0.5 ns
gave 495.41 ns and the loop's own windows 495.44 ns. The monostable deck's sweep had shown the same
with the comparator at one unit (codes 14 and 15 about 0.6 % short at tt), so earlier width figures
at 5 ns may be low by as much. We did not trace which edge the coarse grid moves. The width transients (trim sweeps and
``pulse``'s trimmed widths) now take 2 ns, and a pulse run took the same time within the spread of a
shared machine.

Reordered macro stalled under mismatch
--------------------------------------

To let the quick trim sweep of the monostable alone draw the same mismatch sample as the loop,
``loop_dc`` once wrote the macro with the monostable deck's instances first. On the final circuits,
in a clean-clone CI run of commit 485b170 (stopped once the stalls were seen), all three mismatch-sample loops stalled with "timestep
too small" at a window close (0.75 T into clocks 182, 201 and 249), and each ran again from its
first clock under gear, while the three corners' loops in the macro's own order ran through. A
mismatch sample now sweeps the whole macro in its own process, which costs about a minute more than
the monostable alone, and no netlist is reordered.

OTA1 bench without an operating point at a crossing
----------------------------------------------------

``make crossings`` on the final circuits (commit e7ec5ac) gave no OTA1 figures at ss MOS with bcs
passives, 1.08 V and -20 C: the bench's first ``op`` failed gmin and source stepping and then the
transient start, with the bias lines at nan, while its ``ac`` right after found a point from there
(83.9 dB, 88.8 deg). The bias had gained a third line and 5 pF of decoupling, and the bench holds
its open loops with 1e15 H, so the plain stepping from zero had little to go on. The bench now gives
the bias lines a starting guess (``.nodeset``, nbias and ncomp 0.3 V, pbias 0.7 V); at that crossing
its ``op`` converges to the same point, and at tt every figure is the same to the last printed digit.
The bias's own start from zero is ``bias_start``'s transient, which met its row at that crossing.

CI over 200 CPU-minutes on the same circuits
--------------------------------------------

The clean-clone CI run of commit 2686cc4, whose circuits and benches were those of 64791e2 but for
the OTA1 bench's starting guess, took 33.5 minutes and 206.8 CPU-minutes against 26.9 and 170.0 for
64791e2. Every bench took 15 to 20 % more CPU time (``pulse`` 37.1 against 30.9 minutes, ``model``
18.8 against 16.0, the five loops that ran through 16 to 17 minutes each against about 13), so the
machine ran slower that day; mismatch sample 3 of ``loop_dc`` stalled at the same window close as
before and ran again under gear, 23.8 CPU-minutes, and was the last run to end. The budget had no
room for a slower machine. ``pulse`` now sweeps the trim once for each corner and sample instead of
once a run, which halves its time.

CI over 200 CPU-minutes after the TopVia2 pad
---------------------------------------------

The clean-clone CI run of commit 50aa8a7 took 41.8 minutes and 242.9 CPU-minutes, over the ceiling
of 200. With 0.06 fF less on the ramp, two trapezoidal ``loop_dc`` loops (fast and mismatch sample
2) stalled at a window close instead of one (sample 3), and ran again under gear at 34.5 and 32.2
CPU-minutes, and ``power`` ran again with a shorter step at tt and slow. The machine was also slower
than for the run of 6710f1f (the remainder 6.6 against 5.7 CPU-minutes). There is no fix yet, so
``ci-time`` stays in ``signoff/pending``. Which loops stall follows the smallest netlist change, so
only a cheaper retry or a cheaper whole-macro transient will bring CI back under the ceiling.
