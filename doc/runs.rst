Recorded runs
=============

These runs were made while designing, outside CI, and are kept here with the command that made them. Figures are from the schematic netlists at tt unless stated.

Closing the loop block by block
-------------------------------

The loop was closed first with every block replaced by its design-aid stand-in from ``spice/behavioural``, and the blocks were then swapped for their transistors in groups. Each run is ``benches/loop.py --behavioural CELLS`` at tt with the cells named, from a warm start 2 fine steps below the lock point found by its own search. The stand-in replica and detector do not match each other, so the quarter-phase error of the early runs says nothing about the design.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells on transistors
     - Locked
     - Lock code (coarse, f)
     - Quarter-phase error (ps)
   * - 1
     - none
     - yes
     - 1, 45 to 46
     - -2.96
   * - 2
     - inbuf, bias
     - yes
     - 1, 45 to 46
     - -3.02
   * - 3
     - and fanout, outbuf
     - yes
     - 1, 45 to 46
     - -4.67
   * - 4
     - and segment, dac
     - yes
     - 1, 88 to 89
     - -2.47
   * - 5
     - and pd, pdreplica, div8, clkdet (codebuf on its stand-in)
     - yes
     - 1, 103 to 104
     - -0.26
   * - 6
     - every block
     - yes, after four moves up from a warm start found with ideal code lines
     - 1, 106 to 107
     - -0.44

Run 6 showed that a lock-point search with the code lines held by ideal sources places the warm start about three codes low, which led to the search driving the lines through cestrel_codebuf (``doc/design_notes.rst``).

Numerical error of one fine step
--------------------------------

The line bench was run at ss_hot, tap 0, f = 60 to 66, once with a 0.5 ps step and once with 0.25 ps, using the bench options --codes and --step. No single-code step moved by more than 0.0026 ps, and the absolute delays moved by about 0.010 ps, against the 0.02 ps needed to resolve a 0.2 ps step.

The whole-loop deck at tt was run for its first 4 ns with maximum steps of 0.5, 1, 2 and 5 ps. OUT90 against OUT0 moved by 0.07 ps at 1 ps, 0.32 ps at 2 ps and 1.9 ps at 5 ps, compared with 0.5 ps. The loop runs at 1 ps.

Bank crossing
-------------

The line bench crosses the bank boundary between f = 63 and 64 at tap 0, up and back down through the five steps of the tracking logic, and moves the DAC from 7 to 8 and back at f = 55 and 56 (``doc/datasheet.rst`` describes the decks). The runs below are ``signoff sim signoff/cestrel.toml line --corner C`` at commit a3b8960, with the exchange placed so the line transitions land on the 50% point of node C. They took 744 to 780 s a corner, of which the crossing took about 5 minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest jump (fine steps)
     - Edge that showed it
     - Upward exchange (ps)
     - Downward exchange (ps)
     - DAC 7 to 8 (fine steps)
   * - tt
     - 1.05
     - the upward fine step, 0.149 ps
     - +0.078, then -0.076
     - +0.111, then -0.113
     - 0.49
   * - ss_hot
     - 1.01
     - the upward fine step on a falling edge, 0.151 ps
     - +0.104, then -0.102
     - +0.142, then -0.144
     - 0.38
   * - ff_cold
     - 1.16
     - the upward fine step, 0.164 ps
     - +0.083, then -0.081
     - +0.112, then -0.113
     - 0.58

Update phase
~~~~~~~~~~~~

The centred phase is not the worst one. ``python3 benches/crossing.py --header H --netlist N --vdd 0.665 --out build/crossings/phase_ss_hot``, with the header and cells of the ss_hot run above, ran each exchange alone with CKDIV moved from -60 to +60 ps against the centred phase (commit 5286a04). A negative offset makes the lines switch before node C does.

.. list-table::
   :header-rows: 1

   * - Offset (ps)
     - -60
     - -45
     - -30
     - -15
     - 0
     - +15
     - +30
     - +45
     - +60
   * - Upward exchange (ps)
     - 0.11
     - 0.32
     - 0.75
     - 0.68
     - 0.10
     - 0.04
     - 0.00
     - 0.01
     - 0.01
   * - Downward exchange (ps)
     - 0.15
     - 0.41
     - 0.92
     - 0.78
     - 0.14
     - 0.08
     - 0.01
     - 0.00
     - 0.00

With the lines switching 15 to 30 ps ahead of node C, one rising input edge moves by up to 0.92 ps at ss_hot, about 6 fine steps, and the next edge returns. The line bench now runs each exchange alone at offsets of -45, -35, -25, -15 and -5 ps as well, with CKDIV at 1.33 GHz in those short decks, and takes the worst. At -30 and -15 ps the short decks gave -0.71 and -0.88 ps (-30 ps) and 0.63 and -0.72 ps (-15 ps), within 5% of the decks with the full CKDIV period. The cause and the state of the row are in ``doc/design_notes.rst``.

The search of commit b4eceee gave the jumps below, in ps for the upward and downward exchange. The tt row comes from the whole line bench (``signoff sim signoff/cestrel.toml line --corner tt``, 855 s, crossing_jump_steps = 5.59, every other line figure unchanged from commit a3b8960). The other rows come from ``python3 benches/crossing.py --offsets=-45,-35,-25,-15,-5`` with the header and cells of that corner's line run, and are divided by the local fine step of that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - -45 ps
     - -35 ps
     - -25 ps
     - -15 ps
     - -5 ps
     - Worst (fine steps)
   * - tt
     - -0.16, -0.21
     - -0.34, -0.44
     - +0.66, -0.80
     - +0.54, -0.63
     - -0.00, -0.01
     - 5.59
   * - ss_hot
     - +0.30, -0.39
     - -0.55, -0.69
     - +0.86, -1.04
     - +0.63, -0.72
     - -0.01, -0.03
     - 6.98
   * - ff_cold
     - +0.12, -0.15
     - +0.25, -0.31
     - +0.50, -0.61
     - +0.46, -0.54
     - +0.03, -0.04
     - 4.31
   * - ss and -40 C
     - +0.17, +0.23
     - +0.36, +0.47
     - +0.70, +0.89
     - +0.46, -0.55
     - +0.02, -0.01
     - 5.85
   * - ff, 125 C and 0.665 V
     - +0.24, +0.29
     - -0.42, -0.50
     - +0.71, -0.84
     - +0.50, -0.56
     - +0.01, -0.01
     - 4.97

To test the cause, a copy of the cestrel_codebuf netlist with 10-fin NMOS devices in the nine line drivers, matching their 10-fin PMOS devices, was run through the same search at ss_hot, at offsets of -35, -25 and -15 ps, from a short script (not committed). The worst jump fell from 1.04 to 0.61 ps, so the unequal drivers account for less than half of it, and the rest comes from the units' charge on C not cancelling while both lines move.

Numerical error of the crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC deck at tt was run through crossing_run of commit a3b8960 from a short script, once with a 0.5 ps and once with a 1 ps maximum step. No edge-to-edge jump moved by more than 0.004 ps, while the absolute delays moved by 0.06 ps. The crossing decks run at 1 ps, which takes 47 s for the DAC deck against 80 s.
