# Figures

The pictures here are generated, not drawn. `render.py` draws a built cell's GDS with KLayout, and `make figures` runs it for each picture after `make`:

```
$PYTHON_EXE doc/figures/render.py build/gds/dt_pmos_mirror.gds doc/figures/dt_pmos_mirror.png --cell dt_pmos_mirror
$PYTHON_EXE doc/figures/render.py build/gds/dt_resistor_core.gds doc/figures/dt_resistor_core.png --cell dt_resistor_core
$PYTHON_EXE doc/figures/render.py build/gds/dt_resistor_divider.gds doc/figures/dt_resistor_divider.png --cell dt_resistor_divider
$PYTHON_EXE doc/figures/render.py build/gds/dt_reference.gds doc/figures/dt_reference.png --cell dt_reference
```

`loop_break.py` draws the loop-break curves of one run of the bench `startup_loop` as an SVG picture, from the two files that the deck leaves in the run's folder. `startup_loop_sf_hot_cold.svg` was drawn from the run of `signoff sim signoff/reference.toml startup_loop` of 2026-12-26 on the start-up that releases on `n6` and `vctat` together, with

```
python3 doc/figures/loop_break.py OUT/spec/startup_loop/sf_hot_temp_-40 doc/figures/startup_loop_sf_hot_cold.svg --title "Loop break at sf_hot, -40 C, 1.4 V"
```

where OUT is the run's `--out` folder (`build/signoff/reference` for a full `signoff run`).

`floorplan.py` draws the trial floorplan of `dt_reference` as an SVG picture of the cells' outlines and the channels, from the listing that `dipper floorplan` writes. `dt_reference_floorplan.svg` was drawn on 2026-12-26 with

```
cargo run --release -p dipper -- floorplan
python3 doc/figures/floorplan.py build/floorplan/dt_reference.csv doc/figures/dt_reference_floorplan.svg
```

`benches/vref_curves.py` draws `vref_temperature.svg` (`vref` against temperature at every corner) and `vref_supply.svg` (`vref` against supply at -40, 27 and 125 °C) from the logs of the temperature and supply benches of one signoff run. Both were drawn from the signoff run of commit f0f4283 (2026-12-26) with

```
python3 benches/vref_curves.py build/signoff/reference doc/figures
```

In the floorplan the capacitor is olive, the mirror blue, the resistors purple, the PNPs red, the start-up and the tail floor brown and the op-amp's other cells green. The channels are grey.

The pictures of cells use these colours:

| Colour | Layer |
|---|---|
| grey | n-well |
| dark green | diffusion |
| light green | tap |
| red | poly |
| purple | li1 |
| blue | met1 |
| orange | met2 |
| cyan | met3 |
| olive | capm |
| pink | met4 |
