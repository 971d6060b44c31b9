=======================
dolhold design failures
=======================

Each entry is a failure met while the macro was designed, with its cause
and the fix that was made. Figures name the bench and corner that showed
them and say whether they come from the schematic or from the extracted
buffer core. Entries 1 to 15 are schematic simulations. The attempts at the
rows midscale_trimmed and switch_stress are numbered in their entries.

1. Output gain lost near the upper rail
=======================================

The buffer's open-loop gain with the output at VDD - 0.2 V was 51 dB (ota
bench, tt), against 98 dB at mid-scale, and widening or lengthening the
NMOS cascode did not move it. The cause is impact ionisation in the NMOS
cascode, which then holds 3 V from drain to source. Its hole current flows
to the substrate and bypasses the boosted source, so the booster cannot
correct it (18 nA at 2.5 V, 185 nA at 3.1 V, about 4 Mohm at the output).
The PMOS cascode shows the same effect, weaker, with the output near VSS.

Fix: a splitting device of each type sits between the boosted cascode and
the output, with its gate at a fixed bias (NMOS at about VDD - 1 V, PMOS at
about 1 V). It takes the large drain voltage and leaves the boosted cascode
near 1.5 V. The edge gain rose to 90 dB at tt and 75 dB at ff_hot.

2. Cross mirror copy error
==========================

The self-cascode cross mirror copied its reference with a 4.5 % error,
which gave 7.7 mV of systematic input offset, because its output sits at
about VDD - 0.9 V while the reference sits near 0.85 V.

Fix: a cascode device above the cross mirror holds its drain near the
reference level. The systematic offset fell to 2.7 mV with ideal boosters.

3. Booster systematic offset
============================

The lower booster had 9 mV of systematic input offset, so the NMOS triode
copy ran at V2 = V1 + 9 mV and the buffer's input offset was 4.9 mV. The
booster's output device ran at 0.26 V from drain to source while its diode
reference ran at 0.73 V.

Fix: cascoded diode loads in both boosters, so that reference and output
devices see the same drain voltage. The buffer's systematic offset fell to
0.35 mV (ota bench operating point, tt).

4. Booster loops and hold loop unstable
=======================================

The first stability run gave the booster loops -5 degrees of margin at
17 to 37 MHz and the hold loop 45 degrees at 15 MHz (stability bench, tt).
The boosters' internal mirror nodes carried large, long devices, and the
input pair ran at a gm/I near 9.

Fix: the booster loads and mirrors were shortened to 1 um at the same
W/L, a compensation capacitor of 0.3 pF (lower) and 0.2 pF (upper) was
added at each booster output, and the input pair was narrowed from 48 um
to 12 um, which lowers its gm/I to about 5. The margins became 62.6 degrees
(hold loop) and 50.9 degrees (boosters) at tt.

5. Silent operating-point failures
==================================

The DC servo of the ota bench reported a gain of 0.2 dB at ff_cold with
the output at VDD - 0.2 V. The operating point had failed through gmin and
source stepping on a singular matrix and had fallen back to a transient
operating point, in which the servo's 1 F capacitor held the loop open.

Fix: the configuration sets rshunt = 1e12 ohm on every node, which gives
floating gates and off-switch nodes a DC path. Its current is below 4 pA.
The transient benches of the whole macro (settle, droop, supply, sfdr)
still failed to find an operating point with the clock at a fixed level,
so they start from zero with the supply on (uic) and spend their first
cycles as warm-up. The function bench ramps its supply instead.

6. Bench faults
===============

Three faults of the benches themselves were found and mended: the ota
bench first applied its stimulus to both inputs, so it read the
common-mode gain; the function bench compared each held sample with the
input after the next level change; and a time written as 1u inside a
.control expression was not read as a microsecond.

7. Second harmonic of the sampled sine
======================================

The first sfdr run with the bootstrapped switch gave 68.5 dB at tt, set by
the second harmonic. The error of each held sample was an even function of
the input slope at the sampling instant (0.5 mV at the ends of the range
against -0.55 mV at mid-scale), while a slow sine of the same amplitude
gave -93.7 dBc, so the cause was dynamic. The current through Cs crossed
S2 (1 um wide, about 5 kohm) and moved x by up to 40 mV at the sampling
instant. A run with an ideal VCM source gave -72 dBc.

Fix: S2 was widened to 4 um with a 2 um dummy. The second harmonic fell
to -83.4 dBc in the same run.

A run with S4 removed gave 21 dB, which confirms that the floating output
is dragged away during track when it is not parked.

8. Stability bench operating point at the cold corners
======================================================

In the first whole sign-off run the stability bench gave no figure at
ss_cold and ff_cold: the operating point failed, with the iref node at nan
during gmin stepping. KLU mended one corner and broke the other, and more
gmin and source steps made both worse.

Fix: the bench starts the operating point near the solution (nodeset on
iref and nbias) and moves the output level by altering the servo source,
so that each level starts from the last solution. ss_cold still reaches
its operating point through ngspice's transient fallback, which signoff
notes.

9. Switch stress over the limit
===============================

The stress bench on the whole macro reads 6.56 V at ff_cold and 5.02 V at
ss_cold between the boosted gate of S1 and its bulk, which sits at VSS.
The gate-to-channel voltage stays near the supply. With gate-to-bulk pairs
left out, the largest voltage is 3.98 V at ff_cold, across S3's PMOS, set
by the bottom plate, which floats for a few nanoseconds between S3 opening
and S1 closing and is pushed 0.39 V outside the rails by channel charge.
The row stays open: the grounded bulk needs an isolated well for S1, and
the floating bottom plate needs a defined level in that gap.

10. Offset spread beyond the trim range
=======================================

Three mismatch samples of the whole macro at tt gave untrimmed mid-scale
errors up to 13.4 mV, and a breakdown of the buffer by device group (each
device's threshold and current factor shifted by its kit sigma in the ota
bench's servo) gave 11.6 mV sigma at the input. The booster load mirrors
dominated: a booster offset reaches the buffer input at 1.15 to 1.33 mV
per mV, because the triode copies run at only 0.09 V with an input pair at
a gm/I near 5.

Fix so far: longer and wider booster loads and mirrors, NMOS mirrors of the
buffer at L = 1.5 um, and the input pair at 24 um / 4 um, within the
stability rows. The spread fell to 6.2 mV sigma (27 samples at tt). The
longer mirrors left 2.3 mV of systematic offset, because the cross-mirror
cascode then held its source 0.22 V below the reference; a higher vcasn
brought it to 0.9 mV. The trim replica was also resized to a quarter of
the new pair. midscale_trimmed still misses in 10 of 30 runs and stays
pending.

11. Isolated well of S1 discharging the bottom plate
====================================================

S1 was moved into the kit's isolated p-well, with a cross-coupled pair
taking the well to the lower of its two terminals, a device joining the
well to the input on the boosted gate and a device returning the well to
vss in hold. A clamp from the bottom plate to vcm was added for the gaps
between phi1 and phi2. The stress bench gave 6.52 V at ff_cold on the
gate pull-down xmpc (drain on the boosted gate over a grounded bulk) and
a top-plate excursion of 0.58 V. In hold the well sat at vss while the
gates of the pair sat at in and out, so the pair conducted from the bottom
plate into vss and pulled it to 1.0 V while x floated (schematic).

Fix: xmpc was given an isolated well of its own on the boost capacitor's
bottom plate b, the lowest of its nodes. The pair is no longer on while
the well is held at vss (entries 12 and 13).

12. Floating nodes between the well devices
===========================================

Devices in series with the pair, gated by the boosted gate, disabled the
pair in hold. The stress bench gave 3.78 V at ff_cold and a well forward
bias of 0.62 V (well to the middle node of the series pair): the middle
nodes floated in hold, and the falling gate kicked them 0.6 V below the
well through the overlap capacitance (schematic).

Fix: the series devices were removed (entry 13).

13. Well lifted by the rising gate
==================================

With the pair alone, the well stayed at the lower terminal in hold. The
stress bench gave 3.86 V at ff_cold and 3.03 V at ss_cold, and a well
forward bias of 0.63 V at both. When S1 closed, the first rise of the
gate to about VDD lifted the well 0.6 V above the held bottom plate
through the gate-to-bulk capacitance of S1, and a falling input edge in
hold (3.2 V in 2 ns) left the well 0.32 V above the input (schematic).

Fix: the well returns to vss in hold. The gates of the pair are taken
from in and out through transmission gates on phi1 and fall to vss in
hold, so the pair cannot conduct into the held well, and a 0.5 pF
capacitor from the well to vss dilutes the kick of the gate. The forward
bias at turn-on fell to 0.14 V at ff_cold.

14. Well above the bottom plate at turn-off
===========================================

With the well returning to vss, the stress bench gave a well forward
bias of 0.55 V at ff_cold, then 0.37 V and 0.38 V in two further tries,
always when S1 opened with the input near VDD. The clamp pulled the
floating bottom plate towards vcm faster than the well fell, and the
falling gate of S1 kicked the bottom plate down by about 0.4 V through
its overlap capacitance, since x floats at that time and the plate
carries only about 0.2 pF (schematic).

Fix: the clamp devices were narrowed from 4 um to 2 um, and the device
that returns the well to vss now starts with phi1b, before the gate
falls, so that the well is already below the plate when the kick comes.
The forward bias of the well of S1 fell to 0.17 V at ff_cold (at
turn-on) and 0.07 V at turn-off. Note that xbh now draws current through
xbi and S1 while the gate is still high, so the input pin is pulled down
by up to 1.29 V when S1 opens at ff_cold, against 0.46 V before. This
happens after the sampling instant and no row covers it.

15. Stress at the fast corners and during the supply ramp
=========================================================

After the changes of entries 11 to 14 the stress bench gives the figures
in the table below at every corner (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - max_device_v
     - well_forward_v
     - well_forward_v after the supply ramp
   * - tt
     - 3.431 V
     - 0.350 V
     - 0.206 V
   * - ss_cold
     - 2.822 V
     - 0.177 V
     - 0.177 V
   * - ss_hot
     - 2.801 V
     - 0.214 V
     - 0.214 V
   * - ff_cold
     - 3.768 V
     - 0.383 V
     - 0.172 V
   * - ff_hot
     - 3.775 V
     - 0.243 V
     - 0.243 V

The gate-to-bulk pairs of S1 and xmpc, which read 6.56 V before, now
stay below the supply. switch_stress still misses at ff_cold and ff_hot,
where the supply is 3.6 V, so any node that swings beyond a rail sets the
figure of every device with a terminal on the other rail. The logic
nodes of the charge pump overshoot the rails by 40 to 160 mV on their
edges (the delay node a1 the most), the input pin is kicked up to 0.14 V
beyond a rail when S1 switches with the input at 0 V or VDD, and the
bottom plate is kicked 0.16 V above VDD when S3 opens. About 55 devices
of switch_boot and hold lie between 3.60 V and 3.77 V at ff_cold.

well_forward misses at tt and ff_cold during the supply ramp only, at a
supply near 1 V. The pump is not running yet, so the gate g lies up to
0.38 V below the plate b, and the drain junction of xmpc, whose well is
b, is forward-biased. A pair holding that well at the lower of g and b
was tried and left the well floating 0.4 V above both in hold.

Not fixed yet. Both rows stay open.

16. Systematic drift of the held error (midscale_trimmed, attempt 2)
====================================================================

Without mismatch, at code 16, the function bench held -1.05 mV at tt,
+0.55 mV at ss_cold, +0.19 mV at ff_cold, -2.8 mV at ss_hot and -3.1 mV at
ff_hot, flat over the eight levels: about -21 uV/K, which no trim code can
absorb. The ota bench's servo (no mismatch, output at 1.65 V) needed
-0.92, +0.48, -2.48, +0.27 and -2.68 mV at the input at the same corners,
so the drift was the buffer's own offset and not the pedestal (schematic).
Its cause was the NMOS triode copy under the output cascode, one 12 um
finger for the ratio of two against a 6 um finger in its reference: the
narrow-width shift of the threshold differs between the two widths and
changes with temperature.

Fix: the output copy is a finger of the reference's own width (the output
mirror ratio became one, entry 17). With that change alone the servo's
offset read -0.52, -0.46, -0.46, -0.63 and -0.65 mV at tt, ss_cold,
ss_hot, ff_cold and ff_hot, a spread of 0.19 mV over the corners in place
of 3.2 mV (schematic). The split of the final design is kept in the design
review document (R8).

17. Offset spread beyond the trim range (midscale_trimmed, attempt 2)
=====================================================================

After entry 10 the breakdown by device group gave 6.1 mV sigma at the
input, with the NMOS mirrors (3.8 mV) and the two boosters (3.2 mV each)
in front (ota bench servo, schematic, tt). The mirror and booster shares
fall only with the pair's I/gm or with the part of the pair current that
the triode mirrors carry, so area alone could not meet them within the
mirror-pole limit.

Fix: the tail was doubled to 48 uA and the input pair lengthened to
48 um / 5 um (24 uA a side), and long fixed sinks (24 um / 16 um, 18 uA)
take three quarters of each pair current, so the triode mirrors carry
6 uA and their current errors reach the input through twice the pair's
gm over their own current. The mirrors, the booster pairs and loads were
halved in width at the same current density, the output mirror ratio
became one, and starve clamps hold each mirror node near 0.65 V when the
pair steers its whole tail to the other side (entry 21). The trim unit
became 0.5 mV a code at the input. The breakdown fell to 2.25 mV sigma at
the input (table 4 of the design review document), and midscale_trimmed
was met in all 30 runs on the schematic (worst 1.063 mV at ss_hot).

18. Output mirror ratio of two with the sinks
=============================================

With the sinks in place, an output mirror ratio of two (B = 2) gave the
hold loop 28.6 degrees of margin (stability bench, schematic).

Fix: B = 1; settling still meets its row (settle bench).

19. Larger booster compensation
===============================

Raising both booster compensation capacitors by half, to move the
boosters' unity-gain frequency away from the hold-loop crossover, cut the
booster margin to 41 degrees (stability bench, schematic).

Fix: not kept; the boosters stayed at 15 um and 18 um square capacitors.

20. Larger tail current with a longer tail device
=================================================

A tail of 60 uA at L = 6 um, tried for a larger pair gm, left too little
headroom across the tail at the slow corners (2.7 V with VCM = 1.35 V):
the tail left saturation and the pair current collapsed (schematic).

Fix: not kept; the tail stays at 48 uA, L = 2 um, with 0.45 V across it
at ss_cold.

21. Narrow NMOS mirrors and a shorter pair without clamps
=========================================================

Narrower NMOS mirrors, tried for a higher mirror pole, settled the
falling step to 1.01 mV at ss_hot and lost the operating point at ff_cold
(settle bench, schematic). A pair at L = 4.5 um without clamps rang after
each large step and settled to 0.79 mV at ss_hot: while the pair steers
its whole tail to one side, that side's sink pulls its mirror node to
ground, and the recovery rang for about 200 ns.

Fix: the mirrors kept their width, and the starve clamps (10 um / 1 um,
gate on a bias that tracks the mirror nodes) hold the starved node near
0.65 V and stay off above 0.8 V.

22. Wider booster loads and a longer pair
=========================================

Booster loads wider by half, for less booster offset, cut the upper
booster's margin to 42.9 degrees (stability bench, schematic). A pair at
L = 7 um slewed too slowly: the settle bench read
71 mV at the slow process corner (schematic).

Fix: neither was kept; the booster loads stay at their sizes and the pair
at L = 5 um.

23. Hold-loop margin lost to the wiring of the first drawn core
===============================================================

The first layout of the buffer ran the high-impedance nodes of the OTA on
long shared trunks. Extracted, the mirror nodes a and b carried 121 fF and
134 fF of wiring, the tail 139 fF and the cascode gates gn and gp 91 fF and
70 fF, and the hold loop's margin fell to 57.0 degrees at tt, 53.1 at
ss_cold, 54.8 at ss_hot, 57.5 at ff_cold and 58.9 at ff_hot, against
65.2, 62.2, 63.5, 65.7 and 66.7 degrees on the schematic (stability bench
on the extracted core); the booster margins were 46.6 to 51.5 degrees.

Fix: the core was redrawn with the pair, sinks, NMOS mirrors and clamps in
rows beside the trunks of a and b, and the boosters' cascode gates and
sources on short local tracks. Extracted wiring now reads a 36.6 fF,
b 37.2 fF, gn 37.3 fF, gp 35.7 fF, v2n 33.4 fF, v2p 37.4 fF and tail
101.8 fF (scripts/net_capacitance.py on the extracted netlist), and the
hold loop's margin is 60.7 degrees or more at every corner (design review
document, table 2).

24. Stability bench's operating point lost at the cold corners
==============================================================

With the extracted core and the isolated-well input switch, the stability
bench found no operating point at ss_cold: gmin stepping, source stepping
and the transient fallback all stopped on a junction of the switch's
isolated well, and every node read nan (stability bench, extracted core).
The bench fails when the operating point falls back to a transient one,
so it gave no figure.

Fix: the bench sets the hold state of the switch as a starting point (the
well, the boosted gate and its plate at vss, the pump's top plate at vdd,
the bottom plate at mid-supply). Source stepping then converges at every
corner, without the transient fallback. After the trim replica's mirror
was enlarged (entry 27), source stepping stalled again at ss_cold in the
first CI run of that circuit; starting values on the replica's three nodes
mended it (clean-clone CI run of commit a6cb666).


25. Function bench at the fast, hot crossings
=============================================

The function bench stopped 63 ns into its supply ramp at ff_hot_low (ff,
125 C, 2.7 V) with 'timestep too small', and stalled at
ff_hot_slow_passives (crossings run, extracted core). Its input source
held the first level from time zero while the supply ramped from 0 V, so
the input pin lay up to 1.8 V above the supply and forward-biased the
junctions of the input switch. The same run showed that the bench printed
error_mv = 0 for the aborted transient: its guard 'let complete = stop >
21.99e-6' was read by ngspice as an output redirection, and a failed
measure left the previous level's error in place.

Fix: the input follows the supply during the ramp, the guard uses 'gt',
each level's error starts at 1e6 mV so that a failed measure voids the
figure, and tests/test_function_deck.py runs the measurement lines on
stand-in sources (a known offset of either sign, a short transient, a
missing node). Both crossings then gave 0.284 mV and 0.403 mV.

26. Offset breakdown resolved only 10 uV
========================================

The offset bench echoed the servo's input node and VCM as two numbers of
six digits each, so each device's move of the offset was rounded to 10 uV
(offset bench, schematic, first run at the final sizes: the input offset
at rest read exactly -0.15 mV at tt, and small groups read zero).

Fix: the deck forms the offset in mV before it is echoed, and the records
carry that one number.

27. Trim step spread by the replica's mirror
============================================

The first 100-sample trim sweep (`make trim-sweep`, commit fa29103,
extracted core) met midscale_trimmed in every sample at both ends of the
range, but the trim search's fitted lines spread from 0.34 to 0.95 mV a
code at the output (mean 0.65 mV, 19 % sigma), and sample 34, with an
offset of +7.7 mV at the output and 0.48 mV a code, ran out of codes
(code 0; 0.975 mV after trim at 3.6 V and 125 C). The offset breakdown
could not show this, since at code 16 the switched and fixed units cancel.
The unit current is the difference of the two replica-pair currents, and
the replica's NMOS mirror (4 um / 2 um, 8 um2 a device) copies one of
them: its threshold mismatch of about 2.5 mV a device moved the unit by
about 14 % sigma.

Fix: the replica mirror is 16 um / 8 um in two fingers (128 um2 a device,
same W/L). Eight mismatch samples at tt then gave 0.57 to 0.66 mV a code
(4.7 % sigma, schematic), and four samples at tt and ss_hot 0.58 to 0.74
mV a code (extracted core). The trim resistor was lengthened from 11.5 um
to 12.5 um, so that 16 codes cover 3.6 times the measured offset sigma.
The sweep was run again on the new circuit (README, section 3.1).

28. Falling step on the extracted core (settling)
=================================================

The first whole CI run on the extracted core (commit 389413a) read
0.557 mV at ss_cold and 0.530 mV at ss_hot on the falling full-scale step
of the settle bench, against 0.062 mV and 0.178 mV on the schematic of the
same circuit. While the output slews down, the pair steers its whole tail
to side a, the cross mirror and the pull-up reference c starve, and the
upper booster drives the PMOS cascode gate gp up to 2.51 V (2.40 V on the
schematic) to hold v2p at v1p. At the end of the slew gp returns, the
output undershoots by about 20 mV, and on the extracted core that recovery
ends 40 to 50 ns later, so the read instant falls on its tail (waveforms of
the settle bench at ss_cold, both netlists). Three attempts, each on the
extracted core:

- Attempt 1: the starve clamp's bias from 1 uA to 3 uA, so that the
  starved side keeps some current. The clamps then conducted during the
  slew: 1.74 mV at ss_cold and 8.0 mV at ss_hot.
- Attempt 2: the clamp bias at 0.5 uA, so that the clamps engage later:
  3.17 mV at ss_cold and 4.60 mV at ss_hot.
- Attempt 3: the upper booster's compensation capacitor from 15 um to
  13 um square, for a faster return of gp. Settling was met at every corner
  (0.167 mV at ss_hot, 0.015 mV at ss_cold) and the hold-loop margin rose
  by about 1 degree, but the booster margin fell to 41.9 degrees at
  ff_cold (45.4 at tt), below booster_stability.

None was kept. The row stands in signoff/pending with 0.557 mV at ss_cold.
A lever left is a starved-side current that keeps the pull-up mirror alive
without conducting at rest, or more booster phase margin that would allow
the smaller capacitor.

29. Model bench records rounded to six digits
=============================================

The first run of the model bench at tt and ss_cold (extracted core) read the
top-plate step at the sampling instant as -5 uV, 10 uV and -62 uV, and the
held output at the read instant of the rising step as 3.09981 V against
3.09982 V at the end of the lengthened hold. Both were differences of node voltages near 1.65 V and 3.1 V that
meas and echo had printed to six or seven digits, so the pedestal and the
settling residual were rounded away. The bench now forms the top plate
against VCM in uV and the held output against the input in mV before
measuring, which resolves both to well under 1 uV. The settling residual
at the read instant then turned out to be below 2 uV at tt and ff_cold,
where the tail rings through its final value before 400 ns, and 0.45 to
0.57 mV at the slow corners on the falling step.

30. Levels of the VR follower
=============================

The first VR follower was a flipped-voltage follower whose long shunt took
its gate from the follower's drain d1. One node then had to sit above VR
plus the follower's saturation voltage and below VDD less the current
source's, and the shunt's gate-source voltage moved by 0.6 V over the
corners: d1 came within 0.18 V of VDD at ss_hot, and a wider shunt left the
follower in triode at ff_cold (drop 0.72 to 0.95 V, 3 to 7 kohm out,
standalone deck). A 300 kohm rppd level shift between d1 and the shunt's
gate fixed the levels but was 585 um long. Its tempco also mattered: in
rhigh the shift pushed d1 to VDD at ss_cold. With the shunt long and narrow the second harmonic on VR
for a 9 uA sine at 453 kHz was 73 uV to 1.56 mV (the worst at ss_hot,
where d1 clipped against the current source).

Fix: the follower's drain current folds through a PMOS cascode (gate on
ncas) into the shunt's gate. d1 then sits 0.8 to 1.7 V above VR and 0.48 V
or more below VDD at every corner, the shunt is wide and sits at its own
threshold, and the second harmonic fell to 29 to 77 uV (standalone deck,
before the fold currents of entry 33).

31. Start-up of a filtered drop
===============================

The plan's drop (IREF in rppd, bypassed for a 50 kHz corner) gives VR a
time constant of microseconds, and the transient benches start from zero
with two cycles of warm-up. With a 15 pF bypass, the settle bench read
58.2 mV at ss_cold and the function bench 29.7 mV, because VR was still
climbing through the holds (0.53 V at 0.4 us, 0.86 V at 7.5 us). The
follower's own noise over its 40 to 60 MHz loop also left 157 to 206 uV
rms of difference between the sampling and the read instants.

Fix: the follower's gate is sampled. A PMOS switch joins it to the level
diode only during phi1r, and a capacitor keeps it through the rest of
track and the hold. VR is then the same at the sampling and the read
instant, the drop needs no filter, and the gate is refreshed once a cycle.

32. Sampled gate charged from zero
==================================

With the gate's capacitor (3.7 pF of MOS gate) to VSS, the 5 uA level
diode could add only about 0.1 V to it in each 100 ns phi1r, so VR stayed
near zero for many cycles after power-up. The settle bench read 33 mV at
ss_cold and 110 mV at ss_hot (schematic), and a standalone check that only
compared VR between instants had missed it.

Fix: the capacitor (now two MIM plates, 1.6 pF) returns to VCM, so the
gate rises with VCM at power-up and the first phi1r adds only the drop.

33. Recovery of the shunt's gate after the S2 kick
==================================================

When S2 joins the top plate to VR, X brings about 1 pC from VCM and VR
jumps by 0.5 V. The follower turns off, the whole 25 uA of the current
source charges the shunt's gate through the fold, and after the kick only
the 5 uA fold sink pulled it back, at about 5 V/us against its 0.94 pF
compensation. VR was dragged to 0 V and was still 60 mV low at the
sampling instant, so the held output read 64 mV high on the rising step at
ss_cold while the settling figure (read instant against the lengthened
hold) stayed at 0.003 mV.

Fix: fold sink 10 uA and current source 30 uA, so the gate slews back at
about 10 V/us. The settle bench read 0.001 to 0.27 mV at four corners
(schematic), and the held level matched the input.

34. Top plate and bottom plate at the new levels
================================================

Four failures came with VR, S2 after phi1r and the park at two thirds of
VDD (stress bench, schematic):

- X reached -0.17 V at ss_cold with VIN at VDD, because the gap clamp
  pulled the bottom plate toward VCM while the floating top plate sat
  0.45 V lower at VR. Fix: the clamp at the start of hold pulls toward the
  park level, which S3 applies next anyway.
- The bottom plate rose 0.39 V above VDD at the start of track
  (switch_stress 4.00 V at ff_cold): S5 lifts X from VR to VCM about 4 ns
  before S1 closes, and the floating bottom plate follows. Fix: a separate
  PMOS clamp toward the park level on its own gap phase.
- The old series clamp pair's middle node reached 3.85 V on an edge with
  no path to discharge. Fix: single-device clamps on decoded gap phases.
- An NMOS track-start clamp toward VCM was too weak at tt at 2 um / 0.9 um
  (bottom plate at 3.61 V) and took X to -0.15 V at 4 um / 0.45 um. Fix:
  the 8 um PMOS toward the park level.

35. Trim DAC step at the carries
================================

Units of 1, 2, 4 and 8 um single fingers against 16 um in two fingers gave
unequal units through the narrow-width effect: the step at the 7-to-8 and
15-to-16 carries was 0.692 mV at the input against a fitted 0.532 mV
(nominal, tt, buffer as a unity follower). Fix: every unit of 1 um
fingers; the steps then lie within 0.1 % of the fitted step.

36. Benches that referenced VCM
===============================

The ota and model servos set the inverting input at VCM plus the servo's
correction, so with the non-inverting input on VR the output sat 0.45 V
below its target and the low level (0.2 V) ran into the rail (gain
-39 dB). With the stimulus on the VCM pin the follower carried it to both
inputs and the gain read 13 to 39 dB. Fix: the servos refer to VR and the
stimulus sits on the inverting input.

The stability bench's operating point then failed at ss_cold and ff_cold
(gmin and source stepping, then the transient fallback that the bench
refuses), and converged with the VR follower replaced by a source. Node
sets at the follower's own levels did not help. Fix: every node of that
bench has 1 Gohm to ground (rshunt), far above any node's impedance at
1 kHz and up, where the loop gain is read.

37. Supply step at time zero
============================

The settle bench stopped 1.25 ps into the run at ff_hot ('timestep too
small', at trim3 or crossc depending on the circuit) after the VR follower
was added. The benches that start with every node at zero now raise the
supply in 10 ns.

38. Strap over a large MIM plate
================================

A 36 um square cap_cmim for the follower's gate failed LVS (its plates
unconnected) and DRC (TM1.b and MIM.e at the TopMetal1 strap) in the
layout script, while the 15 to 25 um plates pass. Fix: two plates of 20
and 25 um, the second strapped below the first.

39. Held-output noise above 120 uV (attempt 1)
==============================================

Before VR, the noise bench (schematic of commit 53b2deb) estimated 166 to
248 uV rms at ss_hot, ff_cold and ff_hot, spread over the pair, the
mirrors, the boosters and the bias cell (50 to 125 uV each); at tt and
ss_cold its operating point did not converge on the schematic. Attempt 1
is the VR input stage itself: the follower's own devices add 29 to 32 uV
from 1 kHz, within the plan's 30 uV line, and the drop's noise is held
constant by the sampled gate. The hold loop still gives 224 uV at tt and
255 uV at ff_hot from 1 kHz (schematic, drop path left out), led by the
bias cell (163 to 181 uV, much of it through the drop that the bench must
keep connected) and the OTA (128 to 150 uV). The row stays pending.

40. Held gate in the noise bench (attempt 2)
============================================

The noise bench kept the sampling switch of the VR follower's gate closed,
because the gate needs a DC level, so the noise of the drop and of the bias
lines that feed it reached VR. In operation the gate holds one level from
the end of phi1r through the sampling and the read instant. Fix: the bench
opens the switch as in hold and lets the gate's node shunt hold its level.
Every bench source refers to the macro's ground, node 0 is lifted above it
to the gate's level, found with the switch closed and then set in
alterparam steps on VR, and the open gate keeps only its 100 Gohm shunt to
node 0. The lifted operating point needs Newton starts for VSS and pbias
at ff_cold. Below 1 kHz the open gate turns its switch's junction shot
noise into a 1/f2 density (199 uV at ff_hot), which phi1r resets in every
cycle, so the estimate now counts the buffer's junction shot noise from
1 kHz, as it does for the hold cell. The table below gives the estimate on
the extracted core (`signoff sim` of the noise bench, the gate closed at
commit 0c1cee7 and held at commit c19ec9e, the same circuit).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate closed (uV)
     - Gate held (uV)
   * - tt
     - 327.1
     - 203.6
   * - ss_cold
     - 300.7
     - 173.4
   * - ss_hot
     - 351.9
     - 231.5
   * - ff_cold
     - 303.4
     - 184.3
   * - ff_hot
     - 355.9
     - 244.1

The density at 100 kHz fell from 137 to 59 nV per root hertz at tt. With
the circuit of commit 6efcfe4 the held gate gave 213.6, 181.3 and 256.9 uV
at tt, ss_cold and ff_hot. There the level search stopped 12.6 uV short of
a 10 uV bound at ss_hot (the bound is now 50 uV), and ff_cold found no
operating point. The bench's convergence therefore depends on its Newton
starts and must be checked when the bias levels move. Before this fix, a
sampling switch held in weak inversion (node 0 at VSS, shunts of 1e14 ohm)
was tried. It kept the gate's level only while its conductance was far
above the shunt's, which puts the gate's corner above 1 Hz (9 Hz with its
gate at 1.5 V), and its operating point failed at 1.6 V at tt.

The same runs showed that the 100 Gohm node shunts raise the density near
1 Hz, most likely by partly opening the hold loop at the top plate (Cs is
80 Gohm at 1 Hz). With the gate closed and 1e14 ohm, the estimate at tt of
commit 6efcfe4 was 284.6 uV instead of 364.6 uV and the density at 1 Hz 44
instead of 330 uV per root hertz, but at ss_cold and ff_cold gmin and
source stepping failed (the transient fallback was stopped), so the
estimate still overstates the buffer's flicker below about 10 Hz.

41. Bias reference devices enlarged (attempt 3)
===============================================

With the gate closed, the bias cell was the largest group on the schematic
(161.7 to 189.8 uV in `make noise-breakdown` of commit 6efcfe4), led at tt
by the reference diode xnref (flicker 100 uV, thermal 98 uV) and by the
thermal noise of xnpb and xppb (58 and 56 uV). Much of it also reaches the
output with the gate held. Fix: xnref, xnpb and xppb have four times their
gate area at the same W/L (10u/4u, 10u/4u and 20u/4u), which halves their
flicker noise and adds only gate capacitance to nbias and pbias. The table
below gives the estimate with the gate closed before and after on the
extracted core (`signoff sim` of the noise bench, commit 6efcfe4 and
commit 0c1cee7).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (uV)
     - After (uV)
   * - tt
     - 364.6
     - 327.1
   * - ss_cold
     - 335.3
     - 300.7
   * - ss_hot
     - 389.7
     - 351.9
   * - ff_cold
     - 337.6
     - 303.4
   * - ff_hot
     - 393.7
     - 355.9

With the gate held the change took tt from 213.6 to 203.6 uV, ss_cold from
181.3 to 173.4 uV and ff_hot from 256.9 to 244.1 uV.

The change is kept. On the extracted core at the five corners, settling
reads at most 0.107 mV (ff_hot), the hold loop's phase margin at least
60.98 degrees (ss_cold) and the boosters' 46.27 degrees (ff_cold), the
OTA's gain at the output edges at least 83.74 dB and the function bench's
error at most 0.224 mV, against 0.118 mV, 61.2, 46.2 and 81.9 dB and
0.295 mV in the project's results table. The supply current at tt is
268.5 uA (264.9 uA before) and the trimmed mid-scale error at ss_hot 0.240
and 0.416 mV (two mismatch samples). These figures come from `signoff sim`
of the function, stability, settle, ota, supply and trim benches at commit
0c1cee7. The core is 8 um taller for the longer devices, and DRC, LVS and
extraction of signoff/buffer.toml pass. The thermal noise of the three
devices, now the bias cell's largest share, is set by their gm and stays.
The row stays pending.

42. Booster outputs driven toward a rail while the output slews
===============================================================

While the output slews, the input pair steers its whole tail to one side,
the starve clamp holds the other mirror node near 0.6 V, and the triode
copy fed by that node stops conducting. The booster on that side then has
no loop and integrates its input difference until its output stops near a
rail. On the falling step gp rose from 1.78 to 2.51 V at ss_cold (2.93 to
3.46 V at ff_hot), and on the rising step gn fell from 0.86 to 0.30 V
(0.67 to 0.12 V at ff_hot). The cascode stays off until its gate has come
back, so the output overshot its final value by 52 mV on the falling step
at ss_cold. The swing was measured on the schematic with a copy of the
settle bench that saves gp and gn (`signoff sim --schematic` at the five
corners, circuit of commit 6efcfe4), because the extracted core does not
bring these nets out.

Fix: a clamp at each booster's output, a PMOS from gp to VSS and an NMOS
from VDD to gn. Its gate sits on a stack of two diodes carrying 1 uA, one
at a fifth (upper) or a ninth (lower) of its cascode's current density and
one of two clamp fingers at the clamp's source level, so the clamp level
follows the cascode's gate-source voltage over the corners. The stacks add
2 uA. A wider clamp (8 um over a denser replica) left 69.0 dB of edge gain
at ff_hot and 70.9 dB at ss_hot (ota bench, schematic) and gave no shorter
recovery at ff_hot (91 ns against 89), so it was not kept.

The table gives the schematic figures before (commit 6efcfe4) and after
(commit f0085be).
The recovery is the time from the instant the output passes 90 % of its
step until both gp and gn stay within 10 mV of their final values, taken
as the worse of the two steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - gp highest, before / after (V)
     - gn lowest, before / after (V)
     - Recovery, before (ns)
     - Recovery, after (ns)
   * - tt
     - 3.144 / 2.778
     - 0.164 / 0.498
     - 125
     - 74
   * - ss_cold
     - 2.506 / 2.017
     - 0.304 / 0.610
     - 131
     - 66
   * - ss_hot
     - 2.532 / 2.293
     - 0.179 / 0.399
     - 148
     - 79
   * - ff_cold
     - 3.460 / 3.026
     - 0.158 / 0.535
     - 111
     - 71
   * - ff_hot
     - 3.456 / 3.293
     - 0.121 / 0.321
     - 119
     - 89

On the extracted core (``signoff sim`` of each bench at the five corners,
commit f0085be) the settle bench's worst error fell from 0.118 mV
(ff_hot) to 0.079 mV (ff_hot), and to 0.008 mV at ss_hot from 0.097 mV.
The figures before are those of a whole sign-off run of the circuit of
commit 6efcfe4, made before that commit and without the clamps.
The residual's slope at the read instant is at most 0.0031 mV/ns (ff_hot),
against 0.012 mV/ns at ss_hot before. The slew rates did not change (6.9
to 9.0 V/us rising, 8.8 to 9.3 V/us falling). The stability rows read 61.0
degrees for the hold loop (ss_cold) and 46.3 degrees for the boosters
(ff_cold), 0.2 degrees or less from before. The edge gain is 78.8 dB at
ff_hot (81.9 dB before) and the mid-scale gain 112.5 dB. The function
rows give at most 0.296 mV (ff_hot), the supply current 267.7 uA at tt
(264.9 uA before), and the trim bench at ss_hot with two samples met
midscale_trimmed at 0.050 and 0.472 mV (codes 12 and 21). The clamp is
kept, but the plan's 40 ns recovery is not met at any corner, so the row
stays pending.

43. Servo operating point of the model bench after the clamps
=============================================================

With the booster clamps and the larger bias references together, the
model bench at tt stopped on an offset gain of 2.49, outside its bounds of
1 to 2. Its DC servo had not reached its levels (0.30 V for a target of
0.68 V): gmin and source stepping failed, ngspice fell back to a transient
operating point, and the servo's 1 F integrator stayed open. The follower's
nodesets (written for 3.3 V) and the 10 Gohm node shunts together stopped
Newton at tt, the shunts alone left ss_cold at mid-scale unconverged, and
the nodesets alone left ss_cold and ff_cold unconverged (servo deck run
alone in ngspice on the extracted core at each corner). Fix: the nodesets
now follow the corner's supply, as in the stability bench, and each
operating point is tried with them and then without them; the bench fails
when both fall back to a transient run, or when an AC run's operating point
does (tests/test_model_bench.py).
