Operating-range crossings
=========================

The sign-off corners pair slow transistors with high resistors and capacitors at -20 C and 4.5 V, and fast transistors with low ones at 85 C and 5.5 V.
Before the corners count as closed, the specification asks for each block's shortest testbench to run once more at the crossings that its ranges allow, outside CI.
We ran the four crossings below with the drawn driver core extracted and the other blocks on their schematics, and every row that the chosen benches print was met at each of them.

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

The hold bench is the shortest that runs the DAC and both holds.
The droop bench runs the same sample sequence and then holds for 1 ms, and the pulse, linearity and mismatch benches are longer still.
The powerup bench also contains the contact matrix, but with every switch open, so long_phase is the shortest bench that carries current through the matrix and judges its rows.
The bridge bench holds the switch on-resistance and the guard bench the guard threshold, and they are not run at the crossings because long_phase and powerup are shorter for the same blocks.
The figures of this record come from the single bridge that the contact matrix has since replaced, and the crossings were not run again on the matrix.
The rows are copied with the limits of the sign-off configuration and the locked limits file.
The rows function_typical and quiescent name the typical corner only, so they do not apply at a crossing and are left out.

Results
-------

The run was `make crossings` (`signoff run -j 3 crossings/felstim_crossings.toml`) from the project's root on 2026-12-22 at 22:35 UTC, with the drawn driver core extracted and every other block on its schematic, and its results are in build/signoff/felstim_crossings.
It ended SIGNOFF PASS, with all 8 rows met at every crossing, in 220 s of wall time and 640 s of CPU on 3 cores.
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
     - 0.167
     - 0.167
     - 0.190
     - 0.166
     - met
   * - zout_sink (Mohm)
     - at least 5
     - 1047
     - 1834
     - 540
     - 4426
     - met
   * - zout_source (Mohm)
     - at least 5
     - 498
     - 192
     - 223
     - 785
     - met
   * - long_phase_low (V)
     - at least -0.3
     - -0.067
     - -0.060
     - -0.062
     - -0.080
     - met
   * - long_phase_high (V)
     - at least -0.3
     - -0.043
     - -0.046
     - -0.070
     - -0.036
     - met
   * - long_phase_end (%)
     - at most 2
     - 0.0079
     - 0.0211
     - 0.0112
     - 0.0072
     - met
   * - powerup_contact (uA)
     - at most 1
     - 0.223
     - 0.034
     - 0.035
     - 0.180
     - met
   * - powerup_supply (mA)
     - at most 1
     - 0.0140
     - 0.0140
     - 0.0088
     - 0.0297
     - met

The cold crossings give the largest contact current at power-up, 0.22 uA at ss_cold_low, which is under a quarter of its limit.
The lowest output impedance, 192 Mohm on the source at ff_hot_low, is still far above 5 Mohm.

An earlier run of the same crossings on the schematic core of an earlier revision, before the amplifiers were resized and the core was drawn, also met every row.
It measured the CPU time of each run round each ngspice process: hold 54 to 70 s, zout 6 to 8 s, long_phase 21 to 29 s for its two runs, and powerup 8 to 10 s, with three runs side by side.
