# made by `dipper fit --out sizing/fit.toml` from ngspice operating points of the kit's tt models
[pnp]
model = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
corner = "tt"
reference_kelvin = 300.15
reference_current = 0.00000095
ideality = 1.0123609435 0.6782
vbe_reference =
