# Figures

The pictures here are generated, not drawn. `render.py` draws a built cell's GDS with KLayout, and `make figures` runs it for each picture after `make`:

```
$PYTHON_EXE doc/figures/render.py build/gds/dt_pmos_mirror.gds doc/figures/dt_pmos_mirror.png --cell dt_pmos_mirror
$PYTHON_EXE doc/figures/render.py build/gds/dt_resistor_core.gds doc/figures/dt_resistor_core.png --cell dt_resistor_core
$PYTHON_EXE doc/figures/render.py build/gds/dt_resistor_divider.gds doc/figures/dt_resistor_divider.png --cell dt_resistor_divider
```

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
