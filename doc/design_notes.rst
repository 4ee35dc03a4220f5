===================
Foslar design notes
===================

Each note records a failure met during design, with its cause and the fix.

1 Benches and tools
===================

1.1 Co-simulated controller runs once a process
-----------------------------------------------

The first trim deck ran the exhaustive S11 sweep and the co-simulated transient in one
ngspice process. The transient failed with "This VVP simulation has already run and can
not be reused", because d_cosim starts Icarus once and an earlier ``op`` or ``sp`` had
used it. The trim bench is now a command bench (``benches/trim.py``) that runs the S11
sweep and the co-simulated transient as two ngspice processes on the same netlist.

1.2 Comparison in the ngspice control language
----------------------------------------------

A ``let`` with ``>`` wrote a file named after the rest of the line, because ``>`` is an
output redirection in ngspice's control language. Comparisons in control blocks use
``gt`` and ``lt``.

1.3 Unknown outputs in Icarus
-----------------------------

``$isunknown`` on a concatenation reported known values as unknown in Icarus 13. The reset
test of the controller bench checks ``^{...} === 1'bx`` instead.

1.4 Port order of d_cosim
-------------------------

d_cosim maps the first node of an XSPICE vector to the most significant bit of the
Verilog port. The wrapper ``tb/trim_ctrl_cosim.sv`` lists its bits in that order.
