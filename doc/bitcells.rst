Bit-cell stability
==================

We measure read SNM, hold SNM and the write trip point (WTP) of each bit cell in two independent
ways, and signoff holds the two to 10 mV of each other. One deck per sample holds every metric,
both methods and the three supplies. Tcl writes it from ``decks/bitcell.sp``, ngspice runs it in
batch mode, and the deck echoes ``EMBER name value`` lines that Tcl reads and checks.

Cells
-----

========== ============================== ===================================================
cell       ports                          devices
========== ============================== ===================================================
``sram6t`` BL BLB WL VDD VSS              pull-up, access and pull-down 0.15, 0.15, 0.45 um,
                                          L 0.13 um (DS1, 1:1:3)
``sram8t`` WBL WBLB WWL RBL RWL VDD VSS   the same core, a read driver gated by QB and a read
                                          access device, both 0.45 um
========== ============================== ===================================================

The storage nodes are named Q and QB in every cell, because the benches open the loop there.
Each device sees its gate through a voltage source ``v<instance>`` of value ``dvt_<instance>``,
which drives a new internal gate node ``g_<instance>``. For an NMOS the source runs from the
gate net to the internal node, and for a PMOS the other way round. In the 6T the left pull-down
``xnl`` (gate on QB) gives V(qb) - V(g_xnl) = dvt_xnl, and the left pull-up ``xpl`` gives
V(g_xpl) - V(qb) = dvt_xpl. A positive dvt therefore raises the threshold magnitude of either
polarity. The fresh set has every dvt at zero.

=========== ================== ===================================
condition   word lines         bit lines
=========== ================== ===================================
hold        WL = 0             BL = BLB = VDD
read (6T)   WL = VDD           BL = BLB = VDD
read (8T)   WWL = 0, RWL = VDD WBL = WBLB = RBL = VDD
write       WL = VDD           one bit line swept, the other at VDD
=========== ================== ===================================

Flip sweeps
-----------

Two VCVS of opposite sign sit in series with the inverter inputs, and a positive Vn pushes Q
down. The sweep from -VDD to +VDD holds Q = 1 until it flips at +Vn, and the sweep back holds
Q = 0 until -Vn. The SNM is the smaller magnitude. For the WTP, BL is swept from +VDD to -VDD
with the cell holding Q = 1, and BLB the same way with the cell holding Q = 0. The WTP of each
direction is the bit-line voltage at its flip, and the cell's WTP is the lower of the two.

The flip is the largest step of V(Q) - V(QB) between neighbouring points, never a crossing of
VDD/2. On the write sweep Q is pulled down along the old branch and can pass VDD/2 well before
the cell flips. On the ideal test cell the VDD/2 crossing read 0.30 V where the cell flips at
0.075 V. A 10 mV sweep over the whole range finds the step, and a 0.5 mV sweep from the step's
first point, started from a ``.nodeset`` on the old state, finds it again. The figure is the
middle of that fine step. Each sweep runs with the nodeset of the state it holds. An operating
point just past the fine step, started from that nodeset, must land on the new state. If the
old state still holds there, a convergence aid threw the sweep over early, and the deck fails.
A step smaller than VDD/4, two equal largest steps, a sweep that does not run from the old state
to the new one, or a fine step outside the coarse one is an error too. A state that flips on
the wrong side of zero is reported as a state without margin.

Largest square
--------------

Each half cell holds the devices with a channel on its storage node, and its inverter input is
driven from outside. Rather than sweep the two transfer curves and rotate them afterwards, we
close each half through a B-source so that u = (V(Q) - V(QB))/sqrt2 is the swept variable, and
a third B-source gives d = (w_A - w_B)/sqrt2. Both curves then share the same u points, the
side of the square on each diagonal is d itself, and ``.measure`` reads the lobes without any
interpolation.

u runs over +/-(VDD/sqrt2 + 50 mV) in 1 mV steps. Past the rails the extended curves part again,
so d always runs + - + - from end to end. The lobe of Q = 0 is the negative part between the
first fall and the first rise of d, and the lobe of Q = 1 the positive part between that rise and
the second fall. The deck counts the sign changes first and measures the lobes only when there
are three, so a cell that has lost a state's lobe is reported as such. Ends of the wrong sign
are an error.

For the WTP the bit-line half sees the swept bit line. A sweep at 2 mV steps with the bit line
16 mV above the flip sweep's WTP must show the old lobe, and places a window 20 mV either side of
it. Then the lobe must be gone 16 mV below, and six halvings in the window close on the bit-line
voltage at which it vanishes, to 0.5 mV. A window whose ends have the wrong sign is an error.

Solves
------

The benches sit in ``.if (block == N)`` groups that ``alterparam`` and ``reset`` switch, one
group per solve. With the hold and read cells in one solve, the read cell's flip called up gmin
stepping for the whole circuit and threw the hold cell over, which read its SNM as 255 mV
against 480 mV. ngspice's default tolerances let the square of the ideal test cell come out
0.8 mV large, so the deck sets ``reltol=1e-4`` and ``vntol=1e-8``. Tighter settings cost time
and changed nothing that the tests can see.

The runner fails a deck on an ngspice error, a failed measure, a singular matrix, failed source
stepping, a result that is missing or not a number, and a deck that does not reach its last
line. A failed gmin stepping alone is allowed, because ngspice goes on to source stepping and
reports that too. ngspice writes its notes to stderr, which goes to its own file so that they
cannot break into the result lines.

Hand calculations
-----------------

``tests/cases/ideal_cell.sp`` is a 6T of ideal switches with trip points of 0.5 V (the inverter
driving Q) and 0.45 V, and conductances of 1 (pull-up), 2 (access) and 10 (pull-down). At
1.2 V the hold lobes are 0.5 and 0.45 V, the read lobes 0.3 and 0.25 V (the read level is
2/12 VDD = 0.2 V), and the writes flip at 0.075 V (Q from 1) and 0.15 V (Q from 0). A mirrored
copy swaps the trip points, so every worst pick is tried in both orders. Both methods must hit
every value within 0.5 mV.

Results
-------

Each deck writes ``samples.tsv`` to its run folder ``build/bitcell/<corner>/<cell>/<set>/`` (an
occupancy sample to ``build/bitcell/<corner>/<cell>/occupancy/<K>/``), with one row per age,
supply, metric and method.

============ ===================================================================
column       contents
============ ===================================================================
``cell``     bit cell (``sram6t``, ``sram8t``)
``corner``   ``tt``, ``ss``, ``ff``, ``sf`` or ``fs``
``set``      shift set, ``fresh`` (every dvt zero), ``table`` (the table method) or ``occupancy``
``sample``   number of the sample within its set, 0 for the fresh and table sets
``age_s``    age in seconds: 0 (fresh), 1e8 (table), 1e8 and 3.156e8 (each occupancy sample)
``vdd_v``    supply in V, the corner's nominal from its Liberty header, 12.5% and 25% above
``metric``   one of the metric names below
``method``   ``square`` or ``noise``
``value_mv`` the figure in mV, with two decimals
============ ===================================================================

A cell figure is the worse of its two states or write directions. The per-state figures are
written beside it.

=============== ===============================================================
metric          figure
=============== ===============================================================
``read_snm``    read SNM of the cell, the smaller of the two states
``read_snm_q1`` read SNM of the state Q = 1
``read_snm_q0`` read SNM of the state Q = 0
``hold_snm``    hold SNM of the cell, the smaller of the two states
``hold_snm_q1`` hold SNM of the state Q = 1
``hold_snm_q0`` hold SNM of the state Q = 0
``wtp``         WTP of the cell, the lower of the two write directions
``wtp_q1``      WTP of writing Q from 1 to 0, with BL swept
``wtp_q0``      WTP of writing Q from 0 to 1, with BLB swept
=============== ===============================================================

In the 8T the swept bit lines are WBL and WBLB.

========== ====================================================================
method     measurement
========== ====================================================================
``square`` largest square of the butterfly curves (section *Largest square*)
``noise``  flip sweep of the two noise sources, or of the bit line for the WTP
           (section *Flip sweeps*)
========== ====================================================================

For example, the first figure of the run under *Figures* is the row
``sram6t tt fresh 0 0 1.2 read_snm square 256.07``. ``make bitcells`` merges every
``samples.tsv`` into ``build/bitcell/samples.tsv``, and every ``deck.tsv`` into
``build/bitcell/decks.tsv``. A deck row gives the cell, corner, set and sample, the number of
ages, the DC points of the deck and of its largest age, and the seconds. A run clears the tables of its folder when
it starts, and every table is written under a temporary name and renamed when complete, so a
failed rerun never leaves the figures of an earlier run behind.

``make`` ends by printing a results table for each cell and writing the report to
``build/reports/bitcells.md``. This last step is ``tclsh bin/ember report``, which ``make report``
runs. ``make report-sample`` writes the same report to the committed ``reports/bitcells.md``.

Ages and samples
----------------

An occupancy sample is one deck with both ages. ``shifts.sp`` holds the shifts at 1e8 s, and
before the second age the control block sets every ``dvt_<instance>`` again with
``alterparam``, which the ``reset`` of each bench block then applies. The second age's results
carry the prefix ``a1_`` (``a1_v0_noise_hold_q1``). The test ``bitcell-ages-3`` runs sample 1 at
tt and 1.2 V as one two-age deck and as two one-age decks, and the figures agree to the last
digit. A point limit of about 30,000 DC points holds per age, so a two-age deck takes about twice
the points and time of a one-age deck.

``make`` runs occupancy samples 1 to 50 at every corner for both cells, the CI sample (``make
sample``) runs samples 1 to 3, and ``make SAMPLES=N`` runs samples 1 to N at every corner. A
sample number above 200 is refused. A sample whose deck fails stops make with the sample's run
folder named, and nothing is dropped. The signoff benches run the fresh and table decks and the
occupancy samples on signoff's netlist: ``bench NAME -samples 3`` in ``signoff/bitcells.toml`` for
CI, and 50 at every corner, as ``make`` runs them, in ``signoff/bitcells-full.toml``, which ``make
signoff-full`` runs. A bench runs its decks side by side on ``EMBER_JOBS`` decks (by default
``nproc``, which is 1 under signoff because it sets ``OMP_NUM_THREADS=1`` and runs several benches
at once). Every gap of every set, sample, age and supply is printed, so the locked 10 mV rows hold
each one.

Figures
-------

The fresh decks of the ``make`` run at commit 7cbfd4c on 20 December 2026 (results in
``build/bitcell/samples.tsv``) gave these values at tt, in mV. Every row of that table, aged rows
included, is the same to the last digit as in the clean-clone CI run at commit 322e7c9. Largest
square first, flip sweep second.

====== ======= =============== =============== ===============
cell   VDD (V) read SNM        hold SNM        WTP
====== ======= =============== =============== ===============
sram6t 1.2     256.07 / 256.25 479.82 / 479.75 372.50 / 372.25
sram6t 1.35    286.68 / 286.75 521.75 / 521.75 433.00 / 433.25
sram6t 1.5     316.66 / 316.75 560.36 / 560.25 490.50 / 490.25
sram8t 1.2     479.82 / 479.75 479.82 / 479.75 372.50 / 372.25
====== ======= =============== =============== ===============

The 8T's read SNM equals its hold SNM, because its read port only loads a storage node with a
gate. The same run gave these largest gaps over the five corners and three supplies.

====== =============== =============== ==================
cell   read SNM (mV)   hold SNM (mV)   WTP, either way (mV)
====== =============== =============== ==================
sram6t 0.25 (ff, 1.32) 0.23 (ss, 1.35) 0.25
sram8t 0.23 (ss, 1.35) 0.23 (ss, 1.35) 0.25
====== =============== =============== ==================

The WTP gap is 0.25 mV everywhere because the flip sweep reports the middle of a 0.5 mV step and
the bisection the middle of a 0.5 mV bracket. A fresh deck holds 26,577 (ss) to 30,960 (ff) DC
points. In the ``make`` run of commit 8a90eb8 on 21 December 2026 (a clean clone on two cores,
two decks side by side, with a six-core run on the other cores for its first 70 minutes), a fresh
deck took 5.4 to 10.2 s and a two-age occupancy deck 11.7 to 24.2 s, with a median of 18.7 s over
the 500 occupancy decks (``build/bitcell/decks.tsv``).
