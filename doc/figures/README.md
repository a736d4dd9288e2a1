# Figures

The pictures here are generated, not drawn. `render.py` draws a built cell's GDS with KLayout, and `make figures` runs it for each picture after `make`:

```
$PYTHON_EXE doc/figures/render.py build/gds/dt_pmos_mirror.gds doc/figures/dt_pmos_mirror.png --cell dt_pmos_mirror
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
