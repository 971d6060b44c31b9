=======================
dolhold design failures
=======================

Each entry is a failure met while the first cut was simulated, with its
cause and the fix that was made. Figures name the bench and corner that
showed them; all are schematic simulations.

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
