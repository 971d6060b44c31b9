=================
dolhold datasheet
=================

1. Description
==============

dolhold is a trimmed sample-and-hold hard macro in IHP SG13G2 for the input
stage of a 12-bit SAR converter. It samples a single-ended input once per
1 MHz clock onto a 2 pF cap_cmim with bottom-plate sampling and holds it in
a flip-around configuration. The buffer is a current-mirror OTA whose output
cascodes are double gain-boosted over triode mirror devices, so that its
open-loop gain stays above 80 dB with the output 0.2 V from either rail.
The OTA's inputs and the top plate's reset level sit at an internal level
VR, about 0.45 V below VCM, made by a follower whose gate samples VCM less a
drop at the start of every track phase. A
5-bit current trim, set by pins, nulls the mid-scale error once in
production at 3.3 V and 27 C. Every device is sg13_hv on a single 2.7 V to
3.6 V supply.

The buffer core (OTA, boosters, bias, trim DAC and VR follower) is drawn and
extracted.
The input switch, the hold network and the clock generator are simulated as
schematics with estimated wire loads.

2. Block diagram
================

The macro is built from four leaf cells, as shown below.

::

            phi1 (bootstrapped)        phi2
  vin --500R-- S1 --+-- bot ------------ S3 ------+-------- vout -- 2 pF DAC
                    |                             |
                   Cs 2 pF                        |   S4 (phi1) -- park divider
                    |                             |
  vcm --+- S5 (phi1r) - x ----------- inn +       |
        |               |                 | buffer+
     11.6 pF        S2 (phi1e)            | (OTA, A_UPPER, A_LOWER,
                        |                 |  bias, trim DAC)
  vcm -- VR follower -- vr ---------- inp +
  clk -- clockgen -- phi1, phi1e, phi1r, phi2, gap phases and complements

The cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View simulated
   * - buffer
     - OTA, upper and lower boosters, bias mirrors, trim DAC, VR follower
     - extracted layout (capacitance)
   * - switch_boot
     - bootstrapped NMOS input switch S1 in an isolated p-well, charge pump
     - schematic
   * - hold
     - Cs, S2 (to VR) with its dummy, clamp S5 (to VCM), S3, S4 with its
       park divider at two thirds of VDD, gap clamps, VCM decoupling
     - schematic
   * - clockgen
     - non-overlapping phases, early phase phi1e (rising only after phi1r
       has fallen), clamp pulse phi1r, gap phases of the bottom-plate clamps
     - schematic

3. Pins
=======

The pins are listed in the table below. Digital inputs switch between VSS
and VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - analog input
     - signal, 0.2 V to VDD - 0.2 V
   * - vout
     - analog output
     - held output into the DAC load
   * - vcm
     - analog input
     - VDD/2 reference, decoupled inside by 11.6 pF; draws 10 uA into the
       VR follower's drop. It must stay quiet from the sampling instant to
       the read instant, because the held output follows vcm in hold. A vcm
       derived from VDD therefore passes a supply step in hold to vout.
   * - iref
     - current input
     - 10 uA sunk into the pin
   * - clk
     - digital input
     - 1 MHz, high is track, low is hold
   * - trim4 to trim0
     - digital input
     - trim code, 16 is no correction
   * - vdd, vss
     - supply
     - 2.7 V to 3.6 V

4. Operating conditions
=======================

Section 5 gives the characteristics under the conditions in the following
table. The benches drive the macro this way, except where a bench varies a
condition on purpose (the supply ramp, the supply ripple, the trim codes).

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply VDD
     - 2.7 V to 3.6 V
   * - junction temperature
     - -40 C to 125 C
   * - clock
     - 1 MHz, 500 ns track and 500 ns hold, 2 ns edges, through 100 ohm
   * - input source
     - 500 ohm, 0.2 V to VDD - 0.2 V
   * - output load
     - 2 pF
   * - common-mode reference
     - VDD/2 through 1 kohm
   * - reference current
     - 10 uA, flat over temperature, from a separate supply
   * - trim pins
     - static, through 1 kohm
   * - process corners simulated
     - tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V, 125 C),
       ff_cold (3.6 V, -40 C), ff_hot (3.6 V, 125 C), with resistors,
       capacitors and bipolars at wcs on the slow corners and bcs on the
       fast ones

The held output is read 400 ns after the falling clock edge at the pin.

The rows of section 5 are given with the fixed 2 pF load of the table
above. A converter's DAC load, charged in track, must join vout at the
falling clock edge at the pin, before the sampling instant, as the
load_arrival bench joins it. A load that joins after S3 has closed puts
its charge on the closed loop through Cs, so X takes the kick. X then goes
beyond the 0.1 V bound, and the settling row fails at ff_hot.

Joined at the falling clock edge, the load may arrive at any level from
1.3 V up to VDD at ss_cold and ff_hot, and at the top of the input range
the top plate X then stays within 0.1 V of the supplies. At 3.6 V the
window does not hold with the typical or the slow process. A load arriving
at VDD lifts vout above the park level before S3 closes, which lengthens
the falling full-scale step, and at 3.6 V and 125 C it fails the settling
row at the typical and the slow process.
A load arriving at 1.3 V takes X more than 0.1 V below VSS at the slow
process, 3.6 V and -40 C. The load_arrival bench reads X alone, and only
at ss_cold and ff_hot, so no settling figure with a charged load is given.
No narrower window is given either, because the project has no run of its
own at these crossings.

A load reset to VSS takes X to -0.57 V at ss_cold and -0.55 V at ff_hot,
where the junctions of S2 and S5 on X conduct. The
lowest arrival level that keeps X above -0.1 V is 1.04 V at ss_cold and
1.19 V at ff_hot (``signoff sim`` of the load_arrival bench,
``benches/load_arrival.toml``, at ss_cold and ff_hot at commit 6efcfe4,
before the booster clamps and the larger bias references,
extracted buffer core with the switch, hold and clock cells as
schematics). Each level is interpolated linearly between the bench's load
levels, an eighth of VDD apart (0.34 V at ss_cold, 0.45 V at ff_hot). The
1.3 V bound keeps about 0.1 V above the interpolated level at ff_hot,
since the bench's spacing cannot resolve a closer one. The
earlier run of this bench (schematic, first cut of the VR follower) gave
1.04 V and 1.11 V.

The trim DAC's units are built from 1 um fingers. At tt without mismatch,
with the buffer as a unity follower, every step of the 32 codes lies
within 0.2 % of the fitted step (0.4816 to 0.4828 mV at the buffer input
against 0.4821 mV fitted; schematic).

5. Electrical characteristics
=============================

The table below gives every row of the specification and of the project's
own configuration with its limit and its worst figure over the corners and
mismatch samples, and says whether the figure comes from the extracted
buffer core, the schematic or the real-number model. The figures come from
the clean-clone CI run of commit 0aee931 named in the README's results
(section 3).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 14 12 12 14

   * - Characteristic (row)
     - Conditions
     - Limit
     - Worst figure
     - Where
     - Source
     - Status
   * - Held error, whole macro from a supply ramp, eight levels, code 16 (function_typical)
     - tt
     - at most 10 mV
     - 0.150 mV
     - tt
     - extracted core
     - met
   * - Held error as above (function)
     - every corner
     - at most 10 mV
     - 0.226 mV
     - ff_hot
     - extracted core
     - met
   * - Hold-loop phase margin, three output levels (stability)
     - every corner
     - at least 60 deg
     - 60.80 deg
     - ss_cold
     - extracted core
     - met
   * - Booster loop phase margin (booster_stability)
     - every corner
     - at least 45 deg
     - 46.25 deg
     - ff_cold
     - extracted core
     - met
   * - VR follower loop phase margin, hold state, mid-scale (follower_stability, own)
     - every corner
     - at least 60 deg
     - 79.80 deg
     - ff_hot
     - extracted core
     - met
   * - Settling, full-scale step, 400 ns against 2 us into hold (settling)
     - every corner
     - at most 0.5 mV
     - 0.065 mV
     - ff_hot
     - extracted core
     - met
   * - SFDR, full-scale sine at 29/64 of 1 MS/s, 64 samples (sfdr)
     - tt
     - at least 70 dB
     - 84.42 dB
     - tt
     - extracted core
     - met
   * - Mid-scale error after trim (midscale_trimmed)
     - every corner, 6 samples
     - at most 1.5 mV
     - 0.545 mV
     - ff_hot sample 5
     - extracted core
     - met in 30 of 30 runs
   * - Mid-scale error at code 16 (midscale_untrimmed, stretch)
     - every corner, 6 samples
     - printed
     - 6.63 mV
     - largest of 30 runs
     - extracted core
     - printed
   * - OTA open-loop gain, output 0.2 V from either rail (ota_gain_edge)
     - every corner
     - at least 66 dB
     - 80.79 dB
     - ff_hot
     - extracted core
     - met
   * - OTA open-loop gain, output at mid-scale (ota_gain_mid, stretch)
     - every corner
     - at least 100 dB
     - 110.9 dB (ss_cold void)
     - ff_hot
     - extracted core
     - printed
   * - Droop over 1 us of a lengthened hold, three levels (droop)
     - ff_hot
     - at most 0.5 mV
     - 0.012 mV
     - ff_hot
     - extracted core
     - met
   * - Supply current, 16 clocked cycles, reference excluded (supply_current)
     - tt
     - at most 350 uA
     - 271.3 uA
     - tt
     - extracted core
     - met
   * - Model against transistors on held error, three levels (model_agreement)
     - every corner
     - at most 0.3 mV
     - 0.0593 mV
     - ff_hot
     - model and extracted core
     - met
   * - Model SFDR, 64 samples (sfdr_model, stretch)
     - every corner
     - at least 74 dB
     - 99.15 dB
     - ff_hot
     - model
     - printed
   * - Held offset per trim code, codes 8 and 24 (trim_step, own)
     - every corner
     - 0.45 to 1.0 mV
     - 0.530 to 0.687 mV
     - ff_cold, ss_hot
     - extracted core
     - met
   * - Smallest gap between clock phases (clock_gap, own)
     - every corner
     - at least 2 ns
     - 2.84 ns
     - ff_cold
     - schematic clock cell
     - met
   * - Largest voltage across a switch device (switch_stress, own)
     - every corner
     - at most 3.6 V
     - 3.803 V
     - ff_cold
     - schematic switch and hold
     - pending, attempts recorded
   * - Top plate beyond the supplies (top_plate_excursion, own)
     - every corner
     - at most 0.1 V
     - 0 V
     - every corner
     - schematic switch and hold
     - met
   * - Forward bias of the isolated wells of S1 (well_forward, own)
     - every corner
     - at most 0.3 V
     - 0.369 V
     - ff_cold
     - schematic switch
     - pending (supply ramp only), attempts recorded
   * - Held change for a 10 mV VDD step 100 ns into hold, read 400 ns into hold (supply_step_change, own)
     - every corner, VCM fixed
     - at most 0.1 mV
     - 0.0255 mV
     - tt
     - extracted core
     - met
   * - Held-output noise, an estimate from kT/C and .noise (noise, own)
     - every corner
     - at most 120 uV rms
     - 244 uV
     - ff_hot (no operating point at ff_cold)
     - extracted core (section 8)
     - pending after three attempts

Rows marked pending stand in ``signoff/pending`` with their best figure.
The switch stress and well forward-bias rows miss at 3.6 V and during the
supply ramp respectively (design failures, entries 9 and 11 to 15). The
noise estimate misses at every corner where the bench finds its operating
point (section 8). Settling, missed on the falling step before VR, is met
at every corner on the extracted core. The stretch row ota_gain_mid read
-62.6 dB at ss_cold because that AC run's operating point fell back to a
transient run; the figure is void, and the edge gains of the same run
converged.

6. Typical performance curves
=============================

The curves below come from runs named in each caption. The spectrum, the
loop gains, the gain against output level and the model's held error come
from the clean-clone CI run of commit 0aee931, and the settling waveform
from ``make settling-plot`` at commit 996c6df (the same circuit). The
mid-scale error against temperature was made on the circuit before VR,
with the OTA's input at VCM, and was not made again. The
settling waveform shows the rising and falling full-scale steps of the settle bench
at tt, with the read instant 400 ns after the clock edge marked.

.. image:: plots/settling.png

The spectrum of the 64 held samples of a full-scale sine at 29/64 of the
sample rate, at tt on the extracted core, is shown below.

.. image:: plots/sfdr_spectrum.png

The buffer's open-loop gain against output level at each corner comes from
the model bench's DC servo on the extracted core. The lowest points sit
0.2 V from each rail.

.. image:: plots/gain_level.png

The held error of the real-number model over 4096 input levels at each
corner is shown below (trim code 16, no mismatch).

.. image:: plots/model_error_level.png

The mid-scale error against temperature before and after trim, for six
mismatch samples and the nominal circuit searched at 3.3 V and 27 C on tt,
is shown below. Its two simulations were run with the commands of ``make
trim-temperature`` at commit d419fe3, before the target existed, and the
plot step ran through the target.

.. image:: plots/midscale_temperature.png

The hold-loop, booster and VR follower loop gains at mid-scale output,
at tt on the extracted core, are shown below.

.. image:: plots/loop_gain.png

7. Trim procedure
=================

The trim is set once in production, at 3.3 V and 27 C, with the input at
mid-scale (VDD/2) from the normal 500 ohm source and the clock running.

1. Set code 8 and read the held error of the second hold after the code
   change, 400 ns after the falling clock edge. Do the same at code 24.
2. Fit a line through the two errors and take the code nearest its zero
   crossing. One code moves the held output by 0.53 to 0.68 mV (trim sweep
   at tt, 100 samples), and 0.53 to 0.69 mV without mismatch over the
   corners (model bench).
3. Read the held error at that code. Where it is larger than 0.15 mV, also
   read its two neighbours and keep the best of the three.
4. Keep the code on the trim pins at every supply and temperature.

Sixteen codes either side of the neutral code cover about 3.2 sigma of the
untrimmed offset (2.97 mV sigma at the output in the trim sweep). The
project's search, ``scripts/trim_search.py``, follows these steps in ngspice.
In the trim sweep (``make trim-sweep`` at commit 367b1fd, 100 mismatch
samples at tt, searched at 3.3 V and 27 C, extracted buffer core), no
sample was over 1.5 mV after trim at 2.7 V and -40 C or at 3.6 V and
125 C; the worst were 0.558 mV and 0.754 mV, and the codes found ran from
3 to 27.

The trim step is IREF across an rppd resistor, so the held error of a
trimmed part moves with IREF, and more so the further its code lies from
16. The table gives the sensitivity of the held mid-scale error to IREF in
mV per uA, the difference of the held errors at 10.5 uA and 9.5 uA, at each
corner's supply and temperature without mismatch. The figures come from
``signoff sim`` of the iref_sensitivity bench with ``--at code=0,16,31
--at iref=9.5e-6,10.5e-6`` (the command of ``make iref-sensitivity``, run
one corner at a time) at commit 6efcfe4, before the booster clamps and the
larger bias references, on the extracted buffer core with
the switch, hold and clock cells as schematics.

.. list-table::
   :header-rows: 1

   * - Trim code
     - tt
     - ss_hot
     - ff_hot
   * - 0
     - -0.981
     - -1.093
     - -0.941
   * - 16
     - 0.006
     - -0.001
     - 0.005
   * - 31
     - 0.932
     - 1.022
     - 0.896

At codes 0 and 31 the sensitivity is close to the offset per code times
the code's distance from 16, divided by IREF (0.59 to 0.68 mV a code read
this way). A 1 % change of IREF after trim therefore moves the held error
by about 0.1 mV at either end of the range and by less than 1 uV at code
16. The bench reads the held error 400 ns into the ninth and tenth holds
after the start of the supply ramp, at reltol 1e-5, and the two differ by
less than 0.3 uV in every run. At reltol 1e-4 they differed by up to
2.2 uV, and the sensitivities at tt and ss_hot moved by at most 0.002 mV
per uA.

8. Noise
========

The noise of the held output is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figures come from
kT/C and from a .noise analysis of the hold configuration (the noise bench,
``benches/noise.sp``, a row of the project's own). The bench holds the
macro's cells in hold with the output at mid-scale. The floating top plate
takes its DC level from a servo through a noiseless 1 TH choke, which is
open above 1 Hz, and the bench resistors are noiseless, so the VCM
source's own noise is not included. The sampled kT/C noise is kT over the
top plate's capacitance, referred to the output by 1/beta (out against VR
at 10 kHz). The hold-loop noise is the output spectrum from .noise
integrated from 1 kHz to 10 GHz, plus the buffer's own generators from
1 Hz to 1 kHz.

The bench opens the VR follower's sampling switch as in hold. Its gate
then has no DC path but its node shunt, so every bench source refers to
the macro's VSS and node 0, where the 100 Gohm node shunts end, is lifted
to the gate's level, found by an operating point with the switch closed
and then by steps on VR. Below 1 kHz the open gate turns the buffer's
junction shot noise into a 1/f2 density, which phi1r resets in every
cycle, so that noise counts from 1 kHz, as the hold cell's does. The table
gives the figures in uV rms at the output (noise bench in the clean-clone
CI run of commit 0aee931, extracted buffer core). At ff_cold the lifted
operating point was not found in that run, so that corner has no figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Cs (pF)
     - 2.004
     - 2.204
     - 2.205
     - (none)
     - 1.805
   * - 1/beta
     - 1.030
     - 1.028
     - 1.029
     - (none)
     - 1.031
   * - kT/C at the output
     - 46.1
     - 38.8
     - 50.7
     - (none)
     - 56.1
   * - hold loop, buffer and hold cell
     - 197.9
     - 168.6
     - 225.4
     - (none)
     - 237.0
   * - of which buffer below 1 kHz
     - 73.3
     - 58.4
     - 86.3
     - (none)
     - 95.9
   * - total, root-sum-square
     - 203.2
     - 173.0
     - 231.0
     - (none)
     - 243.5

The row (at most 120 uV) stands in ``signoff/pending`` after three
recorded attempts (design failures, entries 39 to 41). On the schematic
the OTA's mirrors and pair, the bias cell's thermal noise and the boosters
each give 40 to 115 uV, and the VR follower 28 to 35 uV (design review,
section 9). The 100 Gohm node shunts that the cold corners need raise the
buffer's flicker below about 10 Hz, so the estimate overstates that part.

9. Supply rejection during hold
===============================

The supply_step bench (``benches/supply_step.sp``, a row of the project's
own) runs two copies of the whole macro side by side, one on a quiet
supply and one whose supply steps up 100 ns into each of three holds
(0.2 V, VDD/2 and VDD - 0.2 V) and back after the read instant. VCM must
stay quiet from the sampling instant to the read instant in operation.
The VR follower's gate keeps its sample on a capacitor to vcm, so the held
output follows a change of VCM in hold, and a VCM derived from VDD passes
a supply step in hold to the output. The bench therefore holds VCM, the
reference supply and the input quiet, so that the macro's own rejection is
seen, and the high trim pin follows each copy's own supply as it would
from logic. The difference of the two
held outputs at the read instant, 300 ns after the step, is the change,
and its largest value after the step is the peak. The row
supply_step_change bounds the change for a 10 mV step to 0.1 mV.

The table gives the worst of the three levels for steps of 10 mV and
100 mV at the five corners and at the tt process with VDD at 2.7 V. The
figures come from ``signoff sim`` of the supply_step bench at commit
6efcfe4, before the booster clamps and the larger bias references
(``--at step=0.01,0.1`` at each corner, with ``--at vdd=2.7`` added at
tt), on the extracted buffer core with the switch, hold and clock cells as
schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - tt, 2.7 V
   * - held change at the read instant, 10 mV step (mV)
     - 0.003
     - 0.011
     - 0.020
     - 0.002
     - 0.011
     - 0.010
   * - held change at the read instant, 100 mV step (mV)
     - 0.029
     - 0.085
     - 0.155
     - 0.036
     - 0.141
     - 0.082
   * - the same per volt of VDD, 10 mV step (mV/V)
     - 0.32
     - 1.07
     - 1.97
     - 0.22
     - 1.10
     - 0.99
   * - the same per volt of VDD, 100 mV step (mV/V)
     - 0.29
     - 0.85
     - 1.55
     - 0.35
     - 1.41
     - 0.82
   * - peak within 300 ns of the step, 10 mV step (mV)
     - 1.98
     - 1.86
     - 2.16
     - 2.00
     - 2.00
     - 1.88
   * - peak within 300 ns of the step, 100 mV step (mV)
     - 18.7
     - 17.3
     - 19.2
     - 18.9
     - 19.1
     - 17.5

The peak has decayed by the read instant in every case, and for a 10 mV
step the row is met with a margin of five. The held change is not linear
in the step. Per volt, the 100 mV step moves the held output 8 to 21 %
less than the 10 mV step at tt, ss_cold, ss_hot and at 2.7 V, 28 % more at
ff_hot and 62 % more at ff_cold, where the 10 mV change is only 2 uV. A
100 mV step moves the held output by up to 0.155 mV (ss_hot), above the
0.1 mV that the row allows for 10 mV. The peak grows about in proportion
to the step.

With the booster clamps and the larger bias references, the 10 mV step
moved the held output by 0.007 to 0.026 mV (worst at tt) and peaked at
1.85 to 2.28 mV in the clean-clone CI run of commit 0aee931, which ran the
10 mV step only; the 100 mV step and 2.7 V at tt were not run again on
that circuit.

Before VR the held output moved by 79 to 87 mV per volt of VDD at 2.7 V
(``make psrr`` at commit 71b61c9), because the input pair's tail source ran
in triode with its gates at VCM. The ripple bench (``make psrr``) was not
run again.

10. Real-number model
=====================

``model/dolhold.sv`` holds ``dolhold_model``, a real-number model of the
macro for converter-level simulation in Icarus Verilog (``iverilog
-g2012``). Its ports are ``vin`` (real), ``clk``, ``trim[4:0]`` and ``vout``
(real). In track the output sits at the park level. At the sampling instant
(the falling clock edge plus the sampling delay) it keeps the input, adds
the pedestal and the offset of the trim code, and finds the output level at
which the hold loop's gain error balances. From the start of hold the
output slews at its rate, then settles exponentially with its time constant
toward that level, which droops at its rate from the sampling instant.

The parameters are taken at each corner by the model bench
(``scripts/model_bench.py``) from simulations of the transistors, as listed
in the following table. The figures of this section come from the model
bench in the clean-clone CI run of commit 0aee931, which takes them again
in every CI run; its rows are in section 5.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - gain against output level
     - buffer alone in a DC servo, AC gain at seven output levels from
       0.2 V to VDD - 0.2 V
   * - offset per trim code and offset gain
     - whole macro at mid-scale with codes 8 and 24, against the buffer's
       input difference in the servo at the same codes (their ratio, the
       offset gain, is 1.25 to 1.28)
   * - pedestal
     - step of the top plate when S2 opens, times the offset gain
   * - sampling and hold delays
     - phi1e and phi2 against the falling clock edge at the pin
   * - slew rate
     - 20 % to 80 % of the step from the park level in two lengthened
       holds, to 0.2 V and to VDD - 0.2 V
   * - settling time constant
     - the time constant of an exponential tail that leaves the
       transistors' residual at the read instant of those holds
   * - droop
     - change of the held output over the second microsecond of each
       lengthened hold

The transistors' tail rings on its way in. An exponential tail cannot pass
its final value, so a residual beyond the final value is taken as 1 uV short
of it, and the difference stays in the agreement figure. The model keeps
the park level as its output in track and does not model the input's
tracking bandwidth.

In a converter bench the model is instantiated with its parameter file,
either as the string parameter ``PARAMETER_FILE`` or the plusarg
``+params=FILE``:

::

  dolhold_model #(.PARAMETER_FILE("build/signoff/model/spec/model/tt/model.params"))
    sample_hold (.vin(vin), .clk(clk), .trim(trim), .vout(vout));

The converter should read ``vout`` no earlier than 400 ns after the falling
clock edge. The model stops with a fatal error on a parameter file with a
missing, repeated, unknown or non-numeric entry. ``scripts/model_run.py``
runs the model's own testbench (``model/dolhold_tb.sv``) for a list of
levels or a sine.

The parameters at each corner, from the model bench in the clean-clone CI
run of commit 0aee931 (reltol 1e-5, extracted core, no mismatch), are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - offset per code (mV)
     - 0.600
     - 0.622
     - 0.687
     - 0.529
     - 0.597
   * - offset at code 16, pedestal excluded (mV)
     - 0.452
     - 0.050
     - -0.849
     - 1.114
     - -0.054
   * - pedestal (mV)
     - -0.601
     - -0.170
     - 0.731
     - -1.298
     - -0.147
   * - offset gain
     - 1.246
     - 1.221
     - 1.219
     - 1.280
     - 1.276
   * - sampling delay (ns)
     - 0.91
     - 1.08
     - 1.31
     - 0.78
     - 0.91
   * - hold delay (ns)
     - 8.91
     - 10.67
     - 12.35
     - 6.99
     - 7.95
   * - slew rate, rising and falling (V/us)
     - 8.61, 9.45
     - 8.49, 9.70
     - 7.20, 8.99
     - 9.37, 9.63
     - 8.39, 9.20
   * - settling time constant, rising and falling (ns)
     - 25.4, 16.3
     - 27.0, 20.1
     - 26.0, 22.9
     - 25.2, 15.1
     - 27.4, 22.1
   * - droop at 0.2 V and VDD - 0.2 V (uV/us)
     - -2.0, -2.0
     - -2.2, -2.2
     - 2.9, 2.9
     - -2.1, -2.1
     - 7.2, 7.2
   * - lowest gain, 0.2 V from a rail (dB)
     - 93.7
     - 94.0
     - 84.7
     - 95.2
     - 80.5

The pedestal is the mean of the top plate's step at the sampling instant
over three levels. The split between pedestal and offset does not move the
held value, whose sum the model takes from the same transient.

The model's agreement with the transistors is given in the following
table: the held error 400 ns into hold at code 16, in mV, at mid-scale and
0.2 V from each rail, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, low / mid / high
     - Model, low / mid / high
     - Largest difference
     - Model SFDR, 64 samples
   * - tt
     - -0.144 / -0.147 / -0.148
     - -0.141 / -0.150 / -0.158
     - 0.010
     - 118.4 dB
   * - ss_cold
     - -0.122 / -0.120 / -0.122
     - -0.117 / -0.122 / -0.127
     - 0.005
     - 120.1 dB
   * - ss_hot
     - -0.097 / -0.116 / -0.122
     - -0.097 / -0.117 / -0.128
     - 0.006
     - 109.0 dB
   * - ff_cold
     - -0.163 / -0.179 / -0.183
     - -0.177 / -0.184 / -0.193
     - 0.014
     - 120.9 dB
   * - ff_hot
     - -0.042 / -0.195 / -0.227
     - -0.101 / -0.199 / -0.230
     - 0.059
     - 99.1 dB

On the circuit before the booster clamps and the larger bias references
(commit 6efcfe4), the largest difference (model_agreement) moved from
0.0234 mV to 0.0231 mV at ss_hot and from 0.0529 mV to 0.0529 mV at ff_hot
when the transient's reltol was divided by ten. At reltol 1e-4 it read 0.067 mV at ss_hot, because the transistors'
held error at 0.2 V read 60 uV higher than at 1e-5, so the bench runs at
1e-5.

The long records of ``scripts/model_records.py`` on the parameters of
the same run are given in the following table. The SFDR is that of a 1024-sample coherent record of a
full-scale sine at 463/1024 of the sample rate. The held error is taken over
4096 input levels from 0.2 V to VDD - 0.2 V at code 16, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR, 1024 samples
     - Largest held error
     - At input level
     - Spread over the levels
   * - tt
     - 118.4 dB
     - -0.158 mV
     - 3.100 V
     - 0.017 mV
   * - ss_cold
     - 120.1 dB
     - -0.127 mV
     - 2.500 V
     - 0.010 mV
   * - ss_hot
     - 109.0 dB
     - -0.128 mV
     - 2.500 V
     - 0.031 mV
   * - ff_cold
     - 120.9 dB
     - -0.193 mV
     - 3.400 V
     - 0.016 mV
   * - ff_hot
     - 99.1 dB
     - -0.230 mV
     - 3.400 V
     - 0.129 mV

With VR the falling step settles within its read instant at every corner,
so the held error no longer grows toward the low end of the range. The
largest spread over the levels is 0.129 mV at ff_hot, and the model's
SFDR is 99.1 dB at the worst corner against the stretch row's 74 dB.

11. Layout
==========

The buffer core is drawn by ``layout/buffer.tcl`` in Magic from the kit's
device generators and built by ``make layout``. It covers 60 692 um2 with
the VR follower and the booster clamps (signoff/buffer.toml in the
clean-clone CI run of commit 0aee931). The block outlines and the 20 um
scale bar are drawn by ``make layout-plot``. The
input pair and the trim replica are common-centroid cross-quads with
dummies, the mirrors and self-cascode pairs are interdigitated with dummies,
and substrate and well ties lie within 20 um of every N+ area.

.. image:: plots/buffer_layout.png
