# the units' collector rings drawn without psdm, so the guard ring is the only p-tap
expect = "fail"
says = ["no unit collector ring found around an emitter", "geometry: FAIL, not checked"]

[array]
collector_implant = false
