Memory cells
============

This page describes the two switched-current memory cells: ``sicell``, the
clock-feedthrough-compensated cell of "New Current Memory Cell with
Clock-feedthrough Reduction Scheme" (section III, Fig. 1(c)), and
``sicell_basic``, the single-memory cell that we measure it against. Both are
first-generation current memories. Both are drawn as xschem schematics and as
layouts from the primitives, and signoff judges every row of the
specification on the netlists that it extracts from the layouts.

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
   * - phi1, phi1b
     - input
     - sampling phase and its exact complement
   * - vdd, vss
     - supply
     - 1.2 V and ground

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
the arrays draw a unit. The bias copies sit in arrays of two units each, so
they have four fingers. Only the matched arrays carry edge dummies, one at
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
     - MPBC, MPNC, MPFC 24/1 in 2 fingers; MNBC, MNRC 42/1 in 4
   * - cascode gates
     - mos
     - MPCN 3/3, MNCG and MNCP 1.135/3, MPCG 1/3, one finger each
   * - common-gate input
     - mos
     - MPIN 30/0.5 in 2 fingers, bulk on vdd
   * - nmos memory array
     - centroid
     - M0, Mn1 10.5/3 (2 units), Mn2 21/3 (4 units); dummies 2.625/3
   * - nmos cascodes
     - mos
     - MN0C, MN1C 42/1, MN2C 84/1
   * - pmos sampler array
     - centroid
     - MpR, Mp1 6/1.5 (2 units), Mp2 12/1.5 (4 units); dummies 1.5/1.5
   * - pmos cascodes
     - mos
     - MPRC, MP1C 24/1, MP2C 48/1
   * - switches
     - switch
     - MSMN1N, MSMN2N, MSMP1N, MSMP2N, NMOS 4.5/0.13 on phi1
   * - pmos inverter of Mn1
     - centroid
     - MPI, MPIO 12/1.5 (4 units each); cascodes MPIC, MPIOC 48/1
   * - nmos inverter of Mp1
     - centroid
     - MNI, MNIO 21/3 (4 units each); cascodes MNIC, MNIOC 84/1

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
     - [MNIA, MNIC, MNIOC], [MNCG, MNCP]
   * - 2
     - MSMN1N, MNA, MSMN2N, [MN0C, MN1C, MN2C]
   * - 3
     - [MNBA, MNBC, MNRC], [MPBC, MPNC, MPFC, MPCN, MPCG, MPIN]
   * - 4
     - MSMP1N, MPA, MSMP2N, [MPRC, MP1C, MP2C]
   * - 5
     - [MPIA, MPIC, MPIOC], MPBA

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
gate's own switch may come closer, inside that switch. phi1, phi1b and iout
also stay off both memory arrays. The arrays' gate tracks are spread 0.82 um
further apart than the Metal2 pitch (the centroid's ``gate_space``), because
M0's gate follows the input while the memories hold. The two couplings from
M0's gate to the memory gates are then 2.3 and 1.7 fF, and the one between
the memory gates 1.1 fF, in the extraction of ``signoff extract``. Design
review L1 and L2 give the figures of the first routings.

The compensation cancels an error only where it is equal in both memories
of a pair, so the wiring on each memory gate matters in two ways. A coupling
from a moving net cancels when it is the same on both gates, as the
switches' own overlap does. A load to a rail cancels when Mn2's is twice
Mn1's. In the committed layout gmn1 has 17.5 fF to vss and gmn2 26.8 fF,
and gmp1 6.9 fF to the rails and gmp2 13.7 fF.

.. list-table:: Size of the drawn cells (signoff's figures)
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Width by height (um)
     - Area (um2)
   * - sicell
     - 113.29 by 83.20
     - 9426
   * - sicell_basic
     - 98.42 by 40.65
     - 4001

The stretch rows ask for sicell within 60 by 60 um. The placed primitives
with their rings alone cover 4901 um2, so the rows are missed at these sizes
and stay listed as ``plan:si_memory:area`` (design review, attempts at the
area).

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
     - THD, HD2 and offset of two cells on phi1 and phi2, read in the second
       cell's hold
   * - fft512
     - ``fft512.sp``, ``fft.py``
     - the fft's figures from 512 samples of 13 cycles, outside CI

Results at the five corners
---------------------------

The figures below come from the sign-off run ``HOME=$(mktemp -d) taskset -c
0,1 make memory`` of 2026-12-22 on the sources of commit ed0dec3, read from
its ``build/signoff/si_memory/spec/values.csv``. Every row is met on the
schematic at the five corners, at 1.2 V and 27 C. The specification's rows
stay open in ``signoff/pending`` until the extracted cells meet them.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - THD (dB)
     - at most -46
     - -57.4
     - -58.2
     - -54.9
     - -59.7
     - -55.2
   * - HD2 below the basic cell (dB)
     - at least 8
     - 18.6
     - 18.7
     - 16.6
     - 20.8
     - 16.6
   * - offset magnitude (uA)
     - at most 0.4
     - 0.083
     - 0.080
     - 0.095
     - 0.060
     - 0.112
   * - settling (ns)
     - at most 200
     - 30.0
     - 29.0
     - 19.0
     - 19.7
     - 32.8
   * - supply current (uA)
     - at most 200
     - 192.1
     - 192.0
     - 192.2
     - 192.0
     - 192.2
   * - pattern error (uA)
     - at most 0.5
     - 0.102
     - 0.093
     - 0.108
     - 0.087
     - 0.131
   * - cascade THD (dB)
     - at most -46
     - -58.9
     - -59.7
     - -59.2
     - -59.5
     - -57.0
   * - cascade offset (uA)
     - at most 0.4
     - 0.064
     - 0.019
     - 0.106
     - 0.084
     - 0.043
   * - THD, stretch (dB)
     - at most -56
     - -57.4
     - -58.2
     - -54.9
     - -59.7
     - -55.2
   * - HD2 (dBc)
     - printed
     - -57.8
     - -58.4
     - -55.0
     - -60.2
     - -55.4
   * - HD3 (dBc)
     - printed
     - -69.9
     - -71.5
     - -75.2
     - -69.9
     - -70.6
   * - basic cell HD2 (dBc)
     - printed
     - -39.1
     - -39.7
     - -38.3
     - -39.4
     - -38.8
   * - basic cell HD3 (dBc)
     - printed
     - -64.3
     - -64.4
     - -66.1
     - -64.2
     - -64.9
   * - static HD2 (dBc)
     - printed
     - -58.2
     - -59.5
     - -55.4
     - -60.8
     - -56.1
   * - basic cell static HD2 (dBc)
     - printed
     - -39.1
     - -39.6
     - -38.3
     - -39.4
     - -38.7
   * - basic cell pattern error (uA)
     - printed
     - 3.1
     - 3.0
     - 3.3
     - 3.1
     - 3.2
   * - cascade HD2 (dBc)
     - printed
     - -59.7
     - -61.0
     - -59.6
     - -60.0
     - -58.2

The least margins are 8.6 dB on the HD2 improvement (fs), 8.9 dB on THD
(ff), 0.29 uA on the offset (fs) and 7.8 uA on the supply current (fs). The
stretch THD of -56 dB is missed at ff and fs, and stays listed as
``plan:si_memory:thd_stretch``. The basic cell's feedthrough makes its HD2
about 17 to 21 dB worse than the compensated cell's at every corner, and its
held error of 3.0 to 3.3 uA is the reason that its pattern row is only
printed (design review T3).

The compensated cell draws 192 uA at every corner, because every branch is
set by ratio from ibias, and the basic cell 90 uA (fft bench). The hold and
tracking settling to 0.1 uA take 19 to 33 ns, far inside the 200 ns row, so
the 450 ns phases leave a wide margin for the extracted cell.

Run times
---------

The sign-off run named above took 27 min 38 s of wall time held to two cores
with ``taskset -c 0,1``, of which the spec check took 1371 s and the faults
check 284 s. The times of single runs come from the timestamps of its run
folders, with two runs going at once. The cascade's runs ended after the
timestamps were read, so its time comes from an earlier run of the same deck
on two cores, which was slower by a loaded machine.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Bench
     - Runs
     - Median (s)
     - Longest (s)
   * - fft
     - 5 corners
     - 57
     - 63
   * - offset
     - 5 corners, 40 samples
     - 11
     - 15
   * - pattern
     - 5 corners, 40 samples
     - 20
     - 26
   * - step
     - 5 corners
     - 10
     - 12
   * - supply
     - 5 corners
     - 8
     - 9
   * - cascade
     - 5 corners
     - 147 (earlier run)
     - 151 (earlier run)

The faults check runs each entry's row alone on one core: ratio_1p5 (the fft
at five corners) took 280 s, inverter_reversed (pattern) 94 s and
ratio_1p5_rows (offset) 62 s.

Mismatch
--------

Mismatch samples use the kit's mismatch library with signoff's fixed seeds,
at tt. The sign-off run takes 40 samples on the offset bench (the
offset_sigma row) and on the pattern bench (the project's
static_hd2_below_basic row, which every sample must hold, design review S1
and T1). The runs outside CI were made on 2026-12-22 with ``make fft-mc``,
``make mc500`` and ``make fft512`` on the same netlists and decks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Samples
     - Result
     - Worst sample (seed)
   * - offset sigma, offset bench (sign-off run)
     - 40
     - 0.433 uA, mean -0.049 uA
     - -0.96 uA (18)
   * - static HD2 improvement, pattern bench (sign-off run)
     - 40
     - least 12.02 dB, mean 21.6 dB
     - 12.02 dB (38)
   * - HD2 improvement, fft short form (``make fft-mc``)
     - 40
     - least 12.02 dB, mean 19.8 dB
     - 12.02 dB (38)
   * - offset sigma, offset bench (``make mc500``)
     - 500
     - 0.414 uA, mean -0.041 uA
     - -1.35 uA (150)

The static HD2 from the pattern bench is the figure that CI holds in every
sample, in place of the fft, which would take CI past its time (T1). For the
five samples with the least fft improvement (seeds 38, 22, 33, 24 and 23)
the static figure lies within 0.26 dB of the fft's. Where the improvement is
large the static figure reads higher, by up to 21 dB in seed 10, because the
fft then sees a floor of other terms that a static transfer does not have.
The row that binds is the least sample, and there the two agree.

The 512-sample form of the fft (``make fft512``) meets the THD and HD2
improvement rows at the five corners. Its worst THD is -55.2 dB and its
least HD2 improvement 16.9 dB, both at ff.

Corner crossings
----------------

``make crossings`` runs the step, offset, supply, pattern and cascade benches
on the extracted cells once at ss, -40 C and 1.08 V and once at ff, 125 C
and 1.08 V. The run of 2026-12-22 on the layouts of commit 6da5a30 gave the
figures below, beside the schematic's from the earlier run of the same
target. The MIM corners bcs and wcs are not run, because neither cell holds
a cap_cmim or any other passive device, and the memories hold their charge
on MOS gates.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - ss, -40 C, extracted
     - ss, -40 C, schematic
     - ff, 125 C, extracted
     - ff, 125 C, schematic
   * - offset (uA)
     - 0.4
     - 0.077
     - 0.009
     - 0.804 (missed)
     - 0.746 (missed)
   * - settling (ns)
     - 200
     - 26.7
     - 24.8
     - 38.9
     - 37.5
   * - supply current (uA)
     - 200
     - 191.0
     - 191.4
     - 191.6
     - 191.9
   * - pattern (uA)
     - 0.5
     - 0.150
     - 0.066
     - 0.936 (missed)
     - 0.870 (missed)
   * - cascade THD (dB)
     - -46
     - -61.6
     - -62.8
     - -47.0
     - -47.4
   * - cascade offset (uA)
     - 0.4
     - 0.017
     - 0.015
     - 0.496 (missed)
     - 0.516 (missed)
   * - static HD2 improvement (dB)
     - 8
     - 16.0
     - 20.9
     - 6.7 (missed)
     - 8.3

At ff, 125 C and 1.08 V M0's low-voltage cascode runs out of room, and M0's
drain sits under its copies'. That gives the misses, which stay in
``signoff/pending`` as ``plan:sizing:crossings``. The extracted cell adds a
fourth, the static HD2 improvement, which falls 1.3 dB short of the 8 dB
that the specification asks at its own corners. The attempts to mend the
crossing are recorded in ``doc/design_review.rst``.

Planted faults
--------------

The cell faults are patches under ``tests/faults/`` that signoff applies to a
copy of the project before the entry's build. Each is judged on the
extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - Patch, build
     - Caught by
   * - ratio_1p5
     - Mn2 with three half units in ``sizing.toml``, ``make netlists
       layouts``
     - not caught on hd2_below_basic, as the analysis predicts (R4). Listed
       as ``si_memory:faults:ratio_1p5``
   * - ratio_1p5_rows
     - the same patch
     - the offset row
   * - inverter_reversed
     - the gates of MPI and MPIO moved from inv_p to iout in the schematic
       and in the device plan, ``make netlists layouts``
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

FAULTS_TABLE_PLACEHOLDER

Checks of the benches
---------------------

The post scripts have tests on synthetic records with known answers. Three
figures were also checked against a second simulation or computation.

- The static HD2 of the pattern bench lies within 1.5 dB of the fft's at tt
  (``tests/test_static_hd2.py``): -58.16 against -57.92 dBc for the
  compensated cell, and -39.10 against -39.14 dBc for the basic cell.
- The fft bench at tt was run once more at reltol = 1e-6, vntol = 1 nV,
  trtol = 1 and a 0.5 ns maximum step, which gave HD2 -57.71 dBc, HD3
  -70.28 dBc and an HD2 improvement of 18.57 dB. The bench as committed
  (trtol = 1, 5 ns) gave -57.76 dBc, -69.93 dBc and 18.63 dB, and the
  default truncation tolerance at 2 ns had given -57.92 dBc, -69.25 dBc and
  18.78 dB in 1.5 times the time. The basic cell's HD2 agreed within 0.01 dB
  in all three.
- The pattern bench at tt, run the same way at reltol = 1e-6 and 0.5 ns,
  gave a static HD2 of -58.21 dBc and a largest error of 0.100 uA, against
  the bench's -58.16 dBc and 0.102 uA. A 5 ns step would have moved the
  static HD2 by 0.9 dB, so this bench keeps 2 ns.
- The offset bench at tt gave -0.083 uA, and -0.070 uA at reltol = 1e-6 and
  0.5 ns. The 13 nA difference is 3 % of the offset limit.
- ``benches/samples.py`` gives the same offset sigma (0.433 uA) and least
  static HD2 improvement (12.02 dB, seed 38) over the 40 samples as signoff
  does.
