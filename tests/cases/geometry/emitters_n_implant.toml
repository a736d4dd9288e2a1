# every emitter under nsdm instead of psdm
expect = "fail"
says = ["no emitter found: no p+ diffusion lies inside a PNP-marked n-well", "geometry: FAIL, not checked"]

[array]
emitter_implant = "nsdm"
