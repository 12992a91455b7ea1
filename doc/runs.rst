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

The search of commit b4eceee gave the jumps below, in ps for the upward and downward exchange. The tt row comes from the whole line bench (``signoff sim signoff/cestrel.toml line --corner tt``, 855 s, crossing_jump_steps = 5.59, every other line figure unchanged from commit a3b8960). The other rows come from ``python3 benches/crossing.py --offsets=-45,-35,-25,-15,-5`` with the header and cells of that corner's line run, and are divided by the local fine step of that run. The whole line bench at commit 952d211 then gave crossing_jump_steps = 6.98 at ss_hot (1066 s) and 4.31 at ff_cold (951 s), with the same worst exchange and every other line figure unchanged.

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

A third set of copies changed the balance of the line drivers the other way, so that every line falls faster than it rises. The copies were made from the netlists of commit e8b9495 by a short script (not committed) that resizes the nine line drivers and the two predriver dummies and then calls track_states, calibrate and swap_search of ``benches/crossing.py``, as ``python3 benches/crossing.py --offsets=-35,-25,-15`` does, with the header that signoff writes for each corner. On the unchanged netlists the script gave the same ss_hot figures as the table above. The jumps, in ps for the upward and downward exchange, are divided by the local fine step of the line run at each corner (about 0.143, 0.149 and 0.142 ps at tt, ss_hot and ff_cold).

.. list-table::
   :header-rows: 1

   * - Line drivers (NMOS/PMOS fins)
     - Corner
     - -35 ps
     - -25 ps
     - -15 ps
     - Worst (fine steps)
   * - 6/10, as drawn
     - ss_hot
     - -0.55, -0.69
     - +0.86, -1.04
     - +0.63, -0.72
     - 6.98
   * - 10/8
     - ss_hot
     - -0.16, -0.28
     - -0.24, -0.42
     - -0.14, -0.19
     - 2.79
   * - 10/6
     - ss_hot
     - -0.05, -0.10
     - +0.06, -0.12
     - +0.05, -0.08
     - 0.82
   * - 10/6
     - tt
     - -0.08, -0.03
     - +0.12, -0.03
     - +0.03, -0.02
     - 0.86
   * - 10/6
     - ff_cold
     - +0.05, -0.00
     - +0.14, -0.03
     - +0.12, -0.06
     - 0.98
   * - 10/4
     - ss_hot
     - -0.45, -0.26
     - -0.37, -0.22
     - -0.04, -0.05
     - 3.04
   * - 14/8
     - ss_hot
     - -0.01, -0.08
     - -0.01, -0.11
     - -0.04, -0.06
     - 0.75
   * - 14/8
     - tt
     - -0.06, -0.02
     - +0.09, -0.01
     - +0.04, -0.01
     - 0.60
   * - 14/8
     - ff_cold
     - +0.06, -0.03
     - +0.14, -0.08
     - +0.13, -0.09
     - 0.99
   * - 20/12
     - ss_hot
     - -0.12, -0.14
     - -0.18, -0.21
     - -0.09, -0.10
     - 1.43
   * - 20/12
     - tt
     - +0.03, +0.04
     - +0.05, -0.07
     - +0.01, -0.02
     - 0.48
   * - 20/12
     - ff_cold
     - +0.02, -0.01
     - +0.05, -0.04
     - +0.10, -0.08
     - 0.68

With 10/6, 14/8 and 20/12 the search meets the 2 fine steps of row crossing_jump at all three corners, and 14/8 gives the smallest jump, 0.75 fine steps at ss_hot. Only 20/12 also keeps row exchange_skew (below). For 14/8 the change in cestrel_codebuf is N17, N30, N43, N56, N69, N82, N95, N108 and N133 from 6 to 14 fins, N16, N29, N42, N55, N68, N81, N94, N107 and N134 from 10 to 8 fins, and the predriver dummies N135 (PMOS) at 8 and N136 (NMOS) at 14, which keep the loads of fon_drive and foff_drive equal to those of the bank predrivers. For 10/6 the same devices take 10 and 6 fins. For 20/12 they take 20 and 12 fins, so the predriver (3-fin NMOS, 2-fin PMOS) drives twice the gate load it drives now. None of these changes is in the product, because the corners could not be rerun with them, and two results limit them:

- The falling line now leads at its 50% point on purpose, and that breaks row exchange_skew (5 ps) for 10/6 and 14/8. The codebuf bench deck of commit e8b9495, run by hand at ss_hot on the same copies, gave the exchange skews in the table below. For 14/8 it gave 5.79 ps at tt and 5.95 ps at ff_cold, and for 20/12 4.47 ps at tt and 4.87 ps at ff_cold.
- The window behind a rising node C is smaller but still there. At +130 ps the copies give 0.46 ps (10/6), 0.42 ps (14/8) and 0.51 ps (20/12), about 3 fine steps, against 1.29 ps as drawn (``doc/design_notes.rst``, model bench). For 10/6, a wider search at -60, -45, -5, 0, +15, +30, +115 and +145 ps gave no jump above 0.12 ps.

.. list-table::
   :header-rows: 1

   * - Line drivers (NMOS/PMOS fins)
     - exchange_skew_ps at ss_hot
     - Jump at +130 ps (ps)
   * - 6/10, as drawn
     - 0.76
     - 1.29
   * - 10/8
     - 4.63
     - -0.55, +0.71
   * - 10/6
     - 7.98
     - -0.27, +0.46
   * - 14/8
     - 6.02
     - -0.30, +0.42
   * - 20/12
     - 3.60
     - -0.48, +0.51

The DAC settling, the line figures and the loop were not rerun with any copy, and the larger drivers add drain capacitance to the fine line that the DAC drives.

Line drivers of 20 and 12 fins in the product
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fourth attempt put the 20/12 line drivers into ``xschem/cestrel_codebuf.sch`` at commit 948ce62. N17, N30, N43, N56, N69, N82, N95, N108 and N133 have 20 fins, N16, N29, N42, N55, N68, N81, N94, N107 and N134 have 12, and the predriver dummies N135 (PMOS) and N136 (NMOS) have 12 and 20. The predrivers keep their 3-fin NMOS and 2-fin PMOS devices. Each run below is ``signoff sim signoff/cestrel.toml BENCH --corner C`` at commit 948ce62, one bench and one corner a run, each with its own ``--out`` folder and no more than three ngspice processes at once. The figures before the change are those of the whole CI run at commit 80f8df7, whose netlists and benches are those of 6f210a0, the parent of 948ce62.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 80f8df7
     - tt, 948ce62
     - ss_hot, 80f8df7
     - ss_hot, 948ce62
     - ff_cold, 80f8df7
     - ff_cold, 948ce62
   * - seg_delay_min_ps
     - 36.695
     - 36.697
     - 50.936
     - 50.939
     - 27.271
     - 27.273
   * - seg_delay_max_ps
     - 127.73
     - 127.86
     - 168.2
     - 168.37
     - 102.98
     - 103.12
   * - bank_over_coarse
     - 1.892
     - 1.904
     - 1.382
     - 1.394
     - 2.632
     - 2.649
   * - lsb_max_ps
     - 0.1632
     - 0.1632
     - 0.162
     - 0.162
     - 0.1775
     - 0.1775
   * - nonmonotonic_steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - crossing_jump_steps
     - 5.586
     - 1.28
     - 6.979
     - 1.435
     - 4.407
     - 1.441
   * - crossing_exchange_steps
     - 5.586
     - 1.28
     - 6.979
     - 1.435
     - 4.407
     - 1.441
   * - crossing_dac78_steps
     - 0.4907
     - 0.4696
     - 0.3837
     - 0.3934
     - 0.5627
     - 0.5787
   * - crossing_jump_ps
     - 0.7979
     - 0.1828
     - 1.038
     - 0.2135
     - 0.6122
     - 0.2002

Every line row is met at the three corners, and crossing_jump falls from 4.4 to 7.0 fine steps to 1.28 to 1.44. The exchange search now gives the jumps below, in ps for the upward and downward exchange, which agree with the netlist copies above to 0.01 ps. The largest figure at tt and ff_cold is now the whole crossing with the lines centred on node C. Its worst edge is the same edge as before, and it moved by 0.18 to 0.21 ps against 0.15 to 0.16 ps. The line runs took 1130 s (tt), 1118 s (ss_hot) and 1044 s (ff_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - -45 ps
     - -35 ps
     - -25 ps
     - -15 ps
     - -5 ps
     - Worst exchange (fine steps)
     - Whole crossing, centred (fine steps)
   * - tt
     - -0.02, -0.02
     - +0.03, +0.04
     - +0.05, -0.07
     - +0.01, -0.02
     - +0.00, -0.01
     - 0.48
     - 1.28
   * - ss_hot
     - -0.07, -0.07
     - -0.12, -0.14
     - -0.18, -0.21
     - -0.09, -0.10
     - -0.02, -0.03
     - 1.43
     - 1.40
   * - ff_cold
     - +0.01, -0.00
     - +0.02, -0.01
     - +0.05, -0.04
     - +0.10, -0.08
     - +0.01, -0.01
     - 0.70
     - 1.44

The codebuf and codebuf3g0 benches gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 80f8df7
     - tt, 948ce62
     - ss_hot, 80f8df7
     - ss_hot, 948ce62
     - ff_cold, 80f8df7
     - ff_cold, 948ce62
   * - exchange_skew_ps
     - 0.282
     - 4.465
     - 0.763
     - 3.602
     - 1.298
     - 4.869
   * - skew_up_ps
     - -0.277
     - -4.146
     - 0.249
     - -3.205
     - -1.296
     - -4.652
   * - skew_down_ps
     - -0.013
     - 4.465
     - -0.761
     - 3.602
     - 1.085
     - 4.869
   * - bank_delay_ps
     - 54.478
     - 59.009
     - 71.835
     - 76.004
     - 43.188
     - 46.948
   * - fine_delay_ps
     - 54.524
     - 58.834
     - 72.165
     - 75.928
     - 43.186
     - 46.788
   * - bank_edge_ps
     - 9.604
     - 6.887
     - 10.905
     - 8.781
     - 8.371
     - 5.612
   * - fine_edge_ps
     - 9.499
     - 6.467
     - 10.902
     - 8.119
     - 8.389
     - 5.315
   * - sel_delay_ps
     - 16.974
     - 16.974
     - 21.809
     - 21.809
     - 13.455
     - 13.455
   * - bank_kick_mv
     - 64.586
     - 26.126
     - 58.113
     - 24.913
     - 75.064
     - 30.117
   * - static_line_mv
     - 0.3677
     - 0.2058
     - 0.3169
     - 0.1633
     - 0.5163
     - 0.286

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 80f8df7
     - tt, 948ce62
     - ss_hot, 80f8df7
     - ss_hot, 948ce62
     - ff_cold, 80f8df7
     - ff_cold, 948ce62
   * - exchange_skew_ps
     - 0.229
     - 4.412
     - 2.286
     - 3.78
     - 1.266
     - 4.84
   * - skew_up_ps
     - -0.225
     - -4.096
     - 1.896
     - -3.265
     - -1.264
     - -4.626
   * - skew_down_ps
     - -0.067
     - 4.412
     - -2.286
     - 3.777
     - 1.045
     - 4.839
   * - bank_delay_ps
     - 54.48
     - 59.01
     - 72.985
     - 76.82
     - 43.18
     - 46.95
   * - fine_delay_ps
     - 54.55
     - 58.836
     - 73.25
     - 76.641
     - 43.182
     - 46.792
   * - bank_edge_ps
     - 9.641
     - 6.88
     - 12.359
     - 9.404
     - 8.377
     - 5.62
   * - fine_edge_ps
     - 9.636
     - 6.466
     - 12.34
     - 8.745
     - 8.388
     - 5.321
   * - sel_delay_ps
     - 16.975
     - 16.975
     - 21.816
     - 21.816
     - 13.455
     - 13.455
   * - bank_kick_mv
     - 64.667
     - 26.126
     - 58.174
     - 24.912
     - 75.147
     - 30.117
   * - static_line_mv
     - 0.3683
     - 0.2056
     - 0.3331
     - 0.1621
     - 0.5183
     - 0.2856

Both skew rows are met at every corner. The falling line now leads on purpose, so the skews rise to 3.6 to 4.9 ps, and the margin at ff_cold is 0.13 ps for exchange_skew and 0.16 ps for exchange_skew_3g0. The bank and fine delays grow by 3.4 to 4.5 ps, because each 3n/2p predriver drives 32 fins of gate instead of 16. The line edges are faster, and the bounce on a held low line (bank_kick_mv) falls from 58 to 75 mV to 25 to 30 mV. The deck runs took 57 to 104 s each.

To win back skew margin, the ten predrivers (N14 and N15 of bank 0 and their copies in the other banks, N120 and N121, N131 and N132) were resized in copies of the tree at commit 948ce62, with the netlists regenerated and the same commands run. The table gives exchange_skew_ps in ps.

.. list-table::
   :header-rows: 1

   * - Predriver (NMOS/PMOS fins)
     - tt
     - ss_hot
     - ff_cold
     - crossing_jump_steps at ss_hot
   * - 3/2, as placed
     - 4.465
     - 3.602
     - 4.869
     - 1.435
   * - 6/4
     - 8.413
     - 9.183
     - 7.668
     - not run
   * - 6/2
     - 0.347
     - 2.469
     - 1.110
     - not run
   * - 4/2
     - 2.253
     - 0.919
     - 3.061
     - 3.462

A predriver sized for the doubled load (6/4) raises the skew to 7.7 to 9.2 ps, and codebuf3g0 gave 7.64 ps with it at ff_cold. A stronger predriver NMOS alone speeds the rising line and cuts the skew, and at 6/2 the rising line leads at ss_hot (skew_up_ps = +2.47). It also cuts the lead of the falling line that makes the charge on C cancel, and at 4/2 the ss_hot search gave 3.46 fine steps (-0.48 and -0.52 ps at -25 ps). The predrivers therefore stay at 3/2, and the thin margin of the skew rows is the price of the crossing fix.

The dac bench holds no code buffer, so none of its printed figures moved. It gave dac_settle_worst = 0.1081 at tt and 0.0423 at ff_cold, and dac_ripple_over_step = 0.3616 at tt and 0.5845 at ff_cold, as in the CI run, and row dac_ripple stays pending. The larger drivers put 16 more fins of drain on FINE. Copies of the dac deck with the off fine-line driver of cestrel_codebuf added on FINE (not committed) gave the effect of that load. Going from 6n/10p to 20n/12p changed dac_settle_worst from 0.1096 to 0.1110 (tt), 0.2197 to 0.2214 (ss_hot) and 0.0432 to 0.0440 (ff_cold), and dac_ripple_over_step from 0.3574 to 0.3534, 0.2309 to 0.2281 and 0.5778 to 0.5717. The dac runs took 50 to 109 s each.

The model bench carries the exchange jump at the update phase into the dither run, so it was run as well (``signoff sim signoff/cestrel.toml model --corner C``, netlists and benches of commit 948ce62, 8.5 to 9.7 minutes a corner). Every row it holds is met at the three corners. The update phase moved by less than 0.6 ps, and the jump at ss_hot, where the lines switch close to the next rising node C, fell from 0.46 to 0.17 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 80f8df7
     - tt, 948ce62
     - ss_hot, 80f8df7
     - ss_hot, 948ce62
     - ff_cold, 80f8df7
     - ff_cold, 948ce62
   * - update_phase_ps
     - 78.55
     - 78.48
     - 119.17
     - 119.19
     - 52.75
     - 52.16
   * - jump_ps
     - 0.0163
     - 0.0115
     - 0.4558
     - 0.1677
     - 0.0133
     - 0.0032
   * - jump_steps
     - 0.110
     - 0.078
     - 3.068
     - 1.129
     - 0.085
     - 0.021
   * - dither_pp_ps
     - 0.364
     - 0.400
     - 0.781
     - 0.525
     - 0.386
     - 0.419
   * - lock_ns_3g0
     - 858.6
     - 832.0
     - 778.9
     - 756.9
     - 838.9
     - 1024.5
   * - lock_ns_4g0
     - 529.1
     - 517.0
     - 537.0
     - 536.4
     - 628.6
     - 560.4
   * - relock_failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

At tt and ff_cold the jump stays under 0.02 ps. There the dither grew by 0.03 to 0.04 ps and the lock time at 3.0 GHz and ff_cold by 186 ns, all within their rows, and the model's lock code was one code lower at tt (106 against 107) and two at ff_cold (126 against 128). The loop bench and the corner crossings were not rerun with the new drivers.

Numerical error of the crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC deck at tt was run through crossing_run of commit a3b8960 from a short script, once with a 0.5 ps and once with a 1 ps maximum step. No edge-to-edge jump moved by more than 0.004 ps, while the absolute delays moved by 0.06 ps. The crossing decks run at 1 ps, which takes 47 s for the DAC deck against 80 s.

Corner crossings
----------------

Every block bench was run once outside CI at four corners that the specification's ranges allow besides the three sign-off corners:

- ss and -40 C (the ss_hot corner with temp = -40, passives at 1.15),
- ff, 125 C and 0.665 V (the ff_cold corner with temp = 125 and vdd = 0.665, passives at 0.85),
- ss_hot with res_scale = cap_scale = 0.85,
- ff_cold with res_scale = cap_scale = 1.15.

The first two corners, and the line bench at all four, ran through ``signoff sim signoff/cestrel.toml BENCH --corner C --at KEY=VALUE`` (decks of commit 5ce5b15, unchanged since, codebuf3g0 of commit a3b8960, line bench of commit a3b8960 at ff, 125 C, of 5286a04 at ss and -40 C and at ss_hot with low passives, and of 952d211 at ff_cold with high passives). signoff refuses res_scale and cap_scale for a deck that never names them, so the deck benches at the last two corners ran through ``python3 scripts/deck_corner.py --process P --vdd V --temp T --param res_scale=S --param cap_scale=S --out DIR BENCH...`` at commit 952d211, which writes the header the same way. ``make crossings`` runs all of it again. In the line runs of the first three corners crossing_jump was measured with the exchange centred on node C only, and the exchange search at the first two is in the table of the bank crossing above. At ff_cold with high passives the input buffer deck reached its operating point by source stepping after gmin stepping failed, and its transient ran to the end.

The dynamic flops of the divider and the code buffer hold their state longest at the lowest input frequency, and leak most at ff and 125 C. At ff, 125 C and 0.665 V the divider bench at 2.5 GHz divides correctly (3.2 ns), and codebuf3g0, the code buffer bench with CKDIV at 375 MHz for a 3.0 GHz input, keeps every held line within 0.44 mV of its rail, with an exchange skew of 0.35 ps. codebuf3g0 is also a CI bench (row exchange_skew_3g0, 0.23 ps at tt, 2.29 ps at ss_hot and 1.27 ps at ff_cold, ``signoff sim signoff/cestrel.toml codebuf3g0 --corner tt,ss_hot,ff_cold`` at commit a3b8960).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, -40 C
     - ff, 125 C, 0.665 V
     - ss_hot, passives 0.85
     - ff_cold, passives 1.15
   * - segment_delay_min
     - at most 62.5 ps
     - 43.68
     - 34.22
     - 47.92
     - 27.65
   * - segment_delay_max
     - at least 83.3 ps
     - 144
     - 127.4
     - 161.7
     - 105
   * - bank_overlap
     - at least 1.2
     - 1.516
     - 2.116
     - 1.433
     - 2.555
   * - segment_lsb
     - at most 0.3 ps
     - 0.1624
     - 0.1883
     - 0.1621
     - 0.1757
   * - monotonic
     - 0
     - 0
     - 0
     - 0
     - 0
   * - segment_delay_min_budget
     - at most 56 ps
     - 43.68
     - 34.22
     - 47.92
     - 27.65
   * - crossing_jump
     - at most 2 steps
     - 0.907 centred, 5.85 searched
     - 1.085 centred, 4.97 searched
     - 1.06 centred, not searched
     - 4.805
   * - pd_offset
     - -2 to 2 ps
     - -0.117
     - 0.2349
     - 0.2953
     - -0.03672
   * - pd_resolve
     - at most 60 ps
     - 47.59
     - 34.14
     - 49.86
     - 27.5
   * - pd_retime_margin_4g0
     - at least 60 ps
     - 82.49
     - 90.13
     - 78.18
     - 96.4
   * - pd_retime_margin_3g0
     - at least 60 ps
     - 124.1
     - 131.8
     - 119.8
     - 138
   * - exchange_skew
     - at most 5 ps
     - 1.326
     - 0.198
     - 0.312
     - 1.141
   * - exchange_skew_3g0
     - at most 5 ps
     - 0.431
     - 0.346
     - 1.87
     - 1.108
   * - dac_settle
     - at most 0.25 step
     - 0.1877
     - 0.06252
     - 0.1039
     - 0.1304
   * - dac_ripple
     - at most 0.25 step
     - 0.2429
     - 0.5087
     - 0.3153
     - 0.4384
   * - clkdet_flag_low
     - 10 to 40 ns
     - 26.57
     - 15.75
     - 14.6
     - 27.9
   * - clkdet_flag_high
     - 10 to 40 ns
     - 24.8
     - 14.14
     - 13.03
     - 26.09
   * - clkdet_running
     - at least 0.6 V
     - 0.665
     - 0.6649
     - 0.6649
     - 0.735
   * - ck0_duty_cm045
     - 47 to 53 %
     - 50.98
     - 50.18
     - 50.98
     - 50.63
   * - ck0_duty_cm060
     - 47 to 53 %
     - 50.38
     - 49.21
     - 49.98
     - 50.36
   * - ck0_edge
     - 0.8 to 1.2
     - 1.03
     - 1.035
     - 1.029
     - 1.018
   * - tail_current
     - 336 to 560 uA
     - 300.5
     - 635.2
     - 518.2
     - 308
   * - out_edge
     - at most 25 ps
     - 15.28
     - 12.43
     - 19.47
     - 9.309
   * - div8_period_2g5
     - 3.19 to 3.21 ns
     - 3.2
     - 3.2
     - 3.2
     - 3.2
   * - div8_period_5g0
     - 1.59 to 1.61 ns
     - 1.6
     - 1.6
     - 1.6
     - 1.6
   * - inbuf_power
     - at most 0.45 mW (tt only)
     - 0.2518
     - 0.523
     - 0.4477
     - 0.3053

The table above holds the code buffer as first drawn, with 6-fin NMOS and 10-fin PMOS line drivers. With the 20-fin NMOS and 12-fin PMOS drivers of the fourth exchange attempt, the two code buffer benches were run again at the four crossings at commit 14b954a, the first two with ``signoff sim signoff/cestrel.toml codebuf codebuf3g0 --corner C --at KEY=VALUE`` and the passive spreads with ``python3 scripts/deck_corner.py``, as ``make crossings`` runs them. The exchange skew now misses its 5 ps row by 0.03 ps at ss and -40 C, where the falling line leads by the most. That case is listed in ``signoff/pending`` (crossing_exchange_skew). The line bench and the other blocks were not run again at the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, -40 C
     - ff, 125 C, 0.665 V
     - ss_hot, passives 0.85
     - ff_cold, passives 1.15
   * - exchange_skew
     - at most 5 ps
     - 5.033
     - 4.645
     - 4.390
     - 4.827
   * - exchange_skew_3g0
     - at most 5 ps
     - 4.622
     - 4.500
     - 3.924
     - 4.795

The results at these corners are as follows.

- The bias tail current misses its row at ss and -40 C (300.5 uA), at ff, 125 C and 0.665 V (635.2 uA) and at ff_cold with high passives (308.0 uA). The input buffer still meets its duty-cycle and edge rows at all four corners. The bias was not mended in these runs (Replica bias at the corners and crossings, below).
- vfine ripple is over a quarter step at three of the corners (0.51 at ff, 125 C, 0.32 and 0.44 with the passives moved), as at tt and ff_cold, where row dac_ripple is already pending.
- inbuf_power is set at tt only, so its figures here are recorded and are not misses.
- The bank exchange misses crossing_jump wherever it was searched, as at the sign-off corners.
- Every other row is met at every corner.

The four line runs took 753 to 959 s each (959 s with the exchange search), and every deck bench 1 to 3 minutes.

Replica bias at the corners and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias and inbuf benches ran at the three sign-off corners and the four crossings with the beta multiplier (commit c4f8b9c) and with the replica bias that replaced it (commit 04f57d9), on the schematic netlists. The sign-off corners and the first two crossings ran through ``signoff sim signoff/cestrel.toml -j 2 bias inbuf --corner C [--at KEY=VALUE]`` and the passive cases through ``python3 scripts/deck_corner.py``, as ``make crossings`` runs them. Each cell gives the beta multiplier's figure first and the replica's second.

.. list-table::
   :header-rows: 1

   * - Corner
     - tail_current_ua (336 to 560)
     - tail_current_cm060_ua
     - bias power (uW)
   * - tt
     - 448.1, 431.9
     - 502.8, 482.3
     - 52.3, 33.1

   * - ss_hot
     - 437.6, 372.6
     - 503.1, 416.6
     - 52.0, 26.3

   * - ff_cold
     - 455.0, 521.3
     - 501.3, 580.8
     - 53.2, 43.1

   * - ss, -40 C
     - 300.5, 365.0
     - 334.3, 416.1
     - 33.3, 24.6

   * - ff, 125 C, 0.665 V
     - 635.2, 518.4
     - 713.7, 568.5
     - 71.3, 36.9

   * - ss_hot, passives 0.85
     - 518.2, 491.9
     - 623.7, 582.3
     - 69.3, 34.3

   * - ff_cold, passives 1.15
     - 308.0, 394.4
     - 334.7, 431.5
     - 34.2, 32.4

.. list-table::
   :header-rows: 1

   * - Corner
     - ck0_duty_cm045_pct (47 to 53)
     - ck0_duty_cm060_pct (47 to 53)
     - ck0_edge_ratio (0.8 to 1.2)
     - inbuf_power_mw (0.45 at tt)
     - pair_gain
   * - tt
     - 50.76, 50.50
     - 49.81, 49.97
     - 1.114, 1.120
     - 0.395, 0.381
     - 3.23, 3.20

   * - ss_hot
     - 50.54, 50.55
     - 49.71, 50.22
     - 1.118, 1.119
     - 0.370, 0.315
     - 1.96, 2.24

   * - ff_cold
     - 50.69, 50.44
     - 50.23, 49.95
     - 1.120, 1.117
     - 0.428, 0.484
     - 3.53, 3.88

   * - ss, -40 C
     - no figure, 50.71
     - no figure, 50.18
     - no figure, 1.131
     - no figure, 0.305
     - no figure, 3.54

   * - ff, 125 C, 0.665 V
     - 50.17, 50.39
     - 49.20, 49.99
     - 1.120, 1.116
     - 0.524, 0.430
     - 1.59, 2.15

   * - ss_hot, passives 0.85
     - 50.96, 50.93
     - 49.96, 50.18
     - 1.117, 1.119
     - 0.449, 0.423
     - 2.03, 2.08

   * - ff_cold, passives 1.15
     - 50.63, 50.22
     - 50.36, 49.87
     - 1.116, 1.118
     - 0.307, 0.375
     - 3.55, 4.29

With the beta multiplier the inbuf deck at ss and -40 C found no operating point at 0.60 V common mode (gmin and source stepping failed, "Transient op failed, timestep too small" in its run.log), so it gave no figure. In the crossing runs above, whose inbuf deck loaded ck0 with five fanout buffers, the same case gave 50.98%. The sixth buffer came with the kick canceller at a583dff, and the cause of the failure was not looked into. With the replica bias the deck converges there.

The tail current now meets its row at every case, 365.0 uA at ss and -40 C the lowest and 521.3 uA at ff_cold the highest. Every inbuf row holds. At 0.60 V common mode, which no row reads, the tail reaches 580.8 uA at ff_cold, against 713.7 uA for the beta multiplier at ff, 125 C and 0.665 V. Input buffer power rises to 0.484 mW at ff_cold with the larger tail current there, which row inbuf_power does not read (it is set at tt, 0.381 mW). With the wire loads doubled (``--at wire_scale=2.0``) the tail current is unchanged, the duty cycle reads 49.93 to 50.51% and the edge ratio 1.120 to 1.123 over the three corners. The first form, with C1 at 200 fF (commit 4f72a04), gave the same bias figures, and its inbuf figures lie within 0.06 points of duty cycle and 0.002 of edge ratio of those above.

A bias run takes under a second of analysis and an inbuf run 13 to 17 s of CPU at every case, as before.

The model bench, which fits the input buffer with its bias, ran at ss_hot on the cells of 04f57d9 (``signoff sim signoff/cestrel.toml model --corner ss_hot``, bench_cpu_minutes = 4.82). It gave dither_pp_ps = 0.529, lock_ns_3g0 = 773.0, lock_ns_4g0 = 488.4 and relock_failures = 0, the figures of the whole CI run at cdf564d, with inbuf_ps = 35.96 and duty = 0.5060. On the cells of 4f72a04 it gave the same rows, with inbuf_ps = 35.98 and duty = 0.5058. It was not run at tt or ff_cold.

The loop bench ran at ss_hot on the cells of 04f57d9 (``signoff sim signoff/cestrel.toml loop --corner ss_hot``, at 1x and 2x wire loads as configured), where the tail current fell most, from 437.6 to 372.6 uA. The loop locked at 0/76 as the model predicted, with a quarter-phase error of -0.166 ps (0.158 ps in magnitude at cdf564d), -0.350 ps with the wire loads doubled (0.343 ps), model_quarter_phase 0.102 ps (0.11 ps) and model_agreement 0%. It took 10.82 and 9.64 CPU minutes. The loop bench was not run at tt or ff_cold with the new bias.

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
   * - ff_cold, 207f7bd
     - 5 and 3 sweeps (3.7)
     - 3, 79 (room rule, from 2, 128)
     - 77 to 78
     - -0.43
     - 79, -0.35
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 24.1
   * - ff_cold with wire loads doubled, 207f7bd
     - 3 and 2 sweeps (2.3)
     - 2, 102
     - 101 to 102
     - -0.46
     - 102, -0.53
     - 6, 12, 18 and 6, 12, 18
     - 0
     - 25.3

At 3565dff the search deck left out the wire loads of the top level, there was no fit, and the model ran from 2 codes below the lock code of the corner's provisional parameter set with a noiseless detector. In the ff_cold run the loop settled one code below the lock point of the search, so it started one code below its own lock code and reversed on its second move. At 51b9028 the model started as far below its own lock code as the loop did, but its lock code came from the recorded taps and fell on the first code of a bank, where the crossing delayed its reversal. From b0721d4 on the model takes the fitted segment delay and fine steps at the searched code (``doc/design_notes.rst``).

The two runs at 207f7bd (``signoff sim signoff/cestrel.toml loop --corner ff_cold``, both wire loads side by side while other work kept about five cores busy) have the cuts of ``doc/design_notes.rst``: the search predicts the decisions of the codes it leaves unread from one-segment sweeps, the fit runs beside the transistor loop (4.0 minutes), the start code loads one CKDIV cycle earlier and the run stops 7 cycles after LOCK. The search read (2, 127), (2, 128), (2, 129), (3, 78) and (3, 79) and predicted (0, 143) at -51.2 ps, (1, 143) at -21.2 ps, (2, 0) at -79.9 ps, (2, 143) at +9.3 ps and (3, 0) at -49.3 ps, against -50.99, -20.80, -79.61, +8.84 and -49.22 ps read on the analog top in the whole sign-off run at 80f8df7. The transistor loop took 20.4 minutes for 49.9 ns at ff_cold and about 23 minutes for 60.9 ns with wire loads doubled, about 0.4 to 0.5 minutes a simulated ns. The quarter-phase error now weights both dither codes equally, which moved ff_cold from -0.45 to -0.43 ps. Every row that the bench measures was met in both runs.

In the whole CI runs the loop bench shares the machine with every other bench, and its times are those of ``bash .ci/run`` in a fresh clone with an empty HOME. The table gives the bench's wall time in minutes, search included, with the decks the search read in parentheses.

.. list-table::
   :header-rows: 1

   * - Commit
     - tt
     - ss_hot
     - ff_cold
     - tt, wire loads doubled
     - ss_hot, wire loads doubled
     - ff_cold, wire loads doubled
   * - 80f8df7 (before the cuts)
     - 34.5 (7)
     - 32.0 (8)
     - 34.6 (11)
     - 34.1 (9)
     - 31.1 (8)
     - 33.2 (8)
   * - d5ce9fe (stopped in the fault run)
     - 30.1 (2)
     - 28.8 (4)
     - 34.0 (4)
     - 36.4 (10)
     - 28.4 (5)
     - 25.4 (2)
   * - 9a14789
     - 24.8 (2)
     - 23.7 (4)
     - 28.9 (4)
     - 31.6 (11)
     - 23.6 (5)
     - 24.2 (2)
   * - 09c4223
     - 27.0 (2)
     - 25.7 (4)
     - 30.5 (4)
     - 30.9 (7)
     - 25.8 (5)
     - 23.5 (2)
   * - 01a2ece (two-run form)
     - 26.3 (2)
     - 25.7 (4)
     - 29.6 (4)
     - 30.9 (7)
     - 25.9 (5)
     - 20.7 (2)
   * - 5e181d0 (two-run form)
     - 27.3 (2)
     - 26.4 (4)
     - 30.1 (4)
     - 31.3 (7)
     - 26.8 (5)
     - 18.2 (2)

The run at d5ce9fe is the first with the 20/12 line drivers, and from there the loop at ff_cold settles two codes above its start, so it simulates 62 ns instead of 50. At tt with wire loads doubled the loop crosses a bank boundary on its way to lock, which adds 4 CKDIV cycles (69 ns). The whole CI run at 09c4223 has the search threshold bounded by each setting's own codes. It was the last whole CI run with the whole loop on transistors in the loop bench, and its loop figures are given under Whole loop on transistors below. Two runs of the same bench on the same commit differ by up to 2 minutes, because the load of the other benches differs.

The two runs at b0721d4 are those of the earlier bench, with the control logic that searches from reset and keeps the trusted warm start. They ran side by side. The fit took 4.1 minutes at tt and 3.8 at ff_cold, and the transistor loop about 22 and 20. Every row that the bench measures was met in both, with the fitted lock code one step above the loop's upper code at ff_cold and on it at tt. The run time is at the 30-minute limit and over the 25-minute aim, and ss_hot was not run with this bench.

Two-run form
------------

The loop bench in its two-run form was run once at tt and once at ss_hot before the whole CI run (``signoff sim signoff/cestrel.toml loop --corner C --at wire_scale=1.0``). The tt run at 1ee18c8 had the master stand-in with its select-gate loads on their bulk and the code lines read linearly. The ss_hot run at 383217a has the present stand-in, and it ran beside the make target below for its first 5 minutes. Both runs met every row that the bench measures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Stand-in rounds and error (ps)
     - Codes (coarse, f)
     - Quarter-phase error (ps)
     - The same on transistors alone (ps)
     - Short run divide and first move
     - Minutes (search, settling run)
   * - tt
     - 1ee18c8
     - 3, 0.056
     - 1, 105 to 106
     - -0.198
     - -0.280
     - 8 to 8, up at cycle 6
     - 15.2 (1.2, 15.1)
   * - ss_hot
     - 383217a
     - 2, 0.004
     - 0, 73 to 74
     - -0.488
     - -0.480
     - 8 to 8, up at cycle 6
     - 16.5 (1.7, 16.5)

The settling run moved at the same CKDIV cycles as the whole loop on transistors (6, 12 and 18, then 24 after lock) and loaded its start code 1.5 to 1.75 ns later, because the divider stand-in starts in a fixed phase after power-up. The tt run settled 0.08 ps away from the transistors, which led to the select-gate loads on each stage's output (``doc/design_notes.rst``). The short run took 10 CKDIV cycles from its load at 10.6 ns (tt) and 10.9 ns (ss_hot), and ended at 30.6 and 30.9 ns.

In the whole CI run at 01a2ece (``bash .ci/run`` in a fresh clone with an empty HOME, 52 minutes, SIGNOFF OPEN with only pending rows open) the two-run form settled on the same codes as the whole loop on transistors at 09c4223 at every corner and wire load, and its quarter-phase error lay within 0.035 ps of it: -0.260 against -0.280 ps at tt, -0.488 against -0.480 at ss_hot, -0.263 against -0.229 at ff_cold, and with wire loads doubled -0.435 against -0.407, -0.641 against -0.660 and -0.257 against -0.289. The stand-in met the transistor readings within 0.038 ps after two rounds in every run, with both decisions agreeing. Every short run counted 8 input periods in each CKDIV period and moved up at cycle 6. The bench took 20.7 to 30.9 minutes a run at 01a2ece. The whole CI run at 5e181d0 (49 minutes, SIGNOFF OPEN) printed the same loop figures to the last digit apart from the times, and the bench took 18.2 to 31.3 minutes a run (table above). An estimate from the rates of the first runs at tt explains it: with little else running, the settling run simulated about 0.21 minutes a ns and the whole loop on transistors about 0.33, so the stand-ins save about 7 CPU minutes over 62 ns, while the 31 ns of the short run cost about 10. Under the load of the whole run the bench is therefore no faster than the whole loop on transistors was. At tt with wire loads doubled it took 30.9 minutes, of which the search took 5.3 (7 decks) and the settling run simulated 70.7 ns.

Whole loop on transistors
-------------------------

Since the two-run form, CI runs the whole loop on transistors only for the 10 CKDIV cycles of the short run, and ``make transistor-loop`` runs it whole at every corner (``signoff sim signoff/cestrel.toml loop -D loop_form=whole`` at tt, ss_hot and ff_cold side by side). The table gives the last whole CI run with the whole loop in the loop bench (09c4223) and the make target at 1ee18c8, which ran beside one loop bench run of the two-run form. The circuit is the same in both, and so are the figures, apart from the run time.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Locked
     - Codes (coarse, f)
     - Quarter-phase error (ps)
     - Fitted lock code and error (ps)
     - model_error_pct
     - Minutes
   * - CI 09c4223
     - tt
     - yes
     - 1, 105 to 106
     - -0.280
     - 106, -0.350
     - 0
     - 27.0
   * - CI 09c4223
     - ss_hot
     - yes
     - 0, 73 to 74
     - -0.480
     - 74, -0.587
     - 0
     - 25.7
   * - CI 09c4223
     - ff_cold
     - yes
     - 3, 77 to 78
     - -0.229
     - 78, -0.299
     - 0
     - 30.5
   * - CI 09c4223
     - tt, wire loads doubled
     - yes
     - 1, 64 to 65
     - -0.407
     - 65, -0.442
     - 0
     - 30.9
   * - CI 09c4223
     - ss_hot, wire loads doubled
     - yes
     - 0, 19 to 20
     - -0.660
     - 20, -0.750
     - 0
     - 25.8
   * - CI 09c4223
     - ff_cold, wire loads doubled
     - yes
     - 2, 100 to 101
     - -0.289
     - 101, -0.334
     - 0
     - 23.5
   * - make transistor-loop at 1ee18c8
     - tt
     - yes
     - 1, 105 to 106
     - -0.280
     - 106, -0.350
     - 0
     - 22.4
   * - make transistor-loop at 1ee18c8
     - ss_hot
     - yes
     - 0, 73 to 74
     - -0.480
     - 74, -0.587
     - 0
     - 21.7
   * - make transistor-loop at 1ee18c8
     - ff_cold
     - yes
     - 3, 77 to 78
     - -0.229
     - 78, -0.299
     - 0
     - 26.2

Every row that these runs measure was met. The rows of the short run are not measured by the whole form.

The two-run form left the project at commit 28311e5, and CI runs the whole loop on transistors again (``doc/design_notes.rst``, Whole loop in CI). The runs of the two-run form above stay as a record.

Whole loop in CI, one simulator at a time
-----------------------------------------

The loop bench runs the search, the fit, the closed loop on transistors and the model one after another, and prints the CPU time of its loop run (loop_run_cpu, the ngspice process with Icarus inside it) and of the whole bench (bench_cpu_minutes, its own process and every child). The loop starts one code below the searched lock point. Each run is ``signoff sim signoff/cestrel.toml loop --corner C --at wire_scale=W --out build/sim/DIR`` on the schematic netlists, with the tree at the commit named. Up to three of these runs went side by side, and other simulations shared the 8 cores as well, so the CPU times are those of a machine under load. The response gives the CKDIV cycles from the load to the first move, the second move and the first reversal, on transistors and on the model.

.. list-table::
   :header-rows: 1

   * - Corner, commit
     - Lock point of the search (decks read)
     - Loop codes
     - Quarter-phase error (ps)
     - Response, transistors and model
     - model_error_pct
     - model_lock_code_diff
     - model_qerr_diff_ps
     - loop_run_cpu (min)
     - bench_cpu_minutes (search, fit)
     - Run (ns)
   * - tt, 5979c7b
     - 1, 106 (2)
     - 105 to 106
     - -0.279
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0
     - 0.071
     - 18.0
     - 23.6 (1.4, 4.1)
     - 48.6
   * - ss_hot, 5979c7b
     - 0, 74 (4)
     - 73 to 74
     - -0.481
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0
     - 0.107
     - 16.7
     - 22.2 (2.0, 3.5)
     - 48.9
   * - ff_cold, 5979c7b
     - 3, 78 (2)
     - 77 to 78
     - -0.234
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0
     - 0.064
     - 18.4
     - 25.0 (1.7, 4.8)
     - 49.9
   * - tt, wire loads doubled, 5979c7b
     - 1, 65 (5)
     - 64 to 65
     - -0.407
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0
     - 0.036
     - 14.1
     - 20.8 (3.0, 3.7)
     - 48.9
   * - ss_hot, wire loads doubled, 3d55cfb
     - 0, 20 (5)
     - 19 to 20
     - -0.660
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0
     - 0.090
     - 14.8
     - 20.9 (3.0, 3.0)
     - 49.0
   * - ff_cold, wire loads doubled, 3d55cfb
     - 2, 101 (2)
     - 100 to 101
     - -0.286
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0
     - 0.048
     - 18.3
     - 23.0 (1.2, 3.5)
     - 48.9

Every row that the bench measures, the stretch rows included, was met in these runs. The lock codes are those of the whole loop on transistors at 09c4223 (Whole loop on transistors, above) at every corner and wire load, and the quarter-phase errors lie within 0.006 ps of them. At 3d55cfb the first code that the search reads was still taken in the setting nearest the period. Replayed on the decks of the two runs with wire loads doubled at ss_hot and ff_cold, the search of 5979c7b reads the same decks, and its loop deck and model run are the same.

The loop deck of 5979c7b is that of 3d55cfb, and the runs at 3d55cfb at tt, ss_hot and ff_cold, made earlier while other work kept the machine busier, and at tt with wire loads doubled, made before the first search code moved, gave the same codes, errors and responses. Their CPU minutes were:

.. list-table::
   :header-rows: 1

   * - Corner, commit
     - loop_run_cpu (min)
     - bench_cpu_minutes (search, fit)
   * - tt, 3d55cfb
     - 23.1
     - 32.4 (2.4, 6.9)
   * - ss_hot, 3d55cfb
     - 21.3
     - 30.7 (3.5, 5.8)
   * - ff_cold, 3d55cfb (4 search decks)
     - 25.3
     - 36.0 (4.2, 6.5)
   * - tt, wire loads doubled, 3d55cfb (7 search decks)
     - 16.1
     - 23.7 (4.3, 3.3)

The loop takes 48.6 to 49.9 ns in every run: the start loads at 10.6 to 11.8 ns, LOCK rises 12 cycles later and the run stops 7 cycles after that. It simulated 0.29 to 0.37 CPU minutes a ns in the later runs and 0.44 to 0.51 in the earlier ones, while the load average was 2 to 5 in the later runs and 4 to 6 in the earlier ones, so the CPU time of a run depends on what else the machine runs. The earlier run at ff_cold missed the stretch row loop_run_cpu_aim (25.3 against 25 minutes).

The first runs of the bench, at commit 28311e5 (``signoff sim signoff/cestrel.toml loop --corner tt --out build/sim/loop_tt``, which ran tt and tt with wire loads doubled side by side, and ``signoff sim signoff/cestrel.toml loop --corner ss_hot --at wire_scale=1.0 --out build/sim/loop_ss_hot``), started the loop on the searched lock code itself, under the heavier load. At ss_hot the transistor loop moved first at 8 cycles and model_agreement missed (``doc/design_notes.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point of the search (decks read)
     - Loop codes
     - Quarter-phase error (ps)
     - Response, transistors and model
     - model_error_pct
     - model_qerr_diff_ps
     - loop_run_cpu (min)
     - bench_cpu_minutes (search, fit)
     - Run (ns)
   * - tt
     - 1, 106 (2)
     - 105 to 106
     - -0.277
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0.073
     - 23.7
     - 31.8 (2.2, 5.9)
     - 48.6
   * - tt, wire loads doubled
     - 1, 65 (7)
     - 64 to 65
     - -0.397
     - 6, 12, 12 and 6, 12, 12
     - 0
     - 0.045
     - 23.0
     - 34.2 (5.8, 5.4)
     - 48.9
   * - ss_hot
     - 0, 74 (4)
     - 73 to 74
     - -0.472
     - 8, 14, 14 and 6, 12, 12
     - 25
     - 0.115
     - 23.9
     - 32.1 (3.2, 5.0)
     - 52.9

Decision latency and the repaired logic
---------------------------------------

These runs are the loop bench on the present logic, with the synchronised clock flag and the held start requests, and with the decision latency in the response (``doc/design_notes.rst``, Decision latency in the model agreement). Each run is ``signoff sim signoff/cestrel.toml loop --corner C --at wire_scale=W --out build/sim/DIR`` on the schematic netlists at commit d78d451, two runs side by side, while line and crossing simulations of other work shared the 8 cores. The response gives the CKDIV cycles from the load to the first move, the second move and the first reversal, then the decision latency, and in parentheses the turns after the first move and after the reversal, whose lesser is the decision latency. The fit takes the detector flip from the staircase runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point of the search (decks read)
     - Loop codes
     - Quarter-phase error (ps)
     - Response on transistors
     - Response on the model
     - model_error_pct
     - model_lock_code_diff
     - model_qerr_diff_ps
     - loop_run_cpu (min)
     - bench_cpu_minutes (search, fit)
     - Run (ns)
     - Load average
   * - tt
     - 1, 106 (2)
     - 105 to 106
     - -0.279
     - 6, 12, 12, 1 (1, 2)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.071
     - 25.6
     - 32.0 (2.4, 4.0)
     - 50.6
     - 2.2 to 4.1
   * - ss_hot
     - 0, 74 (4)
     - 73 to 74
     - -0.481
     - 6, 12, 12, 1 (2, 1)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.107
     - 24.2
     - 31.1 (3.6, 3.3)
     - 50.9
     - 2.2 to 4.1
   * - ff_cold
     - 3, 78 (2)
     - 77 to 78
     - -0.234
     - 6, 12, 12, 1 (1, 1)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.064
     - 23.1
     - 27.7 (1.8, 2.8)
     - 51.9
     - 2.2 to 4.1
   * - tt, wire loads doubled
     - 1, 65 (5)
     - 64 to 65
     - -0.407
     - 6, 12, 12, 1 (2, 1)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.035
     - 19.3
     - 25.9 (3.5, 3.0)
     - 50.9
     - 2.4 to 4.1

Every row that the bench measures was met in these runs, except the stretch row loop_run_cpu_aim at tt (25.6 against 25 minutes). The lock points, loop codes, quarter-phase errors, model_lock_code_diff and model_qerr_diff_ps are those of the runs at 5979c7b (tt 1, 105 to 106, -0.279 ps; ss_hot 0, 73 to 74, -0.481 ps; ff_cold 3, 77 to 78, -0.234 ps; tt with wire loads doubled 1, 64 to 65, -0.407 ps against -0.4066 ps). The transistor loop turns 1 cycle after one of its two moves at every corner, and 2 cycles after the other at tt, ss_hot and tt with wire loads doubled, while the model turns after 1 cycle both times. The start now loads on the seventh CKDIV edge (12.6 ns at tt, 12.9 ns at ss_hot and tt with wire loads doubled, 13.8 ns at ff_cold, against 10.6 to 11.8 ns at 5979c7b), so every run is 2 ns longer (50.6 to 51.9 ns against 48.6 to 49.9 ns). The loop runs took 19.3 to 25.6 CPU minutes against 14.1 to 18.4 at 5979c7b, 0.38 to 0.51 CPU minutes a simulated ns against 0.29 to 0.37. The search decks, the same as at 5979c7b, took 1.0 to 1.8 times their CPU minutes then (search_cpu), so most of the rise comes from the machine's load. The load average is the one-minute figure, read every minute while the run lasted.

The first runs on the present logic, at 3e11365, took the decision latency from the turn after the first move alone, three runs side by side. There model_agreement missed at ss_hot, because the model's threshold sat 0.04 ps lower on the master than the transistor loop's and its line crossed it within half a cycle (``doc/design_notes.rst``). With the load of the machine higher, the run at ff_cold also missed loop_run_cpu.

.. list-table::
   :header-rows: 1

   * - Corner
     - Response on transistors
     - Response on the model
     - model_error_pct
     - loop_run_cpu (min)
     - bench_cpu_minutes (search, fit)
     - Load average
   * - tt
     - 6, 12, 12, 1
     - 6, 12, 12, 1
     - 0
     - 29.0
     - 35.3 (2.1, 4.2)
     - 1.8 to 5.3
   * - ss_hot
     - 6, 12, 12, 2
     - 6, 12, 12, 1
     - 50
     - 26.6
     - 33.6 (3.3, 3.6)
     - 1.8 to 5.3
   * - ff_cold
     - 6, 12, 12, 1
     - 6, 12, 12, 1
     - 0
     - 32.9
     - 39.4 (2.3, 4.2)
     - 1.8 to 5.3

Everything else matched the runs at d78d451 to the digits printed. The search decks of every run are those of 5979c7b, and they took 1.3 to 1.8 times the CPU minutes they took then (search_cpu 2.1 to 3.6 against 1.4 to 2.0), so the machine ran the same work that much slower.

The fit of these runs finds the detector flip from the on-time context run and two staircase runs, as the model bench does, instead of five bisection runs. Before the switch both were run at the searched code of each corner on the decks of the runs at 5979c7b, whose netlists are those of these runs: the bisection replayed from the context runs stored in those run folders, and the staircase simulated afresh with the stored on-time run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Flip, bisection (bracket) (ps)
     - Flip, staircase (bracket) (ps)
     - Fitted lock code, both
     - Fitted quarter-phase error, both (ps)
     - Detector offset, bisection and staircase (ps)
   * - tt
     - 7.181 (0.146)
     - 7.204 (0.104)
     - 106
     - -0.350
     - -1.598 and -1.576
   * - ss_hot
     - 10.083 (0.150)
     - 10.039 (0.183)
     - 74
     - -0.587
     - -2.197 and -2.240
   * - ff_cold
     - 5.232 (0.165)
     - 5.236 (0.134)
     - 78
     - -0.299
     - -1.380 and -1.377

The fitted lock code and quarter-phase error are the same with either flip, because the quarter-phase error is taken from the two dither codes and the flip only decides which codes those are. The staircase needs the on-time run and two staircase runs, which took 30 to 39 s each here, where the bisection needs the on-time run and four more of about the same length. The fit of these runs took 2.8 to 4.0 CPU minutes, against 3.5 to 4.8 with the bisection at 5979c7b.

Preset start
------------

These runs are the loop bench with the logic preset at its start codes and the run stopped 3 cycles after LOCK, the quarter-phase error taken from the code held as LOCK rose (``doc/design_notes.rst``). Each run is ``signoff sim signoff/cestrel.toml loop --corner C --at wire_scale=W --out build/sim/DIR`` on the schematic netlists, with the tree of 03edd33 less its last change, which leaves the fit out with the wire loads scaled, so the run with wire loads doubled has its fit and model run. The four runs went side by side on the 8 cores with nothing else running, at a load average of about 4. The response gives the CKDIV cycles from the load to the first move, the second move and the first reversal and the decision latency, with the turns after the first move and after the reversal in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point of the search (decks read)
     - Loop codes
     - Quarter-phase error (ps)
     - Load, LOCK, end (ns)
     - Response on transistors
     - Response on the model
     - model_error_pct
     - model_lock_code_diff
     - model_qerr_diff_ps
     - loop_run_cpu (min)
     - bench_cpu_minutes (search, fit)
   * - tt
     - 1, 106 (2)
     - 105 to 106
     - -0.2775
     - 4.6, 28.6, 34.6
     - 6, 12, 12, 1 (1, 2)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.072
     - 19.8
     - 24.9 (1.8, 3.4)
   * - ss_hot
     - 0, 74 (4)
     - 73 to 74
     - -0.4766
     - 4.9, 28.9, 34.9
     - 6, 12, 12, 1 (2, 1)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.111
     - 18.9
     - 24.5 (3.0, 2.6)
   * - ff_cold
     - 3, 78 (2)
     - 77 to 78
     - -0.2342
     - 5.8, 29.9, 35.9
     - 6, 12, 12, 1 (1, 1)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.065
     - 21.9
     - 27.1 (2.0, 3.2)
   * - tt, wire loads doubled
     - 1, 65 (5)
     - 64 to 65
     - -0.3962
     - 4.9, 28.9, 34.9
     - 6, 12, 12, 1 (2, 1)
     - 6, 12, 12, 1 (1, 1)
     - 0
     - 0
     - 0.046
     - 18.9
     - 26.0 (4.1, 2.9)

Every row that the bench measures was met, the aims included. The lock points, loop codes and responses are those of the runs at d78d451. The runs are 34.6 to 35.9 ns against 50.6 to 51.9 ns, and took 0.54 to 0.61 CPU minutes a simulated ns, against 0.38 to 0.51 at d78d451 with two runs side by side and other work on the machine. The fit's figures are those of d78d451, and the quarter-phase errors moved by 0.0002 to 0.011 ps with the dither taken from the code held as LOCK rose.

Model bench at one simulator process
------------------------------------

The model bench runs one ngspice or vvp process at a time, because signoff already runs one job a bench and corner. It also measures less than before: the lock setting on a grid of DAC codes with every f of the two banks beside the dither boundary (67 codes instead of 144), the detector flip from the on-time context run and two staircase runs instead of five bisection runs, a divider phase run of 15 input periods instead of 22, and the drift run ramped at 2% a microsecond instead of 1% (``doc/datasheet.rst``, model fit).

Each run is ``signoff sim signoff/cestrel.toml model --corner C --out build/sim/NAME`` under ``/usr/bin/time``, whose user and system time (signoff, the bench and every simulator) is the CPU figure. The runs before are at 4a5abf3 with the sweep already run as one ngspice process (the same decks one after another, each code from its own operating point). The runs after are at f78fc3a, and at tt at ef5291c, whose model bench is the same. Other line and loop simulations shared the machine, with a load of 5 to 6 simulator processes on 8 cores, so the CPU figures carry some contention and differ by up to about 20% between runs of the same deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU minutes before
     - CPU minutes after (bench_cpu_minutes)
     - Dither (ps)
     - Lock 3.0 GHz (ns)
     - Lock 4.0 GHz (ns)
     - Drift covered, top and bottom (%)
     - Failed relocks
   * - tt
     - 13.5
     - 10.6 (10.56)
     - 0.400, 0.381
     - 832, 821
     - 517, 481
     - 7.73 and 33.21, 7.75 and 33.31
     - 0, 0
   * - ss_hot
     - 12.1
     - 8.5 (8.43)
     - 0.525, 0.516
     - 757, 801
     - 536, 448
     - 6.07 and 24.14, 6.06 and 24.12
     - 0, 0
   * - ff_cold
     - 16.0
     - 11.9 (11.80)
     - 0.419, 0.450
     - 1024, 966
     - 560, 600
     - 7.60 and 32.69, 7.67 and 32.76
     - 0, 0

Every row of the bench is met at the three corners, before and after. The lock times and the dither come from seeded detector noise and move with the smallest change of a parameter, by up to 88 ns and 0.03 ps here, far inside their rows.

The parameter files before and after (``model.params`` in each run folder) differ only as follows. The tap delays are the same to the last digit, and so are the buffer delays, duty cycle, DAC time constant and clock detector time-out.

.. list-table::
   :header-rows: 1

   * - Corner
     - fine_ps, largest difference (ps)
     - pd_offset_ps
     - pd_window_ps
     - pd_resolve_ps
     - jump_ps
   * - tt
     - 0.009 at f = 139
     - -1.528 to -1.529
     - 0.153 to 0.143
     - 28.4 to 28.1
     - 0.0115 to 0.0115
   * - ss_hot
     - 0.008 at f = 1
     - -2.239 to -2.133
     - 0.150 to 0.111
     - 42.1 to 55.7
     - 0.1677 to 0.1660
   * - ff_cold
     - 0.013 at f = 10
     - -1.681 to -1.690
     - 0.151 to 0.141
     - 18.7 to 18.9
     - 0.0032 to 0.0032

- The filled fine codes lie within 0.013 ps of the full sweep, under a tenth of a fine step. Every measured code is the same to the last digit.
- The offset moves by less than its 0.15 ps bracket at every corner. At ss_hot the detector toggles between decisions from cycle to cycle for ckd about 10.06 to 10.12 ps after the reference edge. The bisection took a run that toggled there as the flip (10.068 ps), while the first stair of the second staircase run read "more" at 10.119 ps, so the flip moved to the middle of 10.119 and 10.230 ps. The model's lock code and quarter-phase error are the same at every corner (1/106 and -0.349 ps, 0/74 and -0.593 ps, 2/126 and -0.466 ps).
- pd_resolve_ps is the slowest resolve time of the runs near the flip, and it grows as a run lands closer to it. The ss_hot stair at 10.119 ps resolved in 55.7 ps, and the figure had already moved between 42.1 and 49.2 ps in earlier runs of the same circuit. The model uses it only to time the latch output, within one CKDIV period.
- jump_ps moves with the update phase, which the shorter divider run reads within 0.05 ps of the longer one.

Where the time goes, ff_cold, wall seconds of each step from the times of its files (one process at a time, so about its CPU time):

.. list-table::
   :header-rows: 1

   * - Step
     - Before
     - After
   * - segment sweeps
     - 198
     - 120
   * - context runs (detector flip and slave delay)
     - 334
     - 197
   * - divider phase and bank exchange
     - 102
     - 98
   * - input buffer, DAC and clock detector decks
     - 24
     - 36
   * - dither run
     - 30
     - 35
   * - drift run
     - 130
     - 68
   * - lock from reset, 80 runs
     - 160
     - 159

The bench stays above the 6 CPU minutes that a 2-core CI needs of it. The 80 lock runs of row 7 (20 seeds, two placements and two frequencies) and the dither run are about a third of it, and the on-time context run alone takes over a minute.

The fault segment_fine_unit was applied to a copy of the tree at f78fc3a (``patch -p1``, ``make netlists``), and ``signoff sim signoff/cestrel.toml model --corner tt`` there missed the dither row with 1.491 ps (10.4 CPU minutes). The exchange jump at the boundary was 1.177 ps (7.6 mean fine steps), and the other rows were met.

Deck benches, logic bench and unit tests
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ef5291c, ``signoff sim signoff/cestrel.toml inbuf bias outbuf codebuf codebuf3g0 clkdet pd div8 dac --corner tt --out build/sim/decks2 -j 1`` took 8.5 CPU minutes under ``/usr/bin/time`` (exit 1, because dac_ripple misses its pending row). The elapsed times that ngspice wrote in each run.log were:

.. list-table::
   :header-rows: 1

   * - Deck
     - Seconds
   * - bias
     - 0.07
   * - outbuf
     - 0.57
   * - inbuf
     - 19.6
   * - clkdet
     - 31.5
   * - div8
     - 52.0
   * - codebuf
     - 105.8
   * - codebuf3g0
     - 135.1
   * - dac and pd
     - about 160 together, the rest of the 8.5 minutes (their decks write no elapsed time yet)

``signoff sim signoff/cestrel.toml logic --out build/sim/logic`` took 1.78 CPU minutes and printed bench_cpu_minutes = 1.744, and ``make test`` took 0.73 CPU minutes (43.6 s, every test passed).

CPU budget of the whole CI
~~~~~~~~~~~~~~~~~~~~~~~~~~

An estimate of the whole ``.ci/run`` after these changes, from the runs above, the loop bench's budget and the line bench's budget. The deck benches are taken as at tt at every corner.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU minutes
     - From
   * - loop, 6 runs
     - about 144
     - 24 a run, whole loop on transistors with its search and fit
   * - line, 3 runs
     - about 45
     - 15 a corner
   * - model, 3 runs
     - 31
     - 10.6, 8.5 and 11.9 measured above
   * - deck benches, 3 corners
     - about 26
     - 8.5 at tt
   * - logic
     - 1.8
     - measured
   * - fault segment_fine_unit (model bench at 3 corners)
     - about 31
     - 10.4 at tt measured, the rest as the model bench
   * - fault warm_start_no_scan (logic bench)
     - 1.8
     - as the logic bench
   * - make all and make test
     - 0.8
     - measured
   * - total
     - about 281
     -

That is inside the 300 CPU minutes but over the 220 that a 2-core machine allows, before the mismatch, jitter, power and flow benches. The model bench and its fault now take about 62 CPU minutes against about 83 before (13.5, 12.1 and 16.0 a corner). The loop bench's fit still finds the detector flip by five bisection runs, and the staircase of ``aperture_stairs`` would save two context runs, about 2 CPU minutes a loop run.

Whole CI run
------------

This is ``bash .ci/run`` in a fresh clone of commit 25e585a with an empty HOME, timed by bash, with nothing else running on the 8 cores. It ended SIGNOFF OPEN, and the spec check failed only on the rows listed in ``signoff/pending`` (quarter_phase_sigma, random_jitter, power, the five flow rows and dac_ripple). The unit tests ran 255 cases with the 2 listed misses.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time (min)
     - CPU minutes
   * - whole ``.ci/run``
     - 37.3
     - 217.0 (216.0 user, 0.9 system)
   * - spec check
     - 29.1
     - 194.2 over the benches
   * - faults
     - 7.6
     - in the 22.8 left for build, tests, faults and signoff

The loop bench, whole loop on transistors:

.. list-table::
   :header-rows: 1

   * - Run
     - Lock point of the search (decks read)
     - Loop codes
     - Quarter-phase error (ps)
     - Simulated (ns)
     - loop_run_cpu (min)
     - bench_cpu_minutes
   * - tt
     - 1, 106 (2)
     - 105 to 106
     - -0.2775
     - 34.65
     - 13.61
     - 17.46
   * - ss_hot
     - 0, 74 (4)
     - 73 to 74
     - -0.4766
     - 34.94
     - 12.38
     - 16.89
   * - ff_cold
     - 3, 78 (2)
     - 77 to 78
     - -0.2342
     - 35.87
     - 14.99
     - 18.89
   * - tt, wire loads doubled
     - 1, 65 (5)
     - 64 to 65
     - -0.3962
     - 34.92
     - 13.17
     - 16.16
   * - ss_hot, wire loads doubled
     - 0, 20 (5)
     - 19 to 20
     - -0.6516
     - 34.97
     - 11.96
     - 14.45
   * - ff_cold, wire loads doubled
     - 2, 101 (2)
     - 100 to 101
     - -0.2852
     - 34.89
     - 13.92
     - 15.36

The codes and quarter-phase errors at tt, ss_hot, ff_cold and tt with wire loads doubled are those of the preset runs above to the last digit, and model_error_pct and model_lock_code_diff were 0 at the three corners. loop_run_cpu was 12.0 to 15.0 minutes, half the 30-minute row, and the closed-loop runs took 0.34 to 0.42 CPU minutes a simulated ns. The preset runs above took 0.54 to 0.61 at a lower load, so the rate differs between machine sessions by more than the load explains, and the figures here are those of this session alone.

Signoff started the three line runs and five loop runs together. The loop at ff_cold with wire loads doubled waited 14 minutes for the first line run to end and finished at 29 minutes, which set the spec check's wall time. The longest bench run, the loop at ff_cold, took 18 minutes against the 100-minute time-out of ``signoff/cestrel.toml``. The model, logic and deck benches ran in that time beside it. The loop bench took 46% of the CPU minutes, the line bench 20%, the model bench 9% and the dac bench 8% (README). Against the estimate above (about 281 CPU minutes) the loop took 99 instead of 144 and the model 20 instead of 31. The 217 CPU minutes are within the 220 aimed at, and the 37 minutes are within the 50-minute bound but over the 30 minutes that CI aims at, which ``ci_time`` in ``signoff/pending`` keeps listed.

The whole run was repeated in a fresh clone of commit 1764157, which removes the bisection aperture search that no bench called any more from ``scripts/modelfit.py`` and writes the two range-end parameter sets through the model's own parameter reader and writer, with the same files as output. It ended SIGNOFF OPEN on the same rows and exited 0 after 36.5 minutes and 215.1 CPU minutes (214.1 user, 1.0 system), with the spec check at 29.3 minutes and the faults at 6.4. Every figure of the spec check was that of the run at 25e585a to its last digit, apart from the CPU times. loop_run_cpu was 11.9 to 14.7 minutes and bench_cpu_minutes 14.9 to 19.4, the loop at ff_cold again the longest run at 19 minutes of wall time, and the loop bench took 47% of the CPU minutes. The README's results and cost tables and ``doc/datasheet_tables.rst`` are written from this second run by ``scripts/datasheet.py``.

The whole run at b59965b, the first with the kick canceller, the mismatch bench, the line bench in context and the resized detector, ended SIGNOFF FAIL after 33 minutes. The line bench at tt, the model bench at ff_cold and the mismatch bench at tt and ff_cold gave no figures, and the segment_fine_unit fault could catch nothing because its row failed without it. The causes and fixes are in ``doc/design_notes.rst`` (model bench, line benches and mismatch bench notes on b59965b).

The whole run was then repeated in a fresh clone of commit cdf564d with an empty HOME. ``make margins`` ran in the main tree at the same time under ``nice -n 19`` (below, Wire load margins at cdf564d), so the CI run had priority on the 8 cores but shared them whenever it left one idle. It ended SIGNOFF OPEN and exited 0 after 40.9 minutes and 267.5 CPU minutes (266.4 user, 1.1 system). The spec check took 34.1 minutes and the faults 6.2. The open rows are those of ``signoff/pending`` (random_jitter, power, the five flow rows and dac_ripple), and both faults were caught. The bench costs are in the README's cost table: loop 103.4 CPU minutes, line 66.0, mismatch 29.5, model 21.6 and dac 13.4. The longest bench run, the line at ff_cold, took 23.6 CPU minutes against its 80-minute time-out.

.. list-table::
   :header-rows: 1

   * - Loop run at cdf564d
     - Loop codes
     - Quarter-phase error (ps)
     - loop_run_cpu (min)
     - bench_cpu_minutes
   * - tt
     - 1, 106 to 107
     - -0.0824
     - 13.35
     - 19.17
   * - ss_hot
     - 0, 75 to 76
     - -0.1577
     - 12.20
     - 16.54
   * - ff_cold
     - 3, 78 to 79
     - -0.0061
     - 15.55
     - 20.48
   * - tt, wire loads doubled
     - 1, 66 to 67
     - -0.1261
     - 12.92
     - 16.25
   * - ss_hot, wire loads doubled
     - 0, 21 to 22
     - -0.3430
     - 12.09
     - 13.80
   * - ff_cold, wire loads doubled
     - 2, 101 to 102
     - -0.1038
     - 15.09
     - 17.12

The lock codes rose by one or two codes against 1764157 and the quarter-phase errors fell by 0.2 to 0.3 ps, with the canceller and the resized detector. model_error_pct and model_lock_code_diff were 0 at every corner and model_qerr_diff_ps at most 0.11 ps.

.. list-table::
   :header-rows: 1

   * - Figure at cdf564d
     - tt
     - ss_hot
     - ff_cold
   * - mismatch qphase_sigma_ps
     - 0.804
     - 1.005
     - 0.580
   * - mismatch mean (ps)
     - +0.062
     - -0.017
     - +0.082
   * - worst seed (ps)
     - seed26, +1.874
     - seed28, +2.388
     - seed18, +1.332
   * - mismatch lock point
     - 1, 108
     - 0, 77
     - 3, 79
   * - line lsb_max_static_ps, lsb_max_context_ps
     - 0.1698, 0.1673
     - 0.1713, 0.1621
     - 0.1781, 0.1764
   * - line context_shift_ps
     - -0.307
     - -0.252
     - -0.199
   * - dac_ripple_over_step on FINE
     - 0.428
     - 0.267
     - 0.629

At tt the mismatch bench's room step swapped between 1/107 and 2/40, and the bench kept the lock point at 1/108 in the setting it had read. No step fell in context at any corner.

The whole run was repeated in a fresh clone of commit 284af6b with an empty HOME, on the input buffer with its 40 fF coupling capacitor and 8-fin first inverter, the replica bias with its NBIAS low-pass and compensated divider, the jitter bench, the model's detector noise from it, and the third fault (outbuf_small_load). Nothing else ran on the machine. It ended SIGNOFF OPEN and exited 0 after 29.3 minutes and 165.6 CPU minutes (164.7 user, 0.9 system). The spec check took 19.8 minutes and the faults 9.1, and all three faults were caught (outbuf_small_load by out_edge, whose rising edge at ss_hot never reached 80% of the supply, warm_start_no_scan by logic_bench with 3 failures, segment_fine_unit by dither at 1.23 to 42.3 ps). The open rows are those of ``signoff/pending`` (power, the five flow rows and dac_ripple), and random_jitter is met with 0.340 ps at ss_hot, the only corner whose row the jitter bench serves, so signoff ran it there alone. The stretch row reads the same 0.340 ps against 0.25 ps.

The bench costs are in the README's cost table: loop 61.3 CPU minutes, line 36.2, mismatch 17.5, model 14.3, dac 7.9 and jitter 3.3. A loop run took 7.0 to 10.4 CPU minutes against 12.1 to 15.6 at cdf564d. The loop, line and mismatch decks are those of cdf564d but for the input buffer and bias, so most of the fall is the load: ``make margins`` ran beside the run at cdf564d and shared the cores whenever CI left one idle, and nothing did here. ``make margins`` was started after this run had ended. The whole run was repeated in a fresh clone of cd5c36e, which reads the SPICE files of the jitter and mismatch benches through one function in ``scripts/modelfit.py``, with an empty HOME and nothing else on the machine. It ended SIGNOFF OPEN on the same rows and exited 0 after 26.3 minutes and 151.5 CPU minutes (150.7 user, 0.8 system), and every figure of the spec check but the CPU times was that of 284af6b, so the README's tables stand as written from 284af6b.

.. list-table::
   :header-rows: 1

   * - Figure (284af6b)
     - tt
     - ss_hot
     - ff_cold
   * - loop lock point
     - 1, 107
     - 0, 76
     - 3, 79
   * - quarter_phase_error (ps)
     - 0.088
     - 0.165
     - 0.029
   * - quarter_phase_error_wire2x (ps)
     - 0.122
     - 0.349
     - 0.113
   * - model_quarter_phase (ps)
     - 0.052
     - 0.103
     - 0.054
   * - quarter_phase_sigma (ps)
     - 0.792
     - 0.998
     - 0.584
   * - worst seed (ps)
     - seed26, +1.871
     - seed28, +2.388
     - seed18, +1.486
   * - dither (ps, model)
     - 0.404
     - 0.580
     - 0.379
   * - lock_time_3g0, lock_time_4g0 (ns, model)
     - 949.7, 516.3
     - 977.0, 528.4
     - 897.1, 672.3
   * - tail_current (uA)
     - 431.9
     - 372.6
     - 521.3
   * - dac_ripple (step)
     - 0.428
     - 0.267
     - 0.629

With the detector noise at 0.37, 0.55 and 0.27 ps instead of 0.3 ps, the worst lock time of 20 seeds at 3.0 GHz rose from 0.77 to 0.98 us at ss_hot (model bench at cdf564d and here), and dither from 0.529 to 0.580 ps, both well inside rows 5 and 7.

The whole run at 0f8e203, the first with the logic flow (built by ``make flow`` on the 8 cores before sign-off), the flow and power benches and the layout fault, was made in a fresh clone with an empty HOME and nothing else on the machine. It ended SIGNOFF OPEN and exited 0 after 57.2 minutes and 235.2 CPU minutes (233.6 user, 1.6 system), over the 50 minutes that bound the run. The spec check took 41.0 minutes and the faults 12.3, and all four faults were caught (flow_default_corner by setup_slack_slow at -0.055 ns). Every row was met but dac_ripple, which is pending, and the worst figure of every row that 284af6b measured equalled its figure there to the four digits of the README, apart from the CPU times. The power bench read 1.159 mW at tt (24.1 CPU minutes) and the flow bench met its five rows and the three gate-level rows.

The power bench started 17 minutes into the spec check, when the loop and line runs had ended, and ran alone for its last 18 minutes. The other benches had all ended 23 minutes into the check. The run was repeated at a9bf80a with the power bench first in ``signoff/cestrel.toml``, and it started at the same point, 18 minutes in, because signoff takes the benches in the order in which their first row stands in the specification's rows. That run ended SIGNOFF OPEN with the same figures after 56.3 minutes and 240.9 CPU minutes (239.1 user, 1.7 system), with the spec check at 40.3 minutes and the faults at 11.0. Sign-off started 3.9 minutes into the run, after the netlists, the flow on 8 threads (8.7 CPU minutes) and the unit tests. Against the run at 284af6b the loop bench took 69.0 CPU minutes instead of 61.3, the line 41.2 instead of 36.2 and the model 17.8 instead of 14.3, with the flow and the power bench's logic deck on the machine. The part left for the build, tests, faults and signoff rose from 15.0 to 39.4 CPU minutes, most of it the flow in the build and again in the layout fault. The 235 CPU minutes are within the 300 that bound the run and over the 220 aimed at.

The whole run at a84353d, whose power bench runs only the switching part of the logic in its transient (below, Power bench on the switching part) and whose build runs the unit tests beside the flow, was made in a fresh clone with an empty HOME and nothing else on the machine. It ended SIGNOFF OPEN and exited 0 after 38.1 minutes and 189.4 CPU minutes (187.4 user, 2.0 system), within the 50 minutes and the 300 CPU minutes that bound the run and the 220 aimed at. Sign-off started 3.7 minutes into the run, the spec check took 25.6 minutes and the faults 8.8, and all four faults were caught (segment_fine_unit by dither at 1.234 to 42.321 ps, warm_start_no_scan by logic_bench with 3 failures, outbuf_small_load by out_edge with no rising edge at ss_hot, flow_default_corner by setup_slack_slow at -0.055 ns). Every row was met but dac_ripple, which is pending. Against 0f8e203 the README's tables changed in the power row, 1.158 mW against 1.159, and the CPU times alone. The power bench started 14.6 minutes into the spec check and took 11.0 CPU minutes, of which the logic's transient took 5.9, and it ended the spec check, 7 minutes after the loop run at ff_cold with doubled wire loads. The loop bench took 60.9 CPU minutes, the line 36.9 and the model 14.1, and the part left for the build, tests, faults and signoff 30.9.

The whole run was repeated at ee61706, which drops two unused net sets from the power bench's partition and writes the datasheet's power table from the bench's run, in a fresh clone with an empty HOME and nothing else on the machine. It ended SIGNOFF OPEN and exited 0 after 36.7 minutes and 191.0 CPU minutes (189.1 user, 1.9 system), with the spec check at 26.3 minutes and the faults at 7.2, and all four faults were caught. Every figure of the README's row table equalled that of a84353d but the CPU rows, and the power bench printed total_mw 1.1583 and logic_mw 0.167062 again, in 10.9 CPU minutes. The README's tables and ``doc/datasheet_tables.rst`` come from this run.

Benches on drawn drivers and loads
----------------------------------

The line sweep now drives every code line through cestrel_codebuf, the dac bench loads the DAC with five drawn segments, and every device written in the line, crossing, dac and pd decks carries junction areas (``doc/design_notes.rst``, Line, DAC and detector benches). Each run below is ``signoff sim signoff/cestrel.toml BENCH --corner C --out build/sim/NAME``, one bench and one corner a run, with no more than two of these simulator processes at once. The line bench is that of commit 8e38594, the pd bench that of 334b65c and the dac bench that of 4434499. The figures before come from the unchanged benches of commit 4a5abf3, run from a copy of that tree on the same netlists, and they agree with the whole CI run at 5e181d0 (``doc/datasheet_tables.rst``) to its four digits. All figures are from the schematic netlists.

Line bench
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 4a5abf3
     - tt, 8e38594
     - ss_hot, 4a5abf3
     - ss_hot, 8e38594
     - ff_cold, 4a5abf3
     - ff_cold, 8e38594
   * - seg_delay_min_ps
     - 36.697
     - 36.753
     - 50.939
     - 50.974
     - 27.273
     - 27.305
   * - seg_delay_max_ps
     - 127.86
     - 128.06
     - 168.37
     - 168.53
     - 103.12
     - 103.24
   * - bank_over_coarse
     - 1.904
     - 1.899
     - 1.394
     - 1.391
     - 2.649
     - 2.644
   * - lsb_max_ps
     - 0.1632
     - 0.1697
     - 0.162
     - 0.1715
     - 0.1775
     - 0.1784
   * - nonmonotonic_steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - crossing_jump_steps (and crossing_exchange_steps)
     - 1.2795
     - 1.0945
     - 1.4347
     - 1.181
     - 1.4409
     - 1.1801
   * - crossing_dac78_steps
     - 0.4696
     - 0.432
     - 0.3934
     - 0.3669
     - 0.5787
     - 0.5881
   * - crossing_jump_ps
     - 0.1828
     - 0.1784
     - 0.2135
     - 0.2025
     - 0.2002
     - 0.2056
   * - Sweep step (ps)
     - 0.5
     - 1
     - 0.5
     - 1
     - 0.5
     - 0.75

Every row of the bench is met at the three corners. The steps across a bank boundary read 0.15 to 0.17 ps at tt instead of 0.12 to 0.15 ps, because the bank unit on a line driven by cestrel_codebuf is no longer damped by the stand-in's 1 kohm, and they now set lsb_max_ps at tt and ss_hot. The jumps in ps moved by at most 0.027 ps. The local fine step at f = 63 to 64, which crossing_jump is counted in, grew from 0.143 to 0.163 ps at tt, from 0.149 to 0.171 ps at ss_hot and from 0.139 to 0.174 ps at ff_cold, so crossing_jump fell. The largest jump at ss_hot is now the whole crossing centred on node C (0.2025 ps on a falling edge) and no longer the downward exchange alone at -25 ps, which moved from 0.2135 to 0.1867 ps. The exchange search ran at 35, 25 and 15 ps ahead of node C at tt and ss_hot, where 25 ps was worst, and at 5 ps as well at ff_cold, where 15 ps was worst. seg_delay_max_ps and seg_delay_min_ps moved mostly with the longer time step (next table).

The commit ad26e8a, whose sweep ran at 1 ps at every corner, gave the same figures at tt and ss_hot. At ff_cold it gave lsb_max_ps = 0.2012 and crossing_jump_steps = 1.2966, both inflated by the numerical error of the 1 ps step, which led to the step rule of 8e38594.

Numerical error of the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep step is a tenth of one tap's delay in the chain, at most 1 ps, which gives 1 ps at tt and ss_hot and 0.75 ps at ff_cold. ``python3 benches/line.py --tap T --codes 46-50 --step S`` was run with the header and cells of each corner's run above (commit ad26e8a, and 8e38594 for the 0.75 ps runs), at taps 0 and 7. These codes cross the bank boundary at f = 47 to 48. The table gives the largest change of a single step and of a delay against a 0.25 ps step, in ps.

.. list-table::
   :header-rows: 1

   * - Corner and step
     - Step, tap 0
     - Delay, tap 0
     - Step, tap 7
     - Delay, tap 7
   * - tt, 1 ps
     - 0.0059
     - 0.077
     - 0.0099
     - 0.269
   * - tt, 0.5 ps
     - 0.0021
     - 0.015
     - 0.0027
     - 0.055
   * - ss_hot, 1 ps
     - 0.0079
     - 0.052
     - 0.0058
     - 0.194
   * - ss_hot, 0.5 ps
     - 0.0021
     - 0.010
     - 0.0011
     - 0.037
   * - ff_cold, 1 ps
     - 0.0213
     - 0.098
     - 0.0116
     - 0.366
   * - ff_cold, 0.75 ps
     - 0.0035
     - 0.058
     - 0.0035
     - 0.201
   * - ff_cold, 0.5 ps
     - 0.0043
     - 0.025
     - 0.0025
     - 0.079

A few codes do not show the worst step, so the whole sweep of tap 0 (``--codes 0-144``) was also run at 0.5 ps and compared with the sweep of the line runs. At the bench's step the largest change of a single step was 0.0168 ps at tt (0.0051 ps rms), 0.0131 ps at ss_hot (0.0034 ps rms) and 0.0123 ps at ff_cold (0.0047 ps rms). With a 1 ps step at ff_cold it was 0.0475 ps, and lsb_max_ps read 0.2012 against 0.1747 at 0.5 ps. Every step of the bench is therefore resolved to within the 0.02 ps needed, with about 0.004 ps of that left at tt. The absolute delays move by up to 0.37 ps at tap 7, which the delay rows, with several ps of margin, do not feel. A tighter trtol did not change any 1 ps figure, because the 1 ps limit sets every time point, and a cubic fit through the points around each crossing did not reduce the error either.

CPU time
~~~~~~~~

The line bench prints its CPU time as bench_cpu_minutes (``resource.getrusage`` of the bench and its children, user and system). The machine ran four to seven other ngspice processes during these runs, and that load moved the CPU time of one and the same bench by up to 1.8 times, so each new run was made beside a run of the old bench at the same corner and the two are compared.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old bench (4a5abf3), CPU minutes
     - New bench, CPU minutes
     - New over old
     - Sweep and crossing (s)
   * - tt
     - 18.52
     - 13.09 (ad26e8a)
     - 0.71
     - 368, 420
   * - ss_hot
     - 20.84
     - 15.57 (ad26e8a)
     - 0.75
     - 514, 418
   * - ff_cold
     - 20.65
     - 16.35 (8e38594)
     - 0.79
     - 485, 495

The old bench took 1130, 1118 and 1044 s at commit 948ce62 with up to three ngspice processes on the machine, so the new one should cost about 13.3 (tt), 13.9 (ss_hot) and 13.8 (ff_cold) CPU minutes a corner on a quiet core. The runs at 8e38594 at tt and ss_hot, beside three whole-loop runs, printed bench_cpu_minutes = 23.08 and 25.25 with the same figures and took 27.5 and 29.7 minutes of wall time. The line bench's time-out is 60 minutes, twice the longest of these.

DAC bench
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 4a5abf3
     - tt, 4434499
     - ss_hot, 4a5abf3
     - ss_hot, 4434499
     - ff_cold, 4a5abf3
     - ff_cold, 4434499
   * - dac_power_uw
     - 40.826
     - 40.826
     - 32.466
     - 32.466
     - 52.921
     - 52.921
   * - dac_step_min_mv
     - 25.067
     - 25.067
     - 23.929
     - 23.929
     - 26.316
     - 26.316
   * - dac_settle_worst
     - 0.10808
     - 0.11075
     - 0.21763
     - 0.222
     - 0.042299
     - 0.043626
   * - dac_ripple_lock_mv
     - 9.0653
     - 8.9398
     - 5.6021
     - 5.4289
     - 15.381
     - 15.22
   * - dac_ripple_inphase_mv
     - 35.631
     - 34.782
     - 21.88
     - 21.313
     - 62.251
     - 60.906
   * - dac_ripple_over_step
     - 0.36164
     - 0.35663
     - 0.23411
     - 0.22687
     - 0.58447
     - 0.57836
   * - CPU minutes
     - 1.09
     - 4.45
     - 0.98
     - 4.22
     - 0.98
     - 5.67

Row dac_settle is met at the three corners. Row dac_ripple is missed at tt and ff_cold as before and stays pending. The power and the smallest step come from the operating point with the segments idle and did not move. The settling and ripple figures moved by 1 to 3%, because the fine unit now sits in a drawn segment whose node C is driven by the segment's own stage, with its junctions and wire. The deck holds 427 devices instead of 137 and runs about four times as long.

Phase detector bench
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 4a5abf3
     - tt, 334b65c
     - ss_hot, 4a5abf3
     - ss_hot, 334b65c
     - ff_cold, 4a5abf3
     - ff_cold, 334b65c
   * - pd_replica_ps
     - 7.1348
     - 7.1358
     - 9.7736
     - 9.7726
     - 5.4337
     - 5.4345
   * - pd_aperture_ps
     - 7.2188
     - 7.2188
     - 10.094
     - 10.094
     - 5.375
     - 5.375
   * - pd_hysteresis_ps
     - 0
     - 0
     - -0.125
     - -0.125
     - 0.0625
     - 0.0625
   * - pd_offset_ps
     - 0.08391
     - 0.08296
     - 0.32019
     - 0.32119
     - -0.05866
     - -0.05947
   * - pd_resolve_ps
     - 36.885
     - 36.885
     - 52.653
     - 52.653
     - 26.163
     - 26.163
   * - pd_retime_margin_4g0_ps
     - 88.999
     - 89.027
     - 75.045
     - 75.098
     - 97.915
     - 97.935
   * - pd_retime_margin_3g0_ps
     - 130.62
     - 130.65
     - 116.66
     - 116.71
     - 139.56
     - 139.58
   * - pd_power_uw
     - 18.952
     - 18.951
     - 16.849
     - 16.848
     - 22.265
     - 22.264

Every row of the bench is met at the three corners. The junctions on the segment-input loads moved the replica delay and the retiming margins by under 0.06 ps. The aperture bisection ends on a grid of 0.0625 ps, so the aperture did not move, and pd_offset_ps moved only with the replica.

Model bench
~~~~~~~~~~~

The model bench measures its exchange jump in the crossing decks of ``benches/crossing.py`` (through ``scripts/exchange.py``), so its decks now start their flops in state, carry the junction areas and run the exchange-only decks with CKDIV at 2 GHz and 400 ps after the exchange. ``signoff sim signoff/cestrel.toml model --corner ss_hot`` with the benches of commit 8e38594 (9.6 minutes, 10.9 CPU minutes) put the update phase at +119.2 ps as before, and the downward exchange at f = 80 moved a falling input edge by 0.1800 ps (1.21 mean fine steps) against 0.1677 ps (1.13) at commit 948ce62. dither_pp_ps read 0.537 against 0.525 ps and the lock times 756.9 and 536.4 ns as before, and every row of the bench was met. The model bench was not run at tt or ff_cold.

Wire load margins
-----------------

The eight block benches ran with every wire load doubled through ``make margins MARGIN_BENCHES="inbuf bias outbuf codebuf codebuf3g0 clkdet pd div8" MARGIN_JOBS=1`` at commit d7f6b59, on the schematic netlists and the benches of commit 1764157, one simulator at a time. signoff refuses wire_scale for a deck that never names it, and only the inbuf deck draws wire loads of its own, so the other seven ran as copies with one added ``.param cell_wire_scale={wire_scale}`` line. The netlisted cells take wire_scale from the header either way, and the nets that a deck draws between its cells carry no wire load at either wire load. The 1x figures are those of the whole CI run at 1764157. The line, model, dac and mismatch benches were not run at 2x. The runs took 12.2 CPU minutes in all (ngspice elapsed time, 4.0 at tt and 4.1 at ss_hot and at ff_cold), against 13.3 for the same benches at 1x in the CI run. codebuf3g0 took the most, 1.1 to 1.5 minutes a corner, then codebuf (0.9 to 1.2), div8, pd, clkdet and inbuf (0.2 to 0.6), while bias and outbuf took under a second.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt 1x
     - tt 2x
     - ss_hot 1x
     - ss_hot 2x
     - ff_cold 1x
     - ff_cold 2x
   * - pd_offset
     - at least -2 and at most 2 ps
     - 0.08296
     - 0.24847
     - 0.32119
     - 0.4099
     - -0.05947
     - 0.11327
   * - pd_resolve
     - at most 60 ps
     - 36.885
     - 42.908
     - 52.653
     - 61.888
     - 26.163
     - 29.576
   * - pd_retime_margin_4g0
     - at least 60 ps
     - 89.027
     - 81.832
     - 75.098
     - 63.237
     - 97.935
     - 93.664
   * - pd_retime_margin_3g0
     - at least 60 ps
     - 130.65
     - 123.43
     - 116.71
     - 104.78
     - 139.58
     - 135.3
   * - exchange_skew
     - at most 5 ps
     - 4.465
     - 4.788
     - 3.602
     - 2.602
     - 4.869
     - 4.716
   * - exchange_skew_3g0
     - at most 5 ps
     - 4.412
     - 4.111
     - 3.78
     - 3.96
     - 4.84
     - 4.683
   * - clkdet_flag_low
     - at least 10 and at most 40 ns
     - 20.403
     - 20.877
     - 27.9
     - 28.535
     - 15.084
     - 15.432
   * - clkdet_flag_high
     - at least 10 and at most 40 ns
     - 18.73
     - 19.015
     - 26.121
     - 26.491
     - 13.48
     - 13.692
   * - clkdet_running
     - at least 0.6 V
     - 0.7
     - 0.7
     - 0.66497
     - 0.66497
     - 0.735
     - 0.735
   * - ck0_duty_cm045
     - at least 47 and at most 53 %
     - 50.769
     - 50.73
     - 50.557
     - 50.528
     - 50.692
     - 50.667
   * - ck0_duty_cm060
     - at least 47 and at most 53 %
     - 49.818
     - 49.806
     - 49.732
     - 49.8
     - 50.233
     - 50.212
   * - ck0_edge
     - at least 0.8 and at most 1.2 ratio
     - 1.0206
     - 1.0134
     - 1.0252
     - 1.0121
     - 1.0225
     - 1.0168
   * - tail_current
     - at least 336 and at most 560 uA
     - 448.12
     - 448.12
     - 437.58
     - 437.58
     - 455.03
     - 455.03
   * - out_edge
     - at most 25 ps
     - 13.057
     - 13.21
     - 19.544
     - 19.807
     - 9.2726
     - 9.3755
   * - div8_period_2g5
     - at least 3.19 and at most 3.21 ns
     - 3.2
     - 3.2
     - 3.2
     - 3.2
     - 3.2
     - 3.2
   * - div8_period_5g0
     - at least 1.59 and at most 1.61 ns
     - 1.6
     - 1.6
     - 1.6
     - 1.6
     - 1.6
     - 1.6
   * - inbuf_power
     - at most 0.45 mW
     - 0.39355
     - 0.3978
     - not run
     - 0.37335
     - not run
     - 0.43021

Every row is met at 2x except pd_resolve at ss_hot, 61.888 ps against at most 60 ps (``doc/design_notes.rst``, Phase detector and divider). inbuf_power is a row at tt only, and the ss_hot and ff_cold figures at 2x are given for reference.

Line bench in context
---------------------

The line bench reads two banks of the lock setting on the analog top with every segment switching, beside its static sweep (``doc/datasheet.rst``, Line in context). Each run below is ``signoff sim signoff/cestrel.toml line --corner C --out build/sim/ctx_C``, with at most two of these runs at once while other work kept the machine's load at 6 to 7. tt and ss_hot ran at commit d686116 and ff_cold at d342e32, which only stops each run in context 10 ps sooner. All figures are from the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Codes in context
     - 1/96 to 1/127
     - 0/64 to 0/95
     - 3/64 to 3/95
   * - lsb_max_ps (printed, the worse of the two)
     - 0.1697
     - 0.1715
     - 0.1784
   * - lsb_max_static_ps
     - 0.1697
     - 0.1715
     - 0.1784
   * - lsb_max_context_ps
     - 0.1677
     - 0.1636
     - 0.1761
   * - Largest step in context, slave and segment 1
     - 0.1677, 0.1660
     - 0.1614, 0.1636
     - 0.1761, 0.1746
   * - Largest step of the same codes in the sweep
     - 0.1638
     - 0.1642
     - 0.1700
   * - Largest change of one step from the sweep, slave and segment 1
     - 0.013, 0.015
     - 0.018, 0.025
     - 0.006, 0.006
   * - nonmonotonic_steps, static and context
     - 0, 0
     - 0, 0
     - 0, 0
   * - context_shift_ps
     - -0.1418
     - +0.1632
     - -0.1461
   * - Mean shift from the sweep, slave and segment 1
     - -0.120, -0.062
     - -0.027, +0.141
     - -0.122, -0.033
   * - Sweep, context and crossing (s)
     - 391, 247, 405
     - 438, 254, 384
     - 528, 359, 478
   * - bench_cpu_minutes
     - 17.30
     - 17.83
     - 22.61

The sweep now holds 340 codes at tt and ff_cold, where the lock setting is neither tap 0 nor tap 7, and 308 at ss_hot. Every other figure of the bench (delays, bank over coarse, crossing) is that of commit 8e38594 above to its last digit. Segment 1, behind the detector replica and loaded by segment 2, reads 0.06 to 0.17 ps slower than the slave, which sees the output buffer. The context took 247 and 254 s at tt and ss_hot and 359 s at ff_cold, where the step is 0.75 ps, and the 32 added static codes at tt and ff_cold about 45 s more. The bench therefore took 17.3, 17.8 and 22.6 CPU minutes, against 18 for the CI budget. The static parts took 42.2 CPU minutes over the three corners here and 43.7 in the whole CI run at 1764157, so the load was alike, and the bench should add about 14 CPU minutes to the whole CI run (about 229 against the 220 aimed at). Its wall time grows by the same 4 to 7 minutes a corner, and so does the wait of the loop at ff_cold with wire loads doubled.

Reading edge
~~~~~~~~~~~~

The edge that the context reads was chosen on a scratch copy of the bench's context deck at tt, with the clock's first edge at 50 ps, run for 1.1 ns at codes 1/104, 1/105 and 1/106. The table gives the largest change of a single step against the fourth rising edge of each segment, in ps.

.. list-table::
   :header-rows: 1

   * - Segment
     - First edge
     - Second edge
     - Third edge
   * - 1
     - 0.0099
     - 0.0054
     - 0.0016
   * - 2
     - 0.0145
     - 0.0057
     - 0.0019
   * - 3
     - 0.0367
     - 0.0113
     - 0.0027
   * - 4
     - 0.0316
     - 0.0042
     - 0.0017
   * - slave
     - 0.0010
     - 0.0052
     - 0.0015

On its second edge each delay still read 0.015 to 0.033 ps above the fourth, and it kept falling by about 0.01 ps a period. The slave's first edge reads close to the fourth only because segment 3 does not yet switch against it there. The slave and segment 1 are read on the second edge, about 350 ps a code, because a later edge costs another 250 ps a code, and their steps there agree with the fourth edge within 0.006 ps. Segments 3 and 4 would need about 120 ps more a code for the same edge.

Numerical error in context
~~~~~~~~~~~~~~~~~~~~~~~~~~

The same scratch set-up ran the bench's context decks (``context_sweep`` of commit d342e32 on the tt header and cells) at codes 1/111 to 1/113, 1/119 and 1/120 with a 1 ps and a 0.5 ps step. Single steps moved by at most 0.0074 ps (the slave from 1/119 to 1/120, 0.1677 against 0.1604 ps) and delays by 0.05 to 0.08 ps, so the steps in context are resolved within the 0.02 ps that the bench needs, as in the sweep. At ff_cold (codes 3/79 to 3/81, 3/90 and 3/91, on the header and cells of the run above) the bench's 0.75 ps step moved single steps by at most 0.0028 ps against 0.5 ps, and a 1 ps step by up to 0.0104 ps, which is why the context keeps the sweep's own step there.

Mismatch bench
--------------

The mismatch bench was run at each corner with ``signoff sim signoff/cestrel.toml mismatch --corner C --at wire_scale=S --out build/sim/mm_C``, two runs side by side on the shared machine, so the CPU minutes carry some contention. Figures are from the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Nominal lock code
     - qphase_sigma_ps
     - qphase_mean_ps
     - Worst seed, qphase_worst_ps
     - Lock point moves (codes)
     - retried_decks
     - bench_cpu_minutes
   * - tt
     - 3e8c763
     - 1, 106
     - 0.8312
     - -0.2319
     - seed37, -1.8290
     - -6 to +4
     - 0
     - 8.96
   * - ss_hot
     - 3e8c763
     - 0, 75
     - 1.0236
     - -0.2725
     - seed28, +2.2137
     - -10 to +4
     - 0
     - 9.19
   * - ff_cold
     - 3e8c763
     - 3, 78
     - 0.5999
     - -0.1592
     - seed18, +1.2758
     - -3 to +4
     - 1
     - 10.03
   * - tt, wire_scale=2.0
     - 29708fe
     - 1, 66
     - 0.8462
     - -0.3101
     - seed37, -1.9540
     - -9 to +2
     - 0 (no deck aborted)
     - 8.79

qphase_nominal_ps, the error of the nominal lock point from the context deck, read -0.287, -0.332, -0.258 and -0.281 ps, against -0.278, -0.477, -0.234 and -0.396 ps for the whole loop on transistors in the whole CI run at 1764157. The nominal detector flip came to 7.316, 10.430, 5.443 and 8.643 ps of excess, against an aperture of 7.22, 10.09 and 5.38 ps from the pd bench at tt, ss_hot and ff_cold.

Earlier runs at commit 5f212d1, with the detector trials started from rest, 330 ps each, and a seed window of 2.5 ps, gave 0.8293 ps at tt (worst seed37, -1.829 ps, 9.78 CPU minutes) and 1.0099 ps at ss_hot (worst seed28, +2.214 ps, 10.07 CPU minutes). Three seeds at ss_hot needed the wide detector window there. The first run at tt, before that commit, swept only 6 codes either side and stopped at seed25 (``doc/design_notes.rst``).

The check run, ``python3 benches/mismatch.py --check seed01,seed18,seed37`` with the header and cells of the tt run above (commit 3e8c763, 11.43 CPU minutes), gave the same figures as that run and put the three seeds through the periodic context deck of the whole top, with the code buffer, seven cycles and their offsets:

.. list-table::
   :header-rows: 1

   * - Seed
     - Excess, context deck (ps)
     - Excess, bench (ps)
     - Error at the held code, context deck (ps)
     - Error at the held code, bench (ps)
   * - seed01
     - 8.447
     - 8.454
     - -0.8661
     - -0.8808
   * - seed18
     - 7.340
     - 7.320
     - +1.2589
     - +1.3249
   * - seed37
     - 6.975
     - 6.945
     - -1.3937
     - -1.4379

At tt, 10 seeds lock above f = 107 in coarse 1, where the search's room step would read coarse 2. ``python3 benches/mismatch.py --code 2,38`` with the same header and cells (commit 5c19ac2, 8.69 CPU minutes) held the nominal code at (2, 38), whose context deck read an excess of 7.796 ps against the flip of 7.316 ps (upper code 38, qphase_nominal_ps -0.308). It gave qphase_sigma_ps 0.7209, mean -0.3024 and worst seed31 at -1.3872 ps. seed02, seed08, seed09, seed18, seed19, seed20, seed24, seed30, seed33 and seed35 leave more room in coarse 2, and with their errors taken from this run the 40 seeds at tt give 0.8101 ps, mean -0.3031 ps, worst seed37 at -1.8290 ps.

Fine-line ripple and the kick canceller
---------------------------------------

Each bench run below is ``signoff sim signoff/cestrel.toml BENCH --corner C --out build/sim/NAME``, one bench and one corner a run, with no more than three simulator processes at once. All figures are from the schematic netlists.

DAC bench on FINE
~~~~~~~~~~~~~~~~~

The bench of commit 2bca4d4 samples FINE at every node-C crossing on the design as it stood (no canceller, codes 1, 8, 12 and 15). The bench of a583dff adds the canceller and reads codes 6, 10 and 15, with the settling runs at a 5 ps step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 2bca4d4
     - tt, a583dff
     - ss_hot, a583dff
     - ff_cold, a583dff
   * - dac_step_min_mv
     - 25.067
     - 25.067
     - 23.929
     - 26.316
   * - dac_settle_worst
     - 0.1147
     - 0.1165
     - 0.2296
     - 0.0471
   * - dac_ripple_fine_mv
     - 26.856
     - 10.939
     - 6.301
     - 16.992
   * - dac_ripple_code
     - 15
     - 10
     - 10
     - 10
   * - dac_ripple_vfine_mv
     - 8.974
     - 4.262
     - 2.685
     - 7.249
   * - dac_ripple_over_step
     - 1.071
     - 0.436
     - 0.263
     - 0.646
   * - CPU minutes
     - 6.93
     - 5.40
     - 4.85
     - 5.48

Without the canceller the spread at tt was 7.5, 21.2, 26.0 and 26.9 mV at codes 1, 8, 12 and 15. With it the codes read at tt gave 8.8, 10.9 and 7.3 mV at 6, 10 and 15.

Copies of the ripple deck
~~~~~~~~~~~~~~~~~~~~~~~~~

These decks hold the ripple circuit of the dac bench at a583dff, with the canceller as a subcircuit whose sizes are parameters, and were run with ngspice outside signoff under the same corner header, changing one thing at a time: the canceller's sizes (first inverter PMOS and NMOS, dummy load, D driver PMOS and NMOS, in fins), the vfine switch (both devices, in fins, lvt unless stated), or the canceller replaced. Each entry is the spread of FINE at the node-C crossings in mV, from 1.5 ns.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Spread (mV) by code
   * - masters alone, no slave
     - tt
     - 0.9 at 1 and 15
   * - canceller 4, 4, 4, 4, 4 (as built), switch 8
     - tt
     - 10.3 at 8, 7.4 at 15
   * - canceller 4, 4, 4, 6, 3, switch 8
     - tt
     - 12.1 at 8, 6.3 at 15
   * - canceller 4, 4, 4, 3, 6 (D within 1.3 ps of C), switch 8
     - tt
     - 12.7 at 15
   * - a segment in antiphase behind its own fanout, switch 8
     - ff_cold
     - 17.4 at 8 and 10
   * - no canceller, switch 24
     - tt
     - 8.7 at 8, 10.8 at 15
   * - canceller as built, switch 24
     - tt
     - 5.0 at 8, 5.2 at 12, 3.6 at 15
   * - canceller as built, switch 16
     - ff_cold
     - 11.0 at 8, 11.7 at 10
   * - canceller as built, switch 24
     - ff_cold
     - 8.4 at 8, 7.6 at 12, 5.1 at 15
   * - canceller as built, switch 32
     - ff_cold
     - 5.8 at 6, 7.0 at 8, 7.6 at 10, 6.5 at 12
   * - canceller as built, switch 48
     - ff_cold
     - 4.6 at 6, 5.5 at 8, 6.1 at 10, 5.2 at 12
   * - canceller as built, slvt switch 8
     - ff_cold
     - 15.7 at 8, 16.6 at 10

Twenty-seven sizings of the canceller at tt and code 15 lay between 5.8 and 19.6 mV, and the two under 7 mV that were also read at code 8 gave 12.0 and 12.1 mV there. The codebuf bench deck at ff_cold, with the canceller's units and the switch drawn in full, read exchange_skew 4.79 ps with the 8-fin switch, 5.03 ps with 16 fins and 5.99 ps with 48 fins.

Code buffer and input buffer benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The codebuf benches of a583dff carry the canceller's units on bank 3 and FINE, in antiphase with segment 1, and the open vfine switch at the 8 fins of cestrel_dac where they had 4. The inbuf bench loads ck0 with six fanout buffers. The figures at 1764157 come from the whole CI run in ``doc/datasheet_tables.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1764157
     - tt, a583dff
     - ss_hot, 1764157
     - ss_hot, a583dff
     - ff_cold, 1764157
     - ff_cold, a583dff
   * - exchange_skew_ps (codebuf)
     - 4.465
     - 4.358
     - 3.602
     - 3.042
     - 4.869
     - 4.790
   * - exchange_skew_ps (codebuf3g0)
     - 4.412
     - 4.306
     - 3.78
     - 3.590
     - 4.84
     - 4.763
   * - ck0_edge_ratio
     - 1.021
     - 1.114
     - 1.025
     - 1.118
     - 1.023
     - 1.120
   * - ck0_duty_cm045_pct
     - 50.77
     - 50.76
     - 50.56
     - 50.54
     - 50.69
     - 50.69
   * - inbuf_power_mw
     - 0.3936
     - 0.3951
     -
     -
     -
     -

Every row of the three benches is met. The sixth fanout adds about 9% to the ck0 edge, which leaves 0.08 of the 1.2 allowed. Each run took 0.3 to 1.7 CPU minutes.

Whole loop and model at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop and model benches of a583dff at tt, against the whole CI run at 1764157. The loop with wire loads doubled was run on its own afterwards (``--at wire_scale=2.0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1764157
     - tt, a583dff
   * - lock code, dither codes
     - (1, 106), 105 and 106
     - (1, 106), 105 and 106
   * - qerr_ps (loop)
     - -0.2775
     - -0.2474
   * - fit_qerr_ps
     - -0.3499
     - -0.3139
   * - model_qerr_diff_ps
     - 0.0723
     - 0.0665
   * - model_error_pct, model_lock_code_diff
     - 0, 0
     - 0, 0
   * - loop_run_cpu (min)
     - 13
     - 14.55
   * - dither_pp_ps (model bench)
     - 0.381
     - 0.376
   * - lock_ns_3g0, lock_ns_4g0 (model bench)
     - 784, 529
     - 853, 509
   * - bench_cpu_minutes, loop and model
     - 17.69, not recorded here
     - 19.01, 7.38

The loop locked at 28.6 ns and every loop and model row at tt is met. With wire loads doubled it locked at 28.9 ns with a quarter-phase error of 0.378 ps, against 0.396 ps at 1764157, in 13.6 CPU minutes of loop run. The quarter-phase error moved by 0.03 ps towards zero, the size that the slave's share of the ripple predicts.

The line bench of a583dff at ss_hot uses none of the changed cells and read crossing_jump 1.181 fine steps, segment_lsb 0.1715 ps and no non-monotonic step, as before (``build/sim/mend_line_ss_hot``). Its decks do not yet carry the canceller.

Detector regeneration devices and bench wire loads
--------------------------------------------------

The pd bench ran with ``signoff sim signoff/cestrel.toml pd --corner CORNER --at wire_scale=W`` for W = 1.0 and 2.0 at the three corners, on the schematic netlists and the bench of commit 7a0d2bb, one run at a time and never more than two simulators side by side. The bench now draws 0.15 fF times wire_scale and cap_scale on every net between its cells and sources, so it runs at 2x as it is. The detector has wider regeneration devices, a 12-fin tail and clock driver, and a replica with a 9-fin second stage (``doc/design_notes.rst``, Phase detector and divider).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1x
     - tt 2x
     - ss_hot 1x
     - ss_hot 2x
     - ff_cold 1x
     - ff_cold 2x
   * - pd_replica_ps
     - 8.01
     - 9.36
     - 10.95
     - 13.20
     - 6.12
     - 6.90
   * - pd_aperture_ps
     - 8.44
     - 9.31
     - 11.31
     - 12.66
     - 6.53
     - 7.06
   * - pd_hysteresis_ps
     - 0.06
     - 0.06
     - 0.06
     - 0.13
     - 0.13
     - 0.06
   * - pd_offset_ps
     - 0.43
     - -0.05
     - 0.36
     - -0.55
     - 0.41
     - 0.16
   * - pd_resolve_ps
     - 32.82
     - 37.62
     - 46.48
     - 54.50
     - 23.56
     - 26.44
   * - pd_retime_margin_4g0_ps
     - 89.86
     - 82.26
     - 76.06
     - 63.48
     - 98.66
     - 94.18
   * - pd_retime_margin_3g0_ps
     - 131.48
     - 123.86
     - 117.67
     - 105.02
     - 140.31
     - 135.81
   * - pd_power_uw
     - 23.20
     - 26.51
     - 20.57
     - 24.21
     - 27.45
     - 30.55
   * - ngspice elapsed time (s)
     - 38.5
     - 29.9
     - 39.0
     - 40.8
     - 44.4
     - 45.0

Every row of the bench is met at every corner at both wire loads. The old cell ran in the same bench from netlist copies with its sizes restored:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1x
     - tt 2x
     - ss_hot 1x
     - ss_hot 2x
     - ff_cold 1x
     - ff_cold 2x
   * - pd_offset_ps
     - -0.35
     - -0.55
     - -0.39
     - -0.83
     - -0.31
     - -0.34
   * - pd_resolve_ps
     - 37.29
     - 43.52
     - 53.11
     - 62.03
     - 26.37
     - 30.03
   * - pd_retime_margin_4g0_ps
     - 88.74
     - 81.26
     - 74.58
     - 62.21
     - 97.78
     - 93.35

The bench wire loads alone moved pd_offset_ps at 1x from 0.08, 0.32 and -0.06 ps (whole CI run at 1764157) to -0.35, -0.39 and -0.31 ps, mostly through the replica, whose input and output nets now carry the estimate as seg_in1 does in cestrel_master. They also moved pd_resolve_ps at ss_hot and 2x from 61.89 to 62.03 ps. The new cell takes 7.5 ps off the resolve time at ss_hot and 2x and 6.6 ps at 1x, 4.5 to 5.9 ps at tt and 2.8 to 3.6 ps at ff_cold.

The bias, outbuf, clkdet and div8 decks now draw their own wire loads too (commit 7360eab), and the div8 loads on CKDIV carry junction areas (e7a3841). With 1 ps steps the clkdet run at tt and 2x stopped on a time step too small at the 375 MHz edge at 13.33 ns, so its step limit is now 0.9 ps (84d5ef0). The figures below are from those decks at 84d5ef0, each run with ``signoff sim`` at the corner and wire load, one run at a time (schematic). Every row is met.

.. list-table::
   :header-rows: 1

   * - Row
     - tt 1x
     - tt 2x
     - ss_hot 1x
     - ss_hot 2x
     - ff_cold 1x
     - ff_cold 2x
   * - tail_current (uA)
     - 448.12
     - 448.12
     - 437.58
     - 437.58
     - 455.03
     - 455.03
   * - out_edge (ps)
     - 13.134
     - 13.364
     - 19.681
     - 20.083
     - 9.314
     - 9.460
   * - clkdet_flag_low (ns)
     - 20.408
     - 20.887
     - 27.908
     - 28.551
     - 15.087
     - 15.438
   * - clkdet_flag_high (ns)
     - 18.735
     - 19.025
     - 26.129
     - 26.507
     - 13.483
     - 13.698
   * - clkdet_running (V)
     - 0.700
     - 0.700
     - 0.665
     - 0.665
     - 0.735
     - 0.735
   * - div8_period_2g5 (ns)
     - 3.2
     - 3.2
     - 3.2
     - 3.2
     - 3.2
     - 3.2
   * - div8_period_5g0 (ns)
     - 1.6
     - 1.6
     - 1.6
     - 1.6
     - 1.6
     - 1.6

Against the old decks (whole CI run at 1764157 and ``make margins`` at d7f6b59), the bias current does not move, out_edge grows by 0.04 to 0.28 ps, and the clock detector time-outs by at most 0.02 ns. A deck run took under 1 s (bias, outbuf), 20 to 30 s (clkdet) and 30 to 50 s (div8) of ngspice elapsed time.

The model bench at tt (``signoff sim signoff/cestrel.toml model --corner tt``, commit 7a0d2bb, 6.55 CPU minutes) gave dither_pp_ps = 0.372, lock from reset in 832.4 ns at 3.0 GHz and 496.1 ns at 4.0 GHz, no failed relock, a model lock point of 1/107 and a model quarter-phase error of -0.178 ps, and met every row. The loop bench at tt (``signoff sim signoff/cestrel.toml loop --corner tt``, commit 7a0d2bb, 17.9 CPU minutes, of which the closed-loop run took 14.0) locked at 1/107 with a quarter-phase error of -0.113 ps, against -0.28 ps in the whole CI run at 1764157. model_error_pct read 0%, the model's lock code differed by 0 steps and its quarter-phase error by 0.064 ps, so quarter_phase_error, locked, model_agreement, model_lock_code and model_quarter_phase are all met at tt. signoff also started the loop at tt with wire_scale = 2, for the rows that ask for it, and that run was stopped unfinished to keep to two simulators.

The loop bench then ran at ss_hot and ff_cold (``signoff sim signoff/cestrel.toml loop --corner CORNER``, commit f09280b with the netlists of 7a0d2bb), each with its wire_scale = 2 run beside it. Every row of the bench is met at both corners and both wire loads. The model bench was not run at ss_hot or ff_cold, and the loop at tt with the wire loads doubled was not run to the end.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot 1x
     - ss_hot 2x
     - ff_cold 1x
     - ff_cold 2x
   * - lock point (coarse/fine)
     - 0/76
     - 0/22
     - 3/79
     - 2/102
   * - qerr_ps
     - -0.189
     - -0.360
     - -0.057
     - -0.125
   * - qerr_ps, whole CI run at 1764157
     - -0.477
     - -0.652
     - -0.234
     - -0.285
   * - model_error_pct
     - 0
     -
     - 0
     -
   * - model_lock_code_diff
     - 0
     -
     - 0
     -
   * - model_qerr_diff_ps
     - 0.109
     -
     - 0.070
     -
   * - loop_run_cpu (min)
     - 13.26
     - 12.10
     - 15.67
     - 14.07
   * - bench_cpu_minutes
     - 16.93
     - 14.08
     - 18.99
     - 15.26

The pd bench also ran at two corner crossings (``--corner ss_hot --at temp=-40`` and ``--corner ff_cold --at temp=125 --at vdd=0.665``, commit f09280b, schematic). pd_offset_ps read 0.20 and 0.58 ps, pd_resolve_ps 41.47 and 30.89 ps, and the retiming margins 83.19 and 91.11 ps at 4.0 GHz and 124.80 and 132.79 ps at 3.0 GHz, so every row holds there too.

Wire load margins at cdf564d
----------------------------

``make margins`` ran at commit cdf564d in the main tree as three runs side by side, one a corner (``make margins MARGIN_CORNERS=C MARGIN_JOBS=3``), under ``nice -n 19`` while the whole CI run of the same commit used the cores. The model and mismatch benches, which ran longest at that priority, hit their 30-minute time-outs at every corner and gave no figures. They were rerun alone once the CI run had ended, with ``signoff sim build/margins/config/cestrel.toml -j 2 model mismatch --corner C --at wire_scale=2.0 --out build/margins_rerun/C``, and their rows of ``values.csv`` were appended to those of the first run before ``python3 scripts/datasheet.py`` wrote the margin table. Every other bench gave its figures in the first run. All figures are from the schematic netlists.

The doubled load breaks two rows. The lowest-code segment delay at ss_hot is 58.77 ps against the 56 ps budget of segment_delay_min_budget (row 1 at 62.5 ps is met). The model bench at tt printed dither_pp_ps = 31.233, because it placed the lock point at 0/142 without the search's room step and its drift run relocked at 1/50 after crossing the top of f. At ss_hot and ff_cold it printed 0.411 and 0.434 ps. quarter_phase_sigma read 0.821, 1.035 and 0.625 ps at tt, ss_hot and ff_cold, and every other row is met at 2x (``doc/datasheet_tables.rst``).


Input buffer coupling capacitor
-------------------------------

The input buffer's coupling capacitor C1 went from 10 to 40 fF and its bias resistor R3 from 100 to 25 kohm at commit f8f9d7d. The inbuf bench ran at both commits, at the three sign-off corners with ``signoff sim signoff/cestrel.toml inbuf --corner C`` and at the four crossings of ``make crossings``, the first two with ``--at temp=-40`` and ``--at temp=125 --at vdd=0.665`` and the passive cases through ``python3 scripts/deck_corner.py``. The c4f8b9c runs came from an export of that commit. All figures are from the schematic netlists.
Jitter bench
------------

The jitter bench ran at the three corners at commit db72b49, each as ``signoff sim signoff/cestrel.toml jitter --corner C``, side by side on a machine shared with other simulations. Every figure is an estimate from .noise and kick sensitivities on the schematic netlists, at 400 mVppd and 0.60 V common mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - ck0_duty_cm045 (%)
     - ck0_duty_cm060 (%)
     - ck0_edge (ratio)
     - inbuf_power (mW)
   * - tt
     - c4f8b9c
     - 50.76
     - 49.81
     - 1.114
     - 0.395
   * - tt
     - f8f9d7d
     - 50.76
     - 49.86
     - 1.115
     - 0.395
   * - ss_hot
     - c4f8b9c
     - 50.54
     - 49.71
     - 1.118
     - 0.370
   * - ss_hot
     - f8f9d7d
     - 50.55
     - 49.78
     - 1.119
     - 0.370
   * - ff_cold
     - c4f8b9c
     - 50.69
     - 50.23
     - 1.120
     - 0.428
   * - ff_cold
     - f8f9d7d
     - 50.68
     - 50.25
     - 1.119
     - 0.428
   * - ss, -40 C
     - c4f8b9c
     - not measured
     - not measured
     - not measured
     - not measured
   * - ss, -40 C
     - f8f9d7d
     - not measured
     - not measured
     - not measured
     - not measured
   * - ff, 125 C, 0.665 V
     - c4f8b9c
     - 50.17
     - 49.20
     - 1.120
     - 0.524
   * - ff, 125 C, 0.665 V
     - f8f9d7d
     - 50.23
     - 49.31
     - 1.122
     - 0.524
   * - ss_hot, passives at 0.85
     - c4f8b9c
     - 50.96
     - 49.96
     - 1.117
     - 0.449
   * - ss_hot, passives at 0.85
     - f8f9d7d
     - 50.96
     - 50.02
     - 1.117
     - 0.449
   * - ff_cold, passives at 1.15
     - c4f8b9c
     - 50.63
     - 50.36
     - 1.116
     - 0.307
   * - ff_cold, passives at 1.15
     - f8f9d7d
     - 50.62
     - 50.37
     - 1.115
     - 0.307

At ss and -40 C the deck finds no operating point at 0.60 V common mode at either commit, so no row is printed. A copy of the deck with ``.nodeset v(xinbuf.mid3)=0 v(ck0)={vdd}`` reached it by source stepping and read 50.97 and 50.37% duty and an edge ratio of 1.131 at c4f8b9c, and 50.94 and 50.38% and 1.131 at f8f9d7d. Each deck run took 12 to 19 s of CPU at both commits.

OUTP and OUTN edges
~~~~~~~~~~~~~~~~~~~

A copy of the bench deck at ss_hot with measures added on the CML outputs read the edges below, 10 to 90% of each node's own swing, at 0.60 V common mode. The slopes are taken where OUTP crosses OUTN, and on ACIN where it crosses TRIP.
   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - rj_rms_ps
     - 0.549
     - 0.827
     - 0.463
   * - rj_inbuf_ps (pair, bias, coupling node and taper)
     - 0.524
     - 0.793
     - 0.449
   * - rj_bias_ps
     - 0.490
     - 0.718
     - 0.424
   * - rj_coupling_ps
     - 0.081
     - 0.129
     - 0.073
   * - rj_segment_ps
     - 0.144
     - 0.206
     - 0.101
   * - rj_white_ps
     - 0.542
     - 0.817
     - 0.457
   * - rj_slow_ps (flicker and the coupling node)
     - 0.081
     - 0.130
     - 0.073
   * - pd_sigma_ps
     - 0.793
     - 1.189
     - 0.662
   * - acin_slope_mv_ps
     - 7.69
     - 5.20
     - 8.14
   * - kick_floor_ps
     - 0.006
     - 0.006
     - 0.010
   * - kick_window_edge
     - 0.13
     - 0.07
     - 0.12
   * - bench_cpu_minutes
     - 2.50
     - 2.06
     - 3.07

The ss_hot run of commit 02733db, which differs only in how the bias noise is split into its white and slow parts (rj_rms_ps is the same), was timed by ``/usr/bin/time -v`` around ``signoff sim`` beside two other runs of the bench: 124.6 s user and 1.7 s system, 2.11 CPU minutes, in 2 minutes 6 s. ff_cold costs most, because its lock code sits on coarse 3 and the segment's tap chain adds six kicked nodes. The three corners take about 8 CPU minutes, and the bench's time-out is 15 minutes.

Earlier states of the bench read, at ss_hot, 0.780 ps with fixed kick windows of -30 to +12 ps (61825cd), 0.803 ps with windows that follow each node (b27eb55), and 0.827 ps once the coupling node's high-pass was taken relative to its own top (02733db), which the bias noise had been scaled by (``doc/design_notes.rst``, Jitter bench).

``doc/plots/phase_noise.png`` was drawn from the ss_hot run's ``jitter_results.json`` by ``build/venv/bin/python scripts/plot_phase_noise.py``.

Two changes to the input buffer and bias were tried on netlist copies outside the repository, at ss_hot. Neither is in the design.

.. list-table::
   :header-rows: 1

   * - Commit
     - OUTP rise (ps)
     - OUTP fall (ps)
     - OUTN rise (ps)
     - OUTN fall (ps)
     - OUTP slope (mV/ps)
     - ACIN slope (mV/ps)
     - ACIN over OUTP swing
   * - c4f8b9c
     - 57.16
     - 68.38
     - 56.01
     - 68.39
     - 5.47
     - 5.21
     - 0.938
   * - f8f9d7d
     - 57.22
     - 68.44
     - 56.04
     - 68.19
     - 5.39
     - 5.35
     - 0.984

Noise on ACIN
~~~~~~~~~~~~~

Each copy of the ss_hot deck ran ``.noise`` on ACIN from vckp at the operating point with both inputs at 0.60 V, 100 points a decade from 1 MHz to 2 GHz, and the density was integrated in frequency. A source's share is the root of the difference of squares between the whole deck and a copy without that source: R3 with ``noisy=0``, the replica inverter replaced by a source at its own TRIP voltage, and the bias block replaced by a source at its NBIAS voltage (0.4124 V). The replica's share also holds the change of R3's load when the replica goes. These runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Commit
     - Whole (mV rms)
     - R3 (mV rms)
     - Replica inverter (mV rms)
     - Bias block (mV rms)
   * - c4f8b9c
     - 1.588
     - 0.614
     - 0.048
     - 1.440
   * - f8f9d7d
     - 1.604
     - 0.314
     - 0.167
     - 1.547

At the ACIN slopes above, R3 gives 0.118 ps rms at c4f8b9c and 0.059 ps at f8f9d7d, and the bias block 0.28 and 0.29 ps.

Model bench
~~~~~~~~~~~

``signoff sim signoff/cestrel.toml model --corner ss_hot`` printed dither_pp_ps 0.529, lock_ns_3g0 773.013, lock_ns_4g0 488.42 and relock_failures 0 at both c4f8b9c and f8f9d7d, the figures of the whole CI run at cdf564d. The fitted input buffer delay inbuf_ps went from 35.239 to 35.260 ps and its duty from 0.50581 to 0.50595, and the drift covered from 6.146 to 6.176%. Every other figure but the CPU times printed the same. The bench took 5.12 and 5.44 CPU minutes (schematic and model).

Output buffer fault
~~~~~~~~~~~~~~~~~~~

``tests/faults/outbuf_small_load.patch`` was applied with ``patch -p1`` to an export of commit f8f9d7d, the netlists were built with ``make netlists``, and the outbuf bench ran at the three corners. out_edge read 82.02 ps at tt and 59.70 ps at ff_cold, and at ss_hot the third rising edge, the one the bench reads, stopped short of 80% of the supply, so the row was not measured. The unpatched tree read 13.13, 19.68 and 9.31 ps at tt, ss_hot and ff_cold. The patch also applies to c4f8b9c, which has the same output buffer. Each outbuf run took under 1 s of CPU.

Stand-in loads and the room step
--------------------------------

The decks that stand a few devices in for a block outside them (the divider's input on ``ck_div`` in the loop, model and mismatch decks, the logic and register loads on CKDIV in the exchange deck, the load on CLKOK in the clock detector deck) now carry the junction areas that the netlisted cells carry, and the mismatch bench's detector deck loads its reference clock with five dummy fanouts beside the reference branch, as ck0 carries six branches since the kick canceller. ``signoff sim signoff/cestrel.toml mismatch --corner ss_hot`` on the tree of 595d4c9 printed quarter_phase_sigma 0.998 ps (1.005 at cdf564d), worst seed28 at +2.388 ps and the nominal error -0.156 ps, with lock code 0/76, in 6.7 CPU minutes (schematic).

The model bench fitted the lowest coarse setting whose ends span a quarter period, and its lock prediction and the dither run's start took the lowest setting that reaches the lock point. The search takes the setting above when the point lies above f = 107 and the setting above leaves more room (the room step), so with wire loads doubled at tt the bench fitted setting 0, placed the point at 0/142, and its drift crossed the top of f (dither_pp_ps 31.2, make margins at cdf564d). The fit, the prediction and the dither run's start now take the room step as well. ``signoff sim signoff/cestrel.toml model --corner tt --at wire_scale=2.0`` on the tree of 595d4c9 with the test bench's room step (model) fitted setting 1, predicted 1/67 with a quarter-phase error of -0.174 ps, and printed dither_pp_ps 0.474 ps crossing the boundary at f = 64, lock_time_3g0 832.6 ns, lock_time_4g0 616.9 ns and no relock failure, in 5.2 CPU minutes. None of the loop's lock points at the three corners at wire_scale = 1 lies above f = 107 (LOCK_CODES in ``benches/line.py``), so the fits there should not change; the whole CI run below shows them.
   * - Netlist copy
     - Commit of the bench
     - rj_rms_ps
     - rj_bias_ps
     - rj_coupling_ps
     - acin_slope_mv_ps
   * - as drawn
     - db72b49
     - 0.827
     - 0.718
     - 0.129
     - 5.20
   * - C1 = 40 fF, R3 = 25 kohm
     - 02733db
     - 0.819
     - 0.717
     - 0.063
     - 5.34
   * - 200 kohm and 200 fF on the bias output
     - 02733db
     - 0.408
     - 0.009
     - 0.129
     - 5.20
   * - both
     - db72b49
     - 0.390
     - 0.009
     - 0.063
     - 5.34

Jitter bench on the mended input buffer
---------------------------------------

The jitter bench ran at ss_hot on three states of the tree after the coupling capacitor (40 fF, 25 kohm) and the replica bias were merged, each as ``signoff sim signoff/cestrel.toml jitter --corner ss_hot`` (estimate, schematic):

.. list-table::
   :header-rows: 1

   * - Tree
     - rj_rms_ps
     - bias block
     - taper
     - slave segment
     - CML pair
     - pd_sigma_ps
     - CPU minutes
   * - 1e92506, 500 fF on the input buffer's NBIAS
     - 0.435
     - 0.215
     - 0.224
     - 0.206
     - 0.183
     - 0.667
     - 3.03
   * - f52dd1d, 200 kohm and 200 fF low-pass in the bias, no capacitor in the input buffer
     - 0.378
     - 0.008
     - 0.224
     - 0.206
     - 0.183
     - 0.594
     - 3.04
   * - bc1e40d, INV1 and its replica at 8 fins, INV2 at 14/12
     - 0.332
     - 0.008
     - 0.162
     - 0.206
     - 0.159
     - 0.536
     - 2.64

Two other taper sizes were run on copies of f52dd1d at ss_hot: INV1 and its replica at 8 fins with INV2 at 14/12 and INV3 at 28/24 gave 0.333 ps (taper 0.159, pair 0.163), and INV1 at 12 fins with INV2 at 21/18 and INV3 at 28/24 gave 0.339 ps (taper 0.133, pair 0.195), because the larger gate slows ACIN. The inbuf bench on the same copies read ck0_edge 1.100, 1.002 and 0.991 at ss_hot.

At bc1e40d the bench printed, at the three corners (the tt and ff_cold runs side by side with other simulations):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - rj_rms_ps
     - 0.215
     - 0.332
     - 0.157
   * - rj_inbuf_ps
     - 0.144
     - 0.235
     - 0.111
   * - rj_segment_ps
     - 0.144
     - 0.206
     - 0.101
   * - rj_slow_ps
     - 0.043
     - 0.062
     - 0.034
   * - pd_sigma_ps
     - 0.356
     - 0.536
     - 0.257
   * - acin_slope_mv_ps
     - 7.51
     - 5.54
     - 9.06
   * - kick_floor_ps
     - 0.007
     - 0.006
     - 0.009
   * - bench_cpu_minutes
     - 3.80
     - 2.64
     - 4.87

The whole-loop bench at tt on bc1e40d, whose bias still carried the 200 kohm and 200 fF low-pass, locked at 1/107 but missed model_agreement at 50%, because the loop runs from a supply ramp and NBIAS was still settling (``doc/design_notes.rst``, Input buffer and bias). The low-pass was then made faster on copies of d1c63bd, each run through the jitter bench at ss_hot and a start-up deck of the bias and the input buffer (NBIAS within 1% of its final value after a 0.5 ns supply ramp, ss_hot, tt and ff_cold):

.. list-table::
   :header-rows: 1

   * - Low-pass and divider
     - rj_rms_ps
     - bias block
     - settling (ns)
   * - 200 kohm, 200 fF
     - 0.332
     - 0.008
     - 256, 192, 138
   * - 10 kohm, 200 fF
     - 0.335
     - 0.040
     - 23.0, 14.7, 9.5
   * - 5 kohm, 200 fF
     - 0.336
     - 0.050
     - 17.1, 10.2, 6.2
   * - 20 kohm, 50 fF
     - 0.344
     - 0.087
     - 10.1, 6.8, 4.7
   * - 10 kohm, 50 fF
     - 0.350
     - 0.108
     - 7.2, 4.5, 3.0
   * - 20 kohm, 50 fF, compensated divider (227, 500 and 86 fF)
     - 0.340
     - 0.069
     - 10.0, 6.7, 4.6
   * - the same with a 100 fF servo capacitor
     - 0.340
     - 0.067
     - 11.2, 7.2, 4.8

The loop bench at tt on the copy with 20 kohm and 50 fF (no divider capacitors) locked at 1/107 with a quarter-phase error of -0.088 ps and model_agreement 0%. The last design but one is the one kept (053b833), and on it the jitter bench printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - rj_rms_ps
     - 0.220
     - 0.340
     - 0.162
   * - rj_bias_ps
     - 0.046
     - 0.069
     - 0.043
   * - pd_sigma_ps
     - 0.362
     - 0.545
     - 0.264
   * - bench_cpu_minutes
     - 3.39
     - 2.80
     - 5.07

``doc/plots/phase_noise.png`` is drawn from the ss_hot run of this last table (``build/venv/bin/python scripts/plot_phase_noise.py`` on its ``jitter_results.json``).

The inbuf and bias benches at bc1e40d, at the sign-off corners and at the crossings that ``make crossings`` runs (the passive cases through ``scripts/deck_corner.py``), read (schematic):

.. list-table::
   :header-rows: 1

   * - Case
     - tail_current_ua
     - duty 0.45 V (%)
     - duty 0.60 V (%)
     - ck0_edge ratio
     - inbuf_power_mw
   * - tt
     - 431.9
     - 50.43
     - 49.98
     - 1.101
     - 0.400
   * - ss_hot
     - 372.6
     - 50.54
     - 50.25
     - 1.100
     - 0.332
   * - ff_cold
     - 521.3
     - 50.34
     - 49.92
     - 1.101
     - 0.511
   * - ss, -40 C
     - 365.0
     - 50.60
     - 50.12
     - 1.116
     - 0.314
   * - ff, 125 C, 0.665 V
     - 518.4
     - 50.39
     - 50.06
     - 1.099
     - 0.459
   * - ss_hot, passives 0.85
     - 491.9
     - 50.94
     - 50.25
     - 1.100
     - 0.440
   * - ff_cold, passives 1.15
     - 394.4
     - 50.11
     - 49.83
     - 1.105
     - 0.402

The tail current at tt, ss_hot and ff_cold is that of the bias bench at f52dd1d, whose bias cell bc1e40d keeps. The inbuf_power row is held at tt only, and the buffer draws 0.511 mW at ff_cold.

Wire load margins at 284af6b
----------------------------

``make margins`` ran in the main tree on the code of 284af6b after the whole CI run had ended, with nothing else on the machine, and took 32.7 minutes and 81.5 CPU minutes of user time (bash time). ``scripts/datasheet.py`` wrote the margin table of ``doc/datasheet_tables.rst`` from it and the CI run. Three rows are missed at 2x, as at cdf564d or as at 1x: segment_delay_min_budget at 58.77 ps at ss_hot, dac_ripple (0.316 and 0.517 of a step at tt and ff_cold), and inbuf_power at ff_cold (0.515 mW), which is held at tt only. The model bench at tt, with the room step, read dither 0.498 ps, lock_time_3g0 918 ns and lock_time_4g0 645 ns. The jitter bench read 0.229 ps at tt and 0.340 ps at ss_hot, and stopped at ff_cold on its own linearity check: the kick of twice the charge moved the edge by 0.338 ps against 0.141 ps for the single kick, so that run gave no figure (``build/margins/ff_cold/spec/jitter``). That case is listed in ``signoff/pending``.

Power bench on the switching part
---------------------------------

The logic deck of the power bench was split into the cells that switch in the window, run as a transient, and the rest, which holds its state and adds its leakage. Each form ran at tt on the routed logic of ``make flow`` at a9bf80a (the same netlist, extraction and window as 0f8e203: lock at cycle 191, window from cycle 233, 483.282 ns, with the code change at 235), schematic netlists and the kit's cell netlists. The whole logic is the power bench of the whole CI run at 0f8e203. The first split kept every load of a net driven by a switching cell, and ran under ``signoff sim signoff/cestrel.toml power --corner tt`` (17.4 CPU minutes for the bench, total_mw 1.1626). Its leakage deck, a transient from the levels, read 4.25 uW, which was the cells' inner nodes still charging (doc/design_notes.rst, Sign-off schedule); the table gives the first split with the leakage of its static part found cell by cell instead, from the same transient log. The second split keeps only the loads of a quiet output behind two or more changing inputs, and ran through ``scripts/power_logic.py`` (``logic_power``) from a Python driver on the same files. The Liberty figure was 0.305 mW in all three.

.. list-table::
   :header-rows: 1

   * - Logic deck
     - whole logic (0f8e203)
     - first split
     - second split
   * - cells and devices in the transient
     - 2413, 20,708
     - 1331, 14,800
     - 739, 11,164
   * - leakage of the rest (uW)
     - none
     - 0.082
     - 0.133
   * - cycle energies (fJ)
     - 363.8, 425.5, 286.2, 263.7
     - 362.4, 425.3, 285.5, 264.5
     - 361.0, 425.1, 285.8, 264.5
   * - logic_mw
     - 0.1674
     - 0.1672
     - 0.1671
   * - logic_lock_mw
     - 0.1482
     - 0.1481
     - 0.1481
   * - ngspice CPU minutes of the transient
     - 17.3 (in CI)
     - 11.8
     - 6.5

The first cycle's energy falls as fewer cells start from 0 V on their inner nodes: those nodes charge through the preamble and on into the window. The other cycles agree within 0.3%. The leakage of the physical cells (0.015 uW) is the same in all three. The switching part's transient, 8.2 ns at a largest step of 5 ps, took 1742 time points and 6095 iterations for the first split; with reltol 3e-3 it took 1732 and 5372 and moved no cycle's charge by more than 0.5%, and trtol 14 changed nothing, so the step bound and not the tolerance sets the cost. The deck keeps the default tolerances. The power bench of the whole CI run at a84353d gave the second split's figures to the digits shown, with 5.9 CPU minutes for its transient.

Replica bias on the input common mode
-------------------------------------

The bias, inbuf, jitter, loop and model benches ran on the schematic netlists of 641b512, whose bias takes the replica's gate from the input common mode, and the bias, inbuf and jitter benches again on an export of 3a29cbb for comparison. Each ran alone with one ngspice process. The sign-off corners and the first two crossings ran through ``signoff sim signoff/cestrel.toml BENCH --corner C --at wire_scale=W [--at temp=-40 | --at temp=125 --at vdd=0.665] --out build/sim/NAME``, and the two passive cases through ``python3 scripts/deck_corner.py --process P --vdd V --temp T --param res_scale=S --param cap_scale=S --out build/sim/NAME bias inbuf``, as ``make crossings`` runs them. The bias bench's tail_current_ua is the worse of the two common modes from 63df942 on.

Tail current (bias bench, schematic, wire_scale 1). Each cell gives the fixed tap's figure first and the tracking replica's (641b512) second. The fixed tap's figures at the sign-off corners are from the bias bench on 3a29cbb and 63df942, and those at the crossings are the recorded runs at 04f57d9 (Replica bias at the corners and crossings), whose cell has the same d.c. circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - tail_current_cm045_ua
     - tail_current_cm060_ua
     - tail_current_ua (336 to 560)
     - bias power (uW)
   * - tt
     - 431.9, 432.5
     - 482.3, 435.4
     - 482.3, 432.5
     - 33.1, 33.1
   * - ss_hot
     - 372.6, 361.0
     - 416.6, 364.5
     - 372.6, 361.0
     - 26.3, 26.3
   * - ff_cold
     - 521.3, 535.7
     - 580.8, 538.5
     - 580.8, 538.5
     - 43.1, 43.0
   * - ss, -40 C
     - 365.0, 348.0
     - 416.1, 349.6
     - 365.0, 348.0
     - 24.6, 24.6
   * - ff, 125 C, 0.665 V
     - 518.4, 506.5
     - 568.5, 512.5
     - 568.5, 512.5
     - 36.9, 37.0
   * - ss_hot, passives 0.85
     - 491.9, 469.9
     - 582.3, 477.1
     - 582.3, 477.1
     - 34.3, 34.4
   * - ff_cold, passives 1.15
     - 394.4, 402.4
     - 431.5, 404.2
     - 394.4, 402.4
     - 32.4, 32.4


The fixed tap's tail_current_ua is its worse common mode as the bench now reads it, from the bench at 63df942 at the sign-off corners and taken from the two recorded columns at the crossings. With every wire load doubled (``--at wire_scale=2.0``) the tracking replica reads exactly the 1x figures at ff_cold (538.52 uA), ss_hot (360.98 uA) and ss at -40 C (348.01 uA). A bias run takes 0.03 to 0.15 s of ngspice elapsed time, 0.15 s for the three sign-off corners before and 0.20 s after, so the bench stays at 0.0 CPU minutes.

Input buffer (inbuf bench, schematic, wire_scale 1). Each cell gives 3a29cbb and then 641b512. The crossings have the new figures only.

.. list-table::
   :header-rows: 1

   * - Corner
     - ck0_duty_cm045_pct (47 to 53)
     - ck0_duty_cm060_pct (47 to 53)
     - ck0_edge_ratio (0.8 to 1.2)
     - inbuf_power_mw (0.45 at tt)
   * - tt
     - 50.468, 50.469
     - 49.974, 50.019
     - 1.1001, 1.1040
     - 0.4004, 0.3752
   * - ss_hot
     - 50.569, 50.573
     - 50.224, 50.254
     - 1.0997, 1.0995
     - 0.3317, 0.3003
   * - ff_cold
     - 50.394, 50.408
     - 49.929, 49.976
     - 1.1017, 1.1045
     - 0.5100, 0.4901
   * - ss, -40 C
     - 50.600
     - 50.153
     - 1.1185
     - 0.2792
   * - ff, 125 C, 0.665 V
     - 50.425
     - 50.072
     - 1.0985
     - 0.4225
   * - ss_hot, passives 0.85
     - 50.952
     - 50.349
     - 1.0982
     - 0.3765
   * - ff_cold, passives 1.15
     - 50.175
     - 49.878
     - 1.1040
     - 0.3881


Every inbuf row holds. inbuf_power is the larger of the two common modes and falls at tt from 0.400 to 0.375 mW, because the tail no longer rises at 0.60 V. An inbuf run took 10.3 to 11.3 s of ngspice elapsed time at 3a29cbb. On 641b512 the runs above took 12.3 to 16.8 s beside other work, and a repeat at tt on a quiet machine took 10.5 s, so the bench's cost does not change.

Random jitter (jitter bench at ss_hot, wire_scale 1, estimate, ``signoff sim signoff/cestrel.toml jitter --corner ss_hot --at wire_scale=1.0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - 3a29cbb
     - 641b512
   * - rj_rms_ps (random_jitter, 0.35)
     - 0.3400
     - 0.3410
   * - rj_pair_ps
     - 0.1602
     - 0.1639
   * - rj_bias_ps
     - 0.0691
     - 0.0607
   * - rj_coupling_ps
     - 0.0611
     - 0.0626
   * - rj_taper_ps
     - 0.1617
     - 0.1629
   * - rj_segment_ps
     - 0.206
     - 0.206
   * - acin_slope_mv_ps
     - 5.542
     - 5.409
   * - bench_cpu_minutes
     - 3.10
     - 2.87


The same bench with C6 at 200 fF (the first drawing, not committed) read 0.3410 ps with rj_bias_ps 0.060679 in 3.09 CPU minutes.

Whole loop and model at ss_hot on 641b512 (``signoff sim signoff/cestrel.toml loop --corner ss_hot --at wire_scale=1.0``, and the same for model, schematic and model). The loop locked at 0/76 as the model predicted, with a quarter-phase error of -0.167 ps, model_quarter_phase 0.101 ps, model_agreement 0% and model_lock_code 0. loop_run_cpu was 6.45 and bench_cpu_minutes 8.41. The model bench gave dither 0.58 ps, lock_time_3g0 977.0 ns, lock_time_4g0 528.4 ns and model_relock 0, with inbuf_ps 32.76 and duty 0.5062, in 5.14 CPU minutes. Neither ran at tt or ff_cold or with the wire loads doubled, and the power bench did not run.

Noise of R7 and R8 (outside CI, estimate): the bias part of the jitter bench's noise deck at ss_hot on the netlist of 641b512, ``.noise`` on NBIAS from 1 kHz to 100 GHz at 10 points a decade, once as netlisted and once with R7 and R8 set ``noisy=0``, and an ``.ac`` run from the input common mode to CMREP and NBIAS. Figures in the design note above.

Fine-line ripple at every code
------------------------------

Bench runs are ``signoff sim signoff/cestrel.toml BENCH --corner C --out build/sim/NAME`` at wire_scale 1, one simulator at a time on one core while four other jobs shared the 8 cores. All figures are from the schematic netlists. CPU minutes are the elapsed time that ngspice writes at the end of each run.log, or the user time under ``/usr/bin/time`` for the copies of the deck. The copies of the deck hold the ripple part of the dac bench at 543c5bc under the header that signoff writes for the corner, run with ngspice outside signoff, and were read at the bench's window.

Spread of FINE at the node-C crossings in mV by DAC code, and the worst over the smallest string step (25.067, 23.929 and 26.316 mV at tt, ss_hot and ff_cold):

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - Worst (step)
     - Run
     - CPU min
   * - canceller, 8-fin switch (3a29cbb)
     - tt
     - 3.06
     - 3.25
     - 5.66
     - 7.24
     - 8.09
     - 8.55
     - 9.15
     - 9.69
     - 10.27
     - 10.69
     - 10.77
     - 10.47
     - 9.76
     - 8.68
     - 7.46
     - 11: 0.430
     - dac bench at 543c5bc
     - 4.03
   * - masters alone, no slave or canceller
     - tt
     - 0.88
     - 0.44
     - 1.94
     - 3.68
     - 5.22
     - 6.22
     - 6.84
     - 7.19
     - 7.19
     - 6.73
     - 5.85
     - 4.72
     - 3.48
     - 2.21
     - 1.02
     - 9: 0.287
     - copy of the deck
     - 2.32
   * - masters alone, no slave or canceller
     - ff_cold
     - 1.14
     - 0.82
     - 3.49
     - 6.31
     - 8.10
     - 9.21
     - 10.11
     - 10.55
     - 10.33
     - 9.45
     - 7.87
     - 5.89
     - 3.92
     - 2.01
     - 0.25
     - 8: 0.401
     - copy of the deck
     - 2.42
   * - attempt 2: canceller, 48-fin lvt switch
     - tt
     - 0.77
     - 0.89
     - 1.59
     - 2.21
     - 2.58
     - 2.79
     - 3.10
     - 3.31
     - 3.38
     - 3.37
     - 3.39
     - 3.28
     - 3.03
     - 2.71
     - 2.79
     - 11: 0.135
     - copy of the deck
     - 3.51
   * - attempt 2: canceller, 48-fin lvt switch
     - ss_hot
     - 0.74
     - 1.15
     - 1.43
     - 1.64
     - 1.76
     - 1.82
     - 1.87
     - 1.98
     - 2.03
     - 2.12
     - 2.19
     - 2.23
     - 2.23
     - 2.19
     - 2.12
     - 13: 0.093
     - copy of the deck
     - 3.79
   * - attempt 2: canceller, 48-fin lvt switch
     - ff_cold
     - 0.94
     - 1.27
     - 1.52
     - 2.69
     - 3.71
     - 4.45
     - 4.99
     - 5.35
     - 5.65
     - 5.85
     - 5.68
     - 5.14
     - 4.52
     - 4.42
     - 4.24
     - 10: 0.222
     - copy of the deck
     - 3.11
   * - attempt 3: canceller, 8-fin slvt switch
     - ff_cold
     - 2.70
     - 2.21
     - 4.58
     - 7.72
     - 9.97
     - 11.72
     - 13.32
     - 14.85
     - 15.81
     - 15.85
     - 14.86
     - 13.30
     - 11.55
     - 9.75
     - 8.12
     - 10: 0.602
     - copy of the deck
     - 3.32
   * - mend: canceller, 48-fin switch, 50 fF, 26n/16p fine driver (b71bdb6)
     - tt
     - 0.81
     - 0.98
     - 1.63
     - 2.27
     - 2.65
     - 2.96
     - 3.28
     - 3.49
     - 3.56
     - 3.47
     - 3.47
     - 3.37
     - 3.13
     - 2.92
     - 3.15
     - 9: 0.142
     - dac bench at b71bdb6
     - 3.98
   * - mend
     - ss_hot
     - 0.76
     - 1.16
     - 1.43
     - 1.65
     - 1.77
     - 1.83
     - 1.96
     - 2.11
     - 2.15
     - 2.11
     - 2.18
     - 2.21
     - 2.22
     - 2.17
     - 2.16
     - 13: 0.093
     - dac bench at b71bdb6
     - 3.58
   * - mend
     - ff_cold
     - 0.99
     - 1.39
     - 1.70
     - 2.87
     - 3.94
     - 4.71
     - 5.26
     - 5.65
     - 5.96
     - 6.16
     - 5.99
     - 5.44
     - 5.03
     - 4.90
     - 4.69
     - 10: 0.234
     - dac bench at b71bdb6
     - 4.30


The recorded figures of attempts 2 and 3 at a583dff (8.4 mV at code 8 with 24 fins at ff_cold, 6.1 mV at code 10 with 48 fins, 16.6 mV at code 10 with the slvt switch) were read over four periods from 1.5 ns. At every code, attempt 2 with 48 fins meets the ripple row at every corner (worst 0.222 of a step at ff_cold and code 10), so it was dropped for exchange_skew alone, and attempt 3 still misses by more than twice the row at ff_cold (code 10, with code 9 at 15.81 mV). Attempt 1 as kept misses at every corner at its worst code, ss_hot included, where the three codes read before gave 0.267.

The window was chosen on the same copies run for 2.5 ns at every code. The spread over the period from 1.285 ns differed from that over the period from 2.235 ns by at most 0.14 mV at tt, 0.18 mV at ss_hot and 0.09 mV at ff_cold, and read higher at every code but the middle ones at ff_cold (by at most 0.06 mV). At tt and code 10 a 0.5 ps step read 10.705 mV against 10.687 mV at 1 ps, and a 2 ps step 0.17 mV less, so the bench keeps 1 ps. The 2.5 ns copies took 5.2, 5.4 and 6.1 CPU minutes at tt, ss_hot and ff_cold.

Cause of the masters' spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the same copies, FINE at each crossing against the mean of the master crossings, at the worst code, in mV (r: node C rising, f: falling):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - seg 3 r / seg 1 f
     - seg 1 r / seg 3 f
     - seg 4 r / seg 2 f
     - seg 2 r / seg 4 f
     - slave f, r
   * - tt, 11
     - -5.7 / +3.5 (6.5 ps apart)
     - -4.9 / +3.8
     - -1.2 / +2.7 (6.4 ps)
     - -1.1 / +2.9
     - -7.0, -1.7
   * - ss_hot, 13
     - -3.1 / +1.3 (5.2 ps)
     - -1.8 / +2.0
     - -0.4 / +1.0 (5.1 ps)
     - -0.2 / +1.1
     - -4.7, -0.5
   * - ff_cold, 9
     - -10.4 / +6.1 (7.4 ps)
     - -10.6 / +6.0
     - -1.3 / +5.7 (7.3 ps)
     - -1.2 / +5.8
     - -8.7, -2.7


A copy at ff_cold and code 9 with the four phase clocks high for 132 ps of the period instead of 125 (pulse width 117 ps) moved each falling crossing onto its partner's rising one (25.7 and 26.1 ps, 88.2 and 88.5 ps into the window), and segments 2 and 4 then read +1.9 and +2.4 mV. The slave and canceller, timed for the old crossings, spread FINE by 21.0 mV there, so this shows the cause and is no mend. With the clocks high for 118 ps the spread was 18.9 mV. These two copies ran one code each and were not timed.

The mend on the other benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All at commit b71bdb6 (the tree before that commit for the copies), schematic netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Before (CI run at ee61706)
     - Run, CPU minutes
   * - dac_settle_worst (step)
     - 0.1034
     - 0.2018
     - 0.0441
     - 0.1165, 0.2296, 0.0471
     - dac bench, 3.98, 3.58, 4.30
   * - dac_ripple_over_step
     - 0.1421
     - 0.0926
     - 0.2341
     - 0.4282, 0.2674, 0.6286
     - dac bench
   * - dac_ripple_vfine_mv
     - 5.08
     - 3.26
     - 8.29
     - 
     - dac bench
   * - dac_power_uw
     - 40.83
     - 32.50
     - 52.92
     - unchanged
     - dac bench
   * - exchange_skew (ps)
     - 4.364
     - 3.678
     - 4.878
     - 4.358, 3.042, 4.79
     - codebuf bench, 0.71, 0.76, 0.62
   * - skew_up_ps, skew_down_ps
     - -4.360, 4.291
     - -3.671, 2.553
     - -4.524, 4.878
     - -4.354, 4.318; -3.033, 2.953; -4.789, 4.754
     - codebuf bench
   * - exchange_skew_3g0 (ps)
     - 4.313
     - 3.966
     - 4.845
     - 4.306, 3.59, 4.763
     - codebuf3g0 bench, 0.94, 0.90, 0.83
   * - crossing_jump (fine steps)
     - 1.045
     - 1.371
     - 1.027
     - 0.9995, 1.146, 1.004
     - line bench, 12.05, 10.46, 12.42
   * - crossing_dac78_steps
     - 0.472
     - 0.415
     - 0.613
     - 
     - line bench
   * - segment_lsb, lsb_max_static_ps
     - 0.1691
     - 0.1654
     - 0.1776
     - 0.1698, 0.1713, 0.1781 (284af6b)
     - line bench
   * - lsb_max_context_ps
     - 0.1676
     - 0.1617
     - 0.1766
     - 0.1673, 0.1621, 0.1764 (284af6b)
     - line bench
   * - monotonic (static, context)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - line bench
   * - segment_delay_min (ps)
     - 36.754
     - 50.976
     - 27.307
     - 36.75, 50.97, 27.3
     - line bench
   * - segment_delay_max (ps)
     - 128.06
     - 168.53
     - 103.24
     - 128.1, 168.5, 103.2
     - line bench
   * - bank_overlap
     - 1.899
     - 1.391
     - 2.644
     - 1.899, 1.391, 2.644
     - line bench


Copies of the codebuf deck at ff_cold with the switch at 48 fins (run with ngspice on the deck of 3a29cbb, 0.6 CPU minutes each) gave the sizing of the fine-line driver. The figures are exchange_skew, skew_up_ps and skew_down_ps in ps.

.. list-table::
   :header-rows: 1

   * - Switch
     - Fine driver n/p
     - Dummies p/n
     - exchange_skew
     - skew_up
     - skew_down
   * - 8
     - 20/12
     - 12/20
     - 4.790
     - -4.789
     - 4.754
   * - 48
     - 20/12
     - 12/20
     - 5.994
     - -5.992
     - 3.631
   * - 48
     - 20/20
     - 12/12
     - 3.209
     - -3.131
     - 3.209
   * - 48
     - 20/16
     - 12/16
     - 4.321
     - -4.318
     - 3.446
   * - 48
     - 26/16
     - 6/16
     - 4.878
     - -4.524
     - 4.878
   * - 48
     - 26/17
     - 6/15
     - 4.810
     - -4.198
     - 4.810
   * - 48
     - 28/16
     - 4/16
     - 5.298
     - -4.605
     - 5.298


26n/16p keeps the lead of the falling line closest to that of the drawn 20n/12p at ff_cold and tt, because crossing_jump rests on that lead, while 20n/20p halves the skew and takes most of the lead away. A copy of the dac deck's settling part at ss_hot read 0.2296 of a step as drawn, 0.2492 with the 48-fin switch, 0.2501 with the 26n/16p driver as well, and 0.2018 with the capacitor at 50 fF (1.0 to 1.1 CPU minutes each).

Bench cost
~~~~~~~~~~

The dac bench took 1.95 CPU minutes at tt at 3a29cbb (116.8 s, ngspice elapsed time) and 2.5 CPU minutes at most a corner, 6.7 for the three corners, in the CI run at ee61706. At b71bdb6 it takes 3.98, 3.58 and 4.30 CPU minutes at tt, ss_hot and ff_cold, 11.9 in all, so the whole CI should grow by about 5 CPU minutes to about 196. The settling part is unchanged (about 1 CPU minute a corner), and the fifteen codes take about 12 to 17 s each. The post step reads the fifteen tables in under a second.

Jitter bench with two kick charges and the held lines
-----------------------------------------------------

All runs are ``signoff sim signoff/cestrel.toml jitter --corner C --at wire_scale=W --out build/sim/NAME``, one at a time on one core, with four other workers on the machine. CPU minutes are the bench's own bench_cpu_minutes. Figures are estimates on the schematic netlists.

Source table at ss_hot, wire_scale 1 (jitter bench at ccbb5ce, the full-charge kicks, which gave the larger figure) is in ``doc/datasheet.rst``, Random jitter.

Before the change (commit 3a29cbb):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire scale
     - rj_rms_ps
     - CPU minutes
     - Note
   * - ss_hot
     - 1
     - 0.340
     - 3.07
     - as recorded at 284af6b
   * - ff_cold
     - 2
     - none
     - 2.48 (bash time)
     - stopped: twice the charge at xseg.a moved the edge by 0.338 ps against 0.141 ps


After the change (commit ccbb5ce):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1
     - ss_hot, 1
     - ff_cold, 1
   * - rj_rms_ps
     - 0.2333
     - 0.3557
     - 0.1680
   * - rj_rms_full_ps
     - 0.2329
     - 0.3557
     - 0.1676
   * - rj_rms_half_ps
     - 0.2333
     - 0.3552
     - 0.1680
   * - rj_path_ps
     - 0.2316
     - 0.3529
     - 0.1671
   * - rj_segment_ps
     - 0.1438
     - 0.2060
     - 0.1002
   * - rj_pair_ps
     - 0.1196
     - 0.1864
     - 0.0950
   * - rj_taper_ps
     - 0.0963
     - 0.1619
     - 0.0637
   * - rj_outbuf_ps
     - 0.0568
     - 0.0911
     - 0.0363
   * - rj_bias_ps
     - 0.0503
     - 0.0677
     - 0.0385
   * - rj_fanout_ps
     - 0.0435
     - 0.0672
     - 0.0302
   * - rj_coupling_ps
     - 0.0419
     - 0.0611
     - 0.0333
   * - rj_select_ps (bound)
     - 0.0278
     - 0.0438
     - 0.0161
   * - rj_bank_ps (bound)
     - 0.0042
     - 0.0050
     - 0.0029
   * - rj_fine_ps (bound)
     - 0.0030
     - 0.0042
     - 0.0026
   * - rj_fine_rail_ps (bound)
     - 0.0015
     - 0.0022
     - 0.0014
   * - pd_sigma_ps
     - 0.376
     - 0.562
     - 0.270
   * - pd_sigma_bound_ps
     - 0.393
     - 0.589
     - 0.278
   * - supply_ps_per_mv
     - -0.171
     - -0.233
     - -0.124
   * - supply_fast_ps_per_mv
     - -0.234
     - -0.335
     - -0.171
   * - kick_step_ps (input, slave)
     - 0.8, 0.75
     - 0.8, 1.0
     - 0.65, 0.55
   * - larger estimate
     - half
     - full
     - half
   * - kick_floor_ps
     - 0.0045
     - 0.0051
     - 0.0046
   * - kick_window_edge
     - 0.127
     - 0.073
     - 0.074
   * - acin_slope_mv_ps
     - 7.52
     - 5.54
     - 9.06
   * - bench_cpu_minutes
     - 6.89
     - 5.57
     - 11.45


The bench's CPU cost at ss_hot, the only corner that CI runs, went from 3.07 to 5.57 minutes: the half-charge kicks add about 2.1, the 0.8 ps step on the input path about 0.3, and the supply runs and the held-line deck about 0.15 together. The whole CI then costs about 193.5 CPU minutes against the 191 recorded. The bench's 15-minute time-out covers 11.5 CPU minutes at ff_cold, which no CI row runs.

Runs outside CI, for the step:

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Corner, wire scale
     - Result
   * - kick probe on xseg.a at its crossing, 0.25 to 2 times the charge, steps 1, 0.75, 0.65, 0.5, 0.25 and 0.125 ps, and 1 ps with trtol=1 or reltol=1e-4 (deck copies from the bench's slave circuit)
     - 3a29cbb
     - ff_cold, 2
     - per unit charge at 1 ps: 0.004 to 0.169 ps; at 0.25 ps: 0.177 to 0.186 ps; tolerances: no change
   * - the same probe on xseg.a, xseg.m and out90 at 1 and 0.25 ps
     - 3a29cbb
     - ss_hot, 1
     - within 2% (xseg.a), 0.1% (xseg.m) and 1.4% (out90)
   * - bench with the step from 12 steps a transition (input 0.6 ps, slave 0.5 ps), through a wrapper outside the repository
     - 5dd4ac2
     - ss_hot, 1
     - rj_rms_ps 0.3553, pair 0.186, 8.0 CPU minutes
   * - the same with 24 steps (input 0.3 ps, slave 0.25 ps)
     - 5dd4ac2
     - ss_hot, 1
     - rj_rms_ps 0.3552, pair 0.186, 15.4 CPU minutes
   * - the bench's own input kick deck at 0.8 ps
     - 5dd4ac2
     - ss_hot, 1
     - OUTP's ISF within 0.3% of the 0.6 ps run
   * - bench at 58920a1 (input path at 1 ps)
     - 58920a1
     - ss_hot, 1
     - rj_rms_ps 0.3429, half 0.3423, 5.00 CPU minutes


With every wire load doubled the bench read 0.2329 ps at tt (0.2323 at half charge) and 0.3542 ps at ss_hot (0.3532 at half charge) at ccbb5ce, with the select-line bound at 0.028 and 0.045 ps, in 6.3 and 5.0 CPU minutes. At ff_cold it read 0.1688 ps (0.1681 full charge) at 5dd4ac2, whose kick runs already took their step from the fastest kicked node. The run at ccbb5ce with doubled loads at ff_cold had not ended when this was written.

Kick canceller and parked input in the mismatch bench
-----------------------------------------------------

Each run is ``signoff sim signoff/cestrel.toml mismatch --corner C --at wire_scale=1.0 --out build/sim/NAME``, one run at a time on one core while four other jobs shared the 8 cores (load about 4), figures from the schematic netlists. The parked-input noise is an estimate from ``.noise``, and the rest is schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - qphase_sigma_ps at 3a29cbb
     - 0.79240
     - 0.99783
     - 0.58364
   * - qphase_sigma_ps at 13f605d (canceller)
     - 
     - 0.99782
     - 
   * - qphase_sigma_ps at e58efbd
     - 0.79238
     - 0.99782
     - 0.58363
   * - qphase_mean_ps at e58efbd
     - +0.0606
     - -0.0127
     - +0.0819
   * - qphase_nominal_ps at e58efbd
     - -0.0839
     - -0.1559
     - -0.0408
   * - worst seed at e58efbd
     - seed26, +1.8711
     - seed28, +2.3875
     - seed18, +1.4858
   * - lock code (coarse, f)
     - 1, 107
     - 0, 76
     - 3, 79
   * - stopped_input_failures at e58efbd
     - 0
     - 0
     - 0
   * - stopped_flag_max_ns
     - 22.25
     - 31.95
     - 16.47
   * - stopped_noise_mv (1 MHz to 50 GHz, estimate)
     - 1.223
     - 1.337
     - 1.125
   * - stopped_push_mv
     - 7.34
     - 8.02
     - 6.75
   * - retried_decks
     - 0
     - 0
     - 0
   * - stopped_cpu_minutes
     - 0.82
     - 0.90
     - 0.94
   * - bench_cpu_minutes at 3a29cbb
     - 4.58
     - 4.43
     - 4.48
   * - bench_cpu_minutes at 13f605d
     - 
     - 4.60
     - 
   * - bench_cpu_minutes at e58efbd
     - 4.95
     - 4.98
     - 5.47


Over the three corners the bench took 13.49 CPU minutes at 3a29cbb and 15.40 at e58efbd, 1.91 more. The parked runs take 2.66 of them, and the nodesets of the lines decks save about 0.75. The whole CI run at ee61706 gave 0.7924, 0.9978 and 0.5836 ps and 17.2 CPU minutes over the three runs, with eight benches at a time on the 8 cores. A first run at 952d544, before the lines decks took nodesets, gave the same figures at tt and ss_hot in 6.34 and 6.75 CPU minutes, and stopped at ff_cold on seed17 (see the design note).

The canceller's share was read from the per-seed logs of the runs at 3a29cbb and 13f605d at ss_hot, which differ only by the canceller's offsets: the quarter-phase error moved by 0.0002 ps rms and at most 0.0007 ps, the excess by 0.0017 ps rms and at most 0.004 ps, and no seed's lock code moved. A script outside CI (not committed) ran the periodic context deck of the whole top at 0/76, ss_hot, with the header and cells of the 13f605d run, for seed28, seed07 and seed19 with and without the canceller's offsets: the quarter-phase error at the held code moved by 0.0004, 0.0007 and 0.0006 ps and the excess by 0.0002, 0.0007 and 0.0035 ps.

Parked input under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same bench at 437d88a at tt, on the input buffer without R4, gave stopped_input_failures = 29, the nominal devices and 28 seeds (all but seed02, seed08, seed10, seed11, seed20, seed23, seed24, seed27, seed28, seed30, seed33 and seed38), each by ck0 changing two to four times under the pushes at both common modes (``signoff sim signoff/cestrel.toml mismatch --corner tt --at wire_scale=1.0``, 8.29 CPU minutes). Its noise on ACIN read 1.229 mV and its pushes 7.37 mV. ck0 rested on a rail and CLKOK fell within 22.0 ns in every case, so without noise the parked input looks healthy, and only the pushes show the missing margin.

The inbuf bench (``signoff sim signoff/cestrel.toml inbuf --corner C``), schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - tt, 3a29cbb
     - tt, 952d544
     - ss_hot, 3a29cbb
     - ss_hot, 952d544
     - ff_cold, 3a29cbb
     - ff_cold, 952d544
   * - ck0_duty_cm045 (%)
     - 50.468
     - 50.474
     - 50.569
     - 50.417
     - 50.394
     - 50.467
   * - ck0_duty_cm060 (%)
     - 49.974
     - 49.958
     - 50.224
     - 50.001
     - 49.929
     - 49.982
   * - ck0_edge (ratio)
     - 1.1001
     - 1.1000
     - 1.0997
     - 1.0994
     - 1.1017
     - 1.1042
   * - inbuf_power (mW)
     - 0.4004
     - 0.4002
     - 0.3317
     - 0.3319
     - 0.5099
     - 0.5107


Row inbuf_power is judged at tt only. The inbuf and jitter benches run at 4.0 GHz and 400 mVppd, the specification's minimum swing; nothing was run at 3.0 GHz.

The jitter bench at ss_hot (``signoff sim signoff/cestrel.toml jitter --corner ss_hot``), estimate:

.. list-table::
   :header-rows: 1

   * - Run
     - rj_rms_ps
     - rj_pair_ps
     - rj_taper_ps
     - rj_coupling_ps
     - rj_inbuf_ps
     - kick_floor_ps
     - CPU minutes
   * - without R4 (tree of 3a29cbb)
     - 0.33998
     - 0.16015
     - 0.16167
     - 0.06114
     - 0.24557
     - 0.0059
     - 2.89
   * - with R4, 952d544
     - 0.35729
     - 0.19398
     - 0.16234
     - 0.06128
     - 0.26888
     - 0.0136
     - 2.50
   * - with R4 through a 2 x 250 kohm, 20 fF low-pass (netlist copy)
     - 0.35544
     - 0.19146
     - 0.16092
     - 0.06119
     - 0.26632
     - 0.0167
     - 2.70
   * - without R4, kicks from cycle 40 (bench copy)
     - 0.35312
     - 0.18647
     - 0.16182
     - 
     - 0.26359
     - 0.0061
     - 
   * - with R4, kicks from cycle 40 (bench copy)
     - 0.35338
     - 0.18645
     - 0.16237
     - 
     - 0.26391
     - 0.0066
     - 


The last two ran a copy of ``benches/jitter.py`` with ``SETTLE_CYCLES["input"]`` at 40 instead of 12, directly with the ss_hot header and cells of the 952d544 run, outside CI and not committed.

Not run: the loop, model and power benches, which hold the input buffer too, on 952d544 or later; the mismatch, inbuf and jitter benches with the wire loads doubled; and the parked check at the corner crossings.

Step response from eight codes below
------------------------------------

``make step`` ran at tt on the tree of 10cf895 (loop bench from eight codes below the searched lock point, schematic netlists, whole loop on transistors with the logic in Icarus, and the model from the same code with the parameters fitted in the same run). The search put the lock point at 1/107, and the loop started at 1/99. The transistor loop and the model moved at the same cycles: the first move 6 CKDIV cycles after the load, the second at 12, eight moves up before the first reversal at cycle 54, and reversals at 54, 60, 66, 72 and 78, so LOCK held through four reversals after the one that raised it. model_error_pct read 0%, and the decision latency was 1 cycle in both (the turn after the move onto the reversal's code was 2 cycles on transistors and 1 in the model, and the lesser of the two turns is compared). The loop dithered between 106 and 107 with a quarter-phase error of 0.088 ps. The run lasted 166.6 ns, and took 35.9 CPU minutes of closed-loop run and 38.8 for the bench, with other simulations on the machine. Because the target runs the bench under the whole configuration, signoff judged the four loop_run_cpu rows on this 35.9-minute run, printed them as missed and ``make step`` exited with an error, although the run ended normally. From eight codes below, one code of lock-point difference would move the reversal by 6 cycles (11%), so agreement here shows that the model's step and lock point match the transistors' to within one code, as row model_lock_code says at every corner.

Clock stop bench
----------------

The clockstop bench drives cestrel_fanout and cestrel_div8 from a 4.0 GHz source behind 50 ohm, with CKDIV loaded by cestrel_pd, the logic stand-in inverters of the div8 deck and the real cestrel_clkdet, and CLKOK by a 2-fin inverter. The supply ramps from zero and the run starts with uic. The clock stops after 25 input cycles, once high and once low, and each run goes on for 220 ns after the stop. The bench ran at commit 45d00e4 with ``signoff sim signoff/cestrel.toml clockstop --corner C --out build/sim/clockstop_C``, three corners side by side, while eight other ngspice runs shared the 8 cores (schematic netlists).

.. list-table::
   :header-rows: 1

   * - Corner
     - ckdiv_edges_stop_high
     - ckdiv_edges_stop_low
     - clkok_max_stop_high_v
     - clkok_max_stop_low_v
     - ngspice CPU seconds
   * - tt
     - 0
     - 509
     - 1.0e-6
     - 0.700
     - 84.5
   * - ss_hot
     - 450
     - 257
     - 0.665
     - 0.665
     - 98.1
   * - ff_cold
     - 0
     - 0
     - 2.0e-8
     - 2.0e-8
     - 67.4

All four rows are missed at ss_hot, and the two rows of the low stop at tt. They are listed in ``signoff/pending``. Probes of a copy of the deck at ss_hot show Q2 of stage 2 rising from 0.1 mV at the stop to 0.32 V 60 ns later when ck0 stops high, and Q1 of stage 1 from 13 mV to 0.46 V when it stops low. CLKOK is back at the supply in every run that counts more than a few edges.

The step settings were chosen on copies of the deck outside CI, with the clock stopped high at ss_hot. They ran on an earlier form of the deck without the junction areas and wire loads, stopped after 26 cycles. With the default chgtol of 1e-14 C, which is above every node charge of the divider, the step never leaves its limit, so the step limit alone sets the cost, at about 0.9 ms a time point. Larger limits break down at the ramp, at the first edges or where the self-oscillation starts, and gear with a large limit damps the oscillation away.

.. list-table::
   :header-rows: 1

   * - Settings
     - CKDIV edges
     - CPU seconds a run
   * - trap, 1 ps limit
     - 429
     - 205
   * - trap, 2 ps limit
     - 425
     - 106
   * - trap, 3 ps limit
     - 431
     - 73
   * - trap, 5 ps limit
     - aborted at 44 ns (time step too small)
     - 
   * - gear and itl4=100, 5 ps limit
     - aborted at 0.58 ns
     - 
   * - gear and itl4=100, 10 ps limit
     - 0, from another divider state at the stop
     - 22
   * - gear, klu, chgtol=1e-16, trtol=1, 5 ps limit
     - 432
     - 62
   * - gear, klu, chgtol=1e-16, trtol=1, 10 ps limit
     - 433
     - 49
   * - gear, klu, chgtol=1e-16, trtol=0.5, 20 ps limit
     - 194
     - 35
   * - gear, klu, chgtol=1e-16, trtol=1, 100 ps limit
     - 1
     - 8
   * - trap, klu, chgtol=1e-16, trtol=1, 10 ps limit
     - aborted at 0.73 ns
     - 

The bench keeps gear, klu, chgtol=1e-16, trtol=1 and the 10 ps limit. Against copies of the bench with a 1 ps limit and the default options, it counts the same edges within 2% at ss_hot and 14% at tt, and the same CLKOK maxima to 1 mV:

.. list-table::
   :header-rows: 1

   * - Stop, corner
     - Edges high and low, bench
     - Edges high and low, 1 ps
     - CPU seconds, bench and 1 ps
   * - 25 cycles, ss_hot
     - 450, 257
     - 447, 263
     - 98, 410
   * - 25 cycles, tt
     - 0, 509
     - 0, 446
     - 85, 398
   * - 26 cycles, ss_hot
     - 432, 1
     - 427, 1
     - 75, 404
   * - 26 cycles, tt
     - 1, 1
     - 1, 1
     - 53, 391
   * - 26 cycles, ff_cold
     - 0, 0
     - 0, 0
     - 74, 567

At 25 cycles and ss_hot, trtol=2 counted 452 and 261 edges in 91 CPU seconds, which saves little, and a 20 ps limit counted only 214 and 185.

The stop phase was swept with ``make clockstop-phases PHASE_JOBS=4`` on the deck of 45d00e4, just before that commit and differing from it only in comments and in the form of one check. It ran 40 runs of both stops, four at a time beside other simulations on the machine, for 53 CPU minutes in all (``build/clockstop_phases/table.txt``). Each cell gives the CKDIV edges after the stop high and after the stop low. The crossings are ss at -40 C and ff at 125 C and 0.665 V, as in ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Stop (input cycles)
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 125 C, 0.665 V
   * - 24
     - 27, 0
     - 0, 9
     - 0, 0
     - 0, 0
     - 1, 7
   * - 25
     - 0, 509
     - 450, 257
     - 0, 0
     - 0, 0
     - 901, 521
   * - 26
     - 1, 1
     - 432, 1
     - 0, 0
     - 0, 0
     - 873, 1
   * - 27
     - 0, 0
     - 457, 231
     - 0, 0
     - 0, 0
     - 902, 493
   * - 28
     - 28, 0
     - 1, 8
     - 0, 0
     - 0, 0
     - 0, 6
   * - 29
     - 0, 223
     - 451, 252
     - 0, 0
     - 0, 0
     - 900, 514
   * - 30
     - 0, 0
     - 433, 0
     - 0, 0
     - 0, 0
     - 874, 0
   * - 31
     - 0, 0
     - 456, 232
     - 0, 0
     - 0, 0
     - 903, 490

CLKOK rose back to the supply in every run with 27 edges or more, and stayed below 0.041 V in the others (below 0.1 uV at the two cold corners). The failure follows leakage, so it is worst hot and absent cold. The bench's stop at 25 cycles is one of the four at which both stops fail at ss_hot.

Divider with a stopped clock
----------------------------

The keepers of cestrel_div8 were chosen on copies of the divider netlist, in a scratch deck of the fanout buffer, the divider, the clock detector and the CKDIV loads without junction areas or wire loads, with the trap method and a 2 ps step limit (a 1 ps limit at ff_cold, where 2 ps aborted in the supply ramp). Each run stopped ck0 after 24 to 31 input cycles and went on for 60 or 220 ns.

.. list-table::
   :header-rows: 1

   * - Netlist copy
     - Result at ss_hot
   * - keepers on Q1, Q2 and Q3 in their hold phase only
     - four of the eight stops high still ran, with 14 to 18 CKDIV edges in 60 ns, because B2 and B3 of the evaluating stages rose by about 30 mV/ns
   * - the same keepers with A as the inverse of Q
     - no division, because the stage flipped at the start of its hold phase
   * - keepers on A, B and Q in both phases, lvt
     - no edge at any of the 16 stops, high and low; CKDIV 119.2 ps after a rising IN edge in the div8 deck, against 87.9 ps before
   * - the same in slvt, input inverter lvt, 3 fins on the Q1 pull-up and the B2 and B3 discharge
     - no edge at any of the 16 stops at ss_hot, tt, ss at -40 C, ff at 125 C and 0.665 V, and ff at 125 C and 0.735 V, nor at the eight stops high at ff_cold (the stops low there were not run in this deck), and CLKOK under 0.1 mV from 40 ns after the stop

The last copy is the product netlist of commit e87f491. On that commit, with the signoff corners and ``signoff sim`` (schematic netlists, other simulations sharing the machine):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - clockstop: edges high and low, highest CLKOK (V)
     - 0, 0, 1.0e-6
     - 0, 0, 8.0e-5
     - 0, 0, 2.0e-8
   * - div8: CKDIV delay after a rising IN edge, rising and falling CKDIV (ps)
     - 60.66, 55.35
     - 83.56, 75.79
     - 46.14, 42.49
   * - div8: the same before the keepers, at 08d3368 (ps)
     - 62.19, 54.28
     - 87.87, 75.79
     - 45.91, 40.55
   * - div8: power at 4.0 GHz (uW)
     - 12.5
     - 11.9
     - 14.2
   * - pd: pd_retime_margin_4g0_ps
     - 88.80
     - 76.06
     - 96.76

The clockstop bench took 95 to 100 ngspice CPU seconds a corner. The div8 bench passes its rows at the two temperature crossings too (70.66 and 64.14 ps at ss and -40 C, 58.08 and 53.47 ps at ff, 125 C and 0.665 V). ``make clockstop-phases PHASE_JOBS=3`` on e87f491 ran the 40 stops of both levels at the five corners with no CKDIV edge, and CLKOK read at most 9.8e-5 V from 40 ns after the stop, in 65 to 100 CPU seconds a run (``build/clockstop_phases/table.txt``). Against the runs before the keepers, the model bench at ss_hot put the update phase at 118.89 ps with a jump of 0.009 ps and dither_pp_ps = 0.567 ps, the mismatch bench at tt read quarter_phase_sigma 0.791 ps with stopped_input 0, and the loop bench at tt with wire_scale = 1 locked from warm_fine 104, dithered on codes 106 and 107 with a quarter-phase error of 0.077 ps, model_agreement 0% and loop_run_cpu 11.6 minutes. The power bench was not run outside the whole CI run, which also runs every other bench at every corner.

Whole CI run at 89f87ec
-----------------------

``bash .ci/run`` in a fresh clone with an empty HOME, timed by bash, with no other simulation of this project on the 8 cores. It ended SIGNOFF OPEN. The spec check passed 56 of 57 items and missed only random_jitter (0.3532 ps at ss_hot), which is listed in ``signoff/pending``, and the four faults were caught. ``scripts/datasheet.py`` wrote the results tables of ``README.md`` and ``doc/datasheet_tables.rst`` from this run.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time (min)
     - CPU minutes
   * - whole ``.ci/run``
     - 44.4
     - 255.9 (253.6 user, 2.3 system)
   * - spec check
     - 32.7
     - 226.0 over the benches
   * - faults
     - 8.7
     - in the 29.9 left for build, tests, faults and signoff

The loop bench locked at every corner and wire load (quarter-phase error -0.077, -0.155 and -0.013 ps at tt, ss_hot and ff_cold, and -0.120, -0.340 and -0.106 ps with the wire loads doubled, model_agreement 0% at the three corners). Its runs simulated 60.4 to 61.5 ns in 14.0 to 17.4 CPU minutes each. The clockstop bench counted no CKDIV edge at any corner and took 80 to 100 CPU seconds a corner.

The CPU time per simulated nanosecond was higher in this run than in the run before it. The whole CI run at 3e519b1, the same circuits with the loop host presetting on the first rise of CLKOK, took 33.7 minutes and 193.1 CPU minutes and missed model_agreement at ff_cold (see ``doc/design_notes.rst``, Whole-loop bench). Its ff_cold loop simulated 67.4 ns in 13.9 CPU minutes, against 61.4 ns in 17.4 here, and the jitter bench, which no change touched, took 6.1 CPU minutes here against 2.9 in the run at ee61706. The run stays inside the 50 minutes and 300 CPU minutes of the budget and is over the 220 CPU minutes that CI aims at.
