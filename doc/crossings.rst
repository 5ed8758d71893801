Operating-range crossings
=========================

The sign-off corners pair slow transistors with high resistors and capacitors at -20 C and 4.5 V, and fast transistors with low ones at 85 C and 5.5 V.
Before the corners count as closed, the specification asks for each block's shortest testbench to run once more at the crossings that its ranges allow, outside CI.
We ran the four crossings below with the drawn driver core extracted and the other blocks on their schematics, and every row that the chosen benches print was met at each of them, except the two trip windows of the compliance detectors (Results).

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - VDD (V)
     - Temperature (C)
     - VDDL (V)
   * - ss_cold_low
     - ss
     - typical
     - 4.5
     - -20
     - 1.62
   * - ff_hot_low
     - ff
     - typical
     - 4.5
     - 85
     - 1.62
   * - ss_passives_low
     - ss
     - low
     - 4.5
     - 85
     - 1.62
   * - ff_passives_high
     - ff
     - high
     - 5.5
     - -20
     - 1.98

The first two crossings are fixed by the specification.
VDDL is taken at its minimum wherever VDD is at its minimum, because the level shifters and the DAC and sink hold switches then have their weakest drive.

For the last two crossings we chose the temperature from a run of the four benches at both ends of the range (`signoff sim crossings/felstim_crossings.toml hold zout long_phase powerup --corner ss_passives_low,ff_passives_high --at temp=-20,85 -j 3`, with its own output folder).

* ss_passives_low is taken at 85 C and 4.5 V.
  The low sense resistor raises the full-scale current to 1.62 mA, and at 85 C and the lowest supply the slow output devices and switches have the least headroom for it.
  At 85 C the output impedance fell from 814 to 498 Mohm (sink) and from 382 to 198 Mohm (source), and the highest contact voltage came 0.070 V above VDD against 0.049 V at -20 C.
  Only the hold error was higher at -20 C, by 0.007 mV (0.165 mV).
* ff_passives_high is taken at -20 C and 5.5 V.
  The highest supply gives the largest gate swings, and so the largest switch charge and power-up coupling onto the contacts.
  At -20 C the peak contact current at power-up was ten times that at 85 C (0.180 uA against 0.018 uA), and the lowest contact voltage fell to -0.078 V against -0.069 V.
  At 85 C the hold error was 0.154 mV against 0.139 mV, the source output impedance 205 Mohm against 753 Mohm and the end-of-phase error at 4.5 V 0.014% against 0.003%.
  VDDL is at its maximum, with VDD.

Every row was also met at the temperature that was not chosen.
That sweep ran on the schematic core of an earlier revision, before the amplifiers were resized and the core was drawn, and was not repeated since.
VDDL was not swept on its own.

Benches
-------

Each block is covered by the shortest testbench that runs it and prints a row of the specification.
The choice rests on CPU times at tt, three benches side by side with two other jobs on the machine (`signoff sim signoff/felstim.toml ... --corner tt -j 3`): zout 10 s, compliance 12 s, powerup 14 s, long_phase 21 s a run (two runs), settle 40 s, bridge 70 s, loop 77 s and hold 107 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks covered
     - Rows
   * - hold
     - dac_r2r, sh_sink, sh_flying (core and contact matrix as the idle load)
     - hold_from_reset
   * - zout
     - driver_core, bias
     - zout_sink, zout_source
   * - long_phase
     - contact_gate, contact_switch (the contact matrix with the core and bias at a 100 us phase)
     - long_phase_low, long_phase_high, long_phase_end
   * - powerup
     - supply_guard, level_shift (with the contact matrix, every switch open)
     - powerup_contact, powerup_supply
   * - detector
     - compliance_sink, compliance_source
     - detector_sink_trip, detector_source_trip
   * - compliance_flag
     - compliance_sink, compliance_source with the core and the contact matrix, a phase beyond compliance
     - compliance_flag

The hold bench is the shortest that runs the DAC and both holds.
The droop bench runs the same sample sequence and then holds for 1 ms, and the pulse, linearity and mismatch benches are longer still.
The powerup bench also contains the contact matrix, but with every switch open, so long_phase is the shortest bench that carries current through the matrix and judges its rows.
The bridge bench holds the switch on-resistance and the guard bench the guard threshold, and they are not run at the crossings because long_phase and powerup are shorter for the same blocks.
The detector bench is the shortest that runs the compliance detectors, and compliance_flag shows whether their flags still come before the current is 2% low once the output devices move with the crossing too.
The rows are copied with the limits of the sign-off configuration and the locked limits file.
The rows function_typical and quiescent name the typical corner only, so they do not apply at a crossing and are left out.

Results
-------

The run was `make crossings` (`signoff run -j 3 crossings/felstim_crossings.toml`) from the project's root on 2026-12-23 at commit 626301a, with the SDC change and the detectors' benches of this configuration that commit 86bcf03 then added, with the drawn driver core extracted and every other block on its schematic, and its results are in build/signoff/felstim_crossings.
It ended SIGNOFF FAIL with 9 of 11 rows met, in 408 s of wall time and 1,191 s of CPU on 3 cores.
No run had an ngspice error or a failed measure.
long_phase_end is judged at 4.5 V at every crossing, as its row asks.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - Status
   * - hold_from_reset (mV)
     - -0.3 to 0.3
     - 0.166
     - 0.166
     - 0.189
     - 0.165
     - met
   * - zout_sink (Mohm)
     - at least 5
     - 1026
     - 329
     - 427
     - 4034
     - met
   * - zout_source (Mohm)
     - at least 5
     - 493
     - 206
     - 226
     - 774
     - met
   * - long_phase_low (V)
     - at least -0.3
     - -0.073
     - -0.071
     - -0.075
     - -0.082
     - met
   * - long_phase_high (V)
     - at least -0.3
     - -0.036
     - -0.026
     - -0.036
     - -0.039
     - met
   * - long_phase_end (%)
     - at most 2
     - 0.027
     - 0.033
     - 0.032
     - 0.022
     - met
   * - powerup_contact (uA)
     - at most 1
     - 0.277
     - 0.061
     - 0.070
     - 0.254
     - met
   * - powerup_supply (mA)
     - at most 1
     - 0.093
     - 0.181
     - 0.126
     - 0.255
     - met
   * - detector_sink_trip (V)
     - 1.53 to 1.76
     - 1.687
     - 1.590
     - 1.772
     - 1.529
     - missed at ss_passives_low and ff_passives_high
   * - detector_source_trip (V)
     - 1.93 to 2.20
     - 1.986
     - 2.041
     - 2.108
     - 1.915
     - missed at ff_passives_high
   * - compliance_flag (us)
     - at least 0.6
     - 2.33
     - 0.96
     - 1.30
     - 3.55
     - met

The cold crossings give the largest contact current at power-up, 0.28 uA at ss_cold_low, which is under a third of its limit.
The lowest output impedance, 206 Mohm on the source at ff_hot_low, is still far above 5 Mohm.

The detector rows hold each trip to a fixed window, taken from the gate voltages of the output devices at the three sign-off corners.
At the crossings the trips leave that window by up to 15 mV, because the sense devices run at about 0.9 V of overdrive and move with mobility and temperature more than the output devices do.
We read the output devices' gates at each crossing from the compliance_flag runs (the gate 10 us into the phase, while the current holds, and the gate when the current is 2% low):

.. list-table::
   :header-rows: 1

   * - Crossing
     - GN in regulation
     - Sink trip
     - GN at 2% low
     - VDD-GP in regulation
     - Source trip
     - VDD-GP at 2% low
   * - ss_cold_low
     - 1.517
     - 1.687
     - 1.895
     - 1.908
     - 1.986
     - 2.503
   * - ff_hot_low
     - 1.390
     - 1.590
     - 1.807
     - 1.674
     - 2.041
     - 2.270
   * - ss_passives_low
     - 1.504
     - 1.772
     - 1.922
     - 1.857
     - 2.108
     - 2.444
   * - ff_passives_high
     - 1.420
     - 1.529
     - 1.806
     - 1.759
     - 1.915
     - 2.398

At every crossing each trip lies above the gate in regulation and below the gate at 2% low, and compliance_flag is met, so the detectors still work there.
The narrowest margin is that of the source at ss_cold_low, 78 mV above its gate in regulation, and the gate at the edge of the compliance range (contact 0.7 V from the rail) was not measured at the crossings.
We list the two rows as missed at the crossings (signoff/pending, crossings:detector_trips) rather than widen their windows.
A trip that follows the output device's overdrive as well as its threshold would mend them, and was not attempted.

An earlier run of the same crossings on the schematic core of an earlier revision, before the amplifiers were resized and the core was drawn, also met every row.
It measured the CPU time of each run round each ngspice process: hold 54 to 70 s, zout 6 to 8 s, long_phase 21 to 29 s for its two runs, and powerup 8 to 10 s, with three runs side by side.
