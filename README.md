# dolhold

dolhold is a trimmed sample-and-hold hard macro in IHP SG13G2 for the input
stage of a 12-bit SAR converter in a general-purpose microcontroller. It
samples a single-ended input once per 1 MHz clock onto a 2 pF cap_cmim with
bottom-plate sampling and holds it in a flip-around configuration, buffered
by a current-mirror OTA whose output cascodes are double gain-boosted. The
mirror devices under the cascodes run in triode, so the gain holds to within
0.2 V of either rail. A 5-bit current trim, set by pins, nulls the mid-scale
error once at 3.3 V and 27 C. Every device is sg13_hv on one 2.7 V to 3.6 V
supply.

## 1. Block diagram

The macro is built from four leaf cells, each a hand-written SPICE
subcircuit in `cells/`.

```
            phi1 (bootstrapped)        phi2
  vin ──500Ω── S1 ──┬── bot ──────────── S3 ──────┬──────── vout ── 2 pF DAC
                    │                              │
                   Cs 2 pF                         │   S4 (phi1) ── divider
                    │                              │
  vcm ──┬── S2/S5 ─ x ───────────── inn ┐          │
        │   (phi1e, phi1r)              │ buffer ──┘
     11.6 pF                  vcm ── inp┘  (OTA, A_UPPER, A_LOWER,
                                            bias, trim_dac)
  clk ── clockgen ── phi1, phi1e, phi1r, phi2 and complements
```

| Cell | Contents |
|---|---|
| buffer | ota, booster_upper, booster_lower, bias and trim_dac |
| switch_boot | bootstrapped NMOS input switch S1 with its charge pump |
| hold | Cs, S2 with dummies, clamp S5, S3, S4 with its divider, VCM decoupling |
| clockgen | non-overlapping phases, the early phase phi1e and the clamp pulse phi1r |
| dolhold | the macro, wiring the four cells |

## 2. Pins

The pins are listed in the table below. Digital inputs switch between VSS
and VDD.

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | signal, 0.2 V to VDD - 0.2 V, from a 500 ohm source |
| vout | analog out | held output into the 2 pF DAC load |
| vcm | analog in | VDD/2 reference, decoupled inside by 11.6 pF (10.5 pF at the low-capacitance corner) |
| iref | current in | 10 uA sunk into the pin, flat over temperature |
| clk | digital in | 1 MHz, high = track, low = hold |
| trim4..trim0 | digital in | trim code, 16 = no correction |
| vdd, vss | supply | 2.7 V to 3.6 V |

## 3. Results

The table below lists every row of the specification and of the project's
configuration with its worst figure over the corners and samples of the
last whole sign-off run (the clean-clone sign-off run of commit caa2c46 on 25 December 2026). Every figure comes from the schematic
with estimated wire loads: no block is drawn yet, so none is extracted, and
the real-number model does not exist yet. Rows that are not met stand in
`signoff/pending`.

| Row | Bench | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | function | at most 10 mV | 1.119 mV | tt | schematic | met |
| function | function | at most 10 mV | 3.696 mV | ff_hot | schematic | met |
| stability | stability | at least 60 deg | 60.5 deg | ss_cold | schematic | met |
| booster_stability | stability | at least 45 deg | 46.5 deg | ff_cold | schematic | met |
| settling | settle | at most 0.5 mV | 0.360 mV | ff_hot | schematic (to be extracted) | met on the schematic |
| sfdr | sfdr | at least 70 dB | 88.2 dB | tt | schematic | met |
| midscale_trimmed | trim | at most 1.5 mV | 4.69 mV | ff_cold, sample 3 | schematic (to be extracted) | missed in 10 of 30 runs, pending |
| midscale_untrimmed (stretch) | trim | none | 10.88 mV | tt to ff_hot, 30 runs | schematic | printed |
| ota_gain_edge | ota | at least 66 dB | 72.3 dB | ff_hot | schematic (to be extracted) | met on the schematic |
| ota_gain_mid (stretch) | ota | at least 100 dB | 104.0 dB | ff_hot | schematic (to be extracted) | met on the schematic |
| droop | droop | at most 0.5 mV | 0.109 mV | ff_hot | schematic | met |
| supply_current | supply | at most 350 uA | 209.9 uA | tt | schematic | met |
| model_agreement | model | at most 0.3 mV | none | | no model yet | pending |
| sfdr_model (stretch) | model | at least 74 dB | none | | no model yet | pending |
| clock_gap (own) | function | at least 2 ns | 2.90 ns | ff_cold | schematic | met |
| switch_stress (own) | stress | at most 3.6 V | 6.56 V | ff_cold | schematic | missed at every corner, pending |
| top_plate_excursion (own) | stress | at most 0.1 V | 0 V | every corner | schematic | met |

The figures of the rows that the specification sets on an extracted
layout (settling, midscale_trimmed, ota_gain_edge, ota_gain_mid) are
schematic figures here, since the buffer core is not drawn yet. Other
figures printed by the same run, for reference: the function bench's
reset_margin_ns (end of phi1r before the fall of phi1e) is 362 ns at
ss_hot and at least that elsewhere, and the settle bench's case with the input
moving fast at the sampling instant gives at most 0.171 mV (ff_hot).

The hold-loop and booster figures of the stability bench at each corner
are kept in the design review document, table 2, together with the CPU
time of each bench.

The spectrum of the 64 held samples and the three loop gains at mid-scale
output, both at tt from the same run, are shown below (generated by
`make plots` with `scripts/plot_results.py`).

![spectrum of the held samples](doc/plots/sfdr_spectrum.png)

![hold-loop and booster loop gains](doc/plots/loop_gain.png)

## 4. Operation

In track (clk high) the bootstrapped switch S1 drives the bottom plate of
Cs to vin while S2 holds the top plate x at vcm, and S4 parks vout on an
internal divider of about 40 uA so that the open-loop buffer cannot drag it
away. The clamp S5 holds x at vcm for the first 100 ns of track, while S1
lifts the bottom plate, and opens about 390 ns before sampling. At the
falling clock edge S2 opens first (phi1e), which is the sampling instant,
then S1 and S4 (phi1). After a gap of at least 2.9 ns S3 (phi2) closes the
bottom plate onto vout, and the buffer drives vout to the sampled input.
The held value is read 400 ns after the falling clock edge at the pin.

The buffer mirrors its input-pair currents (12 uA a side) into one output
branch with a ratio of two. The mirror devices under the output cascodes
run in triode at about 0.09 V, set by self-cascode references, and the
boosters force each triode drain to its reference. Between each boosted
cascode and the output sits a splitting device with a fixed gate, because
impact ionisation in a cascode holding 3 V bypasses the boosting. The trim
DAC sinks 0 to 31 units from one mirror node against a fixed 16 units on
the other; one unit comes from a quarter-size replica of the input pair
driven by IREF across an rppd resistor.

## 5. Verification

Each bench is a plain ngspice deck in `benches/` or a command in
`scripts/`, listed in the following table. Benches drive vin through
500 ohm, load vout with 2 pF, feed vcm as VDD/2 through 1 kohm, the clock
through 100 ohm with 2 ns edges and the trim pins through 1 kohm, and take
IREF from a separate bench supply.

| Bench | Measures | Rows |
|---|---|---|
| function | supply ramp, eight levels in scrambled order, phase gaps, end of phi1r before sampling | function_typical, function, clock_gap |
| stability | double-injection loop gain of the hold loop and of each booster loop at three output levels (post script `scripts/loop_gain.py`) | stability, booster_stability |
| settle | rising and falling full-scale steps, and a sine moving fast at the sampling instant, into a lengthened hold | settling |
| sfdr | 64 held samples of a coherent full-scale sine (post script `scripts/spectrum.py`) | sfdr |
| trim | command `scripts/trim_search.py`: two-code fit at 3.3 V and 27 C, then the corner's supply and temperature in the same ngspice process | midscale_trimmed, midscale_untrimmed |
| ota | buffer in a DC servo at 0.2 V, VDD/2 and VDD - 0.2 V | ota_gain_edge, ota_gain_mid |
| droop | lengthened holds at three levels | droop |
| supply | mean VDD current over 16 clocked cycles with a full-scale sine | supply_current |
| stress | whole macro over a full-scale sine, alternating full-scale samples and vin at 0 and VDD; largest voltage between any two terminals of the switch and hold devices | switch_stress |

The transient benches of the whole macro start with every node at zero and
the supply on, and spend their first cycles as warm-up; the function and
stress benches ramp the supply instead. The design review findings and the
run that covers each are kept in `doc/design_review.rst`, and the design
failures met so far in `doc/failures.rst`.

## 6. Open items

Everything not yet built or not yet met is listed in `signoff/pending`,
which CI prints: the real-number model and its rows, the drawn and
extracted buffer core with its own rule script, the planted faults, the
100-sample trim sweep, the runs at the crossings, the mid-scale error
after trim (the buffer's offset spread exceeds the trim range), and the
switch stress row (the boosted gate of S1 sits up to 6.56 V above its
grounded bulk). A fully differential version is later work.

## 7. Sign-off and tests

The project needs the `signoff` command, which runs the benches at every
corner and holds each figure to the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which CI prints.

Two commands do the set-up and the work on a fresh machine with ngspice,
the IHP SG13G2 kit under `PDK_ROOT` and `signoff` installed:

| Command | Does |
|---|---|
| `make` | installs the Python packages of `requirements.txt`, then runs `signoff run` on every configuration in `signoff/` |
| `make test` | installs the same packages, then runs the tests of the project's own measurements (pytest) |

`.ci/run` checks the tools, prints the pending list, runs `make test` and
then `make`. While designing, one bench
at one corner runs with `make sim BENCH=function CORNER=tt`.
