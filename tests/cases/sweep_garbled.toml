[[point]]
kind = "mos"
type = "nmos"
w = 0,3
l = 0.13
