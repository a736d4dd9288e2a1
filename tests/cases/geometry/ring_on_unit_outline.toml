# a ring drawn onto the outer collector rings merges with them
expect = "fail"
says = ["guard ring missing"]

[array.ring]
gap = 0
