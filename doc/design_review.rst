Design review
=============

Each row is a case that fails the design, how bad it is, what was done about
it, and the test or run that covers it. A row whose part is not built yet says
which part it waits for, and stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The middle VPWR rail, with li1 under it, blocks every routing layer
       between the halves, so a net with a terminal in each half cannot be
       routed.
     - high
     - li1 under VPWR only as pads below its mcons; li1 crosses in the
       channels on x = 0.23 + 0.46 k; gate strips run through both PMOS bands
       under the rail. The outermost channels are closed as well, because a
       kit neighbour's VPWR li1 runs to the shared edge (it failed li.3 in drc
       and abutment before).
     - ``router::tests::halves_meet_through_a_channel``; osa_fa_mirror_1 in
       drc, abutment and lvs of the sign-off run
   * - 2
     - A pass device followed by a plain inverter cannot restore a weak level
       at 0.5 V, so plain CPL and GDI cells fail at ss, -40 C.
     - high
     - Open: waits for the pass-transistor cells, each proven by a weak-level
       bench at tt, ss, sf and fs, -40 C, before its layout.
     - waits for the cells; ``plan:bench:weak_level`` in the pending list
   * - 3
     - One failed kit measure voids the whole compare bench.
     - high
     - The kit's fa_1 is in a bench of its own (``benches/kit.sp``) with its
       own edge spacing. Every measure of an adder is in its bench's
       may_fail, and a figure is printed only when every measure behind it
       was made and its output settled before the edge.
     - ``tests/compare_miss.sh``: a compare run at ss beside a stand-in
       adder whose COUT never moves keeps the mirror's four figures within
       0.1%, and the same run without the stand-in's may_fail is voided
   * - 4
     - The kit's inverters take microseconds at 0.5 V and cannot drive or
       load the benches.
     - high
     - The benches drive and load with their own minimum inverters
       (nfet_01v8_lvt 0.42 um, pfet_01v8 1.26 um). CIN reaches the mirror's
       pin with a 20% to 80% slew of 101 ns at tt.
     - ``tests/compare_slew.sh``: the bench's input slew against C x 0.3 V
       over the driver pfet's mean current (ratio 1.03)
   * - 5
     - A vmin figure taken with a fixed window measures speed, and a chain
       that fails at the top step gives no figure.
     - high
     - ``benches/vmin.sp`` prints ``T_clk_mv`` (within half_period_ns) and
       ``T_mv`` (within settle_window_ns), stops at the first failing step,
       and prints ``T_fails_at_top = 1`` when 800 mV fails. The window is
       counted from CIN0's own crossing, not from the source edge.
     - ``tests/vmin_rule.sh`` on stand-in chains (fails at the top, in the
       middle, in a gap with passing steps below it, at the band's edges,
       and too slow for the clock only); ``tests/vmin_second.sh``: the
       extracted chain settles at ``mirror_mv`` (175 mV at tt) and fails
       25 mV below
   * - 6
     - ngspice's default gmin leaks more than the devices at ss, -40 C.
     - medium
     - gmin = 1e-18 is in the locked simulator settings that every sign-off
       simulation uses, and ``osa char`` reads the same line into its decks.
     - sign-off logic runs; ``tests/char_hand.sh`` holds the ss, -40 C
       leakage of one state of osa_fa_mirror_1 to a hand sum of device off
       currents
   * - 7
     - OpenROAD's resizer swaps one adder topology for another.
     - high
     - Each cell has its own ``cell_footprint`` in the Liberty (its name).
       The block marks every osa instance dont_touch before floorplan, lists
       every osa cell in DONT_USE_CELLS and skips timing repair.
     - ``tests/block_odb.sh``: every osa instance's master matches its name
       prefix, on the block and on planted copies; the routed check of the
       sign-off run
   * - 8
     - Magic regrows implants, so the .mag and GDS views never agree by XOR.
     - medium
     - nsdm, psdm, lvtn, npc and areaid.standardc go into the .mag as mask
       hints; the texts are one a pin shape, at its centre, as Magic writes
       them back.
     - ``tests/views.sh`` in ``make test``: every layer of osa_fa_mirror_1
       agrees
   * - 9
     - Internal met1 can cover the only access point of a pin.
     - medium
     - Each pin holds two track points, and met1 is closed to every net
       within 0.14 um of an L1M1 pad on each of them before routing.
     - lef check of the sign-off run; ``tests/lef_access.sh``: an access
       point on every pin in R0 and MX, and a made-up LEF whose pin is
       covered fails
   * - 10
     - The COUT via fault has nothing to act on when COUT has no mcon.
     - medium
     - The planted patch drops one COUT mcon in the first cell that has one,
       and ``osa cells`` fails when it dropped none. ``osa cells`` prints the
       COUT mcon count of each cell (4 in osa_fa_mirror_1).
     - the ``router_cout_via`` fault (caught by lvs);
       ``cout_mcons_are_counted``

Second review of the plan
-------------------------

These rows continue the numbering of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 11
     - Input-pin energy and leakage are not counted, which favours styles
       whose carry node is charged through an input pin (a transmission-gate
       multiplexer fed by CIN) over the mirror adder.
     - medium
     - The compare and kit benches feed each adder's input drivers from its
       measured supply and subtract the energy of the same drivers unloaded.
       Leakage is read from the currents that return to ground through the
       adder's VGND, VNB and low input pins, which counts a leak from one
       input pin to another (found-while-building row 9).
     - ``tests/compare_energy.sh`` (the hand sum counts the input pins);
       the tg adder's hand sum with its CIN driver waits for osa_fa_tg_1
   * - 12
     - osa_xor2_gdi_1, osa_xnor2_tg_1 and osa_maj3_gdi_1 have no restoring
       output, so their Liberty delays omit the load that the upstream driver
       sees through a channel.
     - medium
     - Not built yet. Each of these cells is to end in a restoring inverter or
       buffer, and no cell may have a channel path from an input pin to an
       output pin.
     - waits for the cells; ``plan:cells:restoring_outputs`` in the pending
       list
   * - 13
     - osa_fa_mirror_1 drew lvtn to its side edges, up to y = 1.00 um, while
       every hd kit cell draws hvtp to its side edges from y = 1.25 um. Beside
       a kit cell the two were 0.25 um apart against the 0.38 um of lvtn.9:
       4 errors in signoff's drc placement between taps and 104 in its
       abutment array at commit cd71717, both of which signoff passed,
       because neither of its decks checks the rule.
     - high
     - lvtn ends 0.29 um inside both side edges, which keeps 0.383 um to a
       kit neighbour's hvtp at the corner, and lvt gates sit at least
       0.47 um from a side edge. ``drc/lvtn9.drc`` checks lvtn.9 and nothing
       else, and ``make lvtn9`` runs it in CI on signoff's drc and abutment
       placements, where it now finds no error. It stands in under the
       ``tool:`` row ``own:drc:lvtn9`` until signoff checks the rule. The
       check also runs on the routed block, where it finds no error.
     - ``tests/lvtn9.sh`` in ``make test`` (pairs 0.375 and 0.380 um apart
       on three sides and at a corner, an overlap, missing and garbled
       inputs, and the mirror beside taps with and without the planted
       ``lvtn_to_edge`` patch, which gives 4 errors);
       ``template::tests::lvtn_keeps_lvtn9_from_kit_hvtp_at_a_side_edge``;
       ``make lvtn9`` in CI, on the routed block too
   * - 14
     - A GDI adder whose carry multiplexers pass the carry through one
       device into a plain inverter cannot restore a weak 1 within a half
       period at 0.5 V (66 us at tt, 56 ms at ss, -40 C), so its chain and
       the logic check fail at ss.
     - high
     - Not built yet. The GDI cells are to be full-swing, with a device that
       drives each node a GDI device can leave weak to its rail, and a weak 0
       is to be avoided by the form rather than restored.
     - waits for osa_fa_gdi_1 and its weak-level bench;
       ``plan:bench:weak_level`` in the pending list
   * - 15
     - A re-size sweep that steps finger counts with ``alterparam`` and
       ``reset`` leaves every set at the same delay on ngspice 45, so it
       would rank identical sets.
     - medium
     - Not built yet. Sets are to be stepped by altering each device's
       multiplier, with a test that two sets give different delays.
     - waits for the re-size; ``plan:study:resize`` in the pending list
   * - 16
     - A ratio of two delays moves by only about 11% when a logical effort
       is doubled, so it cannot catch that error in the effort sums.
     - medium
     - Not built yet. The sums are to be held to the sweep by a quotient of
       delay differences, in which the parasitic delay and the time unit
       cancel.
     - waits for the re-size; ``plan:study:resize`` in the pending list
   * - 17
     - Eight minimum load inverters on the adder's supply leak about 43 pA at
       tt, the order of an adder's own leakage, and add short-circuit energy
       that grows with the adder's output slew.
     - medium
     - The load inverters of the compare and kit benches sit on a supply of
       their own, while the adder still pays for charging their gates.
     - ``tests/compare_leakage.sh``: the bench's mean leakage agrees with the
       Liberty's, from ideal sources and no loads, within 0.03% at both
       corners

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A poly contact 0.21 um from PMOS diffusion breaks licon.9 with
       psdm.5a, which need 0.235 um.
     - high
     - The PMOS diffusion runs from 1.51 to 2.56 um, so the contact row at
       1.19 um keeps 0.235 um.
     - drc of the sign-off run
   * - 2
     - lvtn drawn to the top and bottom edges meets the band of an osa cell
       stacked on the same VGND rail. At some site offsets the two touch only
       at a corner or over 0.08 um (lvtn.1a and lvtn.2 in abutment).
     - high
     - lvtn stays 0.19 um inside the top and bottom edges, which moves the
       NMOS diffusion to 0.37 um. That closed the li1 row in the gap, and the
       mirror adder routed again once its sum stage took its COUTB contact
       in the empty lower NMOS band.
     - abutment of the sign-off run; ``template::tests``
   * - 3
     - Two mcons of one net, on different paths of its tree, came within
       0.19 um (ct.2), which the router's own check refused.
     - medium
     - Each cut of a net closes the nodes within ct.2 to the net's later
       paths.
     - the router's final spacing check in every build
   * - 4
     - Two contacts of one poly bar got separate li1 pads 0.13 um apart.
     - medium
     - A bar gets one li1 pad over all its contacts.
     - drc of the sign-off run
   * - 5
     - The met1 spacing fault is not caught: drc items of the nine undrawn
       cells are errors, so signoff cannot count osa_fa_mirror_1's new
       per-rule items as having passed before.
     - low
     - Open, with a stand-in: the planted build does break m1.2, and
       ``tests/faults/met1_spacing.sh`` plants the patch in a copy and finds
       24 met1 pairs under 0.14 um, against none in the clean build.
       signoff should catch it once every cell is drawn.
     - ``tests/faults/met1_spacing.sh`` in ``make test``;
       ``osa:faults:router_met1_spacing`` in the pending list
   * - 6
     - A supply current read at the end of a transient window carries the
       integration's noise, up to 1 nA at tt. Subtracted as leakage over a
       window of microseconds it swamped the internal energy, whose table
       entries for one arc ranged from -1.1 to 1.8 fJ.
     - medium
     - The leakage subtracted from an edge's energy is that of the operating
       point of the state after the edge. The tables are now smooth to a few
       percent.
     - ``tests/char_hand.sh``: the internal energy of one arc against C V^2
       from the extracted capacitances
   * - 7
     - At ss, -40 C the VPB branch current is at the linear solver's
       roundoff. For osa_fa_mirror_1 with all inputs high, signoff's own
       leakage deck, run again with abstol 1e-18 and no node sets, gives VPB
       -0.82 fA with KLU and +1.0 fA with Sparse, while VGND agrees to 0.4%,
       so a leakage that adds every source's power is off by up to a factor
       of 5.
     - medium
     - ``osa char`` takes leakage from the currents that return through
       VGND, VNB and the inputs held low, which equals the power of all
       sources by Kirchhoff's current law. signoff's arcs check adds every
       source and fails that state by a factor of 1.57, which stands as a
       'tool:' row.
     - ``tests/char_hand.sh``: the leakage of one state at ss, -40 C against
       a hand sum of device off currents;
       ``osa:arcs:osa_fa_mirror_1/ss_n40C_0v50/leakage/A&B&CIN`` in the
       pending list
   * - 8
     - A measure taken exactly at a run's stop time can fall beyond the last
       time point (``find(AT) : out of interval``), which stopped both
       sessions.
     - low
     - The end measures are taken one time step before the stop time.
     - every ``osa char`` session in CI
   * - 9
     - Leakage taken as the adder's supply current less that of its unloaded
       drivers is 1 fA between two 30 fA currents at ss, -40 C, and came out
       at -0.13 fW in one state of osa_fa_mirror_1.
     - medium
     - The benches read leakage from the currents that return to ground
       through the adder's VGND, VNB and low input pins, as ``osa char``
       does. At tt both ways agree within 0.01%.
     - ``tests/compare_leakage.sh``
   * - 10
     - At ss, -40 C, ngspice finds no operating point of the kit's fa_1 with
       gmin = 1e-18 S in the states 011, 101 and 110, and its transient
       fallback leaves S and COUT near 0.33 V with a leakage 7 decades too
       high.
     - medium
     - A state counts only when S and COUT sit within 10% of their rails at
       its operating point, so the kit's leakage is not printed at ss. A
       fresh reviewer found that the cell converges at gmin = 1e-16 and
       proposed extrapolating from 1e-16 and 1e-15 to 1e-18. That was not
       done, because gmin is locked for every simulation and an extrapolated
       figure would be another measure. Fixed since by re-check row 19: each
       state is reached by a long transient.
     - ``tests/kit_leakage.sh``
   * - 11
     - Trapezoidal steps of a two-hundredth of the window rang by up to 43 mV
       on settled outputs in the functional vmin sweep.
     - medium
     - The vmin and kit decks integrate with Gear.
     - ``tests/vmin_second.sh``; the vmin runs of the sign-off
   * - 12
     - pdngen of OpenROAD 26Q2 takes followpin rails from every row, and an
       osa_dbl row in MX put VDD on rails where the hd rows have VGND, which
       shorted the kit cells in those rows.
     - high
     - ``block/rows_hide.tcl`` sets the osa_dbl rows aside before pdngen and
       ``block/rows_restore.tcl`` puts them back, so the followpins come from
       the hd rows alone.
     - the routed check of the sign-off run (lvs and drc of the block)
   * - 13
     - global_connect skips a dont_touch instance (ODB-0383), which left the
       osa cells' supply pins unconnected in the block.
     - high
     - ``block/dont_touch.tcl`` connects the osa supply pins to VDD and VSS
       before it marks the instances.
     - the routed check of the sign-off run (lvs of the block)
   * - 14
     - The vmin window counted from the CIN source's edge included the delay
       of the bench's own CIN0 driver.
     - medium
     - The source's edges are two windows apart, and each chain is checked
       one window after its own CIN0 crosses half the supply. Below 250 mV
       at tt the driver alone takes longer than the clock window, so no chain
       can show a clock figure under 250 mV there.
     - ``tests/vmin_rule.sh``; its case of a chain that works at every step
       is a listed miss (``plan:test:vmin_clock_floor``)
   * - 15
     - A delay could be taken from the late response to an earlier edge: an
       output still moving when its edge comes crosses 50% before the next
       edge and reads as fast (found by the bench review below).
     - medium
     - A delay counts only when its output sat within 10% of its old rail
       when the edge came.
     - the compare and kit runs of the sign-off; ``tests/compare_miss.sh``
   * - 16
     - ``osa tables --out /dev/stdout``, run as root, wrote its temporary file
       and renamed it over the device link, which replaced /dev/stdout with a
       plain file.
     - low
     - ``osa tables`` replaces only a plain file or a path that does not exist
       yet, and refuses a device, a link or a folder by name.
     - ``study::results::tests::only_plain_files_are_replaced``

Review of the amendments
------------------------

The routing grid of 0.23 by 0.17 um, the negotiated rounds, the lvtn inset,
the closed outermost channels and the outer contact row were given to a fresh
reviewer with the requirements and the plan, and without the code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A met1 stretch that goes two columns out, one row up and back has
       made enough steps for a via down, which then lands 0.17 um from its
       own via up (ct.2 needs 0.19).
     - high
     - A via down is also measured against the via up of its own stretch,
       found by walking the path back. Before this the router's final check
       would have stopped the build.
     - ``a_path_that_turns_back_keeps_ct2_from_its_via_up``
   * - 2
     - Gate contacts on neighbouring strips in one row break poly.2, li.3
       and, in the outer row, npc spacing.
     - high
     - Already refused by the stick check unless both are one net in one
       poly bar; outer contacts within four slots share one npc piece. No
       drawn cell has neighbouring outer contacts yet.
     - ``neighbouring_contacts_are_refused``
   * - 3
     - A VPWR pad under the rail sits next to a PMOS licon of another net in
       the same column of the other half.
     - medium
     - Already held: PMOS licons stop at 2.385 um, so their li1 ends 0.17 um
       below the pad (and above it in the upper half).
     - drc of the sign-off run
   * - 4
     - The met1 spacing fault might change no shape, and a negative distance
       might accept overlaps.
     - medium
     - Overlap and abutment are refused whatever the distance. In the
       sign-off run of commit 3b61b15 the planted build broke m1.2 in 24
       places (KLayout) and 151 (Magic); a fault that changed nothing would
       show as not caught.
     - ``router_met1_spacing`` fault
   * - 5
     - li1 on a grid column at the cell edge would reach outside the cell.
     - low
     - Already held: the outermost columns are never routing nodes.
     - ``router`` tests; drc and abutment of the sign-off run
   * - 6
     - A clash left after the last round, and ties between equally near
       groups, need a defined outcome.
     - low
     - Already held: the build stops naming the cell and the colliding nets,
       and ties are broken by group and insertion order.
     - ``walled_in_net_fails_by_name``,
       ``equal_costs_route_the_same_way_every_time``

Review of the bench amendments
------------------------------

The leakage from ground returns, the operating-point check, the vmin window,
the kit's edge spacing and the block's pdngen and dont_touch scripts were
given to a fresh reviewer with the requirements and the plan, and without the
code. It showed no fault in the leakage from ground returns, which agreed
with the supply side within 0.1% at an operating point, or in the block's
scripts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - fa_1 at ss, -40 C has no operating point at gmin = 1e-18 in four
       states, so its leakage is never printed although the cell works.
     - high
     - Fixed: re-check row 19.
     - ``tests/kit_leakage.sh``
   * - 2
     - Eight slow inverters whose delay exceeds the edge spacing: each edge's
       measure found the late response to the edge before, 1.36 us against a
       true 4.3 us.
     - medium
     - Fixed: found-while-building row 15.
     - the compare and kit runs of the sign-off
   * - 3
     - A chain that never fails has no step above its first failure.
     - low
     - Already held: the bench reports 150 mV, which the guide and the deck
       now say.
     - ``tests/vmin_rule.sh`` (the chain that works at every step)
   * - 4
     - The libs.ref netlist of fa_1 has no junction areas, so ngspice gives
       every junction a fixed leak and the kit's energy would double at a
       100 ms spacing.
     - low
     - Already held: signoff runs the kit bench on the fa_1 netlist that it
       extracts from the kit's layout.
     - the kit runs of the sign-off

Re-check of the published figures
---------------------------------

An independent deck re-simulated the extracted osa_fa_mirror_1 at points off
the table grid of each corner, and the kit's fa_1 was run at ss, -40 C with
operating points seeded by long transients. Delays, internal energies and pin
capacitance agreed with the Liberty within 3%. These rows continue the
numbering of the found-while-building rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 17
     - A transition table held the slew of the side state with the longest
       delay, and that state can have the sharper edge: CIN to COUT rising at
       tt, 36.8 ns and 2.83 fF, gave 40.7 ns in the Liberty against 47.1 ns
       for A = 0 and B = 1 (1.157 times; 1.254 at ss). At ss the two states'
       delays cross between 6 and 7 fF, so the table mixed the states.
     - medium
     - Each delay entry is the greatest delay over the side states that its
       arc allows, and each transition entry the greatest transition over the
       same states, chosen on its own. The Liberty header says so.
     - ``char::cell_model::tests::the_greatest_delay_and_transition_in_either_order``;
       ``tests/char_second.sh`` at the middle slew and the second load of
       each corner (the middle point until the mirror was redrawn, after
       which one state has both the greater delay and the greater transition
       there at ss), which finds the old rule 19% (tt) and 27% (ss) low when
       ``tests/faults/char_transition_by_delay.patch`` is planted in a copy
   * - 18
     - Neither the Liberty nor the guide named the model file. The kit's
       libs.tech/ngspice file gives ss, -40 C delays at 0.5 V 2.5 to 26 times
       those of libs.tech/combined, which ``osa char`` and signoff load.
     - low
     - The Liberty header and the guide's Characterisation section name
       ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` and the
       corner's section.
     - ``char::liberty::tests::the_header_names_the_model_file_and_section``
   * - 19
     - The kit's fa_1 had no leakage figure at ss, -40 C: ngspice found no
       operating point in three input states, and its own transient fallback
       left S and COUT near 0.33 V. With the chain switched off a plain op
       reached the rails in more states, but ngspice's fallback can leave the
       outputs on their rails while inner nodes still move, and an op seeded
       with .nodeset from a long transient did not converge in states 011
       and 101.
     - medium
     - Every state is reached by a Gear transient of 1000 settle windows
       from state 000 (100 s at ss). Its figure is the mean over the last
       tenth, and it counts when S and COUT are within 10% of their rails,
       that mean differs by under 3% from the tenth before, the run reached
       its end and both means are positive. meas reports a window past the
       end of the run as 0 without an error, which the last two conditions
       catch. The bench prints the supply-side figure beside it.
     - ``tests/kit_leakage.sh``: state 010 against an op seeded by a
       transient and state 011 against a transient, in decks of their own, a
       stand-in with COUT between the rails, and mean windows past the end of
       the run, neither of which prints a figure
   * - 20
     - The load axis was 1 to 16 fF at both corners, below the mirror
       adder's own CIN capacitance (10.7 fF), so a COUT driving the next
       CIN in a ripple chain fell outside the table.
     - medium
     - Loads are 1/16 to 1 times a largest load chosen per corner from a
       second estimate at 16 fF: the least load at which an output's slew,
       on its own line through the two estimates, reaches the largest slew
       index, at most 100 fF (19.9 fF at tt and 18.7 fF at ss for the mirror
       adder, set by S). A fresh reviewer showed that one line through the
       mean of both outputs let S pass 6.6 times the own slew at the largest
       load.
     - ``char::cell_model::tests::a_load_index_just_past_the_corner_is_refused``
       and ``a_run_off_its_load_index_is_refused``; the arcs check of the
       sign-off

Review of the characterisation amendments
-----------------------------------------

The load axis from a second estimate, the transition rule and the kit's
leakage from long transients were given to a fresh reviewer with the
requirements and the plan. It rebuilt all 36 tables of each corner from the
session logs and found every entry equal to the greatest value over its side
states. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - At ss the kit's supply-side figure read 11 times the ground return.
       A source at 0.5 V reads about 1e-16 A of rounding (5.55e-17 A at the
       start of a run); with every source lowered by 0.5 V the supply side
       agreed with the ground return within 2%.
     - medium
     - The guide states the balance that was seen and why. ``leak_pw`` stays
       the ground return.
     - ``tests/kit_leakage.sh``: the supply side of state 011 with its
       sources at 0 V against the ground return, within 10%
   * - 2
     - The 3% settle check compared two single points, and a settled state
       jitters by up to 39% from point to point at ss (state 000).
     - medium
     - The figure and the check use the means over the last two tenths of
       the run, which agree within 1% in every state.
     - the kit runs of the sign-off
   * - 3
     - The 5% comparison of state 010 sat inside the spread of the bench's
       figures (0.97 to 1.06 of a converged op across deck variants), and
       state 010 is one where a plain op converges.
     - low
     - The comparison allows 10%, because the bench's figures depend on the
       session's earlier analyses by up to 6.4% against a 10,000 s
       transient; state 011, where a seeded op fails, is compared with a
       transient of its own.
     - ``tests/kit_leakage.sh``
   * - 4
     - One line through the mean slew of both outputs set the largest load,
       so S reached 342 ns at tt at the largest load, 6.6 times the own slew.
     - low
     - Each output has its own line, and the least of their loads is the
       largest load (re-check row 20).
     - ``char::deck::tests::the_estimate_runs_at_two_loads_and_scales_the_load_axis``

Set-up and bench runs
---------------------

These rows continue the numbering of the re-check rows. They were found by
following the README on a fresh clone with an empty HOME at commit 95389eb,
and in the clean-clone run of ``.ci/run`` at that commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 21
     - The README's set-up, ``make char`` then ``make signoff``, ended in
       SIGNOFF FAIL on a fresh clone (``routed: there is no file
       build/block/6_final.odb``), because the ``signoff`` target depended on
       the cells alone, and the tables needed a third command.
     - high
     - ``make study`` builds the cells, extracts, runs ``osa char`` beside
       the block flow, the whole sign-off and ``osa tables``, and ends with
       the tables' path and the verdict. ``signoff`` depends on the views,
       the fresh Liberty and Verilog and the routed block, and every step is
       a file target. The README's set-up is ``make study`` and ``make
       test``, which ``.ci/run`` calls.
     - ``tests/makefile_order.sh`` (the dry runs of ``make signoff`` and
       ``make study`` on a copy of the tracked files, and the planted
       ``tests/faults/signoff_cells_only.patch``); ``tests/study_fail.sh``;
       the clean-clone run of ``.ci/run``
   * - 22
     - Each bench was simulated two to six times in one CI: five compare
       tests, ``vmin_second.sh`` and ``kit_leakage.sh`` ran ``signoff sim``
       on their own before the sign-off ran every bench again, and every
       adder that joins the compare bench multiplies that time.
     - medium
     - The tests read the bench runs that the sign-off of ``make study``
       kept, name the run they read, and refuse one that is missing,
       garbled, unfinished or older than the netlists, the bench's files or
       the configuration. Only ``compare_miss.sh`` and ``vmin_rule.sh``,
       which change the deck or the cell, run their own. ``make test`` runs
       its scripts four at a time.
     - ``tests/signoff_runs.sh``; ``make test`` before and after in
       ``doc/signoff_runs.rst``
   * - 23
     - The vmin bench ran one transient of the whole deck for every supply
       step of every chain, so its time grew with the square of the number
       of chains (4.9 min at tt for one chain at 95389eb), and the six
       chains of the specification would have run far past the 60 minutes
       of CI.
     - high
     - The vmin bench is a command bench: ``benches/vmin.py`` runs
       ``benches/vmin_chain.sp`` once for each chain, one ngspice process a
       chain, all at once, and fails naming the chain when a process stops
       on an error or prints no figure. The figure names are unchanged.
     - ``tests/vmin_rule.sh`` (a broken chain beside a working one, the
       planted ``tests/faults/vmin_no_figure.patch``);
       ``runtime/vmin_chains.sh``, one chain against six, in
       ``doc/signoff_runs.rst``

   * - 24
     - With the test scripts side by side, the three planted builds
       (``char_second.sh``, ``met1_spacing.sh`` and ``lvtn9.sh``) shared
       ``target/fault``. cargo took a copy that was patched before another
       copy's build ended as already built, so in the clean-clone run at
       commit d453279 the met1 spacing and lvtn faults ran on another copy's
       binary and were not seen.
     - high
     - Each planted build holds a lock on ``target/fault``, cleans the
       crate's own output, builds and takes its binary before it lets go.
     - the three scripts side by side in ``make test``, from an empty
       ``target/fault`` and in the clean-clone run of ``.ci/run``

Review of the study command and the vmin bench
----------------------------------------------

``make study``, the tests that read the sign-off's bench runs and the vmin
command bench were given to a fresh reviewer with the requirements and the
plan, and without the code. It worked the cases from the help of signoff and
ran nothing. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A test that simulates its own bench through ``signoff sim`` would
       overwrite the sign-off's runs that the other tests read.
     - high
     - None needed: ``signoff sim`` writes to
       ``build/signoff/NAME.sim.BENCH`` (``osa.sim.vmin`` was seen), never
       to ``build/signoff/osa``. ``compare_miss.sh`` runs a configuration of
       its own, and ``vmin_rule.sh`` calls the bench script itself.
     - ``make test``
   * - 2
     - A run older than an edited deck, script or configuration, or one
       that was cut short, would be read because it is newer than the
       netlist.
     - high
     - The reader also refuses a run older than the bench's files,
       ``signoff/osa.toml`` or ``signoff/osa.limits.toml``, one whose
       ``report.json`` is missing or older than its log, and one that ran on
       another netlist than ``build/extracted``.
     - ``tests/signoff_runs.sh``
   * - 3
     - Six chains at 4.9 and 2.9 min each take about 47 CPU-minutes on top
       of the characteriser, near the plan's 110 CPU-minutes.
     - high
     - Measured with ``runtime/vmin_chains.sh`` (``doc/signoff_runs.rst``);
       ``.ci/run`` prints each step's CPU time. The budget is judged when
       the other adders are drawn.
     - ``runtime/vmin_chains.sh``; the clean-clone run of ``.ci/run``
   * - 4
     - A ``cell`` list that names an adder not drawn yet voids the whole
       bench, the mirror's figures with it.
     - high
     - Seen with ``signoff sim``: a list with osa_fa_tg_1 voided every row.
       The list names the drawn adders only, and each pending vmin row says
       that its chain and cell join when the cell exists.
     - the vmin runs of the sign-off
   * - 5
     - Six processes writing to one output interleave their lines and share
       one raw file.
     - medium
     - Each chain has its own folder, deck, log and start-up file, and the
       figures are printed in the order of the chains after every process
       has ended.
     - ``tests/vmin_rule.sh`` (two chains, one broken)
   * - 6
     - A chain that misses the clock at 800 mV but settles in the long
       window, or one that works down to 150 mV, must still print its
       figures.
     - medium
     - Already held: each sweep stops on its own failure, and a sweep with
       no failure reports 150 mV.
     - ``tests/vmin_rule.sh`` (``slow`` and ``whole``)
   * - 7
     - One recipe for many files, without grouped targets, runs once per
       file under ``-j``, and a prerequisite that is always remade would
       re-extract during ``make test`` and void every run.
     - medium
     - The views, netlists, Liberty, Verilog and routed block are grouped
       targets (``&:``), and no file target depends on a phony one. A
       re-extraction would make the runs stale, and the reader refuses them.
     - ``tests/signoff_runs.sh``; ``make test`` after ``make study``
       rebuilt nothing in the clean-clone run
   * - 8
     - Under ``make -n``, a recipe line that holds ``$(MAKE)`` runs, so a
       flow called through it would start.
     - medium
     - The block flow is called as ``$(FLOW_MAKE)``, not ``$(MAKE)``, and
       ``make study``'s only recursive line builds nothing under ``-n``.
     - ``tests/makefile_order.sh`` (no build or target folder after the dry
       runs)
   * - 9
     - ``osa char`` rewriting the Liberty while the block flow reads it.
     - medium
     - None needed: ``osa char`` writes ``build/lib``, and the block reads
       the committed ``lib/``. ``make signoff`` depends on the fresh
       Liberty for the rebuilt check.
     - ``tests/makefile_order.sh``
   * - 10
     - A failed sign-off would stop ``make study`` before the tables and
       the verdict.
     - low
     - The tables are written after a failed sign-off, its verdict is the
       last line, and its status is kept. Tables that cannot be written fail
       ``make study``.
     - ``tests/study_fail.sh``
   * - 11
     - ``make test`` on a fresh clone reaches files that only ``make study``
       writes.
     - low
     - ``make test`` builds the netlists and the routed block it needs, and
       every reader of a sign-off run names ``make study`` when the run is
       missing.
     - ``tests/signoff_runs.sh``

Study code and the router's final check
---------------------------------------

These rows continue the numbering of the set-up rows. They come from a seeded
draw of ten single-operator mutations in ``src/layout/router.rs`` and
``src/layout/grid.rs`` at commit 95389eb, each run through ``make test`` and
the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 25
     - The router's final spacing check with no case in its first position:
       with ``skip(first + 1)`` made ``skip(first - 1)`` in a release build,
       the first shape of each layer's list is never compared with the
       third or a later one, and ``make test`` and the sign-off both passed.
     - medium
     - A unit test gives the check two nets' li1 0.10 um apart, one first in
       the list and the other third, in both orders, and the same pairs at
       the li.3 and m1.2 rules and 5 nm under them on li1 and met1.
     - ``router::tests::the_final_check_compares_the_first_shape_with_the_third``;
       ``tests/router_first_shape.sh``, which plants
       ``tests/faults/router_first_shape.patch`` in a copy and wants that
       test, and no other router test, to fail
   * - 26
     - With the via cost ``self.costs.via + penalty`` made ``-``, ``osa
       cells`` ran past 300 s instead of stopping with an error, because the
       Lee search has no bound by count.
     - medium
     - Every search, join and walk of the router is bounded by a count
       (rows 35 and 36). The same mutant on the bounded router, run
       once in a copy outside CI: with the release build's overflow checks
       ``osa cells`` stopped in 0.2 s with Rust's overflow panic at the
       subtraction, and with them off for the crate it stopped in 0.13 s
       with ``net COUTB: a path back from (6.21, 0.51) is longer than the
       36432 search states``.
     - ``tests/router_bound.sh`` on the planted
       ``tests/faults/router_step_subtracted.patch``, a search step's cost
       subtracted, which fails the same way

Third review of the plan: dense cells
-------------------------------------

A probe drew a transmission-gate adder on the generator and found that a
column carried one gate net through both halves, so that a device that was not
doubled left half a column empty. The plan was amended with independent
halves, offset gate contacts, exact fingers and a break token, and given to a
fresh reviewer with the requirements. These are the rows of that review that
the dense-cells work covers. Row 19 (the transmission-gate column) comes with
osa_fa_tg_1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 18
     - With the poly cut under the rail, a gap of 0.72 um between the bands
       leaves a window of 0.125 um for a gate-contact centre (licon.14,
       licon.9). Two rows per half would cap the PMOS at about 0.68 um, and
       two neighbouring gates of different nets in one row put their poly
       pads 0.19 um apart (poly.2 0.21 um) and their li1 pads 0.13 um apart
       (li.3 0.17 um).
     - high
     - One contact row per half. Up to three neighbouring bars of different
       nets are shifted along the row by -0.04, 0 and +0.04 um, so that the
       li1 pads are exactly 0.17 um apart and the poly pads 0.23 um; the
       stick check refuses a fourth neighbour by name. After drawing, the
       generator checks poly.2 and li.3 between all of its fixed shapes of
       different nets, and licon.14 and licon.9 for every poly contact.
     - ``device::tests::three_neighbours_are_shifted_to_keep_li3_and_poly2``,
       ``stick::tests::a_row_takes_three_neighbours``; drc of the sign-off
       run on osa_fa_mirror_1, whose upper row holds two pairs of neighbours
       shifted by -0.02 and +0.02 um. Three neighbours shifted by 0.04 um
       were checked once, outside CI, on the unit test's cell with the kit's
       sky130A_mr.drc (front and back end: no error) and Magic's full deck
       (only the tap rules nwell.4, LU.2 and LU.3, which hold between taps)
   * - 20
     - PMOS fingers of 0.975 um cannot make the mirror's 4.2 um devices
       (four give 3.90 um, 7% low against netgen's 1%), and a sum-stage
       stack split into two uncontacted chains would not match a one-chain
       schematic.
     - medium
     - Widths are free on the 5 nm grid and fingers sum exactly to the
       schematic. A run with no column cut under the rail keeps fingers up
       to 1.05 um; a run with a cut column stops at 0.975 um, where its end
       caps keep exactly poly.2. An uncontacted node may appear only once,
       so every fingered stack has its inner nodes contacted. The redrawn
       osa_fa_mirror_1 pairs each half-column with one of the same gate net
       in the other half (majority fingers facing the sum stage's A, B and
       CIN devices, COUT fingers facing the sum stage's COUTB device), so no
       column is cut and every device keeps its schematic width in 1.05 and
       0.42 um fingers. Its majority stage is the fingered series stack, with
       n1, n2, p1 and p2 contacted and joined; the sum stage keeps one finger
       per device.
     - lvs of the sign-off run (28 devices against the schematic);
       ``stick::tests::a_cut_column_takes_the_cut_limit``,
       ``device::tests::end_caps_of_a_cut_column_keep_exactly_poly2``,
       ``stick::tests::an_uncontacted_node_appears_once``
   * - 21
     - Keeping the first floor-plan variant that routes can keep a layout
       that fails drc. The router sees only li1, met1 and mcon, so different
       gate nets contacted on neighbouring slots of one row route, while
       their poly pads break poly.2 (the variant of the mirror adder whose
       lower half takes every majority-stage contact, on slots 4, 6 to 8 and
       10).
     - medium
     - ``osa cells --search`` keeps a variant only when it passes the stick
       check, the generator's checks of its drawn shapes and the router,
       and stops at the first that does. ``osa cells`` draws the committed
       variant, and the search fails when the first that passes is another.
       Four different gate contacts on neighbouring slots of one row are
       refused by the stick check before routing.
     - ``tests/cells.rs``:
       ``a_variant_that_routes_but_breaks_a_generator_check_is_refused``
       (the four contacts of ``tests/cases/variants.rs`` route when drawn
       without the checks, and the generator refuses them) and
       ``a_stick_that_passes_only_at_its_third_variant_keeps_the_third``
   * - 22
     - A break of exactly difftap.3 (0.27 um) between two contacted
       diffusions moves the later columns 0.10 um off the slot grid, where the
       router finds no grid point inside the li1 strip.
     - low
     - The break token ``|`` starts the next diffusion two columns on, 0.63
       um of field away. Runs closer than that are refused.
     - ``stick::tests::a_break_token_starts_two_columns_on``,
       ``device::tests::a_break_keeps_difftap3``; osa_fa_mirror_1 has one
       break, between two COUTB diffusions, whose free column serves COUTB's
       li1 from NMOS to PMOS and n1's crossing of the rail

Dense cells
-----------

These rows continue the numbering of the rows on the study code. They were
found while redrawing osa_fa_mirror_1 at 10.58 x 5.44 um.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 27
     - The router's negotiation could not route the dense mirror adder: in
       all 81 floor plans of one contact and pin search, nets still collided
       after 200 rounds. The price of a node held by another net grew by half
       each round and reached its ceiling after about 30 rounds, after which
       each net met the others' last routes as walls in a fixed order.
     - high
     - The price grows by a tenth each round (to the same ceiling), so that
       the history cost has rounds to move nets off contested nodes. In the
       same search 5 of the 81 floor plans then routed, in 0.2 to 0.3 s each.
       Convergence on this cell stays sensitive: with the planted met1 fault
       (``tests/faults/router_met1_spacing.patch``) 38 of the 81 routed, and
       of 15 settings of the growth (1.05 to 1.3 a round) and the history
       step (10 to 40) only two routed the clean cell in all three floor
       plans tried. The cell takes one of the two floor plans that route with
       and without the planted fault (A's pin on slots 23 and 25), so that
       the fault's stand-in has a planted build to measure. That floor plan
       is now variant 1 of the cell's eight, and ``osa cells --search``
       finds it the first that passes (row 37).
     - ``osa cells`` on osa_fa_mirror_1; ``tests/faults/met1_spacing.sh``;
       the router's unit tests, including the round limit;
       ``tests/cells.rs``, ``the_committed_floor_plans_are_the_first_that_pass``
   * - 28
     - A pin placed over another net's diffusion strip, or a pin on the last
       grid column, was accepted before routing and failed later, or not at
       all: the router never compares fixed shapes with each other.
     - medium
     - The stick check refuses a pin or a gate contact outside the router's
       usable columns, and the check of the fixed shapes refuses the overlap
       with both nets named (li.3).
     - ``stick::tests::a_pin_or_contact_outside_the_usable_columns_is_refused``,
       ``device::tests::a_pin_on_the_last_usable_column_builds``,
       ``device::tests::a_pin_over_another_nets_strip_is_refused``
   * - 29
     - The mirror adder with one finger per device does not fit 11 sites
       (27.53 um2), the density the plan asks of the generator. In eight gate
       columns some contact row holds four neighbours or more: a search over
       every Euler path of the two halves (majority stage with the COUT
       inverter, sum stage with the S inverter), every alignment and every
       choice of contact row for the through strips found no floor plan with
       at most three neighbours in each row that joins every gate net
       without a crossing channel. The other split (the S inverter with the
       majority stage) needs a channel for SB, and the other nets leave none.
     - medium
     - Open: the case stays in ``tests/cases/dense_mirror.rs`` and is
       refused by the stick check at its first four-neighbour cluster. It
       stands in ``signoff/pending`` as ``plan:test:dense_mirror``.
     - ``tests/cells.rs``, ``a_mirror_adder_of_single_fingers_fits_in_30_um2``
       (a listed miss)

Edges from rest and the build's own binary
------------------------------------------

These rows continue the numbering of the dense-cells rows. The first was
found with a separate deck of the extracted osa_fa_mirror_1, the second with
builds under a CARGO_TARGET_DIR of the user's, and the router rows by a
seeded mutation draw of ``src/layout/router.rs``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 30
     - The fall tables were optimistic. Each table point raised the input
       from its operating point and let it fall one run length later, before
       the cell had settled: in the mirror adder the node between the
       parallel A pfets and the series B pfet still drains through the B pfet
       in deep subthreshold after CIN rises, and a CIN fall must first
       recharge it. The fall delays came out 0.9 to 1.7% short at tt and 2.2
       to 5.4% short at ss for CIN to COUT, on the unsafe side of a setup
       check.
     - high
     - Every edge is a run of its own that starts at the operating point of
       the vector before it, in the same session, so the models are still
       loaded once for each cell and corner. The runs record the input's and
       the outputs' levels before the edge, and a run that does not start
       within 10% of the rails (an input low at a fall run's operating point,
       so that no edge happens) is refused with the arc named. ngspice's
       standard error goes to a file of its own, since it is not buffered
       as the output is and landed beside the wrong run, so an operating
       point that does not converge is named by its run.
     - ``tests/char_second.sh``: the CIN to COUT fall within 1% of a deck
       that starts with CIN high, at both corners, and outside 1% with
       ``tests/faults/char_fall_after_rise.patch``;
       ``cell_model::tests::an_edge_that_does_not_start_from_rest_fails``,
       ``measure::tests::an_operating_point_that_does_not_converge_names_the_run``,
       ``run::tests::a_session_whose_fall_started_from_the_rise_is_not_reused``
   * - 31
     - With CARGO_TARGET_DIR exported, cargo built ``osa`` into that folder
       while the Makefile ran ``target/release/osa``: a fresh clone stopped
       at its first step, a tree that had built once judged the views of
       its old binary after an edit, and a planted copy built under the same
       variable could put its faulted binary where the project's was taken
       from.
     - high
     - The Makefile sets CARGO_TARGET_DIR to the tree's own ``target`` for
       every command it runs, whatever the environment or the command line
       holds, and the planted copies keep building into ``target/fault``.
     - ``tests/own_binary.sh``
   * - 32
     - A notch fill rounded one 5 nm step wider passed every test and the
       sign-off on the mirror adder: no test held a fill to its size.
     - low
     - A unit test places two li1 shapes of one net 0.10 um apart with
       0.16 um of overlap, in both orders, and wants exactly one fill of
       0.17 by 0.17 um.
     - ``router::tests::a_notch_between_two_li1_shapes_is_filled_by_one_li1_square``
   * - 33
     - No test reached the router's round limit, so a change that turned the
       last round's error into a panic, or let an unsigned cost wrap and route
       on, would not be seen.
     - medium
     - A unit test makes two nets cross with met1 kept out and wants the
       error that names both nets and the place after the last round.
       Integer overflow now panics in the release build as well
       (``overflow-checks``); ``osa cells`` takes the same time (0.26 to
       0.30 s before and after).
     - ``router::tests::nets_that_must_cross_on_li1_stop_at_the_round_limit``

The bounded router and floor-plan variants
------------------------------------------

These rows continue the numbering of the rows on edges from rest. The first
three were found with a 24-device transmission-gate adder drawn on the
generator at commit cd71717 and with a seeded mutation draw of
``src/layout/router.rs`` at that commit; the last with the mirror adder's
own floor plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 34
     - Notches were filled only after the rounds had converged, so a route
       that left a notch next to another net stopped the build (``net SB: a
       notch on Met1 at (10855, 4435) cannot be filled`` on the
       transmission-gate adder with gaps 4, 4, 3, 4 between its stages),
       where one more round could have routed around it.
     - medium
     - Each round fills the notches of each net as it is routed, and the
       other nets keep clear of the fills. A fill that another net's fixed
       shape or a pin keep-out forbids is a clash of that round: the net's
       nodes beside it grow dearer, and the next round routes around it. A
       fill that comes too near another net's wires is a clash too. Drawn
       shapes of one net that leave a notch between them stop the build at
       once, since no routing can fill it.
     - ``router::tests::a_notch_that_cannot_be_filled_is_routed_around_in_the_rounds``:
       a met1 route beside a shape of its own net with a keep-out in the gap.
       At commit acd693a the same case stopped with ``net X: a notch on Met1
       at (2920, 390) cannot be filled``; now one round names the notch and
       the full rounds route around it. ``tests/cells.rs``,
       ``a_route_that_left_an_unfillable_notch_now_builds``: the two-input
       NAND of ``tests/cases/notch_nand2.rs``, found by a seeded search over
       small gates, stopped at acd693a with ``net Y: a notch on Met1 at
       (1655, 1375) cannot be filled`` and now builds. The same search, run
       outside CI at acd693a, found 336 small gates and mirror-adder floor
       plans that stopped with the notch error, most where a met1 route that
       climbs diagonally leaves inside corners whose fills reach past the
       wires into another net's via pad or a pin keep-out. On the bounded
       router 329 of them build and 7 stop at the round limit with nets
       that collide. The five that the search reported (a buffer with a
       met1 and one with an li1 notch, this NAND and two floor plans of the
       mirror adder) all build, and were checked once outside CI with the kit's ``sky130A_mr.drc``, front
       and back end: no error in 161 rules
   * - 35
     - Two mutants of the router ran for over 300 s in ``osa cells``
       instead of stopping: a joined terminal group kept in the list of
       groups still to join, and a search step's cost subtracted instead of
       added. The join loop, the search and the walks back along a path had
       no bound by count.
     - medium
     - A net of n terminal groups makes at most n - 1 joins, and fails
       naming the groups still unjoined. A search stops after as many node
       expansions as it has states (a node on a level with its met1 step
       counts), since a search expands each state at most once, and a walk
       back along a path after as many steps. Notch fills are bounded for
       each net and round, and negotiation by its 200 rounds. Each bound is
       a field of the router, so a unit test can set it low.
     - ``tests/router_bound.sh`` plants both mutants in copies: the join
       stops at its bound naming the net and the place of each unjoined
       terminal and writes the last round; the subtraction stops at the
       release build's overflow check, and with that check off at the bound
       on expansions. ``router::tests::a_search_stops_at_its_count_of_expansions``
       (the pair routes at the number of expansions it needs and fails one
       below), ``a_search_with_no_path_stops_at_its_count_or_names_the_terminal``,
       ``nets_that_must_cross_on_li1_stop_at_the_round_limit`` (under
       bounds of 1, 3 and 200 rounds)
   * - 36
     - A failed route named the nets but not always where: a net that
       could not be reached printed its terminal's rectangle in nm, and a
       negotiation that did not converge printed every clash, hundreds on
       a large cell.
     - low
     - A route that fails names the cell, the nets and each clash's place in
       um (the first 12, and how many more). The last round is written to
       ``build/debug/CELL.gds`` and no views are written for the cell.
     - ``tests/cells.rs``, the first variant of
       ``a_stick_that_passes_only_at_its_third_variant_keeps_the_third``;
       the walled-in case of the router's unit tests; ``tests/router_bound.sh``
       (the debug GDS)
   * - 37
     - The mirror adder's floor plan was chosen by a search outside the
       repository, so a change to its stick could leave it without a floor
       plan that routes, and nothing in the repository would find another.
     - medium
     - The cell's stick is a function of its floor plan, with eight variants
       in ``src/cells/mirror.rs`` (one or three free slots at the break
       between the COUTB columns, two or four spare slots, the sum stage's
       first A gate contacted below or above) and the committed one beside
       them. ``osa cells --search`` on them kept variant 1 in 0.3 s. Run
       once outside CI over all eight: the four with the A contact above
       are refused by li.3 against CIN's pin, the two with three free slots
       at the break stop at the round limit after 5.1 and 5.9 s, and the
       other two route.
     - ``tests/cells.rs``, ``the_committed_floor_plans_are_the_first_that_pass``
       and ``osa_cells_prints_the_kept_variant_and_search_agrees``

   * - 38
     - The guide gave the old cell's area, least supplies without the
       chain's vector, no temperature span, and setup slack that is no
       margin at 0.5 V.
     - medium
     - Stated in the guide and ``doc/results.md``.
     - ``tests/tables.rs``; runs outside CI at f54aacd
