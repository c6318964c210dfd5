Analog mux and test top
=======================

This page describes ``amux4``, the 4:1 transmission-gate mux that brings
the memory cells' outputs to one test pin, and ``si_top``, which places
both memory cells and the mux.

The design
----------

Each channel of amux4 is a transmission gate from in\ *k* to out, built
from an nmos and a pmos sampling switch of the switch primitive, both
4/0.13 um. The nmos gate is on sel\ *k* and the pmos gate on its
complement, which an inverter of the channel's own drives. A channel is
closed while its select is high, and the selects are one-hot. Selecting two
channels at once joins their inputs, and nothing in the mux prevents it.

The gate width was chosen for the cells' outputs. A memory cell's output
carries up to 10 uA, and the largest on-resistance, at mid-supply where
both devices have the least overdrive, drops a few tens of millivolts
across the gate at every corner. A wider gate would add leakage and
capacitance at the cells' outputs for little gain.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
   * - MN0 to MN3
     - sg13_lv_nmos, nmos switch of channel *k*
     - 4/0.13
     - 1
   * - MP0 to MP3
     - sg13_lv_pmos, pmos switch of channel *k*
     - 4/0.13
     - 1
   * - MIN0 to MIN3
     - sg13_lv_nmos, select inverter
     - 1/0.13
     - 2
   * - MIP0 to MIP3
     - sg13_lv_pmos, select inverter
     - 2/0.13
     - 2

The schematic ``blocks/amux4/amux4.sch`` is drawn by
``blocks/amux4/schematic.py`` from the device list in
``blocks/amux4/mux.py``, and ``amux4.sym`` is its symbol.

.. figure:: pictures/amux4.svg

   amux4, as ``make pictures`` draws it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in0 to in3
     - input
     - channel inputs, in0 and in1 from the two memory cells in si_top
   * - out
     - output
     - the selected channel
   * - sel0 to sel3
     - input
     - one-hot selects, a channel is closed while its select is high
   * - vdd, vss
     - supply
     - 1.2 V and ground, also the pmos and nmos bulks

Layout
------

``blocks/amux4/layout.py`` draws the mux from the primitives. The four
inverters' nmos devices share one ptap ring and their pmos devices one ntap
ring, in the bottom row. Each switch keeps a ring of its own, and the eight
switches stand in two rows above, each gate's nmos and pmos side by side.
``lizprim/route.py`` routes every net on Metal4 trunks and Metal5 risers.
The mux's pins are small and close together, so its via stacks take pads
lying along a pin that is wider than it is tall, and standing pads on the
others (``pads = "by pin"``). The memory cells keep the router's first form,
standing pads everywhere, so that their layouts do not move.

The mux is 19.25 by 30.07 um, 578.85 um2 as signoff measures it.

The test top
------------

si_top places sicell, sicell_basic and amux4 in one row. The compensated
cell's output is wired to in0 and the basic cell's to in1, and the mux's
output is the test pin ``test``. The spare channels in2 and in3 are ports,
so that a known current can be measured through the mux alone. Both cells
share the clocks, and each has its own input and bias port.

``blocks/si_top/layout.py`` routes the top with the same router. A block's
pin is the whole Metal4 trunk under its port label, and a Metal5 riser from
a top-level trunk in the channel above or below lands on it. Every
top-level net but the rails keeps 1 um from the memory arrays of both cells,
which the cells' layouts pass up as keep-out boxes, so no clock, select or
output runs over a memory gate. si_top is 242.70 by 81.90 um,
19877 um2.

The selects should change before phi1 rises. A cell whose channel is not
selected has its output open, and while it samples, its output sits far
below the 0.6 V that a read holds it at. When the selects change during
phi2, the first held output of the newly selected cell that is read at the
test pin is wrong by several microamps, and the read one period later is
right.

.. list-table:: si_top ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - iin, iin_basic
     - input
     - input currents of sicell and sicell_basic
   * - ibias, ibias_basic
     - input
     - bias currents of sicell and sicell_basic
   * - phi1
     - input
     - the sampling clock, shared by both cells, with edges of about 100 ps
       at the cells (Memory cells, Ports)
   * - sel0 to sel3
     - input
     - the mux's selects
   * - in2, in3
     - input
     - the mux's spare channels
   * - test
     - output
     - the mux's output, the test pin
   * - vdd, vss
     - supply
     - 1.2 V and ground

Both layouts are DRC- and LVS-clean in ``signoff/amux4.toml``, which also
holds the committed LEF and SPICE views under ``views/`` equal to the
rebuilt ones. amux4 is signed off on our own extraction
(``build/pex/amux4.spice``), and si_top, which no bench simulates, on
signoff's.

Results
-------

Both rows of the specification are stretch rows. The ron bench
(``benches/ron.sp``) selects each channel in turn with its input at 0.3, 0.6
and 0.9 V and its output 10 mV below, and reads the current of the selected
input's source, so that the other channels' leakage stays out. The leak
bench (``benches/leak.sp``) selects channel 0 with in0 and out both at
half the supply, puts the three other inputs at ground and then at vdd,
and gives the larger output current. That current is the whole leakage at
the output node, the output-side junctions included.

The figures below come from ``signoff run signoff/amux4.toml`` on our
extraction of amux4, in the run named under Run times. All four channels
give the same figures.

.. list-table:: On-resistance and off leakage at 1.2 V and 27 C
   :header-rows: 1

   * - Corner
     - ron at 0.3 V (ohm)
     - ron at 0.6 V (ohm)
     - ron at 0.9 V (ohm)
     - off leakage (pA)
   * - tt
     - 293.4
     - 1337.8
     - 885.8
     - 291.4
   * - ss
     - 336.8
     - 2675.5
     - 1122.5
     - 15.9
   * - ff
     - 260.1
     - 788.9
     - 688.0
     - 2306.3
   * - sf
     - 313.5
     - 1461.8
     - 781.9
     - 768.8
   * - fs
     - 275.1
     - 1173.4
     - 993.4
     - 728.5

The on-resistance is largest at 0.6 V at every corner, 2.68 kohm at ss,
where 10 uA drops 27 mV. The leakage is largest at ff, from the unselected
pmos devices with their inputs at vdd.

``analysis/ron.py`` holds the bench to a hand calculation at one point. It
takes each device's output conductance from a run of that device alone at
the bench's bias, and adds the two conductances of the gate. At tt, 0.6 V
and channel 0 it gives 1336.9 ohm against the bench's 1337.8 ohm on
``tests/cases/amux4_schematic.spice``, and ``tests/test_amux4_benches.py``
holds the two within 2 %. In that run of ``analysis/ron.py`` the pmos
carries 26.8 % of the gate's conductance, so a lost device or a factor of
2 falls far outside the bound.

Planted fault
-------------

``tests/faults/mux_select_open.patch`` cuts the wire from sel1 to the gate
of channel 1's nmos switch in ``blocks/amux4/layout.py`` only. signoff
builds the patched copy with ``make layouts`` and catches it in lvs of
amux4, which finds 16 nets in the layout against 15 in the schematic, with
sel1 short of one nmos gate.

Run times
---------

The figures on this page come from ``make mux`` in the CI run of commit
a8b07d8 on a fresh clone, held to two cores. There ``signoff run
signoff/amux4.toml`` took 21 s, with drc at 13 s and the spec check at 12 s.

What is not checked
-------------------

The rows are simulated at 27 C and 1.2 V, as the specification asks, and
without mismatch. No bench of the sign-off switches the selects or
simulates si_top as a whole, so the charge that a channel injects into the
output when it opens or closes is not measured. A select change during
phi2 has been simulated outside the sign-off on our extraction, and it
gives the wrong first read described under The test top, which no check
holds.
