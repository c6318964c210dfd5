# Sweep points that signoff keeps clean: the smallest legal values, typical and large
# values, odd and even finger counts, both device types, and the switch with and without
# its dummy. Fingers under 0.30 um are drawn with dog-bone contacts. Every MOS point is
# drawn inside its guard ring.

[[point]]
kind = "mos"
type = "nmos"
w = 0.15
l = 0.13
fingers = 1
dummies = 0

[[point]]
kind = "mos"
type = "nmos"
w = 0.155
l = 0.13
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 0.3
l = 0.13
fingers = 1
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 2.0
l = 0.5
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 1.0
l = 0.5
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 2.0
l = 0.5
fingers = 3
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 4.0
l = 1.0
fingers = 5
dummies = 2

[[point]]
kind = "mos"
type = "nmos"
w = 3.3
l = 1.5
fingers = 8
dummies = 2

[[point]]
kind = "mos"
type = "nmos"
w = 20.0
l = 0.13
fingers = 16
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 10.0
l = 10.0
fingers = 3
dummies = 3

[[point]]
kind = "mos"
type = "nmos"
w = 1.0
l = 0.13
fingers = 1
dummies = 1
ring_width = 1.0

[[point]]
kind = "mos"
type = "pmos"
w = 0.15
l = 0.13
fingers = 1
dummies = 0

[[point]]
kind = "mos"
type = "pmos"
w = 0.155
l = 0.13
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 0.3
l = 0.13
fingers = 1
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 1.0
l = 0.13
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 2.0
l = 0.5
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 1.0
l = 0.5
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 2.0
l = 0.5
fingers = 3
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 4.0
l = 1.0
fingers = 5
dummies = 2

[[point]]
kind = "mos"
type = "pmos"
w = 3.3
l = 1.5
fingers = 8
dummies = 2

[[point]]
kind = "mos"
type = "pmos"
w = 20.0
l = 0.13
fingers = 16
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 10.0
l = 10.0
fingers = 3
dummies = 3

[[point]]
kind = "mos"
type = "pmos"
w = 1.0
l = 0.13
fingers = 1
dummies = 1
ring_width = 1.0

[[point]]
kind = "switch"
type = "nmos"
w = 0.15
l = 0.13
dummy = false

[[point]]
kind = "switch"
type = "nmos"
w = 0.3
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "nmos"
w = 0.6
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "nmos"
w = 1.0
l = 0.13
dummy = false

[[point]]
kind = "switch"
type = "nmos"
w = 1.0
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "nmos"
w = 10.0
l = 1.0
dummy = true

[[point]]
kind = "switch"
type = "pmos"
w = 0.15
l = 0.13
dummy = false

[[point]]
kind = "switch"
type = "pmos"
w = 0.3
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "pmos"
w = 0.6
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "pmos"
w = 1.0
l = 0.13
dummy = false

[[point]]
kind = "switch"
type = "pmos"
w = 1.0
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "pmos"
w = 10.0
l = 1.0
dummy = true

[[point]]
kind = "switch"
type = "tgate"
w = 0.15
l = 0.13
dummy = false

[[point]]
kind = "switch"
type = "tgate"
w = 0.3
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "tgate"
w = 0.6
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "tgate"
w = 1.0
l = 0.13
dummy = false

[[point]]
kind = "switch"
type = "tgate"
w = 1.0
l = 0.13
dummy = true

[[point]]
kind = "switch"
type = "tgate"
w = 10.0
l = 1.0
dummy = true

[[point]]
kind = "ring"
type = "ptap"
width = 0.56
height = 0.56

[[point]]
kind = "ring"
type = "ptap"
width = 5.0
height = 3.0

[[point]]
kind = "ring"
type = "ptap"
width = 40.0
height = 40.0
ring_width = 1.0

[[point]]
kind = "ring"
type = "ntap"
width = 0.56
height = 0.56

[[point]]
kind = "ring"
type = "ntap"
width = 5.0
height = 3.0

[[point]]
kind = "ring"
type = "ntap"
width = 40.0
height = 40.0
ring_width = 1.0
