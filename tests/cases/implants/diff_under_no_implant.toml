# a diffusion under neither implant
expect = "fail"
says = ["diff under no implant at (1000, 500) nm, over 2000 x 1000 nm", "implants: FAIL, 1 problem"]
diff = [[0, 0, 2000, 1000]]
