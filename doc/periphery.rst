Periphery characterisation
==========================

Integrators time the macro's interface with Liberty, so we characterise the periphery cells of
the kit with ngspice and write our own library per corner. The netlists are the kit's plain SPICE
subcircuits, the same ones that signoff simulates. Pin names, directions, functions, area and
max_capacitance are read from the kit's Liberty of the corner. Every timing, capacitance, power
and leakage figure comes from our own runs, and none is taken from the kit's tables.

Two corners are built today, the fresh tt corner and its end-of-life twin ``tt_eol``, which
runs the same models and conditions with every transistor aged by the table method (see End of
life for both). Each holds the four cells below.

================== ========================= =========================================
cell               function                  arcs
================== ========================= =========================================
``sg13g2_inv_4``   ``Y = !A``                A to Y, negative unate
``sg13g2_buf_8``   ``X = A``                 A to X, positive unate
``sg13g2_nand2_1`` ``Y = !(A*B)``            A and B to Y, negative unate, side input at 1
``sg13g2_nand3_1`` ``Y = !(A*B*C)``          A, B and C to Y, negative unate, side inputs at 1
================== ========================= =========================================

``sg13g2_nand2_1`` is there because Yosys cannot map a design with a library that has no
two-input gate. A cell whose tables miss signoff's bound is left out of its corner's library
(``LEFT_OUT_<corner>`` in the Makefile) and stands on the pending list with its measured error.
None is left out today.

End of life
-----------

The characteriser never simulates the kit's subcircuit directly. ``ember::char::cellNetlist``
reads it with ``netlist.tcl`` and writes a template (``<cell>_dvt``) in which every gate goes
through a voltage source, as in the bit cells. The value of each source is a parameter that
carries the cell's name (``dvt_sg13g2_inv_4_xn0``), because every kit cell names its devices
``xp0``, ``xn0`` and so on, and ngspice silently takes the last of two equal parameters in one
deck. The deck runner also fails on ngspice's "redefinition" warning, which it prints when it
keeps the first of two subcircuits with one name.

A fresh corner writes zero on every source, and an end-of-life corner writes the shift set of its
method through ``ageing/shifts.tcl``, the same path as the bit cells. The nominal supply and
temperature of a corner are those of the kit's Liberty header of its kit corner.

========== ============ ============= ========== ===========================================
corner     kit corner   supply, temp  shift set  shifts
========== ============ ============= ========== ===========================================
``tt``     tt           1.2 V, 25 C   fresh      none
``tt_eol`` tt           1.2 V, 25 C   table      the table's 50:50 row on every transistor
========== ============ ============= ========== ===========================================

The locked corners still to be built are ss (1.08 V, 125 C) and ff (1.32 V, -40 C) with their
end-of-life twins ``ss_eol`` and ``ff_eol``.

A periphery gate follows logic rather than stored data, so the profile gives its duty from the
kind of cell and not from the net on the gate. A cell read from the kit's standard-cell file is
a periphery cell, and under the nominal profile every transistor sits at 50:50, which gives
33.75 mV on every NMOS and 68.57 mV on every PMOS. ``stored1`` and ``stored0`` have no meaning
there and are refused with the cell named. A bit cell whose gate sits on an unknown net is still
an error, so a misspelt storage node cannot be aged silently.

Note that the upper NMOS of a NAND stack takes the 50:50 row too. When a lower input is low its
source floats up, so its gate-source stress is small. With A high and B low at tt, the node
between the two NMOS of ``sg13g2_nand2_1`` sits at 1.03 V, which leaves 0.17 V on the upper gate
(test ``ratios-stack-node-1``). Under random inputs the upper device sees full stress only 25%
(``sg13g2_nand2_1``) or 12.5% and 25% (``sg13g2_nand3_1``) of the time. The profile is locked, so the library keeps the 50:50 row, and the Liberty comment
and ``reports/periphery.md`` say so. The report gives the nand fall ratios with the stacked NMOS
left fresh beside the locked ones.

Arcs
----

An arc runs from every input to every output whose value it can change. A state of the side
inputs sensitises the arc when toggling the related pin toggles the output, and every such state
is simulated. Each table entry takes the slowest state, because signoff compares a table without
``when`` against the slowest state. The sense is negative unate when the output falls as the pin
rises in every state, positive unate when it rises, and non unate when the states differ (the
select of a multiplexer). The functions are parsed as Liberty writes them (``!``, ``'``, ``*``,
``&``, ``+``, ``|``, ``^`` and parentheses), never handed to ``expr``.

Measurement
-----------

We measure as the header of the kit's Liberty defines it. The delay runs from 50% of the input to
50% of the output, and the transition from 20% to 80% of the output, scaled by
``slew_derate_from_library`` (1). The input is a straight ramp whose 20-80% time is the slew
index, so its full swing takes the index divided by 0.6. The load is an ideal capacitor equal to
the load index.

One ngspice process runs every grid point of one arc and side state in a ``.control`` loop
(``alterparam``, ``reset``, ``tran``, ``meas``). The input rises and then falls in one transient,
so both output edges come from the same run. The states of an arc run side by side, one thread
each. A pilot run at the fastest slew and the largest load sets the settle window of the deck,
and every point must bring its output within 1% of the rail before the next edge. A point that
does not settle, or a measure that fails, stops the cell with the cell, arc, state, slew and load
named, and no Liberty is written.

The time step is limited to a tenth of the input ramp with a floor of 2 ps, with
``reltol=1e-6``. A coarser solve moves the transitions most. The tt table of ``sg13g2_inv_4``
run again at ``reltol=1e-4`` (commit 6ba5616, the deck of a7b7726) gave transitions up to 3.8%
(rise) and 4.2% (fall) longer, both at 63 ps and 1.83 fF, and delays within 1.4%.

=================== ==========================================================================
figure              definition
=================== ==========================================================================
pin capacitance     charge of the input source over one input edge divided by VDD, rise and
                    fall apart, at the first grid point. It counts the Miller charge that
                    arrives after the driving cell has switched, so it is larger than the load
                    that a switching driver sees. OpenSTA therefore times a stage loaded only by
                    kit cell inputs slower than the transistors, by more than the
                    specification's 10% for whole timed paths, and a hold check through such a
                    stage is optimistic.
leakage             supply power of every input state at a DC operating point, with ``when``,
                    and ``cell_leakage_power`` as their mean; inputs held high count with the
                    supply because their gate current flows from it
internal power      supply energy over the edge's window, less leakage over the window, less
                    VDD times C_load times the output's level change where the supply charges
                    the load (output rise)
=================== ==========================================================================

Note that the internal power of a single edge is not the kit's. On a rising input the charge of
the PMOS gate returns to the supply and lowers ``fall_power``, and on a falling input it raises
``rise_power``. The sum of rise and fall is close to the kit's, and that sum is what signoff
compares (within a factor of 1.35).

Grids
-----

A grid starts as a plain 7 by 7 grid, log-spaced, with input slews from 10 ps to 2.5 ns and
loads from 0.5 fF to the cell's max_capacitance, or from the grid already in the cell's file.
``make grids`` refines it outside CI, at tt and ``tt_eol`` together. Every round simulates the
grid, the midpoints of each axis and the centre of every grid cell, the last being where
signoff draws its point between grid points. A midpoint that differs from linear interpolation
by more than 3% and more than 1 ps splits its interval. A centre that differs from bilinear
interpolation by as much splits its interval on the axis whose midpoints beside it are worse.
Every such interval is split in one round, up to 17 points an axis. The result is committed as
``data/grids/<cell>.tcl``, whose first line names the tool and whose comment lines give each
round's worst interval and the worst centre of the final grid at each corner. CI runs that fixed
grid. ``max_transition`` and ``max_capacitance`` are the last grid points.

A centre error is about the sum of the two axes' midpoint errors, so the old rule of midpoints
alone, capped at 9 points, left centres up to 8% off (design review E1).

Liberty
-------

The header is copied attribute by attribute from the kit's Liberty of the corner: units,
thresholds, ``slew_derate_from_library``, the nominal conditions and the operating conditions.
The kit's files have no ``voltage_map`` and no ``pg_pin``, so the writer adds ``voltage_map`` for
VDD and VSS and a ``pg_pin`` pair per cell from the subcircuit's ports. Every arc carries
``related_pin``, ``timing_sense`` and ``timing_type : combinational``. One template is written
per distinct grid.

``ember char -cell CELL -corner CORNER`` writes ``build/lib/<corner>/cells/<cell>.lib``, a complete
library of one cell, and ``ember merge`` joins them into ``build/lib/<corner>/ember_margin_<corner>.lib``
(``make libs``). A missing cell, a garbled header line or a failed transient removes the old file
and writes none. The inputs of an end-of-life Liberty include ``tcl/ember/ageing/`` and the duty
table, so make rebuilds it when the shift path changes. The library comment of an end-of-life
corner names the method, the profile, the age and the table's source.
``liberty/ember_margin_tt_sg13g2_inv_4.lib`` and ``liberty/ember_margin_tt_eol_sg13g2_inv_4.lib``
are the committed samples that signoff's ``[[rebuilt]]`` compares with the build (``make
liberty-sample`` refreshes them).

Mapping
-------

``make check-mapping`` has Yosys map ``designs/predecoder.v`` (a 2-to-4 predecoder with an enable)
onto each written library with ``synth -noabc`` and one ``abc -liberty`` call, requires that only
library cells remain, and has OpenSTA time the mapped netlist at an input slew of 0.1 ns and a
load of 5 fF. ABC is called through a small wrapper script in the run folder, because Yosys keeps
its own ``yosys-abc`` open between calls and waits for its prompt, and one such wait never ended
in a CI run.

Any line of the Yosys or OpenSTA log that holds the word "warning" or "error", in any case and
anywhere in the line, fails the check. The word is often not at the start of the line, because
ABC's lines reach the Yosys log with a prefix (``ABC: Warning: ...``). Plurals and longer words,
such as ``0 warnings`` or a net called ``error_flag``, do not count. The lines below are
excepted. Each must match the whole line exactly (leading and trailing spaces aside), so any
other text with the same word still fails.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - excepted line
     - reason
   * - ``ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").``
     - The default ABC script that Yosys runs for a Liberty includes ``scorr``, which works on
       latches. The predecoder has none, so ``scorr`` prints this line and returns without
       changing the network.

With Yosys 0.69 this is the only warning that either tool printed for the predecoder, both with
the tt library of the four cells and with the small library of the tests, and neither printed an
error.

Own checks
----------

Our checks sit apart from the flow in ``tcl/ember/checks/``.

=========================== =================================================================
check                       what it compares
=========================== =================================================================
``make check-playback``     constant-current threshold of every transistor of the four cells
                            at ``tt_eol``, zero against the set, with the 50:50 row read by the
                            reference, within max(0.5 mV, 2%)
``make check-energy``       rise and fall internal energy of ``sg13g2_inv_4`` at 63 ps and
                            89.63 fF and its leakage with A high, at tt and ``tt_eol``, against
                            a second simulation of the netlist that signoff runs, within 5%,
                            and ``max_capacitance`` equal to the last load index
``make check-mapping``      Yosys and OpenSTA on the predecoder with each written library,
                            with no warning or error line in either log other than the
                            excepted ABC line of the mapping section
=========================== =================================================================

The energy check takes a point where both edges lie well away from zero and the output settles
fully, because the fall energy of the inverter is negative at most grid points and crosses zero
at slow slews (design review E8). Its error is taken against the magnitude of the second
simulation's value.

Sign-off
--------

signoff reads the libraries with OpenSTA and Yosys, checks the logic of every cell, re-simulates
every delay and slew table at one grid point and one point between grid points (5% or 2 ps), and
holds the median error against the kit's own tables to 25% at tt. ``tt_eol`` sets ``unlike_kit``,
because its tables are meant to differ from the kit's. ``netlist =
"build/netlist/{corner}/{cell}.sp"`` names what signoff simulates, and ``ember netlist`` writes
these files. At tt each is the kit's subcircuit as the kit gives it. At ``tt_eol`` it is the
reference netlist of ``checks/reference.tcl``, written from the kit's SPICE and the duty table
alone, with the cell's name and ports, so signoff's direct runs are runs of the shifts in place by
code that the characteriser does not share.

signoff judges every cell of a configuration at every corner of the limits it includes, and it
fails a library that holds a cell the configuration does not list. The periphery therefore has
three configurations.

============================== ================================= ===================================
configuration                  cells and corners                 run by
============================== ================================= ===================================
``signoff/periphery-tt.toml``  every built cell at tt and        CI, with the two faults and the
                               ``tt_eol`` (locked limits         committed Liberty samples
                               ``periphery-tt.limits.toml``)
``periphery-corners.toml``     inv_4, buf_8 and nand2_1 at every CI, on libraries of those three
                               locked corner                     cells alone (``make libs`` merges
                                                                 them as ``*_corner_sample.lib``)
``periphery-full.toml``        every cell at every locked corner ``make signoff-full``
============================== ================================= ===================================

signoff's lock holds a configuration to the locked limits file of its own name, so the tt pair
runs as ``periphery-tt`` and not as ``periphery``, which would have to include all six corners.
The corner sample holds buf_8 beside inv_4 and nand2_1, because ABC refuses a library of fewer
than three cell classes ("Library with only 2 cell classes cannot be used") and the mapping check
maps every library of the sample. Corners without a library stand on the pending list. The worst
arc error of each cell and corner and the kit median of the whole product are in
``reports/signoff.md``, written by ``make signoff-full``, which names its run. In the run of
commit 8a90eb8 every arc item passed, the worst being -2.29% (``sg13g2_nand3_1`` at ``tt_eol``,
a slew between grid points), and the median error against the kit's tables at tt was 4.89%.

Two faults plant the shift faults of the bit cells (the NMOS and PMOS rows swapped, and the
gate-source poles inverted) in a copy of the project, rebuild the ``tt_eol`` Liberty of
``sg13g2_inv_4`` alone, merge the corner again and must fail signoff's arcs of that cell at
``tt_eol``. They are built on the inverter and not on ``sg13g2_buf_8``, whose two stages nearly
cancel a swap of the polarities (design review E7).
