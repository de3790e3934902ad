.. Generated from the clean-clone CI run of commit 50aa8a7 by: python3 -m model.datasheet build/signoff/lecmono/spec build/signoff/dac/spec build/signoff/trim_array/spec build/signoff/monostable/spec --schematic build/schematic/spec --run 'the clean-clone CI run of commit 50aa8a7' --out doc/results.rst

The table is made from the clean-clone CI run of commit 50aa8a7.

.. list-table::
   :header-rows: 1
   :widths: 24 18 11 8 8 8 6 11 8

   * - Parameter
     - Condition
     - Limit
     - Min
     - tt
     - Max
     - Unit
     - Level
     - Bench
   * - SNDR, -6 dBFS tone, 2 kHz band
     - tt, slow, fast
     - at least 74
     - 80.22
     - 80.74
     - 80.74
     - dB
     - model
     - model
   * - SNDR, -6 dBFS tone, 2 kHz band
     - 5 mismatch samples, tt
     - at least 74
     - 80.44
     -
     - 81.83
     - dB
     - model
     - model
   * - Sinc2 mean error, +0.4 FS DC, trimmed
     - tt, slow, fast
     - at most 2
     - 0.04
     - 0.70
     - 0.81
     - % FS
     - transistors
     - loop_dc
   * - Sinc2 mean error, +0.4 FS DC, trimmed
     - 3 mismatch samples, tt
     - at most 2
     - 0.62
     -
     - 0.73
     - % FS
     - transistors
     - loop_dc
   * - Model against transistors, sinc2 mean
     - tt, slow, fast
     - at most 0.5
     - 0.00
     - 0.06
     - 0.06
     - % FS
     - model and transistors
     - loop_dc
   * - nbias ripple at the OTAs' gates
     - loop running
     - at most 2
     - 0.240
     - 0.240
     - 0.297
     - mV
     - transistors
     - loop_dc
   * - nbias ripple at the OTAs' gates
     - 3 mismatch samples, tt
     - at most 2
     - 0.233
     -
     - 0.251
     - mV
     - transistors
     - loop_dc
   * - pbias ripple at the OTAs' gates
     - loop running
     - at most 2
     - 0.041
     - 0.041
     - 0.053
     - mV
     - transistors
     - loop_dc
   * - pbias ripple at the OTAs' gates
     - 3 mismatch samples, tt
     - at most 2
     - 0.035
     -
     - 0.047
     - mV
     - transistors
     - loop_dc
   * - x1 common-mode ripple
     - loop running
     - reported
     - 11.508
     - 14.321
     - 22.065
     - mV
     - transistors
     - loop_dc
   * - Pulse-width error, trimmed
     - 1.08 to 1.32 V, -20 to 85 C
     - at most 3
     - 0.18
     - 1.59
     - 1.66
     - %
     - extracted
     - pulse
   * - Pulse-width error, trimmed
     - 1.08 to 1.32 V, -20 to 85 C
     - at most 3
     - 0.03
     - 1.03
     - 1.03
     - %
     - schematic
     - pulse
   * - Pulse-width error, trimmed
     - 5 mismatch samples, tt, supply and temperature ends
     - at most 3
     - 0.73
     -
     - 2.35
     - %
     - extracted
     - pulse
   * - Pulse-width error, untrimmed (code 8)
     - 27 C, 1.2 V
     - reported
     - 1.8
     - 1.8
     - 20.9
     - %
     - extracted
     - pulse
   * - Pulse-width error, untrimmed (code 8)
     - 27 C, 1.2 V
     - reported
     - 0.8
     - 0.8
     - 17.9
     - %
     - schematic
     - pulse
   * - Width at window_out against the DAC window
     - trimmed
     - at most 0.3
     - 0.010
     - 0.025
     - 0.035
     - %
     - extracted
     - pulse
   * - Width at window_out against the DAC window
     - trimmed
     - at most 0.3
     - 0.011
     - 0.026
     - 0.036
     - %
     - schematic
     - pulse
   * - Pulse-width jitter, rms (estimate)
     - corner supply and temperature
     - at most 100
     - 59.5
     - 62.5
     - 65.7
     - ps
     - extracted
     - jitter
   * - Pulse-width jitter, rms (estimate)
     - corner supply and temperature
     - at most 100
     - 62.3
     - 63.0
     - 65.6
     - ps
     - schematic
     - jitter
   * - Pulse-width jitter, rms (estimate)
     - 85 C, 1.08 V
     - at most 100
     - 76.5
     - 79.1
     - 81.5
     - ps
     - extracted
     - jitter
   * - Pulse-width jitter, rms (estimate)
     - 85 C, 1.08 V
     - at most 100
     - 79.3
     - 81.0
     - 83.5
     - ps
     - schematic
     - jitter
   * - Width sensitivity to a supply step
     - 100 ns before the crossing
     - reported
     - 0.1850
     - 0.1902
     - 0.1996
     - ns/mV
     - extracted
     - jitter
   * - OTA1 DC gain
     - in its integrator
     - at least 60
     - 72.1
     - 82.5
     - 83.6
     - dB
     - schematic
     - ota1
   * - OTA1 phase margin
     - in its integrator
     - at least 55
     - 91.5
     - 94.8
     - 94.8
     - deg
     - schematic
     - ota1
   * - OTA1 common-mode phase margin
     -
     - at least 55
     - 65.8
     - 67.8
     - 70.9
     - deg
     - schematic
     - ota1
   * - OTA1 loop gain above 3 x crossover
     - to 1 GHz
     - at most 0
     - -7.7
     - -7.0
     - -7.0
     - dB
     - schematic
     - ota1
   * - OTA2 DC gain
     - in its integrator
     - at least 60
     - 68.5
     - 71.1
     - 72.9
     - dB
     - schematic
     - ota2
   * - OTA2 phase margin
     - in its integrator
     - at least 55
     - 92.9
     - 94.1
     - 94.1
     - deg
     - schematic
     - ota2
   * - OTA2 common-mode phase margin
     -
     - at least 55
     - 60.8
     - 62.6
     - 63.5
     - deg
     - schematic
     - ota2
   * - OTA2 loop gain above 3 x crossover
     - to 1 GHz
     - at most 0
     - -8.7
     - -8.3
     - -7.8
     - dB
     - schematic
     - ota2
   * - First integrator noise at the input
     - 7.8 Hz to 2 kHz
     - at most 25
     - 16.7
     - 17.3
     - 17.9
     - uV
     - schematic
     - int1_noise
   * - OTA1 input offset, 3 sigma
     - 30 samples, tt
     - at most 1.7
     - -0.31
     -
     - 0.38
     - mV
     - schematic
     - ota1_offset
   * - Bias start-up to 90 %
     - bias_ok included
     - at most 8
     - 2.25
     - 2.44
     - 2.66
     - us
     - schematic
     - bias_start
   * - Wake-up to a running loop
     - from pd falling
     - at most 20
     - 13.00
     - 13.02
     - 13.15
     - us
     - transistors
     - wakeup
   * - Active power
     - tt, 27 C
     - at most 150
     -
     - 88.4
     -
     - uW
     - transistors
     - power
   * - Active power
     - tt, slow, fast
     - at most 150
     - 52.8
     - 88.4
     - 147.6
     - uW
     - transistors
     - power
   * - Power-down current
     - tt, 27 C, references and vcm included
     - at most 200
     -
     - 110
     -
     - nA
     - transistors
     - power
   * - Current from vrefp, average
     - loop running
     - reported
     - 1.23
     - 1.36
     - 1.50
     - uA
     - transistors
     - power
   * - Current from vrefp, during the window
     - loop running
     - reported
     - 4.60
     - 5.05
     - 5.57
     - uA
     - transistors
     - power
   * - Current into vrefn, average
     - loop running
     - reported
     - 1.23
     - 1.36
     - 1.51
     - uA
     - transistors
     - power
   * - Current into vrefn, during the window
     - loop running
     - reported
     - 4.59
     - 5.03
     - 5.53
     - uA
     - transistors
     - power
   * - Current from vcm, average
     - loop running
     - reported
     - 0.02
     - 0.02
     - 0.03
     - uA
     - transistors
     - power
   * - Current from vcm, during the window
     - loop running
     - reported
     - 0.01
     - 0.03
     - 0.06
     - uA
     - transistors
     - power
   * - DAC vcm switch on-resistance
     - between pulses
     - at most 3000
     - 457
     - 652
     - 2080
     - Ohm
     - extracted
     - dac
   * - Trim array, worst code step against the mean
     -
     - at most 10
     - 3.09
     - 3.36
     - 3.70
     - %
     - extracted
     - trim_array
   * - Monostable width error at code 8
     - 27 C, 1.2 V
     - -18.9 to 21.6
     - -15.5
     - 1.8
     - 20.9
     - %
     - extracted
     - monostable
   * - Sequencer bench, mismatches against its reference model
     - every sequence, Icarus 13
     - 0
     -
     - 0
     -
     -
     - RTL
     - logic
   * - Sequencer reset test, unknown outputs
     - pd and bias_ok resets
     - 0
     -
     - 0
     -
     -
     - RTL
     - logic
   * - Sequencer setup slack after routing
     - slow and fast Liberty, 5 % derate
     - at least 0
     -
     - 975.65
     -
     - ns
     - OpenROAD flow
     - flow
   * - Sequencer hold slack after routing
     - slow and fast Liberty, 5 % derate
     - at least 0
     -
     - 0.069
     -
     - ns
     - OpenROAD flow
     - flow
   * - Sequencer routing violations
     -
     - 0
     -
     - 0
     -
     -
     - OpenROAD flow
     - flow
