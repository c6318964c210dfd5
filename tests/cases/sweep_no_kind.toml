[[point]]
kind = "mos"
type = "nmos"
w = 1.0
l = 0.13

[[point]]
type = "pmos"
w = 1.0
l = 0.13
