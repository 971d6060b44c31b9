=====================
dolhold design review
=====================

The plan of the macro was reviewed before design work by reviewers who had
only the requirements and the plan, and a second reading of the plan
followed. After the first cut, the revised plan was reviewed again (R7 to
R11). The table below keeps each finding with the failing case, its
severity, the fix that was made, and the test or run that covers it. Each
run named here says whether it simulated the schematic or the extracted
buffer core; the switch, hold and clock cells are schematics in every run.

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
     - Input pair gm/I lowered (first cut 24 um / 4 um at 12 uA a side,
       now 48 um / 5 um at 24 uA), booster outputs compensated to sit
       above the hold-loop crossover.
     - stability bench at every corner on the extracted core:
       phase_margin_deg, booster_margin_deg, and the recorded crossover,
       mirror lags and booster unity-gain frequency (table 2).
   * - R2
     - Trim steps proportional to the tail current grew by a third at 125 C
       while the dominant threshold offsets do not, and the error budget
       was written at the input although the row is at the output.
     - Breaks midscale_trimmed
     - The trim unit is made by a quarter-size replica of the input pair
       driven by IREF across an rppd resistor, so one code is a fixed input
       voltage at every temperature.
     - trim command bench, midscale_trimmed at five corners with six
       samples on the extracted core, on the hold network with its 1 kohm
       VCM source (README), and the 100-sample trim sweep at both ends of
       the temperature range (README, section 3.1).
   * - R3
     - With S4 closed to VCM through track, the buffer pushed Gm times its
       offset into the VCM source and shifted VCM at the sampling instant.
     - Breaks midscale_trimmed
     - S4 returns VOUT to a mid-supply divider of its own (second review,
       case 1), so no buffer current reaches VCM. The phi1r pulse remains
       for the top-plate clamp S5 and ends long before sampling.
     - function bench, reset_margin_ns (end of phi1r to the fall of
       phi1e); the trim bench drives VCM through 1 kohm; the model bench
       takes the offset per code from the whole macro with its 1 kohm VCM
       source (model_agreement and trim_step at every corner).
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
       at most the boost voltage (3.37 to 3.6 V). S1's switched well
       (R10) took the boosted gate's span to its bulk from 6.56 V to below
       the supply. Not yet met at 3.6 V: 3.775 V at ff_hot, set by nodes
       that overshoot a rail on their edges (pending).
     - stress bench on the whole macro, switch_stress
       (stress.max_device_v at most 3.6 V) at every corner.
   * - R6
     - Resolving 0.03 mV needs a tight reltol, which multiplied the CPU
       time of the trim search and the sfdr record past the CI budget.
     - Risks CI
     - Two-code fit and one confirming code in the trim search, six
       mismatch samples, the sfdr bench setting its own minutes; the trim
       search at reltol 1e-4 (R11).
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

   * - R7
     - The offset share of the triode mirrors could not be met by area
       within the mirror-pole limit, and a booster offset reached the
       input at 1.15 to 1.33 mV per mV.
     - Breaks midscale_trimmed or the stability row
     - Fixed sinks take three quarters of each pair current, so the
       triode mirrors carry 6 uA of 24 uA; the mirrors and booster pairs
       were halved at the same current density; starve clamps stop the
       ringing that a starved mirror node caused (design failures,
       entries 17 to 22).
     - offset bench by device group, before and after (table 4);
       midscale_trimmed and midscale_untrimmed at five corners with six
       samples; the stability rows and settling at every corner; the
       100-sample trim sweep (README).
   * - R8
     - The systematic drift of the held error (about -21 uV/K) had no
       lever behind it, and the trim is flat over temperature.
     - Breaks midscale_trimmed at ss_hot and ff_hot
     - The drift was the buffer's own offset: the NMOS triode copy was a
       12 um finger against a 6 um reference finger. The copy is now a
       finger of the reference's width (design failures, entry 16). The
       budget is stated at the output.
     - drift split at the five corners without mismatch (table 5), and
       midscale_trimmed.
   * - R9
     - The S4 park divider had no line in the supply budget.
     - Breaks supply_current
     - The divider has its line; the booster current was not raised (the
       booster pairs were halved).
     - supply bench, supply_current at tt (README).
   * - R10
     - A well of S1 taken to VIN forward-biases against the bottom plate
       at turn-on, and a well at VSS puts VIN + VDD across gate and bulk.
     - Breaks switch_stress
     - S1 sits in the kit's isolbox; a cross-coupled pair takes its well
       to the lower of its terminals in track, the well returns to VSS in
       hold, and a clamp holds the bottom plate in the phase gaps (design
       failures, entries 11 to 15). Not yet met at 3.6 V: switch_stress
       3.775 V at ff_hot, and well_forward 0.383 V at ff_cold during the
       supply ramp (pending).
     - stress bench at every corner: switch_stress over every terminal
       pair of every switch_boot and hold device, bulk pairs included,
       and the project's row well_forward (stress.well_forward_v at most
       0.3 V).
   * - R11
     - CI time was timed on the schematic only, and the trim search's
       0.15 mV residual lies near reltol times the node voltage at 1e-4.
     - Risks CI
     - Every bench was timed again on the extracted core (table 3). The
       trim search runs at reltol 1e-4, which its reltol-divided-by-ten
       runs support (table 3), and repeats a transient that stops on
       'timestep too small' once at a tenth of it. Not met: the extracted
       core doubled the transients' time, and with the model bench and
       its fault the whole run's 174 CPU minutes keep 3 % of the
       180-minute budget in hand, not a fifth.
     - CPU table of the clean-clone CI run on the extracted core, and the
       trim runs at 1e-4 and 1e-5 (table 3).

2. Stability record
===================

The stability bench opens the hold loop outside the buffer, at its
inverting input, and each booster loop inside a copy of the extracted
buffer netlist, where it moves the output cascode gates to probe nets and
fails unless it finds exactly the devices that it expects. It combines
voltage and current injection (the double-injection method) into the loop
gain at three output levels. The table gives, for each corner, the worst
margins and the frequencies that the first finding asked to be recorded;
the lag columns are the phase that each mirror node adds at the hold-loop
crossover. The figures come from the extracted buffer core with the
schematics of the other cells, in the clean-clone CI run of commit a6cb666
(the same bench at commit c85cf28, before the trim-replica change, gave
the same margins within 0.1 degree).

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold-loop margin (deg)
     - Crossover (MHz)
     - Pull-down mirror lag (deg)
     - Cross-path lag (deg)
     - Booster margin (deg)
     - Booster unity gain, lowest (MHz)
   * - tt
     - 63.8
     - 4.86 to 5.12
     - 13.1
     - 18.0
     - 49.5
     - 11.6
   * - ss_cold
     - 60.6
     - 5.11 to 5.38
     - 14.3
     - 20.8
     - 48.0
     - 12.4
   * - ss_hot
     - 62.2
     - 3.55 to 3.79
     - 13.0
     - 19.1
     - 50.5
     - 7.9
   * - ff_cold
     - 64.3
     - 5.71 to 6.02
     - 13.4
     - 18.7
     - 46.4
     - 15.4
   * - ff_hot
     - 65.5
     - 3.91 to 4.22
     - 12.5
     - 17.1
     - 49.4
     - 9.1

The margins against the rows are 0.6 degrees for the hold loop at ss_cold
and 1.4 degrees for the boosters at ff_cold. On the schematic of the same
circuit the hold loop read 62.2 to 66.7 degrees and the boosters 50.3 to
54.9 degrees (stability bench, schematic); the first drawn core lost up to
9 degrees to its wiring (design failures, entry 23).

The lowest booster unity-gain frequency lies 2.1 to 2.6 times above the
hold-loop crossover at every corner, and the hold-loop crossover (3.6 to
6.0 MHz) lies below the plan's 8 to 12 MHz. Settling misses its row on the
extracted core at ss_cold and ss_hot (0.557 and 0.530 mV, falling step;
design failures, entry 28), and stands in signoff/pending.

At the cold corners the operating point used to come through ngspice's
transient fallback (first cut) and then failed outright on the extracted
core (design failures, entry 24). The bench now starts Newton from the hold
state of the switch and near the trim replica's levels, source stepping
converges at every corner, and the bench fails if the operating point falls
back to a transient run. These starting values depend on the circuit: a
change of the replica needed new ones.

3. CPU time and tolerance
=========================

The table below gives the run time of each bench in the clean-clone CI run
of commit c87e4f7 on 25 December 2026, on the extracted buffer core, taken
from the file times of each run folder. Eight runs shared eight cores, so
that the time of a run is close to its CPU time. The first cut's figures on
the schematic (clean-clone run of commit caa2c46) stand beside them. The
whole CI run took 28.2 minutes of wall-clock time and 174 CPU minutes (user
time of `.ci/run`, tests, layout build, both configurations and the
faults). The later clean-clone run of commit 4c09686, with the same
circuit and figures, took 28.8 minutes and 178 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all, extracted core
     - Longest run (s)
     - Minutes in all, first cut (schematic)
     - reltol
   * - function
     - 5
     - 19.5
     - 248
     - 11.0
     - 1e-4, 0.5 ns step
   * - stability
     - 5
     - 6.9
     - 139
     - 5.6
     - 1e-4
   * - settle
     - 5
     - 5.1
     - 65
     - 2.7
     - 1e-4
   * - sfdr
     - 1
     - 16.2
     - 973
     - 8.5
     - 1e-5
   * - ota
     - 5
     - 0.5
     - 7
     - 0.2
     - 1e-4
   * - droop
     - 1
     - 1.5
     - 89
     - 0.8
     - 1e-4
   * - supply
     - 1
     - 2.8
     - 165
     - 1.4
     - 1e-4
   * - stress
     - 5
     - 19.5
     - 244
     - 9.8
     - 1e-4
   * - trim
     - 30
     - 65.4
     - 161
     - 55.0
     - 1e-4 (first cut 1e-5)
   * - model
     - 5
     - 17.7
     - 226
     - (not built)
     - 1e-5 (macro transient)
   * - faults of signoff/dolhold.toml (model and ota at five corners each, two layout builds)
     - 10
     - about 20
     - 388 for the whole check
     - (not built)
     - as their benches
   * - signoff/buffer.toml (DRC, LVS, extraction, ota, layout_rules, fault)
     - 10 bench runs and 4 checks
     - about 0.5
     - 11
     - (not drawn)
     - 1e-4

The benches took about 175 minutes in all. The model bench and the faults
that this run added cost about 38 minutes, and the run's 174 CPU minutes
lie just under the plan's budget of 180 (model 20 and faults 10 in the
plan), so the fifth in hand that R11 asked for is not kept. The trim search
(65 minutes, 30 runs) and the model bench with its fault are the largest
items. The run took 28 minutes on eight cores against the specification's
aim of 30; on two cores it would take about 90 minutes.

Each bench that judges fractions of a millivolt was run once more with its
reltol divided by ten, outside CI. The settle and sfdr checks were made on
the schematic of the first cut and were not repeated on the extracted
core; the trim check was made on the extracted core (commit c85cf28, two
mismatch samples at tt and two at ss_hot, `signoff sim` with the trim
command at each tolerance).

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - reltol
     - Figure
     - reltol / 10
     - Moved by
     - Tenth of the margin
   * - settle, ff_hot (schematic)
     - 1e-4
     - 0.360 mV
     - 0.361 mV
     - 0.001 mV
     - 0.014 mV
   * - sfdr, tt (schematic)
     - 1e-5
     - 88.174 dB
     - 88.196 dB
     - 0.022 dB
     - 1.8 dB
   * - trim, tt sample 1, error after trim (extracted core)
     - 1e-4
     - 0.2080 mV
     - 0.2075 mV
     - 0.0005 mV
     - 0.13 mV
   * - trim, ss_hot sample 1 (extracted core)
     - 1e-4
     - 0.0182 mV
     - 0.0176 mV
     - 0.0006 mV
     - 0.15 mV
   * - trim, ss_hot sample 2 (extracted core)
     - 1e-4
     - 0.0064 mV
     - 0.0059 mV
     - 0.0005 mV
     - 0.15 mV

At reltol 1e-4 one transient of tt sample 2 stopped on 'timestep too small'
in a junction of the input switch's isolated well; the search now repeats
such a transient once at a tenth of its reltol (tests/test_trim_search.py),
and the repeated transient (at 1e-5) gave 0.0994 mV, as the run at 1e-5
did. The search at 1e-4
took 195 CPU s for that sample against 257 s at 1e-5.

4. Offset breakdown by device group (R7)
========================================

The offset bench (`make offset-breakdown`, schematic of the buffer, whose
instance names give the groups; the circuit of commit 5fb41be, before the
trim replica's mirror was enlarged, and the bench of commit d1e7717) holds the buffer in the ota bench's servo with its output at
mid-supply, moves each device's threshold and then its current factor by
the kit's Pelgrom sigma for its area, and adds the moves of the input
offset in squares within each group. The table gives each group's two
figures at the buffer input at tt, in mV, for the first cut and for the
final circuit, beside the plan's share (the larger of the two figures
counts). The first cut's figures come from the same method on the first
cut's schematic, with the records then resolving 10 uV; for its bias and
trim groups only the larger figure was kept.

.. list-table::
   :header-rows: 1

   * - Group
     - First cut: threshold / current factor
     - Final: threshold / current factor
     - Plan's share
   * - input pair
     - 0.66 / 0.12
     - 0.42 / 0.08
     - 0.5
   * - fixed sinks and clamps
     - (none in the first cut)
     - 0.35 / 0.06
     - (not in the plan)
   * - OTA NMOS mirrors and references
     - 3.78 / 0.51
     - 1.41 / 0.18
     - 1.0 with the PMOS mirror
   * - OTA PMOS mirror and reference
     - 1.34 / 0.27
     - 0.55 / 0.10
     - (see above)
   * - booster_lower
     - 3.19 / 0.36
     - 1.03 / 0.12
     - 0.7
   * - booster_upper
     - 3.23 / 0.39
     - 1.05 / 0.13
     - 0.7
   * - bias
     - 0.03
     - 0.01 / 0.00
     - (not in the plan)
   * - trim DAC and replica
     - 0.17
     - 0.18 / 0.01
     - 0.4
   * - all, in squares
     - 6.14
     - 2.21
     - 1.7 (2 mV at the output)

Over the five corners the final total is 1.82 mV (ss_cold) to 2.25 mV
(ff_hot) at the input. The spread fell by a factor of 2.8, mostly in the
mirrors and boosters (design failures, entries 10 and 17), but it does not
meet the plan's line: the OTA mirrors (1.51 mV together) and each booster
(1.03 and 1.05 mV) stay above their shares, and the total of 2.21 mV at the
input is about 2.65 mV at the output with the plan's 1/beta of 1.2, a third
above the plan's 2 mV. The levers left are those named in R7: the mirrors'
share of the pair current and the booster current, both bounded by the
stability margins of table 2 (0.6 degrees at ss_cold, 1.4 degrees at
ff_cold), and the tried variants are in the design failures (entries 18
to 22).

The trim is sized from this spread. After the trim replica's mirror was
enlarged (design failures, entry 27), the 100-sample trim sweep of commit
a6cb666 (extracted core, tt) fitted 0.58 to 0.76 mV a code at the output
(mean 0.67 mV, 5.3 % sigma) and an offset at the output of 2.60 mV sigma at
code 16, about 30 % above the plan's 2 mV, so 16 codes either side cover
4.1 sigma at the mean step. The codes found ran from 6 to 24, and
midscale_trimmed was met in every sample at 2.7 V and -40 C and at 3.6 V
and 125 C (worst 0.767 mV), and in all 30 runs of CI (worst 0.987 mV at
ss_cold; README).

5. Drift split without mismatch (R8)
====================================

The table splits the held error at code 16 without mismatch into the
buffer's own offset and the rest (the pedestal of S2 and the hold
network). The buffer offset is the input of the ota servo at mid-supply
(offset bench, schematic, as in table 4), taken to the output with the
plan's 1/beta of 1.2; the held error comes from the trim search without
mismatch at the corner's supply and temperature (schematic and extracted
core, the circuit of commit 5fb41be, before the trim replica's mirror was
enlarged, which at code 16 leaves the held error alone to first order; the
extracted figure is also each corner's nominal error before trim). Figures
in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Buffer offset at the input
     - Buffer offset at the output (x 1.2)
     - Held error, schematic
     - Rest, schematic
     - Held error, extracted core
   * - tt
     - -0.148
     - -0.178
     - -0.198
     - -0.021
     - -0.191
   * - ss_cold
     - -0.063
     - -0.075
     - -0.071
     - +0.004
     - -0.069
   * - ss_hot
     - -0.066
     - -0.079
     - -0.095
     - -0.015
     - -0.092
   * - ff_cold
     - -0.174
     - -0.209
     - -0.276
     - -0.067
     - -0.258
   * - ff_hot
     - -0.205
     - -0.246
     - -0.346
     - -0.100
     - -0.335

The first cut held -1.05, +0.55, -2.8, +0.19 and -3.1 mV at the same
corners, with a buffer offset at the input of -0.92, +0.48, -2.48, +0.27
and -2.68 mV (design failures, entry 16). The held error now spans 0.27 mV
over the corners on the extracted core, within the plan's 0.3 mV for the
systematic drift, and a part trimmed at tt moves by at most +0.12 mV
(ss_cold) and -0.14 mV (ff_hot) from it. The buffer offset dominates at
every corner; the rest grows to -0.1 mV at the fast corners. No
temperature-dependent cancelling current was needed: the drift was
removed at its cause.

6. Crossings
============

Each block's shortest bench was run once outside CI (`make crossings`,
commit c85cf28, extracted buffer core, other cells schematic) at the
crossings of the specification's ranges: ss at -40 C and 3.6 V
(ss_cold_high), ff at 125 C and 2.7 V (ff_hot_low), and the passives at the
extreme opposite to the transistors at the two process corners
(ss_cold_fast_passives, ff_hot_slow_passives, at the supplies of ss_cold
and ff_hot). The corners are defined in benches/crossings.toml. The table
gives the figures of the rows that each bench judges.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota: gain at the edges / mid-scale (dB)
     - stability: hold loop / boosters (deg)
     - function: held error (mV) / clock gap (ns)
     - stress: switch_stress (V) / well_forward (V)
   * - ss_cold_high
     - 96.6 / 138.2
     - 62.1 / 50.4
     - 0.205 / 4.31
     - 3.737 (missed) / 0.185
   * - ff_hot_low
     - 87.2 / 122.9
     - 65.0 / 49.2
     - 0.284 / 3.70 (after the bench was mended)
     - 2.826 / 0.208
   * - ss_cold_fast_passives
     - 104.3 / 137.8
     - 63.3 / 46.4
     - 0.078 / 3.41
     - 2.990 / 0.182
   * - ff_hot_slow_passives
     - 82.2 / 113.5
     - 63.2 / 51.6
     - 0.403 / 4.56 (after the bench was mended)
     - 3.770 (missed) / 0.238

Two findings came from these runs:

- The function bench stopped at ff_hot_low (timestep too small 63 ns into
  the supply ramp) and stalled at ff_hot_slow_passives. Its input source
  held the first level (1.35 V and 1.8 V) from time zero while the supply
  still ramped from 0 V, so the input pin lay far above the supply and
  forward-biased the switch's junctions, outside the pin's range. The same
  run showed that the bench printed error_mv = 0 for the aborted
  transient: its guard compared with '>', which ngspice read as an output
  redirection, and a failed measure left the previous level's error in
  place. The input now follows the supply during the ramp, the guard uses
  'gt', a failed measure voids the figure (tests/test_function_deck.py),
  and both crossings were run again with the mended bench (figures
  above). The stress bench already scaled its input with the supply. The
  other two crossings completed with the earlier deck and were not run
  again.
- switch_stress misses at both crossings with a 3.6 V supply, as at
  ff_cold and ff_hot, for the cause given in the design failures (entry
  15): the row stands in signoff/pending with these figures.

No crossing adds a row of the project's own: the stability, gain, function
and well figures are met with at least the margins of the five sign-off
corners, and the one miss is the pending switch_stress row.

7. Supply rejection during hold
===============================

No row of the specification covers supply rejection, and the plan does not
discuss it. The datasheet benches (``make psrr`` at commit 71b61c9 and the
small-signal check of ``make noise`` at commit 2c8db55, extracted core)
found the held output moving by 12 to 13 mV per volt of VDD at 3.3 V and
3.6 V (-38 dB), and by 79 to 87 mV per volt at 2.7 V (-21 dB). At ss_cold
the input pair's tail node sits at 2.50 V, so the tail source has 0.20 V
across it, runs in triode, and its current follows VDD. A converter whose
supply moves by 10 mV during a conversion at 2.7 V would see the held
output move by about 0.8 mV. The finding is recorded in the datasheet
(section 9) and the README's open items. The tail has not been changed,
because a new tail would change the layout and every row that the slow
corners hold near its limit (stability at 60.6 degrees, settling).

8. Model bench tolerance
========================

The model bench judges the model against the transistors on the held
error to 0.3 mV. At ss_hot the transistors' held error at 0.2 V, after
the falling step, read 60 uV higher at reltol 1e-4 than at 1e-5, while the
mid-scale figures that set the model's offset did not move, and
model_agreement read 0.067 mV against 0.023 mV. The bench therefore runs its macro transient at reltol 1e-5
(200 to 230 CPU s a corner against 135 to 150 s at 1e-4). Divided by ten
again (reltol 1e-6, one recorded run each), model_agreement moved from
0.0234 mV to 0.0231 mV at ss_hot and from 0.0529 mV to 0.0529 mV at ff_hot, well within
a tenth of its margin.
