.. ----------------------------------------------------------------------
..  liberty.rst   timing groups of Jiage's corners in OpenSTA
.. ----------------------------------------------------------------------

Liberty timing groups and corner pairing
========================================

1 Arc rule
----------

Jiage writes one timing group for each side state that sensitises an input
pin, with its ``when`` and ``sdf_cond`` (for example ``when : "A0 & !A1";``
and ``sdf_cond : "A0 == 1'b1 && A1 == 1'b0";``). A pin with several side
states gets no timing group without ``when``. Of a pin's state groups to one
output, the state that is slowest at the most points of its grids is written
first and carries ``default_timing : true``, the group that a tool takes when it
cannot evaluate ``when``. A pin with one side state gets one group. Every
corner of a kit writes the same timing groups for a cell, so every table in a
Jiage library is one that characterisation ran and none is derived from
others.

The groups of sky130_fd_sc_hd__mux2i_2 and sg13g2_mux2_1 are listed below. The
sense of each S group differs between the two cells because mux2i inverts.

.. list-table::
   :header-rows: 1

   * - cell
     - related pin
     - when
     - groups
   * - sky130_fd_sc_hd__mux2i_2
     - A0, A1
     - the other data pin high or low, with S selecting the pin
     - 2 per pin, negative_unate
   * - sky130_fd_sc_hd__mux2i_2
     - S
     - ``A0 & !A1`` and ``!A0 & A1``
     - 2, positive_unate and negative_unate
   * - sg13g2_mux2_1
     - A0, A1
     - the other data pin high or low, with S selecting the pin
     - 2 per pin, positive_unate
   * - sg13g2_mux2_1
     - S
     - ``!A0 & A1`` and ``A0 & !A1``
     - 2, positive_unate and negative_unate

2 Measured reasons
------------------

The rule rests on three findings, measured with the installed OpenSTA and
the build at 5f1d730. They are quoted below as the architecture gives them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - finding
     - measured
   * - OpenSTA times every arc whose ``when`` is not false under case
       analysis, and takes the worst
     - a two-state test cell with a state arc of 0.2 ns and an arc without
       ``when`` of 0.05 ns times 0.2 ns; with the state arc alone it times
       0.2 ns with no warning
   * - a default arc built as the largest of its states' tables interpolates
       a ridge wherever the slowest state changes inside a grid cell, which
       index lines parallel to the axes follow only at great density
     - sg13g2_mux2_1 S>X's aged default arc missed the aging-shift bound by up
       to 1264 % while every state arc passed; held to that bound,
       sky130_fd_sc_hd__mux2i_2 A1's falling output grew its default index to
       1003 x 763
   * - OpenSTA pairs a cell's timing groups across corners by related pin,
       sense and the exact ``sdf_cond`` text
     - when one corner's library lacks a timing group of the link library, it
       warns (1111) and times that corner with the link library's arc, so
       fresh values appear in the aged corner

The corner-pairing test (tests/test_corner_pairing.py) runs
sta/corner_pair.tcl in OpenSTA 3.1.0 on both kits with the four libraries of tests/cases/pairing/, which
make_pairing.py writes through jiage/liberty.py from synthetic tables whose
values all differ. A path runs from input port S through Jiage's mux and the
kit's inv_1 to an output port, with an input slew of 0.21 ns and 0.0205 pF of
wire beside the inverter's pin, and again at 0.9 ns and 0.097 pF in the last
interval of every table. Every delay and slew that OpenSTA reports agrees
with bilinear interpolation by hand in the test within 2e-6 ns, at both
corners, through Jiage's cell and through the kit's inverter, and every load
is the wire's plus the inverter pin's. Two more findings came from these
runs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - finding
     - measured
   * - with ``set_case_analysis`` on A0 and A1, OpenSTA times S with that
       state's group alone
     - on sky130 with A0=1 and A1=0, the falling output takes 0.096230 ns at
       the fresh corner where the worst of both states is 0.122148 ns
   * - the slew at the output stays the largest of all its groups' slews,
       the group that case analysis disables included
     - in the same run the falling output's slew is 0.136758 ns, the other
       state's, so the kit's inverter behind it is timed from that slew

3 Reading order
---------------

OpenSTA links each instance to the first library read that holds its cell.
Each library read at a corner is then mapped onto the linked cell for that
corner. It takes over every pin, so the pin capacitance is the last library's,
and every timing group whose partner it holds. A group pairs with one of the
same related pin, sense, ``when`` and ``sdf_cond``, and sg13g2's
``(A0 * !A1)`` pairs with Jiage's ``A0 & !A1``. A group without a partner keeps
what an earlier read gave it, and a group of the read library that the linked
cell lacks is not timed.

Jiage's corner and the kit's library are therefore read at each corner in the
order Jiage, kit, Jiage, which sta/corner_pair.tcl reads with
``JIAGE_ORDER="jiage kit jiage"``. The first read links Jiage's cells to
Jiage's groups, and the last gives them Jiage's tables and pins at that
corner. The kit's library at the aged corner is its shipped library of the
aging base, so its tables are fresh ones. The three orders measured are
compared below, at the first point of section 2, by the delay from S to the
output (rise and fall) and the capacitance of pin S.

.. list-table::
   :header-rows: 1
   :widths: 14 18 34 34

   * - kit
     - order at each corner
     - fresh corner
     - aged corner
   * - sky130_fd_sc_hd
     - Jiage, kit, Jiage
     - Jiage's tables, 0.128355 and 0.122148 ns, S 0.004190 pF
     - Jiage's tables, 0.132906 and 0.130357 ns, S 0.004232 pF
   * - sky130_fd_sc_hd
     - Jiage, kit
     - Jiage's tables, S 0.006868 pF from the kit
     - Jiage's tables, S 0.006868 pF from the kit
   * - sky130_fd_sc_hd
     - kit, Jiage
     - the kit's tables, 0.386917 and 0.271604 ns
     - the kit's fresh tables, 0.386917 and 0.271604 ns
   * - sg13g2_stdcell
     - Jiage, kit, Jiage
     - Jiage's tables, 0.129940 and 0.123738 ns, S 0.004310 pF
     - Jiage's tables, 0.134538 and 0.132043 ns, S 0.004353 pF
   * - sg13g2_stdcell
     - Jiage, kit
     - the kit's S state groups, 0.369035 and 0.401606 ns, S 0.005434 pF
     - the kit's fresh S state groups, 0.369035 and 0.401606 ns
   * - sg13g2_stdcell
     - kit, Jiage
     - the kit's S group without ``when``, 0.317557 and 0.349591 ns
     - the kit's fresh S group without ``when``, 0.317557 and 0.349591 ns

With the kit's library as link library, Jiage's groups have no partner in
the linked cell and are dropped, so the aged corner is timed with the kit's
fresh arcs, as design review finding X1 states. Reading Jiage's corner first
is not enough on its own, because the kit's library read after it still takes
over the pins on both kits and, on sg13g2, the S groups, whose ``when`` and
``sdf_cond`` match Jiage's. Jiage's corners are not drop-in replacements for
the kit's library.

4 Warnings of the kit's copies
------------------------------

Each read of the kit's library maps the kit's own copy of a Jiage cell onto
Jiage's linked cell, once for min and once for max. Each mapping prints
Warning 1111 for every timing group of either cell that has no partner in the
other, and Warning 1110 for every port of either that the other lacks. In the
order of section 3 the kit's groups named there are never timed, and Jiage's
take their own tables from the last read. Reading Jiage's library again adds
no warning, since all its groups pair.

The counts of one session of the test are given below. The same counts were
measured with the other two orders of section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - kit
     - groups without a partner in one mapping
     - Warning 1111
     - Warning 1110
   * - sky130_fd_sc_hd
     - Jiage's 6 state groups and the kit's 4 groups without ``when``
     - 40 (10 x 2 x 2 reads)
     - 0
   * - sg13g2_stdcell
     - Jiage's 4 A0 and A1 state groups, the kit's A0, A1 and non_unate S
       groups without ``when``
     - 28 (7 x 2 x 2 reads)
     - 8 (VDD and VSS x 2 x 2 reads)

Jiage writes VDD and VSS as ``pg_pin`` groups, which OpenSTA makes ports of,
and the sg13g2 library has none, hence Warning 1110. sky130's Jiage fresh
library carries the kit's library name, so OpenSTA also prints Warning 1140
(library already exists) for it, as it does for every second read of a Jiage
library.

5 Kit conventions
-----------------

Neither kit's convention is followed exactly. IHP's sg13g2 libraries write a
group without ``when`` beside their state groups (S of sg13g2_mux2_1 has a
non_unate group besides its two state groups), and sky130's libraries write no
``when`` on any timing group. Jiage writes state groups only, so a tool that
pairs corners by group, OpenSTA included, must read Jiage's corners in the
order of section 3.
