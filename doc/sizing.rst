Sizing with icsize
==================

``icsize`` chooses each MOS device by its drain current ID, its
fixed-normalized inversion coefficient IC and its channel length L, after
*Tradeoffs and Optimization in Analog CMOS Design* (Binkley, MIXDES 2007).
You give these three choices for every device, and the tool gives back the
width and the figures that follow from them, so you can trade gm/ID, VDSAT,
noise, mismatch and bandwidth against area before you draw anything.

The tool reads a technology record of the process at one corner. The
records of SG13G2 are made by ``icsize extract``. The 0.18 um process of the
paper's Table 1 is kept as a record under ``tests/fixtures`` for the
paper's tests. It is never used to size an SG13G2 device.

Device rows
-----------

You describe a device as a row of five fields.

=======  ===================================================  ============
Field    Meaning                                              Example
=======  ===================================================  ============
name     device name, a letter followed by letters or digits  M1
type     ``nmos`` or ``pmos``                                  nmos
ID       drain current in A, SPICE prefixes allowed           100u
IC       fixed-normalized inversion coefficient               0.8
L        drawn channel length in m, SPICE prefixes allowed    0.5u
=======  ===================================================  ============

You may add ``-va VA``, the Early voltage in V, where you know it. The
tool then also gives gds and the intrinsic gain.

To size one or more devices at a corner, run

::

    bin/icsize device --corner tt {M1 nmos 100u 0.8 0.5u} {M2 pmos 50u 10 1u}

or give ``--record FILE`` for another record. A row with a bad field stops
the tool with a message that names the row and the field, for example
``row M1: field IC is 0, not above zero``. A length outside the record's
length bins is an error, because the tool does not extrapolate.

Reading the device table
------------------------

The table has one column a device. W comes from the shape factor
W/L = ID / (I0 IC) with the effective length L - DL. It is snapped to the
layout grid, whole multiples of 10 nm a finger with at least 0.15 um a
finger and at most 5 um, and the row ``IC built`` gives the inversion
coefficient that the snapped width gives back. Every figure below it
follows the built IC.

======================  ===============================================
Row                     Meaning
======================  ===============================================
VEFF                    VGS - VT, 2 n UT ln(exp(sqrt(IC')) - 1)
VGS                     VT0 of the record plus VEFF (minus for pmos)
VDSAT                   2 UT sqrt(IC + 0.25) + 3 UT
gm/ID, gm               1 / (n UT sqrt(IC' + 0.5 sqrt(IC') + 1))
Cgs, Cgb                intrinsic capacitance plus overlap, CGSO W and CGBO L
fTi                     gm / (2 pi (Cgsi + Cgbi))
SVG thermal             sqrt(4 k T gamma n / gm)
dVGS pair               sqrt((AVT0^2 + (ID/gm)^2 AKP^2) / (W L)), 1 sigma
dID/ID pair             (gm/ID) dVGS
======================  ===============================================

IC' carries velocity saturation and vertical-field mobility reduction. For
VEFF it is IC (1 + IC / (4 ICcrit)), for gm/ID it is IC (1 + IC / ICcrit),
with ICcrit = ((L ECRIT)' / (4 n UT))^2 and (L ECRIT)' = L ECRIT || 1/theta.
UT follows the record's temperature. The intrinsic capacitances move
smoothly from their weak-inversion to their strong-inversion shares of the
gate-oxide capacitance, Cgsi from 0 to 2/3 and Cgbi from (n-1)/n to
(n-1)/3n, halfway at IC = 1. The thermal noise factor moves from 1/2 in weak
inversion to the record's gamma in strong inversion, halfway at IC = 1.

Writing a sheet
---------------

A sheet is a Tcl file under ``sheets/`` that lists the device rows of one
circuit and the circuit equations that turn device figures into circuit
figures. It may use four commands.

==========================================  ===============================
Command                                     Use
==========================================  ===============================
``record FILE``                             record to use, relative to the sheet
``include FILE``                            read another sheet file
``device NAME TYPE ID IC L ?-va VA?``       a device row
``figure NAME UNIT EXPRESSION``             a circuit figure
==========================================  ===============================

An expression is a Tcl ``expr`` that may call ``dev NAME KEY`` for a device
figure (keys such as ``gm``, ``gms``, ``gds``, ``n``, ``gamma``, ``dVGS``,
``Cgs``), ``fig NAME`` for a figure above it and ``parallel A B``, and may use
``$kT`` and ``$pi``. Values are in SI units, and the unit you name only
scales the printed value. Run

::

    bin/icsize sheet sheets/binkley_ota_dc.tcl --corner tt

to print the device table and the circuit table. The tool writes
``build/params/NAME.tcl``, a dictionary of type, W, L and finger count per
device, which the schematic netlist and the layout generator of the cell
read. Nothing is written when the sheet has an error.

The example sheets ``sheets/binkley_ota_dc.tcl``, ``_balanced.tcl`` and
``_ac.tcl`` are the paper's cascoded OTAs of Fig. 11 on the 0.18 um record.
Their circuit equations, in ``sheets/binkley_ota_figures.tcl``, follow the
paper's Fig. 13.

Tests against the paper
-----------------------

``make test`` runs the tcltest files under ``tests/``. The paper's values are
in ``tests/fixtures``. A value that recomputes from the printed equations is
asserted within the rounding the paper prints. The allowance is half the
last printed digit plus the change that half a printed digit of each input
makes, the inversion coefficient of the sheet and the values of Table 1. A
value that misses stays in its test, and its row in ``signoff/pending``
lists it, so the test passes only while the miss is listed and fails once
the miss is gone and the row stays.

These results come from ``tclsh tests/all.tcl``.

=================================  ==============================================
Case                               Result
=================================  ==============================================
Fig. 10 VDSAT, IC 0.01 to 100      recomputes to the printed mV at all five points
Fig. 10 relative gm/ID and AVi     recomputes to the printed digits at all five
                                   points, with the double square-root form
Fig. 10 relative W and WL          recomputes
Fig. 10 VEFF                       compared only. With n0 = 1.35 icsize gives
                                   -157, -69, 38, 218 and 698 mV against the
                                   printed -163, -72, 40, 225 and 724 mV
Fig. 10 relative fTi               compared only, icsize gives 0.029, 0.235, 1,
                                   3.19 and 10.4 against 0.03, 0.23, 1, 3.4 and 10.9
Fig. 12 W, effective L, WL         recompute in all six columns
Fig. 12 dVGS                       recomputes in all six columns
Fig. 12 VEFF, VDSAT, gm/ID, gm     listed misses, from 0.6% (VDSAT) to 8% (VEFF)
and SVG                            outside the rounding. The paper's sheet seems
                                   to use its book's fuller expressions. Its
                                   gm/ID fits n near 1.30 for nMOS, not 1.35
Fig. 12 VGS, Cgs, Cgb, fTi,        compared only, within 1% (VGS), 8% (Cgs),
dID/ID                             21% (Cgb), 11% (fTi) and 4% (dID/ID)
OTA RNP3, RNP5, offset             within 5% of Fig. 13 and the offsets beside
                                   Fig. 15 for all three OTAs (offset 0.362,
                                   1.52 and 4.24 mV against 0.36, 1.5 and 4.2)
OTA input thermal noise            4.3 to 5.0% above Fig. 13, a listed miss at AC
OTA GM                             5.5 to 11.7% below Fig. 13, a listed miss
=================================  ==============================================

The OTA sheets leave out ROUT, AV and f-3dB, because the paper prints no
Early voltage for M5 to M10 and no junction capacitances.
