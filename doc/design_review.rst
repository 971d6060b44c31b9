====================
dolhold design review
====================

The plan of the macro was reviewed before design work by reviewers who had
only the requirements and the plan, and a second reading of the plan
followed. The table below keeps each finding with the failing case, its
severity, the fix that was made, and the test or run that covers it. Runs
named here are schematic simulations unless stated otherwise.

1. Findings
===========

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A weak-inversion input pair sets slew over crossover near 0.1 V, so
       the planned slew put the hold-loop crossover at 25 to 32 MHz, close
       to the mirror pole, with boosters straddling it.
     - Breaks stability
     - Input pair gm/I lowered to about 5 (24 um / 4 um at 12 uA a side),
       booster outputs compensated to sit above the hold-loop crossover.
     - stability bench at every corner: phase_margin_deg,
       booster_margin_deg, and the recorded crossover, mirror pole and
       booster unity-gain frequency (table 2).
   * - R2
     - Trim steps proportional to the tail current grew by a third at 125 C
       while the dominant threshold offsets do not, and the error budget
       was written at the input although the row is at the output.
     - Breaks midscale_trimmed
     - The trim unit is made by a quarter-size replica of the input pair
       driven by IREF across an rppd resistor, so one code is a fixed input
       voltage at every temperature.
     - trim command bench, midscale_trimmed at five corners with six
       samples, on the hold network with its 1 kohm VCM source. Not yet
       met: 10 of 30 runs exceed 1.5 mV (pending).
   * - R3
     - With S4 closed to VCM through track, the buffer pushed Gm times its
       offset into the VCM source and shifted VCM at the sampling instant.
     - Breaks midscale_trimmed
     - S4 returns VOUT to a mid-supply divider of its own (second review,
       case 1), so no buffer current reaches VCM. The phi1r pulse remains
       for the top-plate clamp S5 and ends long before sampling.
     - function bench, reset_margin_ns (end of phi1r to the fall of
       phi1e); the trim bench drives VCM through 1 kohm.
   * - R4
     - The fastest corner (ff, 3.6 V, -40 C, bcs) was not simulated, where
       the crossover is highest and the phase gaps shortest.
     - Risks stability and phase order
     - ff_cold is a corner of the locked configuration.
     - every row at ff_cold; clock_gap (function.gap_min_ns at least
       2 ns) at every corner.
   * - R5
     - In the usual bootstrap topology a device holds 4.2 to 4.4 V at
       3.6 V with VIN near VDD, and no bench printed device voltages.
     - Risks function through stress
     - The gate pull-down returns to the bottom plate, so its cascode holds
       at most the boost voltage (3.37 to 3.6 V). Not yet met: the boosted
       gate of S1 still reaches 6.56 V above its grounded bulk (pending).
     - stress bench on the whole macro, switch_stress
       (stress.max_device_v at most 3.6 V) at every corner.
   * - R6
     - Resolving 0.03 mV needs a tight reltol, which multiplied the CPU
       time of the trim search and the sfdr record past the CI budget.
     - Risks CI
     - Two-code fit and one confirming code in the trim search, six
       mismatch samples, the sfdr bench setting its own minutes.
     - recorded CPU time per bench and the reltol-divided-by-ten runs
       (table 3).
   * - S1
     - After the reset, a floating VOUT is dragged by a moving input through
       Cs, S2 and the open-loop buffer, so hold can start 2.6 V away.
     - Breaks settling at ff_hot
     - S4 closes to an internal divider of about 40 uA for the whole track
       phase.
     - settle bench, third case with the input moving fast at the sampling
       instant (settle.moving_error_mv, part of the settling row), at every
       corner. A sfdr run with S4 removed gave 21 dB (failure note 7).
   * - S2
     - A full-scale change between samples lifts the bottom plate by
       3.2 V while the small S2 holds the top plate, so X leaves the
       supplies for some nanoseconds.
     - Risks device stress and junction forward bias
     - A wide clamp S5 from X to VCM closes with phi1r, before S1 closes,
       and opens early in track.
     - stress bench on the whole macro with samples alternating between
       0.2 V and VDD - 0.2 V: the project's row top_plate_excursion
       (stress.x_excursion_v at most 0.1 V, 0 V at every corner) and
       switch_stress.

2. Stability record
===================

The stability bench opens the hold loop at the buffer's inverting input
and each booster loop at the booster output, and combines voltage and
current injection (the double-injection method) into the loop gain at
three output levels. The table gives, for each corner, the worst margins
and the frequencies that the first finding asked to be recorded. The
figures come from the schematic, in the sign-off run the clean-clone sign-off run of commit caa2c46 on 25 December 2026.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold-loop margin (deg)
     - Crossover (MHz)
     - Mirror pole (MHz)
     - Cross-path pole (MHz)
     - Booster margin (deg)
     - Booster unity gain, lowest (MHz)
   * - tt
     - 61.9
     - 5.3 to 6.8
     - 63.4
     - 37.1
     - 50.9
     - 11.8
   * - ss_cold
     - 60.5
     - 6.3 to 7.4
     - 77.5
     - 39.3
     - 51.7
     - 14.0
   * - ss_hot
     - 61.3
     - 3.4 to 5.3
     - 60.5
     - 30.3
     - 54.5
     - 6.0
   * - ff_cold
     - 62.0
     - 6.7 to 8.0
     - 69.5
     - 40.9
     - 46.5
     - 16.0
   * - ff_hot
     - 63.8
     - 3.8 to 5.5
     - 53.0
     - 31.9
     - 50.6
     - 7.9

The mirror pole is the -3 dB point of the pull-down mirror node against
the loop input, and the cross-path pole is that of the pull-up mirror
node, which carries two poles in series.

The hold-loop crossover came out between about 4 and 8 MHz, below the
planned 8 to 12 MHz. The input pair was narrowed to reach 60 degrees with
boosters compensated above the crossover, and settling still meets its row
(settle bench). The booster unity-gain frequency at ss_hot is close to the
hold-loop crossover, so the doublet lies near the crossover at that
corner.

3. CPU time and tolerance
=========================

The table below gives the run time of each bench in the sign-off run
the clean-clone sign-off run of commit caa2c46 on 25 December 2026, in which eight runs shared eight cores, so the time of a run is
close to its CPU time. The sign-off part of that run took 13 minutes of wall-clock time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run (s)
     - reltol
   * - function
     - 5
     - 11.0
     - 139
     - 1e-4, 0.5 ns step
   * - stability
     - 5
     - 5.6
     - 83
     - 1e-4
   * - settle
     - 5
     - 2.7
     - 34
     - 1e-4
   * - sfdr
     - 1
     - 8.5
     - 510
     - 1e-5
   * - ota
     - 5
     - 0.2
     - 3
     - 1e-4
   * - droop
     - 1
     - 0.8
     - 51
     - 1e-4
   * - supply
     - 1
     - 1.4
     - 84
     - 1e-4
   * - stress
     - 5
     - 9.8
     - 123
     - 1e-4
   * - trim
     - 30
     - 55.0
     - 154
     - 1e-5

Each bench that judges fractions of a millivolt was run once more with its
reltol divided by ten, on the schematic, outside CI.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - reltol
     - Figure
     - reltol / 10
     - Moved by
     - Tenth of the margin
   * - settle, ff_hot
     - 1e-4
     - 0.360 mV
     - 0.361 mV
     - 0.001 mV
     - 0.014 mV
   * - sfdr, tt
     - 1e-5
     - 88.174 dB
     - 88.196 dB
     - 0.022 dB
     - 1.8 dB
   * - trim, tt (no mismatch), error after trim
     - 1e-5
     - 0.1556 mV
     - 0.1557 mV
     - 0.0001 mV
     - 0.13 mV

The sfdr run took 13.2 CPU minutes at reltol 1e-6.
