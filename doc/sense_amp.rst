Sense amplifier
===============

The sense amplifier is a StrongARM latch followed by an SR latch of two
NAND2 gates. One amplifier sits under every four columns and compares the
selected bitline pair after the multiplexer. The bitlines are precharged
to VDD, so the input pair starts each evaluation with its gates at VDD.
Every device is sized by ``icsize`` from ``sheets/sense_amp.tcl``, and the
schematic ``cells/sense_amp.spice`` is written from the sheet's parameters,
so the sheet sets the schematic and the layout alike.

How it works
------------

While SAE is low, four pMOS switches hold the pair's drains FP and FN and
the latch outputs OP and ON at VDD, and the tail MT is off. When SAE
rises, the tail pulls the common-source node TAIL down and the pair M1
and M2 discharges FP and FN. The side with the higher input falls faster.
The cross-coupled nMOS M3 and M4 then pass the difference to OP and ON,
and once these have fallen by a pMOS threshold the cross-coupled pMOS M5
and M6 complete the decision. OP falls when INP is above INN. The SR latch
then sets DOUT high and holds it, with DOUTB its complement, until the
next evaluation.

The NAND2 gates take OP and ON on the nMOS next to VSS. On the upper
nMOS, the load on OP and ON depends on the state that the SR latch holds.
In trial runs of an earlier sizing, not kept, the offset bench then found
a systematic offset of 7 to 21 mV with DOUT held low, and 1 to 2 mV with
the inputs next to VSS.

Ports
-----

=======  ===========================================================
Port     Use
=======  ===========================================================
INP      input, the true bitline after the multiplexer
INN      input, the complement bitline
SAE      sense enable, high to evaluate, low to reset
DOUT     output, high when INP was above INN at the last evaluation
DOUTB    complement of DOUT
VDD      supply and pMOS bulk
VSS      ground and nMOS bulk
=======  ===========================================================

The benches also probe OP and ON, the latch outputs, so the layout labels
them in the top cell beside the ports.

Devices
-------

Each row of the sheet stands for every device of its group. Its ICs were
chosen again when the records took IC n0/n, so that every device keeps
the width its offset and resolution runs were made on. The sheet
sizes them at tt with ``bin/icsize sheet sheets/sense_amp.tcl --corner
tt``, which prints the table below in full and writes
``build/params/sense_amp.tcl``.

=====  =====  ===========================  ======  =====  ======  =======  ========
Row    Type   Devices                      ID      IC     W (um)  L (um)   Fingers
=====  =====  ===========================  ======  =====  ======  =======  ========
M1     nmos   input pair M1, M2            40 uA   24.9   2.84    1        4
MT     nmos   tail                         80 uA   275    0.28    0.5      1
M3     nmos   cross-coupled M3, M4         40 uA   3.20   12.00   0.5      4
M5     pmos   cross-coupled M5, M6         40 uA   7.66   8.04    0.25     2
M7     pmos   reset of OP and ON, M7, M8   50 uA   70.5   0.50    0.13     1
M9     pmos   reset of FP and FN, M9, M10  10 uA   94.0   0.30    0.5      1
MN     nmos   NAND2 nMOS, four devices     60 uA   37.9   0.50    0.13     1
MP     pmos   NAND2 pMOS, four devices     50 uA   70.5   0.50    0.13     1
=====  =====  ===========================  ======  =====  ======  =======  ========

The pair's row is its operating point at the start of evaluation. The tail
carries both devices' current with its gate at VDD, which icsize puts at
IC 275 for 80 uA, and TAIL then settles at VDD less the pair's VGS, 0.684
V. The pair has four fingers a device, so that the layout can draw it as
an ABBA row, and ``-fingers 4`` asks icsize for them. M3 and M4 take the
pair's current with their sources on FP and FN, about 0.5 V above VSS
while they carry it, so their row has ``-vsb 0.5``. The switches and the
NAND2 devices are sized for the current that recharges or drives their
node. Row M1D is the pair at VEFF near zero, the state while the bitlines
develop. It has M1's shape and is not drawn.

The sheet's circuit figures at tt are these.

===============  ========  ======================================================
Figure           Value     Meaning
===============  ========  ======================================================
pair_area        5.68 um2  summed drawn W L of M1 and M2
latch_gain       1.23      VT5 / VEFF1, the input gain at OP and ON, see below
offset_pair      3.27 mV   dVGS of the pair, 1 sigma
offset_latch_n   1.76 mV   dVGS of M3 and M4 over latch_gain
offset_latch_p   1.87 mV   dVGS of M5 and M6 over latch_gain
offset_sigma     4.16 mV   the three in power, 1 sigma
offset_room      0.84 mV   5 mV less offset_sigma
input_cap        12.7 fF   gate of M1D, Cgs and Cgb and the drain overlap
resolution       896 ps    rough estimate for 60 mV, left without junctions
===============  ========  ======================================================

The latch terms are referred to the input through latch_gain. The pair
leaves saturation as soon as M3 and M4 take its current, because VT3 +
VDSAT1 + VDD - VGS1 exceeds VDD. In triode its current moves by dVin /
VEFF1 of itself, and OP and ON fall by VT5 before the pMOS turn on, so the
difference there is VT5 / VEFF1 of the input.

The same rows sized on the other corners' records give offset_sigma of
5.09 mV at ss_hot, 3.62 mV at ff_cold, 3.45 mV at sf_cold and 5.47 mV at
fs_hot, where latch_gain falls to 0.91 and 0.84. The widths move with each
record's I0, so these figures describe the rows rather than the cell drawn
at tt. By them the tool says that the design target of 5 mV is not met at
ss_hot and fs_hot. The offset bench below finds the cell within it at
every corner, with little to spare.

The netlist
-----------

Run

::

    python3 cells/sense_amp.py build/params/sense_amp.tcl > cells/sense_amp.spice

to write the netlist. The committed netlist says in its first lines that
it is generated, and ``make netlist`` fails when it differs from the
writer's output. The writer checks every row before it writes a line, and
refuses an odd finger count for the pair and a row M1D whose shape differs
from M1's. Each device is one kit instance with the sheet's finger count.
``tests/sense_amp_writer.test`` tests the writer.

Benches
-------

Signoff runs five benches on the cell. Each prints its figures as
``name = value``.

==================  ===========================  ====================================
Bench               Prints                       What it does
==================  ===========================  ====================================
``offset``          ``offset_mv`` and four more  bisection on the input difference in
                                                 one Monte Carlo sample, after a
                                                 previous decision of each sign
``sa_input_cap``    ``input_cap_inp_ff``,        charge into a bitline over its fall,
                    ``input_cap_inn_ff``         SAE low
``sa_resolve``      ``resolve_ps``,              SAE to the decision for a 60 mV
                    ``sae_to_dout_ps``           input, after a read of the other
                                                 value
``sa_reset``        ``reset_mv`` and each        distance of OP, ON, FP and FN from
                    node's value                 VDD at the end of the SAE-low time
``pair_area``       ``pair_area_um2``            W L of both input devices from the
                                                 extracted netlist
==================  ===========================  ====================================

The offset, resolution and reset benches first let the amplifier decide
and then hold SAE low for ``sae_low``, 1 ns, before the evaluation that
they measure. That is the shortest time that the read path gives the
amplifier to reset in, its 1 ns clock low phase, to which the read path
adds the time from CLK to SAE. An amplifier that does not finish its reset
carries its last decision into the next one, and a bench that starts each
evaluation from the operating point cannot see that. The first decision
has SAE high for 8 ns, long enough for the slowest cell to set DOUT, and
the inputs move to their next values in the first 100 ps of the SAE-low
time, as the precharge restores the bitlines. The three benches load DOUT
and DOUTB with 5 fF each, the real load of an output: the D input of the
kit's ``sg13g2_dfrbp_1``, 1.55 fF and at most 2.65 fF in the kit's typical
Liberty, and about 15 um of Metal2.

The offset bench
~~~~~~~~~~~~~~~~

``benches/offset.sp`` puts INP half the difference above VDD and INN half
below it, so that the common mode sits at VDD. Each of twelve bisection
steps runs one transient with two evaluations. The first has an input of
150 mV of a fixed sign, beyond the bisection's range, so that it always
decides the same way. The second, after the SAE-low time, has the step's
input. Its run stops when OP and ON are 0.6 V apart, or after 8 ns, and the
next step halves the interval from -128 to 128 mV on the side that the
decision shows. The offset is the middle of the last interval, to 0.0625
mV. A run that has not decided by 8 ns counts by the side that OP and ON
lean to, and an offset at either end of the range means that the decision
never turned inside it. The bench runs one bisection after a previous
decision with DOUT high and one after DOUT low, and signoff keeps the
sample's mismatch across all the steps.

=========================  ================================================
Figure                     Meaning
=========================  ================================================
``offset_after_high_mv``   offset after a previous decision with DOUT high
``offset_after_low_mv``    offset after a previous decision with DOUT low
``offset_history_mv``      the first less the second
``offset_mv``              the one of the two that lies farther from zero
``offset_longest_run_ns``  the longest second evaluation of the sample,
                           from its SAE, 8 ns for one that did not decide
=========================  ================================================

Both offset rows judge ``offset_mv``, so a history effect counts against
both. The bench stops with an error, and signoff takes no value from the
sample, when the first decision has not left OP and ON half a supply
apart with DOUT on its side as SAE falls, or when a run stops before the
second SAE. While you design, run

::

    signoff sim signoff/read_path.toml offset --schematic --samples 30

The stop needs care. When a run meets its stop on its last time point,
ngspice returns at the end of the run before it tests for a pause, so the
pause stays pending and the next run pauses at its first point, whatever
its own stop says. A stop on a node gated open only after the first
evaluation can therefore still end a run before the gate opens. A trial
run reproduced it with a stop met only at a run's final point, and the
next run, whose stop node opened at 7.12 ns, ended at its first point.
The gate of the bench therefore opens with the second SAE and closes 50
ps before the run ends, so that no stop falls on a run's last point, and
the check above refuses any run that still ends before the second SAE.

The runs take steps of up to 50 ps. On four extracted samples, seeds 2
and 3 at sf_cold and ss_hot, and one schematic sample at tt, all with a
20 ns SAE-low time so that the cell resets, they gave the same offsets as
steps of 5 ps within one bisection step, at a sixth to a tenth of the CPU
time. The table gives the CPU time of one sample at tt, seed 1, of
ngspice alone with the kit's low-voltage mismatch models, outside
signoff.

=====================================================  =========  =========
Bench                                                  Schematic  Extracted
=====================================================  =========  =========
previous bench, one evaluation a step from reset       2.57 s     5.68 s
this bench on the present cell                         2.35 s     4.80 s
this bench with a 20 ns SAE-low time                   3.75 s
this bench with a 20 ns SAE-low time and 5 ps steps    38.65 s
=====================================================  =========  =========

The present cell decides its second evaluation within 0.9 ns on the
schematic and at once on the extracted cell, because it does not reset,
so its runs are short. An amplifier that resets runs each second
evaluation to its decision, as the 20 ns row shows.

On the present cell every sample gives the ends of the range. ``signoff sim
signoff/read_path.toml offset --schematic --samples 30 --corner tt -j 3``
and the same at sf_cold gave -127.969 mV after a high decision, +127.969
mV after a low one and a history of -255.938 mV in all 30 samples, so
signoff takes no sigma and holds both offset rows as not measured. The
runs took 71.4 s of CPU at tt and 65.9 s at sf_cold, against 57.3 s and
62.7 s for the previous bench on the same samples, which read a sigma of
6.33 and 6.70 mV. On the extracted cell, ``signoff run
signoff/read_path.toml --only spec -j 3`` gave -127.969 mV for
``offset_mv`` in all 150 samples of the five corners.

The resolution and reset benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/sa_resolve.sp`` holds one input at VDD and the other 60 mV below
it, as after the least swing of the specification. Copy A first reads INN
high and then INP high, copy B the other way round, so both SR latches
have to turn and OP and ON start from the reset that the SAE-low time
gives, not from an initial condition. It prints the later of the two times
from the second SAE at half the supply to OP and ON half a supply apart,
and to DOUT or DOUTB at half the supply. It stops with an error when a
copy has not made its first read as SAE falls, or has not turned by 8 ns
after the second SAE. On the present cell it stops at all five corners
with copy A still reading INN high (``signoff run signoff/read_path.toml
--only spec -j 3``).

``benches/sa_reset.sp`` lets copy A read INP high and copy B INN high, 60
mV each, then holds SAE low for ``sae_low`` with both inputs back at VDD.
At the end of that time, where the next SAE would start to rise, it takes
OP, ON, FP and FN of each copy. A node above VDD counts as well as one
below it. It stops with an error when a copy has not read its value as SAE
falls. The row ``sa_reset`` asks for at most 10 mV at every corner.

=======================  ==================================================
Figure                   Meaning
=======================  ==================================================
``reset_mv``             the largest of the two copies' figures
``reset_inp_mv``         largest distance from VDD of copy A's four nodes
``reset_inn_mv``         the same for copy B
``reset_inp_op_v``       OP of copy A, and likewise ON, FP and FN of each
                         copy, ``reset_inn_fn_v`` the last
=======================  ==================================================

``signoff sim signoff/read_path.toml sa_reset --corner CORNER``, with and
without ``--schematic``, gave these figures for the present cell. The
one of OP and ON that fell, and FP and FN, are still at 0.41 to 0.92 V
after 1 ns on the extracted cell, and the other one sits up to 0.09 V
above VDD, 0.12 V on the schematic at ff_cold.

=========  ==================  ==================
Corner     reset_mv,           reset_mv,
           extracted (mV)      schematic (mV)
=========  ==================  ==================
tt         697.9               566.6
ss_hot     666.9               630.1
ff_cold    518.6               293.9
sf_cold    633.3               502.5
fs_hot     741.2               623.2
=========  ==================  ==================

The other benches
~~~~~~~~~~~~~~~~~

``benches/sa_input_cap.sp`` first lets the amplifier evaluate for 0.5 ns,
as at the end of the last read, then holds SAE low and both inputs at VDD
for 1 ns of precharge, while the tail is off and TAIL rises from near VSS
towards VDD less a threshold. One input then falls by 100 mV in 200 ps.
The charge its source delivers over that fall, over 100 mV, is the
capacitance that the bitline sees with the common-source node where it
really sits. Copy A ramps INP and copy B ramps INN.

``scripts/pair_area.tcl`` reads ``$SIGNOFF_NETLIST``, or a netlist you
name, and finds the MOS devices whose gate is INP or INN, because the
extraction renumbers devices. It sums W L over every line of a side, with
m, so a device split into fingers or lines is counted once in full, and
prints each side's W, L and finger count. Dummies, whose gates sit on VSS,
are not counted. It fails when a side has no device, and on a missing,
empty or garbled netlist. ``tests/pair_area.test`` checks it with the hand
case ``tests/cases/sa_pair_area_hand.spice`` (2.84 plus 2.90 um2 is 5.74
um2), a netlist without the INN device and one with a garbled width.

Tests of the benches
~~~~~~~~~~~~~~~~~~~~

``scripts/sa_offset.tcl`` reads a log of the offset bench. ``read_offset``
takes ``offset_mv`` as before and ``read_figures`` takes the four offsets.
Both fail on a missing, doubled or garbled figure. ``tests/sa_offset.test``
runs the offset bench on ``tests/cases/sense_amp_history.spice``, a
comparator of B-sources whose threshold is one value after a high decision
and another after a low one.

==================================  ==========================================
Thresholds after high, low (mV)     Result
==================================  ==========================================
6.03, -2.01 and -2.01, 6.03         offset_mv 6.03, after high and after low
3.02, -9.04 and -9.04, 3.02         offset_mv -9.04, after low and after high
-5.09, 5.03 and 5.03, -5.09         offset_mv -5.09 in both orders
2.51, 2.51                          history 0
130, 130                            offset_mv 127.969, which read_offset
                                    refuses
500, 500                            the bench stops, no first decision
==================================  ==========================================

The same file runs the bench on ``tests/cases/sense_amp_first.spice``, the
first signed-off amplifier's schematic, at sf_cold with seed 201. It gave
-127.969 mV after a high decision and +127.969 mV after a low one, and the
test asks for a history of at least 128 mV. Run once with the previous
bench in place, the test failed, because that bench prints no history,
and its offset for the same case was 1.78 mV.

``tests/sa_benches.test`` runs the reset bench on
``tests/cases/sense_amp_reset.spice``, a stand-in whose nodes rest at set
levels while SAE is low, with the largest level in copy A and then in copy
B, with a node 15 mV above VDD, with no decision and without FN. It runs
the resolution bench on the history stand-in without history, with 72 mV
of history, which keeps copy B at its first read, and with no first read.

Extracted figures
-----------------

Signoff judges the rows on the netlist that Magic extracts from the
layout. These figures come from the ``signoff run signoff/read_path.toml``
of ``.ci/run`` on a clean clone, 30 samples a corner for the offset with
signoff's fixed seeds.

=========  ==========  ============  ========  ===========  ============
Corner     Sigma (mV)  Mean -/+ 3    Input     Resolution   SAE to DOUT
                       sigma (mV)    cap (fF)  60 mV (ps)   60 mV (ps)
=========  ==========  ============  ========  ===========  ============
tt         3.88        -9.7, +13.6   20.9      2299         2798
ss_hot     3.90        -9.7, +13.7   27.9      4076         5070
ff_cold    3.91        -9.6, +13.8   17.4      1512         1808
sf_cold    3.70        -9.5, +12.7   19.6      2281         2846
fs_hot     4.21        -10.1, +15.1  23.9      2865         3564
=========  ==========  ============  ========  ===========  ============

Both offset rows and the pair-area row (5.68 um2) are met at every corner,
and the offset is within the design target of 5 mV. The input capacitance
is the figure of INP, and INN's lies within 0.2 fF of it. It holds the
extracted wiring of the input, 9.2 fF on INP, beside the gate's 7 to 11 fF
of the schematic. The amplifier is slow. From SAE to DOUT it takes 5.07 ns
at ss_hot for 60 mV, which alone exceeds the read path's 2.5 ns limit from
CLK to DOUT. The row ``sa:resolution`` of ``signoff/pending`` lists this.

Figures on the schematic
------------------------

Before the layout was drawn, signoff judged the rows on the schematic.
These figures come from that ``signoff run signoff/read_path.toml --only
spec,faults -j 2``, 30 samples a corner for the offset.

=========  ==========  ==========  ==========  ========  ===========  ============
Corner     Sigma (mV)  Mean (mV)   Mean -/+ 3  Input     Resolution   SAE to DOUT
                                   sigma (mV)  cap (fF)  60 mV (ps)   60 mV (ps)
=========  ==========  ==========  ==========  ========  ===========  ============
tt         4.55        -0.31       -13.97      8.42      1696         1802
ss_hot     4.31        -0.12       -13.05      11.24     2893         3205
ff_cold    4.86        -0.57       -15.14      6.98      1155         1230
sf_cold    4.59        -0.17       -13.93      7.76      1687         1766
fs_hot     4.75        -0.46       -14.70      10.17     2173         2561
=========  ==========  ==========  ==========  ========  ===========  ============

The mean -/+ 3 sigma column gives the side farther from zero. The pair
area is 5.68 um2. Both offset rows and the area row are met on the
schematic, and the offset is within the design target of 5 mV at every
corner, by 0.14 mV at ff_cold. A sigma of 30 samples carries a standard
error near 13%, so the target is met at the schematic's figures but not
with a margin that the extracted cell can be sure to keep. The input
capacitance is the same on INP and INN, because the schematic is
symmetric.

The input capacitance while the bitlines develop is 7.0 to 11.2 fF, not
the 18 fF that the swing budget assumed, and not the 23.5 fF of Cgs that
the pair has at its operating point in evaluation. The sheet's 12.0 fF at
VEFF near zero lies above the bench at tt, because the common-source
node follows the falling input. The replica column counts its held-off
cells from the extracted figure at each corner.

Limits of the design
--------------------

The offset is shared between the pair and the latch. At these sizes the
pair alone reads about 3 mV, and the rest comes from the latch and the SR
latch. The pair works near triode for most of the evaluation, because at
1.2 V VT3, VDSAT1 and the tail's level do not fit under VDD once M3 and M4
conduct, so the input's gain at OP and ON is near 1 and the latch's own
mismatch is referred almost whole. A weak tail lowers the pair's VEFF and
raises that gain, and wide cross-coupled devices keep FP and FN higher
and match better, but both slow the amplifier.

``tclsh scripts/sa_variants.tcl``, which ``make studies`` runs, shows the
trade. It runs the offset bench with 16 samples, seeds 201 to 216, at tt
and fs_hot, and the resolution bench at ss_hot, on the schematic and on
variants of it that change one group. This run took 479 s of CPU.

============================  ========  ==========  ===========  ===========
Variant                       Sigma tt  Sigma       Resolution,  SAE to
                              (mV)      fs_hot      ss_hot (ps)  DOUT,
                                        (mV)                     ss_hot (ps)
============================  ========  ==========  ===========  ===========
M3 in 3 fingers, earlier      4.61      4.75        2893         3205
tail 0.4/0.5 um               4.75      4.98        2319         2505
tail 0.5/0.5 um               4.86      5.16        2039         2166
tail 0.8/0.5 um               5.19      5.68        1602         1642
M3 12/0.5 um in 4 fingers     6.02      6.24        2867         3183
M3 8/0.5 um in 2 fingers      6.67      6.88        2552         2893
M3 4/1 um, M5 4/0.25 um       7.40      9.95        2920         2943
M5 2/0.13 um                  6.92      8.80        2765         2466
pair 5.68/0.5 um              4.96      5.07        2572         2851
pair 1.42/2 um                4.71      5.23        3895         4323
============================  ========  ==========  ===========  ===========

The first row was run on the netlist before M3 and M4 took four fingers.
The committed design is the row of M3 12/0.5 um in 4 fingers (Speed for
the read path). A 16-sample sigma carries a standard error near 18%, but every variant
shares the design's seeds, so the steps between rows are surer than that.
On the schematic the finger count of M3 and M4 matters as much as their
width. At 12 um the offset rises from 4.6 to 6.0 mV at tt when the devices
have four fingers instead of three. With an even count the kit's model
gives the source, here FP, both outer diffusions, so FP carries more
junction capacitance than OP. That is the likely cause, and it was not
tested apart. The sheet and the layout now give M3 and M4 four fingers,
and the extracted cell, whose junctions come from the drawn diffusions,
reads 3.70 to 4.21 mV over signoff's 30 samples (Extracted figures). The
schematic and the extracted cell were not run on the same seeds.

No variant tried is both within the design target and fast. The
resolution time of 2.89 ns at ss_hot for 60 mV, and 3.21 ns to DOUT,
exceed on their own the read path's clock-to-DOUT target of 1.2 ns and
its 2.5 ns limit. A tail fast enough for the read path, 0.8/0.5 um and
faster, still takes 1.6 ns and reads 5.7 mV at fs_hot. The read path
cannot meet row 4 with this amplifier at this pair area. In the offset
bench some bisection steps at ss_hot near the offset run to 7.85 ns of
the 8 ns window, where the decision is still slow to form.

Speed for the read path
-----------------------

The read path's limit of 2.5 ns from CLK to DOUT leaves the amplifier
about 0.8 ns from SAE to DOUT at ss_hot on the schematic, because CLK to
SAE takes about 1.69 ns there. The signed-off amplifier takes 3.2 ns.
``tclsh scripts/sa_speed.tcl``, which ``make studies`` runs, first times
the phases of the committed schematic at ss_hot, then sizes and runs three
other amplifiers. It judges nothing. The run of this section took 170 s
of CPU.

Where the time goes
~~~~~~~~~~~~~~~~~~~

The script probes copy A of the resolution bench, INP at VDD and INN 60
mV below it, with an ammeter in series with the tail.

=====================================================  ========
Phase at ss_hot                                        Time (ps)
=====================================================  ========
SAE at half supply until OP starts to fall (20 mV)     470
OP and ON fall together through M3 and M4 by 0.4 V     1207
regeneration, from 86.8 mV apart to half the supply    1191
SR latch, to DOUT at half the supply                   316
=====================================================  ========

The tail carries 25.4 uA on average from SAE to the decision, and in
those 2.87 ns it moves about 73 fC. In the first phase it discharges FP
and FN to 834 mV, until M3 and M4 turn on. In the second it pulls OP and
ON down through M3 and M4 by about a pMOS threshold, which the sheet puts
at 0.356 V for M5 at ss_hot, with FP falling on to 442 mV. OP carries the
gates of M4, M6 and the NAND2, 45.9 fF by the sheet at ss_hot. Only then
do M5 and M6 turn on, with OP and ON 86.8 mV apart. The regeneration is
slow too, because M3 and M4 can take no more current than the tail
gives. So nine tenths of the time is the tail's current on the latch's
capacitance, and the SR latch is the rest.

A faster amplifier therefore needs a tail many times stronger or a latch
with less capacitance. Both raise the offset. A strong tail raises the
pair's VEFF, so the gain at OP and ON, VT5 over VEFF1, falls below one,
and a small latch has more mismatch of its own.

Attempts
~~~~~~~~

Each attempt is a study sheet, sized at tt. The script writes each
netlist to ``build/sa_speed/TAG.spice``, fails on a finger above 5 um or a
pair above 6 um2, and runs the offset bench with 16 samples, seeds 201 to
216, at tt and fs_hot, and the resolution bench at ss_hot, as
``scripts/sa_variants.tcl`` does. ``tests/sa_speed.test`` checks the
netlist of attempt a, fingers of 5.00 and 5.01 um, pairs of 6.00 and 6.01
um2, a form that asks for a row the sheet lacks, and a missing sheet.

=====  ===================================  =============================
Tag    Form                                 Sheet
=====  ===================================  =============================
a      StrongARM, tail 2/0.13 um, pair      ``sheets/sa_speed_strongarm.tcl``
       5.6/0.5 um, M3 9/0.5 um and M5
       6/0.5 um in three fingers
b      double-tail latch, input tail        ``sheets/sa_speed_double_tail.tcl``
       1/0.13 um, latch tail 4/0.13 um
       pMOS, switches MS on DP and DN,
       NOR2 SR latch
c      input stage of b with a tail of      ``sheets/sa_speed_pmos_latch.tcl``
       0.6/0.13 um, DP and DN on pMOS
       inputs of the latch, reset on SAEB
=====  ===================================  =============================

In b and c ON rises when INP is above INN, so that the offset bench's
reading of OP and ON keeps its sense. Both take SAE inverted inside the
cell.

===========  ======  =======  =======  ========  ========  ==========  ===========
Attempt      Pair    Sigma    Mean     Sigma     Mean      Resolution  SAE to
             (um2)   tt       tt       fs_hot    fs_hot    ss_hot      DOUT ss_hot
                     (mV)     (mV)     (mV)      (mV)      (ps)        (ps)
===========  ======  =======  =======  ========  ========  ==========  ===========
this design  5.68    6.02     -0.41    6.24      -0.47     2867        3183
a            5.60    9.66     -1.92    12.76     -1.41     899         645
b            5.60    9.95     -0.88    19.62     -0.36     354         559
c            5.60    18.77    -0.16    24.23     +1.33     750         963
===========  ======  =======  =======  ========  ========  ==========  ===========

All three reach the speed, a and b with room. None holds the 8 mV row.
The StrongARM a is the best of them at fs_hot, and its 12.76 mV there is
1.6 times the row. In b the pair leaves saturation before DP and DN have
fallen to the threshold of the switches MS. With the inputs at VDD the
tail node sits near 0.5 V, so DP meets it while the switches still
conduct, and the difference of DP and DN collapses. A probe of the same
sizing with a 10 mV input, run once outside the script and not kept, found
2.7 mV between DP and DN at tt when DP had fallen to 0.45 V, a gain of
0.27, so the latch's own mismatch is not divided but multiplied. Attempt
c lets DP and DN act through pMOS while the pair is still saturated. The
same kind of probe found 28.2 mV between them at tt when DP had fallen by
0.4 V, a gain of 2.8, and 1.6 at fs_hot. Its latch then waits on the weak
tail to pull DP and DN further, and it decides late, after that
difference has collapsed too, so it is slow and matches worst.

The committed schematic reads 6.02 and 6.24 mV on these seeds, where the
variants' table above reads 4.61 and 4.75 mV for this design. Its row
"M3 12/0.5 um in 4 fingers" gives the same 6.02 and 6.24 mV as the
committed netlist, which draws M3 in four fingers, so that table's first
row was made on the earlier three-finger netlist.

In the read path
~~~~~~~~~~~~~~~~

``tclsh scripts/read_run.tcl ss_hot build/speed/a_ss_hot --sense-amp
build/sa_speed/a.spice`` runs the read bench with attempt a in all four
amplifiers and the four dummies of ``start_delay``.

=============  ==================  ==================
Figure         Attempt a           Signed-off, run
                                   ``build/merged``
=============  ==================  ==================
clk_to_q_ns    2.539               4.341
bl_swing_mv    131.3 to 139.5      153.1 to 159.9
kickback_mv    316.3               65.1
sae_delay_ns   1.679 to 1.682      1.682 to 1.686
=============  ==================  ==================

The run took 291 s of wall time. Even attempt a, which misses the offset
row, leaves the read path 39 ps over the 2.5 ns limit at ss_hot, with
about 0.86 ns from SAE to DOUT at 90% of its swing. Its strong tail pulls
FP and FN down fast, and the pair's overlap throws 316 mV onto the high
bitline, five times the kickback of the signed-off amplifier. Its larger
input capacitance also lowers the swing by about 20 mV. Because it misses
2.5 ns and the offset row, tt and fs_hot were not run in the read path,
and the 30-sample offset at five corners was not run.

Conclusion
~~~~~~~~~~

By this study a sense amplifier of the StrongARM or double-tail family at
a pair of 6 um2 cannot give both the 8 mV row and 0.8 ns from SAE to DOUT
at ss_hot on the schematic. Speed asks for a strong tail, which lowers
the gain before the latch, and the latch's mismatch then needs area that
costs the speed back. The row ``sa:resolution`` stays unmet, and the read
path stays outside row 4 with the signed-off amplifier.

Checks of the offset
--------------------

``tests/offset_invariant.tcl`` compares the sheet's offset_sigma at tt
with the sigma of a 40-run Monte Carlo of ``benches/offset.sp`` on the
schematic, with the seeds 201 to 240. The two must agree within 25%, or
stand as the listed miss ``sizing:offset_invariant:sense_amp``.
``tests/sa_offset_second.tcl`` compares the same Monte Carlo with a second
method, a 40-run Monte Carlo of the pair alone, diode-connected at the
sheet's W, L and current, with the sheet's two latch terms added in
power. They must agree within 40%, so that a factor of 2 either way fails,
or stand as ``sizing:sa_offset_second``. Both run in ``make test``, share
the bench's samples, which ``scripts/sa_offset.tcl`` keeps under
``build/sa_offset`` while the deck is unchanged, and fail when fewer than
three in four samples differ, since the bisection's 0.0625 mV steps let a
few samples share a value. ``tests/sa_offset.test`` tests the logs, the
samples and both limits.

A run of ``tclsh tests/offset_invariant.tcl`` and then ``tclsh
tests/sa_offset_second.tcl`` on the schematic of this guide gave these
figures, and both passed.

===========================================  ========  ========  =======
Comparison at tt                             Method    Bench     Error
                                             (mV)      (mV)
===========================================  ========  ========  =======
sheet's offset_sigma against the bench       4.129     3.653     +13.0%
pair alone, 2.998 mV, with the latch terms   3.916     3.653     +7.2%
===========================================  ========  ========  =======

The bench's 40 samples there have a mean of -2.19 mV. The 30 samples a
corner of the signoff run above read 4.3 to 4.9 mV with means within 0.6
mV of zero, because the seeds differ. A sigma of 40 samples carries a
standard error near 11%, so the two sets agree within about two of those
errors.

The widened-device fault
------------------------

``tests/faults/sa_pair_widened.patch`` is a deliberate test bug that draws
M1 15.5% wider than M2, 3.28 um against 2.84 um, in the schematic and in
the layout generator. Its ``[[fault]]`` entry remakes the layout with
``make layout`` in the fault's copy, so that the extracted netlist carries
the wider device. Signoff must fail ``spec:sa_offset_3sigma``. On the
extracted cell, ``signoff run signoff/read_path.toml --only faults -j 6``
caught it with the mean less 3 sigma at -35.4 mV at fs_hot, five of the
ten values outside the row. The table below is from the earlier run on the
schematic. Before the fault was run, the mean shift was
estimated at (dW/W) / (gm/ID) = 0.155 / 6.31 per V, about 25 mV, with
gm/ID of M1 from the sheet at tt. The same run as above caught it at
every corner.

=========  ===================  ===================  ==========  ============
Corner     Mean without (mV)    Mean with (mV)       Shift (mV)  Mean - 3
                                                                 sigma (mV)
=========  ===================  ===================  ==========  ============
tt         -0.31                -18.00               -17.7       -31.46
ss_hot     -0.12                -18.45               -18.3       -31.17
ff_cold    -0.57                -18.46               -17.9       -32.82
sf_cold    -0.17                -14.74               -14.6       -28.44
fs_hot     -0.46                -22.38               -21.9       -36.28
=========  ===================  ===================  ==========  ============

The shift is 58 to 88% of the estimate. The estimate takes gm/ID at the
pair's operating point at the start of evaluation, while the decision is
made later, with the pair near triode and the latch carrying part of it.
The sigma hardly moves, so the sigma row alone would not catch the fault,
which is why the 3 sigma row exists. Every corner is caught, the closest
at sf_cold with 4.4 mV past the row's -24 mV.

At the crossings
----------------

Outside CI, ``tclsh scripts/crossings.tcl`` runs the offset bench with 30
samples, seeds 201 to 230, at the three crossings of the specification's
ranges, on the extracted netlist with the kit's ``mos_*_mismatch``
models. You name the parts to run, ``bitcell`` or ``sense_amp``, and with
no part named both run. ``--schematic`` runs the sense amplifier's
schematic instead of its extracted netlist. With no layout on this branch,
it ran on the schematic with ``tclsh scripts/crossings.tcl sense_amp
--schematic``.

==========  ==========  ==========  ===========
Crossing    Sigma (mV)  Mean (mV)   Mean + 3
                                    sigma (mV)
==========  ==========  ==========  ===========
ss_cold     4.17        -2.23       14.75
ff_hot_low  3.98        -2.23       14.18
sf_hot      3.68        -1.98       13.02
==========  ==========  ==========  ===========

The last column is the size of the mean plus three sigma in the mean's
direction. All three lie within the locked limits and the design target.
On the extracted netlist, ``tclsh scripts/crossings.tcl sense_amp`` gave
a sigma of 4.14 mV at ss_cold, with a mean of -0.98 mV and 13.40 mV for
the mean plus three sigma. That run was stopped before ff_hot_low and
sf_hot finished, so those two crossings are run on the schematic only.

Time in CI
----------

Each of the offset rows and the widened-device fault runs the offset bench
150 times, 30 samples at each of five corners. ``signoff sim
signoff/read_path.toml offset --schematic --samples 30 -j 1`` took 245 s
of CPU, 1.6 s a sample, and 4 min 8 s on one core. The fault's 150
samples run the same bench on the widened netlist and should take about
the same again, so the two together about 8 min of CPU, 4 min on two
cores. The fault was not timed apart. The whole ``signoff run signoff/read_path.toml
--only spec,faults -j 2`` of this guide, which holds both with the bit
cell's benches and the AVT fault, took 630 s of CPU and 6 min 39 s on two
cores.

The sense amplifier also adds to ``make test`` outside signoff. Its case in
``tests/offset_invariant.tcl`` runs 40 samples, which took 61.2 s of the
invariant's 62.6 s. ``tests/sa_offset_second.tcl`` takes the same
samples and then runs only the pair's Monte Carlo, under a
second. The AVT fault runs the offset invariant twice, so it grows by
about two minutes of CPU too.

Layout
------

``layout/sense_amp.py`` draws the cell from SG13_dev PCells. It takes the
width, length and finger count of every device from
``build/params/sense_amp.tcl``, which the sheet writes, and the devices and
their nets from the table in ``cells/sense_amp.py``, which also writes the
schematic. One sheet therefore sets both views, and the generator stops if
a device of the schematic is not drawn with all its fingers. ``make
layout`` draws it with the other cells, and you can draw it alone with

::

    make build/gds/sense_amp.gds

which runs

::

    klayout -zz -r layout/sense_amp.py -rd out=build/gds/sense_amp.gds

You can name another params file with ``-rd params=FILE``.

The cell is 14.88 um wide, the width of four shielded bit cell columns,
and 21.62 um tall with the sheet's sizes of commit 32ff222, whose switches
are 1/0.13 um. All the figures of this Layout part come from that sheet. The floorplan is made
for the sizing envelope below, and the generator stops with a message that
names the row and the limit when a row lies outside it. It also stops when
a row does not fit inside the rings or the cell grows past 25 um. The
Checks below give the envelope's corners that were drawn and checked.

==========================  ========  =============  ==============
Rows                        Fingers   Finger (um)    L (um)
==========================  ========  =============  ==============
M1, the pair                4         2.0 to 3.5     0.25 to 0.35
M3, the latch nMOS          2 or 4    2 to 5         0.35 to 0.5
M5, the latch pMOS          2         1.5 to 3       0.25
MT, the tail                1 or 2    1 to 3 in all  0.13
M7, M9, ME, MF, switches    1         0.5 to 2       0.13
MIN, MIP, MQN, MQP          1         0.5 to 2.5     0.13
==========================  ========  =============  ==============

The nMOS devices sit in the upper part of the cell inside a closed P+
substrate-tie ring, and the pMOS devices in the lower part inside a closed
N+ tie ring in the N-well. Each row is a line of PCells, abutted where two
neighbours share a pad and have the same size. The rows are, from the top
of the cell down,

========  ==================================================  ===========
Row       Devices, left to right                              Region
========  ==================================================  ===========
pair      MT, dummy, M1 M1, M2 M2, M2 M2, M1 M1, dummy, MT    P+ ring
latch n   dummy, M3, M4, dummy, M4, M3, dummy                 P+ ring
nor n     MJA, MR2, MR1, MQ1, MQ2, MIA                        P+ ring
latch p   dummy, M5, M6, dummy, M6, M5, dummy                 N-well ring
nor p     MJB, MR3, MR4, M7, ME1, M8, M9, MF1, M10, MQ4,      N-well ring
          MQ3, MIB
========  ==================================================  ===========

The input pair is one ABBA row of all eight fingers on one Activ. Each
device's fingers stand in two pairs at the same distance from the centre,
the two devices meet on shared TAIL pads, and FP and FN each have two drain
pads between TAIL pads. The tail's fingers stand outside the pair's
dummies, one at each end, or one at the left end when the sheet gives MT
one finger.

The latch nMOS is one ABBA row too, with M3 outside and M4 inside and a
dummy in the middle as well as at the ends. M3 and M4 share no net, so
each device's half stands on its own Activ, mirrored about the centre
line. With one finger a half, OP's pads face the outer dummies, ON's the
middle one and FP's face FN's. With two fingers a half, FP and FN take
those places and OP and ON lie inside the halves. The latch pMOS follows
the same plan, M5 and M6 sharing their VDD pad in each half, OP's pads
facing the outer dummies and ON's the middle one. Each of the matched nets
therefore sees like neighbours. The switches stand on one Activ in the
order VDD, M7, OP, ME1, ON, M8, VDD, M9, FP, MF1, FN, M10, VDD, with all
their gates on SAE. The NOR2 of the OP side stands right of them with its
inverter outside it, and the ON side mirrors them on the left.

Each dummy is one finger of its row's devices' size on its own Activ, with
gate, source and drain on the bulk net, VSS or VDD, which its row's supply
track brings it. Signoff's LVS and the kit's KLayout LVS both drop such a
device. In deep mode the kit's deck keeps the dummies of a row whose PCells
touch nothing else and drops those whose neighbours abut, so the generator
copies each dummy's Activ into the top cell, and the deck then drops them
all.

The pair's gates are contacted on poly heads above its row, and every other
gate below its row. A Metal1 bar joins the contacts of neighbouring gates
of one net. The pads rise on their PCell Metal1 to Metal2 tracks that run
across the row over its Activ, spread over its height where it is tall
enough, and the tracks and bars of a net join on Metal3 columns. SAE runs
on the centre line. FP and FN take the next columns, then OP over its
gates in both latch rows, then ON, then FP and FN again, at one spacing on
each side, so that OP and ON each see FP or FN on one side and the other
latch output on the other. The inverters' gates have a column of their
own, and the gates of the NOR2 devices set the columns of OPB, ONB, DOUT
and DOUTB. The generator lengthens the tracks, gate-zone pieces and columns
of each mirrored pair of nets to each other's mirror image where that
clears the other nets, so that they carry like wiring. INP and INN run only
from the pair's gates up to the top edge, with INP's two outer bars joined
above the pair, and SAE and the latch outputs stay below the pair's Activ.

Two details keep the systematic offset small. The tracks of FP, OP, ON and
FN over the switches lie above the switches' Activ, so that no column of a
latch output reaches SAE's bar under the switches. With SAE's bar under the
columns of OP but not of ON, the nominal offset at tt of the extracted cell
moved by about 50 mV for each fF of that difference. Magic also reads
Via1 and Via2 grown by 110 nm, so two vias of different nets at the kit's
least space of 220 nm would merge into one cut and short their nets. The
columns therefore stand at least 0.42 um apart, and the generator stops
when two vias of different nets stand nearer than 415 nm in a row or a
column.

The table's figures come from ``make layout`` and, for the area, from
signoff's lvs check (``sense_amp.area_um2``).

======================================  ==================
Figure                                  Value
======================================  ==================
cell, the sheet's sizes                 14.88 x 21.62 um
area                                    321.71 um2
widest rows, nor n and nor p            9.69 um
spare beside them                       3.37 um
cell, the envelope's largest sizes      14.88 x 24.89 um
cell, the envelope's least sizes        14.88 x 17.12 um
======================================  ==================

Ports
~~~~~

Every port is labelled in the top cell, and so are the latch outputs OP and
ON, which the offset bench probes. Each label is written twice, on the
metal's pin datatype 2, which signoff reads, and on its text datatype 25,
which the kit's KLayout LVS reads.

=============  ========  =================================================
Port or net    Layer     Place
=============  ========  =================================================
INP, INN       Metal3    columns 0.42 um left and right of the centre,
                         from the pair's gates up to the top edge
SAE            Metal3    column on the centre line, from the tail's gates
                         down to the switches
OP, ON         Metal3    columns 1.11 um (OP) and 1.80 um (ON) each side
                         of the centre, labelled on the left one, from the
                         latch nMOS down to the switches
DOUT, DOUTB    Metal3    columns 3.42 um right and left of the centre,
                         over the NOR2 gates and out to the bottom edge
VSS            Metal1    P+ substrate-tie ring
VDD            Metal1    N-well tie ring
=============  ========  =================================================

Checks
~~~~~~

The table gives the checks of the drawn cell and the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Check
     - Run
     - Result
   * - DRC, LVS, PEX
     - ``signoff run signoff/read_path.toml --only drc,lvs,pex -j 2``
     - pass on all six cells
   * - kit KLayout LVS
     - ``make kit-lvs``
     - Comparison mode PASS, 0 errors
   * - guard rings
     - ``make guard-ring``
     - both rings closed, with 130 and 102 contacts, holding 15 of 15 nMOS
       and 10 of 10 pMOS islands
   * - generator
     - ``tclsh tests/sense_amp_layout.test``
     - 29 of 29 cases pass: the sheet's sizes, the envelope's corners and
       unequal switch and gate widths in both orders draw within 14.88 x
       25 um, and a case just past each limit stops with its message

Six sizings at the envelope's corners were also written with their
schematics into a copy of the worktree by hand. There ``signoff run
signoff/read_path.toml --only drc,lvs -j 2`` passed on each, and ``make
kit-lvs`` and ``make guard-ring`` passed on three of them, the largest,
the mixed and the 4 x 5 um latch sizes of the table below. These runs are
not part of ``make test``.

Magic's extraction, ``signoff extract signoff/read_path.toml sense_amp``,
gives 73.03 fF of wiring capacitance in all. The table sums the wiring
capacitors on each signal net of that netlist.

=============  ===========
Net            Wiring (fF)
=============  ===========
INP            2.36
INN            1.99
FP             15.60
FN             15.57
OP             16.12
ON             16.48
OPB            5.84
ONB            5.74
SAE            9.20
TAIL           5.47
DOUT           7.28
DOUTB          8.31
=============  ===========

Each input carries less than 0.02 fF to SAE, OP or ON, and OP and ON each
carry less than 0.15 fF to SAE. The first layout, 14.88 x 54.51 um, had
35.46 fF on SAE, 29.7 to 29.8 fF on OP and ON, 20.2 to 20.3 fF on FP and
FN and 9.2 to 9.4 fF on the inputs.

The offset bench is very sensitive to unlike wiring on the matched nets.
On the extracted cell at tt with the nominal models, 0.5 fF more on ON
than on OP moved the offset by about 8.5 mV, and 0.5 fF more on FN than on
FP by about 4.5 mV. The table gives the offset of the bench's bisection
with the nominal models at tt, from ``benches/offset.sp`` run by hand with
``mos_tt`` in place of ``mos_tt_mismatch`` on the schematic and on
the extracted cell. The corners are those of the envelope above, each
written and extracted in the copy of the worktree.

=====================  ===============  ===============
Sizing                 Schematic (mV)   Extracted (mV)
=====================  ===============  ===============
the sheet's            -0.53            +0.66
largest                -1.16            -4.09
least                  -0.16            +2.09
mixed widths           -0.03            -1.09
latch nMOS 4 x 2 um    -0.66            +8.16
all tallest            -0.47            +0.91
latch nMOS 4 x 5 um    -0.34            -8.28
=====================  ===============  ===============

The wiring adds about 1.2 mV at the sheet's sizes, and up to 8.8 mV with
four latch nMOS fingers a device. In the 4 x 5 um case the tail's SAE bars
lie over the latch's outer FP pads, which accounts for part of it, and
several smaller unlike couplings add up to the rest. Rerun the offset on
the extracted cell when the sheet's sizes change. ``signoff sim signoff/read_path.toml offset --samples
30 -j 2`` on the extracted cell gave a sigma of 6.86 to 8.00 mV and a mean
of +1.68 to +2.32 mV over the five corners. On the schematic the same run
with ``--schematic`` gave 6.26 to 8.56 mV and -0.18 to +0.22 mV.

.. image:: sense_amp.png
   :width: 300

``make picture`` draws ``doc/sense_amp.png`` from the GDS with
``scripts/layout_png.py`` and the kit's layer colours. The picture is
committed for this page, so draw it again after a change to the layout.

Guard-ring check
~~~~~~~~~~~~~~~~

``scripts/guard_ring.py`` checks a cell's tie rings, and ``make guard-ring``
runs it on ``sense_amp`` in ``make test``.

::

    klayout -zz -r scripts/guard_ring.py -rd gds=build/gds/sense_amp.gds -rd cell=sense_amp

It takes each Activ island that a gate crosses as a device, an nMOS outside
the N-well and a pMOS inside it. An nMOS must sit inside the hole of a
closed P+ substrate-tie ring, which is Activ under pSD outside the well. A
pMOS must sit inside a closed N+ tie ring in the well. A ring counts only
when a closed Metal1 ring over its contacts holds the same devices, and
every point of the ring's Activ lies within 0.5 um of a contact on it, so
no stretch of more than about 1 um goes without contacts. The check prints
each ring it found with its contacts and the devices it holds, and ends
with ``guard ring: PASS`` or ``guard ring: FAIL`` and a non-zero status. A
missing or unreadable GDS, a missing cell and a kind with no devices fail.

``tests/guard_ring.test`` runs it on small cases drawn by
``tests/cases/guard_ring_cases.py``, on the sense amplifier drawn from a
fresh run of the sheet, and on a copy of the generator with the planted bug
``tests/faults/sense_amp_no_nmos_ring.patch``, which leaves out the P+ ring.

=========================================  ========
Case                                       Result
=========================================  ========
closed P+ ring around an nMOS              pass
closed N+ ring around a pMOS in the well   pass
contact gap of 0.98 um                     pass
the sense amplifier as drawn               pass
no ring                                    fail
one gap in the P+ ring's Activ             fail
one gap in the N+ ring's Activ             fail
one gap in the ring's Metal1               fail
ring without pSD                           fail
ring around one of two nMOS                fail
contact gap of 1.02 um                     fail
generator without its P+ ring              fail
missing GDS, unreadable GDS, no cell       fail
=========================================  ========

Kit LVS
~~~~~~~

``make kit-lvs`` runs the kit's KLayout LVS deck on ``sense_amp`` in deep
mode in ``make test``, through ``scripts/kit_lvs.tcl``. The deck reads the
kit's devices only as M elements, while the schematic calls them as X
subcircuits for ngspice, so the step first writes a CDL copy of
``cells/sense_amp.spice`` with those lines renamed. It then runs

::

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=build/gds/sense_amp.gds --netlist=build/kit_lvs/sense_amp/sense_amp.cdl \
        --topcell=sense_amp --run_dir=build/kit_lvs/sense_amp --run_mode=deep

``run_lvs.py`` exits 0 even when the netlists differ, so the step reads the
summary table that it prints. It passes only on a Status of PASS, an
Outcome of ``Comparison mode: PASS`` and 0 errors, and fails when the
summary or one of those rows is missing or garbled. It empties its run
folder first, because the deck's summary also lists the errors of older
logs that it finds there. ``tests/kit_lvs.test`` tests the reading on a
passing and a failing log of the deck, on cut and changed copies of them,
and on two runs of the deck on the bit cell, against its schematic and
against a schematic with one access device wider.
