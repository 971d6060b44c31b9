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
     - Input pair gm/I lowered to about 5 (12 um / 2 um at 12 uA a side),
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
       samples, on the hold network with its 1 kohm VCM source.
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
     - Charge pump arranged so that no device sees more than 3.6 V.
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
       instant (settle.moving_error_mv), at every corner.
   * - S2
     - A full-scale change between samples lifts the bottom plate by
       3.2 V while the small S2 holds the top plate, so X leaves the
       supplies for some nanoseconds.
     - Risks device stress and junction forward bias
     - A wide clamp S5 from X to VCM closes with phi1r, before S1 closes,
       and opens early in track.
     - stress bench on the whole macro with samples alternating between
       0.2 V and VDD - 0.2 V (stress.x_excursion_v, switch_stress).
