# gb is left off the command line, so its fingers belong to no device
expect = "fail"
says = ["can't be assigned: its gate is on gb, not on ga or vss"]
options = ["--cell", "dt_nmos_pair", "--device", "ga", "--dummy", "vss"]
