# Sweep points that signoff keeps clean: the smallest legal values, typical and large
# values, odd and even finger counts, both device types, and the switch with and without
# its dummy. Fingers under 0.30 um are drawn with dog-bone contacts. Every MOS point is
# drawn inside its guard ring. Lengths and widths that are odd multiples of the 5 nm grid
# put the middle of a gate or a strip between two grid points, so every primitive has some.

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

# Odd multiples of the grid in every primitive and switch type

[[point]]
kind = "mos"
type = "nmos"
w = 0.155
l = 0.135
fingers = 1
dummies = 1

[[point]]
kind = "mos"
type = "pmos"
w = 0.165
l = 0.135
fingers = 2
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 2.695
l = 0.785
fingers = 3
dummies = 1
ring_width = 0.305

[[point]]
kind = "mos"
type = "pmos"
w = 2.695
l = 2.715
fingers = 2
dummies = 2

[[point]]
kind = "mos"
type = "pmos"
w = 1.005
l = 0.785
fingers = 1
dummies = 0
ring_width = 0.335

[[point]]
kind = "switch"
type = "nmos"
w = 0.155
l = 0.135
dummy = false

[[point]]
kind = "switch"
type = "nmos"
w = 2.695
l = 0.785
dummy = true

[[point]]
kind = "switch"
type = "pmos"
w = 0.305
l = 0.785
dummy = true

[[point]]
kind = "switch"
type = "pmos"
w = 2.695
l = 0.135
dummy = false
ring_width = 0.305

[[point]]
kind = "switch"
type = "tgate"
w = 2.695
l = 2.715
dummy = true

[[point]]
kind = "switch"
type = "tgate"
w = 1.005
l = 0.135
dummy = false

[[point]]
kind = "ring"
type = "ptap"
width = 2.695
height = 0.785
ring_width = 0.305

[[point]]
kind = "ring"
type = "ntap"
width = 0.785
height = 2.715
ring_width = 0.335

# A random draw of 40 legal points that left shapes off the grid at odd-multiple lengths

[[point]]
kind = "mos"
type = "nmos"
w = 11.1
l = 3.675
fingers = 17
dummies = 1

[[point]]
kind = "mos"
type = "nmos"
w = 2.695
l = 0.785
fingers = 2
dummies = 3

[[point]]
kind = "mos"
type = "nmos"
w = 4.395
l = 1.205
fingers = 18
dummies = 2
ring_width = 0.995

[[point]]
kind = "mos"
type = "nmos"
w = 4.9
l = 5.125
fingers = 7
dummies = 3

[[point]]
kind = "mos"
type = "nmos"
w = 8.045
l = 5.335
fingers = 17
dummies = 3

[[point]]
kind = "mos"
type = "nmos"
w = 8.95
l = 2.035
fingers = 19
dummies = 3
ring_width = 0.97

[[point]]
kind = "mos"
type = "pmos"
w = 0.37
l = 4.385
fingers = 18
dummies = 2

[[point]]
kind = "mos"
type = "pmos"
w = 0.53
l = 4.145
fingers = 17
dummies = 2
ring_width = 0.535

[[point]]
kind = "mos"
type = "pmos"
w = 0.58
l = 3.635
fingers = 14
dummies = 2
ring_width = 0.36

[[point]]
kind = "mos"
type = "pmos"
w = 11.305
l = 5.915
fingers = 17
dummies = 3
ring_width = 1.025

[[point]]
kind = "mos"
type = "pmos"
w = 4.32
l = 4.565
fingers = 5
dummies = 1

[[point]]
kind = "switch"
type = "nmos"
w = 4.715
l = 0.405
dummy = false
ring_width = 0.605

[[point]]
kind = "switch"
type = "pmos"
w = 2.41
l = 2.715
dummy = true

[[point]]
kind = "switch"
type = "tgate"
w = 10.48
l = 0.555
dummy = true
ring_width = 0.53

[[point]]
kind = "switch"
type = "tgate"
w = 6.23
l = 1.755
dummy = true

[[point]]
kind = "switch"
type = "tgate"
w = 9.965
l = 0.825
dummy = false
ring_width = 0.775

# Interdigitated mirrors: every ratio from 1:1 to 1:4 and 1:8, at the smallest, typical and large sizes

[[point]]
kind = "mirror"
type = "nmos"
w = 0.15
l = 0.13
ratio = "1:1"
dummies = 0

[[point]]
kind = "mirror"
type = "pmos"
w = 0.15
l = 0.13
ratio = "1:1"
dummies = 1

[[point]]
kind = "mirror"
type = "nmos"
w = 1.0
l = 0.5
ratio = "1:1"

[[point]]
kind = "mirror"
type = "nmos"
w = 1.0
l = 0.5
ratio = "1:2"

[[point]]
kind = "mirror"
type = "nmos"
w = 2.0
l = 1.0
ratio = "1:3"

[[point]]
kind = "mirror"
type = "nmos"
w = 2.0
l = 1.0
ratio = "1:4"
dummies = 2

[[point]]
kind = "mirror"
type = "nmos"
w = 4.0
l = 2.0
ratio = "1:8"

[[point]]
kind = "mirror"
type = "pmos"
w = 2.0
l = 1.0
ratio = "1:1"

[[point]]
kind = "mirror"
type = "pmos"
w = 2.0
l = 1.0
ratio = "1:2"

[[point]]
kind = "mirror"
type = "pmos"
w = 8.0
l = 0.85
ratio = "1:3"
dummies = 2

[[point]]
kind = "mirror"
type = "pmos"
w = 1.0
l = 1.5
ratio = "1:4"

[[point]]
kind = "mirror"
type = "pmos"
w = 2.695
l = 0.785
ratio = "1:8"
ring_width = 0.305

[[point]]
kind = "mirror"
type = "nmos"
w = 0.295
l = 2.715
ratio = "2:3"
dummies = 1
ring_width = 0.335

# Common-centroid arrays: 1:2, 2:4, the cell's 2:2:4 and the 2:2:3 point of the ratio_1p5 fault

[[point]]
kind = "centroid"
type = "nmos"
w = 0.15
l = 0.13
counts = "1:2"
dummies = 0

[[point]]
kind = "centroid"
type = "nmos"
w = 1.0
l = 0.5
counts = "1:2"

[[point]]
kind = "centroid"
type = "pmos"
w = 1.0
l = 0.5
counts = "1:2"

[[point]]
kind = "centroid"
type = "nmos"
w = 2.0
l = 1.0
counts = "2:4"

[[point]]
kind = "centroid"
type = "pmos"
w = 2.0
l = 1.0
counts = "2:4"
rows = 2

[[point]]
kind = "centroid"
type = "nmos"
w = 8.0
l = 3.0
counts = "2:2:4"
rows = 2

[[point]]
kind = "centroid"
type = "nmos"
w = 1.0
l = 0.5
counts = "2:2:4"

[[point]]
kind = "centroid"
type = "nmos"
w = 8.0
l = 3.0
counts = "2:2:3"

[[point]]
kind = "centroid"
type = "pmos"
w = 2.0
l = 1.5
counts = "2:2:4"
rows = 2
dummies = 2

[[point]]
kind = "centroid"
type = "pmos"
w = 1.0
l = 0.5
counts = "2:2:3"
ring_width = 0.5

[[point]]
kind = "centroid"
type = "nmos"
w = 2.695
l = 0.785
counts = "2:2:4"
rows = 2
ring_width = 0.335

[[point]]
kind = "centroid"
type = "pmos"
w = 0.165
l = 0.135
counts = "2:4"
rows = 2
ring_width = 0.305

[[point]]
kind = "centroid"
type = "nmos"
w = 4.0
l = 2.0
counts = "2:2:3"
rows = 1
dummies = 2

# MIM capacitors: at MIM.a with the least area above MIM.f in both orders, a long one at
# MIM.a, the typical 5 x 5, odd multiples of the grid, a non-square one and two at MIM.g

[[point]]
kind = "mim"
w = 1.14
l = 1.145

[[point]]
kind = "mim"
w = 1.145
l = 1.14

[[point]]
kind = "mim"
w = 1.14
l = 10.0

[[point]]
kind = "mim"
w = 5.0
l = 5.0

[[point]]
kind = "mim"
w = 2.695
l = 3.005

[[point]]
kind = "mim"
w = 20.0
l = 4.0

[[point]]
kind = "mim"
w = 75.0
l = 75.0

[[point]]
kind = "mim"
w = 150.0
l = 37.5

# A group of PMOS primitives in one shared ring: a two-row centroid and a mirror, whose dummies
# are tied down to the ring, and a MOS without dummies, at odd multiples of the grid

[[point]]
kind = "shared"
type = "pmos"
ring_width = 0.305
members = [
  { kind = "centroid", type = "pmos", w = 1.0, l = 0.5, counts = "2:2:4", rows = 2, ring = false },
  { kind = "mos", type = "pmos", w = 1.005, l = 0.135, fingers = 3, dummies = 0, ring = false, shared = true },
  { kind = "mirror", type = "pmos", w = 0.295, l = 0.785, ratio = "1:2", ring = false },
]
