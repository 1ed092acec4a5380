User guide
==========

Cell template
-------------

Every cell is double height, 5.44 um, on the site ``osa_dbl`` (0.46 x 5.44 um,
``lef/osa_site.lef``). It occupies two abutting sky130_fd_sc_hd rows, the lower
one unflipped and the upper one flipped, so that VGND runs along the bottom and
top edges and VPWR along the middle. From the bottom up the bands are NMOS,
PMOS, the VPWR rail, PMOS and NMOS. The upper half is the mirror image of the
lower half.

===============================  =============================================
Item                             Value
===============================  =============================================
Rails                            met1, 0.48 um wide; li1 under VGND over the
                                 whole width, under VPWR only as pads below
                                 its mcons
NMOS                             sky130_fd_pr__nfet_01v8_lvt, diffusion from
                                 0.37 um, 0.42 to 0.45 um wide
PMOS                             sky130_fd_pr__pfet_01v8, diffusion from
                                 1.51 um, at most 1.05 um wide (to 2.56 um)
                                 in a run with no column cut under the rail,
                                 at most 0.975 um (to 2.485 um) in a run with
                                 a cut column
Widths                           on the 5 nm grid; a wider device is drawn
                                 as fingers that sum exactly to its width
Gate contacts                    one row per half, licon centred on
                                 y = 1.19 um in the 0.72 um gap; in an empty
                                 NMOS band, on y = 0.51 um (both mirrored in
                                 the upper half); up to three neighbouring
                                 contacts of different nets, shifted
                                 -0.04, 0 and +0.04 um along the row
nwell                            one band from y = 1.305 um to 4.135 um, to
                                 both side edges
lvtn                             over the NMOS bands, 0.19 um inside the
                                 top and bottom edges and 0.29 um inside
                                 both side edges; lvt gates at least
                                 0.47 um from a side edge
Columns                          diffusion on x = 0.23 + 0.46 k (the hd
                                 tracks), gates on x = 0.46 k
===============================  =============================================

A column carries one gate net in each half. Its poly either runs from one half
to the other through both PMOS bands and under the VPWR rail, or is cut under
the rail so that each half has its own gate net. A cut needs the shorter PMOS
band of the table, because the two end caps of 0.13 um must then keep the
0.21 um of poly.2 between 2.485 um and its mirror, 2.955 um. The mirror adder
has no cut column, which is how it keeps 1.05 um PMOS fingers. li1 crosses the
VPWR rail only in the channels on x = 0.23 + 0.46 k that hold no rail pad, and
never in the outermost ones, because the VPWR li1 of a kit neighbour runs to
the shared edge. The cell has no taps; the block places
sky130_fd_sc_hd__tapvpwrvgnd_1 in every row.

lvtn stays 0.19 um inside the top and bottom edges, so that two osa cells
stacked on a shared VGND rail keep lvtn.2 between their bands at any offset.
A band that reached the edge would meet the band of a cell above it, and at
some offsets the two would touch over less than the 0.38 um of lvtn.1a or
only at a corner. This is what places the NMOS diffusion 0.37 um from the
edge.

lvtn also ends 0.29 um inside both side edges, because every hd kit cell
draws hvtp to its side edges from y = 1.25 um (from 4.19 um down in a flipped
row). At the shared edge the lvtn corner then lies 0.29 um across and 0.25 um
below the neighbour's hvtp, 0.383 um apart, which keeps the 0.38 um of lvtn.9.
Two osa cells side by side keep 0.58 um between their bands. signoff's drc does
not check lvtn.9, so the project checks it itself. ``make test`` runs
``drc/lvtn9.drc`` in KLayout on the drc and abutment placements of the last
sign-off run and on the routed block
(``build/block/6_final.gds``, see Block), and writes one report each into
``build/lvtn9/``. It fails on any lvtn.9 error, and on an input that is
missing, unreadable, has more than one top cell or holds no lvtn or no hvtp.
``make lvtn9`` runs the same check alone, and you can run it on any other
placement with ``drc/lvtn9.sh PLACED.gds``.

Stick diagrams
--------------

A cell is written in ``src/cells/`` as runs of columns. Each run lies in one
band of one half, starts on an odd slot (slot ``s`` is at x = 0.23 s um) and
alternates diffusion and gate columns::

    .run(Half::Lower, Band::N, 3, 420, "COUTB B n1 A VGND A n1 B COUTB")

A bracketed diffusion net such as ``(m2)`` is a series node without contacts,
and may appear only once in the cell. A series stack drawn as several fingers
must have its inner nodes contacted, so that the router joins them on li1 or
met1 and netgen merges the fingers, as in the kit's nand3_2; two uncontacted
chains in parallel would not match a one-chain schematic. A ``|`` after a
diffusion ends the run and starts the next diffusion two columns on, 0.63 um
of field away, the shortest break between contacted diffusions that keeps the
later columns on the slot grid (difftap.3 alone would need 0.27 um)::

    .run(Half::Lower, Band::N, 9, 420, "VGND A n1 B COUTB | COUTB B n1 A VGND")

Gate contacts are placed by half and slot, in the gap between the bands with
``contact`` or, where the NMOS band of that half is empty for two slots each
way, in that band with ``outer_contact``. Several neighbouring slots of one net
make one poly bar. Up to three bars of different nets may sit on neighbouring
slots of one row, and the generator shifts them along the row by -0.04, 0 and
+0.04 um (two by -0.02 and +0.02 um), which keeps li.3 between their li1 pads
and poly.2 between their poly pads and to a strip passing beside them. A
fourth neighbour needs a free slot or the other half's row. After drawing, the
generator checks poly.2 and li.3 between every pair of its fixed shapes of
different nets and licon.14 and licon.9 (to P diffusion through its psdm)
for every poly contact, because the router keeps only its own wires clear of
them. Pins are li1 rectangles through two points of the hd track grid.

The stick is checked before anything is drawn. A stick that names an unknown
net, has a gate with no diffusion beside it, draws a width off the 5 nm grid
or outside its band, gives one half of a column two gate nets, places a
fourth neighbouring contact in a row or an uncontacted node twice, or puts a
pin or a gate contact outside the router's usable columns (all but the first
and the last grid column), stops the build with the cell and the column named.

Floor plans
-----------

A cell's stick is written as a function of its floor plan, and the cell has
an ordered list of floor-plan variants, likeliest first: free slots at a break
between runs, spare slots at the right edge, and which half contacts a gate
whose net runs through both halves. The name of the variant in use is
committed beside the list (``KEPT`` in ``src/cells/mirror.rs``). ``osa cells``
draws that variant and prints its place in the list. ``osa cells --search``
builds the variants in order and keeps the first that passes the stick check,
the generator's checks of its drawn shapes and the router; it prints why each
earlier variant was refused, and fails when none passes or when the first that
passes is not the committed one; that variant's views are not written, so the
views always come from the committed floor plan. Routing alone does not make a variant good:
the router never sees poly, so four different gate contacts on neighbouring
slots of one row route, and only the stick check refuses them.

osa_fa_mirror_1 has eight variants: one or three free slots at the break
between its COUTB columns, two or four spare slots, and the sum stage's first
A gate contacted below or above. The committed variant is the first, and
``osa cells --search`` finds it the first that passes in 0.3 s. A variant that
fails routing costs up to 6 s, so the list is searched only after a change
to the stick.

Router
------

The router works on a grid of 0.23 um across and 0.17 um along the rows. li1
runs either way; met1 runs mostly along the rows and never over the middle
rail. A node is closed to a net when the net's wire there would come within
li.3, m1.2 or ct.2 of another net's shape, so every spacing rule holds by
construction. The met1 around two access points of each pin is closed to every
net, so that a block router can always land an L1M1 via on the pin.

Each net grows from its first terminal to the nearest unconnected one by a
Lee search with a cost for every step and for each mcon. Nets are then ripped
up and routed again in rounds until no two nets collide. A node held by
another net costs more each round, by a tenth, and every node where two nets
collided keeps a history cost, so that nets move off contested nodes over
several rounds rather than meeting each other's routes as walls.

Each round also fills the notches of each net as it is routed: where two of a
net's shapes lie closer than the spacing rule without touching, a fill joins
them, and the nets routed after it keep clear of the fill. A fill that another
net's fixed shape or a pin keep-out forbids, or that comes too near another
net's wires, counts as a clash of that round, and the net's nodes beside it
grow dearer, so that the next round routes around the notch.

Every loop of the router is bounded by a count: a search stops after as many
node expansions as it has states, a net of n terminals makes at most n - 1
joins, each net fills at most 200 notches on a level in a round, and the
negotiation stops after 200 rounds. A net that still collides after the last
round, that cannot reach a terminal, or that passes a bound, stops the build
with the cell, the nets and the places of the clashes named in um (the first
12 clashes, and how many more). Nothing is written to the views for that cell,
and the fixed shapes with the wires of the last round go to
``build/debug/CELL.gds`` for inspection. The same source gives the same bytes
in every view.

After the last round the router checks every pair of shapes on li1 and met1,
and every pair of mcons, once more. The unit test
``the_final_check_compares_the_first_shape_with_the_third`` gives that check
two nets' shapes 0.10 um apart, the first and the third of the layer's list,
in both orders; ``tests/router_first_shape.sh`` plants a check that skips the
first shape (``tests/faults/router_first_shape.patch``) in a copy and wants
that test, and no other router test, to fail there.

Views
-----

``make cells`` writes ``build/gds/CELL.gds`` (gds21), ``build/mag/CELL.mag``
and ``build/lef/CELL.lef`` (lef21), with ``build/lef/osa_site.lef``, and prints
each cell's floor-plan variant, size, the number of mcons on its COUT net and
its build time. The
GDS is the view that sign-off judges. The .mag file carries the nsdm, psdm,
lvtn, npc and areaid.standardc shapes as mask hints, and ``make test`` checks
that the GDS Magic writes from it equals the gds21 view on every layer.
``make lef`` copies the fresh LEF into ``lef/``, where sign-off holds it equal
to the next build.

Cells
-----

=================  ============================================  ===========
Cell               Style                                         State
=================  ============================================  ===========
osa_fa_mirror_1    mirror adder at K1 = 2, K2 = 3, K3 = 0.5,     drawn
                   K4 = 1 (28 transistors, 10.58 x 5.44 um)
osa_fa_tg_1        transmission-gate XOR/XNOR and multiplexer    not drawn
osa_fa_cpl_1       complementary pass-transistor logic           not drawn
osa_fa_gdi_1       gate-diffusion input, full-swing forms        not drawn
osa_fa_tg_2        drive 2 of osa_fa_tg_1                        not drawn
osa_fa_gdi_2       drive 2 of osa_fa_gdi_1                       not drawn
osa_mux2_gdi_1     GDI multiplexer                               not drawn
osa_xor2_gdi_1     GDI XOR                                       not drawn
osa_xnor2_tg_1     transmission-gate XNOR                        not drawn
osa_maj3_gdi_1     GDI majority                                  not drawn
=================  ============================================  ===========

Every cell ends in a restoring inverter or buffer on each output, and no cell
has a channel path from an input pin to an output pin. A cell that passes an
input through a channel to its output would look fast in its own Liberty,
because the characteriser drives that input with an ideal source, while in a
block the upstream gate must charge the load through the channel. This holds
for osa_xor2_gdi_1, osa_xnor2_tg_1 and osa_maj3_gdi_1 as much as for the
adders and the multiplexer.

osa_fa_mirror_1 is 10.58 x 5.44 um (57.56 um2) and keeps the schematic's
widths: 0.42 um NMOS and 1.05 um PMOS fingers, four of each majority device,
three of the COUT inverter and one of every other device. Where a column has
gates in both halves they share its gate net, so no column is cut and the
PMOS keeps its 1.05 um fingers. The majority stage has two fingers of each
device in each half. Beside it, the lower half holds the sum stage's m1 branch
(A, B and CIN to VGND, COUTB to SB) and one COUT finger, and the upper half the
series stack B, A, CIN from VGND to SB, with CIN nearest the output because it
arrives last in a ripple chain, two COUT fingers and the S inverter. Each of
these faces a majority finger or COUT finger of the same gate net.

The cells are specified and checked at 0.5 V at tt, 25 C and at ss, -40 C
only. osa_fa_mirror_1 fails at 0.5 V from 100 C up at the skewed section fs of
``libs.tech/combined/sky130.lib.spice``, which makes nfet_01v8_lvt slow and
pfet_01v8 fast, although the file's header calls it fast N, slow P (at 25 C
and 0.5 V the on current of a 0.42 um nfet_01v8_lvt is 3.5 nA there against
47 nA at tt). In state A = B = CIN = 1 its S stays low, because the sum stage's
three series nfets cannot hold SB low against the off current of its three
parallel pfets, which the on COUTB pfet joins to SB. At 85 C the cell holds at
fs, and at tt, ss, ff and sf it holds up to 125 C. These are operating points
of the extracted cell in all eight input states, run once outside CI at commit
f54aacd.

=============  ==================================================================
Slots          Columns, lower and upper half
=============  ==================================================================
3 to 15        sum stage's m1 branch below, series stack above, and the A-B
               stack of the majority stage around n1
17             free column: COUTB goes from NMOS to PMOS there in each half,
               and n1 crosses the rail
19 to 38       the rest of the majority stage, and the COUT fingers
39 to 41       the S inverter, upper half only
43             free column: n2 crosses the rail
=============  ==================================================================

A is contacted in the lower half and B and CIN in the upper half, so that no
input needs a crossing channel. COUTB crosses on its own PMOS columns, and SB
on its lower PMOS column at slot 3, where the upper half is empty. SB runs
from slot 5 to the S inverter at slot 40 on met1 in the upper half.

Characterisation
----------------

``make char`` extracts every drawn cell with ``signoff extract`` (``make
study`` runs it beside the block flow), runs
``osa char`` on the netlists in ``build/extracted`` and writes
``build/lib/osa__tt_025C_0v50.lib`` and ``build/lib/osa__ss_n40C_0v50.lib``.
It then runs ``osa verilog``, which writes each model with its generated
``specify`` block to ``build/verilog``. ``make lib`` copies both into
``lib/`` and ``verilog/``. Sign-off judges the committed files and its
rebuilt check holds them equal to the fresh ones (Liberty figures within 1%).

``osa char`` reads the corners and the simulator settings from the locked
``signoff/osa.limits.toml``, so its runs share gmin = 1e-18 and one thread
with sign-off. It writes one deck for each cell and corner to
``build/char/CELL/CORNER/deck.sp``, with a ``.spiceinit`` from the limits'
start-up lines, and runs one ngspice session on it. The models are therefore
loaded once for each cell and corner. Sessions run side by side, ``-j N`` at
a time (default: the number of cores). ``osa char CELL`` simulates only that
cell and takes the others from their last sessions, and it refuses a session
whose deck or netlist has changed since. ``osa char --reuse`` reads a finished
session of the same deck and netlist instead of simulating it again, so that
you can rebuild the Liberty after a change to the table or Liberty code.

Every deck loads ``libs.tech/combined/sky130.lib.spice`` under
``$PDK_ROOT/sky130A``, at the section of the corner's process (tt or ss), and
each Liberty file names that file and section in its header. This is the file
that signoff loads. The kit's other model file, ``libs.tech/ngspice``, gives
ss, -40 C delays at 0.5 V that are 2.5 to 26 times longer, so Liberty made
with it would not match the sign-off.

The session starts with a first estimate. The input case that moves the
most outputs (CIN with A = 1 and B = 0 in a full adder) is run with a short
ramp (a thousandth of the corner's half period), each edge followed by a half
period, once with 4 fF and once with 16 fF on every output. The mean of the
output slews at 4 fF is the cell's own slew, and the largest delay at 4 fF
sets the length of every later run. For each output, a straight line through
its mean slews at the two loads gives the load at which its slew reaches the
largest slew index, four times the own slew. The least of these, but at most
100 fF, is the largest load of the tables, so that the weakest output sets
it. For osa_fa_mirror_1 S sets it: 21.4 fF at tt and 19.7 fF at ss, against
a CIN capacitance of about 9.5 fF. At the largest input slew and load the
slowest output edge in the tables is 246 ns at tt and 26.1 us at ss, 13% and
19% above the largest slew index, because a slow input ramp slows the output
edge as well. These figures are from the Liberty committed at ea459e2, which
``make lib`` wrote with the edges from rest.

=====================  ====================================================
Table item             Value
=====================  ====================================================
Input slews            0.25, 0.5, 1, 2 and 4 times the cell's own slew,
                       20% to 80% of a straight ramp
Loads                  1/16, 1/8, 1/4, 1/2 and 1 times the cell's largest
                       load at the corner, on every output at once
Delay, slew            50% to 50%, and 20% to 80% of the output
Run length             the ramp plus 4 estimated delays for each edge, the
                       delay taken on the line through the two estimates at
                       the run's load, and never shorter than at 4 fF
Time step              at most a 500th of the edge run's stop time
Refused indices        a slew that is not positive or exceeds 0.3 of the
                       corner's half period, a load outside (0, 100] fF
=====================  ====================================================

Each input is toggled with every state of the other inputs, at every slew
and load. The rise and the fall are two runs of the same session, and each
starts at the operating point of the vector before its edge: the rise with
the input low, the fall with the input high and the other inputs at their
levels. A fall one run length after the rise, as the tables were first made,
starts before the cell has settled. In the mirror adder the node between the
parallel A pfets and the series B pfet keeps draining through the B pfet long
after CIN rises, and a CIN fall must first recharge it. With that start
(``tests/faults/char_fall_after_rise.patch``) the CIN to COUT fall delays came
out 0.9 to 1.7% short at tt and 2.2 to 5.4% short at ss, in ``osa char`` runs
with and without the patch on the same working tree. Each entry of a delay table holds the
greatest delay over the side states that its arc allows, and each entry of a
transition table the greatest transition over the same states, chosen on its
own. The state with the longer delay can have the sharper edge: for CIN to
COUT rising at tt, A = 1 and B = 0 is the slower state at every point, while
A = 0 and B = 1 makes the slower edge, by 7 to 19%. At ss the two states'
delays cross between the third and the fourth load. S has a positive-unate
and a negative-unate timing group for each input, as in the kit's fa cells.
Every run must start with the input and every output within 10% of their
rails, and every output must end within 10% of its rail after the edge. A
missing or failed measure, an ngspice error, an operating point that does not
converge or a log cut short stops ``osa char`` with the cell, corner and arc
named. No Liberty file is written then. ngspice buffers its standard output
and not its standard error, so each session writes them to ``run.log`` and
``run.err``, and only the order of ``run.log`` places a failure in a run.

The internal energy of an edge is the charge drawn from VPWR and VPB during
the run length after the edge, times the supply, less the leakage over that
time and the energy of every load that rose. When both outputs move, each gets half. A
table entry is the mean over the side states in which its output makes that
edge. Pin capacitance is the charge that the input source delivers on each
edge divided by the supply, at the middle slew and load, averaged over the
side states.

Leakage is taken at the operating point of each of the eight input states, as
the supply times the current that returns through VGND, VNB and the inputs
held low. This equals the power of all sources by Kirchhoff's current law.
The VPB branch current itself is not used, because at ss, -40 C it is at the
linear solver's roundoff (see the design review, found while building).

Each cell has its own ``cell_footprint`` (its name), so that no resizer can
swap one adder style for another. ``osa verilog`` writes each path delay from
the middle point of the tt table as the typical and minimum value and from
the ss table as the maximum. Where S has two timing groups for one input, the
larger of the two is used. The block sits between a marked comment line and
``endspecify``, and ``osa verilog`` replaces only that block.

``make test`` holds the committed Liberty against simulations that do not use
the characteriser. ``tests/char_second.sh`` runs a hand-written deck
(``tests/cases/mirror_cin_cout.sp``) on the extracted mirror adder in both
side states of the CIN to COUT arc, at the middle slew and the second load of
each corner, where the state with the longer delay has the sharper edge. It wants cell_rise
within 5% of the greater delay and rise_transition within 5% of the greater
slew. The same test plants the old rule, the slew of the state with the longer
delay (``tests/faults/char_transition_by_delay.patch``), in a copy, rebuilds
its Liberty from the same sessions with ``osa char --reuse`` and must find
rise_transition outside 5% (it is 19% low at tt and 27% low at ss). A second
deck (``tests/cases/mirror_cin_cout_fall.sp``) starts with CIN high at its
operating point and lets it fall, and the test wants cell_fall within 1% of
the greater delay of the two states. With the old start planted in a copy
(``tests/faults/char_fall_after_rise.patch``) and characterised again, cell_fall
must lie outside 1% at both corners. ``tests/char_hand.sh`` compares the ss, -40 C leakage of two input
states with a sum of single-device off currents, and the tt internal energy of
CIN rising with C V^2 from the extracted capacitances, each within a factor of
1.4. ``runtime/char_per_point.sh`` times ``osa char`` against one ngspice
process for each table point (see the sign-off run times).

Block
-----

``block/osa_block.v`` is a 4-bit ripple adder of osa_fa_mirror_1 between
sky130_fd_sc_hd__dfxtp_1 registers, written by hand as a flat structural
netlist. Every port is registered on ``clk``.

=========  =========  ================================================
Port       Direction  Use
=========  =========  ================================================
clk        input      clock of every register
A[3:0]     input      first operand
B[3:0]     input      second operand
CIN        input      carry in
S[3:0]     output     sum of the mirror adder
COUT       output     carry out of the mirror adder
=========  =========  ================================================

===============================================  ============================
Instances                                        Use
===============================================  ============================
a_reg0 to a_reg3, b_reg0 to b_reg3, cin_reg      input registers, shared by
                                                 every adder
osa_fa_mirror_1_bit0 to osa_fa_mirror_1_bit3     the mirror adder, bit k on
                                                 a_q[k], b_q[k] and the carry
                                                 of bit k - 1 (cin_q for
                                                 bit 0)
mirror_s_reg0 to mirror_s_reg3, mirror_cout_reg  output registers of the
                                                 mirror adder
===============================================  ============================

Every osa instance is named after its master, followed by an underscore. The
other full adders join the block as four more instances each (for example
``osa_fa_tg_1_bit0``) on the shared input registers, with output registers
and ports of their own, and osa_mux2_gdi_1, osa_xor2_gdi_1, osa_xnor2_tg_1
and osa_maj3_gdi_1 join in the same way in a small section.

Run the flow with::

    make block

``make study`` runs it beside ``osa char``, because the block reads the
committed Liberty and LEF. ``make block`` routes again only when
``build/block/6_final.odb`` is missing or older than a file of ``block/``,
``lef/`` or ``lib/`` or a cell's GDS, and ``make test`` routes it first in
the same way before it runs the block's tests below.

``make block`` builds the cells, links the files of the flow's sky130hd
platform into ``build/block/platform`` beside the overlay's own
``block/platform/config.mk``, and runs OpenROAD-flow-scripts from an empty
``build/block/flow`` on 4 cores (``BLOCK_CORES``). It copies the final
database and GDS to ``build/block/6_final.odb`` and
``build/block/6_final.gds``, which signoff's routed check reads. The flow's
own ``make lvs`` is not used, because its deck cannot read a resistor of the
kit cells' CDL.

===========================  ==============================================
Setting                      Value
===========================  ==============================================
Overlay                      adds ``lef/osa_site.lef``, ``lef/osa_*.lef``,
                             ``build/gds/osa_*.gds`` and
                             ``lib/osa__tt_025C_0v50.lib``, and sets
                             ADDITIONAL_SITES = osa_dbl
Netlist                      SYNTH_NETLIST_FILES, so the netlist is the
                             synthesis result with its instances and names
                             as written
dont_touch                   every osa instance and the signal nets on its
                             pins, in ``1_synth.odb`` before floorplan
                             (``block/dont_touch.tcl``)
DONT_USE_CELLS               every osa cell, added by the overlay
Footprints                   one cell_footprint for each cell, with the
                             platform's MATCH_CELL_FOOTPRINT = 1
Repair                       skipped, with REMOVE_ABC_BUFFERS = 1 at
                             floorplan, SKIP_CTS_REPAIR_TIMING = 1 and
                             SKIP_INCREMENTAL_REPAIR = 1
Placement                    CORE_UTILIZATION = 30, PLACE_DENSITY = 0.5,
                             GPL_TIMING_DRIVEN = 0, DONT_BUFFER_PORTS = 1
Taps                         sky130_fd_sc_hd__tapvpwrvgnd_1 from the
                             platform's tapcell script
Clock period                 4,000 ns (``block/constraint.sdc``)
===========================  ==============================================

The full adders share pins and function, so the resizer would treat them as
one family and swap one style for another. dont_touch, DONT_USE_CELLS and the
footprints each stop that. The adder nets are dont_touch as well, because
every osa output slews for about 40 to 75 ns at 0.5 V, far over the kit's 1.5 ns,
and repair_design would otherwise buffer each of them. Note that
global_connect skips a dont_touch instance, so ``block/dont_touch.tcl``
connects the osa supply pins to VDD and VSS itself before it marks them.
REMOVE_ABC_BUFFERS puts remove_buffers, which finds no buffer in this netlist,
in place of the floorplan's repair_timing.

initialize_floorplan makes an osa_dbl row on every even hd row, alternately R0
and MX, so an osa cell always has an unflipped hd row under its lower edge.
pdngen of OpenROAD 26Q2 takes the followpin rails from every row, and an
osa_dbl row in MX would put VDD on the rails where the hd rows have VGND.
``block/rows_hide.tcl`` therefore sets the osa_dbl rows aside before pdngen,
and ``block/rows_restore.tcl`` puts them back.

The period is the tt clock of the specification, two half periods of
2,000 ns. The slowest path runs from a bit-0 input register through the carry
chain to S3, 1,044 ns in OpenSTA with pin loads only and 1,081 ns with the
routed parasitics. Timing is not closed at 0.5 V, because the kit's
flip-flops have no 0.5 V Liberty and are timed from their 1.8 V tables. For
the same reason the final report lists the D pins of the five output
registers as max-slew violations.

At 0.5 V the kit's registers do not work at the 4,000 ns clock, so the block
does not add correctly at it on transistors. The period serves the flow only,
and the setup slack in the table below is not a margin at 0.5 V. At tt,
25 C, 0.5 V, dfxtp_1 alone takes 2.0 us from the clock edge to a rising Q and
2.2 us to a falling Q with 5 fF on Q. A transient of the netlist of
``block/osa_block.v`` at that corner, on the kit's dfxtp_1 netlists and the
extracted adders with no clock tree or wires, gave a wrong sum for each of
eight vectors at the 4,000 ns clock and the right sum for all eight at
40,000 ns. Both were run once outside CI at commit f54aacd.

The figures below are from ``make block`` on the working tree of commit
174294a with the block files added, on 4 cores. Two runs gave the same
database, and GDS files that differ only in their time stamps.

===========================  ==============================================
Result                       Value
===========================  ==============================================
Die                          47.61 x 47.61 um
Core                         43.24 x 40.80 um (1,764 um\ :sup:`2`)
Instances                    4 osa_fa_mirror_1, 14 dfxtp_1, 3 clkbuf_4 from
                             the clock tree, 25 taps and 181 fill cells,
                             227 in all
Cell area                    624 um\ :sup:`2` (35% of the core), of which
                             the osa cells take 290 um\ :sup:`2`
Routing                      446 um of signal wire, no DRT violation
Slowest path                 1,081 ns, 2,914 ns of setup slack
Run time                     33 to 41 s for ``make block``
routed (signoff)             478 devices match in lvs, no violation in
                             Magic's or KLayout's drc
lvtn.9 (``make lvtn9``)      0 errors on ``build/block/6_final.gds``
===========================  ==============================================

``tests/block_odb.sh`` reads ``build/block/6_final.odb`` and fails unless
every osa instance's name begins with its master's name and every osa
instance has an unflipped hd row under its lower edge. It also looks for
every row cell of ``signoff/osa.toml``. While a missing cell is not drawn yet
and the row ``plan:test:block_row_cells`` stands in ``signoff/pending``, that
case is printed as ``miss:`` and does not fail. The test proves itself on
copies of the database in ``build/tests/block_odb`` with one instance swapped
to another master, a flip-flop renamed after an osa cell, an osa cell moved up
one hd row and every osa cell removed, and on a missing, a garbled and a
cut-short file.

``tests/lef_access.sh`` places every cell of ``lef/`` in R0 and in MX in a
small design on the sky130hd technology LEF and the flow's tracks, runs
OpenROAD's ``pin_access`` and fails unless every signal pin has an access
point. ``tests/cases/lef_access_blocked.lef``, a made-up cell whose pin A is
covered by OBS on li1 and met1, must fail on A alone, and a missing LEF must
fail.

Benches
-------

Three benches run inside signoff at both corners on the extracted netlists.
The compare and kit benches are plain ngspice decks in ``benches/``, one
session a bench and corner: signoff puts the models, the corner's parameters
(``vdd``, ``half_period_ns``, ``settle_window_ns``) and the cells in front of
each and reads every ``name = number`` line that it prints. You can run one
bench at one corner with::

    signoff sim signoff/osa.toml compare --corner tt_025C_0v50

The vmin bench is a command bench. signoff writes the corner's header and the
netlists of the cells in its ``cell`` list and runs ``benches/vmin.py`` with
one ``NAME=CELL`` argument a chain (``mirror=osa_fa_mirror_1``). The script
writes one folder a chain with ``benches/vmin_chain.sp``, the header, the
netlists and ``vmin_adder``, which is the chain's cell with its ports taken
by name, and runs one ngspice process a chain, all at once. It prints the
chains' figures under their names (``mirror_clk_mv``) after every process
has ended, and fails, naming the chain, when a process stops on an error or
prints neither figure of a sweep nor ``fails_at_top``. A chain's time does
not grow with the number of chains, because each process steps its own
supply. In the single deck that this replaced, every supply step of every
chain was a transient of the whole deck, so its time grew with the square of
the number of chains. Only drawn adders may stand in the ``cell`` list,
because signoff voids the whole bench when a listed cell has no layout.

Drivers and loads are the deck's own minimum inverters (nfet_01v8_lvt
0.42 um, pfet_01v8 1.26 um), because the kit's inverters take microseconds at
0.5 V. Each adder has the three drivers of its inputs on its own measured
supply, and the same three drivers with no adder on them run beside on a
supply of their own, so that charge that a style draws through its input
pins is counted as the adder's. The four load inverters on each output sit on
a third supply, because eight of them leak about 43 pA at tt, the same order
as an adder's own leakage, and their short-circuit energy grows with the
adder's output slew. The adder still charges their gates.

=========  ===============================================================
Bench      What it does
=========  ===============================================================
compare    every drawn osa full adder in its own fixture, twenty input
           edges ``half_period_ns`` apart, then the eight leakage states
vmin       a 4-bit ripple chain of every drawn osa full adder, A = 1111,
           B = 0000, CIN toggling, with the supply falling from 800 mV in
           25 mV steps
kit        sky130_fd_sc_hd__fa_1 in the compare fixture, with edges
           ``settle_window_ns`` apart, and in the vmin chain
=========  ===============================================================

The compare sequence starts from 000 and runs through the twenty vectors (A B
CIN) 100 101 100 110 111 011 010 011 001 000 110 001 101 010 111 000 011 100
110 000, written as the drivers' inverted sources in ``benches/compare.sp``.
Edges 2 and 3 move CIN alone with A = 1 and B = 0, so COUT and S follow it.

==============================  =============================================
Figure                          Definition
==============================  =============================================
``T_cin_cout_ns``               mean of the CIN to COUT delays at edges 2
                                (COUT rises) and 3 (COUT falls), 50% to 50%
                                at the adder's pins
``T_cin_s_ns``                  the same for S, which falls at edge 2 and
                                rises at edge 3
``T_cin_slew_ns``               20% to 80% of CIN at the adder's pin, rising
                                at edge 2 (printed, not a row)
``T_energy_fj``                 charge drawn from the adder's supply less
                                that of the unloaded drivers, from edge 1 to
                                the end of the half period after edge 20,
                                times vdd, over 20 adds
``T_leak_pw``                   mean over the eight input states of vdd
                                times the current that returns to ground
                                through the adder's VGND and VNB and its low
                                input pins, at an operating point (the kit's
                                fa_1: at the end of a long transient)
``T_clk_mv``                    the last supply step above the first one at
                                which the chain does not settle within
                                ``half_period_ns``
``T_mv``                        the same within ``settle_window_ns``
``T_fails_at_top``              1 when a chain does not settle at 800 mV in
                                either sweep, which then prints no supply
==============================  =============================================

T is the topology (mirror, tg, cpl, gdi, tg2, gdi2). The kit bench prints the
same figures without the prefix (``cin_cout_ns``, ``vmin_clk_mv``).

A delay counts only when the output sat within 10% of its old rail when its
edge came and crossed 50% before the next edge, and a mean is printed only
when both of its edges were measured. The first condition keeps the late
response to an earlier edge from being taken for a fast one. Every measure of an
adder is in its bench's ``may_fail`` in ``signoff/osa.toml``, so an adder that
misses an edge loses its own figure and keeps the others'. The leakage is read
from the ground returns, through zero-volt sources on the adder's VGND, VNB
and input pins, rather than as the difference of the two driver supplies. In
exact arithmetic the two are the same current, but at ss, -40 C the
difference is about 1 fA between two 30 fA driver currents and came out
negative in one state. A state counts only when S and COUT sit within 10% of
their rails at its operating point, otherwise the adder's leakage is not
printed at that corner.

A chain settles at a supply step when every S and COUT3 lies within 10% of
its rail one window after CIN0 rises across half the supply, and one window
after it falls. The source's two edges are two windows apart, so the delay of
the chain's own CIN0 driver is not counted against the chain. An output that
is inside the band at that time has stayed inside it since it last crossed
into it, and a level that cannot be measured counts as a failure. The chain's
supply, its load supply and the level of the CIN source step together. The
sweep stops at the first failure and reports the step above it, or 150 mV
when no step fails. Below 250 mV at tt the CIN0 driver alone takes longer
than the clock window, so no chain can show a clock figure under 250 mV
there. Gear integration is used in the vmin and kit decks, because
trapezoidal steps of a two-hundredth of the window rang by up to 40 mV on
settled outputs in the functional sweep.

The kit's fa_1 is far slower than the osa adders at 0.5 V: its CIN to S delay
is about 7 us at tt, and one S edge took 54 ms at ss, -40 C. Its compare
fixture therefore spaces its edges ``settle_window_ns`` apart (1 ms at tt,
100 ms at ss), with the same input ramps as the osa adders (a hundredth of
``half_period_ns``).

The kit's leakage is not taken from a plain op. At ss, -40 C ngspice finds no
operating point of fa_1 in several input states by Newton, gmin or source
stepping, and its own fallback, a short transient, can leave S and COUT on
their rails while inner nodes are still moving. An op seeded with .nodeset
from the last point of a long transient converged in state 010 but not in
states 011 and 101. The bench therefore switches the chain off and reaches
each state by a Gear transient of 1,000 settle windows (1 s at tt, 100 s at
ss) from state 000. A state's figure is the mean over the last tenth of the
run, because at ss single points jitter by up to 40%. A state counts when S
and COUT are within 10% of their rails at the last point, the mean of the
last tenth differs by under 3% from that of the tenth before, the run reached
its end and both means are positive; otherwise ``leak_pw`` is not printed.
Note that meas reports a window past the end of a run as 0 without an error.

At ss the figures depend on the session's earlier analyses by a few percent.
In the ``signoff sim`` run of ``tests/kit_leakage.sh`` at commit 1a6c95c with
this deck, the eight states lay 0.5 to 6.4% below those of a 10,000 s
transient of the same leakage section run on its own (mean 6.62e-6 against
6.86e-6 pW). For state 010 the long transient and an op seeded from it agree
within 0.1%.

The bench prints each state's figure (``kit_leak_N``) and, beside it, the
supply-side figure, vdd times the current into VPWR, VPB and the high inputs
(``kit_supply_N``, mean ``leak_supply_pw``). In exact arithmetic the two are
equal, and at tt they agree within 0.1% (0.02054 and 0.02056 pW in the
clean-clone run of ``.ci/run`` at commit 27cf668). At ss they do not: the
supply side read 3.8e-5 pW against 6.6e-6 pW for the ground return in the
same run, about 6 times more. The difference is in the reading, not in the
cell. A source at 0.5 V reads about 1e-16 A of rounding, which is of the
order of the cell's currents. With every source lowered by vdd, so that VPWR
and VPB sit at 0 V, the supply side of state 011 agrees with the ground
return within 4% (6.70e-6 against 6.94e-6 pW), and the ground return then
reads too high instead. ``leak_pw`` is therefore the ground return, and
``tests/kit_leakage.sh`` holds that balance and compares states 010 and 011
with simulations of their own.

The figures of both corners are in ``doc/results.md``, which ``osa tables``
writes from the report of a sign-off run and the schematics. Each figure
names the run or view that gave it, and a figure that was not measured reads
``missing`` with its reason, taken from ``signoff/pending`` or from the
report. The command's code is in ``src/study/``: ``signoff.rs`` reads the
sign-off's files, ``views.rs`` counts the fets of a CDL subcircuit and reads a
macro's SIZE from LEF through lef21 (the characteriser takes a cell's area
from the same reader), ``results.rs`` gathers the figures and ``markdown.rs``
writes the document.

In the sign-off run at commit be5975a that ``doc/results.md`` lists as its
run a, osa_fa_mirror_1 at tt switched CIN to COUT in 234 ns against 4,270 ns
for the kit's fa_1, 18 times faster, because its nfet_01v8_lvt and pfet_01v8
devices carry 6 and 26 times the current of the kit's nfet_01v8 and
pfet_01v8_hvt at 0.5 V. It paid for it with 2.2 times the energy per add
(7.50 against 3.43 fJ), 2.9 times the area (57.6 against 20.0 um\ :sup:`2`)
and about a thousand times the leakage (24.6 pW against 0.0205 pW). Its
4-bit chain, with A = 1111, B = 0000 and CIN toggling, worked down to 175 mV
at tt and 275 mV at ss, -40 C, and met its clock down to 475 and 500 mV.
These are the least supplies of that chain, in which every adder sees only
A = 1 and B = 0, and not of the adder in every input state. At tt the
adder's S fails for A = B = CIN = 1 at the chain's least supply of 175 mV,
where it settles at 55 mV at its operating point, for the reason given under
Cells (an operating point of the extracted cell, run once outside CI at
commit f54aacd).

These tests in ``make test`` hold the benches to their rules and their
figures to a second simulation or a hand calculation at one point. They read
the bench runs that the sign-off of ``make study`` kept in
``build/signoff/osa/spec/BENCH/CORNER/`` and name the run they read. A run is
refused when its log is missing or garbled (an ngspice error, no figure, a
figure that is not a number), when the sign-off that wrote it did not finish
(its ``report.json`` is missing or older than the log), or when it is older
than an extracted netlist in ``build/extracted``, the bench's files or
``signoff/osa.toml`` and ``signoff/osa.limits.toml``, or ran on another
netlist. ``compare_miss.sh`` and ``vmin_rule.sh`` change the deck or the
cell, so they run their own.

========================  ====================================================
Test                      What it checks
========================  ====================================================
``compare_liberty.sh``    the compare bench's CIN to COUT delay against the
                          Liberty at the bench's slew and measured load,
                          within 10% (1.08 at tt)
``compare_energy.sh``     the energy per add against C V\ :sup:`2` of the
                          nodes that rise over the vector sequence, within
                          1/1.4 to 1.4 (1.35 at tt)
``compare_leakage.sh``    the mean leakage against the Liberty's eight
                          states at both corners, within 5%
``compare_slew.sh``       the input slew against C x 0.3 V over the driver
                          pfet's mean current, within 1/1.4 to 1.4 (1.03)
``compare_miss.sh``       a compare run at ss beside an adder whose COUT never
                          moves keeps the mirror's figures
``vmin_rule.sh``          the stop rule and the 10% band on stand-in chains,
                          and the bench script's failures: a chain whose
                          ngspice stops beside one that works, a planted
                          deck that prints no figure, a cell without S
``vmin_second.sh``        the extracted chain settles at ``mirror_mv`` and
                          fails 25 mV below it, in a deck of its own
========================  ====================================================

Each check also fails on its figure doubled or halved and on missing or
garbled inputs. Two cases are listed misses that do not fail the tests. The
COUT rise alone is 11% slower than the Liberty's cell_rise, because the bench's
CIN edge comes from an inverter and the Liberty's from a linear ramp of the
same slew (with a ramp the two agree within 0.3%). A stand-in chain that
works at every supply reports a clock figure of 250 mV at tt, not 150 mV,
because of the CIN0 driver (``plan:test:vmin_clock_floor``).
