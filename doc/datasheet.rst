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
open-loop gain stays above 80 dB with the output 0.2 V from either rail. A
5-bit current trim, set by pins, nulls the mid-scale error once in
production at 3.3 V and 27 C. Every device is sg13_hv on a single 2.7 V to
3.6 V supply.

The buffer core (OTA, boosters, bias and trim DAC) is drawn and extracted.
The input switch, the hold network and the clock generator are simulated as
schematics with estimated wire loads.

2. Block diagram
================

The macro is built from four leaf cells, as shown below.

::

            phi1 (bootstrapped)        phi2
  vin --500R-- S1 --+-- bot ------------ S3 ------+-------- vout -- 2 pF DAC
                    |                             |
                   Cs 2 pF                        |   S4 (phi1) -- divider
                    |                             |
  vcm --+-- S2/S5 - x -------------- inn +        |
        |   (phi1e, phi1r)               | buffer-+
     11.6 pF                  vcm --- inp+  (OTA, A_UPPER, A_LOWER,
                                             bias, trim DAC)
  clk -- clockgen -- phi1, phi1e, phi1r, phi2 and complements

The cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View simulated
   * - buffer
     - OTA, upper and lower boosters, bias mirrors, trim DAC
     - extracted layout (capacitance)
   * - switch_boot
     - bootstrapped NMOS input switch S1 in an isolated p-well, charge pump
     - schematic
   * - hold
     - Cs, S2 with its dummy, clamp S5, S3, S4 with its park divider, VCM
       decoupling
     - schematic
   * - clockgen
     - non-overlapping phases, early phase phi1e, clamp pulse phi1r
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
     - VDD/2 reference, decoupled inside by 11.6 pF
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

The characteristics of section 5 hold under the conditions in the
following table. Every bench drives the macro this way.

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

5. Electrical characteristics
=============================

The table below gives every row of the specification and of the project's
own configuration with its limit and its worst figure over the corners and
mismatch samples. Each figure names its run and whether it comes from the
extracted buffer core, the schematic or the real-number model. "CI run"
is the clean-clone run of `.ci/run` named in the README.

@@ELECTRICAL@@

Rows marked pending stand in ``signoff/pending`` with their best figure.
The settling row misses on the falling step at the slow corners of the
extracted core (design failures, entry 28). The switch stress and well
forward-bias rows miss at 3.6 V and during the supply ramp respectively
(design failures, entries 9 and 11 to 15).

6. Typical performance curves
=============================

The curves below come from runs named in each caption. The settling
waveform shows the rising and falling full-scale steps of the settle bench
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

The mid-scale error against temperature before and after trim, for mismatch
samples searched at 3.3 V and 27 C, is shown below.

.. image:: plots/midscale_temperature.png

The hold-loop and booster loop gains at mid-scale output, at tt on the
extracted core, are shown below.

.. image:: plots/loop_gain.png

7. Trim procedure
=================

The trim is set once in production, at 3.3 V and 27 C, with the input at
mid-scale (VDD/2) from the normal 500 ohm source and the clock running.

1. Set code 8 and read the held error of the second hold after the code
   change, 400 ns after the falling clock edge. Do the same at code 24.
2. Fit a line through the two errors and take the code nearest its zero
   crossing. One code moves the held output by 0.58 to 0.76 mV (trim sweep
   at tt, 100 samples), and 0.61 to 0.78 mV without mismatch over the
   corners (model bench).
3. Read the held error at that code. Where it lies more than 0.15 mV from
   the fitted line, also read its two neighbours and keep the best of the
   three.
4. Keep the code on the trim pins at every supply and temperature.

Sixteen codes either side of the neutral code cover about 4.1 sigma of the
untrimmed offset (2.60 mV sigma at the output in the trim sweep). The
project's search, ``scripts/trim_search.py``, follows these steps in ngspice.
In the trim sweep (100 mismatch samples at tt, searched at 3.3 V and 27 C),
no sample was over 1.5 mV after trim at 2.7 V and -40 C or at 3.6 V and
125 C; the worst were 0.767 mV and 0.646 mV.

8. Noise
========

@@NOISE@@

9. Supply rejection during hold
===============================

@@PSRR@@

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
toward that level, which droops at its rate.

The parameters are taken at each corner by the model bench
(``scripts/model_bench.py``) from simulations of the transistors, as listed
in the following table.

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

@@MODEL@@

11. Layout
==========

The buffer core is drawn by ``layout/buffer.tcl`` in Magic from the kit's
device generators and built by ``make layout``. It covers 36 710 um2. The
input pair and the trim replica are common-centroid cross-quads with
dummies, the mirrors and self-cascode pairs are interdigitated with dummies,
and substrate and well ties lie within 20 um of every N+ area.

.. image:: plots/buffer_layout.png
