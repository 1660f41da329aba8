Design review
=============

ember-margin measures the read SNM, hold SNM and write trip point of its 6T and 8T bit cells by
two independent methods in one ngspice deck, ages the cells with a threshold shift on every
transistor through a series gate source, and guards that shift path with checks that share no
code with it. The shifts come from a published duty-cycle table or from oxide traps drawn for
each device (the occupancy method).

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

Findings on the design
----------------------

These findings came from readings of the design against its requirements, each with a worked
case, and from one second simulation of the cells outside the project (R24). A finding on a part
that is not built yet gives its rule as the fix and names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Eq. 1 of the occupancy method in doubles at 100 MHz. With DF = 0.5 and tau_e = 3 tau_c the
       first factor tends to 0.75, but 1 - exp(-x) cancels for x near 1e-17: tau_c = 1e7 s gives
       0.833, 1e8 s gives 0.0 and 1e9 s a domain error. Tcl has no expm1.
     - high
     - one proc computes 1 - exp(-x) for all three factors, as 2 sinh(x/2) exp(-x/2) below x = 1
       (see R25 for the range above), tested at 1e8 and 1e12 Hz with tau from 1e-6 to 1e10 s
     - ``eq1-full-1`` to ``-3``, ``eq1-high-1`` to ``-6``, ``eq1-oneminusexp-1`` to ``-6``, and the
       fault ``tauc_taue_swapped``, which ``eq1-high-1`` catches
   * - R2
     - A library of the six named periphery cells cannot map any design, because Yosys ``abc
       -liberty`` asserts without a two-input gate.
     - high
     - not built yet. ``sg13g2_nand2_1`` is characterised at every corner in the class nand_aoi.
     - pending ``periphery:liberty:sg13g2_nand2_1/*/present`` and ``unbuilt:yosys_map``
   * - R3
     - A wrong polarity or sign in the shift path moved the product deck and any check built from
       the same code together, and both SNM methods share one deck, so no named fault could fail a
       tolerance.
     - high
     - ``reference.tcl`` writes a reference netlist from the duty table and the cell netlist alone,
       with its own table reader, polarity from the model name and duty from the gate net. ``make
       check-reference`` holds read SNM, hold SNM and WTP of both cells at tt to 0.5 mV of the
       product deck.
     - ``reference-*`` tests, ``make check-reference`` in CI, and the faults
       ``nmos_instead_of_pmos`` and ``gate_offset_sign``. The end-of-life netlists of the periphery
       stay on ``unbuilt:eol_reference``.
   * - R4
     - The bit-cell benches were planned at 52 decks of 30 to 37 s over five corners and two cells,
       about 145 minutes on two cores and past signoff's run time.
     - high
     - fixed counts of decks a corner and one deck per set. The bench now runs the fresh and the
       table deck at each corner, and the occupancy samples will add fixed counts.
     - the time of ``.ci/run`` on two cores (203 s in the clean-clone run at commit 94837dd, with
       both sets, the own checks and the faults)
   * - R5
     - One bit-cell deck cost 30 to 37 s with 150,000 DC points, mostly sweeps past the flip and a
       bisection over the whole range.
     - high
     - 10 mV sweeps, 0.5 mV over the last bracket, the WTP bisection within 16 mV of the sweep's
       value, ``.measure`` rather than waveforms, about 30,000 points a deck
     - ``build/bitcell/decks.tsv`` of every run (26,269 to 31,058 points in the make run at commit 7cbfd4c)
   * - R6
     - The kit's Liberty files have no ``pg_pin`` and no ``voltage_map``, so they cannot be copied
       from the kit.
     - medium
     - not built yet. The writer adds both from the subcircuit's ports.
     - pending ``periphery:liberty:*`` rows
   * - R7
     - Derates taken over the whole grid reach 2.58 (rise) and 0.71 (fall) for inv_4 at tt at 2.5
       ns and 0.5 fF, against 1.12 and 1.06 at 100 ps and 50 fF.
     - high
     - not built yet. Factors come from a stated operating region, and the ratios left out are
       reported.
     - pending ``unbuilt:derate_sdc`` and ``unbuilt:timed_paths``
   * - R8
     - OpenSTA adds ebufn_2's Z capacitance to its net's load, so tables indexed by the external
       capacitor read 20 to 26% slow at light load.
     - high
     - not built yet. Z's tables are indexed by total net capacitance with an external capacitor of
       index - C_Z, and an own light-load check stands in where signoff places the whole index.
     - pending ``unbuilt:ebufn_2_light_load``
   * - R9
     - A set with no spread (fresh, table method) breaks the histogram, because tcllib refuses a
       minimum equal to the maximum.
     - medium
     - not built yet. One value gives one bar and one CDF step, tested with an all-equal and a
       one-element set.
     - pending ``unbuilt:bitcell_report``
   * - R10
     - A stored-value profile leaves devices at DF = 0, which a table method that refused
       everything below 50% could not take.
     - medium
     - DF = 0 is no stress and no shift, and 0 < DF < 0.5 stays an error naming the device. The
       profiles ``stored1`` and ``stored0`` are built beside ``nominal``.
     - ``dutytable-shift-1``, ``-4`` to ``-6``, ``profile-stored-1`` and ``-2``,
       ``shifts-stored-1``
   * - R11
     - Refining the periphery grid in CI took 28 to 78 minutes, about 5,000 transients a corner.
     - high
     - not built yet. The grid is refined once outside CI and committed, and CI runs it with a
       fixed step limit.
     - pending ``periphery:liberty:*`` rows
   * - R12
     - Four faults would have multiplied the playback to 1,414 device decks and copied a large
       build folder four times.
     - medium
     - one ngspice process per shift set, a fixed playback list, fault commands that run their own
       small decks, and no waveforms in build/
     - ``make check-playback``, the three ``[[fault]]`` entries of the bit-cell configuration
   * - R13
     - The table's shifts are for ten years. Labelling them with the aged point of 1e8 s would
       relabel them silently.
     - low
     - they are applied at the aged point with the caption "the table's end-of-life shifts, applied
       at the aged point" under every aged table
     - ``report-aged-4`` and ``reports/bitcells.md``
   * - R14
     - CI would fail on a ``tool:`` row that R8 allows, because every pending arc row failed CI.
     - medium
     - a ``tool:`` row is allowed while the make target of its own stand-in check exists, and CI
       runs that target
     - ``pending-gate-3`` and the stand-in loop of ``.ci/run``
   * - R15
     - Millivolts read as volts put 34 to 69 V on the gates. The SNM decks then stop, and a crash
       is no catch.
     - medium
     - this fault fails the table test on the shift value
     - the fault ``mv_read_as_volts``, caught by ``dutytable-read-2``
   * - R16
     - Energy, leakage and max_capacitance had no own check, and signoff compares rise plus fall
       energy within a factor of 1.35, so swapped rise and fall energy would pass.
     - medium
     - not built yet. A second simulation at one point checks rise and fall energy apart and one
       leakage state, and max_capacitance must equal the last grid point.
     - pending ``unbuilt:power_leakage_checks``
   * - R17
     - ebufn_2's load grid started at 0.5 fF, below C_Z (about 4.5 fF), so index - C_Z went
       negative.
     - medium
     - not built yet. ebufn_2's grid starts above C_Z.
     - pending ``periphery:liberty:sg13g2_ebufn_2/*/present``
   * - R18
     - The ``delvto`` second simulation was planned but fed no check.
     - low
     - ``make check-second-simulation`` holds read SNM and WTP of the 6T at tt, aged by ``delvto``,
       to 0.5 mV of the gate-source deck, after a test has fixed the sign of ``delvto`` on each
       polarity
     - ``delvto-sign-1`` to ``-4`` (the PMOS four-digit case is the listed miss ``delvto-sign-4``), ``delvto-compare-1`` to ``-9`` and ``make check-second-simulation`` in CI
   * - R19
     - The playback limit test "0.6 mV off fails" could not fail on a 33.75 mV shift, since 2% of
       it is 0.675 mV.
     - low
     - the absolute limit is tested on a 10 mV shift and the relative limit on the 68.57 mV PMOS
       shift
     - ``playback-judge-1`` to ``-6``
   * - R20
     - The WTP was planned for one write direction. With the Q-side pull-up alone shifted by 68.57
       mV (6T, tt, 1.2 V), writing Q from 1 to 0 rose from 372.25 to 401.75 mV while writing it
       from 0 to 1 stayed at 372.25 mV, so one direction would report a better write that the cell
       does not have.
     - high
     - both directions by both methods, and the cell's WTP is the lower
     - ``snm-hand-1`` and ``snm-hand-2``, whose lower write is on opposite sides, and
       ``bitcell-direction-2``
   * - R21
     - The 10% timed-path gate passes an SDC with no ageing in it. An inverter chain that ages by
       1.09 is 8.3% slower than fresh, which is inside 10%.
     - high
     - not built yet. Fresh plus the SDC's late factors must be no faster than the end-of-life path
       in ngspice, the early factors no slower than fresh, and the aged-minus-fresh change is
       compared as well.
     - pending ``unbuilt:timed_paths``
   * - R22
     - The pattern ``*/cell`` also derates the end-of-life libraries, so ageing is counted twice
       when an integrator loads them with the SDC.
     - high
     - not built yet. The factors name the fresh libraries (the kit's and ours), never an ``_eol``
       one, and a test keeps an end-of-life path's delay when the SDC is read.
     - pending ``unbuilt:derate_sdc``
   * - R23
     - An early factor above 1 lengthens the shortest delays of a fresh part and hides hold
       violations (100 ps fresh against a 103 ps minimum reads 106 ps).
     - high
     - not built yet. The early factor of each edge is the smaller of 1.0 and the smallest ratio,
       tested with every ratio above 1 and with one below.
     - pending ``unbuilt:derate_sdc``
   * - R24
     - With every device at its 50:50 row (6T, tt, 1.2 V) the access devices weaken with the rest,
       and the read SNM rose from 256.07 to 257.19 mV while the WTP moved only from 372.50 to
       376.50 mV. With the access devices fresh, because their word line is low nearly all the
       time, the read SNM fell to 246.02 mV and the WTP rose to 412.00 mV (largest square).
     - high
     - the duty factor follows the net on the gate. Storage-node gates take the data duty of the
       profile, word-line gates (WL, WWL, RWL) sit at 0, and any other gate net is an error.
     - ``profile-nominal-1``, ``shifts-nominal-1`` and ``-2``, ``bitcell-profile-sign-1`` and
       ``-2``, and the reference deck, which derives the duty from the gate net on its own
       (``reference-shifts-1``, ``make check-reference``)
   * - R25
     - The sinh form of 1 - exp(-x) overflows past x = 1421, and tclsh gives a domain error at
       x = 1500. At DF 0.5 and 1e8 s the third factor of Eq. 1 passes that for every trap with a
       time constant below 3.5e4 s, which nearly every device carries, while tests with tau up to
       1e10 s never reach it.
     - high
     - the sinh form below x = 1 and the plain form above, where nothing cancels
     - ``eq1-oneminusexp-1`` to ``-6`` (x = 1e-17, 0.5, 1, 1e3, 1e6 and both sides of 1), and
       ``eq1-high-6`` (tau_c = 1 s at 1e8 s)
   * - R26
     - With the calibration at 1e8 s on the table's ten-year rows, the assumed t^(1/6) growth would
       put the occupancy method's ten-year PMOS mean at 83.0 mV against the row's 68.57 mV
       (68.57 x 3.156^(1/6)), a difference made by the calibration alone.
     - medium
     - the calibration sits at ten years (3.156e8 s, DF 0.5), where the table holds, and the
       1e8 s figures follow from the time axis at 0.826 of the ten-year shift
     - ``occupancy-calibration-1`` and ``-2``, and the map's ``time_1e8`` target
       (``occupancy-targets-1`` and ``-2``)
   * - R27
     - Seeds keyed by cell, corner, sample and device give each corner and each cell its own
       traps, so a corner, supply or 6T/8T difference would mix the sampling spread into the
       effect, and one shift set at every corner would not hold.
     - medium
     - the seed of a device comes from the base seed, the sample number and the instance name
       only, so corners, supplies and the common 6T/8T core are paired
     - ``occupancy-sets-3`` (sample 7 alone and in a run of ten), ``cli-bitcell-7`` (the decks
       at tt and ss), ``occupancy-sets-6`` (6T and 8T core)
   * - R28
     - A calibration bound of two standard errors fails a correct calibration about one time in
       22 per polarity, and under a fixed seed it fails for good. On a large draw it tests the
       quadrature rather than the calibration.
     - low
     - a fixed 1% bound on a draw of at least 10,000 devices per polarity, which still fails a
       factor of 2 and the NMOS oxide in place of the PMOS one (13.7%)
     - ``occupancy-calibration-1`` and ``-2`` (10,000 devices each), ``occupancy-amplitude-1``
   * - R29
     - The bench budget counted 8 s a deck, but an occupancy deck holds two ages. A count of
       135,700 DC points a deck did not match the 26,269 to 31,058 points of one age at three
       supplies in the landed decks (the bit-cell report of the 7cbfd4c run).
     - medium
     - The point limit is per age (60,000 for a two-age deck), the budget counts two-age decks,
       and ``make`` in CI runs occupancy samples 1 to 3 only, because the signoff benches run the
       full counts.
     - ``bitcell-ages-3``, the deck table of ``make SAMPLES=3`` (two ages a deck, points per age)

Guards of the shift path
------------------------

The reference check, threshold playback, the delvto second simulation, the three faults and the
listed misses of the test runner were given to a fresh reader with the requirements, who planted
bugs in a copy of the project and ran the checks against them. The planted bugs that were caught
by a verdict were word-line gates at 50:50, the 60% row read for 50%, ``stored1`` in place of
``nominal``, one pull-down left unshifted and an inverted PMOS ``delvto`` sign. The three fault
patches applied and each was caught by its check rather than by a crash. The findings below were
fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Two figures exactly one 0.5 mV step apart came out 0.50000000000000044 or
       0.49999999999994493 mV in doubles, depending on the values, so the reference check failed a
       read SNM one step apart and passed a WTP one step apart.
     - medium
     - differences are rounded to the nanovolt before they are judged, as in the delvto check
     - ``reference-judge-5``
   * - G2
     - The checks compared figures read on a 0.5 mV grid against a 0.5 mV limit. A delvto sign 1.2%
       too large passed with every difference at or below 0.500 mV, although the WTP moved by 0.600
       mV when read finer, and the stock delvto check passed at exactly 0.500 mV where the true
       difference was 0.050 mV.
     - medium
     - the check decks use a 50 uV fine step and ten bisection halvings (31 uV), and the
       bisection's width is echoed from ngspice and judged with an allowance for the six digits of
       its stored ends. The 1.2% plant now fails by 0.600 and 0.631 mV.
     - ``bitcell-figures-11``, ``-15`` and ``-16``, and ``make check-second-simulation`` (largest
       difference 0.150 mV)
   * - G3
     - A listed miss whose body stopped with an error counted as an allowed miss, so a crash
       passed.
     - medium
     - the runner records an error in a listed miss and fails the run
     - ``runner-miss-3``
   * - G4
     - A second test under a listed name hid its failure under the same miss row, a miss row naming
       no test went unnoticed, and the suite held two tests named ``spice-run-8``.
     - low
     - a name given twice fails the run, and a full run fails every miss row that names no test.
       The second ``spice-run-8`` is now ``spice-run-9``.
     - ``runner-miss-4``, ``runner-miss-5``
   * - G5
     - Playback set the shifted state with ``alterparam`` from the shift set, so a fault in the
       ``.param`` lines that the bit-cell decks read passed playback with no error.
     - low
     - the shifted sweep runs first on the ``.param`` lines as written, and only the zeros are set
       with ``alterparam``
     - ``playback-deck-1``
   * - G6
     - ``ember reference -limit abc`` ran every deck before it failed on the limit.
     - low
     - the limit is checked before any run
     - ``cli-reference-1``
   * - G7
     - The reference comparison looked only at the figures the product listed, so a product with
       one figure passed, and a figure given twice passed.
     - low
     - every figure must appear exactly once on both sides
     - ``reference-judge-3`` and ``-4``
   * - G8
     - The worst device of a passing playback was not tested with unequal values in both orders.
     - low
     - a test gives the summary the worse device first and last
     - ``playback-summary-1``

Input checks and results
------------------------

A second review tried the table method as a new user would and ran a seeded draw of 16 code
changes (seed 7331) against the tests. Two of the changes survived (D8 and D9). The findings
below were fixed. D10 is a fault of the first version of the fix for D6, found by its test.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A duty table written in volts (0.03375 under ``nmos_shift_mv``) was read, and the aged run
       gave near-fresh figures with exit status 0. A negative shift was read too.
     - high
     - the reader refuses a shift outside 1 to 1000 mV with the file, line, column and value
     - ``dutytable-read-13`` to ``-15`` and ``-17``
   * - D2
     - A shift that had lost its decimal point (6857) failed only in the deck, as a butterfly that
       changes sign five times.
     - medium
     - the same bound, so it fails at the table's line
     - ``dutytable-read-16``
   * - D3
     - Shifts that fall as the duty rises were read and interpolated.
     - low
     - the reader refuses a fall per polarity, naming both lines; equal neighbours are read
     - ``dutytable-read-18`` to ``-20``, ``dutytable-shift-9``
   * - D4
     - A table whose tabs were turned into spaces failed with "... which is not in percent".
     - low
     - a header or row that splits into the right count on spaces names the separator
     - ``dutytable-read-21``, ``-22``
   * - D5
     - The report's "with local changes" stamp did not look at ``data/``, so a report made from an
       edited duty table looked clean.
     - medium
     - ``data`` is among the stamp's paths
     - ``report-run-1``
   * - D6
     - After a good run, a failing rerun in the same folder left the old ``samples.tsv`` and
       ``deck.tsv`` beside the new failing deck, so a later merge could take stale figures.
     - high
     - a run clears its tables when it starts, and every file is written under a temporary name
       and renamed when complete, the merges of the Makefile included
     - ``cli-bitcell-4``, ``files-write-1``
   * - D7
     - ``make`` on a clean clone rewrote the committed ``reports/bitcells.md`` (its stamp line), so
       ``git status`` was dirty.
     - low
     - ``make`` writes its report under ``build/``, and ``make report-sample`` refreshes the
       committed sample
     - ``.ci/run``, which fails when ``make`` changes ``git status``
   * - D8
     - Dropping ``dc_points`` from the header of ``deck.tsv`` went unnoticed, because no test read
       the header of a real run and nothing read ``build/bitcell/decks.tsv``.
     - low
     - the report reads the merged deck table strictly, checks that it covers the same runs as
       the samples, and prints the DC points per set
     - ``report-decks-1`` to ``-7``, ``make report``
   * - D9
     - The reference's error for a table with the 50% row twice could swap its path and duty, and
       no test noticed.
     - low
     - a test of the repeated row with the exact message, which now names both lines
     - ``reference-row-4``
   * - D10
     - With the temporary name of D6, a file written onto a name taken by a folder was moved into
       that folder by the rename, and the write reported success.
     - low
     - a write onto a folder is refused before anything is written
     - ``files-write-2``
   * - D11
     - ``make test`` printed the listed miss as ``FAILED`` just above "0 failed".
     - low
     - the runner prints a listed miss that fails by its result as a listed miss, and one that
       stops with an error still as ``FAILED``
     - ``runner-miss-7``, ``runner-miss-8``

Occupancy method
----------------

The occupancy method gives every device a Poisson number of oxide traps, each with a capture
time, an emission time and an amplitude, and sums the amplitudes weighted by their occupancy
(Eq. 1 of *Bias Temperature Instability analysis of FinFET based SRAM cells*). The times come
from a map of two lognormal components per polarity, fitted to the duty rows and an assumed
t^(1/6) growth, and the trap density makes the mean shift equal the duty table's 50:50 row at
ten years. A device's draw depends only on the base seed, the sample number and the
instance name.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - Every Eq. 1 test of commit 34a49dd had f tau well above 1, where the first factor is its
       high-frequency limit or 1, and a first factor written as that limit passed them. The NMOS
       map that ``make cet-map`` wrote at commit bba107f put a component at a median tau_e of 2.5
       periods, where the limit and Eq. 1 differ. The ageing note also said that this
       component's traps reach their equilibrium long before 1e6 s, but they fill and empty
       within every period.
     - medium
     - Eq. 1 against the two-state recursion at f tau from 0.01 to 10 (144 points), and the
       low-frequency limit. The note says that Eq. 1 gives the occupancy at the end of a stress
       phase, which the DC deck applies, and that a cycle average of such traps would be lower.
       The method keeps Eq. 1 as its source gives it.
     - ``eq1-cycling-1`` to ``-3``
   * - O2
     - The NMOS miss at DF 0.9 (+1.415% in the map that ``make cet-map`` wrote at commit
       bba107f) came from the quadrature's bound on mu_c (-6), on which the fit ended. With the
       bound at -14 the same starts reach mu_c -6.97, and every NMOS target is met within 0.23%
       (the map of commit 246c795).
     - medium
     - the lower bound of mu_c is -14 and the grid reaches six spreads past it, the map was
       refitted, and a test checks that the stored map is a local optimum in every number not
       on a bound
     - ``cetfit-residual-1``, ``cetfit-optimum-1``, ``make check-cet-map``
   * - O3
     - The PMOS fit of commit bba107f ended on the upper bound of mu_c (12), and that bound set
       its trap density of 71,582 per um^2 (1,396 traps in the pull-up). Fits with the second
       mu_c held at other values met the targets about as well with very different densities.
       The targets do not fix how many traps lie out of reach.
     - medium
     - the upper bound is a stated choice, 1e10 s (thirty times the ten-year span), given with its
       reason in the map file, and the notes say that a component on it sets n_T. The spread that
       the method adds barely depends on the choice.
     - ``occupancy-targets-1`` to ``-4`` on the refitted map
   * - O4
     - Tcl's ``rand()`` has a cycle of 2^31 - 2. Over samples 1 to 200 of both cells some device
       streams overlapped and shared part of their traps, and the PMOS calibration draw reused
       some of its own numbers.
     - low
     - L'Ecuyer's combined generator (period about 2.3e18), started from two FNV-1a hashes of the
       device's key, in place of ``rand()``
     - ``occupancy-traps-1``, ``occupancy-poisson-1`` to ``-4``
   * - O5
     - ``1e400`` passed as a number, because Tcl reads it as Inf. Eq. 1 took tau_c = 1e400, f =
       1e400 ended in a bare domain error, and the Poisson draw of 1e400 never returned.
     - low
     - a number must be finite after it is read
     - ``numbers-finite-1`` to ``-3``
   * - O6
     - ``occupancy-sets-4`` compared two calls that cannot differ, because the corner is not an
       input of the shift set.
     - low
     - a test runs the bit-cell command at tt and at ss to the written deck and compares the
       shifts that the decks take
     - ``cli-bitcell-7``
   * - O7
     - ``-sample 07`` drew sample 7 but named its folder and rows 07, and ``-sample 08`` was
       refused as bad octal.
     - low
     - a sample number is read as decimal and used in that form everywhere
     - ``cli-bitcell-6``, ``cli-bitcell-7``, ``summary-sample-1``
   * - O8
     - The ageing note put the lower hold lobes of sample 1 down to the cell's asymmetry alone,
       while its NMOS shifts at 1e8 s are also below the table's 33.75 mV, and it called a
       difference of well under one standard error "about one".
     - low
     - the note gives both causes and the figures as computed
     - the ageing note, section *Occupancy method*
   * - O9
     - Nothing committed tied the stored numbers to the fit. A refit with ``make check-cet-map``
       gave the committed file byte for byte.
     - low
     - ``make check-cet-map`` refits under ``build/`` and compares, outside CI (about 15 minutes),
       and ``cetfit-optimum-1`` runs in CI
     - ``make check-cet-map``, ``cetfit-optimum-1``

Bit-cell Monte Carlo
--------------------

Each occupancy sample is one deck that measures every metric, both methods and the three
supplies at 1e8 s and at ten years, switching the shifts with ``alterparam``. ``make`` runs 50
samples at every corner, the signoff benches run the same counts on signoff's netlist, and the report gives the mean, standard deviation and 3-sigma point of every figure with
plots and the published trends. The rows below were found while it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - The CI budget counted 8 s for a two-age deck. In the make run at commit 064064e the
       two-age decks took 15.3 to 37.1 s and the one-age decks 10.5 to 17.4 s, with eight decks
       sharing eight cores, and a one-age occupancy deck took 7.2 s alone (the ageing note), so
       the signoff benches cost about twice the planned CPU time.
     - medium
     - none in the design. The counts are the specification's, and the whole of CI still ends
       well within its limit. The closing note of each issue gives the measured CI time.
     - the ``seconds`` and ``dc_points_age`` columns of ``build/bitcell/decks.tsv``
   * - M2
     - Under signoff ``nproc`` gives 1, because signoff sets ``OMP_NUM_THREADS=1`` and runs
       several benches at once. Each bench then runs its decks one at a time, so a bench of 52
       decks at one corner sets the wall time of the spec check.
     - low
     - none. More jobs per bench would put about 80 ngspice processes of 70 to 90 MB each on
       eight cores while the other corners run. ``EMBER_JOBS`` sets the count by hand.
     - ``bitcell-bench-5``
   * - M3
     - gnuplot exits 0 after a warning, for example when it skips a data set, and leaves a PNG
       with a curve missing.
     - medium
     - a plot fails on any line that gnuplot writes to stderr, and on a missing or non-PNG file
     - ``plot-6`` to ``plot-9``
   * - M4
     - A failing occupancy deck stopped make with the path of its deck only, so the sample and
       its trap seeds had to be worked out from the folder name.
     - low
     - the error names the sample, the cell, the corner and the key of the trap seeds
       (``7919/K/<device>``)
     - ``cli-bitcell-8``
   * - M5
     - The second age could silently keep the first age's shifts if ``alterparam`` did not
       reach the gate sources inside the cell's subcircuit.
     - high
     - a test runs the two-age deck and the one-age decks of both ages and requires equal
       figures
     - ``bitcell-ages-3``
   * - M6
     - ``make`` ran 10 occupancy samples at ss, ff, sf and fs, below the specification's 50.
     - high
     - 50 samples at every corner in ``make`` and ``bitcells-full``
     - ``occupancy-plan-1`` to ``-4``

Periphery characteriser
-----------------------

The periphery cells are characterised from the kit's plain subcircuits, one ngspice process per
arc and side state running every grid point, into one Liberty per cell and corner that make
merges. signoff re-simulates every table on and between grid points and compares the library
with the kit's own tables. The rows below were found while the fresh tt library was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - At ngspice's default ``reltol=1e-4`` with a step limit of a fiftieth of the ramp, the
       20-80% time of ``sg13g2_inv_4`` came out 3% long against a run with a hundred times finer
       step, which uses most of signoff's 5% bound.
     - high
     - ``reltol=1e-6`` and a step limit of a tenth of the ramp (floor 2 ps), within 0.35% of the
       fine run on full grids of inv_4, buf_8 and nand3_1
     - ``char_nldm.test`` (the inv_4 run against a hand-written second simulation)
   * - P2
     - A settle window that shrank with the load cut short the slow charging of the stack nodes
       of ``sg13g2_nand2_1``, and its ``rise_power`` dropped by 3.6%.
     - medium
     - one window per deck from a pilot run at the fastest slew and largest load, and every
       point must bring its output within 1% of the rail before the next edge
     - ``char_nldm.test`` (the settle limit just inside and just past)
   * - P3
     - The internal power of one edge is not the kit's (median errors of 110 to 185% on the kit's
       own points), because the charge of the PMOS gate returns to the supply on a rising input.
     - low
     - none. The sum of rise and fall is close to the kit's, and that sum is what signoff
       compares. The periphery note states the definition.
     - signoff's energy items of the arcs check
   * - P4
     - Yosys keeps converted libraries in a cache under ``/tmp``, and two runs side by side
       printed a warning on the cache's rename, which the mapping check counts as a failure.
     - low
     - every Yosys run gets its own ``TMPDIR``
     - ``mapping-1`` to ``-3``
   * - P5
     - OpenSTA prints each path's arrival twice, the second time negated in the slack sum, so
       a plain count of arrival lines gave four.
     - low
     - the arrival lines are read as non-negative numbers and exactly two are required
     - ``mapping-2`` (the latest arrival against the sum of its three stages)
   * - P6
     - The warning pattern of the mapping check used ``\b``, which a Tcl regular expression
       reads as a backspace, so OpenSTA's "Warning 1294" passed unseen.
     - high
     - the patterns use ``\y``, Tcl's word boundary
     - ``mapping-4``, ``mapping-5``
   * - P7
     - In clean-clone CI runs on 2 cores with a bare environment (``env -i``), ``mapping.test``
       never ended, at this issue's first commits and at commit 39a4c38 alike.
       Yosys sat in synth's own ``abc`` pass, waiting on a pipe for the prompt of the
       ``yosys-abc -s`` process that it keeps open between calls, and that process waited in
       ``poll``.
     - high
     - synth runs with ``-noabc``, and the one ``abc -liberty`` call goes through a wrapper
       script under another name, which Yosys starts afresh for each call (seen with
       ``strace``: ``-s -f abc.script`` instead of a bare ``-s``). On the small library of the
       mapping tests the predecoder now maps to 12 cells instead of 14, and on the tt and
       ``tt_eol`` libraries to the same 14 as before.
     - ``mapping-1`` to ``-3`` (``mapping-2`` recomputed by hand for the new netlist, 0.1408 ns)
   * - P8
     - With a bare environment the locale is C, and gnuplot warned "iconv failed to convert
       degree sign" on every plot script, which the plot runner treats as a failure.
     - medium
     - gnuplot runs with ``LC_ALL=C.UTF-8``, since the scripts are UTF-8
     - ``plot-12``
   * - P9
     - OpenSTA times a stage loaded only by kit cell inputs slower than the transistors, because
       the pin capacitance counts Miller charge after the switch.
     - high
     - none yet, and the periphery note states it
     - pending ``unbuilt:timed_paths``

Periphery at end of life
------------------------

The four periphery cells are aged with the table method at the 50:50 row and written into a
``tt_eol`` library through gate-source templates, while signoff times that library against
netlists that ``checks/reference.tcl`` writes with the shifts in place. This plan was tried
against its requirements with aged copies of the kit's cells run through
``ember::char::measureArc`` before anything was built, and the rows below give each finding with
what was built for it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - The refined grids stopped at 9 points with midpoints still 3.6 to 4.6% off, and their
       probes lay on one axis at a time. At the centre of a grid cell the tables could miss 5% or
       2 ps: inv_4 ``cell_rise`` at 0.6965 ns and 57.06 fF read 209.35 ps against 226.08 ps
       (-7.40%). signoff draws one such centre per arc and edge. Its draw on the nand3_1 B to Y
       rise (0.6965 ns, 23.91 fF) read 299.9 ps against 317.3 ps (-5.5%) in the clean-clone CI
       run at commit c27242a, which kept nand3_1 out of the tt library.
     - high
     - ``make grids`` now refines at tt and ``tt_eol`` together on axis midpoints and cell
       centres (3% and more than 1 ps), splits every failing interval in a round and allows 17
       points an axis. In the ``make grids`` run whose files commit b41dd5e holds, the grids grew
       to 14 by 14 (inv_4), 12 by 9 (buf_8), 13 by 11 (nand2_1) and 12 by 11 (nand3_1), with
       worst centres of 2.26 to 2.67%. nand3_1 is back in the tt library.
     - ``grid-refine-2`` to ``-9``; ``char-centre-5`` simulates the worst centre that the grid
       file records at both corners; signoff's arcs
   * - E2
     - The Liberty rule did not list ``tcl/ember/ageing/*.tcl`` or the duty table as inputs, so
       a fault planted in the shift path would rebuild nothing, and a fault in ``netlist.tcl``
       would rebuild every cell.
     - high
     - the ``tt_eol`` rule lists them, and each fault's build makes the ``tt_eol`` Liberty of
       inv_4 alone and merges the corner, with ``fails = "arcs:sg13g2_inv_4/tt_eol/*"``
     - ``faults-make-1``; signoff's faults check
   * - E3
     - Neither the product path nor ``reference.tcl`` gave a periphery gate a duty: both refused
       the gate of ``xp0`` in ``sg13g2_inv_4`` because it is neither a storage node nor a word
       line. Taking 50:50 for any other net would age a bit cell with a misspelt node silently.
     - medium
     - the kind of cell follows from where its subcircuit comes from (the kit's standard-cell
       file), in each path by its own code. ``nominal`` puts every periphery transistor at
       50:50, ``stored1`` and ``stored0`` are refused on a kit cell, and an unknown net of a bit
       cell stays an error
     - ``profile-periphery-1`` to ``-3``, ``reference-periphery-1`` to ``-3``
   * - E4
     - The upper NMOS of a NAND stack sees a gate-source voltage of about 0.17 V when a lower
       input is low, yet the locked profile gives it the 50:50 row, and it carries most of the
       nand fall ageing (nand2_1 +8.5% against +2.6% with the stacked NMOS fresh).
     - medium
     - the profile is locked, so it stays. The Liberty comment says so, and
       ``reports/periphery.md`` gives the nand fall ratios with the stacked NMOS fresh beside the
       locked ones
     - ``ratios-run-1`` (nand2_1 A fall with xn0 fresh, 193.92 ps at 63 ps and 35.57 fF)
   * - E5
     - Every kit cell names its devices ``xp0``, ``xn0`` and so on, so ``dvt_xn0`` and the
       reference wrappers repeated across cells. ngspice keeps the first of two equal
       subcircuits with a warning that the runner did not treat as a failure, and takes the
       last of two equal parameters silently.
     - medium
     - periphery parameters are ``dvt_<cell>_<instance>``, wrappers ``ref_<cell>_<instance>_<polarity>``
       and templates ``<cell>_dvt``, and the runner fails on "redefinition of". The periphery
       cells draw no occupancy samples yet, so no trap seed is keyed by cell
     - ``char-template-5`` and ``-6``, ``reference-spice-1``, ``netlist-periphery-1``
   * - E6
     - CI took about 46 minutes on 2 cores, past the 45 of the budget and within the
       specification's 60, and the end-of-life library adds characterisation time.
     - medium
     - one-cell fault builds. The larger grids of E1 cost more CPU than planned. Clean-clone CI
       runs side by side on 2 cores each took 3,016 s at commit 1325102 against 2,624 s at
       commit 39a4c38, so CI now takes 50 minutes on 2 cores, within the specification's 60 and
       past the architecture's 45
     - the closing notes
   * - E7
     - The swapped polarities move inv_4 by about 7% at a middle point, not the 20% that belongs
       to the inverted sign, and on buf_8 the two nearly cancel (-0.2%).
     - low
     - both faults are built on inv_4
     - signoff's faults check
   * - E8
     - The fall energy of inv_4 is negative at 67 of 81 grid points and near zero at slow slews,
       so a 5% check at such a point is ill-posed.
     - low
     - the energy check takes 63 ps and 89.63 fF, where the output settles fully, and its error
       against the magnitude of the second simulation's value
     - ``energy-judge-*`` (5% either way on a negative and a positive energy), ``energy-run-1``
   * - E9
     - A subcircuit without ``.ends`` was refused by both netlist readers, but with another
       reason.
     - low
     - both readers name the missing ``.ends``
     - ``netlist-ends-1``, ``reference-ends-1``

Periphery at end of life, as built
----------------------------------

The built change at commit 52dbbba was given to a reader who had no part in it, with the
issue's requirements, and tried against them in a clone. The reader simulated 17,608 table entries off the grid
(quarter points and cell centres of all four cells at tt and ``tt_eol``) on the netlists that
signoff runs, and found none past 3% and 1 ps (worst 2.70%). ``signoff run --only arcs`` passed
with its own draw and with seeds 2 to 7 (worst of 392 between-point items 2.28%). Both faulted
inv_4 libraries moved 180 to 196 of 196 delay entries past 5% and 2 ps. The rows below are what
did not hold.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - ``energy.test`` edited the committed inv_4 sample by its text, and the refined grid
       changed that text, so three of its cases failed.
     - high
     - the tests read ``tests/cases/char_inv_4_tt_fresh.lib``, the tt Liberty of issue 16,
       which no grid change touches
     - ``energy-library-1``, ``-2`` and ``-5``
   * - F2
     - ``reports/periphery.md`` was not committed.
     - medium
     - committed, from ``make periphery-report-sample``
     - the report itself
   * - F3
     - ``make libs`` on 2 cores of that clone took 6:14 and about 588 s of CPU, and the
       change adds about 530 s of CPU to CI in all, so CI stays past the architecture's 45
       minutes.
     - medium
     - none. The refined grids hold the bound between grid points, and the specification's 60
       minutes stand. E6 gives the CI time measured on clean clones.
     - E6
   * - F4
     - The point of ``char-centre-3`` became a grid point, so the test can no longer fail for
       interpolation, and only inv_4 had a test between grid points.
     - low
     - ``char-centre-6`` takes the four centres around the old point, and ``char-centre-7``
       simulates the worst centres that the grid files of buf_8, nand2_1 and nand3_1 record, at
       both corners
     - ``char-centre-6``, ``char-centre-7``
   * - F5
     - On the refined grid, the zero-volt template differs from the plain subcircuit by 0.112%
       on ``fall_power`` at 158.1 ps and 546 fF, and the 0.1% test looked at the timing tables
       only.
     - low
     - ``char-template-4`` compares all six tables with those of issue 16 on their own grid
       (worst 0.0817%, ``fall_power`` 0.0637%). The refined grid has no plain-subcircuit tables
       to compare with, so the 0.112% point stays untested.
     - ``char-template-4``
   * - F6
     - The stacked-NMOS template of the ratio report and the product template of nand2_1
       shared parameter names. In one deck the aged xn0 source read 0 V, and the run passed.
     - low
     - the report's template names its parameters after itself
     - ``ratios-run-2``
   * - F7
     - The product reader took any instance whose model name holds "nmos" as a transistor
       (``X0 X A VDD VSS my_nmos_buffer``), and refused another cell's instance without naming
       the cell or the instance.
     - low
     - in a kit cell only the kit's MOS devices are taken, and the refusal names the
       instance, the cell and the model
     - ``netlist-periphery-2``
   * - F8
     - The fault builds merged ``cells/*.lib``, so a left-out cell's old file would enter the
       faulted library but not the clean one.
     - low
     - the builds call ``make merge-tt_eol``, which merges the cells of the corner's library
       rule without a rebuild
     - ``faults-make-3``
   * - F9
     - The Liberty rules listed every ``tcl/ember/*.tcl``, so an edit of the ratio report
       remade all eight cell libraries.
     - low
     - the rules list the modules that the characteriser runs
     - ``faults-make-4``
   * - F10
     - The rows E2 to E9 still read "not built yet".
     - low
     - the rows give what was built
     - this file

Liberty conventions and the CI sample
-------------------------------------

A reading of the written tt and ``tt_eol`` libraries apart from the project (V) changed the
periphery measurement and the Liberty conventions, and a reader who had no part in that change
tried to break the new plan (D). Each finding was reproduced before the plan changed. R34 and R36
are built with the CI sample of issue 25. The others are built by the issue that each row names
and stay open until it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R30 (V)
     - The straight input ramp made the fresh tables fast against the kit's, with medians of 0.926
       to 0.991 per cell and arc kind and inv_4 and buf_8 below 1 up to the 90th percentile. The
       kit's inv_4 driven through the kit's inv_2 came within 0.967 to 1.021 of its tables at 94
       to 720 fF.
     - medium
     - one normalized edge from a kit driver, with the same points in signoff's ``[models]
       waveform``, adopted when every arc kind's median moves closer to 1. Not built yet.
     - issue 26, the study of ramp against edge on inv_4 and nand2_1
   * - R31 (V)
     - Pin capacitance integrated over the whole settle window took in the Miller charge of the
       output edge, so every pin read 1.13 to 1.30 times the kit's value with rise equal to fall,
       and the predecoder path grew 6.8%.
     - medium
     - the capacitance that gives a driver the same delay as the real pin, its window chosen by
       delay matching at three driver slews within 2%, rise and fall apart. Not built yet.
     - issue 26, the delay-matching runs
   * - R32 (D)
     - A session that reads the kit's library and then our end-of-life one takes our tables but
       links each instance to the kit's cell, so a derate on the kit's cells reaches the aged
       tables. Two inv_4 in series went from 0.1990 ns to 0.2985 ns under a factor of 1.5.
     - high
     - one SDC per fresh library set, and no derate SDC in a session that holds an end-of-life
       library. Not built yet.
     - pending ``unbuilt:derate_sdc``; the integrators' note of issue 26
   * - R33 (D)
     - A mapping check of the mixed session cannot pass. ABC aborts on two libraries with the
       same cell names, and OpenSTA warns (1110) that our ``pg_pin`` groups are missing from the
       kit's cells.
     - medium
     - every library is mapped and timed alone. The mixed session is documented and not gated.
     - ``make check-mapping``, which maps and times each written library alone; the note of issue 26
   * - R34 (D)
     - A CI sample of inv_4 alone at four corners writes libraries that Yosys cannot map (no
       two-input gate), leaves six cells unbuilt at corners where signoff judges every cell, and
       gives the derates no pair of libraries.
     - high
     - CI takes whole corner pairs. ``signoff/periphery-tt.toml`` holds every built cell at tt
       and ``tt_eol`` on the locked ``periphery-tt.limits.toml``, ``signoff/periphery-corners.toml``
       holds inv_4, buf_8 and nand2_1 at every locked corner (S1), and the sample is one list in
       the Makefile (``SAMPLE_PAIR``, ``SAMPLE_CORNER_CELLS``, ``SAMPLE_COUNT``).
     - ``make check-mapping`` in CI maps the predecoder with every library of the sample;
       ``sample-1`` to ``sample-16``
   * - R35 (D)
     - A commit hash in the written Liberty makes the committed sample differ from every
       rebuild, so ``[[rebuilt]]`` would fail at each landing.
     - medium
     - no commit goes into a Liberty file. The reports and the run log name it.
     - signoff's ``[[rebuilt]]`` in ``signoff/periphery-tt.toml``; the comment attribute of issue 26
   * - R36 (D)
     - The periphery budget counted cells, but the cost follows runs times grid points (0.276 s a
       run-point in ``make -j3 libs`` of a7b7726), so the whole product is about 83 minutes of
       CPU and not 48.
     - medium
     - the budget counts run-points, CI builds the fixed sample, and the whole product is signed
       off by ``make signoff-full`` outside CI. On 2 cores of a clean clone, CI took 1,726 s at
       commit a7b7726 (1,120 s of it the signoff benches of 200 decks) and 813 s at commit
       064c902 (241 s for the benches of the sample's 50 decks).
     - the 2-core CI runs of issue 25 and their stage seconds

The CI sample, as built
-----------------------

The rows S1 to S5 were found while the sample was built, each by the run that the row names. The
built change at commit 875f701 was then given to a reader who had no part in it, with the
requirements of the sample, and tried in its own clones (T1 to T7). The reader ran ``.ci/run``
on 2 cores of a fresh clone, the scope switches, a fault build, a stand-in for a signoff run
that cannot read its configuration, and the deviations S1, S3 and S4 again, and judged those
three sound. A whole ``make signoff-full`` and any build at ss were not part of that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - A library of inv_4 and nand2_1 alone cannot be mapped. ``ember mapping`` on the two cells
       at tt stopped in ABC with "Library with only 2 cell classes cannot be used" and "Current
       library is not available", so the corner sample as planned would write unmappable libraries
       at ss, ff, ss_eol and ff_eol.
     - high
     - buf_8 joins the corner sample, the cheapest third cell class (108 run-points a corner
       against 396 for nand3_1). With inv_4, buf_8 and nand2_1 the predecoder maps to 8 inv_4
       and 8 nand2_1.
     - ``make check-mapping`` on the corner-sample libraries of tt and ``tt_eol``; ``sample-3``
   * - S2
     - ABC exits with a segmentation fault (code 139) on a library of inv_4, nand2_1 and nand3_1
       alone, in three runs of ``ember mapping`` on such a merged tt library at commit 2e6d8f2.
     - low
     - none in the project, because no written library holds exactly those cells. It is a fault
       of the installed ABC, which we did not reduce further.
     - none
   * - S3
     - signoff's lock holds a configuration to the locked limits file of its own name. A
       ``signoff/periphery.toml`` on ``periphery-tt.limits.toml`` alone failed the lock ("1
       locked limits files of this name are not included"), and with both files included it
       judges all six corners.
     - medium
     - the tt pair runs as ``signoff/periphery-tt.toml``, which lists the built cells. The
       locked rows ``periphery:...`` that no configuration uses any more are dropped.
     - the lock check of CI's ``signoff run signoff/periphery-tt.toml``; ``sample-7``
   * - S4
     - signoff fails a library that holds a cell its configuration does not list ("2 cells of
       the lib are not in library.cells, and so are unchecked"), so ``periphery-corners`` could
       not judge the pair libraries of four cells.
     - medium
     - ``make libs`` merges a library of the corner cells alone at every corner
       (``ember_margin_CORNER_corner_sample.lib``), which ``periphery-corners`` judges
     - CI's ``signoff run signoff/periphery-corners.toml``; ``sample-6``
   * - S5
     - A merged library did not follow a change of its cell list. Its prerequisites were the
       per-cell files alone, all older than the merged file, so adding buf_8 to the corner
       sample left the library of two cells in place.
     - medium
     - each merged library also depends on a file of its cell list, rewritten only when the list
       changes, as the bit-cell plan file is
     - ``sample-10``, ``sample-11``
   * - T1
     - ``.ci/run`` on a fresh clone at commit 7ab6767 stopped after the tests with 2 failed:
       ``cli-command-2`` did not expect the new command ``verdicts``, and ``sample-9`` failed on
       make's warning "-j1 forced in makefile" under the jobserver of ``make test``.
     - high
     - the expected command list names ``verdicts``, and the child makes of ``sample.test``
       start without ``MAKEFLAGS``
     - ``cli-command-2``, ``sample-9``; the 2-core CI runs of issue 25
   * - T2
     - When signoff cannot read a configuration it leaves the old ``report.json`` in place, so
       ``make signoff-full`` wrote the verdict of an earlier run into ``reports/signoff.md``.
     - medium
     - the recipe removes each ``report.json`` before its run and stamps the start, and
       ``ember verdicts -since`` refuses a report older than the stamp
     - ``verdicts-command-3``
   * - T3
     - ``tcl/ember/verdicts.tcl`` sat under the Makefile's wildcard of the core, so an edit of
       the report writer remade all 200 bit-cell decks.
     - medium
     - the deck rules leave the report writers out
     - ``sample-14``
   * - T4
     - Nothing tied the Makefile's library corners to the configurations, so a corner built
       before its ``[[corner]]`` entries would stay OPEN and green, never judged. The aged
       corners' inputs were listed by hand per corner, and ``make signoff-full`` ran none of our
       checks on the whole product.
     - medium
     - every library corner must have its libraries in the periphery configurations and no
       "not built yet" row, an end-of-life corner of any name takes the shift path and the duty
       table as inputs, and ``make signoff-full`` runs ``make checks`` on the whole product
     - ``sample-15``, ``sample-16``
   * - T5
     - ``make sample check-mapping`` ran two makes of different scopes over the same files at
       once, and ``ember char`` for buf_8 ran twice side by side.
     - low
     - the goal ``sample`` sets the scope of the whole make and builds ``all`` in it
     - ``sample-12``
   * - T6
     - The run name of ``reports/signoff.md`` did not count edits under ``signoff/`` or
       ``tests/faults/``.
     - low
     - the sign-off report counts both
     - ``verdicts-run-1``
   * - T7
     - ``SCOPE=sample`` in the environment narrowed a plain ``make``, ``SAMPLES=abc`` failed
       only in the plots, a failed CI stage printed no stage seconds, the report left out the
       checks that did not run, and three files still named ``periphery.toml`` or inv_4 and
       nand2_1 alone.
     - low
     - the scope is taken from the command line or the goal only, ``SAMPLES`` must be a whole
       number from 1 to 200, ``.ci/run`` prints the stages on any exit, the report names the
       checks that did not run, and the texts are mended
     - ``sample-12``, ``sample-13``, ``verdicts-markdown-2``
