# dolhold

dolhold is a trimmed sample-and-hold hard macro in IHP SG13G2 for the input
stage of a 12-bit SAR converter in a general-purpose microcontroller. It
samples a single-ended input once per 1 MHz clock onto a 2 pF cap_cmim with
bottom-plate sampling and holds it in a flip-around configuration, buffered
by a current-mirror OTA whose output cascodes are double gain-boosted. The
mirror devices under the cascodes run in triode, so the gain holds to within
0.2 V of either rail. The OTA's inputs and the top plate's reset level sit
at an internal level VR about 0.45 V below VCM, where the input pair keeps
its headroom at 2.7 V. A 5-bit current trim, set by pins, nulls the mid-scale
error once at 3.3 V and 27 C. Every device is sg13_hv on one 2.7 V to 3.6 V
supply. A real-number model in SystemVerilog, whose parameters come from
simulations of the transistors at each corner, runs the records that are
too long for transistor-level simulation. The datasheet is
`doc/datasheet.rst`.

## 1. Block diagram

The macro is built from four leaf cells, each a hand-written SPICE
subcircuit in `cells/`.

```
            phi1 (bootstrapped)        phi2
  vin ──500Ω── S1 ──┬── bot ──────────── S3 ──────┬──────── vout ── 2 pF DAC
                    │                              │
                   Cs 2 pF                         │   S4 (phi1) ── park divider
                    │                              │
  vcm ──┬─ S5 (phi1r) ─ x ──────────── inn ┐       │
        │               │                  │ buffer┘
     11.6 pF        S2 (phi1e)             │ (OTA, A_UPPER, A_LOWER,
                        │                  │  bias, trim_dac)
  vcm ── VR follower ── vr ─────────── inp ┘
  clk ── clockgen ── phi1, phi1e, phi1r, phi2, gap phases and complements
```

| Cell | Contents |
|---|---|
| buffer | ota, booster_upper, booster_lower, bias, trim_dac and vr_follower |
| switch_boot | bootstrapped NMOS input switch S1 with its charge pump |
| hold | Cs, S2 with dummies, clamp S5, S3, S4 with its divider, VCM decoupling |
| clockgen | non-overlapping phases, the early phase phi1e (after phi1r), the clamp pulse phi1r and the gap phases of the bottom-plate clamps |
| dolhold | the macro, wiring the four cells |

## 2. Pins

The pins are listed in the table below. Digital inputs switch between VSS
and VDD.

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | signal, 0.2 V to VDD - 0.2 V, from a 500 ohm source |
| vout | analog out | held output into the 2 pF DAC load |
| vcm | analog in | VDD/2 reference, decoupled inside by 11.6 pF (10.5 pF at the low-capacitance corner); the VR follower's drop draws 10 uA from it. It must stay quiet from the sampling instant to the read instant, because the held output follows vcm in hold. A vcm derived from VDD therefore passes a supply step in hold to vout. |
| iref | current in | 10 uA sunk into the pin, flat over temperature |
| clk | digital in | 1 MHz, high = track, low = hold |
| trim4..trim0 | digital in | trim code, 16 = no correction |
| vdd, vss | supply | 2.7 V to 3.6 V |

## 3. Results

The table below lists every row of the specification and of the project's
configurations with its worst figure over the corners and samples. The
figures come from the clean-clone CI run of commit 0aee931 on 26 December
2026 (`.ci/run` with an empty HOME, both configurations whole, faults
included); later commits change documents only. The buffer core is drawn
and extracted (capacitance only), with the VR follower; the switch, hold
and clock cells are schematics with estimated wire loads, so signoff
labels the rows "on the schematic". Rows that are not met stand in
`signoff/pending`. The datasheet (`doc/datasheet.rst`, section 5) gives the
same rows with their conditions.

| Row | Bench | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | function | at most 10 mV | 0.150 mV | tt | extracted core | met |
| function | function | at most 10 mV | 0.226 mV | ff_hot | extracted core | met |
| stability | stability | at least 60 deg | 60.8 deg | ss_cold | extracted core | met (aim 63 deg not reached) |
| booster_stability | stability | at least 45 deg | 46.3 deg | ff_cold | extracted core | met (aim 50 deg not reached) |
| follower_stability (own) | stability | at least 60 deg | 79.8 deg | ff_hot | extracted core, hold state | met |
| settling | settle | at most 0.5 mV | 0.065 mV (falling step) | ff_hot; 0.006 mV or less elsewhere | extracted core | met (aim 0.25 mV reached) |
| sfdr | sfdr | at least 70 dB | 84.4 dB | tt | extracted core | met |
| midscale_trimmed | trim | at most 1.5 mV | 0.545 mV | ff_hot, sample 5 | extracted core | met in 30 of 30 runs at five corners |
| midscale_untrimmed (stretch) | trim | none | 6.63 mV | largest of 30 runs | extracted core | printed |
| ota_gain_edge | ota | at least 66 dB | 80.8 dB | ff_hot | extracted core | met (also in signoff/buffer.toml) |
| ota_gain_mid (stretch) | ota | at least 100 dB | 110.9 dB at ff_hot; -62.6 dB at ss_cold | ss_cold | extracted core | the ss_cold figure is void: that AC run's operating point fell back to a transient run |
| droop | droop | at most 0.5 mV | 0.012 mV | ff_hot | extracted core | met |
| supply_current | supply | at most 350 uA | 271.3 uA | tt | extracted core | met |
| model_agreement | model | at most 0.3 mV | 0.059 mV | ff_hot | model against extracted core | met |
| sfdr_model (stretch) | model | at least 74 dB | 99.1 dB | ff_hot | model | met |
| trim_step (own) | model | 0.45 to 1.0 mV | 0.530 to 0.687 mV | ff_cold, ss_hot | extracted core | met |
| trim_step_typical (own) | model | 0.45 to 1.0 mV | 0.600 mV | tt | extracted core | met |
| clock_gap (own) | function | at least 2 ns | 2.84 ns | ff_cold | schematic clock cell | met |
| supply_step_change (own) | supply_step | at most 0.1 mV | 0.026 mV | tt | extracted core | met |
| noise (own, an estimate) | noise | at most 120 uV | 173 to 244 uV | ss_cold, ff_hot | extracted core | missed, pending after three attempts; no operating point at ff_cold |
| switch_stress (own) | stress | at most 3.6 V | 3.803 V | ff_cold; 3.777 V at ff_hot | schematic switch and hold | missed at ff_cold and ff_hot, pending |
| top_plate_excursion (own) | stress | at most 0.1 V | 0 V | every corner | schematic switch and hold | met |
| well_forward (own) | stress | at most 0.3 V | 0.369 V | ff_cold; 0.342 V at tt | schematic switch | missed at ff_cold and tt during the supply ramp, pending |
| DRC, LVS, extraction (buffer) | signoff/buffer.toml | zero errors, match | 0 errors, 119 devices and 13 ports match | | drawn core | met |
| layout fault (buffer) | signoff/buffer.toml | caught by DRC | caught | | drawn core | met |
| circuit faults (dolhold) | signoff/dolhold.toml | each fails its row | both caught | trim_step_typical, ota_gain_edge | extracted core | met |
| lu_b and four wide-metal spacing rows (own, buffer) | layout_rules | 0 violations | 0 in each | | drawn core | met by `make layout-rules`; signoff cannot judge the rows (tool row in pending) |

The settle bench also printed the residual's slope at the read instant
(at most 0.0021 mV/ns, ff_hot, against the plan's aim of 0.01), the slew
rates (7.1 to 9.4 V/us rising, 9.0 to 9.7 V/us falling, against an aim of
10) and the moving-input case at the steepest point of a full-scale sine
(at most 0.014 mV). The function bench's VR deviation at the sampling
instants is at most 6 uV, the time from the fall of phi1r to the rise of
S2's phase 2.87 ns (ff_cold) to 5.47 ns (ss_hot), and reset_margin_ns
362 ns or more. The largest span at the 2.7 V corners on the stress bench
is 2.835 V. The extracted buffer's wiring comes to 2008 fF in all
(signoff/buffer.toml).

The project's row trim_step bounds the held offset per trim code. At
least 0.45 mV lets 16 codes cover 3.6 sigma of the 2 mV offset spread that
the plan budgets at the output, and at most 1.0 mV keeps half a code within
a third of the 1.5 mV limit.

The hold-loop, booster and follower figures of the stability bench at
each corner, the CPU time of each bench, the offset breakdown by device
group, the drift split and the runs at the crossings are kept in the
design review document (`doc/design_review.rst`).

### 3.1 Trim sweep

`make trim-sweep` searches the trim code of 100 mismatch samples on the tt
process at 3.3 V and 27 C and measures each at 2.7 V and -40 C and at
3.6 V and 125 C in the same ngspice run. With VR it ran at commit 367b1fd
(the circuit of commit 0aee931, extracted buffer core, two clock cycles a
code as in CI, about 65 minutes on seven workers). The table gives the
result beside the two full sweeps of the circuit before VR (commit a6cb666,
and commit fa29103, before the trim replica's mirror was enlarged; design
failure 27 gives its cause).

| Figure | Commit 367b1fd (VR) | Commit a6cb666 | Commit fa29103 |
|---|---|---|---|
| samples over 1.5 mV after trim, 2.7 V and -40 C | 0 of 100 | 0 of 100 | 0 of 100 |
| samples over 1.5 mV after trim, 3.6 V and 125 C | 0 of 100 | 0 of 100 | 0 of 100 |
| worst after trim, 2.7 V and -40 C | 0.558 mV (sample 26) | 0.767 mV (sample 9) | 0.826 mV (sample 46) |
| worst after trim, 3.6 V and 125 C | 0.754 mV (sample 48) | 0.646 mV (sample 78) | 0.975 mV (sample 34) |
| samples over 0.5 mV after trim (cold / hot) | 2 / 6 | 11 / 11 | not counted |
| untrimmed error over 1.5 mV (cold / hot) | 60 / 63 of 100 | 58 / 64 of 100 | 56 / 59 of 100 |
| worst untrimmed error (cold / hot) | 6.90 / 7.22 mV | 6.33 / 7.09 mV | 7.60 / 8.21 mV |
| codes found | 3 to 27 (sigma 5.1 codes) | 6 to 24 (sigma 3.9 codes) | 0 to 28 (sample 34 at the end of the range) |
| trim step at the output, fitted between codes 8 and 24 | 0.528 to 0.684 mV (mean 0.597, sigma 5.1 %) | 0.577 to 0.762 mV (mean 0.666, sigma 5.3 %) | 0.336 to 0.954 mV (mean 0.648, sigma 19 %) |
| offset at the output at code 16, sigma | 2.97 mV | 2.60 mV | 2.81 mV |
| 16 codes at the mean step, in sigma | 3.2 | 4.1 | 3.7 |
| CPU time a sample | 118 to 345 s (mean 198 s) | 122 to 305 s (mean 203 s) | 118 to 295 s |
| transients repeated at reltol 1e-5 after 'timestep too small' | 2 in 2 samples | 13 in 13 samples | 9 in 9 samples |

No sample failed. The offset sigma at the output is that of the fitted
lines' zero crossings times their slopes. With VR it is 2.97 mV, half
again the plan's 2 mV (design review document, table 4), so 16 codes cover
3.2 sigma on each side of code 16 and the worst sample needed code 3.

### 3.2 Layout of the buffer core

The core is drawn by `layout/buffer.tcl` in Magic from the kit's device
generators and built by `make layout`; its GDS is never committed.
It covers 60 692 um2 (buffer.area_um2 of signoff/buffer.toml in the CI
run of commit 0aee931), against 36 710 um2 given before the VR follower;
the follower's rows and its three MIM plates, the trim DAC's 1 um fingers
in rows of their own, the booster clamps and seven more trunks take the
rest. The input pair and the trim replica are
common-centroid cross-quads with dummies, the sinks a cross-quad, the
mirrors and self-cascode pairs interdigitated with dummies, the triode
devices beside their references, and substrate and well ties lie within
20 um of every N+ area. In the clean-clone CI run of commit 0aee931 the kit's DRC deck
reported no error, LVS matched `cells/buffer.spice`, and the project's rule
script found no LU.b or wide-metal spacing violation. The wiring
capacitance of the extracted high-impedance nodes (`scripts/net_capacitance.py`
on the extracted netlist of commit a6cb666, before the VR follower; not
measured again) is 36.6 fF on a, 37.3 fF on b,
37.3 fF on gn, 35.7 fF on gp, 29.0 to 37.4 fF on v1n, v2n, v1p and v2p,
101.8 fF on the tail, 161 fF on the sink gate and 112 fF on pbias.

The picture outlines and names each block and carries a 20 um scale bar
(`make layout-plot`, commit d9771b3, the layout of commit 0aee931).

![buffer core layout](doc/plots/buffer_layout.png)

The spectrum of the 64 held samples and the three loop gains at mid-scale
output, both at tt, are shown below (generated with
`scripts/plot_results.py` from the clean-clone CI run of commit 0aee931,
extracted buffer core).

![spectrum of the held samples](doc/plots/sfdr_spectrum.png)

![hold-loop, booster and follower loop gains](doc/plots/loop_gain.png)

### 3.3 Real-number model

`model/dolhold.sv` is a real-number model of the macro in SystemVerilog for
Icarus Verilog. The model bench (`scripts/model_bench.py`, a command bench
of `signoff/dolhold.toml`) takes its parameters at each corner from the
buffer in a DC servo and one transient of the whole macro on the extracted
core, writes them to `model.params` in the run folder, runs the model in
Icarus and prints the model against the transistors on the held error at
three levels (model_agreement) and the model's 64-sample SFDR (sfdr_model).
`make model-records` runs the 1024-sample SFDR and the held error over 4096
levels on the model at every corner. The datasheet (section 10) gives the
parameters, the agreement and the long records; `scripts/model_run.py` runs
the model's own testbench from the command line.

## 4. Operation

In track (clk high) the bootstrapped switch S1 drives the bottom plate of
Cs to vin while S2 holds the top plate x at vr, an internal level about
0.45 V below vcm, and S4 parks vout on an internal divider at two thirds of
VDD (about 40 uA) so that the open-loop buffer cannot drag it away. S1 sits
in the kit's isolated p-well (isolbox): a cross-coupled pair takes the well
to the lower of S1's two terminals in track, and the well returns to vss in
hold, so the boosted gate never stands a supply plus the input above its
bulk. The clamp S5, an NMOS alone, holds x at vcm for the first 100 ns of
track, while S1 lifts the bottom plate, and opens about 390 ns before
sampling. S2 closes only a few ns after S5 has opened, so vcm and vr are
never joined. At the falling clock edge S2 opens first (phi1e), which is the
sampling instant, then S1 and S4 (phi1). After a gap S3 (phi2) closes the
bottom plate onto vout, and the buffer drives vout to the sampled input. In
the gaps a clamp pulls the bottom plate toward the park level, a weak NMOS
at the start of hold and a PMOS at the start of track, before S5 lifts x
from vr to vcm. The held value is read
400 ns after the falling clock edge at the pin.

VR is made inside the buffer. A 45 kohm rppd drop carries 10 uA from
vcm, a level diode stands one gate-source voltage above its lower end, and
a PMOS switch copies that level onto the follower's gate during phi1r
only; a 1.6 pF capacitor to vcm keeps it until the next track. VR is
therefore the same at the sampling and the read instant whatever noise the
drop makes, and comes up within the first track after power-up. The
follower is a folded flipped-voltage follower (20 uA follower, 30 uA
current source, a PMOS cascode on ncas folding into a wide shunt), about
50 ohm at 453 kHz (measured with a 25 uA source and a 5 uA fold sink, before
they were raised to 30 and 10 uA), which takes the kick of X moving from vcm to VR when S2
closes and the input's Cs dVIN/dt until the sampling instant. It draws
35 uA from VDD.

The buffer's PMOS input pair runs at 24 uA a side from a 48 uA tail. Long
fixed sinks take 18 uA of each side, so the triode mirrors carry 6 uA and
their current errors reach the input through the pair's full gm; starve
clamps hold a mirror node near 0.65 V while the pair steers its whole tail
to the other side. The mirrors copy one to one into the output branch. The
mirror devices under the output cascodes run in triode at about 0.1 V, set
by self-cascode references of the same finger width, and the boosters force
each triode drain to its reference. While the output slews, a clamp at each
booster's output, set by a replica of its cascode's gate-source voltage,
keeps the booster within 0.22 to 0.38 V of its level, so that the starved
side recovers sooner. Between each boosted cascode and the
output sits a splitting device with a fixed gate, because impact ionisation
in a cascode holding 3 V bypasses the boosting. The trim DAC sinks 0 to 31
units from one mirror node against a fixed 16 units on the other; one unit
comes from a quarter-size replica of the input pair driven by IREF across
an rppd resistor, so that a code is a fixed input voltage over
temperature (0.53 to 0.69 mV a code at the output from the model bench at
five corners, section 3).

## 5. Verification

Each bench is a plain ngspice deck in `benches/` or a command in
`scripts/`, listed in the following table. Benches drive vin through
500 ohm, load vout with 2 pF, feed vcm as VDD/2 through 1 kohm, the clock
through 100 ohm with 2 ns edges and the trim pins through 1 kohm, and take
IREF from a separate bench supply.

| Bench | Measures | Rows |
|---|---|---|
| function | supply ramp, eight levels in scrambled order, phase gaps, end of phi1r before sampling, time from the fall of phi1r to the rise of S2's phase, VR before each sampling instant against its level at the end of that hold | function_typical, function, clock_gap |
| stability | double-injection loop gain of the hold loop and of each booster loop at three output levels, and of the VR follower's loop at mid-scale (post script `scripts/loop_gain.py`) | stability, booster_stability, follower_stability |
| settle | rising and falling full-scale steps from the park level, and a sine at its steepest at the sampling instant, into a lengthened hold; the residual's slope at the read instant, the slew rates (20 % to 80 %) and VR's move between the read instants beside the error | settling |
| sfdr | 64 held samples of a coherent full-scale sine (post script `scripts/spectrum.py`) | sfdr |
| trim | command `scripts/trim_search.py`: two-code fit at 3.3 V and 27 C, then the corner's supply and temperature in the same ngspice process | midscale_trimmed, midscale_untrimmed |
| ota | buffer in a DC servo at 0.2 V, VDD/2 and VDD - 0.2 V | ota_gain_edge, ota_gain_mid |
| droop | lengthened holds at three levels | droop |
| supply | mean VDD current over 16 clocked cycles with a full-scale sine | supply_current |
| stress | whole macro over a full-scale sine, alternating full-scale samples and vin at 0 and VDD; largest voltage between any two terminals of every switch_boot and hold device (bulk pairs included, devices found in the netlist), and the forward bias of each junction of the isolated wells (post script `scripts/device_stress.py`) | switch_stress, top_plate_excursion, well_forward |
| offset | command `scripts/offset_breakdown.py`: the buffer's input offset in the ota servo, and each device group's threshold and current factor moved by the kit's sigma (`make offset-breakdown`, schematic, outside CI) | none |
| model | command `scripts/model_bench.py`: the buffer in a DC servo at seven output levels and two trim codes, and one transient of the whole macro (offset at codes 8 and 24, top-plate step at the sampling instant, delays, two lengthened holds after steps from the park level, held errors at three levels with code 16) at reltol 1e-5; it writes the model's parameters, runs the model in Icarus, and prints the model against the transistors and the model's 64-sample SFDR | model_agreement, sfdr_model, trim_step |
| trim_sweep | the trim search over 100 mismatch samples at tt, measured at both ends of the range (`make trim-sweep`, outside CI) | none in CI |
| model records | `make model-records`: the model bench at every corner, then a 1024-sample coherent SFDR and the held error over 4096 levels on the model (outside CI; curves by `make model-plots`) | none |
| supply_step | two copies of the macro, one on a quiet supply and one whose supply steps by 10 mV 100 ns into each of three holds (0.2 V, VDD/2, VDD - 0.2 V) and back after the read; the difference of the held outputs at the read instant, and its peak after the step (post script `scripts/supply_step.py`) | supply_step_change |
| noise | kT/C of the top plate and .noise of the hold configuration, an estimate (post script `scripts/noise_estimate.py`; `make noise-breakdown` gives the share of each device group on the schematic) | noise |
| psrr | `make psrr`: held output against a supply step and ripple during hold, at three levels (outside CI) | none |
| trim temperature | `make trim-temperature`: six mismatch samples and the nominal circuit trimmed at 27 C, measured from -40 C to 125 C at 3.3 V (outside CI) | none |
| settling plot | `make settling-plot`: the settle bench at tt with its waveform kept (outside CI) | none |
| iref sensitivity | `make iref-sensitivity`: held mid-scale error at trim codes 0, 16 and 31 with IREF at 9.5 and 10.5 uA, at tt, ss_hot and ff_hot (outside CI) | none |

The transient benches of the whole macro start with every node at zero and
the supply on, and spend their first cycles as warm-up; the function and
stress benches ramp the supply, with every bench source following it.

Two planted circuit faults are [[fault]] entries of `signoff/dolhold.toml`,
each a patch that signoff applies to a copy, made alike in the schematic
and the layout script so that LVS still matches, and rebuilt with `make
layout`. `tests/faults/half_width_trim_units.patch` draws the trim DAC's
units at half width, which halves the offset per code, a parameter of the
model, and the trim_step row must catch it. `tests/faults/swapped_booster_inputs.patch`
exchanges the lower booster's inputs, and ota_gain_edge must catch it.

The macro has no synthesised logic (every gate switches at VDD on sg13_hv
devices, for which the kit has no standard cells), so no OpenROAD flow
applies.

The drawn core has a configuration of its own, `signoff/buffer.toml` (kind
analog): the kit's DRC deck, LVS against `cells/buffer.spice`, extraction
of capacitance only, the ota bench on the extracted core (ota_gain_edge on
the buffer alone), and one planted layout fault, a patch to the layout
script that drops the substrate ties beside the sink rows
(`tests/faults/dropped_ties.patch`), which the DRC must catch. The
project's own rule script `scripts/layout_rules.py` measures LU.b (every
part of an N+ area outside a well within 20 um of a substrate tie) and the
kit's wide-metal spacing rules on the built GDS with KLayout's Python
module. Its rows are in `signoff/buffer.toml`, but signoff cannot judge
them (see `signoff/pending`), so `make layout-rules` runs the script in CI
and fails on any violation. `make crossings` runs the shortest bench of
each block at the crossings of the specification's ranges, outside CI.

The design review findings and the run that covers each are kept in
`doc/design_review.rst`, and the design failures met so far in
`doc/failures.rst`.

## 6. Open items

Everything not yet built or not yet met is listed in `signoff/pending`,
which CI prints: the switch stress row (at 3.6 V some logic and signal
nodes of the switch overshoot a rail on their edges, which sets the span
of devices on the other rail), the well forward-bias row (during the
supply ramp only), the noise estimate (173 to 244 uV rms against 120 uV
after three recorded attempts), the boosters' recovery after slewing (now
bounded by a clamp, but back within 10 mV 43 to 89 ns after the output's
step against the plan's 40 ns), and the five layout rule rows that signoff
cannot judge (their stand-in `make layout-rules` gates CI). The switch
stress and well rows each have three or more recorded attempts (design
failures, entries 9 and 11 to 15). The plan's aims beside the met rows are
not all reached: the slew rates are 7.1 to 9.7 V/us against 10, and the
margins of the hold loop and the boosters stay below 63 and 50 degrees at
their worst corners (60.8 and 46.3). The whole CI run takes 234.7 CPU
minutes against its budget of 180 (design review document, table 3). The
ota bench has no guard of its own against an operating point that falls
back to a transient run; signoff notes such a fallback, and in the last
CI run it voided the stretch figure ota_gain_mid at ss_cold. A fully
differential version is later work.

## 7. Sign-off and tests

The project needs the `signoff` command, which runs the benches at every
corner and holds each figure to the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which CI prints.

Two commands do the set-up and the work on a fresh machine with ngspice,
Magic, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` and `signoff`
installed:

| Command | Does |
|---|---|
| `make` | installs the Python packages of `requirements.txt`, then runs `signoff run` on every configuration in `signoff/` |
| `make test` | installs the same packages, then runs the tests of the project's own measurements (pytest) |

`.ci/run` checks the tools, prints the pending list, runs `make test`,
`make layout-rules` and then `make`. The last whole run, the clean-clone
CI run of commit 0aee931 on this machine (8 cores, empty HOME), took 40.8
minutes of wall-clock time and 234.7 CPU minutes (user time of the whole
run), above the 180 CPU minutes budgeted for CI; the design review
document (table 3) splits it by bench. While designing, one bench
at one corner runs with `make sim BENCH=function CORNER=tt`.
