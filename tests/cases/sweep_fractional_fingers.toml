[[point]]
kind = "mos"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2.5
