# Sizing of the reference

The core follows "Thermocompensation principles of low-voltage reference sources" (section "Operating principle and circuit of the stabilizer"). The op-amp holds Q1 (one PNP unit) and Q8 (eight units behind R2) at the same emitter voltage, so the difference of their VBEs lies across R2 and every mirror branch carries

    I_T = m · φT · ln(n) / R2,    φT = kT/q,  n = 8

Branch C drives I_T into R5 and gives the PTAT voltage Ur. Branch D drives I_T into a third unit, Q3, and gives Ud, a VBE. The divider R3 (from `vctat` to `vref`) and R4 (from `vref` to `vptat`) takes a weighted average of the two, and the weight w = R3/(R3+R4) sets the TC.

The sizing code is the module `sizing` of the library. `dipper fit` fits the kit's devices from ngspice and writes `sizing/fit.toml`, and `dipper size` reads that file, prints the report and writes `build/sizing/design_point.toml` and `build/sizing/report.txt` for the generators. `make` runs `dipper size`, and `make fit` runs the fit again.

## Equations

| Quantity | Equation | Where |
|---|---|---|
| PTAT current | I_T = m·φT·ln(n)/R2 | `equations::ptat_current` |
| its slope | dI_T/dT = (m·k·ln(n)·R2/q - m·k·T·ln(n)/q · dR2/dT)/R2² | `equations::ptat_current_slope` |
| VBE slope at constant current | dVBE/dT = -((E_G0 - VBE)/T + X·k/q), with E_G0 = 1.205 V and X = 3 in the paper | `equations::vbe_slope` |
| zero-TC weight of an unloaded divider | w = -dUd/dT / (dUr/dT - dUd/dT) | `equations::zero_tc_weight` |
| box-method TC | (max - min)/(mean × 165 °C) | `equations::box_tc_ppm` |

Note that the paper's general form of dI_T/dT carries an extra R2 in its second term, which leaves that term in V/K instead of A/K. We use the derivative of I_T itself, and a unit test compares it with a finite difference.

## Fitted constants

`dipper fit` runs one ngspice deck at the tt corner. It biases one sky130_fd_pr__pnp_05v5_W3p40L3p40 at each of six currents (the PTAT current at -40, 27 and 125 °C, which is 0.74, 0.95 and 1.26 µA, and an eighth of each for a Q8 unit), and one segment of each res_xhigh_po unit at 0.95 µA. It takes one operating point per 5 °C from -40 to 125 °C with `option temp` in a `foreach` loop, with `gmin=1e-15`, `reltol=1e-6`, one thread and a run folder of its own (`build/sizing/fit-run`).

VBE is fitted to the diode law at a fixed emitter current,

    VBE(T, I) = E_G + (V_0 - E_G)·T/T0 - X·φT·ln(T/T0) + m·φT·ln(I/I0),   T0 = 300.15 K, I0 = 0.95 µA

which is linear in its four constants and whose slope is exactly the paper's form with E_G and X in place of 1.205 V and 3. The fit is least squares. It fails when the points don't determine every constant (one current only, for example) or when it misses a point by more than 0.2 mV. The kit's model card gives EG = 1.125 V and XTI = 5 for the collector current. The fit describes VBE at a fixed emitter current, so its figures lie near the card's and well away from the paper's.

| Constant | Paper | Fitted (`dipper fit`, 2026-12-25) |
|---|---|---|
| E_G0 (V) | 1.205 | 1.1092 |
| X, the exponent of T in I_0 | 3 | 5.646 |
| ideality m | 1 | 1.0124 |
| dVBE/dT at 27 °C and 0.95 µA (mV/K) | -2.0135 | -1.9223 |
| VBE at 27 °C and 0.95 µA (V) | | 0.67824 |
| residual over 204 points, rms and worst (µV) | | 16.1 and 48.8 |

The resistor is fitted as R(T) = R·(1 + tc1·ΔT + tc2·ΔT²) about 27 °C. In ngspice the body of res_xhigh_po is a voltage-dependent source on which the card's tc1 and tc2 have no effect, so only the heads move with temperature. The silicon estimate takes tc1 and tc2 of the body from the kit's model card (`.model resbody` in `models_resistors.spice`). ngspice itself evaluates the card's expression at the corner, which gives tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² about tnom = 25 °C. The estimate applies them to the whole segment, heads included, which are under 1% of a segment at these widths.

| Segment | W x L (µm) | R at 27 °C, ngspice (Ω) | tc1 in ngspice (1/K) |
|---|---|---|---|
| core unit (R2 and R5) | 2.85 x 20 | 14 363.5 | -3.0e-6 |
| divider unit (R3 and R4) | 1.41 x 20 | 29 590.7 | -2.2e-6 |

## The two variants

Variant 1 is the block that we build. It is solved with ideal mirrors and the divider's loading. The divider current leaves branch D at `vctat` and joins branch C in R5, so Q3's current is solved at each temperature (Newton's method inside a bracket, with at most 100 steps), and `vptat` is no longer a pure PTAT voltage. With the divider at 3 to 6 times R5 the loading mixes between a seventh and a quarter of Ud into `vptat`, and the zero-TC weight rises from 0.520 for an ideal average to 0.606. R(T) is taken both ways, from ngspice and from the card, and the weight minimises the larger of the two box-method TCs over -40 to 125 °C.

Variant 2 takes Ur straight from a ground-referenced R2, as the paper's second circuit does. It can't be built here because the kit's PNP has its collector in the substrate, so R2 floats between two VBE nodes. We evaluate it with an ideal average of Ud (one unit at I_T) and I_T·R2. Its Ur is only about 54 mV at 27 °C, so the weight moves near 0.91 and the output falls to about 0.11 V.

| Figure (`dipper size`, 2026-12-25) | Variant 1, loaded divider | Variant 1, ideal average | Variant 2 |
|---|---|---|---|
| weight R3/(R3+R4) | 0.60577 | 0.52042 | 0.90940 |
| zero-TC weight at 27 °C from the slopes, paper's constants | | 0.53459 | 0.91398 |
| zero-TC weight at 27 °C from the slopes, fitted constants | | 0.52238 | 0.91004 |
| vref at 27 °C (V) | 0.5874 | 0.5874 | 0.1110 |
| TC with ngspice's R(T) (ppm/°C) | 36.42 | 35.85 | 35.85 |
| TC with the card's R(T) (ppm/°C) | 36.23 | 35.85 | 35.85 |

The slope weights hold at 27 °C only, so they differ from the minimax weights, which see the curvature over the whole range. With the paper's constants the slope weight comes out 0.0122 higher than with the fitted ones. The two TCs of an ideal average meet at the minimax weight, and variant 2 gives the same TC because its output is a scaled copy of the same curve.

## Design point

R2 is four core units and R5 is 37, so R5/R2 = 9.25. The divider is searched over every total from the smallest that reaches 3 x R5 (54 units) to twice that. For each total the loaded minimax weight is found, and the nearest count of R3 units is taken. The candidate whose weight lies nearest its target wins, the smaller divider on a tie, and the search fails when the best one misses by more than 0.0005.

| Resistor | Units | W x L (µm) | R at 27 °C (kΩ) |
|---|---|---|---|
| R2 | 4 | 2.85 x 20 | 57.45 |
| R3 | 63 | 1.41 x 20 | 1864.21 |
| R4 | 41 | 1.41 x 20 | 1213.22 |
| R5 | 37 | 2.85 x 20 | 531.45 |

| Figure (`dipper size`, 2026-12-25) | Value |
|---|---|
| unit current I_T at 27 °C | 0.9477 µA |
| weight, target and realised | 0.60580 and 0.60577 |
| vref at 27 °C | 0.5874 V |
| TC, ngspice's R(T) and the card's | 36.42 and 36.23 ppm/°C |
| output resistance R3 ‖ (R4 + R5) at 27 °C | 901 kΩ |

The output resistance matters for finding S4 of the design review. The datasheet must state it, and vref must be benched with the comparator's clocked load.

These figures come from ideal mirrors and an ideal op-amp. The block adds the op-amp's offset and finite gain and the mirrors' output resistance, which the plan's TC budget allows 10 ppm/°C for.

## Tests

| Test | Compares | Result (`cargo test --test sizing`, 2026-12-25) |
|---|---|---|
| `equations` unit tests | φT at 300.15 K, I_T for 57.45 kΩ and n = 8, the paper's slope at 0.68 V and 300 K, the weight of an unloaded divider, and the box-method TC with its maximum first and its minimum first, each with a hand calculation | pass |
| `fit` unit tests | a VBE fit that misses its worst point by 1.98e-4 and 2.02e-4 V, and a resistor fit that misses by 0.99e-4 and 1.01e-4 relative, each with that point first and last in the list | pass |
| `fit_again_matches_the_committed_file` | a fresh fit with `sizing/fit.toml`, within 1e-4 in m and E_G, 10 µV in V_0, 0.01 in X, 1e-5 relative in R and 1e-7/K in tc1 | pass |
| `fitted_slope_matches_a_finite_difference` | the fitted dVBE/dT at 27 °C with two ngspice operating points at 26 and 28 °C, within 1% | pass |
| `ptat_current_matches_the_ideal_core_within_five_percent` | I_T(T) with the study deck of the ideal-amplifier core at 34 temperatures | worst error 0.086% |
| `weight_and_tc_match_the_card_study` | TC at weight 0.519 with the card-TC study, within 5%, and the minimax weight with the study's grid, within 0.001 | 37.00 against 37.48 and 34.44 against 34.02 ppm/°C, weight 0.51929 against 0.519 |
| `weight` unit tests | a candidate 0.00049 and one 0.00051 from its target, two candidates with unequal errors in both orders, and a tie | pass |
| missing, garbled and incomplete inputs | a missing fit file, a garbled one, one with a constant left out and one with a zero resistance, a failing ngspice run, a kit folder without models, a fit with one current only, a fit that misses its points, a NaN point in the VBE or the resistor fit, and a box-method TC with no points or no span of temperature | each fails with a message |

The study decks are copies in `tests/fixtures/`, and the comparison with the ideal core is the sizing's side of the it_model row. The block's side comes with the `itrack` bench.
