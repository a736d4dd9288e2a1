# dipper-tiles

dipper-tiles is a Rust library of typed layout primitives for the SKY130 PDK, and a sub-bandgap voltage reference built from them. The reference is the current-mode circuit of "Thermocompensation principles of low-voltage reference sources" (section "Operating principle and circuit of the stabilizer"), ported to CMOS with the kit's vertical PNP, and gives about 0.59 V from a 1.4 V supply.

Every cell is described once, in Rust. A device enters a cell's device list only through the call that draws it, so the SPICE netlist and the GDS are written from one description and can't drift apart. LVS then checks that the drawing really forms the listed devices.

## Set-up

On a fresh machine two commands do everything:

```
make          # builds every view into build/
make test     # unit tests, then signoff run signoff/reference.toml
```

`make` runs `dipper build`, which writes `build/gds/CELL.gds` and `build/spice/CELL.spice` for every cell and prints how long it took. `dipper build --kit KIT --grid N --ratio N --out DIR` changes the kit and the PNP array's parameters. A kit that isn't on the machine or a parameter that can't be drawn is refused with a message, and nothing is written.

`make` then runs `dipper size`, which reads the committed fit `sizing/fit.toml`, prints the sizing report, and writes the design point into `build/sizing/`. `make fit` runs `dipper fit`, which fits the kit's PNP and resistor from ngspice and writes `sizing/fit.toml` again.

CI runs `.ci/run`, which installs the Debian packages it calls, runs `make test` and prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every layout and figure (DRC, LVS, extraction, benches) |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| Rust (cargo) | the library and the `dipper` program |
| ngspice | the sizing fit and the sizing tests, in batch mode with one thread |
| Python with klayout (`$PYTHON_EXE`) | the geometry check and its tests |

The project needs the machine's `signoff` command. Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. Until every row of the specification is met the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is still open.

GDS is written with the crate gds21 at 0.2.0. The newest version that crates.io lists is 3.0.0-pre.2, a pre-release, so we use the newest stable one.

## Cells

### dt_pnp_array

A 5 x 5 array of sky130_fd_pr__pnp_05v5_W3p40L3p40 units on a 6.7 µm pitch. Q1 sits at the centre, Q8 takes the eight positions around it, and the 16 positions of the outer ring are dummies with emitter, base and collector on `vss`. Each unit has its own n-tap base ring and a p-tap collector ring on its outline, and the collector rings abut into one grid. The array's own p-tap guard ring lies 1 µm outside the unit outline. Q8's emitters are joined on met1, and Q1's emitter leaves on met2, so the two cross without a via.

| Port | Layer | Net |
|---|---|---|
| `e1` | met2, below the array | emitter of Q1 |
| `e8` | met1, above the array | emitters of the eight Q8 units |
| `vss` | met1, on the guard ring's left side | bases, collectors, dummies and guard ring |

The grid and the ratio are parameters. The grid must be odd and at least 5, and the ratio an even number of units that fits the core around Q1, so that both devices stay common-centroid.

| Figure | Value | Run |
|---|---|---|
| Area | 1451.6 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 13.0 fF | the same run |
| DRC, LVS, extraction | pass | the same run |

## Geometry check

`checks/geometry.py` reads the built GDS of `dt_pnp_array` with KLayout's Python module and checks what LVS can't see. It finds each emitter as p+ diffusion inside a PNP-marked n-well and follows its contacts and metals to the label of its net (`e1`, `e8` or `vss`). The unit outline is the extent of the collector rings whose holes each hold one emitter, and the array's centre is the centre of that outline. The check fails when any of these holds:

- the centroid of Q1's or Q8's emitters lies more than one grid step (5 nm) from the centre,
- a position of the outer ring is empty, or holds a unit whose emitter or base is not on `vss`,
- no closed p-tap ring lies wholly outside the unit outline, or the nearest such ring is closer to it than the set gap of 1000 nm or is not on `vss`,
- an emitter is on no labelled net or on a net with two labels,
- the file, a layer or a label is missing, or the GDS can't be read.

The units' collector rings abut into a closed contour on the outline, so they never count as the array's ring.

`make check-geometry` builds the array and runs the check with `$PYTHON_EXE` (by default `/opt/eda/bin/python3`, which must have the klayout module). `make test` runs it, and also `checks/test_geometry.py`, which draws each case of `tests/cases/geometry/` into a temporary GDS and checks the verdict and the messages. Two planted faults in `signoff/reference.toml` must fail it. `pnp_off_centre` exchanges the Q8 unit right of Q1 with the dummy beyond it, and `guard_ring_deleted` drops the tap, implant and contacts of the array's ring.

| Figure | Value | Run |
|---|---|---|
| Centroid offset of Q1 (`e1`) | 0.000 nm | `make check-geometry`, 2026-12-25 |
| Centroid offset of Q8 (`e8`) | 0.000 nm | the same run |
| Dummies on `vss` | 16, every ring position | the same run |
| Guard ring | closed, 1000 nm from the unit outline | the same run |

## Sizing

The reference is sized in Rust from the equations of the paper, with VBE(T) of the PNP unit and R(T) of res_xhigh_po fitted from ngspice operating points instead of the paper's constants. `doc/sizing.md` gives the equations, the fitted constants beside the paper's, both variants and the design point. The main figures are these.

| Figure | Value | Run |
|---|---|---|
| R2, R3, R4, R5 | 4, 63, 41 and 37 units | `dipper size`, 2026-12-25 |
| unit current at 27 °C | 0.9477 µA | the same run |
| weight R3/(R3+R4), loaded | 0.60577 | the same run |
| vref at 27 °C, ideal op-amp and mirrors | 0.5874 V | the same run |
| TC, ngspice's R(T) and the card's | 36.42 and 36.23 ppm/°C | the same run |

## Layout of the repository

| Folder | Contents |
|---|---|
| `dipper-tiles/` | the library: `tech`, `geometry`, `device`, `cell`, `primitive`, `sizing`, `ngspice`, `write` |
| `dipper/` | the command-line program |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/cases/` | test inputs and expected outputs that we write |
| `tests/fixtures/` | copies of the plan's study decks that the sizing tests run |
| `sizing/` | the committed fit of the kit's devices |
| `tests/faults/` | patches of the planted faults |
| `checks/` | the geometry check and its tests |
| `doc/` | the design review table and the sizing |
