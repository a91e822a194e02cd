Design review
=============

This table follows the design review of the architecture and the later
reviews of the plan. For each finding it gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. A finding whose part is not built yet says so and names its row in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sense-enable chain's own delay sets the swing. With a 0.3/0.13
       access device the trial cell reads 122 uA at ff_cold in a two-device
       DC (``tclsh scripts/trial_cell_current.tcl``), and the chain alone
       gives 180 to 250 mV, so the highest-corner swing row fails.
     - breaks a requirement
     - The array wordline starts through ``start_delay``, a drawn copy of
       the chain. The bit cell is sized for about 50 uA at ff_cold with a
       0.15/0.5 access device. The extracted cell reads 51.6 uA at ff_cold
       and 15.1 uA at ss_hot (Bit cell, run ``signoff run
       signoff/read_path.toml``).
     - The cell sizing is built and measured by the ``bitcell`` bench. The
       ``read`` bench on the schematic ``read_path`` gives 127.0 to 181.7
       mV at the five corners (``tclsh scripts/read_run.tcl CORNER
       build/merged/CORNER``), and the swing with and without
       ``start_delay`` is compared in the read path guide, Studies. The
       layout is not drawn yet (``read_path:spec:bl_swing_min``,
       ``read_path:spec:bl_swing_max``, ``cell:start_delay``).
   * - 2
     - The replica-load fault cannot fail the lowest-swing row while the
       replica carries a dummy multiplexer and sense-amplifier load.
     - a planted fault goes uncaught
     - The replica load is made of held-off cells only, with k of 4 or
       fewer, and the fault cuts it to k + 2 cells. Its swing is worked out
       in the sheet before it is planted.
     - ``tests/faults/replica_load_cut.patch`` cuts the replica to its 4
       active and 2 held-off cells. On the schematic its copy gives 6.8 to
       38.1 mV at the five corners in signoff's faults run (``signoff run
       signoff/read_path.toml --only faults -j 2``), below the 60 mV row.
       The layout is not drawn yet (``cell:replica_column``,
       ``fault:replica_load_cut``).
   * - 3
     - The locked march row named ``read_path`` while its bench holds
       ``read_path_trim``.
     - blocks sign-off
     - The locked row names ``read_path_trim``.
     - The copied lock, checked by signoff's ``lock`` check in every run.
       The march bench is not built yet (``read_path:spec:march_errors``).
   * - 4
     - One technology record per process corner misses the gm/ID
       invariant at the other temperature.
     - breaks a requirement
     - One record per corner of the specification. The project's corner
       table (``scripts/corners.tcl``) holds the five corners of the lock
       and the three crossings, and refuses any other name.
     - ``tests/corners.test`` compares the table with the lock and tests
       that an unknown name is refused. ``icsize extract`` writes one record
       a corner, and ``tests/gm_id_invariant.tcl`` checks gm/ID at all five
       corners. 29 of its 30 cases pass; the nMOS at 0.13 um at ss_hot
       misses by 13.6% at IC 10 and is listed
       (``sizing:gm_id_invariant:ss_hot:nmos:0.13``).
   * - 5
     - Half-selected columns develop two to three times the selected
       swing, and printing all 16 bitlines judges them against 250 mV.
     - blocks sign-off
     - ``bl_swing_mv`` is taken at the four sense-amplifier inputs, and the
       bench steps the multiplexer through its four positions for each data
       value.
     - The ``read`` bench prints 36 values of ``bl_swing_mv`` at the four
       sense-amplifier inputs on the schematic ``read_path``. The layout is
       not drawn yet (``read_path:spec:bl_swing_max``).
   * - 6
     - CI ran past 60 minutes.
     - CI over time
     - Five CI corners, the pattern test on the trimmed array, and a budget
       redone from the measured speed of the extracted read path.
     - ``.ci/run`` prints the time of each step. One run of the ``read``
       bench on the schematic ``read_path``, 64 ns, takes 149 to 158 s of
       one core at four corners, 2.3 to 2.5 s a simulated ns (runs
       ``build/final/CORNER`` of ``scripts/read_run.tcl``), and 2.50 CPU
       seconds a simulated ns at tt on one core. The whole ``.ci/run``
       took 47 min 32 s on 2 cores with the read rows in, and the extracted
       read path is not built yet (``cell:read_path``). The CI budget
       below gives what was timed.

   * - 7
     - A layout fault could void the read bench, because only ports were
       labelled in the top cell.
     - a planted fault goes uncaught
     - The sense-amplifier inputs, SAE, RBL and WLEN are labelled in the
       top cell, and a circuit fault patches both views.
     - Not built yet (``cell:read_path``, ``fault:replica_load_cut``).
   * - 8
     - The output latch's power-up state can hide the first DOUT edge.
     - degrades a figure's truth
     - The read bench begins with a read of the complement value.
     - The ``read`` bench on the schematic times reads 2 to 9 only. The
       layout is not drawn yet (``read_path:spec:clk_to_q``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - 1
     - After a write to row 3, row 5 is addressed. The delayed wordline
       enable stays high for the ``start_delay`` time after CLK falls,
       while the row selects may already have changed, so row 5's wordline
       can open on bitlines that still hold write data.
     - can corrupt a cell
     - The case holds for the plan. ``tests/review_write_then_other_row.tcl``
       opens row 5's wordline on a column just written, at every corner.
       With a 1 um precharge device starting at CLK fall and row 5 opening
       50 ps later, row 5 kept its data for glitches of 60 to 130 ps. With
       the bitline left at its write level, row 5 flipped at every corner
       for a 130 ps glitch and at ff_cold already for 60 ps. The safety
       therefore rests on a race between precharge and the delayed enable.
       The rule for the control block, not built yet, is that the row
       selects are held and precharge is delayed until the delayed enable
       at the array wordline drivers has fallen, and the control interface
       states it.
     - ``tclsh scripts/write_then_other_row.tcl`` writes row 3 and reads
       row 5 through the path's precharge, multiplexer, write driver and
       wordline drivers with the rule in, and row 5 keeps its data at the
       five corners. With the row selects changing while the delayed enable
       is high, row 5 flips at the five corners. The guide to the swing
       budget describes the bench.
       ``tclsh scripts/write_then_other_row.tcl --control`` runs
       ``benches/write_then_read.sp`` on the whole schematic read path with
       the control model, and row 5 keeps its data and reads 1 at the five
       corners (runs ``build/write_then_read/CORNER``). With the row
       selects let go in a copy of the control model
       (``control_selects_early``) row 5 flips at the five corners. With the
       whole interlock removed (``control_no_interlock``) it survives,
       because precharge restores the bitlines first, and
       ``case:control_no_interlock`` lists that the bench does not catch
       it. The read path guide, Write then read another row, gives the
       runs.

You run the study of case 1 with ``make studies``, outside CI, or alone
with ``tclsh tests/review_write_then_other_row.tcl``. It prints for each
corner and glitch width whether row 5 kept its data, and it gates nothing.

Third review
------------

The third review read the built bit cell, the tool and the plan's changed
parts.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Neighbouring columns couple. Mirrored columns put BLB0 beside BLB1
       and BL1 beside BL2, 0.32 um apart on Metal2. On the unshielded
       extracted 16-row column at tt, row 0 read with its wordline up at
       120 ps gives 173.9 mV for the stored pattern 0000 and 64.3 mV for
       0101 at 170 ps, a spread of 63.6% (64.2% at ff_cold), which no
       replica tracks.
     - can break the swing rows
     - A Metal2 VSS line on each column edge, shared by mirrored
       neighbours and strapped to the VSS rail. The pitch grows from 3.42
       to 3.72 um, and one 16-row bitline, cells and wiring, from 15.5 to
       18.8 fF at tt. The spread falls to 4.2% at tt and 4.4% at ff_cold.
     - The ``column`` bench on the extracted ``bitcell_column`` in every
       ``signoff run signoff/read_path.toml``, with the project's binding
       row ``column_pattern_spread`` (at most 10%) and stretch rows for the
       capacitance and the four patterns' differentials
       (Bit cell, Column figures).
   * - 2
     - A replica column cannot abut the array. The cell's Metal3 wordline
       runs across its full width, so a replica cell placed beside the
       array in the same row picks up that row's wordline.
     - blocks the replica column
     - A replica variant, ``bitcell_replica``, whose wordline stops 0.21 um
       short of both side edges and whose Q is tied to VSS. The array's
       wordlines cross the replica column on Metal4 and drop to the array's
       Metal3 inside the first column.
     - ``bitcell_tile_replica``, the 4 x 4 tile with one replica column
       beside it, in signoff's ``[library]``, so that drc, lvs and pex of
       every run see the joint and the crossing. The full replica column is
       not built yet (``cell:replica_column``).
   * - 3
     - The bit cell's write margin is least at sf, 1.08 V, 125 C, at 217 mV
       against 245 mV at sf_cold. That point lies inside the
       specification's range, and no run covered it. With the trial
       pull-up length of 0.13 um the schematic cell's margin there is
       33 mV.
     - hides the worst write case
     - The crossing ``sf_hot`` joins the corner table beside ``ss_cold``
       and ``ff_hot_low``. It sets the pull-up length of 0.2 um.
     - ``make crossings`` (``scripts/crossings.tcl``), run outside CI, and
       the row ``crossings:outside_ci`` of ``signoff/pending`` until every
       block has run at the crossings.
   * - 4
     - Table 2's substrate factor with SG13G2's small body effect. A fit of
       VT against VSB at tt gives GAMMA 0.19 to 0.23 V^1/2 and PHI0 0.74 to
       0.78 V for nMOS from 0.13 to 2 um, so Table 2 alone puts n near
       1.11 where the weak-inversion peak gives 1.385, and gm/ID 7.8 to
       24.8% high for nMOS at tt. With I0 refitted on Table 2 alone, 10 of
       the invariant's 34 cases miss, the worst by +24.1%.
     - breaks the gm/ID invariant
     - n is Table 2's body term plus an excess that falls with inversion,
       fitted for each length bin, with the paper's reading of the
       inversion level, IC n0/n, in every expression of Tables 4 to 6. The
       extraction fits I0 and VT0 with the same n, and the row option
       ``-vsb`` sets VT and n at a source-to-bulk voltage
       (Sizing with icsize).
     - ``tests/gm_id_invariant.tcl`` in ``make test``. All 34 gm/ID cases
       pass, 4 of them at VSB = 0.3 V, the worst at -7.4%, and 33 of 34 VGS
       cases are within 25 mV. The nMOS at 0.13 um at fs_hot reads 29.7 mV
       low at IC 10 and is listed (``sizing:vgs_invariant:fs_hot:nmos:0.13``).
   * - 5
     - The paper's OTA does not fit 1.08 V at ss_hot. With sources and
       mirror at IC 16 and cascodes at IC 2.5, the sheet's output-stack
       VDSATs add up to 1.228 V at 0.5 um and 1.250 V at 2 um at ss_hot,
       more than the supply.
     - blocks the OTA comparison beyond tt
     - The comparison runs at tt. The bench sets every device's VDS
       against its VDSAT from the operating point and asks for 50 mV more,
       and it prints the least margin at ss_hot and ff_cold with the biases
       set again for the corner.
     - ``tclsh scripts/ota_compare.tcl`` in ``make test``. At tt the least
       margin is 75.3 mV at 0.5 um and 53.5 mV at 2 um. At ss_hot it is
       22.0 mV and 20.9 mV, printed and not judged.
   * - 6
     - nMOS AKP fitted as 0. The mismatch fit used IC 1 and 10 only, where
       the nMOS pairs' sigma^2 WL falls with ID/gm. A 40-run Monte Carlo of
       a 3/1 um pair at 200 uA reads 3.75 mV at tt and 3.97 mV at ss_hot
       (seed 1), where the records predicted 3.08 and 3.09 mV, 17.8% and
       22.2% low.
     - degrades the offset prediction
     - A pair of 4 um2 at IC 80 joins the mismatch fit. nMOS AKP is now
       0.94 to 1.04 %um at the five corners.
     - ``tests/offset_invariant.tcl`` in ``make test`` gains 3/1 um pairs at
       IC 100. At tt the nMOS pair is predicted within +5.8% and the pMOS
       pair within +20.9% of the Monte Carlo, against the 25% limit.
   * - 7
     - The sense amplifier's pair works near IC 100, where the current
       factor's mismatch counts. A 40-seed 3/1 um nMOS pair at 200 uA reads
       3.79 mV at tt and 4.13 mV at ss_hot, where a record with AKP at 0
       predicted about 3.1 mV.
     - degrades the sense amplifier's margin
     - The records fit AKP at IC 80 (row 6), and ``sheets/sense_amp.tcl``
       sizes the pair with them, adding the latch pairs referred through
       their gain. The sheet predicts 4.16 mV at tt with a pair area of
       5.68 um2.
     - The offset rows of ``signoff run`` on the extracted cell, 3.70 to
       4.21 mV, 1 sigma, over the five corners (Sense amplifier, Extracted figures),
       and ``tests/offset_invariant.tcl``, where the sheet lies 15.9% below
       a 40-run Monte Carlo of the offset bench at tt.
   * - 8
     - The sense-amplifier input capacitance depends on its state. While
       the bitlines develop, the tail is off and the common-source node sits
       near VDD - VT, so the gate loads its bitline with 7 to 14 fF, not the
       18 fF the swing budget assumed.
     - can break the highest-swing row
     - The input capacitance is measured on the extracted amplifier with
       SAE low at each corner, and the replica's held-off cells are counted
       from it.
     - The stretch rows ``sa_input_cap_inp`` and ``sa_input_cap_inn``. On
       the schematic they read 7.0 to 11.2 fF. On the extracted cell they
       read 17.4 to 27.9 fF, because the inputs' wiring adds 9.2 fF. The
       replica count follows in the read path's issue.
   * - 9
     - The shielded column edge widens the cell and raises C_BL. The cell
       grows from 3.42 to about 3.72 um, four columns from 13.68 to 14.88
       um, and the selected bitline to about 40 to 43 fF, which lowers the
       least swing to about 77 mV if nothing else moves and changes the
       replica-cut fault's swing.
     - moves the sense amplifier's pitch and the swing budget
     - The shielded cell was drawn and extracted first (row 1), 3.72 um
       wide, and the sense amplifier is drawn 14.88 um wide. The swing
       budget takes the extracted column, 18.6 to 19.0 fF, and counts 27
       held-off cells beside the 4 active ones. With the schematic
       amplifier's input C_BL is 36.6 to 41.2 fF, and with the extracted
       amplifier's input 47.0 to 57.9 fF. The replica cells carry the
       array's edge lines.
     - ``tclsh scripts/swing_budget.tcl`` gives 115.9 to 152.1 mV, and
       with ``--extracted-input`` 82.5 to 118.4 mV, below the plan's 90
       mV at ss_hot, where 36 held-off cells would match C_BL at tt. The
       read bench on the schematic ``read_path`` gives 127.0 to 181.7 mV at
       the five corners (runs ``build/merged/CORNER`` of
       ``scripts/read_run.tcl``), and the ``replica_load_cut`` fault's copy
       6.8 to 38.1 mV in signoff's faults run. The read path's layout is not
       drawn yet (``cell:read_path``), and its extraction will set the
       held-off count.

Fourth review
-------------

The fourth review read the signed-off sense amplifier and the schematic
read path, and ran the read bench with the extracted amplifier in place of
its schematic. Its findings 14 to 16 concern the amplifier. Findings 17 to
19 belong to the read path's timing and are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - With the extracted first amplifier the read path's swing falls to
       38.2 to 55.4 mV at sf_cold, below the 60 mV row. Each amplifier
       and each dummy of ``start_delay`` carries 35.5 fF of SAE wiring,
       and its input loads the bitline with 17.4 to 27.9 fF.
     - breaks rows 2 and 4
     - The new amplifier carries 10.9 fF of SAE wiring and loads its
       input with 14.3 to 14.9 fF at the five corners, extracted. Its
       switches load SAE with 56 fF in all at ss_hot, so the periphery
       sheet sizes the sense-enable inverter and its copy in
       ``start_delay`` for four such inputs. The buffered wordline-enable
       tap and the recount of held-off cells belong to the read path's
       timing and are not built yet.
     - The read bench on the schematic read path with the extracted
       amplifier gives 84.4 to 125.6 mV at the five corners (Sense
       amplifier, In the read path), and signoff's ``read`` bench 85.5 to
       124.2 mV. The read path's layout is not drawn yet
       (``read_path:spec:bl_swing_min``).
   * - 15
     - The extracted first amplifier does not finish its reset in the read
       path's SAE-low time, so the last read moves the next one by up to
       23.1 mV at sf_cold. The offset bench started every evaluation from
       the operating point and could not see it.
     - breaks rows 1 and 2
     - The offset, resolution and reset benches decide once, hold SAE low
       for 1 ns and then measure, and the offset bench takes the worse of
       the thresholds after a decision of each sign. Equalisers join OP to
       ON and FP to FN, and the switches are 2 um wide, with M7, M8 and
       ME1 at 0.35 um and M9 and M10 at 0.25 um so that OP, ON, FP and FN
       recover within 10 mV at ss_hot. On the first amplifier's schematic
       the new bench gives a history of -255.9 mV at sf_cold, the range's
       whole width. The new cell, extracted, gives 0.1 to 0.9 mV.
     - The project row ``sa_reset`` (at most 10 mV), met at 0.4 to 3.9 mV
       extracted. ``tests/sa_offset.test`` keeps the first amplifier's
       schematic as the history case (``tests/cases/sense_amp_first.spice``).
   * - 16
     - The first amplifier takes 2.66 ns from SAE to DOUT at ss_hot in the
       read bench and 5.07 ns for 60 mV extracted, so row 4 cannot be met.
       Its three recorded attempts each changed one or two device groups.
     - breaks row 4
     - A front of the whole cell, ``tclsh scripts/sa_front.tcl``, replaces
       the attempts. It showed that the reset switches at 0.13 um, not the
       latch, held the offset up: their absolute 2 nm sigma on L makes
       them release OP, ON, FP and FN unequally. With 2 um switches at 0.25
       to 0.5 um the offset falls to about 3.8 mV on the schematic at 630
       ps. The chosen cell reads 4.4 to 5.8 mV (1 sigma, worse threshold)
       and 760 ps from SAE to DOUT at ss_hot, extracted. The pending row
       ``sa:resolution`` is gone and the row ``sa_sae_to_dout`` is met.
     - Signoff's offset rows and the project row ``sa_sae_to_dout`` (at
       most 1.1 ns), and the front in the sense amplifier guide.

The first amplifier's own studies, the variants of one group at a time
and the three attempts of ``scripts/sa_speed.tcl``, are replaced by the
front and are no longer in the project. They found that no StrongARM or
double-tail sizing met both 8 mV and 0.8 ns from SAE to DOUT on the
schematic, the best StrongARM, a 2/0.13 um tail, giving 645 ps at 12.76 mV
at fs_hot. All of them had reset switches 0.5 um wide or less and no
equalisers, which the front shows to be what held the offset up.

Checked and held
----------------

These cases of the first review were worked and found sound. Each is
written here as the review gave it. Only the AVT fault is built in this
project so far, and only it is re-run here.

================================================  =============================================
Case                                              Result in the review
================================================  =============================================
one input device widened 15% against the 3-sigma  mean shifts by 45 to 84 mV, caught by the
offset row                                        3-sigma row, not by the sigma row
AVT divided by WL against the 40-run Monte Carlo  off by 2x at 0.25 and 4 um2, caught. Built here
                                                  as the fault ``avt_over_wl``; the project's
                                                  run gives +68% and -50% for nMOS
offset of a 3 um2-a-device pair                   3.8 mV from a 40-run Monte Carlo against 3.9 mV
                                                  from the formula
write at sf_cold with the trial cell              flips in 91 ps
clock to DOUT at ss_hot                           about 1.0 to 1.2 ns by a rough sum
worst-corner picker with min and max swapped      caught by its own unit test
================================================  =============================================

CI budget
---------

These are the times that ``.ci/run`` printed on clean clones of main. The
2-core run was pinned with ``taskset -c 6,7`` while other jobs of this
project used the machine's other six cores.

==============================================  ==========  ==========  ==============
Run                                             Cores       Step        Time
==============================================  ==========  ==========  ==============
issues 8 to 10, before the read rows            8           whole run   8 min 2 s, 29 min
                                                                        22 s of CPU
issues 8 to 10, before the read rows            2           unit tests  117 s
with the read rows of issue 11, commit 1817a22  6           unit tests  175 s
with the read rows of issue 11, commit 1817a22  6           signoff     1836 s
with the read rows of issue 11, commit 5abbd62  2           unit tests  184 s
with the read rows of issue 11, commit 5abbd62  2           signoff     1291 s
                                                            spec
with the read rows of issue 11, commit 5abbd62  2           signoff     1226 s
                                                            faults
with the read rows of issue 11, commit 5abbd62  2           own checks  about 130 s
with the read rows of issue 11, commit 5abbd62  2           whole run   47 min 32 s,
                                                                        4606 s of CPU
with case 1 on the control model, ab95846       2           unit tests  379 s
with case 1 on the control model, ab95846       2           signoff     1341 s
                                                            spec
with case 1 on the control model, ab95846       2           signoff     1058 s
                                                            faults
with case 1 on the control model, ab95846       2           own checks  90 s
with case 1 on the control model, ab95846       2           whole run   48 min 27 s,
                                                                        4735 s of CPU
with the new sense amplifier, c5a6275           8           whole run   1548 s
with the new sense amplifier, c5a6275           2           unit tests  337 s
with the new sense amplifier, c5a6275           2           signoff     838 s
                                                            spec
with the new sense amplifier, c5a6275           2           signoff     1227 s
                                                            faults
with the new sense amplifier, c5a6275           2           whole run   2574 s
==============================================  ==========  ==========  ==============

The 6-core run of commit 1817a22 stopped in the own checks on a fault of
the swing script that was mended after it. The 2-core run of commit
5abbd62 passed with 396 tests, SIGNOFF OPEN only on listed rows and every
fault caught, 12 minutes inside the 60-minute limit. The 2-core run of
commit ab95846 passed with 422 tests and the same sign-off result, in 48
min 27 s. Its unit tests took 195 s more than before. They now include three
runs of the write-then-read bench at ss_hot, two at a time, each about 90
s of one core when run alone. The read bench takes
2.50 s of one core a simulated ns at tt. Signoff runs it at the five
corners in its spec step, and the ``replica_load_cut`` fault runs it again
at the five corners on one core, 1085 s of the faults step. The offset
rows and the widened-pair fault each run 150 samples of the offset bench,
about 1.6 s of one core a sample (Sense amplifier, Time in CI). The read path's
extraction, in the next issue, will be slower than the schematic, and the
budget is redone from its measured speed.

The runs of commit c5a6275 were made at once on clean clones of main, the
8-core run pinned to six cores from its first seconds and the 2-core run to the other two. Both
passed with 498 tests, SIGNOFF OPEN only on listed rows and every fault
caught. The 2-core run ended in 42 min 54 s, 17 minutes inside the
60-minute limit. Its signoff spec step took 838 s and its faults step 1227
s, where ab95846's took 1341 and 1058 s. The offset bench now runs two
bisections a sample, each after a decision and 1 ns of SAE low, and the
offset invariant's 40 samples took 104 s in the 8-core run.
