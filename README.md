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
      10 pF                   vcm ── inp┘  (OTA, A_UPPER, A_LOWER,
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
| vcm | analog in | VDD/2 reference, decoupled inside by 10 pF |
| iref | current in | 10 uA sunk into the pin, flat over temperature |
| clk | digital in | 1 MHz, high = track, low = hold |
| trim4..trim0 | digital in | trim code, 16 = no correction |
| vdd, vss | supply | 2.7 V to 3.6 V |

## 3. Results

The table below lists every row of the specification and of the project's
configuration with its worst figure over the corners and samples of the
last whole sign-off run (RUN_NAME). Every figure comes from the schematic
with estimated wire loads: no block is drawn yet, so none is extracted, and
the real-number model does not exist yet. Rows that are not met stand in
`signoff/pending`.

RESULTS_TABLE

The hold-loop and booster figures of the stability bench at each corner
are kept in the design review document, table 2, together with the CPU
time of each bench.

## 4. Sign-off and tests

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
