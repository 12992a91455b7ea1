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

Whole-loop runs after the run-time cuts
---------------------------------------

Each run is ``signoff sim signoff/cestrel.toml loop --corner CORNER --at wire_scale=1.0`` on the schematic netlists, with the bench at the commit named. Two loop runs and other ngspice work shared the 8 cores (load average about 10), so the minutes are wall time of one busy core. The fit columns give the lock code and quarter-phase error that ``scripts/modelfit.py`` predicts in the same run. The response columns give the CKDIV cycles from the start code to the first move, the second move and the first reversal, on transistors and on the model.

.. list-table::
   :header-rows: 1

   * - Corner, bench commit
     - Search decks (minutes)
     - Lock point of the search
     - Loop codes in lock
     - Quarter-phase error (ps)
     - Fit, code and error (ps)
     - Response, transistors and model
     - model_error_pct
     - Run minutes
   * - tt, 3565dff
     - 7 (2.9)
     - 1, 107
     - 106 to 107
     - -0.39
     - not run
     - 6, 12, 18 and 6, 12, 18
     - 0
     - 23.5
   * - ff_cold, 3565dff
     - 11 (4.4)
     - 3, 79 (room rule, from 2, 129)
     - 77 to 78
     - -0.45
     - not run
     - 6, 12, 12 and 6, 12, 18
     - 50
     - 24.2
   * - tt, 5c1f156
     - 7 (3.7)
     - 1, 107
     - 106 to 107
     - -0.39
     - 107, -0.45
     - 6, 12, 18 and 6, 12, 18
     - 0
     - 27.7
   * - ff_cold, 51b9028
     - 11 (5.0)
     - 3, 79 (room rule, from 2, 128)
     - 77 to 78
     - -0.45
     - 79, -0.35
     - 6, 12, 12 and 6, 16, 16
     - 33
     - 25.8
   * - tt, b0721d4
     - 7 (3.6)
     - 1, 107
     - 106 to 107
     - -0.39
     - 107, -0.45
     - 6, 12, 18 and 6, 12, 18
     - 0
     - 30.5
   * - ff_cold, b0721d4
     - 11 (5.8)
     - 3, 79 (room rule, from 2, 128)
     - 77 to 78
     - -0.45
     - 79, -0.35
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 29.7

At 3565dff the search deck left out the wire loads of the top level, there was no fit, and the model ran from 2 codes below the lock code of the corner's provisional parameter set with a noiseless detector. In the ff_cold run the loop settled one code below the lock point of the search, so it started one code below its own lock code and reversed on its second move. At 51b9028 the model started as far below its own lock code as the loop did, but its lock code came from the recorded taps and fell on the first code of a bank, where the crossing delayed its reversal. From b0721d4 on the model takes the fitted segment delay and fine steps at the searched code (``doc/design_notes.rst``).

The two runs at b0721d4 are those of the present bench, with the control logic that searches from reset and keeps the trusted warm start. They ran side by side. The fit took 4.1 minutes at tt and 3.8 at ff_cold, and the transistor loop about 22 and 20. Every row that the bench measures was met in both, with the fitted lock code one step above the loop's upper code at ff_cold and on it at tt. The run time is at the 30-minute limit and over the 25-minute aim, and ss_hot was not run with this bench.
