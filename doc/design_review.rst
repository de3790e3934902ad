Design review
=============

The plan was reviewed four times, by reading and arithmetic, and the built macro once more with
whole-macro transients of its own. The table keeps every
finding: the failing case, how serious it is, the fix (or why there is none), the run that covers it
and what that run gives now. Cases 1 to 10 come from the review of the first plan, 11 to 20 from the
review of stage 1 and the plan for stages 2 and 3, 21 to 24 from the cases worked through the
stage 1 circuits, 25 from the wake-up runs at the crossings, 26 to 29 from the model, the logic
bench, the second crossings run and the planted faults, and 30 to 41 from the review of the built
macro and of the plan for the next two stages. Unless a row says otherwise, rows 1 to 29 give figures from the clean-clone CI run of commit 89b7f19
and rows 30 to 41 from that of commit 64791e2, naming the bench and the corners that produced them; the monostable (with its trim array) and the DAC are extracted, the
other blocks are schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 1
     - Fast corner (RC 0.81 of typical) left outside a trim range centred on typical, and a 3.3 %
       step at the slow end
     - serious
     - The 4-bit array spans 0.824 to 1.236 of the typical need (centred at 1.03), and the trim
       routine picks the code with the least worst error over -20 to 85 C from all 16 widths measured
       at 27 C and 1.2 V
     - ``width`` at every corner and at both supply and temperature ends; ``pulse`` prints the code
       and the untrimmed error
     - At most 1.85 % over the three corners and the four supply and temperature ends, 2.32 % in
       five mismatch samples; codes 7, 2 and 14 at tt, slow and fast, extracted (``pulse``)
   * - 2
     - A 10 uA monostable comparator gives 121 to 184 ps of jitter
     - serious
     - The comparator's input stage carries 36 uA a side while the ramp is near the threshold, and
       the threshold filter is 8 pF
     - ``jitter`` at every corner (estimate from .noise and kT/C)
     - 64.0, 67.4 and 60.8 ps at tt, slow and fast, extracted (``jitter``)
   * - 3
     - In power-down an OTA output at a rail drives 9.5 uA a side through the closed reset switch
     - serious
     - In power-down the second-stage driver gates are pulled to vdd and the sinks and tails are
       held off by a local clamp on nbias, so the outputs float to vcm
     - ``powerdown_current`` with a full-scale input
     - 114 nA at tt, references and vcm included (``power``, tt)
   * - 4
     - The sequencer's flops draw about 11 nA each from a running clock in power-down, unseen in a
       co-simulation
     - serious
     - The sequencer's clock is gated by pd through the kit's latch clock gate, and ``power`` and
       ``wakeup`` run the Yosys netlist of kit cells at transistor level
     - ``powerdown_current`` and ``wakeup``
     - Included in the 114 nA above
   * - 5
     - Quantisation noise allocated 9 uV, the ideal loop gives 16.5 uV
     - minor
     - Budget corrected, 77.9 dB expected in all
     - ``sndr`` rows of the loop model
     - Ideal loop 84.0 dB at -6 dBFS (model tests); with every block figure 81.10, 81.30 and 80.36 dB at
       tt, slow and fast, 80.58 dB at least in five mismatch samples (``model``)
   * - 6
     - x2 clips above -3 dBFS at the bcs corner
     - minor
     - g2 = 0.06 (C2 = 13 pF), swings tabulated at wcs, typical and bcs
     - ``loop_dc`` prints the peak swings at every corner
     - x2 peaks at 0.29 V differential at fast with +0.4 FS DC (``loop_dc``)
   * - 7
     - The timing resistor draws 5.4 uA between pulses
     - minor
     - A PMOS series switch (about 140 Ohm) at the vdd end opens between pulses
     - ``active_power``
     - 101 uW at tt, 150 uW allowed (``power``, tt)
   * - 8
     - A single pd release may miss the worst clock phase
     - minor
     - The bench measures the bias_ok delay in a first pass and moves pd so bias_ok lands 30 ns
       after a rising edge
     - ``wakeup`` at every corner
     - Wake-up 12.77, 12.88 and 12.74 us at tt, slow and fast (``wakeup``)
   * - 9
     - Leakage of long-channel timing-node switches at 85 C lengthens the pulse
     - minor
     - The discharge switch and the trim array's bottom-plate switches are small short-channel
       devices
     - ``width`` at 85 C
     - Met at 85 C at every corner, at most 1.43 %, extracted (``pulse``)
   * - 10
     - CI time had no budget, and a slow ``loop_dc`` could exceed signoff's default 30 minutes
     - minor
     - All 16 trim widths come from one transient, and ``minutes`` of ``loop_dc`` is set from a
       timed 20-clock run of the whole macro
     - CI log
     - Not met: 29.8 minutes and 199 CPU-minutes on 8 cores in the run of commit 7d9e0c3; see case 12
   * - 11
     - OTA1's 1/f noise alone (122 uV in band against 25 uV) limits the SNDR to about 67 dB
     - serious
     - OTA1 re-sized: a 768u/2u input pair (1536 um2 a device) and split loads, three quarters of the
       current in long fixed loads on a static bias and a quarter on the CMFB
     - Own row ``int1_noise``: integrator 1's in-band input noise at every corner
     - 17.3, 16.7 and 17.9 uV at tt, slow and fast (``int1_noise``); 19.5 uV at most at the crossings
   * - 12
     - The CI budget cannot hold the planned additions at the stage 1 cost per run
     - serious
     - The width benches take a 5 ns longest step, ``power`` 20 ns, ``wakeup`` 10 ns first,
       ``loop_dc`` trapezoidal integration and a trim sweep of the monostable alone, each checked
       once against the stricter setting; the analog configurations run
       beside the macro's. The extracted monostable is simulated with its fingers merged
     - ``.ci/run`` prints its wall and CPU time; allocation in the README
     - Not met: 242.9 CPU-minutes and 41.8 minutes on 8 cores on an idle machine in the run of
       commit 50aa8a7, where two loops stalled and ran again under gear (183.1 and 30.5 in that of
       6710f1f, with one stall); listed as ``ci-time`` in ``signoff/pending``
   * - 13
     - The crossings that the corners leave out (ss hot, ff cold, fast at low supply, passives
       against transistors) were never run
     - serious
     - ``make crossings`` runs each block's shortest bench at nine crossings and writes
       ``doc/crossings.rst``
     - ``doc/crossings.rst``
     - Run again on the extracted core after the OTA1 and bias_ok repairs: every row met at all nine
       crossings. Closest: OTA1 69.0 dB at ss with bcs passives, 85 C; width 2.88 % at ff MOS with
       typical passives, 85 C and 1.32 V; wake-up 12.87 us at most
   * - 14
     - Jitter 98.4 ps of 100 at 85 C and 1.08 V before layout
     - serious
     - A gate capacitor on the comparator's first stage sets its band (decision about 20 ns), the
       threshold filter is 16 pF, the loads 36u/1u
     - ``jitter_hot_low_supply`` on the extracted monostable at every corner
     - 82.0, 83.8 and 79.2 ps at tt, slow and fast, extracted (``jitter`` at 85 C and 1.08 V)
   * - 15
     - The DC mean under mismatch reached 1.71 % FS of 2 %, through OTA1's offset times 6.3
     - serious
     - The larger OTA1 pair of case 11
     - Own row ``ota1_offset`` (30 samples, 3 sigma at most 1.7 mV) and ``dc_mean_mismatch``
     - 3 sigma 0.51 mV (``ota1_offset``, 30 samples); ``dc_mean_mismatch`` 0.64, 0.65 and 0.22 % FS in
       samples 1 to 3
   * - 16
     - The slow corner trims at code 0, so capacitance that layout adds to the ramp has no code left
     - minor
     - After extraction the timing resistor was lengthened and the fixed capacitance cut, so both ends
       keep more than half a code
     - ``pulse`` prints the code at every corner, extracted
     - Codes 7, 2 and 14 at tt, slow and fast, extracted (``pulse``)
   * - 17
     - Delay jitter cannot come from a ``.noise`` run at the rails
     - minor
     - Each start-path stage is to be held at its trip point in the model bench
     - Each start-path stage is held at its trip point in ``.noise`` in the model bench, and its output
       noise is divided by its output's slope at the pulse start
     - Seven start-path gates held at their trip points add 0.8 to 1.4 ps in all (``model``, printed
       per gate); width jitter from the comparator and capacitors as in ``jitter``
   * - 18
     - The monostable comparator kicks its threshold node by about 30 mV as the ramp arrives
     - minor
     - The 16 pF threshold filter halves the kick; ``jitter`` prints it as ``kick_mv``
     - ``jitter`` and the width rows, extracted
     - 13.8, 8.8 and 19.8 mV at tt, slow and fast, extracted; width rows at most 1.85 % (``pulse``)
   * - 19
     - A 58 ns spurious window pulse at ``reltol=1e-3`` was unexplained
     - minor
     - Shown numerical: ``pulse`` at ``reltol=1e-3`` at three corners, and with the set pulse eleven
       times longer, gave no spurious pulse, only widths on the 2 ns grid of the longest step; the
       trigger latch sets 0.1 to 0.3 ns into a 1.4 to 1.8 ns set pulse. No circuit change
     - Runs recorded in the failure notes
     - Every run keeps ``reltol=1e-4``
   * - 20
     - A full-scale input drives about 0.84 uA a side into the macro in power-down
     - minor
     - Stated in the README; ``power`` prints it as ``input_down_ua``
     - ``power``
     - 0.86 uA a side at tt (``power``)
   * - 21
     - The macro gave a tester no way to measure the pulse width, so the production trim could not
       be done on silicon
     - serious
     - A buffered ``window_out`` pin. The trim in ``pulse`` and ``loop_dc`` reads its widths
     - Own row ``window_out_skew``: width at ``window_out`` against the DAC window, at most 0.3 %
     - 0.025, 0.035 and 0.016 % at tt, slow and fast, extracted (``pulse``)
   * - 22
     - pd rising during a pulse, or a falling clock edge in power-down, left the DAC window open and
       the references loaded through Rdac1 and Rin1
     - serious
     - pd clears the monostable's trigger latch and holds its comparator output low, whatever the
       clock does. ``power`` asserts pd a quarter into a pulse and counts the vrefp, vrefn and vcm
       currents in the power-down figure
     - Own row ``powerdown_window`` (window at most 0.1 V in power-down) and ``powerdown_current``
     - 76 nV left on the window, 114 nA in all (``power``, tt)
   * - 23
     - ``wakeup`` ended when rst_int fell, so it passed with a stuck OTA or a silent monostable
     - serious
     - The time now ends at the first DAC pulse after rst_int falls, provided its width matches a
       settled pulse within 2 %, both OTAs' mean input and output common modes stay within 60 mV of
       vcm, the states stay bounded and dout toggles in the twelve clocks after it
     - ``wakeup`` at every corner
     - A running loop at 12.77, 12.88 and 12.74 us (``wakeup``)
   * - 24
     - At 85 C and 1.08 V, both inside the specified ranges, the jitter rises to about 107 ps, and no
       corner holds that crossing
     - serious
     - The comparator current and the threshold filter were sized at that condition
     - Own row ``jitter_hot_low_supply`` at every corner
     - 82.0, 83.8 and 79.2 ps at tt, slow and fast, extracted (``jitter`` at 85 C and 1.08 V)
   * - 25
     - bias_ok rises 26 to 47 ns after pd falls at every corner, long before the bias current has
       settled. Only the sequencer's six counted clocks (11.7 us against a bias that settles in
       1.7 us) keep the integrators in reset long enough
     - moderate
     - Open: the detector is to be traced and mended, so that bias_ok marks the bias as up.
       ``bias_start`` takes the later of the current's 90 % point and bias_ok's last rise, so it
       does not show the early edge
     - Fixed: the start-up pulls pbias down ahead of nbias, so the detector's unit copy outran its
       replica. A small NMOS holds okx low while the start-up node is high
     - bias_ok now rises 105 ns after pd at tt and 75 ns at fast, once the start-up has let go;
       ``bias_start`` 1.67, 1.70 and 1.59 us, ``wakeup`` 12.77, 12.88 and 12.74 us
   * - 26
     - The second-order single-bit loop overloads above about -1 dBFS: V2 runs away and the SNDR falls
       to 37.7 dB at 0 dBFS (model at tt)
     - moderate
     - None in the circuit. The datasheet gives -1.5 dBFS as the largest input for 74 dB
     - ``make sweep`` (``doc/sweep.rst``) and the datasheet's SNDR against level
     - 74 dB is kept from about -15 to -1.5 dBFS at tt (model, parameters of the CI run)
   * - 27
     - Icarus Verilog 12 leaves the kit clock gate's delayed inputs undriven, so gclk reads x and the
       sequencer never releases, with only compile-time warnings
     - serious
     - The logic bench reads the versions of iverilog and vvp and stops below 13
     - ``logic``
     - 0 failures and 0 unknown outputs (Icarus 13)
   * - 28
     - The trim at 27 C and 1.2 V leaves the width 2.88 % off T/4 at ff MOS with typical passives,
       85 C and 1.32 V, a crossing that no corner holds
     - moderate
     - None yet; it is inside 3 %. The margin is set by the code step at that end and rppd's
       coefficient
     - ``doc/crossings.rst`` (``make crossings``)
     - 2.88 % of 3 % then; 0.22 % there on the final circuits, worst 1.75 % (see 38)
   * - 29
     - A planted fault that stops a simulation is not caught: the Rdac2 slip failed the operating
       point of a deck in the model bench at slow, so ``sndr`` gave no figure there
     - minor
     - The model fault is integrator 1's cap with two of its four squares, which moves the model's
       C1 and no operating point
     - ``[[fault]]`` of ``signoff/lecmono.toml``
     - 54.7 to 73.1 dB at the three corners with the fault (``signoff sim`` on a patched copy)
   * - 30
     - The monostable comparator's tail starves between pulses and wakes with each one, and its gate
       hung on nbias: nbias moved by 26.5 mV peak to peak at tt and 33.9 mV at fast, pbias by 10 to
       13 mV, and x1's common mode by 72 and 110 mV in every clock
     - serious
     - The comparator has a gate line of its own (ncomp) from its own diode with 3 pF, and nbias and
       pbias carry 1 pF each where they leave the bias block. The line settles to 1 % within 5.0 us
       of pd falling at slow, well before the release at about 11.7 us
     - ``loop_dc`` (``nbias_ripple``, ``pbias_ripple`` and their mismatch rows, at most 2 mV;
       ``x1_cm_ripple_mv`` printed), ``bias_start`` (``comparator_settle_us``), ``wakeup``
     - nbias 0.24 to 0.30 mV and pbias 0.04 to 0.05 mV at the corners, 0.23 to 0.25 and 0.04 to
       0.05 mV in three samples; x1's common mode 11 to 22 mV; wake-up 13.00 to 13.15 us; OTA1's pair
       keeps 0.092 V across it at slow (``ota1``, ``pair_vds_v``), about four thermal voltages
   * - 31
     - The macro drew 164 uW at fast, and the datasheet gave the tt figure as min, typical and max,
       with no load for the references
     - moderate
     - OTA1's second stage runs at 9 units a side, OTA2's at 3 and OTA2's pair at 4 units; the
       comparator keeps its current, since 2/3 of a unit left the trim range too short at slow.
       ``power`` trims the monostable first and then runs the macro at every corner, and prints the
       current from vrefp, into vrefn and from vcm, on average and during the window
     - ``power`` (``active_power_corners``, at most 150 uW), the datasheet's interface section
     - 88.4, 52.8 and 147.8 uW at tt, slow and fast, trimmed; vrefp sources 1.36 uA on average and
       5.05 uA during the window at tt (datasheet)
   * - 32
     - A fast supply step moves the threshold by 5/8 of itself while the ramp does not, so supply
       noise above a few hundred kHz adds width jitter, and no limit was stated
     - moderate
     - ``jitter`` steps both supplies by 10 mV 100 ns before the last crossing and prints the width's
       sensitivity. The datasheet gives the supply-noise limit that leaves the width jitter within
       100 ps beside the circuit's own, and the reference-noise limit from what the noise budget leaves
     - ``jitter`` (``supply_step_ns_per_mv``), datasheet
     - 0.19 ns/mV at tt and up to 0.24 ns/mV at 85 C and 1.08 V; supply noise above about 300 kHz
       at most 0.26 mV rms, reference noise at most 0.36 uV/rtHz
   * - 33
     - OTA1's bandwidth holds back 1.5 to 1.8 % of each pulse's charge on the summing nodes, which the
       model left out
     - moderate
     - The model carries each OTA as a pole (gm1/Cc and the summing node's capacitance, from the OTA
       benches). A test shows the DC mean unchanged within 0.02 % FS while the charge inside the window
       falls by the single pole's fraction. ``loop_dc`` integrates the current through Rdac1 over each
       window and edge to edge and prints both beside the model's
     - ``loop_dc``, ``tests/test_loop.py``, the README's effect table
     - At tt the transistors pass 97.80 % of the ideal charge in the windows and 99.99 % edge to edge,
       the model 98.39 and 100.01 %; ``model_agreement`` 0.012 to 0.037 % FS
   * - 34
     - After 11 clocks at 1.25 FS and a return to 0.2 FS, x2 stays at the rails for about 8 clocks and
       x1 rings to +0.81 and -0.48 V, still ringing 20 clocks later
     - moderate
     - Recorded only. The datasheet states it until overload detection and reset are added
     - datasheet, power-down and overload section
     - not rerun
   * - 35
     - CI took 179 CPU-minutes against 150, and drawing the integrators will add to every whole-macro run
     - serious
     - The corners' trim sweep in ``loop_dc`` on the monostable alone, every sweep ending at 22 T,
       ``wakeup`` at 10 ns first, ``pulse``'s trim sweeps shared by the runs of a corner or sample;
       thirteen attempts in the README's settings table
     - ``.ci/run``'s time on an idle machine, the README's allocation
     - Not met: 242.9 CPU-minutes and 41.8 minutes on an idle machine (run of 50aa8a7, two loops
       stalled; 183.1 and 30.5 in that of 6710f1f, and 170.0 and 26.9 in that of 64791e2 before the
       shared sweeps)
   * - 36
     - A trim bit changed while the ramp runs moves that pulse, and a clock glitch in the low phase
       cuts a pulse and adds a decision
     - minor
     - The datasheet requires a static trim code, or one changed in power-down, and says what a glitch
       does
     - datasheet
     - stated, not simulated
   * - 37
     - A comparator tail held on between pulses would add about 56 uA on average
     - serious
     - The tail still switches off between pulses on its own line
     - ``power``
     - see 31
   * - 38
     - A new bias slope moves the comparator's delay against the 27 C trim, and the closest crossing
       was at 2.88 % of 3 %
     - moderate
     - ``make crossings`` ran again on the final circuits
     - ``doc/crossings.rst``
     - Every row met at all nine crossings. Width 0.22 % at ff MOS, typical passives, 85 C, 1.32 V;
       worst 1.75 % at ss MOS, -20 C, 1.08 V. Closest row OTA2's common-mode phase margin, 57.2 deg
       of 55 at ss MOS, bcs passives, 1.08 V, -20 C. OTA1's bench needed a starting guess for its
       operating point there
   * - 39
     - The six ``loop_dc`` runs take about 137 of 150 CPU-minutes, and the drawn integrators may add
       39 % a clock
     - serious
     - The README's allocation is measured on an idle run and names the room for the integrators
     - README
     - see 35
   * - 40
     - Bandwidth read as lost charge would move the sinc2 mean by 0.6 to 0.7 % FS
     - moderate
     - The model carries a pole, not a charge factor, and ``loop_dc`` integrates the Rdac1 current
       edge to edge as well as over the window
     - ``tests/test_loop.py``, ``loop_dc``
     - see 33
   * - 41
     - A supply-noise limit of 0.45 mV rms would give the whole 100 ps to the supply
     - moderate
     - The limit is the rss share beside the circuit's own jitter, and the reference limit is derived
       the same way
     - datasheet
     - see 32
