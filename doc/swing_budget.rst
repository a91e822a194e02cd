Swing budget, gate chain and write-then-read case
=================================================

This guide covers three parts of the read path's schematic study. The swing
budget sets the replica's k, its held-off cell count and the detector's trip
point. The gate chain gives the least delay that the control model may use
for a given logic depth. The write-then-read bench checks the control's rule
after a write on the path's own cells.

Swing budget
------------

The read path stops the array bitlines when the replica bitline RBL has
fallen by the detector's trip depth. The differential at the sense-amplifier
inputs when SAE rises is then

``dV = (V_trip / k) (C_RBL / C_BL) + I_cell (t_chain - t_start) / C_BL``

where k is the number of active replica cells, C_RBL the replica bitline,
C_BL the loaded bitline of a selected column, I_cell the read current of one
cell, t_chain the delay from the detector's trip to SAE and t_start the delay
of ``start_delay``. The first term is the replica term. The second is the
residual between the chain and its copy.

You run the budget with

::

    tclsh scripts/swing_budget.tcl

It sizes the detector's inverter with ``sheets/detector_trip.tcl``, checks
that the path's ``cells/detector.spice`` draws the same devices, runs
``benches/detector_trip.sp`` at the five corners and prints every term at
each corner. ``--held-off N`` works the budget out for another held-off
count. The script exits with 1 when the swing misses 60 to 250 mV. The
budget is a script and not an ``icsize`` sheet, because a sheet reads one
record and has no figures of its own at each corner.

Design
~~~~~~

=================  =============================================  ==================
Choice             Value                                          Reason
=================  =============================================  ==================
k                  4 active replica cells                         the plan allows 4
held-off cells     27, so 31 cells on two columns of 16 rows      C_RBL = C_BL at tt
detector pMOS      1.84/0.13 um, 1 finger                         strong, trips high
detector nMOS      0.22/0.5 um, 1 finger                          weak, trips high
trip depth at tt   525.6 mV by the sheet, 521.8 mV by the bench   swing near 130 mV
=================  =============================================  ==================

The detector is the path's cell. The sheet gives the current and the
inversion coefficients at which its drawn widths give VGS that add up to the
1.2 V supply at tt, 11.65 uA with the pMOS at IC 4.46 and the nMOS at IC
50.9. The trip depth is then the pMOS's VSG. The tool's 525.6 mV lies within
4 mV of the bench's DC transfer. The widths are those that the periphery
sheet gives under the current ``icsize``, and the detector's sheet was fitted
to them again when the periphery's netlists were written anew.

Inputs
~~~~~~

=============================  ===============  ==========================================
Input                          Value            From
=============================  ===============  ==========================================
column, cells and wiring       18.61 to 19.00   column bench on the extracted column, BL1
                               fF
read current                   15.1 to 51.6 uA  bit cell bench on the extracted cell
sense-amplifier input          6.98 to 11.24    the ``sa_input_cap`` rows of the sense
                               fF               amplifier's schematic at each corner
precharge and multiplexer      11.0 fF          estimate of the precharge and equalise
                                                drains, the column's read and write pass
                                                gates and the shared line behind them
replica precharge              0.6 fF           estimate
one replica cell               column / 16      the column figure, edge lines included
detector input                 3.52 to 3.77 fF  detector bench, AC with RBL at VDD
t_chain - t_start              0 ps             left at zero, the read bench gives 5 to
                                                19 ps (Results)
=============================  ===============  ==========================================

The column figures and read currents are those of the bit cell guide. The
sense-amplifier input is that of the first amplifier's schematic at each
corner, from its ``sa_input_cap`` rows. The amplifier now drawn loads its
input with 14.3 to 14.9 fF extracted (Sense amplifier, Figures by corner),
and the budget is redone with the read path's timing. The periphery and the residual are estimates.
The read path guide compares the budget with the read bench.

Results
~~~~~~~

The table gives the budget from the run ``tclsh scripts/swing_budget.tcl``.
Capacitances are in fF, V_trip and the swing in mV.

=========  ======  =====  =====  =====  =====  ======  ======  =====
Corner     V_trip  C_BL   cell   det    C_RBL  ratio   I_cell  dV
=========  ======  =====  =====  =====  =====  ======  ======  =====
tt         521.8   38.20  1.174  3.34   40.33  1.056   29.9    137.7
ss_hot     470.3   41.24  1.188  3.22   40.63  0.985   15.1    115.9
ff_cold    554.9   36.59  1.163  3.46   40.12  1.096   51.6    152.1
sf_cold    479.7   37.62  1.179  3.37   40.51  1.077   22.3    129.1
fs_hot     533.4   39.90  1.171  3.32   40.21  1.008   32.5    134.4
=========  ======  =====  =====  =====  =====  ======  ======  =====

The swing runs from 115.9 mV at ss_hot to 152.1 mV at ff_cold, inside the
plan's 90 to 200 mV. With the sense-amplifier input at 6.98 fF at every
corner it runs from 129.2 to 152.1 mV, and at 11.24 fF from 115.9 to 136.2
mV. The held-off count that brings C_RBL nearest to C_BL at tt is now 25.
The replica keeps 27, whose C_RBL lies 0 to 10% above C_BL.

The first amplifier's extracted input was larger, 17.4 to 27.9 fF,
because that cell's input wiring added 9.2 fF to the gate. Run

::

    tclsh scripts/swing_budget.tcl --extracted-input

to take it in place of the schematic's. C_BL is then 47.0 to 57.9 fF, and
the swing runs from 82.5 mV at ss_hot to 118.4 mV at ff_cold. That stays
above the 60 mV row but misses the plan's 90 mV at ss_hot. The held-off
count that matches C_BL at tt rises to 36, more than two columns of 16
rows hold beside the 4 active cells. The fault gives 31.9 to 46.3 mV with
the held-off cells cut to k + 2 and 22.2 to 32.6 mV with 6 cells in all.
The read path's layout, in the next issue, sets the count from its own
extraction.

The read bench on the schematic gives 127.0 to 181.7 mV (Read path,
Results). Its least swing lies above the budget by 14.6 mV at tt, 37.2 mV
at ss_hot and 32.9 mV at fs_hot, and within 2.5 mV of it at ff_cold and
sf_cold. The budget's residual is left at zero. The bench's ``chain_ps``
exceeds ``start_ps`` by 5 to 19 ps, but the array's wordline rises 49 to
117 ps later against the replica's than the chain allows for, which alone
would lower the swing. So the difference does not come from one term of
the formula.
The periphery's 11.0 fF is an estimate, and the read path's layout will
give its figure.

The run prints the residual delay at which the residual term would reach
20% of the swing, 27.0 ps at ff_cold, 41.2 ps at fs_hot, 44.0 ps at tt,
54.5 ps at sf_cold and 79.1 ps at ss_hot.

Replica load fault
~~~~~~~~~~~~~~~~~~

The fault ``replica_load_cut`` cuts the held-off cells to k + 2 and keeps the
k active cells, 10 cells in all. The architecture's fault table can also be
read as k + 2 cells in all, so the run prints both. The detector's input and
the replica precharge stay in either case.

=========  ===============  ========  ==================  ===============  ========
Corner     10 cells (fF)    dV (mV)   residual to 60 mV   6 cells (fF)     dV (mV)
=========  ===============  ========  ==================  ===============  ========
tt         15.68            53.5      8.3 ps              10.98            37.5
ss_hot     15.70            44.8      41.6 ps             10.95            31.2
ff_cold    15.69            59.5      0.4 ps              11.04            41.8
sf_cold    15.75            50.2      16.5 ps             11.04            35.2
fs_hot     15.62            52.2      9.6 ps              10.94            36.6
=========  ===============  ========  ==================  ===============  ========

Under both readings the fault's swing falls below 60 mV at all five corners
in the budget. The margin of the first reading is thin. At ff_cold it
stays below 60 mV only while the residual is under 0.4 ps, so the budget
cannot say that the first reading would be caught there. The planted fault
takes the second reading, 6 cells in all, as the architecture's fault table
states. The cut leaves 39% of C_RBL under the first reading and 27% under
the second, not the quarter that the plan asks of k, because the detector's
input and the precharge are about 3.9 fF that the cut does not touch. The
read path guide gives the bench's figures of both readings.

Gate chain
----------

``cells/gate_chain.spice`` is a chain of eight stages of the kit's devices,
inverter and NAND2 in turn, each stage driving the next and three copies of
it. The inverter has a 0.5/0.13 um nMOS and a 1/0.13 um pMOS. The NAND2 has
1/0.13 um devices, its input on the nMOS next to VSS and the other input
high. ``benches/gate_chain.sp`` drives the chain through two loaded
inverters and takes the delay through the eight stages for a rising and a
falling input. The delay of one stage is the slower of the two over eight.

You get the delay of a chain of depth N with

::

    tclsh scripts/gate_chain.tcl N ...

A modelled control delay of depth N must be at least the ss_hot figure. The
table gives the run ``tclsh scripts/gate_chain.tcl 1 2 3 4 6 8``, in ps.

=========  ==========  ==========  =====  =======  =======  =======
Corner     Rise, 8     Fall, 8     Stage  Depth 2  Depth 4  Depth 6
=========  ==========  ==========  =====  =======  =======  =======
tt         788.2       685.6       98.5   197.0    394.1    591.1
ss_hot     1235.1      1070.0      154.4  308.8    617.6    926.4
ff_cold    530.0       462.6       66.2   132.5    265.0    397.5
sf_cold    986.7       867.2       123.3  246.7    493.4    740.1
fs_hot     714.9       611.8       89.4   178.7    357.5    536.2
=========  ==========  ==========  =====  =======  =======  =======

The chain carries no wiring, so a drawn chain with its wires is slower.

Write then read another row
---------------------------

The second review's first case writes row 3 and then reads row 5, which
holds the opposite data. ``benches/write_then_other_row.sp`` holds one
column of 16 bit cells with the extracted column's wiring as capacitors, and
the path's ``precharge``, ``column_mux``, ``write_driver`` and two
``wl_driver`` cells. Ideal sources stand in for the control model.

==================  ===================================================
Step                Time
==================  ===================================================
write cycle         CLK rises at 0, EN, WEN and WSEL0 rise 50 ps later
CLK falls           1 ns
EN falls            400 ps after CLK falls
WEN and WSEL0 fall  with EN
row selects change  100 ps after EN falls, under the rule
precharge starts    100 ps after EN falls, under the rule
read cycle          CLK rises at 2 ns, EN is up for 600 ps
==================  ===================================================

You run it at the five corners with

::

    tclsh scripts/write_then_other_row.tcl

The bench stops if row 3 was not written. It prints ``row5_kept``, 1 when
row 5 holds more than 0.8 VDD between Q and QB at the end, the least and
last levels of that difference and BL when the row selects change. The
script exits with 1 unless row 5 is kept at every corner.

The table gives ``row5_kept`` and the last level in mV. The rule is in for
the first run. The second has the row selects changing 50 ps after CLK falls
(``--hold-selects 0``), and the third has precharge starting then too
(``--hold-selects 0 --delay-precharge 0``).

=========  ==============  ==================  ==================
Corner     Rule in         Selects let go      Both let go
=========  ==============  ==================  ==================
tt         1, 1200.0       0, -1200.0          1, 1200.0
ss_hot     1, 1080.0       0, -1080.0          1, 1080.0
ff_cold    1, 1320.0       0, -1320.0          1, 1320.0
sf_cold    1, 1080.0       0, -1080.0          1, 1080.0
fs_hot     1, 1320.0       0, -1320.0          1, 1320.0
=========  ==============  ==================  ==================

With the rule in, row 5 keeps its data at every corner. With the selects let
go, row 5's wordline opens while the write driver still holds BL low, and
row 5 flips at every corner. With precharge let go as well, row 5 is kept,
because precharge then fights the write driver and holds BL near 0.8 V at tt while
row 5's wordline is open. That run draws a crowbar current through the write
driver, and it keeps row 5 only because the precharge devices are stronger
than the write path.

Tests
-----

====================================  ====================================================
Test                                  Checks
====================================  ====================================================
``tests/swing_budget.test``           the formula in two hand cases, the loads, the
                                      fault's cell count, the matched held-off count, a
                                      swing just past either limit, the least and greatest
                                      in both orders, garbled and missing inputs, the
                                      detector cell against the sheet, a detector that
                                      never trips and one whose output stays 0.3 V above
                                      VSS
``tests/gate_chain.test``             both edges at ss_hot, the slower edge taken when the
                                      rise is slower and when the fall is slower, the
                                      delay of a depth, bad depths and stage delays, a
                                      missing chain and a chain whose output never
                                      switches
``tests/write_then_other_row.test``   row 5 kept with the rule at ss_hot, row 5 flipped
                                      with the selects let go, a write driver that writes
                                      1 stopping the bench, a missing cell and bad
                                      switches
====================================  ====================================================
