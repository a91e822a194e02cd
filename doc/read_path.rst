Read path
=========

The read path is a 16 x 16 array of the project's bit cell with a 4:1
column multiplexer, four sense amplifiers, a replica column beside the
array and its periphery. A read returns a 4-bit word from one of 64
addresses. The replica column times the sense enable, so that the bitlines
have discharged for the replica's time when the sense amplifiers fire. This
issue builds the read path as a schematic and runs it at schematic level.
Its layout follows in the next issue.

Design
------

``cells/read_path.py`` writes every schematic of the read path. The
periphery's sizes come from ``sheets/periphery.tcl``, which you run with
``bin/icsize sheet sheets/periphery.tcl --corner ss_hot``. ``make netlist``
checks that each committed netlist equals what the writer gives.

You name the cell to write. The periphery cells ``precharge``,
``column_mux``, ``write_driver``, ``wl_driver``, ``detector`` and
``start_delay`` take the params file that the sheet writes,
``replica_column`` takes its counts of active and held-off cells, and
``read_path`` takes nothing more. The writer checks every input before it
prints a line.

::

    python3 cells/read_path.py precharge build/params/periphery.tcl > cells/precharge.spice
    python3 cells/read_path.py replica_column 4 27 > cells/replica_column.spice
    python3 cells/read_path.py read_path > cells/read_path.spice

====================  ===============================================================
Cell                  Contents
====================  ===============================================================
``precharge``         two pMOS to VDD and an equalising pMOS for each column, on PREB
``column_mux``        4:1 for one bit, pMOS pass gates to SAP and SAN for a read on
                      RSELB, nMOS pass gates to WBL and WBLB for a write on WSEL
``write_driver``      one a bit, an inverter and two NAND2, so that WBL follows DIN
                      and WBLB its complement while WEN is high
``wl_driver``         NAND2 and inverter, one a row and one for the replica wordline
``replica_column``    4 active ``bitcell_replica`` cells on RWL and 27 held-off
                      cells with their wordline on VSS, all on RBL and RBLB
``detector``          skewed inverter on RBL, buffer, the SAE inverter, and the
                      NAND2 that resets the array's wordline enable
``start_delay``       a copy of the detector's chain with the same stages and load,
                      between the reset NAND2 and the array's wordline drivers
``read_path``         the whole block, with the four ``sense_amp`` cells of issue 10
====================  ===============================================================

The replica column's counts are those of the swing budget, 4 active and
27 held-off cells, and are set in the ``Makefile`` as ``REPLICA_ACTIVE`` and
``REPLICA_HELD_OFF``. The replica wordline carries the gates of 32 access
devices beside its four active cells, so that its driver sees the load of an
array row. Without them the array's wordline rose 143 ps at tt and 188 ps at
sf_cold later, against the replica's, than ``start_delay`` allows for, and
the least swing fell to 50.7 mV at sf_cold. The Results section gives the
runs.

The periphery works at full gate drive, so each row of the sheet is sized
for the current it must carry with VGS at VDD at ss_hot. A pMOS at IC 58
and an nMOS at IC 60 need a VGS of about 1.07 V there. The detector's weak
nMOS stays at IC 85, because it sets the trip point. The sheet prints the
current each edge asks for against the row's current, and the gate drive
left at VDD, 9.4 mV for the pMOS and 6.6 mV for the nMOS.

==========  ======  =========  ======  ========================================
Device      Type    W (um)     L (um)  Use
==========  ======  =========  ======  ========================================
MPRE        pmos    1.38       0.13    precharge, 150 uA
MEQ         pmos    0.46       0.13    equalise, 50 uA
MREAD       pmos    0.92       0.13    read pass gate, 100 uA
MWRITE      nmos    1.22       0.13    write pass gate, 300 uA
MWDN        nmos    2.43       0.13    write driver NAND2 stack, 600 uA
MWDP        pmos    0.92       0.13    write driver NAND2 pull-up, 100 uA
MDINP/N     both    0.28/0.15  0.13    data inverter, 30 uA
MNANDP/N    both    0.92/0.81  0.13    wordline and reset NAND2
MWLP/N      both    3.69/1.62  0.13    wordline inverter, 400 uA
MDETP       pmos    1.84       0.13    detector, strong side
MDETN       nmos    0.22       0.50    detector, weak side
MBUFP/N     both    0.92/0.41  0.13    sense-enable buffer
MSAEP/N     both    3.69/0.81  0.13    SAE inverter, 400 uA
==========  ======  =========  ======  ========================================

Ports
-----

=====================  =========  ============================================
Port                   Direction  Use
=====================  =========  ============================================
PREB                   in         precharge while low
WLEN                   in         wordline enable
RWLEN                  in         replica wordline enable, WLEN on a read only
RS0 to RS15            in         row selects
RSELB0 to RSELB3       in         read column selects, low to select
WSEL0 to WSEL3         in         write column selects
WEN, DIN0 to DIN3      in         write enable and data
DOUT0 DOUTB0 to 3      out        data out and its complement, held by the
                                  sense amplifiers' SR latches
WLD                    out        delayed wordline enable at the array's
                                  drivers, for the control's interlock
SAE, RBL               out        sense enable and replica bitline, probed
VDD, VSS               supply
=====================  =========  ============================================

Sequencing
----------

``benches/control.cir`` models the clock buffer, the input latches, the
address decoder and the phase logic with XSPICE digital models. The bench
drives CLK, the address, WE and the data, and the model drives the read
path's control ports.

While CLK is low, precharge is on and the input latches are open. At CLK
rising, PREB rises and then WLEN and RWLEN. The replica wordline rises
through its driver, and the array's wordline rises through the reset NAND2,
``start_delay`` and its row driver. When RBL falls past the detector's trip
point, SAE rises through the buffer, and DETB resets both wordline enables.
The sense amplifiers resolve, and CLK falling starts precharge, which
brings RBL back and lets SAE fall.

The input latches open only while CLK is low and WLD is low. The row
selects therefore change only while CLK is low, and after a write they are
held, and precharge is delayed, until WLD has fallen (second review, case
1). Nothing modelled sits between RBL and SAE or between the detector and
the wordline reset.

RWLEN follows WLEN on a read and stays low on a write. WEN and WSEL, which
selects the write column, are high while CLK is high during a write. You
must hold the address steady from 5 gates before CLK rises.

Each modelled delay is a number of gates at 154.4 ps a gate, the ss_hot
delay of one stage of the gate chain (Swing budget, gate chain and
write-then-read case, Gate chain), at every corner.

=============================  =======  =====================================
Output                         Gates    From
=============================  =======  =====================================
PREB                           3        CLK rising, or CLK and WLD both low
WLEN, RWLEN, WEN, WSEL         4        either edge of CLK
RS, RSELB                      5        the latch opening or the address moving
DIN                            2        the latch
=============================  =======  =====================================

Read bench
----------

``benches/read.sp`` runs nine reads on ``read_path`` with a 7 ns clock,
high for 5 ns. The high phase is that long because SAE stays up only while
CLK is high, and the first sense amplifier took 2.66 ns from SAE to DOUT
at ss_hot, so that DOUT settled 4.34 ns after CLK rose there. With the first pass's 2 ns clock, high for 1.2 ns, precharge reset
the amplifier 0.5 ns after SAE rose at tt, before it had decided, and DOUT
never changed. The 2 ns low phase lets the control's latches settle at 5
gates and precharge restore the bitlines at ss_hot. The specification
limits clock to DOUT, not the cycle.

The array stores a checkerboard, so neighbouring columns and rows hold
opposite data, set with ``.ic`` on Q and QB of every cell. The first read
returns the complement of the second, and the eight reads that follow step
the multiplexer through its four positions with both data values, so that
every bit changes on every read. The schematic has no wiring, so the bench
adds the wiring of the extracted column and tile as capacitors. Each
bitline carries 16.2 fF, each wordline and the replica wordline 18.1 fF,
the replica bitline 16.2/16 fF for each of its 31 cells, and SAE and WLD
10 fF each. ``wiring=0`` takes them out for an extracted read path.

==================  ===========================================================
Figure              How it is measured
==================  ===========================================================
``bl_swing_mv``     SAP minus SAN of each bit when SAE rises, in the sense of
                    the data, for every read, 36 values
``clk_to_q_ns``     CLK rising to DOUT at 90% of its swing, the worst of
                    reads 2 to 9 for each bit
``kickback_mv``     greatest move of the input that stays high in the 150 ps
                    after SAE rises, the worst of the nine reads for each bit
``read_energy_fj``  supply energy from one CLK rising edge to the next, the
                    mean of reads 2 to 9. A read opens all 16 columns of a row
``chain_ps``        SAE against the detector's first stage, for each read
``start_ps``        WLD against the first stage of ``start_delay``
``sae_delay_ns``    CLK rising to SAE, for each read
``wl_lag_ps``       the array's wordline against the replica wordline, both
                    at half the supply, for each read
``rbl_drop_mv``     how far RBL has fallen when SAE rises, for each read
==================  ===========================================================

Signoff judges ``bl_swing_mv`` against the rows ``bl_swing_min`` and
``bl_swing_max``, ``clk_to_q_ns`` against ``clk_to_q``, and the stretch
rows ``kickback`` and ``read_energy``. Until the layout exists it holds the
schematic to them through the items ``ROW/schematic``. The bench reaches
the control model as ``$ROOT/benches/control.cir``.

You run the bench outside signoff with
``tclsh scripts/read_run.tcl CORNER FOLDER``. ``--standin`` takes the
stand-in sense amplifier of ``tests/cases/sense_amp_standin.spice``, a
StrongARM with a 3/1 um pair and an SR latch of two NAND2. It has the
signed-off cell's ports, is not sized by a sheet and is never part of the
read path's netlist. The bench ran on it before the sense amplifier was
signed off.
``--sense-amp PATH`` takes the ``sense_amp`` subcircuit of another
netlist, as the sense amplifier's speed study does.
``--no-start-delay``, ``--active`` and ``--held-off`` write the variants
of the studies.

Results
-------

The tables give the figures of the schematic read path with the first
sense amplifier, which the read path no longer uses. The read path as
shipped gives the figures of Sense amplifier, In the read path. The first
amplifier had M3 and M4 of 12/0.5 um in four fingers and M5 and M6 of
8.04/0.25 um in two. The replica wordline is loaded and the periphery is
the sheet's, as above. Each corner is one run of ``tclsh
scripts/read_run.tcl CORNER build/merged/CORNER``, one ngspice job with
one thread. Every figure is the range over the nine reads and the four
bits, and ``clk_to_q_ns`` is the worst of reads 2 to 9.

tt, run ``build/merged/tt``.

==================  ==============
Figure              Value
==================  ==============
bl_swing_mv         152.3 to 161.3
clk_to_q_ns         2.781
kickback_mv         155.3
read_energy_fj      1822
sae_delay_ns        1.262 to 1.264
chain_ps            201.0 to 201.6
start_ps            191.3 to 191.8
wl_lag_ps           275.2 to 275.7
==================  ==============

ss_hot, run ``build/merged/ss_hot``.

==================  ==============
Figure              Value
==================  ==============
bl_swing_mv         153.1 to 159.9
clk_to_q_ns         4.341
kickback_mv         65.1
read_energy_fj      1282
sae_delay_ns        1.682 to 1.686
chain_ps            323.3 to 324.6
start_ps            305.1 to 305.3
wl_lag_ps           440.1 to 441.5
==================  ==============

ff_cold, run ``build/merged/ff_cold``.

==================  ==============
Figure              Value
==================  ==============
bl_swing_mv         154.6 to 165.4
clk_to_q_ns         2.080
kickback_mv         230.2
read_energy_fj      2337
sae_delay_ns        1.043 to 1.044
chain_ps            134.7 to 135.0
start_ps            129.6 to 129.7
wl_lag_ps           183.4 to 183.6
==================  ==============

sf_cold, run ``build/merged/sf_cold``.

==================  ==============
Figure              Value
==================  ==============
bl_swing_mv         127.0 to 131.9
clk_to_q_ns         2.919
kickback_mv         111.8
read_energy_fj      1444
sae_delay_ns        1.401 to 1.406
chain_ps            254.3 to 254.9
start_ps            243.9 to 245.6
wl_lag_ps           360.8 to 361.5
==================  ==============

fs_hot, run ``build/merged/fs_hot``.

==================  ==============
Figure              Value
==================  ==============
bl_swing_mv         167.3 to 181.7
clk_to_q_ns         3.251
kickback_mv         169.8
read_energy_fj      2223
sae_delay_ns        1.226 to 1.227
chain_ps            184.9 to 185.4
start_ps            174.2 to 175.1
wl_lag_ps           240.2 to 241.1
==================  ==============

The swing lies between 127.0 mV at sf_cold and 181.7 mV at fs_hot, inside
the plan's 90 to 200 mV and the specification's 60 to 250 mV. Every read
returns its data on every bit. Clock to DOUT misses 2.5 ns at every corner
but ff_cold. ``chain_ps`` exceeds ``start_ps`` by 5 to 19 ps, so the
residual between the chain and its copy is small at every corner.

Before issue 10 was finished, the branch ran the five corners with an
earlier sizing of the amplifier, whose latch had M3 of 4.01/1 um and M5 of
4.00/0.25 um (runs ``build/final/CORNER``). The swing was much the same,
and the amplifier was faster.

=========  ==================  ===========
Corner     bl_swing_mv         clk_to_q_ns
=========  ==================  ===========
tt         153.8 to 161.6      2.481
ss_hot     153.2 to 158.8      3.873
ff_cold    155.7 to 165.8      1.842
sf_cold    128.8 to 132.0      2.680
fs_hot     164.5 to 182.1      2.912
=========  ==================  ===========

Misses
------

Every miss below is listed in ``signoff/pending``.

- Clock to DOUT misses 2.5 ns at tt (2.781 ns), ss_hot (4.341 ns),
  sf_cold (2.919 ns) and fs_hot (3.251 ns) with the first amplifier's
  schematic, and meets it at ff_cold (2.080 ns). At ss_hot CLK to SAE
  takes 1.68 ns, of which 0.62 ns are the control's four gates to WLEN,
  and the first amplifier takes 2.66 ns from SAE to DOUT. The amplifier
  that replaces it takes 760 ps for 60 mV at ss_hot, extracted, and with
  it in the read path clock to DOUT is 2.694 ns at ss_hot and meets 2.5
  ns at the other corners (Sense amplifier, In the read path). The miss
  at ss_hot waits for the read path's timing to be redone.
- ``kickback_mv`` is 65.1 to 230.2 mV with the first amplifier against
  the 30 mV stretch row, and two to three times that with the shipped one
  (Sense amplifier, In the read path). It is the move of the high input
  within 150 ps of SAE, with the column's pMOS pass gate still on, so it
  includes the amplifier's charge into the bitline through its pair.

At the crossings
----------------

The crossings of the specification's ranges, ss_cold (ss, 1.08 V, -40 C),
ff_hot_low (ff, 1.08 V, 125 C) and sf_hot (sf, 1.08 V, 125 C), run outside
CI. Each is one run of ``tclsh scripts/read_run.tcl CROSSING
build/merged/CROSSING``. These runs used the first sense amplifier, as the
Results tables do. The crossings have not yet run with the shipped
amplifier, as ``signoff/pending`` says.

==================  ==============  ==============  ==============
Figure              ss_cold         ff_hot_low      sf_hot
==================  ==============  ==============  ==============
bl_swing_mv         150.7 to 159.0  119.1 to 129.4  126.1 to 132.0
clk_to_q_ns         3.601           3.445           3.737
kickback_mv         93.1            119.1           76.1
read_energy_fj      1427            1485            1299
sae_delay_ns        1.597 to 1.602  1.281 to 1.282  1.463 to 1.465
==================  ==============  ==============  ==============

The swing stays inside the plan's 90 to 200 mV at the three crossings,
least at ff_hot_low. Clock to DOUT misses 2.5 ns at all three, as it does
at four of the five corners, and ss_hot stays the worst point at 4.341
ns. Every read returns its data.

Swing at each corner
--------------------

After a signoff run you print the swing at each corner with

::

    tclsh scripts/swing_corners.tcl build/signoff/read_path/spec/values.csv

It reads the ``bl_swing_min`` values, prints the least and greatest swing
at each corner, and names the corners of the least and of the greatest. It
exits with 1 when a swing lies outside 60 to 250 mV, when a corner of the
specification has no value, and on a missing, empty or garbled file.
``make checks`` runs it after signoff. On the values of the five runs with
the earlier amplifier (runs ``build/final/CORNER``, kept as
``tests/cases/swing_corners.csv``) it gives 128.8 mV at sf_cold and 182.1
mV at fs_hot.

``tests/swing_corners.test`` checks the least and greatest in both orders
within a corner and across corners, the item ``bl_swing_min/schematic``, swings of 59.99 and 250.01 mV, a corner
without a value, a garbled line, a value that is not a number, a wrong
unit, a missing file, a wrong header and an empty file. The fault
``swing_minmax_swapped`` (``tests/faults/swing_minmax_swapped.patch``)
swaps the two comparisons that pick the worst corners. On a patched copy 5
of the 10 cases fail, and signoff's faults check catches it.

Design steps and their runs
---------------------------

The first pass's bench voided at ``clk_to_q`` with this amplifier at tt.
The cause was the bench's clock, not the amplifier's ports or levels.
With 1.2 ns of CLK high, SAE rose 0.70 ns after CLK and fell with
precharge 0.5 ns later, and the amplifier needs 1.2 ns at tt. With the
7 ns clock and the control at 154.4 ps a gate, the path read correctly at
every corner (runs ``build/read2/CORNER`` and ``build/read3/fs_hot``).
The least swing was then 74.6 mV at sf_cold.

The periphery's committed netlists no longer matched the sheet under the
current ``icsize``, whose records were remade, and the sheet's nMOS rows at
IC 85 asked for a VGS of 1.222 V at ss_hot, above the 1.08 V supply. The
nMOS rows now sit at IC 60, and the netlists are written from the sheet
again. With those netlists and the replica wordline unloaded the least
swing fell to 50.7 mV at sf_cold and 55.1 mV at ff_cold (runs
``build/r4/CORNER``), below the 60 mV row. ``wl_lag_ps`` was 363.0 ps at tt
against a ``chain_ps`` of 219.8 ps, so the array's wordline rose 143 ps
later than ``start_delay`` allows for. The array's path has one stage
that the chain to SAE does not have, the reset NAND2 in front of
``start_delay``, and the array row's driver carries 18.1 fF and 32 access
gates against the replica wordline's 8.

Loading the replica wordline like an array row, on the netlists of the
nMOS rows at IC 85 (runs ``build/t2/CORNER`` at tt, ss_hot, ff_cold and
sf_cold), took the lag beyond the chain to 92 ps at tt and 134 ps at
sf_cold, and the least swing to 109.9 mV at sf_cold. It also moved SAE 78
ps later at tt, and clock to DOUT to 2.517 ns there. With the nMOS rows at
IC 60 as well, the lag beyond the chain is 74 ps at tt and 107 ps at
sf_cold, the least swing 128.8 mV, and clock to DOUT at tt 2.481 ns. The
remaining lag, the reset NAND2's stage among it, is left in. A trial with
3 active and 28 held-off cells instead, on the earlier netlists at sf_cold
(run ``build/k3/sf_cold``), gave 131.2 to 132.2 mV with clock to DOUT 2.702
ns, and was not taken, because it changes the budget's k where the
wordline load fixes the cause.

Studies
-------

The studies run the read bench on variants that ``scripts/read_run.tcl``
writes, and each names its runs. The first compares the swing with
``start_delay`` and with one inverter in its place, between the reset NAND2
and the array's wordline drivers (``--no-start-delay``). The lag is
``wl_lag_ps``, the array's wordline against the replica's.

=========  ==================  ==================  ==============  ==============
Corner     Swing with (mV)     Swing without (mV)  Lag with (ps)   Lag without
                                                                   (ps)
=========  ==================  ==================  ==============  ==============
tt         152.3 to 161.3      280.5 to 291.9      275.2 to 275.7  129.9 to 130.8
ss_hot     153.1 to 159.9      256.2 to 263.3      440.1 to 441.5  208.7 to 210.1
ff_cold    154.6 to 165.4      302.4 to 318.4      183.4 to 183.6  85.8 to 86.2
sf_cold    127.0 to 131.9      252.3 to 259.0      360.8 to 361.5  171.8 to 172.6
fs_hot     167.3 to 181.7      290.0 to 304.9      240.2 to 241.1  111.4 to 112.2
=========  ==================  ==================  ==============  ==============

The runs are ``build/merged/CORNER`` and ``build/merged/nostart_CORNER``.
Without ``start_delay`` the array's wordline rises 97 ps (ff_cold) to 231
ps (ss_hot) earlier, about the chain's 135 to 324 ps less the bypass
inverter, and the swing grows by 103 to 153 mV, past the 250 mV row at
every corner. With ``start_delay`` the copy follows the chain within 5 to
19 ps, so the chain's own delay drops out of the swing. Clock to DOUT
moves by 5 ps or less at ff_cold, sf_cold and tt, and by 25 and 26 ps at
ss_hot and fs_hot. The read energy is 14 to 16% lower without
``start_delay``, because it carries four dummy sense amplifiers.

The fault ``replica_load_cut`` cuts the replica to its 4 active and 2
held-off cells, 6 in all, and the bench's replica wiring to the same 6
cells. The first reading of the fault, 6 held-off cells and 10 in all, was
run as well. The runs are ``build/merged/cut6_CORNER``, with ``--active 4
--held-off 2 --param replica_cells=6``, and ``build/merged/cut10_CORNER``,
with ``--active 4 --held-off 6 --param replica_cells=10``. The budget is
``tclsh scripts/swing_budget.tcl``, which works the fault out before it is
planted (Swing budget, Results).

=========  ==============  ==============  ===========  ===========
Corner     6 cells (mV)    10 cells (mV)   Budget, 6    Budget, 10
                                           cells (mV)   cells (mV)
=========  ==============  ==============  ===========  ===========
tt         18.4 to 22.7    38.1 to 44.1    37.5         53.5
ss_hot     24.8 to 34.7    46.0 to 54.5    31.2         44.8
ff_cold    18.0 to 22.0    37.2 to 42.5    41.8         59.5
sf_cold    6.8 to 9.4      23.1 to 26.5    35.2         50.2
fs_hot     31.6 to 38.1    52.2 to 61.7    36.6         52.2
=========  ==============  ==============  ===========  ===========

The 6-cell fault falls below the 60 mV row at every corner. So does the
first reading, except for one bit at fs_hot at 61.7 mV, where its least is
52.2 mV. The bench gives less than the budget at tt, ff_cold and sf_cold,
because the cut moves SAE 155 ps earlier at tt while the array's wordline
keeps its time, so the lag of the array's wordline takes a larger share of
the shorter development. At ss_hot and fs_hot it gives more, as the built
replica does (Swing budget, Results). Signoff's faults check, ``signoff
run signoff/read_path.toml --only faults -j 2``, runs the planted 6-cell
fault at the five corners in its copy and catches it.

The last study asks how much the other cells of a column take from the
swing through their access devices' leakage. In the checkerboard half of
them leak on each bitline, so their currents mostly cancel.
``tclsh scripts/read_leakage.tcl`` runs the read bench at the five corners
on the checkerboard and on two patterns that it writes from
``benches/read.sp``. In ``against_row0`` rows 1 to 14 hold the data of
row 15, so that a read of row 0 sees fourteen cells of the opposite data
beside row 15's. In ``against_row15`` they hold the data of row 0. Rows 0
and 15 keep their data, and so do the columns, so neighbouring columns
still hold opposite data. The study exits with 1 when a read falls below
the 60 mV row or a run fails, and ``tests/read_leakage.test`` checks the
written patterns, the picking of the least swing of each row in both
orders, 59.9 and 60.0 mV, and a missing, garbled or unsettled run. The
runs are ``build/read_leakage/PATTERN/CORNER``, four jobs at a time, and
``make studies`` runs the study.

=========  ==================  ==================  ==================
Corner     Checkerboard, rows  against_row0,       against_row15,
           0 and 15 (mV)       row 0 (mV)          row 15 (mV)
=========  ==================  ==================  ==================
tt         152.3, 152.3        152.3               152.3
ss_hot     159.5, 153.1        159.4               152.9
ff_cold    154.6, 154.6        154.6               154.6
sf_cold    127.0, 127.2        127.0               127.2
fs_hot     167.3, 167.5        165.1               165.3
=========  ==================  ==================  ==================

Each figure is the least swing of the reads of that row over the four
bits. The opposite data costs at most 2.2 mV, at fs_hot, and 0.2 mV or
less at the other corners. The checkerboard figures equal those of the
Results section. The leakage is therefore not a term of the swing budget
at 16 rows.

Write then read another row
---------------------------

The second review's first case writes row 3 and then reads row 5, which
holds the opposite data, and row 5 must keep its data at every corner.
``benches/write_then_read.sp`` runs the case on the whole schematic
``read_path`` with the control model. It takes the read bench's wiring
estimates, its checkerboard and its clock of 7 ns, high for 5 ns, since
the read of the second cycle needs SAE up until the sense amplifier has
resolved at ss_hot, as every read of the read bench does.

In the first cycle the bench writes 0 through WE and D0 to D3 into row 3 at
multiplexer position 0, columns 0, 4, 8 and 12, where rows 3 and 5 both
hold 1. Row 3 then holds the opposite of row 5 in those columns. The
address moves to row 5 at the same position 0.6 ns after that rising edge,
and the second cycle reads row 5. The output latches start at 0, so that
DOUT must change for the read to pass. The bench checks only this position
and this polarity.

=======================  ====================================================
Figure                   How it is measured
=======================  ====================================================
``row3_written``         1 when the four written cells of row 3 hold 0 by
                         more than 0.8 VDD between QB and Q at the read's
                         rising edge. Otherwise the bench prints that row 3
                         was not written and stops
``row3_least_mv``        the least of those four differences
``row5_least_mv``        the least Q minus QB of row 5's four cells in the
                         written columns over the whole run
``row5_end_mv``          the least difference of all 16 cells of row 5, in
                         the sense of their data, at the end of the read
``row5_kept``            1 when ``row5_end_mv`` is above 0.8 VDD
``dout_ok``              1 when DOUT0 to DOUT3 lie below DOUTB by more than
                         0.8 VDD before the read and above it by as much
                         at its end
``dout_least_mv``        the least DOUT minus DOUTB at the end of the read
``wl5_early_mv``         the highest level of row 5's wordline between CLK
                         falling after the write and CLK rising for the read
``bl_at_wl5_mv``         the least of the four written bitlines BL0, BL4, BL8
                         and BL12 when row 5's wordline first rises through
                         half the supply after the write
``select_margin_ps``     the time from WLD falling after the write to RS5
                         rising, negative when RS5 rises first
``precharge_margin_ps``  the time from WLD falling after the write to PREB
                         falling, which starts precharge, negative when
                         precharge starts first
=======================  ====================================================

You run one corner with ``tclsh scripts/read_run.tcl CORNER FOLDER --deck
benches/write_then_read.sp``. You run the five corners, two ngspice jobs at
a time, with

::

    tclsh scripts/write_then_other_row.tcl --control

which writes each run to ``build/write_then_read/CORNER`` and exits with 1
unless row 5 is kept and read correctly at every corner. ``make studies``
runs it. The table gives the five runs of that command.

=========  ========  =========  =========  =====  ==========  =====  ======  ======  ========
Corner     Row 3     Row 5      Row 5 end  Kept   DOUT least  Read   Select  Pre-    BL at
           least     least      (mV)              (mV)               (ps)    charge  WL5
           (mV)      (mV)                                                    (ps)    (mV)
=========  ========  =========  =========  =====  ==========  =====  ======  ======  ========
tt         1200.0    1121.8     1200.0     1      1200.6      1      789.5   477.7   1248.4
ss_hot     1079.9    1017.1     1080.0     1      1080.6      1      791.7   479.9   1120.3
ff_cold    1320.0    1218.6     1320.0     1      1320.2      1      790.0   478.2   1376.2
sf_cold    1080.0    1006.8     1080.0     1      1080.6      1      792.1   480.3   1124.0
fs_hot     1320.0    1232.0     1320.0     1      1320.5      1      796.6   484.8   1371.4
=========  ========  =========  =========  =====  ==========  =====  ======  ======  ========

The runs are ``build/write_then_read/CORNER``. Row 3 is written, row 5 keeps
its data and DOUT0 to DOUT3 return it at every corner. Row 5's wordline
stays below 10.7 mV between the two cycles, and when it rises for the read
the written bitlines stand 40 to 56 mV above the supply. The row selects
change 5 gates after WLD falls and precharge starts 3 gates after it, as
the control model's delays give.

The five runs took 353.6 s of user CPU for 75 simulated ns, 4.7 CPU seconds
a simulated ns, and 3 min 42 s of wall time with two jobs (``/usr/bin/time
-v`` around the command above, pinned to six cores while other jobs of
this project shared the machine). That is twice the read bench's 2.50 CPU seconds a
simulated ns on one core, and the cause was not looked into.

Faults of the interlock
~~~~~~~~~~~~~~~~~~~~~~~

Two planted faults take the interlock out of a copy of the control model.
``tests/faults/control_no_interlock.patch`` opens the input latches and
starts precharge at CLK falling without waiting for WLD.
``tests/faults/control_selects_early.patch`` only opens the latches, so
that the row selects change while WLD is high and precharge still waits,
as the cell-level bench's run with the selects let go does. Each fault ran
in a copy of ``benches``, ``cells``, ``scripts`` and ``icsize`` in
``build/faults/FAULT`` with

::

    patch -p1 -d build/faults/FAULT -i tests/faults/FAULT.patch
    tclsh build/faults/FAULT/scripts/read_run.tcl CORNER build/faults/runs/FAULT_CORNER --deck build/faults/FAULT/benches/write_then_read.sp

=====================  =======  ======  =======  ==========  ========  =========  =====  =====
Fault                  Corner   Select  Pre-     Row 5's     BL at     Row 5      Kept   Read
                                (ps)    charge   wordline    WL5       least
                                        (ps)     (mV)        (mV)      (mV)
=====================  =======  ======  =======  ==========  ========  =========  =====  =====
control_no_interlock   tt       -257.5  -569.3   1216.9      1169.5    1118.9     1      1
control_no_interlock   ss_hot   -510.4  -822.2   1096.3      1053.4    1014.6     1      1
control_no_interlock   ff_cold  -120.3  -432.1   1277.2      1294.8    1218.6     1      1
control_no_interlock   sf_cold  -339.0  -650.8   1102.9      1064.4    1002.7     1      1
control_no_interlock   fs_hot   -239.4  -551.2   1332.3      1281.4    1229.5     1      1
control_selects_early  tt       -256.8  490.9    1215.9      -25.7     -1204.4    0      0
control_selects_early  ss_hot   -510.1  491.6    1095.3      -28.5     -1084.6    0      0
control_selects_early  ff_cold  -120.1  477.4    1255.1      -24.4     -1323.4    0      0
control_selects_early  sf_cold  -338.5  474.5    1100.6      -23.3     -1085.0    0      0
control_selects_early  fs_hot   -239.6  494.1    1337.8      -29.8     -1322.6    0      0
=====================  =======  ======  =======  ==========  ========  =========  =====  =====

The tt and ss_hot runs were made in ``build/faults`` as above. The
ff_cold, sf_cold and fs_hot runs were made later with the same patch and
the same command, in a copy outside the work tree.

With the selects let go, row 5's wordline opens fully after the write and
stays open until WLD falls, 120 ps later at ff_cold to 510 ps at ss_hot.
It opens on bitlines that the write left 23 to 30 mV below ground and that
precharge does not yet restore. Row 5 flips and the read returns 0 on
every bit at the five corners. So the bench sees a flip.

Without the whole interlock, row 5's wordline opens just as far, but row 5
survives at the five corners, with 1002.7 mV least at sf_cold against
1006.8 mV with the interlock in, and 1014.6 mV at ss_hot against 1017.1 mV.
Precharge then starts 3 gates after CLK falls, while the write driver still
pulls the written bitlines low for another gate, and it has brought them
back to 1053.4 mV at ss_hot and 1064.4 mV at sf_cold when row 5's wordline
rises. The cell-level bench found the same with both
let go. The bench therefore does not catch the fault
``control_no_interlock``, and it does not show that the precharge half of
the interlock is needed. In that fault precharge and the write driver are
both on for one gate, about 155 ps, and the current they then draw was not
measured.

After a write, WEN and WSEL fall with WLEN, 4 gates after CLK falls, while
WLD falls about 1.03 ns after CLK at tt and 1.28 ns at ss_hot, the
faults' RS5 at 5 gates plus their select margins. The written row's wordline therefore closes on
bitlines that no driver holds. Row 3 kept its data at every corner, 1079.9
mV least at ss_hot.

``tests/write_then_read.test`` runs the bench at ss_hot with the interlock
and with each fault, two runs at a time. It checks that row 5 is kept and
read with the interlock, that it flips on low bitlines with the selects let
go, and that it survives on restored bitlines without the whole interlock,
recording its least level. It also checks a missing deck, a missing cell,
an unknown corner, a garbled, a missing and a doubled figure line, a
verdict that is not 0 or 1, the script's report of the bench's stop when
row 3 was not written, on a stand-in log, and the judgement of the five corners with a flip or a wrong DOUT at the
first and at the last corner and with a failed run. Run alone under
``/usr/bin/time -v``, it took 206.4 s of user CPU and 145 s of wall time.

The bench's own stop ran once outside the tests, on a copy of the bench
with D0 to D3 at VDD, which leaves row 3 at 1 (``build/write_one.sp``, run
``build/write_one/tt``). It printed ``row3_least_mv`` of -1200 mV and that
row 3 was not written, and ngspice exited with 1.

CI budget
---------

The read bench simulates 64 ns, nine cycles of 7 ns after 1 ns of start.
One run at tt pinned to one core, ``/usr/bin/time -v taskset -c 0 tclsh
scripts/read_run.tcl tt build/final/cpu_tt``, took 159.8 s of user CPU,
2.50 CPU seconds a simulated ns, with the earlier amplifier. With the
signed-off amplifier the runs ``build/merged/CORNER`` took 193 to 369 s of
wall time, fs_hot the longest, while up to eight jobs shared the machine's
eight cores.

Signoff runs the bench at the five corners in every run, and the
``replica_load_cut`` fault runs ``bl_swing_min`` again at the five corners
in its copy, with one job. In the timed 2-core run of ``.ci/run`` (Design
review, CI budget) signoff's spec step took 1291 s and its faults step
1226 s, of which the replica fault's copy took 1085 s. The whole run took
47 min 32 s, inside the 60 minutes.

The bench's largest step of 20 ps is kept. A run with 50 ps (``--param
max_step=50p``, runs ``build/step/CORNER_50p``) took 27% less CPU at tt,
169.2 s against 231.1 s, and moved the swing by 1 mV and clock to DOUT by
8 ps or less, but moved ``kickback_mv`` from 155.3 to 147.2 mV at tt and
from 65.1 to 48.9 mV at ss_hot.
