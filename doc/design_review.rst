.. ----------------------------------------------------------------------
..  design_review.rst   review findings and what covers them
.. ----------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was read by three reviewers before design work started, and a second
reading of the plan raised two more cases (S1 and S2). After the first build, a
reading of the budget section raised B1 to B5, and a measurement of the aged
rise tables raised B6, whose fix one reviewer read before it landed. A third
round, after measurements of the multi-input cells against the kits' tables,
raised K1 to K3 on the sky130 netlist and V1 and V2 on left-out cells, and a
user's own profile tried as a new user would raised P1 and V3, and a probe
of the aging-shift check with a looser refinement criterion raised K5. A
reading of sky130's second aging base, the hot typical corner, raised W1 to
W5, and a reading of the state arcs that replace the arc without when raised
X1 to X5. One reviewer read the joined grids of X2 before they landed and
raised J1 to J4. Each finding is listed below
with the case that fails, its severity, the fix and the test or run that covers
it. A finding whose part is not built yet, or whose figure is not met yet,
stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The p-swap fault changes nothing on the inverters, whose only pin sits
       at p = 0.5, and on the a2bb2o output PMOS, whose stress is symmetric in p.
     - high
     - The fault lands with the mux select pins, which eol10y holds low 90 % of
       the time. Every series source is compared with the reference writer's.
     - Pending row jiage:fault:p_swap until the mux cells are built.
       tests/test_device_shift.py.
   * - R2
     - sky130 characterised on one netlist and checked on another. The plain
       SPICE gives 25 ps where the kit gives 37 ps on clkinv_8 at ss.
     - high
     - One Magic RC extraction per cell, placed at build/netlist/CORNER/CELL.sp,
       is characterised, read by the reference writer and simulated by signoff.
     - tests/test_reference.py::test_input_is_characterised_fresh_netlist,
       signoff's reference check on both sky130 fresh corners.
   * - R3
     - The budget counted 21 timing groups where about 40 tables per corner are
       needed, on grids that need added points.
     - high
     - One deck per pin, corner and chunk of points, windows fitted to each
       point, and an aged corner built alone on its twin's grid. Measured
       costs are kept in reports/budget.md, whose 2-core estimate for all
       nine cells is 52.2 minutes after the performance step of B1 to B6.
     - reports/budget.md and the pending row jiage:budget:characterisation,
       for the characterisation row still over its 25 minutes.
   * - R4
     - A disabled three-state output floats at 1.3 to 1.5 V in the stress deck,
       so the data pull-up counts as stressed.
     - high
     - The disabled output is tied through 1 kOhm to a bus low with bus_low, in
       the stress deck and in the reference labels.
     - Not built yet, pending row jiage:stress:bus_rule.
   * - R5
     - Signoff's 5 % or 2 ps bound is wider than the aging shift, so a fresh
       table renamed as aged passes it.
     - medium
     - The aging-shift check compares the library shift with direct runs at
       fixed off-grid points over each whole table, 20 % or 0.5 ps (K5).
     - jiage/verify/aging_shift.py, tests/test_aging_shift.py, and the
       planted faults of each kit.
   * - R6
     - A factor of 2 in Z's capacitance, the disable delay, pin capacitance,
       leakage or energy passes signoff's factor of 1.35.
     - medium
     - Own checks against a second method at one point (5 %, 5 %, 10 %).
     - jiage/verify/second_method.py and tests/test_second_method.py. The
       three-state part is pending as jiage:check:three_state.
   * - R7
     - With continuity only at the reference point the shift jumps at
       6.5 MV/cm by 11 % at 105 C and by a factor of 2 at 25 C.
     - medium
     - The two mechanisms are summed with one prefactor, and the range ends at
       7 MV/cm.
     - tests/test_aging.py::test_continuous_at_break, ::test_shift_by_hand on
       both sides of the break at 25 C and 105 C, ::test_out_of_range.
   * - R8
     - A device that is never stressed gets a field averaged over no vectors,
       which is NaN.
     - medium
     - D = 0 gives a shift of exactly 0 with no field computed.
     - tests/test_aging.py::test_unstressed_device and ::test_dc_device,
       tests/test_reference.py::test_unstressed_and_out_of_range.
   * - R9
     - A C-only extraction misses the kit's slow tables by 15.7 %.
     - high
     - sky130 cells are extracted with resistance as well.
     - Signoff's reference check on both sky130 fresh corners, and the C-only
       figures in doc/datasheet.rst.
   * - S1
     - An aged table and its fresh twin refined apart get different grids, so
       the library shows a shift of -3.5 ps where +1.5 ps is true.
     - high
     - The aged corner and its fresh twin are characterised as one group that
       shares one grid, the union of the points either needs. The aging-shift
       check also looks in the first and a middle slew interval.
     - tests/test_characterise.py::test_twins_share_grid and
       ::test_shift_refined_where_tables_pass, and the aging-shift check's
       refusal of differing axes (tests/test_aging_shift.py).
   * - S2
     - A disable arc has no end event, since a released Z keeps its level, so
       a pull resistor sets the delay.
     - high
     - The disable delay runs from the enable's 50 % crossing to the driver's
       output current falling to 10 % of its value before the edge, with Z held
       at its level by an ideal source. The product deck and the hand-set deck
       use this one definition.
     - Not built yet, pending row jiage:check:three_state.
   * - B1
     - With only the model and step levers, the nine cells still need about
       64 minutes of characterisation on 2 cores, because one grid carries
       every pin's points and each interval is checked along a whole line.
     - high
     - Each pin and output edge has its own grid, so a point simulates one
       input edge. Refinement checks each open grid cell at its centre, a
       part of a cell that passed is not checked again, and a cell that
       misses is split along the axis whose curvature explains the miss.
       The bound is 5 % or 2 ps less twice the measured step error.
     - tests/test_characterise.py (::test_centre_just_past_bound,
       ::test_step_error_narrows_bound, ::test_split_along_the_curved_axis,
       ::test_passed_cells_are_not_checked_again), signoff's arcs check on
       every table, and reports/budget.md with the timed 2-core run at
       effc488 (11.9 minutes) and the scratch build at ea5b12e with two
       multi-input cells per kit. Its nine-cell estimate is 52.2 minutes
       against 60 (plan 55), with characterisation at 40.6 minutes against
       its row's 25, so the pending row jiage:budget:characterisation
       stands.
   * - B2
     - The step limit of a 200th of the window misses the rule of a 20th of
       the 5 % bound (0.52 % measured).
     - high
     - The step is chosen by a committed sweep on twin decks of every built
       cell and input pin (jiage/studies/step.py), over every other kit index
       value of both axes and the middle point, against a 6400th of the
       window. Each pin gets its own rule, swept with ngspice's own
       tolerances and with a tight truncation-error test (chgtol 1e-20, trtol
       0.1 and 0.03). Of the settings that keep the rule, those within 25 %
       of the least CPU per point count as equal in cost, and the one with
       the smallest difference error is taken. The build reads the result
       from jiage/parameters/step.toml.
     - The sweep rows in jiage/parameters/step.toml and reports/budget.md,
       tests/test_characterise.py::test_step_rules,
       ::test_each_pin_deck_takes_its_own_rule and
       ::test_deck_carries_the_cells_options, tests/test_step.py (the pick
       across option sets in both orders, just inside and just past the CPU
       spread), tests/test_budget.py, signoff's arcs check.
   * - B3
     - Step noise of one table value (3.2 ps) is larger than the aging-shift
       tolerance at a 615 ps point with a 9 ps shift.
     - high
     - The aged corner and its fresh twin of a point are simulated side by
       side in one transient, so their time points match, and the step also
       holds the aged-minus-fresh difference to a quarter of the aging-shift
       tolerance. The shift criterion of refinement is 10 % or 0.25 ps.
     - tests/test_characterise.py::test_twins_of_equal_netlists_read_equal
       and ::test_twin_deck_text, the aging-shift check on every build with
       its worst ratio printed per kit, and the planted faults of each kit.
   * - B4
     - Signoff loads the kit's full models in its own decks, and its time was
       not measured on a multi-input cell.
     - medium
     - Signoff's time is measured on a scratch build that holds
       sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1
       and sg13g2_mux2_1, and each planted fault rebuilds only the cell it is
       shown on.
     - The fault entries of both signoff configurations (--cells), and
       reports/budget.md section 5: the scratch build's signoff took 6.8
       minutes on sky130 and 2.4 on IHP on 2 cores each, faults included.
   * - B5
     - The levers were measured on one deck under other load, against other
       baselines than the build's.
     - medium
     - Each lever is given before and after over a whole inverter build per
       kit, with the build at de039b7 as the baseline.
     - reports/budget.md, section 1.
   * - B6
     - At a fixed step ngspice's meas interpolates each crossing linearly, and
       the aged output and its fresh twin cross at different places between
       the shared time points, so the error does not cancel. On
       sky130_fd_sc_hd__clkinv_8 A rise at ss_100C_1v60 (0.5 pF, slews 1 to
       4 ns) the aged-minus-fresh rise_transition was off by up to 0.12 ps at
       300 steps a window, about half the refinement's 0.25 ps floor, and the
       jitter sent false misses into refinement.
     - high
     - Each product deck writes its time points, and delay and transition are
       taken with a cubic through the four points around each output crossing
       (jiage/waveform.py). The same line gave 0.009 ps at 300 steps. The
       deck's own linear meas of each interval stays beside it, and a cubic
       crossing more than two steps away from it is an error. The step sweep
       is judged against ngspice's meas at 6400 steps, and the verification
       decks keep ngspice's meas.
     - tests/test_waveform.py, tests/test_characterise.py
       ::test_crossings_against_ngspice_meas, tests/test_aging_shift.py
       ::test_direct_decks_keep_ngspice_meas, the step sweep in
       jiage/parameters/step.toml and reports/budget.md.
   * - K1
     - The models' subcircuits default to nrd = nrs = 0.14/w squares of their
       rsh, and Magic's RC extraction adds each contact and the diffusion
       again, so a2bb2o_1's single output PMOS is too weak (rise_transition
       30 % over the kit at tt).
     - high
     - The model file defines nrd and nrs as the distance from the gate to
       the middle of the contact, and the models' figure per side (258 Ohm at
       w = 1 um on pfet_01v8_hvt, 74 Ohm on nfet_01v8, measured in ngspice)
       follows the kit's contact plus diffusion resistance (228 and 77 Ohm),
       not the diffusion alone (28 and 17 Ohm). Magic's extraction holds
       both as laid out, so every device is written with nrd = nrs = 0.
     - kits/sky130_fd_sc_hd.toml, reports/kit_agreement.md section 3,
       tests/test_kit_agreement.py::test_series_rows_against_a_hand_figure
       and ::test_contacts_by_the_licon_rules.
   * - K2
     - The models carry BSIM4's sa, sb and sd and Magic writes none, which
       leaves a2bb2o_1's output PMOS 12 to 14 % weak.
     - high
     - Every device carries sa, sb and sd measured on the kit's GDS through
       any shared diffusion, with BSIM4's strip average on a notched
       diffusion, matched to Magic's device by position, model, W, L and
       nets (jiage/layout.py). An unmatched device stops the build.
     - tests/test_layout.py (hand values on tests/cases/layout/lod.gds,
       unmatched devices, garbled and missing layouts, a Magic run on
       a2bb2o_1), reports/kit_agreement.md.
   * - K3
     - No netlist meets the 10 % kit median at both sky130 corners for every
       cell, because the kit's tables show a larger ss/tt drive ratio than
       the installed models.
     - high
     - A cell whose own median, delay or slew misses at a fresh corner is
       left out of that corner and listed with its figure and cause. No
       bound is changed and no fresh corner is marked unlike the kit. The
       drive ratio is measured from the tables and the models.
     - signoff/pending, signoff's liberty and reference checks, and
       reports/kit_agreement.md sections 4 to 6.
   * - V1
     - A build that drops a cell because a check failed during the run would
       drop the inverter under every planted fault, so no fault could be
       shown.
     - high
     - Left-out cells come from signoff/pending alone (jiage/leftout.py),
       read by the build, the own checks and the reference writer alike. A
       cell named with --cells is built at every chosen corner and the run
       says so.
     - tests/test_leftout.py, tests/test_cli.py (a cell listed at one corner,
       at a fresh twin, at the aged corner alone, a whole corner, --cells,
       garbled rows), and the planted faults of both kits.
   * - V2
     - An aged cell kept without its fresh twin can be faster than the kit's
       own fresh table, so end-of-life sign-off would be more optimistic
       than fresh sign-off.
     - high
     - An aged corner holds a cell only where its fresh twin is written.
     - tests/test_leftout.py and tests/test_cli.py (a cell listed at the
       fresh twin is absent at the aged corner), and the checks' tests of the
       same case.
   * - P1
     - A profile other than eol10y wrote no aged corner and exited 0,
       because an aged corner existed only where a kit file listed it under
       that profile's name.
     - high
     - Each kit file names its aging base corner once, and each profile
       gives the aged corner BASE_NAME. A run that would write nothing, and
       a profile that cannot be read, named like a fresh corner or outside
       the model's range, stop with an error before any file is removed or
       any deck runs.
     - tests/test_user_profile.py (tests/cases/profiles/hot15y.toml built at
       the aged corner of sg13g2_inv_8, its series source against a hand
       shift from the parameter file, and every run that writes nothing),
       tests/test_cli.py.
   * - V3
     - A second profile would rewrite the shipped fresh corner on its own
       grids and leave the eol10y aged corner on axes its twin no longer
       has.
     - high
     - The fresh corners and their grids belong to the shipped profile's
       build. Another profile writes only its aged corner, on the grids the
       base corner was written with, and stops when the base holds no cell
       or was measured from another netlist.
     - tests/test_user_profile.py::test_user_profile_ages_base_corner
       (every file of the build folder byte for byte before and after) and
       the tests of a missing or changed base.
   * - K5
     - With refinement's shift criterion four times looser, sg13g2_inv_8's
       aged rise grid fell from 37 x 34 to 22 x 23 and every own check
       passed, because the aging-shift check read four points a table, all
       in the last slew or load interval.
     - high
     - The check also reads each table's four corner cells, eight cells
       picked by a Halton sequence and the eight cells where the shift
       bends most against the bound. Separate transients of the fresh and
       aged netlists left a step error of 20.6 % of the bound on the IHP
       rise_transition shift at its corner cell of largest slew and
       smallest load, so both share one transient, and the settling time
       after each edge went from 10 to 4 times delay plus transition, which
       took sky130's largest step error from 9.2 % to 1.7 % of the bound.
       A table whose shift moves by more than a tenth of the bound at 16000
       steps fails the check.
     - tests/faults/shift_criterion_loose.patch as a fault of
       signoff/sg13g2_nbti.toml, which the check fails at 4 of 80 points
       (worst 172 % of the bound, rise_transition at 1.73 ns and 0.648 pF)
       where the clean inverter's worst is 56 %, in the timed CI run at
       25c18d1. The 20.6 %, 9.2 % and 1.7 % step errors were measured by
       runs of the check on builds of b981c5f's tree as it was changed.
       Tests of an interior miss with passing edges, unequal misses in two
       tables in both orders, a step error just past a tenth, and missing
       or garbled direct results (tests/test_aging_shift.py).
   * - W1
     - The sky130 fault build (``--corners aged --cells
       sky130_fd_sc_hd__clkinv_8``) aged every base, so it also refined the
       slow pair from nothing, and a user's ``--cells`` run wrote an aged
       slow corner whose fresh twin misses the kit's table on the fast side
       (the V2 hazard).
     - high
     - A run writes a cell that signoff/pending leaves out of a corner only
       when ``--cells`` names the cell and ``--corners`` names that corner
       by its name. Where the named corner is aged and its twin leaves the
       cell out, the pair is refined together and the twin is written only
       if it is named too. The checks take the same words. The three sky130
       faults name tt_100C_1v80_eol10y in their build and their check, on
       the grids the main build wrote for its twin, as IHP's do.
     - The sky130 ``[[fault]]`` entries of signoff/sky130hd_nbti.toml.
       tests/test_cli.py: a ``--cells`` run that leaves the slow pair
       unwritten unless ``--corners`` names it, named cells that keep the
       list at corners not named, and an aged corner named alone whose twin
       is refined and not written. tests/test_leftout.py: the same rule in
       the checks' selection.
   * - W2
     - The fault lever aimed at a cost that the 26.3 minutes of planted
       faults did not contain: the scratch build behind that figure already
       aged its faults on written grids, and the time went on the whole
       aging-shift check that each fault ends in, about 240 s of CPU a run
       on sky130_fd_sc_hd__clkinv_8.
     - high
     - The check runs one deck a point, on the characterised fresh netlist
       and the reference writer's aged netlist, which no planted patch
       touches, and its decks are cached by their text like the product's,
       so a fault copy reruns only the points that its faulty shift moves.
       Each input edge has a transient of its own, run only at the points
       that a table of its output edge checks, whose step follows the
       output edge (at most a 20th of the fresh transition, and a linear
       crossing error within 0.02 ps) instead of a 4000th of the run, and
       a table whose step error passes a tenth of the bound is run again at
       half the step, twice at most.
     - reports/budget.md section 4: each fault's build and check time in the
       timed 2-core CIs at 3f0b353 and at 0a1cb10, where sky130's checks ran
       3 to 18 of 45 to 48 decks (4 to 14 s) and its signoff run took 164 s.
       Before the cache, at d91b60f, those checks took 281 to 576 s and that
       signoff run 1222 s. The step error on the scratch build's multi-input
       cells at 36b20f3 is at most 7.9 % of the bound (section 3). tests/test_aging_shift.py: a second run on an unchanged
       build runs no deck, one after a bend is put into an aged table runs
       only the points it moves, and a table whose step error passes a
       tenth is run again at half the step.
   * - W3
     - The 55-minute target ignored the spread between machines (55 minutes
       on the faster machine measured is 94 on one 1.71 times slower), and
       the grid per side state touched none of the one-state hinge grids
       that carry the characterisation cost.
     - high
     - Every build folder carries the CPU of one fixed reference deck, an
       IHP inverter chain run three times by jiage/machine.py as the first
       step of ``make library``, and the budget report names each input's
       machine by it and gives the nine-cell estimate on the developers'
       machine and 1.71 times slower. The hinge study measures the CPU a
       point of each aged grid at its twin group's setting and which grid
       lines the refinement's bound still needs on the written tables.
     - reports/budget.md sections 1 and 6, from the timed CI at 0a1cb10 and
       the scratch build at 36b20f3, and reports/hinge.md on the scratch
       build's grids at 5f1d730, one a side state. tests/test_budget.py: a
       missing or garbled machine record fails the report.
   * - W4
     - The locked limits held only the first three sky130 corners, so the
       hot typical pair could neither be added without failing signoff's
       lock check nor be held as the specification's.
     - high
     - tt_100C_1v80 and tt_100C_1v80_eol10y, with its unlike_kit reason,
       are in the locked limits file, and signoff/sky130hd_nbti.limits.toml
       is an equal copy of it.
     - signoff's lock check on every CI run.
   * - W5
     - jiage/parameters/step.toml held sky130's rule for the ss twin group
       alone, and at 1.80 V the relative shift is about a fifth smaller
       than at 1.60 V, so the step error takes a larger share of the shift
       tolerance.
     - medium
     - The step sweep runs on the twin group of every aging base and is run
       again whenever a base or a cell is added. Each rule is read per base,
       a twin group and its base take the base's rule, and a fresh corner
       that no profile ages takes the finest of its bases' rules.
     - The sweep at e9bc8e4 (jiage/parameters/step.toml):
       sky130_fd_sc_hd__clkinv_8 A at the tt_100C_1v80 twin group keeps 150
       steps a window with ngspice's own tolerances, its single error
       0.207 % and its difference error 27 % of a quarter of the aging-shift
       tolerance, against 250 steps, 0.213 % and 10 % at ss_100C_1v60.
       tests/test_characterise.py: the rule of each base, its aged corner
       and a corner that no profile ages, and a base that the sweep has not
       run, with the two bases written in both orders.
   * - X1
     - With the kit's library linked first, Jiage's aged corner is timed with
       the kit's fresh arcs and Warning 1111, because Jiage's state groups have
       no partner in the linked cell.
     - high
     - Jiage's corners are not drop-in replacements for the kit's library, and
       doc/liberty.rst gives the measured reading order. The installed OpenSTA
       3.1.0 lets the kit's library read after Jiage's take over the pins on
       both kits and, on sg13g2, the S state groups, whose conditions pair
       with Jiage's, so sta/corner_pair.tcl reads Jiage, kit, Jiage at each
       corner. The Jiage-first order of the architecture stands on
       signoff/pending until it is reviewed.
     - tests/test_corner_pairing.py: a path of Jiage's mux and the kit's
       inv_1 at a fresh and an aged corner of each kit, arrivals against a
       hand interpolation off the grid and in the last interval, case
       analysis on the data pins, the Warning 1111 and 1110 lines counted,
       and the other two orders measured.
   * - X2
     - The aging shift that OpenSTA reads where the slowest state changes was
       unchecked: sg13g2_mux2_1 S>X cell_rise at 2.196 ns and 11.4 fF is one
       state's aged table less another state's fresh table.
     - high
     - The aging-shift check also compares the largest aged state less the
       largest fresh state, each state read on its own grid, with the same
       from the direct runs, at points picked on the union of the states'
       indices. A pin that a kit file lists under shared_grids gives its
       states one grid, the union of theirs, refined again on every state's
       tables and on the largest state's shift.
     - The aging-shift check in make check, and
       tests/test_aging_shift.py: two states that trade places inside a grid
       cell in both orders, and a largest-state shift just inside and just
       past the bound. tests/test_characterise.py: the joined grid and its
       largest-state reading.
   * - X3
     - With no arc without when, the per-cell kit median had no partner for a
       kit group without when, and signoff's reference check would compare the
       kit's slowest-state tables with faster states.
     - high
     - A kit group without when is compared with the largest of the state
       arcs that stand for it at each kit index point, each read by bilinear
       interpolation.
     - tests/test_datasheet.py and doc/datasheet.rst from the build.
   * - X4
     - ABC times a pin by its first timing group, so a 300 ps state was timed
       at 36.7 ps.
     - medium
     - The state that is slowest at the most points of its grids is written
       first and carries default_timing.
     - tests/test_liberty.py and tests/test_characterise.py for the order and
       the choice. The mapping check that compares ABC's delay with that arc
       is part of the step of timed paths, SDF and mapping
       (jiage:check:mapping on signoff/pending).
   * - X5
     - OpenSTA's write_sdf writes only COND entries for state arcs, and an
       entry annotates only a path with a matching condition, so IHP's
       unconditional mux paths would be left unannotated.
     - medium
     - The readers check annotates the kit's Verilog models with each written
       SDF and the project writes the entries those paths need.
     - Part of the step of timed paths, SDF and mapping
       (jiage:format:spef_sdf on signoff/pending).
   * - J1
     - On a joined grid a part of a passed cell was taken as passed, and the
       check read sg13g2_mux2_1 S>X's largest state at 1.963 ns and 31.2 fF at
       148 % of the refinement's bound (74 % of the check's), a point that the
       refinement never read.
     - high
     - On a joined grid only a cell that passed itself has passed.
     - tests/test_characterise.py::test_joint_grid_checks_each_part_of_a_passed_cell,
       and the aging-shift check in make check.
   * - J2
     - A joined grid whose check points were all run already wanted no point,
       and the run ended with it unrefined when no other grid wanted one.
     - medium
     - The run ends only when no grid wants a point and every grid is refined.
     - tests/test_characterise.py::test_joined_grid_wanting_no_point_is_refined.
   * - J3
     - The largest state's shift is one state's error less another's, which
       does not scale with the profile's shift, and another profile's aged
       corner is written on the same grids: in a worked model 27 of 277
       joined grids that passed at their own shifts failed with them doubled.
     - medium
     - A joined grid also holds the largest state's shift with every state's
       shift halved and doubled. A user's corner is checked with
       ``python3 -m jiage.verify.aging_shift --profile FILE``.
     - tests/test_characterise.py::test_joint_grid_reads_the_largest_state_as_opensta_does.
   * - J4
     - The joined grids' runs were not in the budget: 120 more decks and
       816 s of ngspice CPU on the mux twin pair in the reviewer's reading.
     - medium
     - The budget report is written from a timed 2-core CI with the joined
       grids built.
     - reports/budget.md.
   * - M1
     - Yosys abc -liberty maps no cell with any written Liberty.
     - medium
     - None yet.
     - jiage:check:mapping on signoff/pending.
