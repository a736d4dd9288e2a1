# a met1 strap joins the ga and gb bars
expect = "fail"
says = ["labels ga and gb are on one net", "can't be assigned: its gate is on a net labelled ga and gb"]

[pair]
short = true
