expect = "fail"
says = ["layer pnp (82/44) is missing"]

[array]
omit_layers = ["pnp"]
