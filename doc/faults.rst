.. ---------------------------------------------------------------------------
.. faults.rst             Planted holding faults and their named cases
.. ---------------------------------------------------------------------------

==============
Holding Faults
==============

1. Faults
=========

Section 7.4 of the design plants three faults of the specification in copies of the project, each of which must
push a playback error past its bound. The two that act on the holding models are built. Each is a patch under
``tests/faults/`` and a ``[[fault]]`` entry of ``signoff/ci_hd.toml``, whose command runs the fault's named case of
``tests/cases/holding_faults.toml`` and must print the miss line ``glitch error past the 15 mV bound``. The faults
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 36 18 24

   * - Fault
     - Change
     - Named case
     - Part that catches it
   * - ``nand2_4_table_swap``
     - In the fit code (``held_models``), each held state of nand2_4 takes the other network's I-V table reflected
       about mid-supply, I(v) to -I(vdd - v). It still holds its own rail, with the other network's strength.
     - ``nand2_4_held_high``
     - model deck
   * - ``nor2_1_holding_length``
     - In the copied nor2_1 netlist, X3 gets twice the kit's length of 0.15 um. X3 is the pMOS of the pull-up pair
       whose drain is the output Y.
     - ``nor2_1_held_high``
     - reference deck

The model of the faulted nor2_1 copy is still fitted from the kit's cell, because only the reference deck reads the
copied netlist. The fault therefore shows as a reference glitch that the model no longer follows.

2. Named cases
==============

2.1 Circuit
-----------

Each case holds an hd victim at tt_025C_1v80 under a switching buf_8 aggressor of the same library. The two lines
are 1 mm of met2 at minimum spacing with the totals that OpenRCX extracts, and an inv_2 receiver of the same library
sits at the far end of each. The values below are common to both cases.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Resistance of each line
     - 1237.8 ohm
   * - Ground capacitance of each line
     - 52.1 fF
   * - Coupling capacitance between the lines
     - 104.5 fF
   * - Ladder
     - 16 pi sections a line, the ground and coupling capacitance of a section split over its two ends
   * - Aggressor input
     - a straight ramp over the full swing from 100 to 200 ps
   * - Transient
     - 10 ns window with a 1 ps step
   * - Reference victim
     - the kit's transistor cell, or the case's ``reference_netlist``
   * - Model victim
     - the holding subcircuit fitted by ``held_models`` from the I-V and capacitance tables of the run

The glitch is the largest move of the victim away from its held rail in the direction of the aggressor edge. It is
read at the receiver input and at the driver output. The glitch error of a case is the model's glitch less the
reference's at whichever of the two sites gives the larger error, and it must lie within the 15 mV bound of
section 7.1 of the design. A deck fails when a peak lies before the aggressor edge or at the end of the window, when
the aggressor's far end has not reached its rail within 1 % of the supply at the end of the window, or when a
figure is missing.

2.2 Sections
------------

A lumped line approaches the distributed one as its sections grow in number (High-Speed Global On-Chip
Interconnects and Transceivers, section 2.6), and pi sections split each section's capacitance over its ends
(Noise Analysis of Flexing Crossbars under the Victim-Aggressor Model, section 4.2). The reference deck of every case
therefore runs a second copy of the circuit at twice the sections, and the run stops with an error naming the case
when the two peaks differ by more than the 0.5 mV ladder share of section 7.1 of the design at either site. The largest differences of run F2
are given below. The case file takes 16 sections, because 8 against 16 lay within 0.01 mV of the share.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Sections, N against 2N
     - Largest difference
     - Site
   * - 8 against 16
     - 0.49 mV (511.89 against 512.38 mV)
     - nand2_4 held high under a falling aggressor, driver output
   * - 16 against 32
     - 0.12 mV (512.38 against 512.50 mV)
     - the same
   * - 32 against 64
     - 0.03 mV (512.50 against 512.53 mV)
     - the same

2.3 Held state of the nand2_4 case
----------------------------------

The nand2_4 case is the held state and aggressor edge whose glitch error the table swap moves most. Run F2 played
all four without the fault and run F3 with it, and the errors are given below. The case is held high under a
falling aggressor.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Held state, aggressor edge
     - Error, run F2
     - Error, run F3
     - Site of the error
   * - high, fall
     - +0.5 mV
     - -126.3 mV
     - driver output
   * - low, rise
     - +0.3 mV
     - +113.0 mV
     - driver output
   * - low, fall
     - -0.3 mV
     - +92.6 mV
     - driver output
   * - high, rise
     - -1.0 mV
     - -82.7 mV
     - driver output

3. Runs
=======

The runs behind the figures of this document are listed below. Every run of ``swank cases`` fitted its models from
the tables that run F1 left in its build folder, and ran on three workers. The survey file of runs F2 and F3 is the case file with
``sections`` set to 8, 16 or 32 and the nand2_4 case added at the other three held states and edges.

.. list-table::
   :header-rows: 1
   :widths: 6 12 82

   * - Run
     - Commit
     - Command
   * - F1
     - 39a51f6
     - ``swank run --sample ci --library hd --corner tt_025C_1v80 --workers 3`` on an empty build folder
   * - F2
     - 594f175
     - ``swank cases --file SURVEY`` for each of the three survey files
   * - F3
     - 594f175
     - ``swank cases --file SURVEY`` at 16 sections, in a copy with ``tests/faults/nand2_4_table_swap.patch``
   * - F4
     - 594f175
     - ``swank cases``
   * - F5
     - 594f175
     - ``swank cases --name nand2_4_held_high``, in a copy with ``tests/faults/nand2_4_table_swap.patch``
   * - F6
     - 594f175
     - ``swank cases --name nor2_1_held_high``, in a copy with ``tests/faults/nor2_1_holding_length.patch``
   * - F7
     - 594f175
     - ``signoff run signoff/ci_hd.toml --only faults -v``
   * - F8
     - 594f175
     - ``swank cases --name nor2_1_held_high``, in copies whose nor2_1 netlist doubles the length of X0 alone and
       of X0 and X3

4. Hand calculation
===================

4.1 Model
---------

The victim is taken as one node held to its rail through a resistance R, with a capacitance C to ground that
includes the coupling. The coupling capacitance Cc ties it to an aggressor that swings Vdd in a straight ramp of
time ta. The glitch then grows until the ramp ends and peaks at

::

   V = Vdd (Cc / C) (tau / ta) (1 - exp(-ta / tau)),   tau = R C

A strong holding device (tau much less than ta) holds the glitch near Vdd Cc R / ta, so the glitch follows R. A weak
one (tau much more than ta) lets it approach the charge-sharing limit Vdd Cc / C, where R matters less. At the driver
output R is the holding resistance Rh. At the receiver input R is Rh plus half the line resistance, the mean line
resistance between the holding device and the coupling. The inputs below are common to both cases.

.. list-table::
   :header-rows: 1
   :widths: 44 22 34

   * - Input
     - Value
     - Source
   * - Coupling capacitance Cc
     - 104.5 fF
     - ladder totals
   * - Ground capacitance of the line
     - 52.1 fF
     - ladder totals
   * - Half the line resistance
     - 618.9 ohm
     - ladder totals
   * - Receiver input capacitance
     - 4.11 fF
     - inv_2 pin A in the Liberty of run F1
   * - Aggressor ramp ta
     - 20 to 80 % time at the middle of the aggressor line over 0.6
     - reference deck of run F4

The model lumps the line into one node, takes the aggressor as one ramp and holds R linear, although the holding
device leaves its linear region on glitches above about 0.2 Vdd (section 5.1 of the design). It therefore gives the
move that a fault causes, not the glitch itself.

4.2 Table swap on nand2_4
-------------------------

The held-high holding resistance of hd nand2_4 at tt_025C_1v80 is 1060.6 ohm and the held-low one 711.1 ohm
(run F1). The swap gives the held-high model the reflected pull-down table, whose slope at the rail is that of the
held-low table, so the model holds with 711.1 ohm, a third less than the cell. The output capacitance at the held rail
is 5.59 fF (``cout_high.csv`` of run F1 at 1.8 V), so C is 166.30 fF. The aggressor's 20 to 80 % time at mid-line
is 123.5 ps, so ta is 205.8 ps. The estimate is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Site
     - R, cell to model
     - tau, cell to model
     - Glitch, cell to model
   * - driver output
     - 1060.6 to 711.1 ohm
     - 176.4 to 118.3 ps
     - 667.5 to 535.8 mV, a move of -131.7 mV
   * - receiver input
     - 1679.5 to 1330.0 ohm
     - 279.3 to 221.2 ps
     - 800.3 to 736.2 mV, a move of -64.1 mV

tau and ta are of the same order here, so the glitch follows R closely, and both moves are several times the 15 mV
bound. The fault must leave the bound at both sites.

4.3 Holding length on nor2_1
----------------------------

The output of hd nor2_1 is held high through two equal pMOS in series, and their holding resistance is 8414.8 ohm
at tt_025C_1v80 (run F1). Each carries about half of it. Doubling the length of X3 doubles its channel resistance to
first order, so the stack holds with about 1.5 times 8414.8 ohm, or 12622.2 ohm. The output capacitance at the held
rail is 1.88 fF (``cout_high.csv`` of run F1 at 1.8 V), so C is 162.59 fF. The aggressor's 20 to 80 % time at
mid-line is 98.9 ps, so ta is 164.8 ps. The estimate is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Site
     - R, kit cell to fault
     - tau, kit cell to fault
     - Glitch, kit cell to fault
   * - driver output
     - 8414.8 to 12622.2 ohm
     - 1368.1 to 2052.2 ps
     - 1089.9 to 1111.7 mV, a move of +21.7 mV
   * - receiver input
     - 9033.7 to 13241.1 ohm
     - 1468.8 to 2152.8 ps
     - 1094.4 to 1113.7 mV, a move of +19.4 mV

tau is about eight times ta, so the glitch lies near the charge-sharing limit of 1156.9 mV and gains little from
the weaker stack. The reference glitch still rises by more than the bound at both sites, while the model, fitted
from the kit's cell, stays where it was. The fault must leave the bound, with less margin than the table swap. A
lumped bench with 20 fF of coupling and 20 fF of load moved the same peak by only 14.6 mV (section 7.4 of the
design), which is why both cases sit on the 1 mm ladder.

5. Figures of the runs
======================

The glitch errors of the named cases without and with each fault are given below, at both sites. Run F4 is the
clean copy and runs F5 and F6 the faulted ones. Each error is the model's glitch less the reference's.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 19 19

   * - Case and run
     - Reference, driver output
     - Model, driver output
     - Error, driver output
     - Error, receiver input
   * - ``nand2_4_held_high``, F4
     - 512.38 mV
     - 512.86 mV
     - +0.48 mV
     - +0.45 mV
   * - ``nand2_4_held_high``, F5
     - 512.38 mV
     - 386.10 mV
     - -126.28 mV
     - -68.48 mV
   * - ``nor2_1_held_high``, F4
     - 1008.64 mV
     - 1008.81 mV
     - +0.17 mV
     - +0.17 mV
   * - ``nor2_1_held_high``, F6
     - 1052.09 mV
     - 1008.81 mV
     - -43.29 mV
     - -27.50 mV

Both faults leave the bound at both sites, in the direction and of about the size that section 4 gives. The table
swap moved the model's glitch by -126.76 mV at the driver output (512.86 to 386.10 mV) against -131.7 mV by hand,
and by -68.93 mV at the receiver input (766.44 to 697.51 mV) against -64.1 mV. The holding length raised the
reference glitch by about twice the hand figure, +43.45 mV at the driver output (1008.64 to 1052.09 mV) and
+27.67 mV at the receiver input (1052.33 to 1080.00 mV). In run F8 a doubled X0 alone gave an error of -32.3 mV at
the driver output, against -43.3 mV for X3 alone and -61.2 mV for both, so X3 carries more than half of the stack's
resistance during the glitch. Its source falls below VPWR as the output dips while its bulk stays at VPWR, which
lowers its gate drive and raises its threshold. The hand figure takes the two halves as equal.

In run F7 ``signoff`` ran each fault's command in a clean copy, where both cases passed, and in a patched and rebuilt
copy, where each command exited with 1 and printed the miss line. Both fault items passed.

6. Coupling scaled by 1000
==========================

The third fault of section 7.4 of the design scales the coupling capacitance by 1000 in the wire model, and is
caught by the wire check and by the glitch error of every case. The wire model of section 6.2 of the design, its
tables over spacing and its check against the OpenRCX totals of each case are not built yet, and the named cases
above read their totals from the case file. A patch would have no wire model to act on and no wire check to fail,
so the fault comes with the wire model and stands on ``signoff/pending`` as ``swank:faults:coupling_scaled`` until
then.
