.. Typed from values.csv of the clean-clone CI run of commit 89b7f19; make datasheet (python3 -m model.datasheet) writes this file from a sign-off run.

The table is made from the clean-clone CI run of commit 89b7f19.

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
     - 80.36
     - 81.10
     - 81.30
     - dB
     - model
     - model
   * - SNDR, -6 dBFS tone, 2 kHz band
     - 5 mismatch samples, tt
     - at least 74
     - 80.58
     -
     - 81.51
     - dB
     - model
     - model
   * - Sinc2 mean error, +0.4 FS DC, trimmed
     - tt, slow, fast
     - at most 2
     - 0.13
     - 0.54
     - 0.67
     - % FS
     - transistors
     - loop_dc
   * - Sinc2 mean error, +0.4 FS DC, trimmed
     - 3 mismatch samples, tt
     - at most 2
     - 0.22
     -
     - 0.65
     - % FS
     - transistors
     - loop_dc
   * - Model against transistors, sinc2 mean
     - tt, slow, fast
     - at most 0.5
     - 0.17
     - 0.17
     - 0.22
     - % FS
     - model and transistors
     - loop_dc
   * - Pulse-width error, trimmed
     - 1.08 to 1.32 V, -20 to 85 C
     - at most 3
     - 0.04
     - 1.76
     - 1.85
     - %
     - extracted
     - pulse
   * - Pulse-width error, trimmed
     - 1.08 to 1.32 V, -20 to 85 C
     - at most 3
     - 0.04
     - 1.19
     - 1.19
     - %
     - schematic
     - pulse
   * - Pulse-width error, trimmed
     - 5 mismatch samples, tt, supply and temperature ends
     - at most 3
     - 0.70
     -
     - 2.32
     - %
     - extracted
     - pulse
   * - Pulse-width error, untrimmed (code 8)
     - 27 C, 1.2 V
     - reported
     - 1.7
     - 1.7
     - 20.7
     - %
     - extracted
     - pulse
   * - Pulse-width error, untrimmed (code 8)
     - 27 C, 1.2 V
     - reported
     - 0.9
     - 0.9
     - 17.8
     - %
     - schematic
     - pulse
   * - Width at window_out against the DAC window
     - trimmed
     - at most 0.3
     - 0.016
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
     - 60.8
     - 64.0
     - 67.4
     - ps
     - extracted
     - jitter
   * - Pulse-width jitter, rms (estimate)
     - corner supply and temperature
     - at most 100
     - 63.9
     - 65.2
     - 68.0
     - ps
     - schematic
     - jitter
   * - Pulse-width jitter, rms (estimate)
     - 85 C, 1.08 V
     - at most 100
     - 79.2
     - 82.0
     - 83.8
     - ps
     - extracted
     - jitter
   * - Pulse-width jitter, rms (estimate)
     - 85 C, 1.08 V
     - at most 100
     - 81.5
     - 84.2
     - 86.8
     - ps
     - schematic
     - jitter
   * - OTA1 DC gain
     - in its integrator
     - at least 60
     - 74.5
     - 82.7
     - 83.8
     - dB
     - schematic
     - ota1
   * - OTA1 phase margin
     - in its integrator
     - at least 55
     - 99.0
     - 102.1
     - 102.1
     - deg
     - schematic
     - ota1
   * - OTA1 common-mode phase margin
     -
     - at least 55
     - 66.3
     - 68.8
     - 71.9
     - deg
     - schematic
     - ota1
   * - OTA1 loop gain above 3 x crossover
     - to 1 GHz
     - at most 0
     - -5.9
     - -5.7
     - -5.7
     - dB
     - schematic
     - ota1
   * - OTA2 DC gain
     - in its integrator
     - at least 60
     - 68.3
     - 70.7
     - 72.2
     - dB
     - schematic
     - ota2
   * - OTA2 phase margin
     - in its integrator
     - at least 55
     - 105.6
     - 107.6
     - 107.6
     - deg
     - schematic
     - ota2
   * - OTA2 common-mode phase margin
     -
     - at least 55
     - 66.0
     - 67.8
     - 68.4
     - deg
     - schematic
     - ota2
   * - OTA2 loop gain above 3 x crossover
     - to 1 GHz
     - at most 0
     - -5.7
     - -5.0
     - -5.0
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
     -
     - 0.51
     -
     - mV
     - schematic
     - ota1_offset
   * - Bias start-up to 90 %
     - bias_ok included
     - at most 8
     - 1.59
     - 1.67
     - 1.70
     - us
     - schematic
     - bias_start
   * - Wake-up to a running loop
     - from pd falling
     - at most 20
     - 12.74
     - 12.77
     - 12.88
     - us
     - transistors
     - wakeup
   * - Active power
     - tt, 27 C
     - at most 150
     - 100.9
     - 100.9
     - 100.9
     - uW
     - transistors
     - power
   * - Power-down current
     - tt, 27 C, references and vcm included
     - at most 200
     - 114
     - 114
     - 114
     - nA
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
     - -15.6
     - 1.7
     - 20.8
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
