=====================
dolhold design review
=====================

The plan of the macro was reviewed before design work by reviewers who had
only the requirements and the plan, and a second reading of the plan
followed. After the first cut, the revised plan was reviewed again (R7 to
R11), and once more when the OTA's input moved from VCM to the internal
level VR (R12 to R16). The table below keeps each finding with the failing case, its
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
       core doubled the transients' time, and with VR, its benches and
       the clamps the whole run takes 234.7 CPU minutes, above the
       180-minute budget (table 3).
     - CPU table of the clean-clone CI run on the extracted core, and the
       trim runs at 1e-4 and 1e-5 (table 3).
   * - R12
     - S5 (to VCM) and S2 (to VR) both closed during phi1r would join VCM
       to VR and pass 0.14 to 0.2 mA for 100 ns of every track phase.
     - Breaks midscale_trimmed and settling at 2.7 V
     - S2's phase is a three-input NAND of track, the delay ramp and phi1r
       delayed by about 4 ns, so S2 closes only after phi1r has fallen
       (design failures, entry 34). VR's follower takes the single kick of
       X moving from VCM to VR (entry 33), and its gate is held on its own
       capacitor between refreshes (entry 31).
     - function bench at every corner: reset_to_s2_ns (fall of phi1r to the
       rise of S2's phase) and vr_deviation_uv (VR 1 ns before each
       sampling instant against its level at the end of the following
       hold), table 2a.
   * - R13
     - The drop's resistor and current copy reach VR unfiltered through a
       wide-band follower: 0.12 to 0.45 mV rms at the output.
     - Breaks the noise budget
     - The follower's gate is sampled during phi1r and held through the
       sampling and the read instant, so the drop's noise is the same at
       both and leaves the held output. The follower's own noise remains
       (section 9).
     - noise bench at every corner with the follower's gate held as in
       operation (row noise, an estimate, pending after three attempts,
       design failures entries 39 to 41) and the breakdown by device
       group with VR as its own line (section 9).
   * - R14
     - A plain source follower's curvature under Cs dVIN/dt (8 uA peak)
       puts about 0.6 mV of second harmonic on VR at the sampling instant.
     - Breaks sfdr
     - A folded flipped-voltage follower drives VR: 23 to 57 ohm at
       453 kHz and 29 to 77 uV of second harmonic for a 9 uA sine
       (standalone deck with the real bias cell, schematic, with a 25 uA source
       and a 5 uA fold sink; not repeated after they were raised to 30 and
       10 uA).
     - sfdr at tt, and the settle bench's moving-input case, which now
       samples at the steepest point of a full-scale sine.
   * - R15
     - With VR at VCM - 0.45 V and the park at VCM, a full-scale sample
       takes X to -0.08 V at 2.7 V.
     - Breaks top_plate_excursion
     - The park divider sits at two thirds of VDD (VCM plus 0.45 to 0.6 V),
       and the gap clamps pull the bottom plate toward the park level
       (design failures, entry 34).
     - top_plate_excursion at every corner on the stress bench, and
       settling (the falling step grows to 1.6 V at 2.7 V).
   * - R16
     - S5p's gate overlap and drain junction put about 15 fF from VDD on
       X during hold (75 uV per 10 mV).
     - Breaks the supply-rejection budget
     - S5 has no PMOS half; the NMOS alone keeps X inside the supplies on
       a full-scale lift.
     - supply_step bench at every corner (row supply_step_change, at most
       0.1 mV for a 10 mV step, with the peak beside it).
   * - R17
     - At 3.6 V a DAC load arriving at VDD fails settling, one at 1.3 V
       or joining late takes X past 0.1 V, and VCM moving in hold moves
       vout.
     - Misleads users
     - Datasheet states them.
     - load_arrival bench, X only.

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
crossover. The figures come from the extracted buffer core, with the VR
follower, the booster clamps and the larger bias references, and the
schematics of the other cells, in the clean-clone CI run of commit 0aee931
on 26 December 2026.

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
     - 62.8
     - 4.98 to 5.28
     - 13.2
     - 18.5
     - 49.4
     - 11.5
   * - ss_cold
     - 60.8
     - 5.72 to 6.03
     - 13.7
     - 19.5
     - 50.4
     - 12.4
   * - ss_hot
     - 61.7
     - 3.81 to 4.27
     - 13.2
     - 18.4
     - 52.5
     - 7.0
   * - ff_cold
     - 63.5
     - 5.89 to 6.22
     - 13.4
     - 19.0
     - 46.3
     - 15.2
   * - ff_hot
     - 64.6
     - 3.97 to 4.32
     - 12.7
     - 17.7
     - 49.0
     - 8.8

Both rows are met at every corner, but the plan's aims of 63 degrees for
the hold loop and 50 degrees for the boosters are not: the hold loop reads
60.8 degrees at ss_cold and 61.7 at ss_hot, and the boosters 46.3 degrees
at ff_cold, 49.0 at ff_hot and 49.4 at tt. The hold loop keeps only 0.8
degrees above its row at ss_cold. With the landed circuit (VCM on the
input) the same bench read 60.6 and 46.4 degrees at the worst corners. On
the schematic of the circuit of commit 6efcfe4 the hold loop read 64.0 to
67.5 degrees and the boosters 49.3 to 56.1 degrees (stability bench,
schematic), so the drawn core loses 2 to 4 degrees to its wiring.

The output clamps of the boosters (design failures, entry 42) moved every
margin by 0.2 degrees or less (``signoff sim`` of the stability bench at
each corner, commit f0085be). With the larger bias references (entry 41)
as well, the hold loop at ss_cold reads 60.8 degrees against 61.2 before
either change.

The bench also opens the VR follower's loop (a folded flipped-voltage
follower) at its shunt's gate, in the same copy of the buffer netlist, at
mid-scale output in the hold state, and the project's row
follower_stability holds it to 60 degrees. The table below gives its
margin and crossover at each corner (the CI run of commit 0aee931).

.. list-table::
   :header-rows: 1

   * - Corner
     - Follower margin (deg)
     - Follower crossover (MHz)
   * - tt
     - 87.4
     - 44.3
   * - ss_cold
     - 93.9
     - 49.5
   * - ss_hot
     - 89.9
     - 30.9
   * - ff_cold
     - 83.2
     - 55.6
   * - ff_hot
     - 79.8
     - 36.8

In the hold state S2 is open, so VR carries only its own decoupling and
the OTA's input. In track S2 also puts Cs on VR through the switches and
the source, and that state is not in the bench, since its operating point
needs the clock generator's latches in the other state. The same loop,
broken by a 1 GH choke in a standalone deck with the real bias cell and the
S2 path as its load, read 64 to 79 degrees and 19 to 31 MHz at the five
corners (schematic, run once outside CI).

The bench starts Newton from the hold state of the switch, near the trim
replica's levels and near the VR follower's levels, with 1 Gohm from
every node to ground (design failures, entry 36); source stepping then
converges at every corner, and the bench fails if the operating point falls
back to a transient run.

3. CPU time and tolerance
=========================

The table below gives the run time of each bench in the clean-clone CI run
of commit 0aee931 on 26 December 2026, on the extracted buffer core with
the VR follower, taken from the file times of each run folder. Eight runs
shared eight cores, so the time of a run is close to its CPU time. The
clean-clone run of commit c87e4f7 before VR stands beside it. The whole CI
run took 40.8 minutes of wall-clock time and 234.7 CPU minutes (user time
of ``.ci/run``: tests, layout build, both configurations and the faults),
against 28.2 minutes and 174 CPU minutes before VR. The budget of 180 CPU
minutes is not met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run (s)
     - Minutes in all before VR
     - reltol
   * - function
     - 5
     - 26.7
     - 357
     - 19.5
     - 1e-4, 1 ns step
   * - stability
     - 5
     - 13.9
     - 314
     - 6.9
     - 1e-4
   * - settle
     - 5
     - 12.2
     - 158
     - 5.1
     - 1e-4
   * - sfdr
     - 1
     - 18.1
     - 1088
     - 16.2
     - 1e-4
   * - ota
     - 5
     - 1.0
     - 23
     - 0.5
     - 1e-4
   * - droop
     - 1
     - 2.1
     - 123
     - 1.5
     - 1e-4
   * - supply
     - 1
     - 4.1
     - 245
     - 2.8
     - 1e-4
   * - stress
     - 5
     - 21.7
     - 278
     - 19.5
     - 1e-4, 1 ns step
   * - trim
     - 30
     - 77.8
     - 245
     - 65.4
     - 1e-4, two cycles a code
   * - model
     - 5
     - 27.2
     - 384
     - 17.7
     - 1e-5 (macro transient)
   * - supply_step
     - 5
     - 14.5
     - 187
     - (not built)
     - 1e-4
   * - noise
     - 5
     - 9.7
     - 456
     - (not in CI)
     - (.noise)
   * - faults of signoff/dolhold.toml (model at tt, ota at five corners, two layout builds)
     - 6
     - (not split)
     - 310 for the whole check
     - about 20
     - as their benches
   * - signoff/buffer.toml (DRC, LVS, extraction, ota, layout_rules, fault)
     - 10 bench runs and 4 checks
     - about 0.5
     - 19
     - about 0.5
     - 1e-4

The benches took about 229 minutes in all. The new benches (supply_step,
noise and the follower's loop) cost about 26 minutes, and the function,
stress, settle, stability and trim benches take 11 to 140 % longer than
before VR, although four settings were made lighter (below). How much of
that comes from the follower's and the clamps' nodes, and how much from
the load of eight runs on eight cores, was not measured. The trim
search (78 minutes, 30 runs at the locked six samples a corner), the model
bench (27 minutes at reltol 1e-5, which its own check requires, section 8)
and the function and stress benches (48 minutes) are the largest items.
Meeting the budget would take about a quarter off the whole run; a
shorter function record (one cycle a level), one warm-up cycle less in
the supply_step bench, and fewer cycles in the stress bench were not tried.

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

With VR the whole run grew by the supply_step, noise and follower
benches and by the follower's nodes in every transient, so four settings
were made lighter where a check shows that the figures do not move. Each
check ran both settings on one circuit (commit 6efcfe4, extracted buffer
core, ``signoff sim`` at one corner, the trim bench with two mismatch
samples). The function and stress benches' largest step went from 0.5 ns
to 1 ns, the trim search gives each code two clock cycles in place of
three, and the sfdr bench runs at the configuration's reltol of 1e-4 in
place of 1e-5. The trim DAC fault is judged by a row of its own at tt
(trim_step_typical), so that it costs one model run and not five.

.. list-table::
   :header-rows: 1

   * - Bench, corner and figure
     - Before
     - After
     - Tenth of the margin
     - CPU s, before and after
   * - function, tt, error_mv
     - 0.1931 mV
     - 0.1930 mV
     - 0.98 mV
     - 300, 216
   * - function, tt, gap_min_ns
     - 3.70 ns
     - 3.70 ns
     - 0.17 ns
     - (same run)
   * - stress, tt, max_device_v and well_forward_v
     - 3.4428 V, 0.3418 V
     - 3.4428 V, 0.3417 V
     - (rows pending)
     - 297, 228
   * - trim, ss_hot, error after trim, samples 1 and 2
     - 0.4806, 0.1018 mV
     - 0.4781, 0.0993 mV
     - 0.10 mV
     - 124, 89 a sample
   * - trim, ss_hot, error before trim (code 16), samples 1 and 2
     - 5.1656, 1.8440 mV
     - 5.1728, 1.8558 mV
     - (stretch row, printed)
     - (same runs)
   * - sfdr, tt, sfdr_db
     - 83.728 dB
     - 83.805 dB
     - 1.37 dB
     - 1427, 895

The CPU times are user times of ``signoff sim`` while six to eight other
runs shared the eight cores. With two cycles a code, the first code of each
transient is read in the second clock cycle after the supply ramp, and its
held error lies within 12 uV of the three-cycle figure, although the
search log's change over the last cycle, taken against the start-up cycle,
reads 0.3 to 1.0 mV there. Opening the stability bench's loops at 10
points a decade in place of 20 was tried too (commit d197e5f, ss_cold): it
moved the hold-loop margin by 0.12 degrees and saved no time, since each AC
run's operating point dominates it, and it was not kept.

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
code 16, about 30 % above the plan's 2 mV, so 16 codes either side covered
4.1 sigma at the mean step. With VR, the booster clamps and the larger
bias references, the sweep of commit 367b1fd fitted 0.53 to 0.68 mV a code
(mean 0.60 mV, 5.1 % sigma) and 2.97 mV sigma at code 16, so 16 codes
cover 3.2 sigma. The codes found ran from 3 to 27, and midscale_trimmed
was met in every sample at 2.7 V and -40 C and at 3.6 V and 125 C (worst
0.754 mV). The offset groups were not broken down again on the circuit
with VR.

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

With VCM on the input, the datasheet benches (``make psrr`` at commit
71b61c9 and the small-signal check of the noise bench at commit 2c8db55,
extracted core) found the held output moving by 12 to 13 mV per volt of
VDD at 3.3 V and 3.6 V, and by 79 to 87 mV per volt at 2.7 V, where the
input pair's tail source had 0.20 V across it and ran in triode. With the
pair's gates on VR the tail keeps 0.67 V at ss_cold, and the plan's
budget of 0.1 mV for a 10 mV step is now a row of the project's own
(supply_step_change). The supply_step bench runs two copies of the macro,
one whose supply steps by 10 mV 100 ns into a hold, and reads the
difference of the held outputs at the read instant, 300 ns after the step,
with the peak in between. In runs of that bench on the circuit of
commit 6efcfe4 (``signoff sim``, extracted core, before the booster
clamps and the larger bias references) the change was 0.002 to 0.020 mV
at the five corners, and in the CI run of commit 0aee931, with both, it
is 0.007 to 0.026 mV (worst at tt); the peak of about 2 mV has gone by
the read instant. The small-signal supply gain of
the hold configuration at 10 kHz is -45 to -56 dB (noise bench,
schematic), against -21 to -38 dB before. S5p, whose overlap and junction
the plan counted as 75 uV per 10 mV, is gone (R16).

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

9. Noise breakdown by device group (R13)
========================================

The noise bench holds the macro in hold with its output at mid-scale, and
the breakdown (``make noise-breakdown``, ``scripts/noise_breakdown.py``)
adds each group's generators in squares, from 1 Hz for the hold loop and
from 1 kHz for the hold cell and the input switch, as the estimate counts
them. It runs on the schematic, whose instance names give the groups. The
tables give uV rms at the output, without the sampled kT/C (38.7 to
56.0 uV). The circuit before VR is that of commit 53b2deb; its operating
point did not converge on the schematic at tt and ss_cold, so those
corners are missing.

The table below gives the circuit before VR.

.. list-table::
   :header-rows: 1

   * - Group
     - ss_hot
     - ff_cold
     - ff_hot
   * - input pair and tail
     - 89.0
     - 71.2
     - 99.0
   * - fixed sinks and clamps
     - 63.9
     - 47.5
     - 64.3
   * - mirrors and references
     - 95.7
     - 75.5
     - 124.2
   * - output cascodes
     - 17.7
     - 14.8
     - 18.7
   * - upper booster
     - 62.8
     - 52.5
     - 95.4
   * - lower booster
     - 50.2
     - 42.1
     - 75.4
   * - trim DAC and replica
     - 34.7
     - 39.1
     - 47.3
   * - bias
     - 56.8
     - 79.4
     - 103.0
   * - hold switches
     - 27.5
     - 14.5
     - 29.5
   * - input switch and clock generator
     - 7.5
     - 6.9
     - 9.1
   * - hold loop in all
     - 182.1
     - 160.8
     - 241.4

The table below gives the circuit with VR (the bench of commit 6efcfe4,
the follower's switch closed, with 100 Gohm node shunts).

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - input pair and tail
     - 79.5
     - 69.5
     - 90.0
     - 72.0
     - 92.6
   * - fixed sinks and clamps
     - 53.6
     - 45.8
     - 61.4
     - 47.3
     - 63.0
   * - mirrors and references
     - 86.8
     - 74.0
     - 100.7
     - 76.7
     - 103.1
   * - output cascodes
     - 16.7
     - 15.2
     - 19.2
     - 15.1
     - 19.0
   * - upper booster
     - 59.2
     - 52.0
     - 68.7
     - 54.3
     - 69.9
   * - lower booster
     - 48.7
     - 39.6
     - 56.1
     - 43.3
     - 59.4
   * - trim DAC and replica
     - 49.3
     - 41.9
     - 50.3
     - 48.6
     - 57.2
   * - VR follower and its drop
     - 159.7
     - 154.5
     - 171.2
     - 144.9
     - 160.9
   * - bias
     - 176.2
     - 161.7
     - 186.9
     - 163.3
     - 189.8
   * - hold switches
     - 15.6
     - 15.6
     - 20.6
     - 12.2
     - 17.4
   * - input switch and clock generator
     - 9.3
     - 6.9
     - 9.4
     - 8.5
     - 11.5
   * - hold loop in all
     - 286.7
     - 262.6
     - 312.2
     - 261.8
     - 312.3

The VR and bias lines are overstated. The bench needs a DC level on the
follower's gate and keeps its sampling switch closed, so the noise of the
drop (its resistor, its current sinks and the level diode) and of the bias
mirrors that feed it reaches VR, most of it as flicker below 1 kHz. In
operation the gate is held from the end of phi1r through the sampling and
the read instant, so that noise is the same at both and leaves the held
output. Without the drop path's own devices the VR line is 28.7 uV at tt
and 32.4 uV at ff_hot from 1 kHz (same runs, generators of xsink1, xsink2,
xsrcd, xdiode, xsample and the drop resistors left out), close to the
plan's 30 uV; the bias line's share through the drop cannot be separated
by generator. The other groups moved by less than 20 % against the circuit
before VR, and the hold switches fell from 27.5 to 20.6 uV at ss_hot with
S5p gone.

Two more attempts followed (design failures, entries 40 and 41). The bias
cell's reference devices (xnref, xnpb and xppb) were given four times their
gate area at the same W/L, which halves their flicker noise. The bench now
holds the follower's gate: its switch is open as in hold, node 0 is lifted
to the gate's level, and the buffer's junction shot noise counts from
1 kHz, because phi1r refreshes the gate in every cycle. The table below
gives the breakdown after both (``make noise-breakdown`` at commit
c19ec9e, before the booster clamps, schematic, the input switch and the clock generator in rows of their own).

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - input pair and tail
     - 79.6
     - 69.6
     - 90.1
     - 72.1
     - 92.6
   * - fixed sinks and clamps
     - 53.6
     - 45.8
     - 61.4
     - 47.4
     - 62.9
   * - mirrors and references
     - 86.9
     - 74.2
     - 100.6
     - 76.8
     - 103.0
   * - output cascodes
     - 16.8
     - 15.3
     - 19.3
     - 15.3
     - 19.1
   * - upper booster
     - 60.2
     - 52.7
     - 69.6
     - 55.2
     - 71.1
   * - lower booster
     - 49.0
     - 40.0
     - 56.5
     - 43.6
     - 59.7
   * - trim DAC and replica
     - 33.5
     - 29.9
     - 36.2
     - 31.2
     - 37.3
   * - VR follower
     - 30.7
     - 27.5
     - 34.5
     - 28.0
     - 35.4
   * - bias
     - 93.9
     - 79.1
     - 103.6
     - 86.9
     - 112.9
   * - hold switches
     - 15.6
     - 15.6
     - 20.7
     - 12.2
     - 17.4
   * - input switch
     - 1.6
     - 1.2
     - 1.6
     - 1.4
     - 2.1
   * - clock generator
     - 7.7
     - 5.7
     - 7.8
     - 7.1
     - 9.4
   * - hold loop in all
     - 185.1
     - 158.9
     - 210.1
     - 167.4
     - 218.9

The VR line is now 27.5 to 35.4 uV, close to the plan's 30 uV, and the
bias line 79.1 to 112.9 uV, mostly the thermal and gate noise of xnref,
xnpb and xppb, which their size does not change. The OTA's mirrors (74 to
103 uV) and pair (70 to 93 uV) and the boosters (40 to 71 uV) come next.
The hold loop gives 158.9 to 218.9 uV without kT/C. On the extracted core
the estimate is 173.4 to 244.1 uV (ss_cold, ff_hot), against 335.3 to
393.7 uV before both attempts. The row noise stands in signoff/pending.
