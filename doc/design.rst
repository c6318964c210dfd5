Memory cells
============

This page describes the two switched-current memory cells: ``sicell``, the
clock-feedthrough-compensated cell of "New Current Memory Cell with
Clock-feedthrough Reduction Scheme" (section III, Fig. 1(c)), and
``sicell_basic``, the single-memory cell that we measure it against. Both are
first-generation current memories. Both are drawn as xschem schematics and as
layouts from the primitives, and signoff judges every row of the
specification on the netlists that our own extraction takes from the
layouts.

The design
----------

An input diode M0 carries the 20 uA bias plus the signal current. While phi1
is high, the sampling switches tie each memory gate to M0's gate, and the
memories track the input. When phi1 falls the switches open, and each memory
holds its current through phi2. The output is read at the end of phi2.

The basic cell has one memory Mn1 of M0's size and a fixed PMOS source MP1
that takes the bias out of the output. Its output carries the feedthrough
error of the opening switch, whose second harmonic is the main distortion of
a plain current memory.

The compensated cell has two memories. Cell 1 is Mn1 with the PMOS sampler
Mp1, which holds the PMOS reference MpR's gate voltage through its own switch.
Cell 2 is Mn2 and Mp2, with twice the units and identical switches. The same
switch charge on twice the gate capacitance gives half the error voltage and
twice the transconductance, so both cells carry the same signal-dependent
error. A PMOS inverter turns Mn1's current round and an NMOS inverter turns
Mp1's, and the output sum is 2(I + i) - 2I - (I + i) + I = i, with the
signal-dependent error cancelled.

Every reference and copy is a low-voltage cascode mirror, so that each
mirror device's drain sits at its reference's voltage at every signal level.
A common-gate PMOS input device (MPIN, gate on vss) holds iin near 0.6 V, so
that one cell can drive the next one's input in a delay line. The bias
network takes 20 uA out of ibias and makes both cascode gate voltages. The
PMOS cascode gate's sink copies the NMOS cascode diode, because a sink on vbn
closes a loop that can rest with no current in it (design review U1).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - iin
     - input
     - signal current, sitting at the common-gate device's source voltage
   * - iout
     - output
     - output current, into a load held near 0.6 V
   * - ibias
     - input
     - 20 uA drawn out of the pin by an external sink
   * - phi1
     - input
     - sampling phase, high while the memories track the input. The cells
       are sized for edges of about 100 ps at the pin, and with 1 ns edges
       the compensated cell's offset at tt is outside the specification's
       0.4 uA
   * - vdd, vss
     - supply
     - 1.2 V and ground

The cells take no complement clock, because every switch is an NMOS device
on phi1. The sizing study chose NMOS switches for the PMOS samplers too, since
a PMOS switch lacks the overdrive on MpR's gate. A cell drawn with a PMOS
switch half would get a phi1b port back, because the plan lists a port only
where a device takes it, and the committed symbols and bench decks would then
have to follow.

Schematics
----------

``blocks/sicell/sicell.sch`` and ``blocks/sicell_basic/sicell_basic.sch`` are
drawn by ``blocks/sicell/schematic.py`` from the device plan in
``blocks/sicell/plan.py``, with the kit's ``sg13_lv_nmos`` and
``sg13_lv_pmos`` symbols. The plan groups the devices as the primitives will
draw them, and lists each array's edge dummies with the nets their diffusions
touch. Every width, length and finger count is an expression of the
parameters in ``blocks/sicell/sizing_params.spice``, which ``make netlists``
writes from ``blocks/sicell/sizing.toml``, and which xschem copies into each
subcircuit. A change of one size in ``sizing.toml`` therefore reaches the
schematic without a redraw. pytest holds the xschem netlists to the plan
device by device, and the committed schematics to what the drawer writes.

.. figure:: pictures/sicell.svg

   The compensated cell, as exported by ``make pictures``.

.. figure:: pictures/sicell_basic.svg

   The basic cell.

.. figure:: pictures/tb_sicell.svg

   ``benches/tb_sicell.sch``, both symbols with the fft stimulus.

A device in units has two fingers of half the unit width for each unit, as
the arrays draw a unit. A cascode sets no ratio, so it has one finger of the
unit width for each unit, which keeps the number of devices in the extracted
netlists, and so the time of each run, down. The bias copies sit in arrays
of two units each, so they have four fingers. Only the matched arrays carry edge dummies, one at
each end of the row with its gate and diffusions on the rail. A lone bias or
cascode device sets no ratio, so it has none. The sampling switches come from
the switch primitive without its half-size dummy, because the compensation is
the cell's replacement for that dummy.

.. list-table:: Device groups of ``sicell`` (w/l in um, total width)
   :header-rows: 1
   :widths: 28 14 58

   * - Group
     - Primitive
     - Devices
   * - pmos bias array
     - centroid
     - MPB, MPF, MPN 12/3 in 4 fingers; dummies MPBADL, MPBADR 3/3
   * - nmos bias array
     - centroid
     - MNB, MNR 21/6 in 4 fingers; dummies 5.25/6
   * - bias and sink cascodes
     - mos
     - MPBC, MPNC, MPFC 24/1 in 2 fingers; MNBC, MNRC 42/1 in 2
   * - cascode gates
     - mos
     - MPCN 3/3, MNCG and MNCP 1.255/3, MPCG 1/3, one finger each
   * - common-gate input
     - mos
     - MPIN 30/0.5 in 2 fingers, bulk on vdd
   * - nmos memory array
     - centroid
     - M0, Mn1 10.5/3 (2 units), Mn2 21/3 (4 units); dummies 2.625/3
   * - nmos cascodes
     - mos
     - MN0C, MN1C 42/1, MN2C 84/1, one 21 um finger a unit
   * - pmos sampler array
     - centroid
     - MpR, Mp1 6/1.5 (2 units), Mp2 12/1.5 (4 units); dummies 1.5/1.5
   * - pmos cascodes
     - mos
     - MPRC, MP1C 24/1, MP2C 48/1, one 12 um finger a unit
   * - switches
     - switch
     - MSMN1N, MSMN2N, NMOS 6/0.13 on phi1; MSMP1N, MSMP2N, NMOS 3/0.13
       on phi1
   * - pmos inverter of Mn1
     - centroid
     - MPI, MPIO 12/1.5 (4 units each); cascodes MPIC, MPIOC 48/1 in 4
   * - nmos inverter of Mp1
     - centroid
     - MNI, MNIO 10.5/3 (2 units each); cascodes MNIC, MNIOC 42/1 in 2

The basic cell has the same bias network, common-gate device, M0 and Mn1 with
their cascodes and switch, and the fixed source MP1 12/3 with its cascode
MP1C 24/1. MP1 takes MPN's place in the PMOS bias array, because it must
match MPF, which feeds M0.

Layout
------

``blocks/sicell/layout.py`` draws both cells from the device plan at the sizes
of ``sizing.toml``, and ``make layouts`` writes ``build/gds/sicell.gds`` and
``build/gds/sicell_basic.gds`` with their LEF views. Each array of the plan is
one centroid primitive, each single device a MOS primitive without dummies,
and each sampling switch a switch primitive. The cascodes and the bias
devices of one type share a guard ring (the ``shared`` primitive), while each
memory array keeps a ring of its own. M0, Mn1 and Mn2 lie in one
common-centroid row of 2:2:4 units, and MpR, Mp1 and Mp2 in another, so that
each set shares one gradient.

.. list-table:: Rows of ``sicell``, from the bottom
   :header-rows: 1
   :widths: 10 90

   * - Row
     - Instances (a group in brackets shares one ring)
   * - 1
     - MNIA, MPIA, [MNCG, MNCP], [MPCN, MPCG]
   * - 2
     - MSMN1N, MNA, MSMN2N, [MN0C, MN1C, MN2C, MNIC, MNIOC, MNBC, MNRC]
   * - 3
     - MNBA, MPBA
   * - 4
     - MSMP1N, MPA, MSMP2N, [MPRC, MP1C, MP2C, MPIC, MPIOC, MPBC, MPNC, MPFC,
       MPIN]

``lizprim/route.py`` wires the cell. Every pin gets a via stack up to
Metal5, and a Metal5 riser runs from it to its net's Metal4 trunk in a
channel between the rows. vdd and vss have a trunk in every channel, joined
by a Metal5 spine at the cell's edge, and phi1 has one above each row of
switches, joined the same way. Every port is labelled on its Metal4 trunk
in the top cell.

The memory gates gmn1, gmn2, gmp1 and gmp2 are the most sensitive nets. Each
array has one switch at each end, so the two gates of an array meet only
inside it. The router keeps every other signal's wiring 1 um away from a
memory gate's on every layer, where only the net on the other side of the
gate's own switch may come closer, inside that switch. phi1 and iout also
stay off both memory arrays. The arrays' gate tracks are spread 0.82 um
further apart than the Metal2 pitch (the centroid's ``gate_space``), because
M0's gate follows the input while the memories hold. The two couplings from
M0's gate to the memory gates are then 2.3 and 1.7 fF, and the one between
the memory gates 1.1 fF, in the extraction of ``signoff extract``. Design
review L1 and L2 give the figures of the first routings.

The compensation cancels an error only where it is equal in both memories
of a pair, so the wiring on each memory gate matters in two ways. A coupling
from a moving net cancels when it is the same on both gates, as the
switches' own overlap does. A load to a rail cancels when Mn2's is twice
Mn1's. The trunks of gmn2 and gmp2 are therefore drawn longer, beside a vss
strip, so that each second memory gate carries twice the wiring load of the
first in our extraction (see Balancing the memory gate loads).

.. list-table:: Size of the drawn cells (signoff's figures)
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Width by height (um)
     - Area (um2)
   * - sicell
     - 117.53 by 75.91
     - 8922
   * - sicell_basic
     - 98.00 by 51.26
     - 5024

The stretch rows ask for sicell within 60 by 60 um. The placed primitives
with their rings alone cover 3967 um2, so the rows are missed at these sizes
and stay listed as ``plan:si_memory:area`` (design review, attempts at the
area).

Extraction
----------

signoff judges the rows on our own extraction. ``lizprim/pex.py`` reads a
cell's GDS, finds its MOS devices and nets with klayout.db's
LayoutToNetlist, and computes each net's capacitance from the kit's layer
capacitances, which it reads at run time from the nominal section of the
kit's Magic extraction rules (``ihp-sg13g2-extract.tech`` under
``$PDK_ROOT``). ``make pex`` writes ``build/pex/sicell.spice`` and
``build/pex/sicell_basic.spice`` with the schematic's port order, one
device per finger with its diffusion areas and perimeters, and a capacitor
for each pair of nets of 0.01 fF or more. Each device carries
pre_layout=0, so that the kit's model leaves out the gate overlap that it
otherwise adds for wiring not yet drawn (design review P4).
``signoff/si_memory.toml`` points ``extracted`` at them, and signoff checks
that they match the schematic and hold at least half of Magic's capacitance
before it simulates them.

The nets take their names from the port labels and from one point on each
routed net, which ``layout.py`` writes beside the GDS
(``build/gds/CELL.nets.toml``). A net that no label or point names is
written as ``unnamed`` with a number, and an unlabelled substrate as the
ground.

.. list-table:: Capacitance terms
   :header-rows: 1
   :widths: 25 75

   * - Term
     - What it covers
   * - Area
     - Each wire's area over the nearest conductor below it goes to that
       conductor's net, and the rest to the substrate or to the n-well
       under it. Only field poly counts as a wire of its own.
   * - Fringe down
     - Each edge's fringe goes to what lies just outside it below, or to the
       substrate.
   * - Fringe up
     - An edge under a wire of a higher level couples up to that wire. A
       gate's edges count here too.
   * - Sidewall
     - Facing edges of two nets on one level couple by the kit's value over
       their distance plus its offset, out to the rules' side halo of 8 um,
       and a wire between them shields them.

We leave the gates out of the area and the down fringe, because the
device model already holds a gate's capacitance to its channel and its
diffusions. The kit's Magic rules count them, since their poly type
includes the transistors. ``python -m lizprim.pex extract --gates`` counts
them in the same way, for the comparison below and nothing else.

The tables compare each net's total capacitance with Magic's
(``signoff extract signoff/si_memory.toml``) for every net over 1 fF, from
``python -m lizprim.pex compare`` on the layouts of this commit. Our total
is 0.96 and 0.95 of Magic's. Every net lies within a factor of 1.5 of
Magic's except the gate nets of the cascodes and the NMOS bias, vcn, vcp and
vbn (0.41 to 0.64), whose gates are large. With the gates counted as Magic
counts them, every net lies within 0.86 to 1.38, and the nets without gates
are unchanged, so the gates are the whole of that difference.

.. csv-table:: Total capacitance of each net of ``sicell`` over 1 fF
   :header: Net, Ours (fF), Magic (fF), Ratio, Ours with gates (fF), Ratio with gates
   :widths: 16 16 16 14 20 18

   vss, 357.1, 356.8, 1.00, 493.1, 1.38
   vdd, 156.6, 179.0, 0.88, 231.8, 1.30
   vcn, 38.3, 92.6, 0.41, 113.2, 1.22
   vbn, 63.5, 81.6, 0.78, 89.2, 1.09
   vcp, 49.4, 76.7, 0.64, 96.4, 1.26
   inv_n, 73.3, 73.8, 0.99, 88.1, 1.19
   g0, 66.9, 56.3, 1.19, 70.6, 1.25
   ibias, 52.0, 54.8, 0.95, 65.7, 1.20
   phi1, 56.1, 47.1, 1.19, 57.9, 1.23
   inv_p, 50.6, 46.1, 1.10, 55.9, 1.21
   ni, 39.8, 37.9, 1.05, 39.8, 1.05
   vpr, 43.6, 37.9, 1.15, 44.9, 1.19
   iout, 31.5, 35.5, 0.89, 31.5, 0.89
   nb, 38.7, 34.2, 1.13, 38.7, 1.13
   dmn1, 36.0, 33.1, 1.09, 36.0, 1.09
   nio, 35.0, 32.8, 1.07, 35.0, 1.07
   nr, 39.2, 32.7, 1.20, 39.2, 1.20
   dmn2, 32.2, 31.7, 1.02, 32.2, 1.02
   gmn2, 28.1, 31.6, 0.89, 35.5, 1.12
   n0, 39.0, 30.6, 1.27, 39.0, 1.27
   pio, 28.2, 25.1, 1.12, 28.2, 1.12
   pi, 27.1, 23.4, 1.16, 27.1, 1.16
   gmn1, 20.5, 21.8, 0.94, 24.2, 1.11
   dmp2, 22.3, 20.8, 1.07, 22.3, 1.07
   pr, 22.9, 19.6, 1.17, 22.9, 1.17
   dmp1, 22.3, 19.5, 1.14, 22.3, 1.14
   gmp2, 18.1, 18.3, 0.99, 20.8, 1.13
   pb, 14.5, 14.0, 1.03, 14.5, 1.03
   pf, 13.7, 13.7, 1.00, 13.7, 1.00
   gmp1, 13.9, 13.4, 1.04, 15.2, 1.14
   pn, 11.2, 11.0, 1.02, 11.2, 1.02
   iin, 9.9, 10.6, 0.93, 9.9, 0.93
   all nets, 775.8, 807.1, 0.96, 983.1, 1.22

.. csv-table:: Total capacitance of each net of ``sicell_basic`` over 1 fF
   :header: Net, Ours (fF), Magic (fF), Ratio, Ours with gates (fF), Ratio with gates
   :widths: 16 16 16 14 20 18

   vss, 158.5, 158.4, 1.00, 206.3, 1.30
   vdd, 91.9, 103.8, 0.89, 131.1, 1.26
   ibias, 75.0, 80.1, 0.94, 93.0, 1.16
   g0, 71.8, 60.6, 1.19, 75.5, 1.25
   vcn, 26.8, 41.7, 0.64, 49.8, 1.19
   vcp, 28.4, 38.2, 0.74, 45.7, 1.20
   vbn, 23.1, 35.9, 0.64, 36.0, 1.00
   dmp1, 35.9, 33.7, 1.06, 35.9, 1.06
   pb, 26.9, 25.4, 1.06, 26.9, 1.06
   pf, 30.2, 25.2, 1.20, 30.2, 1.20
   gmn1, 16.4, 18.8, 0.87, 20.1, 1.07
   dmn1, 18.4, 18.5, 0.99, 18.4, 0.99
   n0, 14.6, 14.8, 0.98, 14.6, 0.98
   iin, 14.3, 13.5, 1.07, 14.3, 1.07
   nb, 11.2, 13.0, 0.86, 11.2, 0.86
   iout, 12.4, 11.0, 1.13, 12.4, 1.13
   pn, 9.2, 9.5, 0.97, 9.2, 0.97
   phi1, 4.0, 3.7, 1.10, 4.5, 1.22
   all nets, 334.7, 353.0, 0.95, 417.7, 1.18

The couplings that the layout was drawn to control agree closely. M0's gate
has 2.0 and 1.8 fF to gmn1 and gmn2 in ours against 2.3 and 1.7 fF in
Magic's, the two memory gates 1.2 fF against 1.1 fF, and the memory gates'
loads to the rails lie within 14 % of Magic's. The largest difference on a
single pair is from iout to vcn, 0.4 fF in ours against 5.0 fF in Magic's.
Magic spreads an edge's fringe over the rules' 8 um halo, so the cascode's
gate edges reach the drain straps a few tenths of a micron away, while ours
ends on what lies just outside the edge (design review P3).

A test compares the extraction with a hand calculation from the kit's values
of a 100 um Metal1 wire over field and a Metal2 wire crossing it, which
agree within rounding, and ``tests/test_pex.py`` holds the cases of
each term.

Benches
-------

The benches are plain ngspice decks under ``benches/``, which signoff runs
with its own models, temperature and supply. pytest also runs them through
the ``run_bench`` fixture on netlists written by ``blocks/sicell/netlist.py``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Bench
     - Deck and post script
     - What it prints
   * - fft
     - ``fft.sp``, ``fft.py``
     - THD, HD2 and HD3 of both cells and the HD2 improvement, from 128 held
       samples of 13 cycles, each cell with its own identical source
   * - offset
     - ``offset.sp``, ``offset.py``
     - the mean of 4 held samples at zero input, signed and as a magnitude
   * - step
     - ``step.sp``, ``step.py``
     - the larger of the tracking and the hold settling to 0.1 uA after a
       full-scale step, the hold counted from phi1's falling edge
   * - supply
     - ``supply.sp``
     - the mean vdd current over 8 periods at zero input
   * - pattern
     - ``pattern.sp``, ``pattern.py``
     - each cell's largest write-and-read error over 16 levels, and the
       static HD2 of each cell from a cubic fit of read against written
   * - cascade
     - ``cascade.sp``, ``cascade.py``
     - THD, HD2 and offset of two cells on phi1 and phi2, from 64 samples of
       7 cycles read in the second cell's hold
   * - fft512
     - ``fft512.sp``, ``fft.py``
     - the fft's figures from 512 samples of 13 cycles, outside CI
   * - noise
     - ``noise.sp``, ``noise.py``
     - the rms of 12 held outputs at zero input with a noise source on
       every device, at tt only (below)

Results at the five corners
---------------------------

Each cell of the table gives three figures. The first is on our extraction,
from the memory sign-off ``taskset -c 0,1 signoff run
signoff/si_memory.toml`` of 2026-12-22 on the layouts and netlists of the
commit that added ``lizprim/pex.py``, read from its ``spec/values.csv``. The
second is on Magic's extraction of the same layouts, from the memory
sign-off inside the CI run ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
of 2026-12-22 on a fresh clone of commit 4c952df, whose layouts are the
same shapes. The third is the schematic's at commit 4c952df, from
``signoff sim signoff/si_memory.toml fft offset step supply pattern cascade
--schematic --samples 0``. Every row is met on both extractions at the five
corners, at 1.2 V and 27 C. The memory sign-off inside the CI run of
commit 91792d4, which added the noise bench, wrote the same
``spec/values.csv`` for every row of the table, and 94.7 nA for the output
noise at tt (see Output noise).

.. list-table::
   :header-rows: 1
   :widths: 22 12 13 13 13 13 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - THD (dB)
     - at most -46
     - -60.9 / -60.8 / -61.3
     - -62.0 / -61.6 / -63.4
     - -57.3 / -57.5 / -57.3
     - -64.4 / -64.0 / -65.4
     - -57.6 / -57.7 / -58.0
   * - HD2 below the basic cell (dB)
     - at least 8
     - 17.4 / 17.4 / 20.3
     - 17.9 / 17.6 / 21.9
     - 15.2 / 15.4 / 17.4
     - 20.6 / 20.4 / 24.6
     - 14.7 / 14.9 / 17.4
   * - offset magnitude (uA)
     - at most 0.4
     - 0.065 / 0.081 / 0.087
     - 0.062 / 0.081 / 0.089
     - 0.056 / 0.071 / 0.083
     - 0.047 / 0.063 / 0.066
     - 0.098 / 0.112 / 0.125
   * - settling (ns)
     - at most 200
     - 20.1 / 20.3 / 18.5
     - 20.4 / 20.6 / 18.8
     - 20.6 / 20.8 / 18.8
     - 20.9 / 21.1 / 19.3
     - 19.9 / 20.1 / 18.2
   * - supply current (uA)
     - at most 200
     - 191.6 / 191.6 / 192.1
     - 191.4 / 191.4 / 191.9
     - 191.7 / 191.7 / 192.1
     - 191.5 / 191.5 / 191.9
     - 191.6 / 191.7 / 192.2
   * - pattern error (uA)
     - at most 0.5
     - 0.060 / 0.075 / 0.095
     - 0.062 / 0.075 / 0.096
     - 0.048 / 0.062 / 0.082
     - 0.053 / 0.066 / 0.086
     - 0.084 / 0.097 / 0.119
   * - cascade THD (dB)
     - at most -46
     - -60.7 / -61.7 / -61.5
     - -61.9 / -62.0 / -62.3
     - -60.0 / -60.8 / -61.3
     - -60.7 / -60.9 / -61.8
     - -61.6 / -61.4 / -60.8
   * - cascade offset (uA)
     - at most 0.4
     - 0.060 / 0.060 / 0.061
     - 0.019 / 0.019 / 0.019
     - 0.098 / 0.099 / 0.099
     - 0.078 / 0.078 / 0.079
     - 0.041 / 0.041 / 0.041
   * - HD2 (dBc)
     - printed
     - -61.1 / -60.9 / -61.5
     - -62.3 / -62.0 / -63.8
     - -57.4 / -57.6 / -57.5
     - -64.7 / -64.5 / -66.2
     - -57.7 / -57.9 / -58.1
   * - HD3 (dBc)
     - printed
     - -80.1 / -76.8 / -78.2
     - -75.7 / -73.4 / -76.5
     - -76.4 / -78.8 / -82.7
     - -76.1 / -74.3 / -73.6
     - -78.0 / -75.1 / -79.2
   * - basic cell HD2 (dBc)
     - printed
     - -43.6 / -43.6 / -41.2
     - -44.5 / -44.4 / -41.9
     - -42.3 / -42.2 / -40.0
     - -44.1 / -44.0 / -41.6
     - -43.0 / -43.0 / -40.7
   * - basic cell HD3 (dBc)
     - printed
     - -80.8 / -80.4 / -80.3
     - -83.8 / -84.2 / -85.6
     - -70.8 / -70.8 / -70.7
     - -84.9 / -84.5 / -86.5
     - -75.2 / -74.6 / -75.0
   * - static HD2 (dBc)
     - printed
     - -62.5 / -62.2 / -62.5
     - -64.3 / -63.8 / -64.6
     - -58.4 / -57.8 / -57.3
     - -67.2 / -66.8 / -68.6
     - -57.4 / -58.0 / -58.3
   * - basic cell static HD2 (dBc)
     - printed
     - -43.7 / -43.6 / -41.1
     - -44.5 / -44.4 / -41.9
     - -42.3 / -42.2 / -40.0
     - -44.1 / -44.1 / -41.5
     - -43.0 / -43.0 / -40.6
   * - basic cell pattern error (uA)
     - printed
     - 2.42 / 2.45 / 3.27
     - 2.33 / 2.35 / 3.13
     - 2.55 / 2.57 / 3.45
     - 2.37 / 2.40 / 3.20
     - 2.48 / 2.51 / 3.36
   * - cascade HD2 (dBc)
     - printed
     - -60.9 / -61.8 / -62.2
     - -62.2 / -62.5 / -63.1
     - -61.1 / -61.9 / -62.6
     - -60.9 / -61.2 / -62.3
     - -62.5 / -61.8 / -61.3

On our extraction the least margins are 6.7 dB on the HD2 improvement (fs),
11.3 dB on THD (ff), 0.30 uA on the offset (fs) and 8.3 uA on the supply
current (ff). The stretch THD of -56 dB is met at every corner, with
-57.3 dB at ff.

The two extractions agree within 0.4 dB on THD and on the HD2 improvement,
and within 0.02 uA on the offset and the pattern error, which read lower on
ours. The largest difference is in HD3, up to 3.3 dB at -73 to -80 dBc,
where a small change of a small term shows.

Two printed rows and one binding row move by more than 3 dB from the
schematic's. The basic cell's memory gate carries 14.2 fF of wiring to vss
and 1.5 fF to M0's gate in our extraction, which lowers its feedthrough
step, and its HD2 falls by 2.3 to 2.6 dB. In the compensated cell the loads
of the two memories of a pair are not in the 2:1 ratio that cancels them
(see Layout), and its HD2 rises by up to 1.5 dB at ss and sf. Together they
take 2.2 to 4.0 dB off the HD2 improvement, which still has 6.7 dB of
margin.

The schematic itself changed in the layout step, because each cascode is
now drawn in one finger a unit. The sign-off run of commit ed0dec3, with two
fingers a unit, had given a THD of -54.9 to -59.7 dB, an HD2 improvement of
16.6 to 20.8 dB and settling of 19.0 to 32.8 ns on the schematic. The less
drain area on the cascoded nodes brings the schematic's THD to -57.3 to
-65.3 dB and its settling to 18.2 to 19.3 ns.

The compensated cell draws 192 uA at every corner, because every branch is
set by ratio from ibias, and the basic cell 90 uA (fft bench).

Run times
---------

With the noise bench, the memory sign-off inside the CI run of commit
91792d4 took 1813 s for the spec check and 495 s for the faults check on
two cores, and the whole CI run 45 min 41 s. The noise bench's transient
alone took 1378 s of that, on one core beside the other benches. The
figures below are those of the sign-off before the noise bench was added.

The memory sign-off on our extraction named under Results took 26 min 48 s
on two cores, of which the spec check took 1117 s and the faults check
491 s. In that run the switch_gate_spacing entry's build failed at once (see
Planted faults). The faults check alone, run again with that entry mended
(``signoff run signoff/si_memory.toml --only faults``), took 2209 s, since
it first runs its entries' rows on the clean copy. On Magic's extraction the
CI run named under Results took 30 min 39 s in all and 25 min 02 s for the
memory sign-off. The times of single runs below come from the timestamps of
the run folders of the sign-off run on our extraction, with two runs going
at once.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Bench
     - Runs
     - Median (s)
     - Longest (s)
   * - fft
     - 5 corners
     - 103
     - 106
   * - offset
     - 5 corners, 40 samples
     - 4
     - 7
   * - pattern
     - 5 corners, 40 samples
     - 16
     - 27
   * - step
     - 5 corners
     - 15
     - 16
   * - supply
     - 5 corners
     - 12
     - 13
   * - cascade
     - 5 corners
     - 99
     - 105

The faults check runs each entry's rows alone on one core, and ratio_1p5
(the fft at five corners) sets its length. An earlier CI run of commit
6da5a30, with the cascodes in two fingers a unit, the pattern bench at 2 ns
and the cascade bench at its default truncation tolerance, took 37 min 20 s
for the memory sign-off on the same two cores while four other cores ran
``make crossings`` and ``make fft-mc`` (design review L5).

Shorter pattern and cascade benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit c0bec9a on two cores, with the machine loaded, spent
about 1660 core-seconds on the 45 pattern runs and 1020 on the five cascade
runs. We tried shorter forms of both decks and kept a form only where a
second simulation moved each figure by at most 0.5 dB and 20 nA from the
present form, at tt, at the worst corners ff and fs, and at mismatch seed 34
at tt, which has the least static HD2 improvement on our extraction. No form
passed, and both decks keep their present forms.

The present forms at tt, ff and fs are the ``signoff sim signoff/si_memory.toml
pattern cascade --corner tt,ff,fs --samples 0`` run ``build/sim-old``, and
the shorter forms at those corners are the same command on the changed decks
(``build/sim-new``). Every other figure is a direct ngspice run of the deck
that signoff wrote for that run, changed only in its stimulus and its
``tran`` line, and for seed 34 in its ``.option seed`` and the kit's
mismatch sections (``build/explore``).

.. list-table:: Pattern bench, static HD2 improvement in dB (largest error of sicell in nA)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Form
     - tt
     - ff
     - fs
     - seed 34
   * - 2 lead-in periods, 3 ns (present)
     - 18.81 (60.0)
     - 16.08 (47.6)
     - 14.35 (83.5)
     - 9.26 (82.5)
   * - 1 lead-in period, 5 ns
     - 18.61 (62.3)
     - 15.64 (47.1)
     - 15.79 (87.0)
     - 9.73 (78.9)
   * - 1 lead-in period, 3 ns
     - 19.32 (60.7)
     - 15.93 (46.9)
     - 15.22 (83.3)
     - 9.73 (82.2)

.. list-table:: Cascade bench, THD in dB (offset in nA)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Form
     - tt
     - ff
     - fs
     - seed 34
   * - 7 cycles in 64, 5 ns (present)
     - -60.69 (59.7)
     - -59.97 (97.6)
     - -61.63 (40.6)
     - -62.09 (8.8)
   * - 4 cycles in 37, 5 ns
     - -61.41 (60.0)
     - -59.75 (98.3)
     - -60.39 (40.0)
     - -62.29 (9.9)

At fs the pattern bench's improvement moved by 1.44 dB at a 5 ns step, and
by 0.87 dB with the lead-in period alone taken away, where the cell holds
zero in both forms. The figure therefore scatters by more than 0.5 dB
between forms that should give the same answer, and the criterion cannot
tell a shorter form from the present one at these settings. At seed 34 a
4 ns step and one lead-in period gave 9.81 dB, and a 5 ns step with two
lead-in periods 9.78 dB. In the cascade, 4 cycles in 37 samples puts
harmonics 1 to 10 in bins of their own at 108.1 kHz, 1.2 % below the
present 109.4 kHz. Its THD at tt read -60.51 dB in a direct run with the
frequency written as 108108 Hz and -61.41 dB in ``build/sim-new`` with
108108.1081 Hz, so the cascade's THD scatters by about 0.9 dB as well. 3
cycles in 32 samples at 93.75 kHz read -61.30 dB at 5 ns and -59.52 dB at
10 ns at tt. Tightening the benches until the criterion can resolve a
change would lengthen them, so it is left open.

Mismatch
--------

Mismatch samples use the kit's mismatch library with signoff's fixed seeds,
at tt. The sign-off run takes 40 samples on the offset bench (the
offset_sigma row) and on the pattern bench (the project's
static_hd2_below_basic row, which every sample must hold, design review S1
and T1). The figures on our extraction come from the sign-off run named
under Results and from the ``signoff sim`` commands of ``make fft-mc``,
``make mc500`` and ``make fft512``, run outside CI on 2026-12-22 on the same
netlists. The figures on Magic's
come from the CI run named under Results and from ``make fft-mc`` on the
layouts of commit 4c952df. ``make fft512`` gave a THD of -58.2 to -66.7 dB
and an HD2 improvement of 15.7 to 23.2 dB over the five corners, the worst
at ff and fs, against -46 dB and 8 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 12 27 27

   * - Figure
     - Samples
     - Ours, worst sample (seed)
     - Magic's, worst sample (seed)
   * - offset sigma, offset bench (sign-off run)
     - 40
     - 0.421 uA, mean -0.054 uA, -0.93 uA (28)
     - 0.377 uA, mean -0.111 uA, -0.76 uA (9)
   * - static HD2 improvement, pattern bench (sign-off run)
     - 40
     - least 9.26 dB (34), mean 24.3 dB
     - least 8.68 dB (9), mean 20.2 dB
   * - HD2 improvement, fft short form (``make fft-mc``)
     - 40
     - least 9.27 dB (34), mean 18.0 dB
     - least 8.70 dB (9), mean 17.6 dB
   * - offset sigma, offset bench (``make mc500``)
     - 500
     - 0.427 uA, mean -0.090 uA, -1.27 uA (406)
     - not run

A seed does not give the two netlists the same sample. Each lists its
devices in another order, and the offsets of one seed differ by up to
1.2 uA between them while their nominal offsets differ by 0.02 uA, from a
40-sample offset run on Magic's netlist that repeated its sigma of
0.377 uA. A sigma taken from 40 samples carries about 11 % of spread of its
own, so the two sigmas agree within it.

The static HD2 from the pattern bench is the figure that CI holds in every
sample, in place of the fft, which would take CI past its time (T1). On our
extraction, for the five samples with the least fft improvement (seeds 34,
30, 3, 28 and 1) the static figure lies within 0.73 dB of the fft's, and
within 0.01 dB in seed 34, which binds. Where the improvement is large the
static figure reads higher, by up to 36 dB in seed 11, because the fft then
sees a floor of other terms that a static transfer does not have.

Seed 34 keeps 1.3 dB over the 8 dB row on our extraction, against 4.0 dB on
the schematic before the layout step (seed 38 at 12.02 dB). The memory
gates' loads, which are not yet in the 2:1 ratio of their devices (see
Layout), take the margin, and balancing them is the first thing to try when
the row needs room.

Balancing the memory gate loads
-------------------------------

The compensation cancels an error only where it is equal in both memories of
a pair (see Layout). A load to a rail cancels when Mn2's is twice Mn1's and
Mp2's twice Mp1's, and a coupling from a moving net only when it is the same
on both gates. On the layouts of commit c0bec9a our extraction gave gmn1
16.6 fF to vss and gmn2 23.0 fF, gmp1 11.1 fF to the rails and gmp2
15.1 fF, and M0's gate g0 coupled 2.0 and 1.8 fF to gmn1 and gmn2.

The study
~~~~~~~~~

``python3 analysis/parasitics.py variants`` sorts every capacitor of
``build/pex/sicell.spice`` into the first of five classes that it fits, and
writes a variant of the netlist without each class, with each class alone,
without the part of e on the memory gates, and one with gmn2's and gmp2's
loads to the rails scaled to exactly twice gmn1's and gmp1's.

.. list-table:: Classes of capacitance in ``sicell`` (commit c0bec9a)
   :header-rows: 1
   :widths: 8 62 30

   * - Class
     - Capacitors
     - Sum (fF)
   * - a
     - gmn1, gmn2, gmp1 and gmp2 to vss and vdd
     - 65.8
   * - b
     - g0 and vpr to a memory gate
     - 6.9
   * - c
     - a memory gate to another
     - 2.0
   * - d
     - any other capacitor on a drain of the memories, the cascode drains
       inv_p and inv_n, or iout
     - 238.2
   * - e
     - all the rest, the memory gates' couplings to other nets included
     - 462.9

Each variant was run on the pattern bench over the 40 mismatch samples at
tt with ``taskset -c 6,7 signoff sim CONFIG pattern --corner tt --samples 40
--out build/study/NAME -j 2`` on 2026-12-23, where CONFIG is a copy of
``signoff/si_memory.toml`` whose ``extracted`` points at the variant, and the
basic cell keeps its own extracted netlist. The least and the mean come from
``benches/samples.py``. signoff refuses a netlist that holds under half of
the wiring that Magic finds (825.8 fF), so the variant without e (313 fF),
the one without any capacitor and those with one class alone but e could not
be run. In place of the first, ``without_e_gates`` takes out only e's part
on the memory gates, 3.2 fF of couplings to n0, ni, nio, pr and other nets.

.. list-table:: Least static HD2 improvement over 40 samples at tt
   :header-rows: 1
   :widths: 46 30 24

   * - Netlist of ``sicell``
     - Least (seed)
     - Mean
   * - as extracted, commit c0bec9a (``full``)
     - 9.26 dB (34)
     - 24.3 dB
   * - without a (``without_a``)
     - 9.97 dB (30)
     - 23.9 dB
   * - without b (``without_b``)
     - 9.42 dB (34)
     - 24.3 dB
   * - without c (``without_c``)
     - 9.72 dB (30)
     - 24.1 dB
   * - without d (``without_d``)
     - 9.09 dB (30)
     - 22.1 dB
   * - without e on the memory gates (``without_e_gates``)
     - 9.39 dB (30)
     - 23.7 dB
   * - with e alone (``only_e``)
     - 10.18 dB (34)
     - 23.9 dB
   * - a of gmn2 and gmp2 scaled to twice gmn1's and gmp1's (``ratio``)
     - 10.08 dB (34)
     - 23.1 dB
   * - mended layout, this commit (``mended``)
     - 10.09 dB (30)
     - 23.3 dB

Taking out any one class moves the least by 0.7 dB or less, and seeds 30
and 34 bind in every run of the table, between 9.09 and 10.45 dB. The class
that costs the most is a, the unbalanced loads to the rails, which gives
back 0.70 dB at the least and 1.00 dB in seed 34 when it is taken out. The
couplings b and c and e's part on the memory gates give back 0.16, 0.46 and
0.13 dB. The drain wiring d helps, since the least falls by 0.17 dB and the
mean by 2.2 dB without it. With a of gmn2 and gmp2 scaled to twice gmn1's
and gmp1's the least is 10.08 dB, 0.81 dB over the netlist as extracted, and
the mended layout below gives the same.

With e alone, which leaves the memory gates with 3.2 fF of wiring, the least
is 10.18 dB, so the rest of the gap to the schematic's least (see Mismatch)
lies in no capacitor on the memory gates. A seed does not draw the same sample on two netlists
(see Mismatch), so part of that gap may lie in the samples and not in the
layout.

The mend
~~~~~~~~

``blocks/sicell/layout.py`` gives the router a load for gmn2 and gmp2
(``LOADS``). Each of the two trunks is drawn up to 20.0 um (gmn2) and
13.8 um (gmp2) further left in its channel, beside the channel's vss trunk,
and a vss strip runs one pitch above the whole trunk, joined to the vss
trunk by a Metal5 strap at its left end. The rail then faces the trunk on
both sides. A rail may come close to a memory gate, so every other net keeps
its 1 um from the memory gates' wiring, and the router cuts a load back one
pitch at a time where a sizing moves the pins so that the longer trunk would
come within 1 um of the first memory gate's (``tests/test_layout.py`` draws
Mn2 in three half units). The cell's outline does not change.

``python3 analysis/parasitics.py loads build/pex/sicell.spice`` sums every
capacitor of our extraction on each memory gate, which is the gate's wiring
without the device gates, and ``--check`` fails unless gmn2/gmn1 and
gmp2/gmp1 lie at 2 within 5 %. ``tests/test_parasitics.py`` holds the drawn
cell to it, with netlists just past the bound at 1.89 and 2.11 in both pairs
and just inside it, and a missing or garbled netlist or gate net fails.

.. list-table:: Wiring load of each memory gate in our extraction (fF)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Net or ratio
     - Commit c0bec9a, total
     - Mended, total
     - Commit c0bec9a, to the rails
     - Mended, to the rails
   * - gmn1
     - 20.5
     - 20.6
     - 16.6
     - 16.6
   * - gmn2
     - 28.1
     - 41.2
     - 23.0
     - 35.8
   * - gmp1
     - 13.9
     - 13.9
     - 11.1
     - 11.1
   * - gmp2
     - 18.1
     - 27.1
     - 15.1
     - 24.1
   * - gmn2/gmn1
     - 1.37
     - 2.00
     - 1.38
     - 2.15
   * - gmp2/gmp1
     - 1.30
     - 1.95
     - 1.36
     - 2.18

The totals hold the couplings to g0 and vpr, which are equal on both gates,
so the loads to the rails alone lie a little above 2 once the totals are in
ratio. The added load to vss on gmn2 is 12.85 fF in our extraction. From
the kit's values, the 19.855 um of new trunk faces vss on both sides at the 0.21 um Metal4
spacing (49.526 aF/um over 0.214 um, 231.4 aF/um a side) and has 8.9 aF/um2
of area and 29.1 aF/um of fringe on each edge to the substrate, 522.8 aF/um
in all, and the 10.18 um of the old trunk gains one side, 12.74 fF together,
0.9 % under the extraction.

The pattern bench over the 40 samples on the mended netlists (``--out
build/study/mended``, the layouts of this commit) gives a least of
10.09 dB in seed 30 and a mean of 23.3 dB, against 9.26 dB (seed 34) and
24.3 dB before. The goal of 11 dB is not met. The nominal runs ``taskset -c
6,7 signoff sim signoff/si_memory.toml offset fft --corner tt --samples 0``
before and after the mend give the table below. The THD and the HD2
improvement gain 1.3 dB, but the offset grows from 0.065 to 0.154 uA and the
pattern bench's nominal error from 0.06 to 0.20 uA. Both stay inside their
rows, but the signal-independent part of the error moved the wrong way, and
its cause was not looked for.

.. list-table:: Nominal figures at tt on our extraction
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Commit c0bec9a
     - Mended
   * - THD (dB)
     - -60.93
     - -62.19
   * - HD2 improvement (dB)
     - 17.43
     - 18.75
   * - offset (uA)
     - -0.065
     - 0.154
   * - gain error (%)
     - 0.18
     - 0.26
   * - pattern error, nominal (uA)
     - 0.06
     - 0.20

Corner crossings
----------------

``make crossings`` runs the step, offset, supply, pattern and cascade benches
on the extracted cells once at ss, -40 C and 1.08 V and once at ff, 125 C
and 1.08 V. Each cell gives the figure on our extraction, from ``signoff sim``
with the target's arguments on 2026-12-22 on the netlists of the commit that
added ``lizprim/pex.py``, then on Magic's, from the run of the same target
on 2026-12-22 on the layouts of commit 4c952df, and then the schematic's
from the earlier run of the target. The MIM corners bcs and wcs are not
run, because neither cell holds a cap_cmim or any other passive device, and
the memories hold their charge on MOS gates.

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 26

   * - Row
     - Limit
     - ss, -40 C
     - ff, 125 C
   * - offset (uA)
     - 0.4
     - 0.011 / 0.007 / 0.009
     - 0.854 / 0.843 / 0.746 (missed)
   * - settling (ns)
     - 200
     - 26.5 / 26.8 / 24.8
     - 40.4 / 40.4 / 37.5
   * - supply current (uA)
     - 200
     - 190.9 / 190.9 / 191.4
     - 191.7 / 191.7 / 191.9
   * - pattern (uA)
     - 0.5
     - 0.052 / 0.035 / 0.066
     - 0.999 / 0.986 / 0.870 (missed)
   * - cascade THD (dB)
     - -46
     - -65.1 / -65.3 / -62.8
     - -47.2 / -47.3 / -47.4
   * - cascade offset (uA)
     - 0.4
     - 0.015 / 0.015 / 0.015
     - 0.501 / 0.502 / 0.516 (missed)
   * - static HD2 improvement (dB)
     - 8
     - 20.0 / 19.8 / 20.9
     - 6.7 / 6.9 / 8.3 (missed on both extractions)

At ff, 125 C and 1.08 V M0's low-voltage cascode runs out of room, and M0's
drain sits under its copies'. That gives the misses, which stay in
``signoff/pending`` as ``plan:sizing:crossings``. Both extractions add a
fourth, the static HD2 improvement, which falls 1.3 dB short of the 8 dB
that the specification asks at its own corners. The attempts to mend the
crossing are recorded in ``doc/design_review.rst``.

Process, temperature and supply
-------------------------------

``make pvt`` runs the shortest bench of every row of the compensated cell at
each of the five process corners, at -40, 27 and 125 C and at 1.08, 1.2 and
1.32 V, without mismatch, on our extraction. ``make pvt-doc`` writes each
row's worst figure over the 45 points and every missed point into
"Process, temperature and supply of sicell" (``doc/pvt.rst``), which names
the commit and the date of its runs. The grid is not part of CI.

Operation at 125 C
------------------

Heat takes headroom from the NMOS mirrors. The NMOS units run near weak
inversion (gm/Id about 10 at tt), so M0's gate falls from 0.338 V at 27 C to
0.300 V at 125 C with 10 uA in it, while the cascode gate vcn stays where it
is. M0's low-voltage cascode then has almost no drain-source voltage left
at the -10 uA end of the signal, M0's drain falls under its copies', and the
copies take a few percent more current than M0 at small signals. Mn2 counts
twice and Mn1 once, so the compensation leaves that curvature at the output.
The NMOS inverter, which carries a constant 20 uA, had the same trouble and
gave most of the offset. Design review W1 gives the runs that separate these
terms from leakage and from the cascode bias.

The repair draws the NMOS inverter in two half units a side, so that its
gate sits higher, sets M0's drain 20 mV lower at tt, and widens the memory
switches to 6 um, which makes the basic cell's feedthrough term larger than
the compensated cell's remaining copy errors at 125 C. The memory gates'
loads are balanced (see Balancing the memory gate loads), and the PMOS
samplers' switches have a size of their own, which sets the constant offset
(design review W2). It is the memory switches' width at present.

The table gives the static HD2 improvement, the pattern error and the
offset at the 13 points of the attempts in design review W1, on our
extraction of the repaired cell, from study runs of ``benches/pattern.sp``
and ``benches/offset.sp`` with their post scripts, without mismatch, on
2026-12-23. ``make pvt`` runs the full grid of 45 points and ``make pvt-doc``
writes its worst figures into ``doc/pvt.rst``. The grid has not been run
whole on the repaired cell yet, which ``signoff/pending`` says.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Point
     - Static HD2 improvement (dB)
     - Pattern error (uA)
     - Offset (uA)
   * - tt, 27 C, 1.2 V
     - 20.29
     - 0.068
     - -0.015
   * - tt, 125 C, 1.2 V
     - 10.28
     - 0.089
     - -0.013
   * - ff, 125 C, 1.2 V
     - 9.39
     - 0.110
     - -0.040
   * - ss, 125 C, 1.2 V
     - 12.26
     - 0.073
     - 0.000
   * - sf, 125 C, 1.2 V
     - 10.36
     - 0.080
     - 0.003
   * - fs, 125 C, 1.2 V
     - 9.71
     - 0.078
     - -0.056
   * - ff, 125 C, 1.08 V
     - 8.47
     - 0.472
     - 0.341
   * - ss, 125 C, 1.08 V
     - 8.23
     - 0.463
     - 0.377
   * - fs, 125 C, 1.08 V
     - 7.91 (missed)
     - 0.441
     - 0.321
   * - ss, -40 C, 1.08 V
     - 21.26
     - 0.144
     - 0.082
   * - ff, -40 C, 1.32 V
     - 16.83
     - 0.217
     - -0.207
   * - ff, 27 C, 1.2 V
     - 17.45
     - 0.070
     - -0.063
   * - fs, 27 C, 1.2 V
     - 17.73
     - 0.074
     - -0.070

One point still misses the static HD2 row, fs at 125 C and 1.08 V, by
0.09 dB. Design review W1 gives the attempts and why a wider switch does
not mend it, and ``signoff/pending`` lists it. The figures of the sections
above, from "Results at the five corners" to "Corner crossings", come from
the runs they name on the cell before this repair.

Planted faults
--------------

The cell faults are patches under ``tests/faults/`` that signoff applies to a
copy of the project before the entry's build. Each is judged on the
netlists of our extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - Patch, build
     - Caught by
   * - ratio_1p5
     - Mn2 with three half units in ``sizing.toml``, ``make pex``
     - not caught on hd2_below_basic, as the analysis predicts (R4). Listed
       as ``si_memory:faults:ratio_1p5``
   * - ratio_1p5_rows
     - the same patch
     - the offset row
   * - inverter_reversed
     - the gates of MPI and MPIO moved from inv_p to iout in the schematic
       and in the device plan, ``make pex``
     - the pattern row
   * - switch_gate_spacing
     - MSMN1N pushed towards the memory array after routing, its gate finger
       0.10 um from the array's poly, in ``layout.py`` only, ``make
       layouts``
     - drc (Gat.b)
   * - ring_deleted
     - the centroid array drawn without its ring, ``make layouts``
     - ``make check-cell-rings``: the memory arrays' gates lie in no closed
       ptap ring

In the sign-off run on our extraction named under Results, ratio_1p5_rows
read 10.01 to 10.05 uA of offset and inverter_reversed a pattern error of
10.8 to 24.9 uA at the five corners. ratio_1p5 kept an HD2 improvement of
15.2 to 23.7 dB (14.8 to 23.3 dB on Magic's extraction). drc reported
Gat.b twice under switch_gate_spacing, beside Act.c, Gat.f, pSD.d, pSD.j and
Cnt.f errors where the moved switch overlaps the array's ring, and
``make check-cell-rings`` reported 106 problems in the two cells under
ring_deleted: 56 NMOS gates in no closed ptap ring, and 50 PMOS gates that
lost the NWell which their ring had drawn.

switch_gate_spacing builds with ``make layouts`` and not ``make pex``. The
moved switch leaves three pieces of its wiring on no device, and our
extraction refuses a layout with nets that touch no device and no port,
since in these cells such a net can only be a broken wire. With ``make
pex`` the entry's build failed, which signoff counts as no catch, so the
entry remakes the layouts only and drc judges it as it was planted to be
judged.

Output noise
------------

The output_noise row is the spread of the held output from the devices' own
noise. ``benches/noise.py`` is a command bench. It finds the operating point
of the cell in the track phase at zero input, and runs one ``.noise``
analysis in which each device of the extracted netlist sits alone with its
terminals held at that point. Each drain-current density is fitted as white
plus 1/f, the kit's flicker exponent being 1, and becomes a trnoise current
source from drain to source with a step of 0.3 ns. A switch's source is
multiplied by its clock, since an open switch carries no noise current. A
dummy with its drain and source on one net gets none. The transient runs 13
periods, and the figure is the standard deviation of the 12 held outputs at
940 ns after the first. The 65-period record of the runs below took 21 to
28 min on our extraction, so the short record should take 4 to 6 min on one
core in CI. That is scaled from those runs and not yet measured. The
standard deviation of 12 samples scatters by 21 % (one sigma) on its own,
so the figure only shows that the sources reach the output at about the
right level, and the row stays printed only.

An ideal ammeter on the output would see the output devices' noise up to the
sources' own Nyquist frequency of 1.7 GHz, and the figure would follow the
step. The output current is therefore read through a noiseless first-order
filter of 4 ns, the input time constant of a following cell (design review
H2). The filter is made of controlled sources, which carry no noise.

.. list-table::
   :header-rows: 1
   :widths: 28 36 18 18

   * - Netlist (64 held outputs)
     - Figure of each run (nA)
     - Mean (nA)
     - Run time
   * - our extraction
     - 66.4, 78.6, 61.5, 94.7, 76.1, 67.7, 70.8, 67.7
     - 72.9
     - 21 to 28 min
   * - schematic
     - 71.5, 86.4, 69.6, 71.3
     - 74.7
     - 7.5 to 8.7 min

These runs used the earlier record of 65 periods and 64 held outputs. The
first three runs on our extraction are ``signoff sim`` runs of the bench at
tt, the fourth is the sign-off inside the CI run of commit 91792d4, and
the last four are ``signoff sim signoff/si_memory.toml noise --corner tt
--samples 0`` again, four at once. trnoise takes no seed, neither from
``.option seed`` nor from ``setseed`` or ``rndseed``, so each run draws new
noise and the figure moves by 14 % (one sigma) from run to run. The row is
printed only (design review H3). The CI run's 94.7 nA holds one held output
of -367 nA, 320 nA from its mean or 4.6 times the other runs' typical
spread, and reads 86.2 nA without it (H6).

The method is held to ``.noise`` in two ways, since a short record cannot
tell a factor of 2 in power from its own scatter, and trnoise draws new
noise in every run.

``tests/test_noise.py`` checks one device. It takes the source that the bench
writes for M0 of the schematic at tt and drives the white part of it into a
noiseless load. The drawn density between 5 and 30 MHz must lie within the
square root of 2 of M0's own ``.noise`` density in the same band, halfway
between agreement and a factor of 2 on a log scale. The white part is drawn
with trrandom at the same amplitude and step, because trrandom repeats under
``.option seed`` where trnoise does not, so the case gives the same ratio in
every run. The test also scales the source so that its density lands just
past the bound and just inside it on each side, and only the two cases inside
may pass. The trnoise amplitudes themselves are held to the densities that
they stand for with a source into a noiseless load, whose periodogram must
give the white density within 5 % and the 1/f density within 15 %.

``make noise-check`` checks the whole cell outside CI. With phi1 held high
the cell tracks, and the filtered output sampled every 20 ns gives
independent samples. The rms of the 495 samples from 100 ns to 10 us must lie
within the fourth root of 2 of the ``.noise`` integral of the same deck from
the record's lowest frequency to 10 GHz, which is 5.4 sigma of the rms of
495 samples from agreement and from a factor of 2 in power. The target runs
on our extraction at tt (``benches/noise.py check``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Sampled rms (nA)
     - ``.noise`` integral (nA)
     - Ratio
   * - schematic, 495 samples
     - 52.42
     - 51.37
     - 1.020
   * - schematic, 745 samples
     - 52.55
     - 51.44
     - 1.022
   * - schematic, step 0.15 ns, 246 samples
     - 48.71
     - 51.26
     - 0.950
   * - our extraction, 745 samples
     - 49.38
     - 50.80
     - 0.972
   * - our extraction, 495 samples (``make noise-check``)
     - 49.91
     - 50.74
     - 0.984

The first four runs are those of the earlier pytest case and its longer
forms, made before the comparison moved to ``make noise-check``. The last is
``make noise-check`` on commit 4a48937 (folder ``build/noise-check``), which
took 11 min 18 s on one core shared with other runs, 4 min 12 s of it in
CPU time. At a step of 0.15 ns the ratio was 0.950, within the 4.5 % spread
of its 246 samples, so the filtered figure does not follow the step.

Hand-over views
---------------

Each cell is handed over as the views below. The LEF and SPICE views are
committed under ``views/``, and ``make views`` writes them again into
``build/views/`` from the layout and the xschem netlist, each with a first
line that names its generator. signoff's rebuilt check holds the committed
copies equal to the rebuilt ones, and ``make update-views`` copies the
rebuilt ones into ``views/`` after a change. The LEF pins carry the
directions of the schematic's PININFO, and pytest holds their order and
directions to the committed SPICE view.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - View
     - File
     - Made by
   * - symbol
     - ``blocks/CELL/CELL.sym``
     - drawn in xschem
   * - LEF
     - ``views/lef/CELL.lef``
     - the layout generator's LEF writer, through ``make views``
   * - SPICE
     - ``views/spice/CELL.spice``
     - the xschem netlist with its sizes, through ``make views``
   * - Verilog-A
     - ``models/sicell.va``
     - written directly in Verilog-A, with offset, gain error and HD2 fitted to the
       sign-off figures at tt (below)
   * - datasheet
     - ``doc/datasheet.rst``
     - ``make datasheet``, from the sign-off run and the runs outside CI

Behavioural model
-----------------

``models/sicell.va`` models the compensated cell for system simulation. The
input takes its current into a fixed voltage of 0.5466 V through 2.95 kOhm,
as the transistor cell's input does at tt. An internal memory node follows
the input while phi1 is above vdd/2 and holds when it falls, and the output
sinks the held current with the offset, gain error and square-law term of
its parameters. The HD2 parameter is given in dBc at the benches' full scale
of 10 uA. The model also draws the cell's supply current and the bias pin's
current from vdd. It has no output resistance, no supply dependence, no
settling and no charge injection, and it models tt only.

OpenVAF compiles an ``@(cross())`` event but runs its body at every step, so
the hold is a capacitor on the memory node that a switch on phi1 connects to
the input (design review H1).

``make models`` compiles it with OpenVAF into ``build/osdi/sicell.osdi``, and
``make model-check`` runs ``benches/model.py``. It runs the fft and offset
decks with the model in place of the cells, computes the transistor figures
from the records of the last sign-off run at tt with the same post scripts,
and fails where a difference passes its bound. fft.py reads the gain from
the fundamental of the held output against the input's at the hold instant.
It gives the gain a sign, so a model whose output is inverted reads a gain
error near -200 %. The parameters were fitted with ``benches/model.py
--fit`` to the records of ``signoff sim signoff/si_memory.toml fft offset
--corner tt --samples 0`` on the repaired cell (see Operation at 125 C), on
2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Model
     - Transistor cell
     - Difference
     - Bound
   * - offset (uA)
     - -0.0155
     - -0.0155
     - 0.0000
     - 0.05
   * - gain error (%)
     - 0.4422
     - 0.4402
     - 0.0020
     - 0.2
   * - HD2 (dBc)
     - -58.7319
     - -58.7190
     - -0.0129
     - 2

The figures come from ``benches/model.py`` on the records of that run.
pytest (``tests/test_model.py``) runs the model from a copy of the
records. Each bound is passed just inside and failed just past, on both
sides, and an inverted output fails. A missing or garbled record or OSDI
file fails too. The model's HD2 and offset agree with the hand formula
HD2 = a2 A / (2 a1) and its offset parameter within 0.2 dB at 0.3 uA, 1 %
and -50 dBc. Before the repair, the gain error of the transistor cell from
a straight-line fit of its held samples against the input was 0.1776 %,
against 0.1784 % from the fft.

Checks of the benches
---------------------

The post scripts have tests on synthetic records with known answers. The
figures were also checked against a second simulation or computation, first
on the schematic and then, for the benches that changed in the layout step,
on the extracted cells of the layout before the cascodes went to one finger
a unit (the layout of commit 6da5a30 with spread gate tracks).

- The static HD2 of the pattern bench lies within 1.5 dB of the fft's at tt
  (``tests/test_static_hd2.py``), on the schematic.
- The fft bench at tt on the schematic was run once more at reltol = 1e-6,
  vntol = 1 nV, trtol = 1 and a 0.5 ns maximum step, which gave HD2
  -57.71 dBc, HD3 -70.28 dBc and an HD2 improvement of 18.57 dB. The bench
  (trtol = 1, 5 ns) gave -57.76 dBc, -69.93 dBc and 18.63 dB.
- The pattern bench at tt on the extracted cell, at reltol = 1e-6 and
  0.5 ns, gave a static HD2 of -58.23 dBc and a largest error of 0.0718 uA.
  At the bench's reltol = 1e-4 and trtol = 1, a 2 ns step gave -58.68 dBc
  and 0.0714 uA in 37 s, 3 ns gave -58.18 dBc and 0.0695 uA in 21 s, and
  4 ns gave -58.80 dBc and 0.0698 uA in 19 s, on one core each with four
  runs going at once. The bench steps at 3 ns. The lead-in of 2 periods
  instead of 8 moved the static HD2 by 0.25 dB and the largest error by
  less than 1 nA there.
- The cascade bench at tt on the extracted cells, at reltol = 1e-6 and
  vntol = 1 nV, gave a THD of -58.47 dB, an HD2 of -58.78 dBc and an offset
  of 0.0650 uA in the form of 13 cycles in 128 samples, and -58.36 dB,
  -58.68 dBc and 0.0651 uA in the form of 7 cycles in 64, so the two forms
  agree within 0.11 dB. At reltol = 1e-4 the short form read -57.84 dB with
  the default truncation tolerance at 2 ns, -58.44 dB with trtol = 1 at
  2 ns in 212 s, and -58.55 dB with trtol = 1 at 5 ns in 128 s. The bench
  takes the last.
- The offset bench at tt on the extracted cell gave -0.0015 uA both from 16
  held samples after 8 lead-in periods and from 4 samples with none.
- ``benches/samples.py`` gives the same offset sigma and least static HD2
  improvement over the 40 samples as signoff does, on the schematic.
