Design review
=============

The project's findings are the rows of the tables below. Each row gives the case that failed,
its severity, the fix and the test or run that now covers it. Every case was run where the part
exists. A finding on a part that is not built yet gives its rule as the fix and names its
pending row as the cover.

Bit-cell stability decks
------------------------

The bit-cell decks differ in four ways from how they were first planned. The largest square is
measured inside ngspice in a rotated frame, the benches sit in blocks that are solved one at a
time, the flip is the largest step of V(Q) - V(QB), and both write directions are measured. We
tried to break the change against the requirements with about 75 decks, with single devices
shifted by up to 0.5 V and with random shifts, at every corner. The method itself is described
in the design note *Bit-cell stability*.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The hold and read noise-source cells were solved together. When the read cell flipped at
       255 mV, gmin stepping for the whole circuit threw the hold cell over too, so hold SNM read
       255 mV against 480 mV (6T, tt, 1.2 V).
     - high
     - one bench block per solve, switched with ``alterparam`` and ``reset``
     - the fresh run at every corner (hold gaps at most 0.23 mV), ``snm-hand-1``
   * - B2
     - The flip was taken where V(Q) crossed VDD/2. On the write sweep Q passes VDD/2 on the old
       branch, so the ideal cell's write read 0.30 V where it flips at 0.075 V.
     - high
     - the flip is the largest step of V(Q) - V(QB), checked for size, uniqueness and direction
     - ``snm-hand-1``, ``snm-hand-2``, ``bitcell-figures-3`` to ``-6``
   * - B3
     - With ngspice's default tolerances the read square of the ideal cell came out 0.8 mV large.
     - medium
     - ``reltol=1e-4``, ``vntol=1e-8`` in the deck
     - ``snm-hand-1``
   * - B4
     - ngspice's notes on stderr broke into the buffered result lines on stdout
       (``EMBER v0_bl_wtp_q1_coarse_after Note: ...``).
     - medium
     - stderr goes to its own file, and both are scanned for failures
     - every deck, because a broken result line fails (``spice-results-1``)
   * - B5
     - Counts from ``mean()`` came out a hair under 3, so the lobe guard left the hold lobes
       at ff and 1.485 V unmeasured, and the deck reported no lobe.
     - medium
     - counts and indices are rounded in the deck
     - the CI run over all corners
   * - B6
     - A shift key that names no device was dropped. ``{dvt_XPL 0.2}`` gave the fresh hold SNM
       (479.75 mV against 430.75 mV with ``dvt_xpl``), and both methods agreed on it.
     - high
     - unknown keys, odd-length lists and values that are not finite numbers are refused
     - ``netlist-shifts-2`` to ``-4``
   * - B7
     - ``nan`` and ``inf`` passed as numbers, because Tcl reads them as doubles. A ``nan`` lobe
       then lost every comparison and the other lobe was reported.
     - low
     - one check for finite numbers, used by the result reader and every pick
     - ``spice-results-4``, ``snm-gap-2``
   * - B8
     - The coarse sweep from +VDD ran with the nodeset of the other state, and a convergence aid
       inside a bistable sweep could throw the cell over before its fold.
     - low
     - each sweep carries the nodeset of the state it holds, and an operating point just past
       the fine flip must land on the new state
     - ``bitcell-figures-14``; no real deck was found in which an aid threw a sweep early
   * - B9
     - A cell with no read margin for one state (6T, ``dvt_xnl`` 0.5235 V) ended on an ngspice
       measure error.
     - low
     - lobes are measured only when d changes sign three times, and such a cell is reported
       as a state without margin
     - ``bitcell-unstable-1``. The occupancy Monte Carlo must count such samples as read
       failures, not as crashes.
   * - B10
     - The WTP gap is 0.25 mV in every deck. Both methods find the same fold, and the bisection
       grid sits half a fine step off the sweep's grid, so the gap row cannot catch a bias
       mistake that both share (a wrong write condition, for example).
     - medium
     - none to the row. The ideal cell's hand values of both write directions guard the write
       bias, and the reference deck of the table method will guard the aged one.
     - ``snm-hand-1``, ``snm-hand-2``

Findings from the requirements
------------------------------

These cases were found by reading the project's requirements rather than by running a deck. P1
was then simulated. P2 to P4 concern parts that are not built yet, so their rules are written
here and on their pending rows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The WTP was planned for one write direction. With the Q-side pull-up alone shifted by
       68.57 mV (6T, tt, 1.2 V), writing Q from 1 to 0 rose from 372.25 to 401.75 mV while
       writing it from 0 to 1 stayed at 372.25 mV. One direction would report a better write
       that the cell does not have.
     - high
     - both directions by both methods, and the cell's WTP is the lower
     - ``snm-hand-1`` and ``snm-hand-2``, whose lower write is on opposite sides
   * - P2
     - The 10% timed-path gate passes an SDC with no ageing in it. An inverter chain that ages
       by 1.09 is 8.3% slower than fresh, which is inside 10%.
     - high
     - not built yet. Besides the 10% gate, fresh plus the SDC's late factors must be no faster
       than the end-of-life path in ngspice, the early factors no slower, and the aged-minus-fresh
       change is compared as well.
     - pending ``unbuilt:timed_paths``
   * - P3
     - The pattern ``*/cell`` also derates the end-of-life libraries, so ageing is counted twice
       when an integrator loads them with the SDC.
     - high
     - not built yet. The factors name the fresh libraries (the kit's and ours), never an
       ``_eol`` one, and a test keeps an end-of-life path's delay unchanged when the SDC is read.
     - pending ``unbuilt:derate_sdc``
   * - P4
     - An early factor above 1 lengthens the shortest delays of a fresh part and hides hold
       violations.
     - high
     - not built yet. The early factor of each edge is the smaller of 1.0 and the smallest
       ratio, tested with every ratio above 1 and with one below.
     - pending ``unbuilt:derate_sdc``

Table method
------------

The plan put every device of a cell at 50:50 under the nominal profile, access devices included.
A second simulation of the 6T outside the project showed that this rule sets the sign of the
headline figure, and the table method was built with the rule below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - With every device at its 50:50 row (6T, tt, 1.2 V), the access devices weaken with the
       rest, and the read SNM rose from 256.07 to 257.19 mV while the WTP moved only from 372.50
       to 376.50 mV. With the access devices fresh, because their word line is low nearly all the
       time, the read SNM fell to 246.02 mV and the WTP rose to 412.00 mV (largest square).
     - high
     - the duty factor follows the net on the gate. Storage-node gates take the data duty of the
       profile, word-line gates (WL, WWL, RWL) sit at 0, and any other gate net is an error.
     - ``profile-nominal-1``, ``shifts-nominal-1`` and ``-2``, ``bitcell-profile-sign-1`` and
       ``-2``. The reference deck of the next issue derives the duty from the gate net on its own.
