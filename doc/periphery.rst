Periphery characterisation
==========================

Integrators time the macro's interface with Liberty, so we characterise the periphery cells of
the kit with ngspice and write our own library per corner. The netlists are the kit's plain SPICE
subcircuits, the same ones that signoff simulates. Pin names, directions, functions, area and
max_capacitance are read from the kit's Liberty of the corner. Every timing, capacitance, power
and leakage figure comes from our own runs, and none is taken from the kit's tables.

The fresh tt corner (1.2 V, 25 C, model section ``mos_tt``) has four cells characterised, and
three of them are in its library today.

================== ========================= =========================================
cell               function                  arcs
================== ========================= =========================================
``sg13g2_inv_4``   ``Y = !A``                A to Y, negative unate
``sg13g2_buf_8``   ``X = A``                 A to X, positive unate
``sg13g2_nand2_1`` ``Y = !(A*B)``            A and B to Y, negative unate, side input at 1
``sg13g2_nand3_1`` ``Y = !(A*B*C)``          A, B and C to Y, negative unate, side inputs at 1
================== ========================= =========================================

``sg13g2_nand2_1`` is there because Yosys cannot map a design with a library that has no
two-input gate. ``sg13g2_nand3_1`` is left out of the library (``LEFT_OUT`` in the Makefile) and
stands on the pending list, because signoff's point between grid points on its B to Y rise
(0.6965 ns, 23.91 fF) reads 299.9 ps from the table against 317.3 ps from ngspice (-5.5%) in the
clean-clone CI run at commit c27242a. Its grid stops at the 9-point cap with midpoints still
above 3%, and the design review (E1) gives the fix.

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
``reltol=1e-6``. At ``reltol=1e-4`` the 20-80% time of the inverter came out 3% long.

=================== ==========================================================================
figure              definition
=================== ==========================================================================
pin capacitance     charge of the input source over one input edge divided by VDD, rise and
                    fall apart, at the first grid point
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
loads from 0.5 fF to the cell's max_capacitance. ``make grids`` refines it once, outside CI. A
point is added where a simulated midpoint differs from linear interpolation of its neighbours
by more than 3%, up to 9 by 9. The result is committed as ``data/grids/<cell>.tcl``, whose first
line names the tool and whose comment lines give each round's worst midpoint. CI runs that fixed
grid. ``max_transition`` and ``max_capacitance`` are the last grid points.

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
and writes none. ``liberty/ember_margin_tt_sg13g2_inv_4.lib`` is the committed sample that
signoff's ``[[rebuilt]]`` compares with the build (``make liberty-sample`` refreshes it).

Mapping
-------

``make check-mapping`` has Yosys map ``designs/predecoder.v`` (a 2-to-4 predecoder with an enable)
onto each written library with ``abc -liberty``, requires that only library cells remain, and has
OpenSTA time the mapped netlist at an input slew of 0.1 ns and a load of 5 fF. A warning or error
line from either tool fails the check.

Sign-off
--------

``signoff/periphery.toml`` includes the locked limits and gives the tt corner its library. signoff
reads the library with OpenSTA and Yosys, checks the logic of every cell, re-simulates every delay
and slew table at one grid point and one point between grid points (5% or 2 ps), and holds the
median error against the kit's own tables to 25%. The corners without a library stand on the
pending list.
