Sense amplifier
===============

The sense amplifier is a StrongARM latch with equalised reset, followed by
an inverter on each latch output and an SR latch of two NOR2 gates. One
amplifier sits under every four columns and compares the selected bitline
pair after the multiplexer. The bitlines are precharged to VDD, so the
input pair starts each evaluation with its gates at VDD. Every device is
sized by ``icsize`` from ``sheets/sense_amp.tcl``, and the schematic
``cells/sense_amp.spice`` and the layout are both drawn from the sheet's
parameters. The sizing was chosen on an offset-speed front of the whole
cell, described below.

How it works
------------

While SAE is low, the pMOS switches M7 and M8 hold the latch outputs OP
and ON at VDD, and M9 and M10 hold the pair's drains FP and FN there. The
equalisers ME1 and MF1 join OP to ON and FP to FN, so that the last
decision leaves no difference behind, and the tail MT is off. When SAE
rises, the tail pulls the common-source node TAIL down and the pair M1 and
M2 discharges FP and FN. The side with the higher input falls faster. The
cross-coupled nMOS M3 and M4 then pass the difference to OP and ON, and
once these have fallen by a pMOS threshold the cross-coupled pMOS M5 and
M6 complete the decision. OP falls when INP is above INN.

OP and ON each drive one inverter, so both carry the same small load
whatever the SR latch holds, and the inverters give the SR latch sharp
edges. OPB rises when OP falls and sets DOUTB low through its NOR2, and the
other NOR2 then sets DOUT high. The SR latch holds DOUT, with DOUTB its
complement, until the next decision.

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

DOUT and DOUTB are sized for 5 fF each, the D input of the kit's
``sg13g2_dfrbp_1`` (1.55 fF, at most 2.65 fF in the kit's typical
Liberty) and about 15 um of Metal2. The benches also probe OP and ON, so
the layout labels them in the top cell beside the ports.

Devices
-------

Each row of the sheet stands for every device of its group. ``bin/icsize
sheet sheets/sense_amp.tcl --corner tt`` prints the table below in full
and writes ``build/params/sense_amp.tcl``.

=====  =====  =============================  ======  =====  ======  ======  ========
Row    Type   Devices                        ID      IC     W (um)  L (um)  Fingers
=====  =====  =============================  ======  =====  ======  ======  ========
MT     nmos   tail                           480 uA  75.8   2.00    0.13    1
M1     nmos   input pair M1, M2              240 uA  11.6   12.00   0.25    4
M3     nmos   latch M3, M4                   240 uA  17.7   10.00   0.35    2
M5     pmos   latch M5, M6                   240 uA  92.3   4.00    0.25    2
M7     pmos   reset of OP and ON, M7, M8     50 uA   51.6   2.00    0.35    1
M9     pmos   reset of FP and FN, M9, M10    50 uA   38.5   2.00    0.25    1
ME     pmos   equaliser of OP and ON, ME1    50 uA   51.6   2.00    0.35    1
MF     pmos   equaliser of FP and FN, MF1    50 uA   70.5   2.00    0.5     1
MIN    nmos   inverters' nMOS, MIA, MJA      20 uA   12.6   0.50    0.13    1
MIP    pmos   inverters' pMOS, MIB, MJB      20 uA   14.1   1.00    0.13    1
MQN    nmos   NOR2 nMOS, four devices        40 uA   12.6   1.00    0.13    1
MQP    pmos   NOR2 pMOS, four devices        40 uA   14.1   2.00    0.13    1
=====  =====  =============================  ======  =====  ======  ======  ========

The pair's and the latch's rows are their operating points while M3 and
M4 conduct. A transient of the schematic at tt with a 10 mV input puts
480 uA through the tail from SAE until FP has fallen by a threshold, so
each device of the pair carries 240 uA. M3 and M4 take that current with
their sources on FP and FN, near TAIL at about 0.36 V, so their row has
``-vsb 0.36``. The switches are sized for the reset, and their lengths for
their mismatch, as the front shows. M9 and M10 are shorter than the others
because FP and FN are the last nodes to recover at ss_hot. The pair and
both latch pairs have even finger counts, so that the layout can draw them
common-centroid. Row M1D is the pair at VEFF near zero, the state while
the bitlines develop. It has M1's shape and is not drawn.

The sheet's circuit figures at tt are these.

===============  =========  ======================================================
Figure           Value      Meaning
===============  =========  ======================================================
pair_area        6.00 um2   summed drawn W L of M1 and M2
latch_gain       1.77       VT5 / VEFF1, the input's gain at OP and ON, see below
latch_p_gain     10.57      measured, the input's gain at the pMOS latch
offset_pair      3.12 mV    dVGS of the pair, 1 sigma
offset_latch_n   1.64 mV    dVGS of M3 and M4 over latch_gain
offset_latch_p   0.39 mV    dVGS of M5 and M6 over latch_p_gain
offset_rest      0.54 mV    measured, the switches, tail and gates
offset_sigma     3.59 mV    the four in power, 1 sigma
offset_room      3.41 mV    the 7 mV design target less offset_sigma
input_cap        17.5 fF    gate of M1D, Cgs and Cgb and the drain overlap
===============  =========  ======================================================

The pair leaves saturation as soon as M3 and M4 take its current, because
VT3 + VDSAT1 + VDD - VGS1 exceeds VDD. In triode its current moves by dVin
/ VEFF1 of itself, and OP and ON fall by VT5 before the pMOS latch turns
on, so the difference there is VT5 / VEFF1 of the input, which refers the
latch nMOS. The tool does not model when the pMOS latch and the switches
act, so their two terms are measured. ``tclsh scripts/sa_front.tcl
sheet`` switches the kit's mismatch on in one group at a time, 16 seeds
at tt, and gave 2.97 mV for the pair, 2.29 mV for the latch nMOS, 0.39
mV for the latch pMOS and 0.54 mV for the rest. latch_p_gain is dVGS of
M5 and M6, 4.15 mV, over 0.39 mV, and offset_rest is the rest's share.
The latch nMOS term of the sheet, 1.64 mV, lies below the measured 2.29
mV, and the sheet's sigma of 3.59 mV lies 5% below the front's 3.77 mV of
32 seeds at tt.

The netlist
-----------

Run

::

    python3 cells/sense_amp.py build/params/sense_amp.tcl > cells/sense_amp.spice

to write the netlist. The committed netlist says in its first lines that
it is generated, and ``make netlist`` fails when it differs from the
writer's output. The writer checks every row before it writes a line, and
refuses an odd finger count for the pair and the latch pairs and a row
M1D whose shape differs from M1's. Each finger is its own kit instance,
``XM1_1`` to ``XM1_4`` and so on, as Magic extracts the layout. The kit's
mismatch library gives every instance its own 2 nm sigma on L and 4 nm on
W, which does not scale with area, so a schematic with one instance of
four fingers would carry twice the drawn device's share of it.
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
adds the time from CLK to SAE. The benches switch SAE in 20 ps, faster
than the read path's SAE inverter, whose slower edge lengthens SAE to DOUT
and leaves less of the SAE-low time for the reset. An amplifier that does
not finish its reset carries its last decision into the next one, and a
bench that starts each evaluation from the operating point cannot see
that. The first decision has SAE high for 8 ns, long enough for the
slowest cell to set DOUT, and the inputs move to their next values in the
first 100 ps of the SAE-low time, as the precharge restores the bitlines.
The three benches load DOUT and DOUTB with 5 fF each, the real load of an
output: the D input of the kit's ``sg13g2_dfrbp_1``, 1.55 fF and at most
2.65 fF in the kit's typical Liberty, and about 15 um of Metal2.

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
previous bench on the first amplifier                  2.57 s     5.68 s
this bench on the first amplifier                      2.35 s     4.80 s
this bench on the first amplifier, 20 ns SAE low       3.75 s
the same with 5 ps steps                               38.65 s
=====================================================  =========  =========

The first amplifier, kept as ``tests/cases/sense_amp_first.spice``, did
not reset, so its second evaluations decided at once and its runs were
short. The amplifier of this guide resets and runs each second evaluation
to its decision, as the 20 ns row shows. On the first amplifier every
sample gave the ends of the range. ``signoff sim signoff/read_path.toml
offset --schematic --samples 30 --corner tt -j 3`` and the same at
sf_cold gave -127.969 mV after a high decision, +127.969 mV after a low
one and a history of -255.938 mV in all 30 samples, where the previous
bench had read a sigma of 6.33 and 6.70 mV on the same samples.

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
after the second SAE. On the first amplifier it stopped at all five
corners with copy A still reading INN high (``signoff run
signoff/read_path.toml --only spec -j 3``).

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

On the first amplifier, ``signoff sim signoff/read_path.toml sa_reset``
gave 518.6 to 741.2 mV extracted at the five corners. The one of OP and
ON that fell, and FP and FN, were still at 0.41 to 0.92 V after 1 ns. The
amplifier of this guide leaves 0.4 to 3.9 mV (Figures by corner).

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
um2), a netlist without the INN device, one with a garbled width, and the
committed schematic, whose fingers it sums.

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

Figures by corner
-----------------

Signoff judges the rows on the netlist that Magic extracts from the
layout. These figures come from ``signoff sim signoff/read_path.toml
BENCH -j 3`` on the extracted cell, for the benches ``offset`` (30
samples a corner with signoff's fixed seeds), ``sa_resolve``,
``sa_reset`` and ``sa_input_cap``. The offset columns give the sigma and
the extremes of mean -/+ 3 sigma of ``offset_mv``, the worse of the two
thresholds, and the history is the largest difference between them.

=========  ==========  ==============  =========  ========  ==========  ===========  =========
Corner     Sigma (mV)  Mean -/+ 3      History    Input     Resolution  SAE to DOUT  Reset
                       sigma (mV)      (mV)       cap (fF)  60 mV (ps)  60 mV (ps)   (mV)
=========  ==========  ==============  =========  ========  ==========  ===========  =========
tt         5.07        -15.6, +14.8    0.44       14.7      317         465          0.9
ss_hot     5.14        -15.9, +14.9    0.88       14.7      513         760          3.9
ff_cold    4.86        -15.0, +14.2    0.44       14.9      222         307          0.4
sf_cold    4.40        -13.4, +12.9    0.19       14.7      361         573          0.6
fs_hot     5.77        -18.0, +16.6    0.94       14.8      353         441          1.7
=========  ==========  ==============  =========  ========  ==========  ===========  =========

Every binding row is met at every corner: the sigma is at most 5.77 mV
against the 8 mV row and the 7 mV design target, mean -/+ 3 sigma lies
within -18.0 and +16.6 mV against 24 mV, SAE to DOUT takes at most 760 ps
against the project's 1.1 ns row, and the reset leaves at most 3.9 mV
against 10 mV. The pair area is 6.00 um2. The input capacitance is INP's,
and INN's lies 0.4 fF below it. Each threshold alone reads 4.3 to 5.4 mV,
so the history adds 0.1 to 0.4 mV to the sigma of ``offset_mv``.

The extracted cell reads a third to a half more than its schematic, whose
32 seeds gave 3.77 mV at tt and 3.90 mV at fs_hot in the front below. The
seeds differ, but a sigma of 30 samples carries a standard error near
13%, so most of the difference is the extraction's. It was not traced to
a device group on the extracted cell. The first amplifier
read lower extracted than on its schematic. Its schematic drew each
device as one instance of several fingers, which carries the kit's
absolute sigma on L and W once for all of them where the layout carries it
once a finger, and the new schematic draws every finger.

In the read path
~~~~~~~~~~~~~~~~

``tclsh scripts/read_run.tcl CORNER build/read_sa/CORNER --sense-amp
build/extracted/sense_amp.spice`` runs the read bench on the schematic
read path with the extracted amplifier in all four amplifiers and in the
four dummies of ``start_delay``. The table gives the five corners.

=========  ============  ============  ==========  ============  ===========
Corner     CLK to DOUT   Swing (mV)    SAE delay   Kickback      Read energy
           (ns)                        (ns)        (mV)          (fJ)
=========  ============  ============  ==========  ============  ===========
tt         1.882         106.6 to      1.369       337.4         4044
                         108.9
ss_hot     2.694         104.7 to      1.854       197.1         3208
                         105.7
ff_cold    1.449         104.8 to      1.112       458.5         5053
                         108.0
sf_cold    2.200         84.4 to 87.0  1.556       239.1         3010
fs_hot     1.787         118.9 to      1.312       362.8         5261
                         125.6
=========  ============  ============  ==========  ============  ===========

Each amplifier loads SAE with 56 fF at ss_hot, extracted, where the first
amplifier's schematic loaded it with 5 fF. The charge into SAE over its
rise and fall gives these figures, from a one-off transient of the cell
with the kit's ss models at 125 C. Most of it is the gates of the
switches, 4.4 um2 with the tail's, and 10.9 fF is wiring. The dummies of
``start_delay`` load the array's wordline enable as the amplifiers load
SAE, so with the first sizing of the sense-enable inverter the enable's
edge slowed, the array wordline lagged and the swing fell to 34.8 to 83.2
mV, below the 60 mV row at four corners, as the review's finding 14 found
for the first amplifier's layout. The periphery sheet now sizes that
inverter and its copy in ``start_delay`` for four amplifiers of 56 fF,
1600 and 800 uA at ss_hot, and the table above is with it. The swing is
then 84.4 to 125.6 mV. Clock to DOUT falls from 4.341 to 2.694 ns at ss_hot
against the first amplifier's schematic and meets 2.5 ns at the other four
corners. At ss_hot SAE rises 1.85 ns after CLK, so the amplifier takes
about 0.84 ns, and CLK to SAE is for the read path's timing to cut. The
kickback is 197 to 458 mV against the 30 mV stretch row, two to three
times the first amplifier's on its schematic. The bench's figure holds the
charge through the still-open pass gate as well, and it was not split into
its causes. The runs took 269 to 430 s of wall time
each, five at a time beside other jobs.

Offset-speed front
------------------

``tclsh scripts/sa_front.tcl``, which ``make studies`` runs, sizes each
point of the study from the sheet with some rows changed, writes its
netlist with the product's writer and runs it on the schematic. For each
sizing it gives the offset sigma of 32 seeds (201 to 232) at tt and
fs_hot, the share of each device group with the kit's mismatch on in that
group alone (16 seeds at tt), SAE to DOUT for 60 mV and the reset figure
at ss_hot, and the input capacitance at tt. A sizing whose reset leaves
more than 10 mV at ss_hot may not stand on the front, because its next
decision would carry the last one. The script keeps each sizing's figures
under ``build/sa_front`` while its netlist, the benches and the seeds are
unchanged, and draws ``doc/sa_front.png``. The run of this guide took
1205 s of wall time on 7 jobs while other work shared the machine, and
``tests/sa_front.test`` tests its parts.

=============  ======  ======  ======  ======  =====  ======  ======  ======  ======  ======
Sizing         Sigma   Sigma   DOUT    Reset   Cin    Pair    Latch   Latch   Rest    Front
               tt      fs_hot  (ps)    (mV)    (fF)   (mV)    n (mV)  p (mV)  (mV)
               (mV)    (mV)
=============  ======  ======  ======  ======  =====  ======  ======  ======  ======  ======
sheet          3.77    3.90    631     3.5     15.1   2.97    2.29    0.39    0.54    yes
tail_1.2       3.60    3.62    799     3.4     15.0   2.91    1.65    0.21    0.36    yes
tail_1.6       3.63    3.70    694     3.4     15.0   2.94    1.80    0.28    0.42    yes
tail_2.4       3.82    3.98    590     3.6     15.1   3.00    2.45    0.46    0.61    yes
tail_l0.25     3.78    3.74    649     3.6     15.1   2.97    2.34    0.39    0.54    yes
pair_l0.35     3.66    3.86    646     2.6     11.9   3.00    2.27    0.48    0.58    yes
latch_n_3x2    3.77    3.93    605     2.8     15.1   2.94    2.49    0.30    0.53    yes
latch_n_l0.5   3.89    4.26    700     3.9     15.1   3.08    2.40    0.76    0.73
latch_n_3x4    4.13    4.44    655     4.1     15.1   2.98    2.05    0.45    0.57
latch_p_1.5    3.77    3.91    622     3.5     15.1   2.98    2.25    0.39    0.55    yes
latch_p_3      3.79    3.89    652     3.6     15.1   2.95    2.40    0.40    0.51
reset_1_l0.13  6.48    7.45    664     2.5     15.0   3.47    7.51    2.09    1.58
reset_2_l0.13  4.79    5.98    652     0.9     15.1   3.15    4.39    1.00    1.31
reset_2_l0.35  3.76    3.89    629     10.1    15.1   2.97    2.28    0.38    0.54
reset_2_l0.5   3.44    3.79    627     73.5    15.3   2.87    1.40    0.17    0.29
reset_1.5      3.86    4.01    627     31.7    15.1   2.98    2.51    0.49    0.53
output_small   3.71    3.80    677     3.5     15.1   2.91    2.21    0.34    0.48
=============  ======  ======  ======  ======  =====  ======  ======  ======  ======  ======

The sizing "sheet" is the one drawn. Each other sizing changes one group
from it.

=============  ====================================================
Sizing         Change from the sheet
=============  ====================================================
tail_1.2       tail switch 1.2/0.13 um, and 1.6 and 2.4 um likewise
tail_l0.25     a weaker tail device, 2.4/0.25 um
pair_l0.35     pair 4 x 2.14/0.35 um, the same area
latch_n_3x2    latch nMOS 2 x 3/0.35 um
latch_n_l0.5   latch nMOS 2 x 5/0.5 um
latch_n_3x4    latch nMOS 4 x 3/0.35 um
latch_p_1.5    latch pMOS 2 x 1.5/0.25 um, and 2 x 3 um
reset_1_l0.13  all four switch rows 1/0.13 um, and 2/0.13 um
reset_2_l0.35  all four switch rows 2/0.35 um, and 2/0.5 and 1.5/0.35 um
output_small   inverters 0.3 and 0.6 um
=============  ====================================================

.. image:: sa_front.png
   :width: 500

The switches set the offset more than any other group. With all four
switch rows at 1/0.13 um, close to the first amplifier's, the latch nMOS's
share is 7.5 mV, and at 2/0.13 um still 4.4 mV. The kit gives every device
an absolute sigma of 2 nm on L, which at 0.13 um makes the switches turn
off at unequal times and leave OP and ON, FP and FN unequal as the
evaluation starts, and the latch nMOS then carries that difference. At
0.35 um and longer the share falls to 2.3 mV or less and the offset to
about 3.8 mV, close to the pair's own 3 mV. Long switches reset too slowly at
ss_hot, though. At 2/0.5 um the reset leaves 73.5 mV and at 2/0.35 um
10.1 mV, so the sheet keeps only the equaliser of FP and FN at 0.5 um,
draws M7, M8 and the OP-ON equaliser at 0.35 um and the resets of FP and
FN, which recover last, at 0.25 um.

Once the switches are long, the tail sets the trade. From 1.2 to 2.4 um
the time to DOUT falls from 799 to 590 ps and the sigma rises from 3.6 to
4.0 mV. The sheet's 2 um lies between, with room under the 1.1 ns of the
extracted cell at ss_hot. The pair's length at the same area, the latch
pMOS and the output stage move the offset by 0.1 mV or less, within the
32 seeds' standard error of about 13%. Four latch nMOS fingers a device
read 0.4 to 0.5 mV more than two. latch_n_3x2 reaches DOUT 26 ps sooner
than the sheet at the same offset and stands on the front too. The sheet
keeps the larger latch, whose layout was drawn and checked first. Every
point here meets the 8 mV row on the schematic and every point with
switches of 0.25 um or longer meets the design target of 7 mV, so the
front shows no binding limit between the offset and 1.1 ns at a pair of
6 um2. Of the front's points only the sheet's was drawn and extracted,
with the figures of Figures by corner. The others ran on the schematic
only, and the layout's envelope corners were extracted for their nominal
offset alone (Layout).

Checks of the offset
--------------------

``tests/offset_invariant.tcl`` compares the sheet's offset_sigma at tt
with the sigma of a 40-run Monte Carlo of ``benches/offset.sp`` on the
schematic, with the seeds 201 to 240. The two must agree within 25%, or
stand as the listed miss ``sizing:offset_invariant:sense_amp``.
``tests/sa_offset_second.tcl`` compares the same Monte Carlo with a second
method, a 40-run Monte Carlo of the pair alone, diode-connected at the
sheet's W, L and current, with the sheet's latch and rest terms added in
power. They must agree within 40%, so that a factor of 2 either way fails,
or stand as ``sizing:sa_offset_second``. Both run in ``make test``, share
the bench's samples, which ``scripts/sa_offset.tcl`` keeps under
``build/sa_offset`` while the deck is unchanged, and fail when fewer than
three in four samples differ. ``tests/sa_offset.test`` tests the logs, the
samples and both limits.

A run of ``tclsh tests/offset_invariant.tcl`` and then ``tclsh
tests/sa_offset_second.tcl`` on the schematic of this guide gave these
figures, and both passed.

===========================================  ========  ========  =======
Comparison at tt                             Method    Bench     Error
                                             (mV)      (mV)
===========================================  ========  ========  =======
sheet's offset_sigma against the bench       3.586     3.677     -2.5%
pair alone, 3.045 mV, with the other terms   3.523     3.677     -4.2%
===========================================  ========  ========  =======

The bench's 40 samples have a mean of +0.38 mV. Two of the sheet's four
terms, the latch pMOS and the rest, are the front's measured shares, so
the agreement tests the pair's term, the latch nMOS's gain VT5 / VEFF1 and
the sum in power, not a prediction of every group.

The widened-device fault
------------------------

``tests/faults/sa_pair_widened.patch`` is a deliberate test bug that draws
each finger of M1 15% wider than M2's, 3.45 um against 3.00 um, in the
schematic and in the layout generator. Its ``[[fault]]`` entry remakes the
layout with ``make layout`` in the fault's copy, so that the extracted
netlist carries the wider device, and signoff must fail
``spec:sa_offset_3sigma``. Before the fault was run, the mean shift was
estimated at (dW/W) / (gm/ID) = 0.15 / 8.63 per V, about 17 mV, with
gm/ID of M1 from the sheet at tt. With the extracted sigma of 4.4 to 5.8
mV, three sigma is 13 to 17 mV, so the mean less three sigma should pass
-24 mV at every corner. ``signoff run signoff/read_path.toml --only faults -j 4`` caught it at
every corner. The table gives the fault copy's 30 extracted samples a
corner.

=========  ===========  ==========  ============
Corner     Mean (mV)    Sigma (mV)  Mean - 3
                                    sigma (mV)
=========  ===========  ==========  ============
tt         -18.87       3.96        -30.73
ss_hot     -18.82       3.89        -30.50
ff_cold    -19.59       3.87        -31.20
sf_cold    -14.36       3.78        -25.69
fs_hot     -24.78       4.10        -37.09
=========  ===========  ==========  ============

The mean moves by 14 to 25 mV, close to the estimate. The sigma of the
copy lies below the drawn cell's 4.4 to 5.8 mV. In the copy M1's fingers
stand on their own Activ without the shared TAIL pads, so its layout is
not the drawn cell's, and the difference was not traced further. The
closest corner is sf_cold, 1.7 mV past the row's -24 mV. The sigma row
alone would not catch the fault, which is why the 3 sigma row exists.

At the crossings
----------------

Outside CI, ``tclsh scripts/crossings.tcl sense_amp`` runs the resolution
and reset benches and then the offset bench with 30 samples, seeds 201 to
230, at the three crossings of the specification's ranges, on the
extracted netlist with the kit's ``mos_*_mismatch`` models for the offset.
``--schematic`` runs the schematic instead. The design target at the
crossings is 1.3 ns from SAE to DOUT.

The run of this guide gave these figures. The last offset column is the
size of the mean plus three sigma in the mean's direction.

==========  ===========  ==========  ==========  ==========  ===========
Crossing    SAE to DOUT  Reset (mV)  Sigma (mV)  Mean (mV)   Mean + 3
            60 mV (ps)                                       sigma (mV)
==========  ===========  ==========  ==========  ==========  ===========
ss_cold     712.6        0.76        4.17        -0.56       13.07
ff_hot_low  497.6        1.76        4.59        -1.07       14.85
sf_hot      613.3        1.94        4.36        -0.85       13.94
==========  ===========  ==========  ==========  ==========  ===========

Every crossing keeps the 8 mV and 24 mV rows, the 7 mV design target, the
1.3 ns target and the 10 mV reset row.

Time in CI
----------

Each of the offset rows and the widened-device fault runs the offset bench
150 times, 30 samples at each of five corners. One sample at tt, seed 1,
took 3.69 s of one core on the extracted cell and 4.18 s on the schematic,
as ngspice alone, against 2.57 and 5.68 s for the previous bench on the
first amplifier (The offset bench). The 150 extracted samples of the rows
are therefore about 9 minutes of CPU, and the fault's copy runs as many
again. The resolution, reset and input capacitance benches run once a
corner each. The sense amplifier also adds to ``make test`` outside
signoff. Its case in ``tests/offset_invariant.tcl`` runs 40 schematic
samples, which took 173 s of the invariant's 176 s, and
``tests/sa_offset_second.tcl`` takes the same samples. The AVT fault runs
the offset invariant twice. The whole run's times are in the design
review's CI budget.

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
and 22.25 um tall with the sheet's sizes. The floorplan is made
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
M7, M9, ME, MF, switches    1         0.5 to 2       0.13 to 0.5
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
cell, the sheet's sizes                 14.88 x 22.25 um
area                                    331.01 um2
widest rows, nor n and nor p            11.26 um
spare beside them                       1.80 um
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
     - both rings closed, with 130 and 106 contacts, holding 15 of 15 nMOS
       and 13 of 13 pMOS islands
   * - generator
     - ``tclsh tests/sense_amp_layout.test``
     - 30 of 30 cases pass: the sheet's sizes, the envelope's corners and
       unequal switch and gate widths in both orders draw within 14.88 x
       25 um, and a case just past each limit stops with its message

Six sizings at the envelope's corners were also written with their
schematics into a copy of the worktree, outside ``make test``. There ``signoff run
signoff/read_path.toml --only drc,lvs -j 2`` passed on each, and ``make
kit-lvs`` and ``make guard-ring`` passed on three of them, the largest,
the mixed and the 4 x 5 um latch sizes of the table below.

Magic's extraction, ``signoff extract signoff/read_path.toml sense_amp``,
gives 74.20 fF of wiring capacitance in all. The table sums the wiring
capacitors on each signal net of that netlist.

=============  ===========
Net            Wiring (fF)
=============  ===========
INP            2.36
INN            1.99
FP             14.72
FN             14.73
OP             16.62
ON             16.97
OPB            4.51
ONB            4.54
SAE            10.86
TAIL           5.55
DOUT           7.72
DOUTB          9.33
=============  ===========

Each input carries less than 0.02 fF to SAE, OP or ON, and OP and ON each
carry less than 0.15 fF to SAE. The first layout, 14.88 x 54.51 um, had
35.46 fF on SAE, 29.7 to 29.8 fF on OP and ON, 20.2 to 20.3 fF on FP and
FN and 9.2 to 9.4 fF on the inputs.

The offset bench is very sensitive to unlike wiring on the matched nets.
On the extracted cell at tt with the nominal models, 0.5 fF more on ON
than on OP moved the offset by about 8.5 mV, and 0.5 fF more on FN than on
FP by about 4.5 mV. The table gives the offset of the bench's bisection
with the nominal models at tt, from ``benches/offset.sp`` run outside signoff with
``mos_tt`` in place of ``mos_tt_mismatch`` on the schematic and on
the extracted cell. The corners are those of the envelope above, each
written and extracted in the copy of the worktree.

=====================  ===============  ===============
Sizing                 Schematic (mV)   Extracted (mV)
=====================  ===============  ===============
the earlier sheet's    -0.53            +0.66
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
the extracted cell when the sheet's sizes change. The table above was
made with the sizes of an earlier sheet, whose switches were 1/0.13 um,
and the envelope's corners of that time. With the sheet's present sizes
the extracted cell's offset by corner is in Figures by corner.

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
