Design review findings
======================

The first plan for the compensated memory cell was put through a design review
before any cell was drawn, and two later readings added cases. The plan in
"lizprim architecture" now carries the fixes, and this page is our own record
of every finding in "Design review of the first plan" and of what covers each
one. So far the primitives (the MOS with edge dummies, the sampling switch
with its optional half-size dummy, the guard rings, the interdigitated
mirror, the common-centroid array, the shared ring and the MIM unit), the
sizing study, the schematics, benches, layouts and hand-over views of the
memory cells and their behavioural model, the 4:1 mux and the test top are
built, and the rows of the memory cells and the mux are judged on the
netlists of our own extraction.
An open row names the part that will cover it, with its key in
``signoff/pending`` where it has one. The figures quoted from
``doc/sizing.rst`` come from the sizing run that wrote it.

Findings on the first plan
--------------------------

The review worked the circuit cases R1 to R5 and R8 to R10 in ngspice with the
kit's models at 1.2 V and 27 C, using unit sizes from the plan's own budgets.
Two findings are of another kind. R6 is a measurement of how long the fft and
noise runs take on one core, and R7 came from reading the switch's port list
and the nets of the dummies in the netlist, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the half-size dummy in place, the memory gate step was only 0.01
       to 0.1 mV at tt, which would put the basic cell's feedthrough HD2 near
       -90 dBc. The plain M0 diode's drain moved from 0.365 V to 0.494 V over
       the signal while the cascoded copies stood still, and this gave both
       cells -50 to -55 dBc of HD2 from output conductance. The compensation
       cancels charge errors only, so the HD2 gain over the basic cell came out
       at 5.7 to 9.2 dB over the five corners, short of 8 dB.
     - Blocks a binding row (HD2 against the basic cell).
     - Every reference and copy is a low-voltage cascode mirror, so each
       device's drain follows its reference at every signal level. Both cells
       sample through the same switches without the dummy, as in Fig. 1 of "New
       Current Memory Cell with Clock-feedthrough Reduction Scheme", which
       gives a 4.7 mV step and about -57 dBc of feedthrough HD2 in the basic
       cell. The analysis adds channel-length modulation and the
       signal-dependent channel charge. The sizing study has to show the basic
       cell's feedthrough HD2 at least 10 dB above every other term at every
       corner.
     - Partly covered by ``doc/sizing.rst``. With every reference and copy
       cascoded, the schematic-level fft short form puts the compensated
       cell's HD2 14.9 to 23.0 dB below the basic cell's at the five corners,
       and the basic cell's feedthrough HD2 leads its conductance HD2 (the
       same cell with its switches held closed) by 14.9 dB or more there and
       by 12.1 dB at ff, 125 C and 1.08 V. ``analysis/cft.py`` predicts the
       lead from the same run's inputs within 1.5 dB at tt, ff, sf and fs,
       and 4.6 dB high at ss.
       On our extraction of the layouts the row reads 14.7 to 20.6 dB at
       the five corners (the sign-off run of ``doc/design.rst``), and the
       512-sample form of ``make fft512`` 15.7 to 23.2 dB. On the schematic
       before the layout step that form gave 16.9 to 21.4 dB.
   * - R2
     - The kit applies A_VT/sqrt(WL) and absolute dw and dl to every device,
       and ten to twelve unit-weight ratio errors reach the output at zero
       input. The first plan's sizes gave an offset sigma of 0.47 to 0.49 uA.
       A sigma taken from 40 samples scatters by about 11 %, so a quarter to a
       half of all seed sets would read above 0.5 uA on the fixed-seed row.
     - Blocks a binding row (offset sigma).
     - We size for 0.40 uA or less from a simulated pair sigma that includes
       dw and dl. At gm/Id = 8 this needs about 29 um2 per NMOS unit and 9 um2
       per PMOS unit, with a PMOS length of at least 1.5 um.
     - Partly covered by ``doc/sizing.rst``. The first rule left out the
       bias devices, which gave 0.24 uA of the 0.48 uA that 40 samples showed
       with switches closed. The rule now counts them, draws them at four
       units' area, and draws both inverters in four half units. It predicts
       0.36 uA for a 10.5/3 um NMOS unit, and the sizing run's 40 samples of
       the held output gave 0.429 uA. On the schematic the offset_sigma row
       of ``signoff/si_memory.toml`` reads 0.433 uA over its 40 samples, and
       ``make mc500`` gives 0.414 uA over 500, with the worst sample at
       -1.35 uA (seed 150). On our extraction of the layout the row reads
       0.421 uA over its 40 samples and ``make mc500`` gives 0.427 uA over
       500, with the worst sample at -1.27 uA (seed 406).
   * - R3
     - With iout held at 0.6 V, neither Mp2 nor the PMOS inverter's output
       device could sit at MpR's drain voltage, which is 0.57 V at tt and
       0.62 V at ss before a cascode is added. The output at zero input then
       carried +0.53 to +0.76 uA over the five corners, and +1.25 uA at ss,
       -40 C and 1.08 V.
     - Blocks a binding row (systematic offset).
     - The cascoded references hold every mirror device's drain about 0.25 V
       from its rail, and the source that feeds M0 is cascoded as well. The
       sizing report tabulates each copy's drain against its reference's,
       and the output compliance window, for every corner and crossing.
     - Partly covered by ``doc/sizing.rst``. Its drain table puts every copy
       within 12 mV of its reference at the five corners, and the held output
       at zero signal reads -0.09 to -0.15 uA. At ff, 125 C and 1.08 V M0's
       cascode runs out of room, M0's drain sits 47 mV under its copies', and
       the offset is 0.854 uA. On the schematic the offset row reads 0.06 to
       0.11 uA at the five corners, and ``make crossings`` gives 0.746 uA at
       that crossing. The extracted cell reads 0.06 to 0.11 uA at the five
       corners and 0.843 uA at that crossing. Open: that crossing
       (``plan:sizing:crossings``).
   * - R4
     - A memory of n units has an error of ``2 dV sqrt(K(I+i)) + K dV^2/n``,
       so the signal term cancels at a ratio of 1.5 just as it does at 2. Only
       the gain (0.5) and the offset (-10 uA if Mp2 keeps 2 units) change. A
       centroid fixed at 1:2 could not draw the 1.5 point at all, so the
       ratio_1p5 patch only crashed the build, which proves nothing.
     - Blocks sign-off (faults).
     - The centroid takes both unit counts, and the cell is drawn in half
       units (M0:Mn1:Mn2 = 2:2:4), so the patch changes 4 to 3 in
       ``sizing.toml``, which both views read. The analysis derives the
       dependence on n and predicts which rows the fault trips. The entry
       against the HD2 row is kept. If it is not caught, it becomes a listed
       miss with the analysis as its reason, and a second entry names the row
       that does fail.
     - The centroid part is covered. The array takes a unit count for each
       device, and both 2:2:4 and 2:2:3 are sweep points of
       ``signoff/primitives.toml``, where drc and lvs pass on them, and pytest
       holds every device's centroid to the array's centre. The analysis
       derives the dependence on n, and ``tests/test_cft.py`` checks that the
       signal term cancels for any n and that n = 1.5 gives a gain of 0.5 and
       an offset of -10 uA. ``tests/faults/ratio_1p5.patch`` changes 4 to 3
       in ``sizing.toml``, and the schematic reads it through its parameter
       include. In the faults check of ``signoff/si_memory.toml`` the entry
       against the HD2 row is not caught, as the analysis says: the patched
       schematic keeps 15.1 to 20.3 dB of improvement at the five corners. It
       stays as the listed miss ``si_memory:faults:ratio_1p5``, and the entry
       ratio_1p5_rows catches the same patch on the offset row (10.1 uA at
       every corner). On the extracted cells, with the patch drawn into the
       layout too, the improvement stays at 14.8 to 23.3 dB and
       ratio_1p5_rows reads 10.0 uA.
   * - R5
     - Both current inverters are 1:1, so swapping a mirror's input and output
       devices gives the same netlist, and the inverter_reversed patch could
       not be caught.
     - Blocks sign-off (faults).
     - The patch turns the mirror round instead. The diode connection moves
       to the output device, so the mirror is driven from iout. The analysis
       predicts the offset this causes (several uA), and the entry names that
       row.
     - The analysis predicts the fault's effect on estimated inputs. It trips
       the pattern row at every corner, but the offset row only at tt, ss and
       fs, because the turned inverter's gate sits at the 0.6 V load, close to
       its own source-gate voltage. The entry will therefore name the pattern
       row. ``tests/faults/inverter_reversed.patch`` moves the gates of MPI and
       MPIO from inv_p to iout in the schematic, and the faults check of
       ``signoff/si_memory.toml`` catches it on the pattern row (11.4 to
       25.5 uA at the five corners). The patch now changes the device plan
       as well (L4), and the extracted cells read 10.8 to 24.9 uA.
   * - R6
     - One 520 us fft run of both cells took 2.6 to 9.4 min on one core, with
       about 80 extracted PSP devices at 1 to 5 ns steps. Five corners and two
       cell faults make 15 runs, or 40 to 140 core-minutes, and mismatch
       samples on the fft rows would add hours. A 520 us noise record at a
       0.3 ns step took 38 min, over the 30 min that signoff allows one run.
     - Blocks sign-off (CI time).
     - CI runs the short fft form (128 samples of 13 cycles) at five corners,
       and ``make fft512`` runs the 512-sample form outside CI. Only the
       offset bench takes mismatch samples. Noise runs at tt on 64 held
       samples. Every deck sets a maximum time step and puts breakpoints at
       the clock edges, and the CI time budget is rewritten from measured run
       times.
     - Partly covered. ``signoff/si_memory.toml`` runs the short fft form at
       the five corners and takes mismatch samples on the offset and pattern
       benches only, and the run times of each bench and of the whole
       memory sign-off on 2 cores are in ``doc/design.rst``. ``make fft512``
       runs the long form outside CI. The times on the extracted cells are
       in ``doc/design.rst`` (L5). Open: the noise row
       (``plan:si_memory:noise``).
   * - R7
     - The first switch repeated a port name (``a b clk clkb b``). ngspice
       ties the second b to the first and leaves the bulk open, and the LEF
       gets two pins named b. With an odd finger count one edge diffusion is
       a drain, so a dummy whose source was tied to bulk would short a
       cascode's drain to vss.
     - Blocks sign-off (lvs, lef).
     - Switch ports are unique, ``in out clk clkb b``, and
       ``in out clk clkb b well`` for the transmission gate, whose two halves
       need separate bulk ties. A single-type switch without its dummy has
       only the clock that its gate uses. The cell writer refuses a port name
       given twice. Every dummy is listed in the SPICE subcircuit with the
       nets its diffusions touch. A MOS edge dummy has both diffusions on the
       edge net and its gate on b, and a switch dummy has both diffusions on
       out and its gate on the complementary clock. The sweep holds odd and
       even finger counts.
     - Covered now by the primitive sweep in ``signoff/primitives.toml``
       (lvs and lef), and by pytest (port order and devices read back from
       the GDS).
   * - R8
     - The step bench measured hold settling from the phi2 rising edge, 50 ns
       after the switches open, so it missed the start of the hold transient.
       One current source driving both cells' inputs would also have given
       each cell half the signal.
     - Degrades a result (wrong figure).
     - Hold settling is measured from the phi1 falling edge, and each cell has
       its own identical input source.
     - Covered on the schematic. ``benches/step.sp`` gives each cell its own
       source and measures the hold settling from the phi1 falling edge, and
       ``tests/test_step.py`` checks step.py on a single-pole record of known
       tau and against a swapped edge. ``signoff/si_memory.toml`` holds the
       settling row at the five corners (19 to 33 ns in the sign-off run of
       ``doc/design.rst`` before the layout step), and 20.1 to 21.1 ns on
       the extracted cell.
   * - R9
     - With the dummy in place the gate steps were 2 to 50 uV, below
       ngspice's tolerance at reltol = 1e-4 (44 uV on 0.44 V), so comparing
       the analysis with simulation to within 20 % could not work.
     - Degrades a check (unsound comparison).
     - Without the dummy the step is about 4.7 mV. The dv bench runs at
       reltol = 1e-6 and vntol = 1 nV, and the comparison is made there.
     - Covered. ``benches/dv.sp`` runs at reltol = 1e-6 and vntol = 1 nV.
       On the plan's starting sizes (``tests/cases/sicell_sizes.toml``) at
       tt it gives NMOS steps of -9.3 to -11.4 mV over the input range and a
       PMOS sampler step of -23.8 mV, and ``tests/test_dv.py`` holds the
       analysis's zero-input error of the basic cell (-1.885 uA) to the
       simulated one (-1.879 uA) within 20 %.
   * - R10
     - At ss, -40 C and 1.08 V the Mn1 cascode had 19 mV left at the +10 uA
       peak, so one memory reached -46 dBc. The PMOS sampler's switch had
       0.10 to 0.19 V of overdrive at tt and none at that crossing.
     - Degrades a result (crossing outside CI).
     - The sizing report's drain table covers the crossings. The sizing study
       chooses the PMOS sampler's switch (PMOS, NMOS or transmission gate)
       and shows its overdrive per corner. Crossing results are kept as rows
       or listed as pending.
     - The sizing study samples MpR's gate through an NMOS switch on phi1,
       which keeps 0.16 to 0.26 V of overdrive at every corner and crossing
       in ``doc/sizing.rst``. The NMOS memories' switches keep 0.094 V at ss,
       -40 C and 1.08 V, which is enough there: the cell passes every row at
       that crossing except the cascade's offset. The failure that the first
       sizing run showed there came from a bias that never started (U1 below),
       not from the switches. ``make crossings`` runs the step, offset,
       supply, pattern and cascade benches of the schematic at both
       crossings, and every row is met at ss, -40 C and 1.08 V. Open: ff,
       125 C and 1.08 V (``plan:sizing:crossings``).

Cases from the second review
----------------------------

Two more cases came from a second reading of the plan and the specification.
S1 was simulated with the kit's models (a DC core of the cells at tt, gate
steps applied as sources, 40 fixed seeds of the kit's mismatch library). S2
was checked with hand calculations from the plan's voltages.

.. list-table::
   :header-rows: 1
   :widths: 5 37 36 22

   * - Id
     - Failing case
     - Change to the plan
     - Status
   * - S1
     - Threshold mismatch between M0, Mn1 and Mn2 and in the PMOS inverter
       gives a second harmonic of the same form as the feedthrough term, about
       ``gm dVt / 64`` at 10 uA amplitude, and the compensation does not cancel
       it. With 8/3 um NMOS units the equivalent sigma was 1.08 mV in the
       basic cell and 1.67 mV in the compensated cell, and with the paper's
       step of about 4.7 mV many of 40 samples missed the 8 dB improvement
       while every nominal corner passed. The smallest constant step that kept
       all 40 samples at 8 dB or more was 11.5 mV.
     - The HD2 improvement must hold in every one of the 40 samples. The
       sizing study carries the mismatch term in its HD2 budget and chooses
       the memory gate step through the switch width, with margin over that
       bound.
     - Partly covered by ``doc/sizing.rst``. The switch is chosen for a gate
       step of at least 12.5 mV at every corner and input level (4.5/0.13 um
       on 10.5/3 um units, least step 13.9 mV), and the worst of 40 schematic
       samples keeps 12.5 dB. ``analysis/cft.py`` now carries the threshold
       offsets and predicts 14.2 dB for the worst of 40 samples of its own.
       On the schematic, ``signoff/si_memory.toml`` holds the pattern bench's
       static HD2 improvement in every one of 40 samples (least 12.0 dB,
       sample 38), and ``make fft-mc`` gives 12.0 dB for the same sample
       from the fft. On Magic's extraction of the layouts the least sample
       read 8.68 dB (sample 9), and ``make fft-mc`` gave 8.70 dB for the
       same sample. On our extraction the least reads 9.26 dB (sample 34),
       and ``make fft-mc`` gives 9.27 dB for it.
   * - S2
     - In a delay line iout drives the next cell's iin, which sits at the next
       M0's gate voltage (about 0.34 V at the lowest corner with 10 uA in M0).
       That is below the output window's lower end of about 0.35 V, while Mn2
       carries its 60 uA peak and needs the most headroom. Every bench holds
       iout at 0.6 V, so no row sees it.
     - The output must drive the next cell's input at every corner, and a
       bench of two cascaded cells on phi1 and phi2 is held to the limits
       that T2 names.
     - Covered at schematic level by ``doc/sizing.rst``. A common-gate PMOS
       input device with its gate on vss holds iin at 0.59 to 0.74 V over the
       five corners, and two cascaded cells keep THD at -60.1 dB or less and
       the offset within 0.202 uA there. ``benches/cascade.sp`` now holds the
       cascade in ``signoff/si_memory.toml`` to the THD and offset limits at
       the five corners (CASCADE). On our extraction of the layouts the
       cascade keeps THD at -60.0 dB or less and the offset within 0.098 uA,
       and at ss, -40 C and 1.08 V its offset is 0.015 uA.

Cases from the review of the changed plan
-----------------------------------------

The changed plan went to one more reviewer, which worked short ngspice cores
at nominal devices (8/3 um units, 2.8/0.13 um switches) and hand budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 37 36 22

   * - Id
     - Failing case
     - Change to the plan
     - Status
   * - T1
     - The fft over 40 mismatch samples brings back the time that R6 removed.
       A short-form run took 0.7 to 2.5 min on one core after extraction,
       which puts the whole memory sign-off at 27 to 92 min on 2 cores.
     - Each sample's HD2 is taken from the static transfer of the pattern
       bench (16 written levels and a cubic fit), which is compared once with
       the fft at tt. ``make fft-mc`` runs the fft over the 40 samples outside
       CI.
     - Covered on the schematic. ``signoff/si_memory.toml`` takes each of the
       40 samples' HD2 improvement from the pattern bench, and
       ``tests/test_static_hd2.py`` holds the static HD2 of each cell within
       1.5 dB of the fft's at tt (-58.16 against -57.92 dBc, and -39.10
       against -39.14 dBc for the basic cell). The sizing run's netlists of
       one finger per half unit had put the two 2.7 dB apart. ``make fft-mc``
       runs the fft over the same samples outside CI, on the extracted cells
       since the layout step.
   * - T2
     - In a cascade the next cell's iin sits at 0.337 V at tt and 0.301 V at
       ff, Mn2's cascoded drain falls below the knee, and cell 1's error
       reaches -367 nA at +10 uA. A chain of two cells is also inverting, so
       its second harmonic cancels to second order.
     - The output drives the next input through a window that holds the whole
       iin range, or through a common-gate input device. The cascade bench
       reads cell 2 in its hold phase and is held to the THD and offset
       limits only.
     - Covered on the schematic by the common-gate input device of S2 and by
       ``benches/cascade.sp``, which reads cell 2 at 440 ns of phi1 and whose
       cascade_thd and cascade_offset rows bind, while cascade_hd2 is only
       printed. The extracted cells read a cascade THD of -60.8 to
       -62.0 dB.
   * - T3
     - The basic cell with a step sized for S1 holds an error of -1.5 to
       -2.5 uA at every corner, so a pattern figure printed for both cells
       under one name would fail the 0.5 uA row on a cell that is only a
       reference.
     - The pattern bench prints max_error_ua for the compensated cell and
       basic_max_error_ua for the basic cell, which binds nothing.
     - Covered on the schematic. ``benches/pattern.py`` prints the two
       figures under their own names, the pattern row binds max_error_ua
       (0.09 to 0.13 uA at the five corners in the sign-off run of
       ``doc/design.rst``), and basic_max_error_ua (3.0 to 3.3 uA) is the
       printed basic_pattern row. The extracted cells read 0.062 to
       0.097 uA and 2.35 to 2.57 uA.
   * - T4
     - At ff the input's low-voltage cascode keeps only 41 mV above a 0.25 V
       drain at the -10 uA peak. With 8 um cascodes the basic cell's
       feedthrough term leads the conductance term by only 6.8 dB at ff,
       where R1 asks for 10 dB, and 32 um cascodes gave 11.3 dB.
     - The sizing study sizes the cascodes and shows the lead at every corner
       and crossing.
     - Covered at schematic level by ``doc/sizing.rst``. The cascodes are
       four memories wide at L = 1 um, and the basic cell's feedthrough HD2
       leads its conductance HD2 by 14.9 dB at ff and by 12.1 dB at ff,
       125 C and 1.08 V.

Found in the sizing study
-------------------------

The sizing study turned up three more faults. Each was found in ngspice runs
of the plain netlists of ``blocks/sicell/netlist.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 37 36 22

   * - Id
     - Failing case
     - Change
     - Status
   * - U1
     - The PMOS cascode gate's sink took its gate from vbn, and vbn's branch
       and the ibias diode were both cascoded from that same gate. The loop
       holds a state with no current in it. A run that started with the
       switches open fell into it at ss, -40 C and 1.08 V (54.7 uA of supply
       instead of 189 uA), and the first sizing report read that as a switch
       that could not close. A power-up ramp stayed dead for 50 us at ss and
       at ss, -40 C and 1.08 V.
     - The sink copies the NMOS cascode diode instead, whose current comes
       from ibias alone. The fft runs of the sizing study start with phi1
       high and refuse a run whose mean supply shows a dead bias.
     - Covered by ``tests/test_startup.py``, which ramps both cells up from
       zero at ss and at ss, -40 C and 1.08 V, and shows that the old loop
       stays dead at ss.
   * - U2
     - At ff, 125 C and 1.08 V the PMOS inverter of two half units sat at
       its knee at +10 uA and pulled Mn1's cascode drain down to 0.34 V. The
       compensated cell's HD2 was then only 3.2 dB below the basic cell's.
       Lower or temperature-tracking cascode bias made every corner worse.
     - The PMOS inverter is drawn in four half units a side.
     - Covered at schematic level by ``doc/sizing.rst`` (10.2 dB there).
   * - U3
     - The offset rule counted the signal path only. With switches closed,
       40 samples put 0.24 uA of the 0.48 uA in the bias devices, which were
       one unit in size, and the 40-sample figure of the held output came to
       0.494 uA against the 0.5 uA row.
     - The rule counts the bias pairs, which are drawn at four units' area,
       and the NMOS inverter, which carries a constant current, is drawn in
       four half units.
     - Covered on the schematic: 0.433 uA over the 40 samples of the
       offset_sigma row, and 0.414 uA over the 500 of ``make mc500``.

Attempts at the crossings
-------------------------

The sizing run in ``doc/sizing.rst`` meets every row at ss, -40 C and 1.08 V
except the cascade's offset, and at ff, 125 C and 1.08 V it misses the offset
and the pattern rows. These crossings lie outside the specification's
corners, and the misses stay listed in ``signoff/pending``
(``plan:sizing:crossings``). The table gives the attempts. Each row except
the last two comes from study runs of the fft, pattern and cascade decks of
``blocks/sicell/sizing.py`` on changed sizes, which are not committed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change from the sizing run
     - ff, 125 C, 1.08 V: offset, pattern (uA)
     - ss, -40 C, 1.08 V: cascade offset (uA)
     - Cost at the five corners
   * - 9/3 um NMOS unit and bias devices of one unit (the run before)
     - 0.265, 0.391
     - -0.507
     - offset sigma 0.494 uA over 40 samples
   * - M0's drain set to 0.24 V at tt
     - 0.734, 0.841
     - not run
     - THD -54.2 dB at ff
   * - M0's drain set to 0.22 V at tt
     - 0.642, 0.708
     - not run
     - THD -51.0 dB at ff, and -45.3 dB at the ff crossing
   * - Common-gate device 20/0.5 um, iin 0.07 V lower, on the sizes before
       U2 and U3
     - not run
     - not run
     - cascade THD -45.8 dB and offset 0.427 uA at the ff crossing
   * - Common-gate device 40/0.5 um, iin 0.04 V higher, on the sizes
       before U2 and U3
     - not run
     - not run
     - cascade offset -0.292 uA at ss
   * - None (the sizing run)
     - 0.854, 0.986
     - -0.494
     - none
   * - The drawn schematic: two fingers a unit and the arrays' edge dummies
       (``make crossings``, not a study run)
     - 0.746, 0.870
     - 0.015
     - none; the cascade's offset is 0.516 uA at the ff crossing

Earlier attempts on the cascode bias diode (temperature-tracking diodes at
L = 0.5 um, a drain target of 0.17 V) made every corner worse, as U2 says.
At the ff crossing M0's gate sits at 0.27 V at -10 uA, which leaves too
little room for M0 and its low-voltage cascode together, and no bias of that
cascode recovers it.

Found in the layout
-------------------

Drawing both cells from the primitives turned up five more cases. L1 and L2
were found in ngspice runs of the fft and offset benches at tt on netlists
that ``signoff extract`` wrote from the drawn cells, L3 in the router's own
runs, L4 by reading the fault's patch against a layout that the plan
draws, and L5 in timed sign-off runs on two cores.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The first routing ran both memory gates from switches on the left of
       the memory array to the middle of their gate tracks, side by side over
       35 um. The extracted cell had 13.5 fF between gmn1 and gmn2, and
       4.1 fF between MN1's drain and gmn2. Its offset was -0.33 uA at tt
       (-0.37 uA at fs) against -0.08 uA on the schematic, and its HD2
       improvement 13.2 dB against 18.6 dB. Removing the two gate-to-gate
       couplings from that netlist gave back 1.8 dB, and removing every
       memory gate's wiring capacitance 3.7 dB.
     - Blocks a binding row (offset, with 0.03 uA left at fs).
     - The two switches of an array sit at its two ends, so that the memory
       gates never run side by side outside it. The router keeps every other
       net's wiring 1 um from a memory gate's, and only the net on the other
       side of a gate's own switch may come closer, inside that switch.
     - Covered by ``tests/test_layout.py`` (the clearance from clocks and
       output, and the channels of the memory gates) and by the sign-off run
       on the extracted cells in ``doc/design.rst``.
   * - L2
     - With L1 mended, the gate tracks inside the arrays still coupled M0's
       gate to gmn1 by 6.2 fF and to gmn2 by 2.5 fF, and gmn1 to gmn2 by
       5.0 fF, because the centroid array draws its gate tracks at the
       Metal2 pitch. M0's gate follows the input while the memories hold, so
       unequal couplings leave a signal-dependent error. The offset was
       -0.19 uA at tt, and +0.10 uA with those couplings taken out of the
       netlist.
     - Lowers margins (offset).
     - The centroid array has a gate_space option, and both memory arrays
       spread their gate tracks 0.82 um further apart. The couplings drop to
       2.3, 1.7 and 1.1 fF, and the offset at tt to -0.002 uA.
     - Covered by ``tests/test_arrays.py`` (the track gap with and without
       the option) and by the sign-off run.
   * - L3
     - Under the ratio_1p5 patch the router found no free place for the
       stack of inv_n on MP1C, because a memory gate's clearance blocked the
       riser's first x positions and the jog reached only 3.3 um. signoff
       counts a build that fails as a fault that was not caught.
     - Blocks a fault entry.
     - A riser may jog up to 24 Metal2 pitches (9.8 um) along Metal4 from
       its stack.
     - Covered by ``tests/test_layout.py``, which draws the cell with Mn2 in
       three half units, and by the fault runs.
   * - L4
     - The inverter_reversed patch changed only the schematic. On the
       extracted cells it would be caught by lvs, not by the pattern row
       that it is planted for.
     - Weakens a fault entry.
     - The patch changes the device plan that the layout is drawn from as
       well, so the cell stays LVS-clean and only the pattern row can catch
       it.
     - Covered by ``tests/test_schematics.py`` and by the fault run.
   * - L5
     - Magic extracts one device for each finger, so the extracted cells
       held 243 devices where the schematics hold 75, and an fft run took
       119 s against 43 s on one core. The memory sign-off of commit 6da5a30
       took 37 min 20 s on two cores, over its 35 minutes, with the spec
       check at 1670 s and the faults check at 570 s.
     - Blocks CI.
     - Each cascode is drawn in one finger of the unit width for each unit
       (201 devices). The pattern bench steps at 3 ns and the cascade bench
       at 5 ns with trtol = 1, each closer to a run at reltol 1e-6 than the
       form before. The cascade reads 7 cycles in 64 samples, and the
       pattern and offset benches have shorter lead-ins.
     - Covered by the CI run of commit 4c952df held to two cores, which took
       30 min 39 s in all and 25 min 02 s for the memory sign-off
       (``doc/design.rst``, run times).

Found in the extraction
-----------------------

Writing our own extraction turned up four cases. P1 and P3 came from the
per-net comparison with Magic's extraction of the same layouts, P2 from the
hand calculation of a Metal1 wire, and P4 from the first sign-off run on our
netlists, whose offset at tt was twice that on Magic's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The kit's Magic rules give every gate's area and edges a capacitance
       to the substrate, because their poly type includes the transistors.
       The device model holds a gate's capacitance already. By our count
       with ``--gates`` this is 75 fF on the cascode gate net vcn of sicell,
       whose total in Magic's extraction is 92.6 fF.
     - Degrades (a figure counted twice, on the safe side).
     - Our extraction counts field poly only. ``--gates`` repeats Magic's
       count for the comparison, which then puts every net within 0.86 to
       1.38 of Magic's.
     - Covered by ``tests/test_pex.py`` (the gate term from the kit's
       values) and the per-net tables in ``doc/design.rst``.
   * - P2
     - The first version took the fringe length from the strip's area with
       the database unit applied twice, so every edge term was 1000 times
       too small. Its netlists held 483.8 and 226.6 fF, 0.60 and 0.64 of
       Magic's, and signoff's pex check passed them, since it asks for half.
     - Degrades (a wrong figure that the sign-off check lets through).
     - The length is the strip's area over its width. The wire's
       capacitance now equals the hand calculation.
     - Covered by ``tests/test_pex.py`` (the 100 um Metal1 wire and the
       crossing Metal2 wire, against the kit's values).
   * - P3
     - Our fringe ends on what lies just outside an edge, while Magic
       spreads it over the rules' 8 um halo. A gate's edges then miss the
       drain straps a few tenths of a micron away. The cascode's gate vcn
       has 0.4 fF to iout in ours and 5.0 fF in Magic's, and gmn2 has 0.3 fF
       to its drain against 1.0 fF.
     - Degrades (small couplings from gates to their own device's straps).
       The memory gates' couplings to M0's gate and their loads agree
       within 14 %.
     - Open. A distance law for the fringe, with its reach taken from the
       kit's stack, would close it. The rows are met on both extractions.
     - Covered by the sign-off runs on both extractions in
       ``doc/design.rst``.
   * - P4
     - The kit's MOS model takes a parameter pre_layout, 1 by default, which
       lengthens the gate overlap (by 9 nm on the thin-oxide NMOS) to stand
       in for the wiring of a layout not yet drawn. Magic's netlists set it
       to 0, and our first netlists left it out, so the overlap was counted
       on top of the extracted wiring. The offset at tt was 0.159 uA on ours
       against 0.081 uA on Magic's. Our devices with Magic's capacitors gave
       0.168 uA, Magic's netlist without pre_layout=0 gave 0.168 uA, and ours
       with it 0.065 uA, so the parameter was the whole difference.
     - Degrades (offset and pattern error doubled).
     - Every device of our netlists carries pre_layout=0.
     - Covered by ``tests/test_pex.py`` (every device line) and by the
       sign-off run in ``doc/design.rst``.

Findings on the hand-over views
-------------------------------

These came up while the views, the behavioural model and the noise bench
were built, each from a run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - OpenVAF compiles an ``@(cross())`` event in the model but runs its
       body at every step, so a hold written as an event tracks the input
       through phi2. A small deck with the event showed it.
     - Breaks (a model that holds nothing).
     - The model holds on a capacitor at an internal node, which a switch
       on phi1 connects to the input. Where ngspice steps over a clock edge
       in one step, gear carries the last tracking slope into the hold and
       moves the held value by up to 3 nA, which puts the model 0.02 dB off
       its own HD2 parameter.
     - ``tests/test_model.py`` (the model follows its parameters, and
       every bound of the comparison).
   * - H2
     - The benches read the output into an ideal 0.6 V source. With a noise
       source on every device, that ammeter sees the output devices' noise
       up to the trnoise sources' Nyquist frequency, 1.7 GHz at the 0.3 ns
       step that the plan asks for, so the noise figure would follow the
       step and mean nothing.
     - Breaks (the noise row).
     - The noise bench reads the output through a noiseless first-order
       filter of 4 ns, the input time constant of a following cell.
     - The one-point comparison with ``.noise`` in
       ``tests/test_noise.py``, and its run at a 0.15 ns step in
       ``doc/design.rst``.
   * - H3
     - trnoise takes no seed. ``.option seed``, ``setseed`` and ``rndseed``
       each left the noise different from run to run, and the noise figure
       on our extraction read 66.4, 78.6 and 61.5 nA in three runs.
     - Degrades (a printed row that does not repeat).
     - The row is a stretch row and binds nothing. Its spread is given
       beside it, and the one-point comparison uses enough samples to hold
       its bound at 5.4 sigma.
     - ``doc/design.rst`` (Output noise).
   * - H4
     - A trnoise voltage source puts its steps a few femtoseconds off those
       of a trnoise current source, and each such pair of breakpoints
       restarts the step from the least. A noise run with both kinds took
       five times as long.
     - Degrades (run time).
     - Every source is a trnoise current source. A switch's source drives
       a 1 S controlled load, and a B source copies it across the switch,
       multiplied by the clock.
     - ``tests/test_noise.py`` (the switches' sources are gated).
   * - H5
     - The kit's PSP model lifts the drain-current density toward 100 MHz
       with its induced gate noise, by 19 % in the schematic's 6 um bias
       devices and by 34 % in their extracted fingers, while the sources
       are white plus 1/f.
     - Degrades (the noise figure reads a few percent low).
     - Left as is. The fit may miss the density by up to 50 % at any point
       of 100 Hz to 100 MHz, and the one-point comparison agrees within
       5 %.
     - ``tests/test_noise.py`` (the fit's bound either way).
   * - H6
     - Of eight noise runs on our extraction, seven read 61.5 to 78.6 nA and
       their largest held output lay within 3.8 sigma of their own mean.
       The sign-off inside the CI run of commit 91792d4 read 94.7 nA, with
       one held output at -367 nA, and 86.2 nA without that sample.
     - Unknown (the noise figure may carry tails that white and 1/f
       sources do not explain).
     - Open. The cause was not looked for. A longer record, or the held
       outputs of many runs, would show whether the tail is the sampled
       noise of the switches or an artefact of the step at a clock edge.
     - Listed in ``doc/design.rst`` (Output noise).
   * - H7
     - phi1b reached no device in either cell. The sizing study chose NMOS
       switches for the PMOS samplers, so the committed SPICE view of
       sicell named phi1b in its subcircuit line and nowhere else, and the
       layout's phi1b pin was a Metal4 stub that touched nothing.
     - Degrades (a handed-over port that carries nothing).
     - phi1b was removed from both cells, their symbols and views, si_top,
       the bench decks and the model. The plan lists phi1b as a port only
       where a PMOS switch half takes it.
     - Covered by the ``make netlists`` check of both cells' subcircuit
       lines and by ``tests/test_schematics.py``, which fails on any port of
       either cell that touches no device in the xschem netlist.

Attempts at the area
--------------------

The stretch rows ask for sicell within 60 by 60 um and 3600 um2. Four
placements were drawn and routed, each DRC- and LVS-clean in signoff. The
placed primitives with their rings alone cover 3967 um2 in the last one, and
their gates 1526 um2, so at the sizes of ``sizing.toml`` no placement meets
the row. The lengths of 3 um (NMOS units) and 6 um (NMOS bias) that take the
room are the ones that hold the offset sigma under 0.5 uA (R2, U3). The row
stays listed as ``plan:si_memory:area``.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Placement
     - Width by height (um)
     - Area (um2)
   * - Every primitive in its own ring, five rows
     - 116.35 by 83.61
     - 9728
   * - Cascodes and bias devices in shared rings, the tall PMOS cascodes
       beside the samplers
     - 113.29 by 88.91
     - 10073
   * - Shared rings, every tall PMOS device in one group beside the NMOS bias
       array
     - 113.29 by 83.20
     - 9426
   * - Cascodes in one finger a unit, all NMOS cascodes in one ring beside
       the memory array and all tall PMOS devices in one ring beside the
       samplers, four rows (as committed)
     - 122.11 by 75.91
     - 9269

Found in the mux and the test top
---------------------------------

Drawing amux4 and si_top turned up four cases. M1 and M3 came from the
router's own runs and from a test of the top's wiring, M2 from reading the
first netlist of si_top, and M4 from a netlist that had lost its
subcircuits. The review of the plan did not look at the mux, and its
planted fault was checked as planned. M5, the hand analysis's offset of the
compensated cell, and M6, the memory gates' loads, came up after them and
are kept in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The router found no via stack for the pins of the mux. The
       transmission gate of the switch primitive leaves its clkb pad on
       Metal1 between the Metal2 risers of in and out, with no room for a
       via. With each gate drawn as an nmos and a pmos switch, as the plan
       has it, a single-finger inverter's source, gate and drain pins were
       still too close for standing pads, and a gate pad's standing pad
       blocked the source's stack beside it.
     - Blocks the layout.
     - Each channel is an nmos and a pmos switch primitive, the inverters
       have two fingers, and the mux's router takes lying pads on a pin
       wider than it is tall (``pads = "by pin"``). The memory cells keep
       standing pads, so that their layouts and views stay as signed off.
     - Covered by ``tests/test_amux4.py`` (the pad choice, and the layout's
       devices against the schematic's) and by drc and lvs in
       ``signoff/amux4.toml``.
   * - M2
     - The generated schematic of si_top wired the mux's selects with
       horizontal stubs 40 units long, and the four select pins at the
       symbol's bottom edge lie 40 units apart. The first netlist joined
       sel0 to sel1 and sel2 to sel3.
     - Blocks lvs of si_top.
     - A pin on a symbol's top or bottom edge gets a vertical stub.
     - Covered by the ``make netlists`` check of the mux's line in si_top
       and by lvs of si_top.
   * - M3
     - Routed as plain nets, the top-level wiring put 1.81 um2 of Metal5
       within 1 um of sicell's nmos memory array. Every femtofarad from a
       clock or an output to a memory gate moves the offset (L1).
     - Would lower margins (offset).
     - A routed block passes its keep-out boxes up to the level that places
       it, and every top-level net but the rails keeps the clearance from
       them.
     - Covered by ``tests/test_amux4.py``, which finds no top-level Metal4
       or Metal5 near either cell's memory arrays.
   * - M4
     - xschem takes only the last ``--tcl`` option, so netlisting si_top
       with ``set top_is_subckt 1`` dropped the library path of the
       project's blocks, and the netlist said each subcircuit was missing.
     - Blocks lvs of si_top.
     - The top is netlisted with both settings in one option, and
       ``make netlists`` fails on a netlist that lacks a subcircuit.
     - Covered by ``make netlists``.
   * - M5
     - The hand analysis gave the compensated cell's offset the opposite
       sign to the simulation's (0.234 against -0.109 uA at tt in the
       sizing study). The sign conventions were right, as the basic cell's
       agreement shows (R9). The analysis gave Mp2 exactly half of Mp1's
       step, but the dv bench reads 2.2 % (plan's starting sizes) and 3.8 %
       (committed sizes) more. The PMOS samplers' steps are near 40 mV, so
       this moves the output by about -0.15 uA, which left the feedthrough
       part near zero where the bench holds -0.08 to -0.21 uA. The analysis
       also took MpR's current to be M0's, where MpR's sink copies the bias
       through another mirror and carries 0.15 to 0.19 % more.
     - Degrades a result (wrong figure).
     - ``analysis/cft.py`` takes Mp2's step ratio (``dv_p2_ratio``) and
       MpR's current error against M0 (``reference_error``), and
       ``benches/dv.sp`` prints both with the copies' current errors and
       the held output less the tracked one. On the starting sizes at tt
       the analysis gives 0.059 uA against the offset bench's 0.039 uA,
       and on the committed sizes -0.005 against -0.087 uA. The sign now
       agrees, but at the committed sizes the offset is the small
       difference of a 0.17 uA conductance part and a -0.16 uA feedthrough
       part, so its magnitude is not predicted. The square law puts the
       PMOS samplers' curvature too high, which accounts for about 0.04 uA
       of the gap. The sizing study does not measure the two new inputs
       yet, so the offset column of its hand-analysis table still has the
       old sign.
     - Covered by ``tests/test_dv.py``, which holds the analysis's offset
       at tt to the offset bench's sign and its feedthrough part to the dv
       bench's within 40 % on the starting sizes, and fails the derivation
       with Mp2 at exactly half of Mp1's step. ``tests/test_cft.py``
       checks the comparison on a flipped sign in both orders, on zero and
       on a missing value, and both new terms against a calculation of
       their own.
   * - M6
     - On our extraction gmn2 carried 1.37 times gmn1's wiring load and gmp2
       1.30 times gmp1's, where the compensation cancels a load only at 2.
       The least static HD2 improvement over 40 samples was 9.26 dB, with
       1.26 dB over its row.
     - Lowers margins (static_hd2_below_basic).
     - The trunks of gmn2 and gmp2 are drawn longer beside a vss strip,
       which brings the ratios to 2.00 and 1.95. The least rose to
       10.09 dB, short of the 11 dB aimed at, and the nominal offset grew
       from 0.065 to 0.154 uA. Taking out any one class of parasitic moved
       the least by 1 dB or less, so the rest of the margin is still open.
     - Covered by ``tests/test_parasitics.py`` (both ratios at 2 within
       5 %) and the runs in Memory cells (Balancing the memory gate loads).
   * - M7
     - A select change during phi2 spoils the first held read at the test
       pin.
     - Degrades a result.
     - The selects change before phi1 rises, as Analog mux and test top
       says.
     - Not covered by a bench.

Found at 125 C
--------------

Runs at 125 C outside the specification's corners showed the compensated
cell losing its margin to heat. At tt the static HD2 improvement fell from
17.4 dB at 27 C to 8.15 dB, and the offset grew fivefold. The cause was
found with study runs of ``benches/pattern.sp`` and ``benches/offset.sp``
and their post scripts on changed netlists, made by scratch scripts that are
not committed, on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 5 37 36 22

   * - Id
     - Failing case
     - Change
     - Status
   * - W1
     - At 125 C M0's gate sits at 0.300 V with 10 uA in it (tt), and the
       low-voltage cascode of M0 keeps only 16 mV across it. M0's drain then
       sits 87 mV under its copies', and Mn1 and Mn2 copy M0 with 2.9 %
       too much current at -10 uA and 0.3 % at +10 uA. Mn2 counts twice and
       Mn1 once, so the compensation leaves this curvature in the output.
       The NMOS inverter ran at 10 uA a unit in four half units, its input
       cascode kept 17 mV, and its output copied 0.54 uA too much, which is
       most of the offset at 125 C. The same errors appear with the
       switches closed, so they are conductance errors and not feedthrough.
       The switches' leakage was ruled out: the memory gates drift by 0.14
       and 0.15 mV over the hold, about 30 nA at the output. Holding both
       cascode gates with ideal sources at their own voltages moved the
       static HD2 improvement by 0.1 dB, which rules out their settling.
     - The NMOS inverter is drawn in two half units a side, M0's drain
       target at tt is 0.24 V instead of 0.26 V (cascode bias 1.255/3 um),
       and the memory switches are 6/0.13 um, with the memory gates' loads
       balanced (M6) and the PMOS samplers' switches of their own size (W2).
     - Covered by the 125 C points of ``make pvt`` (``doc/pvt.rst``) and
       the comparisons below.
   * - W2
     - A memory switch wide enough for the static HD2 improvement at 125 C
       and 1.08 V (6 um) also widens the PMOS samplers' switches, whose
       step only adds a constant offset. With all four switches at 6 um
       the offset reached -0.47 to -0.55 uA at 1.32 V at every corner but
       ss and sf at 27 C.
     - The PMOS samplers' switches get their own size
       (``sampler_switch_n`` in ``sizing.toml``). At half the width the
       offset came back at 1.32 V, but the balanced loads of M6 moved it
       0.15 uA up, to 0.48 uA at ss, 125 C and 1.08 V. At the full width
       with balanced loads it stays within 0.38 uA at every point checked,
       so the samplers' switches are drawn at the memory switches' width
       again, through their own size.
     - Covered by the 1.32 V points of ``make pvt``.

The copy errors of W1 were checked against the output conductance of the
drawn devices. A direct run of one 10.5/3 um unit at 0.300 V of gate
voltage and 125 C gave 10.08 uA at 0.284 V and 10.34 uA at 0.365 V of
drain voltage. For M0 (one unit, 87 mV) that predicts 0.28 uA against the
0.29 uA seen in the cell, and for the NMOS inverter (two units, 81 mV)
0.52 uA against 0.54 uA.

Each attempt below is a set of sizes drawn, extracted with
``lizprim/pex.py`` and run at each point with no mismatch. The table gives
the static HD2 improvement at the three points of 125 C and 1.08 V where
the repair was hardest, and the worst row elsewhere among the 13 points
checked (tt, ss, ff, sf and fs at 125 C and 1.2 V, ff, ss and fs at 125 C
and 1.08 V, ss at -40 C and 1.08 V, ff at -40 C and 1.32 V, and tt, ff and
fs at 27 C and 1.2 V). Rows marked schematic were run on the plain
netlists of ``blocks/sicell/netlist.py`` only.

.. list-table::
   :header-rows: 1
   :widths: 40 22 38

   * - Sizes
     - ff, ss, fs at 125 C and 1.08 V (dB)
     - Worst other row
   * - none (commit c0bec9a)
     - 6.71, 4.83, 5.99
     - offset 0.854 uA and pattern 0.999 uA at ff, 125 C, 1.08 V
   * - NMOS inverter in two half units (schematic)
     - 9.02, 7.84, 8.41
     - 8.12 and 8.62 dB were the schematic's figures before at ss and fs
   * - and both inverters in two half units (schematic)
     - 2.12, -9.62, -3.90
     - the PMOS inverter at its knee, as in U2
   * - NMOS inverter in two, cascode bias 1.3/3 um
     - 6.58, 5.85, 5.99
     - 7.98 dB at ff, 125 C, 1.2 V
   * - and cascode bias 1.45/3 or 1.6/3 um (schematic)
     - 8.68, 9.26, 8.03 and 8.54, 8.77, 8.07
     - pattern 0.550 uA at ss, 125 C, 1.08 V with 1.6 um
   * - and all switches 5.0/0.13 um
     - 7.22, 6.83, 6.70
     - none
   * - and all switches 5.25/0.13 um
     - 7.31, 7.16, 6.67
     - offset -0.404 uA at ff, -40 C, 1.32 V
   * - and all switches 6/0.13 um
     - 8.34, 8.15, 8.32
     - offset -0.546 uA at ff, -40 C, 1.32 V (W2)
   * - the sizing study with the old sigma target, which chose 12.5/3 um
       NMOS units
     - 8.25, 6.74, 7.59
     - offset -0.499 uA at ff, -40 C, 1.32 V
   * - NMOS inverter in two, cascode bias 1.255/3 um, memory switches
       6/0.13 um, samplers' switches 3/0.13 um
     - 8.13, 8.13, 7.66
     - none
   * - and the memory gates' loads balanced (M6)
     - 8.40, 8.62, 8.24
     - offset 0.481 uA and pattern 0.571 uA at 125 C and 1.08 V
   * - and samplers' switches 4.5/0.13 um
     - 8.46, 8.41, 8.29
     - offset 0.438 uA at ss, 125 C, 1.08 V
   * - chosen: balanced loads and samplers' switches 6/0.13 um
     - 8.47, 8.23, 7.91
     - none

The chosen sizes meet every row at the 13 points but one, the static HD2
improvement at fs, 125 C and 1.08 V (7.91 dB against 8 dB). They also meet
every row at the ten points at 1.32 V, ff at 125 C and 1.32 V, fs and ff at
-40 C and 1.08 V, and sf and tt at 125 C and 1.08 V. A wider
memory switch raises it, but the offset at 1.32 V then leaves the row,
because the switch charge grows with the clock swing (W2). The static HD2 of the
compensated cell itself hardly moves with the switch (-47.4 to -47.9 dBc
at that point), so the improvement there is bought only by making the
basic cell's feedthrough larger. The copy errors of W1 that remain set the
compensated cell's HD2, and they can only be reduced by more headroom for
M0's cascode, which means NMOS units at a lower gm/Id. That changes every
size of the cell and is left for the next sizing study, together with the
device data on the drawn fingers (``plan:sizing:fingers``).

The NMOS inverter in two half units adds variance to the offset (U3). The
40 samples of the offset bench on our extraction of the chosen sizes gave
a sigma of 0.430 uA, against 0.421 uA before, and the least static HD2
improvement over the same 40 samples was 9.86 dB (seed 38) against 9.26 dB
(seed 34), from ``signoff sim signoff/si_memory.toml pattern offset
--corner tt --samples 40`` on 2026-12-23.
