# Benches and their CI time

signoff runs every bench of `signoff/reference.toml` on the extracted netlists, once for each condition of the rows that read it, and each planted fault once more on a patched copy. CI must end within 60 minutes on a machine of two cores as well as on eight, so the plan holds the reference's spec check, faults included, to 85 CPU-minutes and the comparator's to 25 (plan, section "CI time"). The benches of the op-amp and the mirror must leave room for the reference's own, which will need about 35 CPU-minutes, so they are held to 60 together.

A run's time below is the last write of its `run.log` less the write of its `run.sp`, summed over the run folders of one signoff run (`spec/BENCH/CONDITION/` and `faults/NAME/run/spec/BENCH/CONDITION/`). That is wall time a run, taken while other runs shared the machine, so it reads somewhat above the CPU time that the runs would take alone.

## Today's benches

The figures come from `signoff run signoff/reference.toml -j 8` on commit f0f4283 (2026-12-26). Its spec check took 292 s and its faults 845 s of wall time on eight cores.

| Bench | Rows | Conditions | Runs | Minutes |
|---|---|---|---|---|
| `mirror` | mirror_gate, mirror_out_a_error to mirror_out_e_error, mirror_rout; mirror_ab_mismatch | every corner; 40 mismatch samples at tt | 47 | 0.21 |
| `opamp_loop` | opamp_phase_margin, opamp_loop_gain, opamp_gate, opamp_tail, opamp_pair, opamp_offset, opamp_vref_op_loop | every corner at -40, 27 and 125 °C and 1.4, 1.8 and 1.95 V | 63 | 2.59 |
| `opamp_mismatch` | opamp_offset_sigma, opamp_vref_op_mismatch | 40 mismatch samples at tt | 40 | 0.47 |
| `opamp_line` | opamp_line_regulation, opamp_line_balance, opamp_vref_op_line | every corner at -40, 27 and 125 °C, each at the corner's own supply | 21 | 2.75 |
| `opamp_start` | opamp_settling, opamp_op_agreement, opamp_vref_op, startup_fire, startup_idd, startup_idd_tt, startup_leak; opamp_settling_corner; the stretch row opamp_settling_1v2 | the 63 conditions of the loop bench; each corner's own supply and temperature; every corner at -40, 27 and 125 °C and 1.2 V | 91 | 8.74 |
| `opamp_card` | opamp_settling_card, opamp_phase_margin_card, opamp_vref_op_card | every corner at -40 and 125 °C and 1.4, 1.8 and 1.95 V | 42 | 5.23 |
| `startup_loop` | startup_crossings_down, startup_crossings_up | every corner at -40, 27 and 125 °C | 21 | 5.43 |
| `startup` (the block) | settling; settling_supplies, vref_op, startup_balance | each corner's own supply and temperature; the 63 conditions | 70 | 7.30 |
| `current` (the block) | supply_current; supply_current_corners, current_vref_moved | every corner at 1.8 V and 27 °C; every corner's own supply at -40, 27 and 125 °C | 28 | 0.38 |
| `temp` (the block) | tc; temp_balance | each corner's own supply, 12 temperatures from -40 to 125 °C in every run | 7 | 1.44 |
| `supply` (the block) | vref_supply, line_regulation, supply_balance; the stretch row vref_1v2 | every corner at -40, 27 and 125 °C, 13 supplies from 1.2 to 1.95 V in every run | 21 | 3.35 |
| Benches | | | 451 | 37.89 |

| Fault | Judged by | Runs | Minutes |
|---|---|---|---|
| `pnp_off_centre`, `guard_ring_deleted` | `make check-geometry` | none | |
| `resistor_segment_dropped` | `make check-resistors` | none | |
| `opamp_inputs_shorted` | LVS of `dt_opamp` | none | |
| `startup_disabled` | row opamp_settling_corner, seven conditions | 7 | 1.08 |
| `startup_disabled_block` | row settling of the block, seven conditions | 7 | 1.18 |
| `pnp_ratio_one` | row tc of the block, seven conditions | 7 | 25.69 |

The benches and faults come to 65.9 minutes against the 85 that the reference's spec check may take. The op-amp's and the mirror's share is 26.5 minutes, within the 60 set for them, and the block's four benches and its two faults take 39.3, more than the 35 that the plan expected, because of one fault. Under `pnp_ratio_one` the block can't balance at any temperature, so every one of its 84 points falls back to the 300 µs transient, and a run takes 220 s. signoff ran that fault's seven runs two at a time, so it alone took about 13 minutes of wall time on eight cores, and it will take as long on two. The cold starts at 1.2 V of the stretch row opamp_settling_1v2 cost 2.7 minutes in the signoff run of commit efc594f (21 runs at 7.8 s), where six of the runs took their operating point from the transient fallback.

## How the time was brought down

On project main a89cd2f the benches of the op-amp and the mirror and the fault `startup_disabled` took 229 minutes. Almost all of it was the 300 µs transient operating point that every analysis took, 15 to 20 s each. With the start-up drawn the block has no state without current, so every bench takes a plain `op` (see the op-amp's document, section "The loop around the core"), and the cold-start bench holds that point against the end of its cold start. The loop bench no longer runs the AC sweep for the PSRR at 1 kHz, which no row reads. The loop-break bench sweeps in coarse steps of at most 100 mV and again at a fifth of that step inside every coarse step where the sign changes (see the start-up's document). The fault `startup_disabled` is judged on the settling row of seven conditions rather than on the row of 63.

A change that adds runs updates this page from a signoff run of its own.
