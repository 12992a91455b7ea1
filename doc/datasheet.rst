Cestrel datasheet
=================

Cestrel is a receive-side clock DLL for a die-to-die link. It takes the forwarded clock, 3.0 to 4.0 GHz, and returns a copy delayed by a quarter period (OUT90) together with a matched reference copy (OUT0). It is a pre-layout design on the ASAP7 models at 0.7 V within 5%, from -40 to 125 C. Every figure below comes from ngspice on the netlisted xschem schematics, with junction areas and an estimated wire load of 0.15 fF on every local net, unless a row says otherwise.

Operation
---------

A master line of four segments, behind a replica of the detector clock path, is locked to one period of ck0. A StrongARM phase detector samples the master output on the rising edge of the reference copy of ck0 and retimes its decision on CKDIV. The control logic accumulates the decisions in a bang-bang filter (threshold K, reset value 4) and moves a single code shared by all five segments. The slave segment takes the same code, so OUT90 follows OUT0 by a quarter period.

Each segment is tuned in three steps, after the coarse tuning of an LC synthesizer in "A Frequency Synthesizer for MB-OFDM UWB with Fine Resolution VCO Tuning Scheme" (section II.2, Fig. 3 and Fig. 4) and its conference version "A frequency synthesizer and sub-band generator for MB-OFDM UWB" (section II.2):

- a 3-bit coarse tap select picks one of eight taps of a chain after the loaded stages,
- an eight-unit thermometer bank of NMOS MOS capacitors loads node C of the segment, each unit on when its drive line is at VSS,
- a ninth unit of the same size has its drive line on vfine, set by a 4-bit resistor-string DAC from the off level (VDD) to one step short of the on level, so sixteen DAC steps make one bank step.

Every unit kicks its drive line as node C switches. The master segments switch in pairs half a period apart, so their kicks cancel, and the kick canceller switches a copy of the slave's loaded node in antiphase to take back the slave's own kick on FINE and the bank lines.

The ripple that the fine units see is read on FINE at every node-C crossing of the five segments, at every DAC code from 1 to 15 (dac bench, schematic). Before the canceller it spread over 1.07 of the smallest DAC step at tt (commit 2bca4d4). Read at every code, the canceller alone left 0.43, 0.28 and 0.63 of a step at tt, ss_hot and ff_cold (codes 11, 13 and 9), because antiphase master segments cross 5 to 7 ps apart and each pair leaves a dip on FINE. FINE is now tied to vfine through a 48-fin switch, with a 26n/16p fine-line driver in the code buffer to keep the bank exchange and a 50 fF decoupling capacitor to keep the settling, and the worst code reads 0.142, 0.093 and 0.234 of a step (dac bench at b71bdb6), inside the quarter step of row dac_ripple. The slave's unit meets FINE within 2.8 mV of the level at the master crossings at the tt lock code, about 0.02 ps of delay (estimate), which the whole-loop figure of row 2 already contains.

The loop tracks with one fine code a coarse setting, f = 16 b + d, where b counts the bank units on and d is the DAC code. A bank boundary is crossed in five steps, one CKDIV cycle each, so no edge moves by more than one fine step. The code buffer retimes the bank lines and the two rail states of the fine line on its own CKDIV branch, so a bank unit and the fine line exchange on one edge whatever the skew of the routed logic. The DAC code is Gray coded, so every fine move changes one select bit.

Lock is declared when the code has stayed within three adjacent levels over the last N moves (reset value 8) with at least one reversal. Loss of lock is declared after eight moves in one direction once LOCK has risen, when f reaches either end, or when the clock detector finds CKDIV stopped. The registers are listed in ``doc/registers.rst``.

When the forwarded clock stops, ck0 rests at either level and the divider stops with it. Every node of the divider's three TSPC stages is held by a keeper in the phase where it would otherwise float, so no stage clock drifts toward mid-rail and CKDIV stays still while the input is stopped (simulated for 220 ns after each stop). The clock detector then clears LOCK within its time-out, and a new search starts when CKDIV returns. The clockstop bench stops ck0 high and low from 4.0 GHz and counts CKDIV edges for 220 ns after the stop (rows clockstop_edges_high and clockstop_edges_low), with CLKOK held low from 40 ns after the stop (rows clockstop_clkok_high and clockstop_clkok_low). The figures of the whole CI run are in ``doc/datasheet_tables.rst``. Stops over eight consecutive input cycles at the three corners and the two temperature crossings gave no CKDIV edge (``make clockstop-phases`` at e87f491, schematic, ``doc/runs.rst``).

Search and start-up
-------------------

ENABLE resets to 1, so the logic searches for the lock point by itself once RST_N is released and the clock detector reports a running clock. No register write is needed for a lock from reset. The search starts from the lowest code, because the detector sign is only right for T/2 < D < 3T/2 and the lowest code is below T at every corner and frequency. It writes its codes straight to the line.

Each search step applies one code and takes the majority of four detector decisions: one CKDIV cycle to apply the code, three cycles of loop latency, then four samples, 8 cycles a step. A tie of two against two reads as "less". The steps are:

- Coarse scan. The lowest code (coarse 0, f = 0) is read, then f = 143 of each coarse setting from 0 upward. A "more" arms the scan, and the first setting whose top reads "less" after that holds the lock point. A "less" before the first "more" is a wrong-sign reading below T/2 and is ignored.
- Fine search. A binary search of f over 0 to 143 in that setting ends at the lowest f that reads "less", in at most 8 steps.
- Room step. When the result is above 107 and a setting above exists, the next setting is read at f = 0. If it reads "more", it is searched as well, and the setting whose result leaves more room to both ends of f is kept.

Tracking then starts from the result, and LOCK rises after N moves. A full search takes at most 25 steps (200 CKDIV cycles), because a room step needs a setting above the chosen one. A checked warm start that is rejected takes at most one step more. The table gives two runs of ``tb_ctrl`` (``sh tests/rtl/run.sh`` at commit a925005, RTL with an ideal detector, no noise, lock point between codes, K = 4, N = 8). Cycles are counted from the release of RST_N, and the times are the same counts at a CKDIV period of 8 T. They include the five CKDIV edges that the reset and clock-flag synchronisers take before the search starts.

.. list-table::
   :header-rows: 1

   * - Case
     - Search steps
     - CKDIV cycles to LOCK
     - At 3.0 GHz
     - At 4.0 GHz
   * - Lock point inside coarse 2
     - 11
     - 144
     - 384 ns
     - 288 ns
   * - Scan to coarse 6, room step into coarse 7
     - 25
     - 256
     - 683 ns
     - 512 ns

Calibration fails when the scan reaches coarse 7 without choosing a setting, when the chosen setting reads "less" at f = 0, or when the result lies within one code of either end of f in coarse 0 or coarse 7. From such a result the first move would meet the range end and restart the search, and no other setting holds the lock point, so the search would repeat without end. CAL_FAIL is then high, LOCK stays low and the line is parked at the lowest code. A detector stuck at either level ends this way after the 9 reads of the scan.

A checked warm start (CTRL.WARM) runs the coarse scan first. It keeps the written codes when their coarse setting is the one the scan chooses, or the setting above it when that setting reads "more" at f = 0, so codes saved after a room step are kept too. Otherwise the search goes on from the scan's choice. A stale coarse code that lies in the band above 3T/2, which tracking would carry to 2T, is rejected this way. A trusted warm start (CTRL.TRUSTED) skips the scan, takes over at once even from a running search, and is meant only for codes saved at the same frequency.

A new search starts on a write of CTRL.RESTART, when ENABLE is set again, at once after a loss of lock (f reaching either end, or eight moves in one direction in lock), and when the clock detector reports the clock back after a stop. Moves made before LOCK rises do not count toward the eight, so a long walk from a stale warm start is acquisition and not a loss.

Model
-----

The real-number model in ``model/`` holds one SystemVerilog module for each analog block and closes them around the unchanged control logic (``cestrel_ctrl``) in Icarus. Time is kept in ps as a real number with a 1 fs resolution. Every clock edge is an event with a real time stamp, and each block schedules its output edges from its input edges, so a period change, a stopped clock or a drift acts edge by edge as it does on transistors. The top is ``cestrel_model``, and ``model/cestrel_model.f`` lists its files in compile order.

.. list-table::
   :header-rows: 1

   * - Block
     - Module
     - Model
   * - Input buffer
     - cestrel_model_inbuf
     - ck0 rises inbuf_ps after the CKP rising edge and stays high for 2 duty times the CKP high time.
   * - Fanout, replica, output buffer
     - cestrel_model_fanout, cestrel_model_pdreplica, cestrel_model_outbuf
     - fixed delays fanout_ps, replica_ps and outbuf_ps on both edges
   * - Segment
     - cestrel_model_segment
     - D_seg = (tap_ps[c] + fine_ps[f]) (1 + drift), taken when an edge enters the segment, with f = 16 b + FINE interpolated between codes. The first rising edge after a bank exchange takes jump_ps more.
   * - Code buffer
     - cestrel_model_codebuf
     - select lines follow the logic, and the bank lines and the two rail states of the fine line are retimed on the falling CKDIV edge
   * - DAC and fine line
     - cestrel_model_dac
     - vfine(t) = d + (v0 - d) exp(-(t - t0) / dac_tau_ps) from each code change at t0. FINE is 16 steps on the on rail, 0 on the off rail and vfine otherwise, and a rail wins while both are connected.
   * - Phase detector
     - cestrel_model_pd
     - the level of ckd at t_ref + (replica_ps + pd_offset_ps) (1 + drift) + sigma_ps n, with n a seeded Gaussian number drawn for every decision. The decision is random when a ckd transition lies within pd_window_ps / 2 of that instant. It is ready pd_resolve_ps after t_ref, passes a latch that is open while the reference branch is low, and is retimed on the falling CKDIV edge.
   * - Divider
     - cestrel_model_div8
     - CKDIV toggles on every fourth rising edge of its branch, with no delay of its own
   * - Clock detector
     - cestrel_model_clkdet
     - CLKOK falls clkdet_timeout_ns after the last CKDIV edge and rises at the next one

In steady state the detector rule reduces to x = mod(D_master - replica_ps - pd_offset_ps, T) with D_master = replica_ps + 4 D_seg. The decision is "more" (LATE high) when x lies between (1 - duty) T and T, and "less" otherwise. The master therefore settles where 4 D_seg = T + pd_offset_ps, and the wrong-sign bands below T/2 and above 3T/2 are part of the model, which the start-up and warm-start cases need. Drift is a fraction that the testbench sets or ramps, and every delay is multiplied by 1 + drift.

Parameters
~~~~~~~~~~

The model reads its parameters from the file named by the plusarg ``+cestrel_params``, one entry a line as ``name value`` or ``name index value``, with ``#`` starting a comment. Every entry must appear exactly once. A missing, repeated, unknown or unreadable entry, an index out of range and a value out of range stop the model with $fatal, so no default is ever taken. The noise seed comes from ``+cestrel_seed`` and is required as well.

.. list-table::
   :header-rows: 1

   * - Entry
     - Meaning
   * - tap_ps C
     - segment delay at coarse setting C (0 to 7) with f = 0
   * - fine_ps F
     - delay that fine code F (0 to 143) adds to a segment at any coarse setting, 0 at F = 0
   * - jump_ps
     - largest extra delay of one segment on an edge during a bank exchange, beyond the fine step
   * - replica_ps, fanout_ps, outbuf_ps, inbuf_ps
     - buffer delays
   * - duty
     - ck0 duty cycle as a fraction
   * - pd_offset_ps
     - detector aperture less the replica delay, as the pd bench measures it
   * - pd_window_ps
     - width of the metastability window
   * - pd_resolve_ps
     - StrongARM and latch resolve time
   * - dac_tau_ps
     - vfine settling time constant
   * - clkdet_timeout_ns
     - time without CKDIV after which CLKOK falls
   * - sigma_ps
     - rms timing error of every detector decision, pd_sigma_ps of the jitter bench rounded up

``tests/cases/model_tt.params``, ``model_ss_hot.params`` and ``model_ff_cold.params`` are the sets that the model bench measured at the three corners, and the first line of each names its run. ``range_end_top.params`` and ``range_end_bottom.params``, written by ``tests/cases/range_end_params.py``, are the ff_cold and ss_hot sets with every tap scaled by one factor, so that the lock point lies on f = 142 of coarse 7 at 3.0 GHz and half way between f = 0 and 1 of coarse 0 at 4.0 GHz. The second has 0.1 ps of detector noise, because at 0.3 ps the first read of the scan, 0.32 ps of master delay below the lock point, reads "less" in about one search in ten (2 of 20 seeds), and the scan then arms only in the band above 3T/2. Each file's comment lines give the arithmetic. ``model_slow_budget.params`` is the slow line of design review R5, written by ``tests/cases/slow_budget_params.py``. It has the lowest code of ss_hot from the whole sign-off run in ``doc/datasheet_tables.rst``, the coarse step of the delay budget (18 ps) and a bank of 1.3 coarse steps, so coarse 3 spans two periods at 4.0 GHz. Its detector, DAC and clock detector entries are the recorded ss_hot figures, its buffer delays and metastability window are estimates, and its jump_ps is one fine step from the crossing budget.

A trusted warm start at 4.0 GHz locks at coarse 1, f = 106 to 107 at tt, at 0, 74 to 75 at ss_hot and at 2, 128 at ff_cold (``sh tests/model/run.sh`` at commit 959cceb, model). The transistor loop locked at 1, 106 to 107, at 0, 74 to 75 and at 2, 127 to 128 in the first whole sign-off run, with the line drivers as first drawn.

Assertions
~~~~~~~~~~

A failed assertion prints ``MODEL ASSERTION`` with its time and is counted in the ``violations`` output, which every testbench checks. The model asserts that:

- the input period lies within 240 to 400 ps between CKP rising edges closer together than the clock detector time-out,
- the clock detector flags every CKDIV gap over 40 ns,
- the coarse select is one-hot, the bank lines are a thermometer code, the fine line is on exactly one source and f stays within 0 to 143,
- a detector sample taken one rising CKDIV edge or more after a one-code DAC step, or three after a larger step, sees FINE within a quarter step of its final level. A step is counted from the DAC code change, or from the moment a rail hands the fine line to vfine, because a code loaded while the line is on a rail reaches the line only then,
- no output of the logic is unknown once reset has been asserted (checked at every CKDIV edge),
- no block schedules an output edge before its previous one.

Using the model
~~~~~~~~~~~~~~~

The top carries the register port, LOCK, CAL_FAIL, CKDIV, OUT0 and OUT90, the line code as the logic drives it, and real outputs with the input period, the drift, the latest OUT0 and OUT90 rising edges and OUT90 - OUT0 of each ck0 edge. Tasks of the top start, stop and retime the input clock, set or ramp the drift and hold the detector at either level. ``tests/model/tb_model_smoke.sv`` is the smallest testbench, and it is compiled as::

    iverilog -g2012 -Wno-timescale -o build/model/tb.vvp -f model/cestrel_model.f rtl/*.sv tests/model/tb_model_smoke.sv
    vvp -n build/model/tb.vvp +cestrel_params=tests/cases/model_tt.params +cestrel_seed=1

Logic bench
~~~~~~~~~~~

The logic bench (``benches/logic.py``, bench ``logic``) runs ``tests/logic/tb_logic.sv``, the RTL closed around the model, once for each case with a committed parameter set and a fixed seed. It measures nothing on transistors. Every case checks what the case is about and, where the loop should lock, that LOCK rises within 2 us, the code lies within 1.5 codes of the lock point of its setting, the mean OUT90 - OUT0 lies within 1 ps of T/4, LOCK holds with the code on at most three levels, CAL_FAIL stays low and no model assertion failed. A monitor fails any case in which LOCK is high while the master sits above 3T/2. Each bad parameter file in ``tests/cases/bad`` must stop the model, and the reset test ``tests/rtl/tb_reset.sv`` counts unknown outputs. The bench prints failures, cases and reset_unknown_outputs.

The table gives the cases and the run ``signoff sim signoff/cestrel.toml logic`` on the tree of 9f91cb6 with the parameter sets measured there (model, 0.73 CPU minutes), which printed failures = 0, cases = 33 and reset_unknown_outputs = 0. The earlier sets, with the 0.3 ps detector noise placeholder, gave the same verdicts at a925005. Lock times are counted from the release of RST_N, from the register write or from the event named. The nine bad parameter files were all rejected. With the earlier sets every case also passed with seeds 101, 202 and 303 outside the bench, on the same compiled testbench (72 runs), which was not repeated with the present sets. At commit 959cceb the cases of that time had also passed on the first, provisional sets and on the measured tt set alone.

.. list-table::
   :header-rows: 1

   * - Case
     - Set
     - What it holds
     - Result
   * - lock_3g0_slow, lock_4g0_slow
     - ss_hot
     - lock from reset at 3.0 and 4.0 GHz
     - 705 ns at (2, 32), 329 ns at (0, 76)
   * - lock_3g0_fast, lock_4g0_fast
     - ff_cold
     - lock from reset at 3.0 and 4.0 GHz, the second after a room step
     - 679 ns at (6, 67), 549 ns at (3, 79)
   * - lock_4g0_typical
     - tt
     - lock from reset at 4.0 GHz
     - 321 ns at (1, 107)
   * - ff_cold_3g0_lowest_less
     - ff_cold
     - the lowest code reads "less" for 16 CKDIV cycles under reset at 3.0 GHz, then lock from reset (design review T1)
     - 663 ns at (6, 66)
   * - cal_fail_slow_input
     - ff_cold
     - 2.5 GHz with every delay 10% short, so the line never reaches T. CAL_FAIL, LOCK low, line parked at the lowest code
     - CAL_FAIL after 254 ns
   * - cal_fail_stuck_low, cal_fail_stuck_high
     - tt
     - detector held at either level, with the same checks
     - CAL_FAIL after 159 ns each
   * - cal_fail_top_3g0
     - range_end_top
     - lock point on f = 142 of coarse 7 at 3.0 GHz. CAL_FAIL within one search (224 CKDIV cycles), LOCK never rises, and the line stays parked at the lowest code for 200 cycles (design review U3)
     - CAL_FAIL after 361 ns
   * - cal_fail_bottom_4g0
     - range_end_bottom
     - lock point half way between f = 0 and 1 of coarse 0 at 4.0 GHz, with the same checks (U3)
     - CAL_FAIL after 175 ns
   * - warm_coarse3_4g0_slow
     - slow_budget
     - checked warm start at coarse 3, f = 100 at 4.0 GHz, which lies in the band above 3T/2. LOCK falls at the write, never rises at 2T, and rises again at T (design review R5)
     - 369 ns at (0, 70)
   * - warm_own_codes_fast
     - ff_cold
     - warm start after a reset with the codes that the search found after a room step. Only scan codes and codes within 4 of the written ones are seen, and lock stays in the written setting (T4)
     - 300 ns at (3, 78)
   * - warm_eight_off
     - tt
     - warm start 8 codes below the lock point. The written codes reach the line, LOCK falls at the write and rises again, and no loss of lock is raised on the way (T4)
     - 276 ns at (2, 40)
   * - clock_stop_restart
     - tt
     - clock stopped for 50 ns after lock at 4.0 GHz. LOCK falls within the time-out without a CKDIV edge, the sticky loss bit is set, and the loop locks again at 3.0 GHz (R6, T5)
     - 697 ns after the restart at (4, 45)
   * - boundary_drift
     - tt
     - trusted start with the lock point on the boundary between f = 111 and 112, then drift that moves it 3 codes up, 6 down and back over 8 us. LOCK held and the code within 2 of the lock point at every cycle (R3)
     - held throughout
   * - drift_past_top, drift_past_bottom
     - tt
     - lock point at f = 135 or 8, then drift that moves it 14 codes past the end. Loss of lock, a new search and lock in another setting within 2 us of the loss (S2)
     - 459 ns at (2, 76) and 515 ns at (2, 68)
   * - room_step
     - tt
     - lock point at f = 125 of coarse 1. Lock in coarse 2 (T6)
     - 498 ns at (2, 58)
   * - register_writes
     - tt
     - writes of K, LOCK_COUNT, COARSE_SET and FINE_SET and reads of IDENT and STATUS during the search. Lock, and every register reads back
     - 525 ns at (1, 107)
   * - noise_on_code
     - tt, ss_hot, ff_cold
     - lock point exactly on a code with the set's detector noise (sigma_ps 0.37, 0.55 and 0.27 ps), held for 1000 CKDIV cycles (S3)
     - 673 ns at (2, 60), 450 ns at (1, 61), 542 ns at (4, 61)
   * - restart_on_crossing
     - ss_hot
     - lock point half way between f = 79 and 80 of coarse 1, at the input period that puts it there (about 3.3 GHz). RESTART is taken one edge after a move from 80 to 79, so the search's first load sets the DAC to 0 while the fine line is on the on rail. No model assertion fires, and the loop locks again (U5)
     - 490 ns after the write at (1, 80)

The logic fault ``tests/faults/warm_start_no_scan.patch`` makes a checked warm start load its codes and track at once, as a trusted warm start does. On a copy of the tree at commit a925005 with the patch applied, ``python3 benches/logic.py`` printed failures = 3, all in warm_coarse3_4g0_slow, where the logic locked with the master at 500.8 ps and OUT90 - OUT0 at 125.2 ps.

Bank crossing
-------------

An upward bank crossing from f = 16 b + 15 takes five CKDIV cycles:

1. The fine line is tied to the on rail while vfine, one step short of it, is still connected. This is the fine step.
2. vfine is released.
3. The DAC is set to code 0 while it is disconnected.
4. Bank unit b goes on and the fine line goes to the off rail on the same falling CKDIV edge.
5. vfine, now at the off level, is connected again, and the rail is released half a cycle later.

A downward crossing runs the same steps the other way. Its fine step comes last, when the on rail is released and vfine at code 15 takes the line over.

The line bench runs this sequence on one segment at tap 0 between f = 63 and 64, up and back down, and the DAC move from 7 to 8 and back. The logic states come from the RTL of the tracking logic. The segment is clocked at 4.0 GHz while the loaded nodes of the other four segments switch at their lock phases on the same lines, and the bank inputs of the code buffer lead FON and FOFF by 30 ps in the upward crossing and trail them in the downward one. Each exchange is also run alone with the line transitions placed 35, 25 and 15 ps ahead of the segment's falling node C, and one offset further at a time (to 45 or 5 ps) while the largest jump lies at an end of those run. The figure is the largest change of delay from one clock edge to the next, over the local fine step at that code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole crossing, lines centred on node C (fine steps)
     - Exchange at its worst phase (ps)
     - Exchange at its worst phase (fine steps)
     - DAC 7 to 8 (fine steps)
   * - tt
     - 1.09
     - 0.07
     - 0.41
     - 0.43
   * - ss_hot
     - 1.18
     - 0.19
     - 1.09
     - 0.37
   * - ff_cold
     - 1.18
     - 0.11
     - 0.61
     - 0.59

The line drivers of the code buffer fall faster than they rise (20-fin NMOS, 12-fin PMOS), so in both exchanges the line that turns a unit on leads by about a threshold and the two units' charge on C cancels. Every exchange alone then moves an edge by at most 1.09 fine steps, and the whole crossing centred on node C by at most 1.18, which meets row crossing_jump (2 fine steps) at the three corners. With the earlier 6n/10p drivers an exchange about 25 ps ahead of a falling node C moved one edge by 4 to 7 fine steps. The falling line's lead also shows at the 50% points, where exchange_skew reads 3.6 to 4.9 ps against its 5 ps row, and 5.03 ps at the ss, -40 C crossing outside CI (codebuf bench, schematic, commit 14b954a, ``doc/runs.rst``), which is listed in ``signoff/pending``. The cause is in ``doc/design_notes.rst`` and the runs in ``doc/runs.rst``. Figures are from the schematic netlists, printed by the line bench in the whole CI run at commit 25e585a (``doc/runs.rst``, Whole CI run).

Line in context
---------------

The sweep holds the other four segments still, with their units on the lines and their nodes at VDD. The line bench therefore also reads the fine characteristic on the analog top, where the master's segments switch a quarter period apart and the slave switches with segment 1, and where their kicks reach the select, bank and fine lines through the code buffer, the DAC and the wire loads of the top. The deck is the body of ``spice/cestrel_top.sp`` less the bias, input buffer, divider and clock detector, which have no operating point, so a block that the top adds on the shared lines is read without an edit to the bench. ck0 comes from a 4.0 GHz source behind 50 ohm, CKDIV is held high and the code buffer's flops start in the code's state, with its fine-line driver on FINE. Each code runs from its own operating point, and the slave and segment 1 are timed on their second rising edge, after one period of switching.

A code costs about 8 CPU seconds there (11 at ff_cold, where the step is 0.75 ps), against about 1.3 to 1.6 in the sweep, so the bench reads the bank of the corner's lock code at 4.0 GHz and the bank beside it nearer that code: 32 codes, every DAC step of both banks and the crossing between them. The lock codes are those of the loop runs (tt 1/105, ss_hot 0/73, ff_cold 3/77, and 1/64, 0/19 and 2/100 with wire loads doubled), and ``--lock TAP/F`` sets another. The codes read in context are also swept statically.

lsb_max_ps and nonmonotonic_steps are the worse of the sweep and the context. The bench also prints each on its own (lsb_max_static_ps, nonmonotonic_static_steps, lsb_max_context_ps and nonmonotonic_context_steps), and context_shift_ps, the difference of one code's delay in context from the sweep that is largest in size.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes in context
     - lsb_max_static_ps
     - lsb_max_context_ps (slave, segment 1)
     - Falls in context
     - Shift from the sweep, slave (ps)
     - Shift from the sweep, segment 1 (ps)
   * - tt
     - 1/96 to 1/127
     - 0.1697
     - 0.1677, 0.1660
     - 0
     - -0.142 to -0.097
     - -0.085 to -0.038
   * - ss_hot
     - 0/64 to 0/95
     - 0.1715
     - 0.1614, 0.1636
     - 0
     - -0.049 to -0.004
     - +0.113 to +0.163
   * - ff_cold
     - 3/64 to 3/95
     - 0.1784
     - 0.1761, 0.1746
     - 0
     - -0.146 to -0.096
     - -0.049 to -0.018

The other segments' kicks on FINE and on the select and bank lines move single steps by at most 0.025 ps against the sweep, and no step falls, so rows segment_lsb and monotonic are still set by the sweep. The delay of a whole setting moves by up to 0.16 ps, about one fine step. At tt a code read on its second edge still sits about 0.03 ps above its settled delay, and its step within 0.006 ps of the settled step (``doc/runs.rst``, Line bench in context). Figures are from the schematic netlists, printed by the line bench under ``signoff sim`` at commit d686116 (tt, ss_hot) and d342e32 (ff_cold), ``doc/runs.rst``.

Power
-----

Row power is measured by the power bench (``benches/power.py``) at tt and 4.0 GHz. The analog blocks run on transistors at the lock code that the bench finds with the loop bench's own search code, with CKP and CKN behind 50 ohm, 20 fF on OUT0 and OUT90, and the code lines held at that code. Every instance of the analog top has its own supply, so each block's current is read on its own, averaged over two whole CKDIV cycles once NBIAS has settled. CKDIV, LATE and CLKOK carry the logic's input pins and their extracted nets.

The routed logic runs in a separate deck on the kit's cell transistor netlists, each net carrying the capacitance that the flow extracted, with its own supply. Its inputs follow a run of the RTL around the model at tt from reset into lock (seed 1), and the routed netlist run the same way in Icarus gives the same LATE, code and LOCK up to the window and every flop's state at its start. The window is four CKDIV cycles (8 ns at 500 MHz), the first one at least 32 cycles into lock that holds exactly one filter move with LATE at both levels. In lock the run moves once every 11 cycles on average, so a window with one move in four cycles reads on the high side, and the row takes it as it stands. The bench also prints logic_lock_mw, which weights the move's extra energy by the measured move rate. Tap and decap cells, which the netlist leaves out, are counted from the routed database by their leakage.

The transient holds the cells with a pin on a net that changes in the window and the loads of any quiet output of a gate with two or more changing inputs, which could glitch: 739 of the 2413 cells, all 228 flops among them, with 11,164 devices. The nets that it reads from the rest are tied to the rail of their level. The rest of the logic holds its state over the window and adds its leakage, which the bench finds on transistors, cell by cell, at each cell's input levels (220 states of 1674 cells), checking every output against the netlist run. On the same window the whole logic in one transient gave cycle energies within 0.8% of the split's and a mean power 0.2% higher (``doc/runs.rst``, Power bench on the switching part).

The tables under Power by block (``doc/datasheet_tables.rst``, written by ``scripts/datasheet.py``) give the power bench of the last whole CI run by the groups of the plan's power table, and its other figures. The figures below are those of the whole CI run at commit a84353d (schematic netlists and the kit's cell netlists, 11.0 CPU minutes, of which the logic's transient took 5.9): 1.158 mW in all, of which the control logic 0.167 mW (14.4%). The whole CI run at 0f8e203, with the whole logic in one transient, gave 1.159 mW in 24.1 CPU minutes. The search put the lock point at coarse 1, f = 107.

The analog blocks draw 0.991 mW, against the 0.97 mW that the review estimated at a static lock code. The plan's figures were budgets with margin, and every group comes in under them. The fanout buffers and the kick canceller came after the plan and have no row of their own there. The logic draws 0.167 mW over the window (0.148 mW weighted by the move rate), about 334 fJ per CKDIV cycle. The part of the logic that holds still leaks 0.13 uW and the tap and decap cells 0.015 uW.

The kit's Liberty gives 0.305 mW for the same netlist, extracted capacitance and activity (OpenROAD report_power with the window's VCD), which is printed beside the transistor figure as a cross-check only. Most of the difference is internal power. A clocked DFFASRHQNx1 with D held reads 0.51 uW in the Liberty against 0.26 uW on its transistor netlist at the same load and slew, and for INVx1 the internal part reads 0.108 against 0.062 uW while the switching part agrees exactly, so report_power appears to count each internal power table once for VDD and once for VSS. The Liberty tables also come from extracted cell views with in-cell parasitics, which the transistor netlists lack, and the zero-delay activity has no glitches.

Control logic flow
------------------

The control logic goes through the stock OpenROAD flow on ASAP7 (``flow/flow.sh``), synthesised at the slow corner and repaired at both the slow and the fast corner. CKDIV is constrained at 2 ns, the highest input frequency over 8, with a 5% derate. LATE is launched by the detector's retiming flop on the falling CKDIV edge and is taken 100 ps after it. The bank lines and the fine line's rail states must reach the code buffer's falling-edge flops 50 ps ahead of that edge. FVF and D[3:0], which drive the DAC directly, and the tap selects must settle within 1 ns of the rising edge, ahead of the falling edge on which the code buffer releases a rail, so that a bank crossing keeps its make-before-break order. The register port keeps half a cycle on each side. rst_n and clk_ok reach only the reset synchronisers' asynchronous clears.

The flow bench (``benches/flow.py``) times the routed design with one corner loaded at a time, using the kit's slow and fast Liberty and the extracted parasitics. In the whole CI run at commit a84353d, as at 0f8e203, the logic held 2413 cells, 228 of them flops, on a die of 27.7 by 27.7 um, routed with no violation. The worst slacks were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - +0.151
     - +0.052
   * - fast
     - +0.478
     - +0.022

The worst setup path runs from LATE through the search's fine-code update. The flow itself takes about 9 CPU minutes on one thread, most of it in detailed routing, and its result does not depend on the thread count.

The same bench runs the reset test and the lock from reset at 4.0 GHz (case lock_4g0_typical on the tt set) on the flow's final netlist with the kit's cell models in Icarus, and fails on any output that is unknown at a CKDIV edge. The models carry no delays, so the bench also checks that every flop sits at the same depth of the clock tree. Both cases passed, and the netlist locked at 321 ns at coarse 1, f = 107, as the RTL does.

.. image:: plots/routed_logic.png
   :width: 50%

The plot (``make flow-plot``) shows M2 in blue, M3 in red, M4 in green, M5 in orange, M6 in purple and the cell outlines in grey.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Contents
   * - Input buffer
     - cestrel_inbuf
     - CML pair with resistive loads, AC coupled onto an inverter biased by a replica of itself, tapered to ck0
   * - Bias
     - cestrel_bias
     - replica of one side of the CML stage at 1/14 of its current, held at a fixed fraction of VDD by a servo amplifier that drives the tail's gate
   * - Fanout buffer
     - cestrel_fanout
     - copy of the segment output stage, six instances
   * - Segment
     - cestrel_segment
     - input inverter, two stages to node C with nine MOS-capacitor units, 8-tap chain, transmission-gate tap select, output stage
   * - Kick canceller
     - cestrel_kickcancel
     - two inverters behind its own fanout buffer into node D, which swings against the slave's node C and carries a tap-inverter gate, eight bank units and a fine unit
   * - Detector replica
     - cestrel_pdreplica
     - copy of the fanout buffer, sized against the detector aperture
   * - Phase detector
     - cestrel_pd
     - segment-input buffers, StrongARM with the complement of the data as reference, SR latch, half-cycle latch, retiming flop on the falling CKDIV edge
   * - Divider
     - cestrel_div8
     - three TSPC divide-by-2 stages with keepers on every node, and an output buffer
   * - Clock detector
     - cestrel_clkdet
     - CKDIV-pumped RC node and a threshold inverter
   * - Code buffer
     - cestrel_codebuf
     - falling-edge TSPC retiming flops, matched bank and fine-line drivers, select buffers
   * - DAC
     - cestrel_dac
     - 16-resistor string evened at ss_hot, Gray-decoded transmission-gate tree, decoupling, vfine switch
   * - Output buffer
     - cestrel_outbuf
     - segment input, then one 28/24-fin inverter into 20 fF

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - loop
     - A static lock-point search on the analog top with the code held, which follows the search of the logic (coarse scan up from the lowest code, lowest f that reads "less", and the room rule above f = 107). One segment swept in the slave's place predicts the decision at every code, offset onto the nearest code read on the analog top, and only codes predicted within 5 ps of the detector threshold are read, always including the two codes on either side of the lock point. The whole loop then runs on transistors (see Loop runs below), with the logic in Icarus through d_cosim, K = 4, lock count 2, input at 400 mVppd behind 50 ohm a side, OUT0 and OUT90 loaded with 20 fF, from preset codes three fine steps below the searched code, until LOCK has been high for 2 CKDIV cycles. The quarter-phase error is the mean of the two dither codes' own errors, each taken from OUT0 edges at least four edges after a code change, from the code held as LOCK rose to the end of the run. The static search and the running loop can disagree by a code, so the table of loop runs gives the start code (warm_fine) next to the codes the loop dithered on (code_min, code_max). Between the search and the loop run, ``scripts/modelfit.py`` measures the fine steps, the detector offset and the delays around the searched code, and predicts the lock code and the quarter-phase error, which the bench sets beside those of the loop run. The real-number model, with the fitted timing parameters, segment delay and fine steps and with a noiseless detector, is run in the loop's coarse setting from the same code as the transistor loop, so both answer the same phase step in time and a model whose step or lock point differs makes another number of moves. The CKDIV cycles from the load to its first move, second move and first reversal, and from a move to the first detector decision that the logic takes the other way, are compared with those of the transistor loop (model_error_pct, the largest relative difference of the four). Every step runs one simulator at a time.
   * - line
     - One segment driven by a fanout buffer and loaded by a segment input, with the other four segments' units on every line and every line driven by cestrel_codebuf. Full fine sweeps at the lowest and highest tap and the ends of every tap, each code a run from its own operating point with the fine line on vfine (the on rail at f = 144) and the code buffer's flops started in the code's state, then the same at two banks of the lock setting on the analog top with every segment switching (Line in context above), and the bank crossing and DAC move described above.
   * - pd
     - Detector aperture from fanout outputs with real loads, replica delay, resolve time and retiming margin at 3.0 and 4.0 GHz.
   * - model
     - The model's parameters measured on transistors (see Model fit), then the real-number model with the RTL in Icarus: lock from reset at 3.0 and 4.0 GHz, dither in lock under a drift across a bank boundary, drift covered after lock and relock after a drift past either end of f.
   * - dac
     - The DAC into the fine units of five drawn segments and the kick canceller, with the code buffer's released line drivers and the wires on FINE. Settling is read with every segment idle. For the ripple each master segment sits behind its own fanout buffer and detector replica at its lock phase at 4.0 GHz, and the slave and the canceller behind their own fanout buffers, and FINE is sampled wherever a node C crosses half the supply, at DAC codes 6, 10 and 15.
   * - codebuf, clkdet, div8, inbuf, bias, outbuf
     - One block with its real load each, as named in the rows below.
   * - clockstop
     - The divider and the clock detector behind a ck0 fanout buffer, with the CKDIV loads of the div8 bench, from 4.0 GHz until ck0 stops high and, in a second run, low after 25 input cycles. It counts CKDIV edges from 1 ns after the stop to 220 ns after it and takes the highest CLKOK from 40 ns after the stop.
   * - mismatch
     - The quarter-phase error of 40 fixed seeds of threshold mismatch on the master with its replica, the slave, the fanout buffers, the detector and the output buffers, each at its own lock point (see Mismatch below).
   * - jitter
     - Added random jitter on OUT90 from device noise at the edge bias points and kick sensitivities, an estimate (see Random jitter below).
   * - logic
     - The control logic RTL closed around the real-number model in Icarus, one run a case with a committed parameter set, the bad parameter files and the reset test (see Logic bench above). It runs once, at no transistor corner.

The loop was first closed on the design-aid stand-ins in ``spice/behavioural`` and each block was then swapped for its transistors, one group at a time, with the loop locked after each swap. Those stand-ins are never part of a signed-off run.

Loop runs
---------

The loop run holds every analog block of the top on transistors, and the control logic is the RTL in Icarus inside the ngspice process. The whole loop has no operating point, so the run starts from zero with the supply ramping over 0.5 ns. It starts from preset codes. Once RST_N is released and CLKOK is high at a falling CKDIV edge without having fallen since the edge before, the loop host sets the logic's reset and clock-flag synchronisers through, puts the start codes and a lock count of 2 in their registers and leaves a trusted start pending, so the start loads on the next CKDIV edge. The reset path, the register writes and the held start that this preset stands in for are tested in the logic bench and the unit benches. LOCK rises on the first reversal, 12 CKDIV cycles after the load, and the run stops 3 cycles later, once the decisions after the reversal have turned.

The bench reads the CPU time (user and system) of the loop run from the finished ngspice process and prints it as loop_run_cpu, beside bench_cpu_minutes for the whole bench. The project rows loop_run_cpu and loop_run_cpu_wire2x hold it to 30 minutes at every corner and wire load, and loop_run_cpu_aim and loop_run_cpu_aim_wire2x to 25 minutes. The figures of every run are in the table of loop bench runs (``doc/datasheet_tables.rst``).

Mismatch
--------

Row quarter_phase_sigma is measured by the mismatch bench (``benches/mismatch.py``) at each corner. Every transistor of the master line with its replica, the slave segment, the six fanout buffers, the kick canceller, the phase detector and both output buffers gets its own threshold offset, drawn from a Gaussian of 15 mV / sqrt(nfin) sigma and written as the BSIM-CMG instance parameter DELVTRAND. The code buffer and the DAC keep nominal devices. The 40 seeds are fixed and named seed01 to seed40 (NumPy default generator seeded 4001 to 4040), and each one leaves its offsets (``seedNN.delvtrand``), decks and logs in the run folder under its name.

DELVTRAND is in volts and lowers the threshold magnitude of both device types in the kit's BSIM-CMG. On a one-fin device at half the supply, DELVTRAND = 0.01 gives exactly the drain current of the same device with 10 mV more gate drive (7.44 against 6.60 uA for NMOS and 5.67 against 5.03 uA for PMOS at tt). The bench runs this six-device deck before the seeds, fails unless it holds, and writes every offset with its sign turned.

Each seed is taken to its own lock point, as the loop would take it:

- The nominal lock point comes first. The ends of every coarse setting of a one-segment sweep give the first code, as in the loop bench. A periodic context deck of the analog top at that code (code lines through cestrel_codebuf, ck0 from a 4 ps edge behind 50 ohm, every wire load of the top) gives the excess of ckd over the reference edge that samples it, and OUT90 - OUT0. The detector flip, as an excess, is bisected on a deck of the reference branch and the detector. The fine steps of a sweep over 12 codes either side carry the excess to the lowest code that reads "less", with the coarse scan and room rule of the search, and the context run is repeated until it holds that code.
- Each seed then runs two decks. In the lines deck one ck0 edge passes through the top at the nominal code with the seed's offsets, and the seed's change of excess and of OUT90 - OUT0 is taken against the same deck without offsets. The detector deck, with the seed's offsets on the reference fanout and the detector, bisects its flip to 0.22 ps.
- The lock point lies where the seed's excess reaches its flip. Four segments carry every fine step to ckd, so the lock point moves by the change of flip less excess over four fine steps. The quarter-phase error is the mean of the errors at the two codes that the loop would dither on, as in the loop bench.

The lock point is linearised about the nominal code. The bench fails when a seed's dither codes leave the swept span or when a fine step of the span lies outside 0.4 to 2.5 times their mean. In the runs below the seeds moved the lock point by -10 to +4 codes. The lines deck holds the code lines on their rails by sources and starts from an operating point. The nominal figures come from the context deck, which has the code buffer and the periodic state, so these differences enter only through the change that a seed makes. A check run at tt (``--check seed01,seed18,seed37``, commit 3e8c763) also put three seeds through the periodic context deck of the whole top with their offsets. Their excess agreed with the bench's within 0.03 ps and their quarter-phase error at the held code within 0.07 ps, the bench reading 2 to 5% more of the change.

A seed whose lock point lies above f = 107 is kept in the nominal coarse setting. The search of the product would read the setting above at f = 0 and can lock there instead. This happens to 10 of the 40 seeds at tt, and to none in the other runs. A run at tt holding the setting above (``--code 2,38``, commit 5c19ac2) gave 0.721 ps over the 40 seeds there. With those ten seeds taken in the setting above, where the room step puts them, the spread at tt is 0.810 ps (mean -0.303 ps, worst seed37 at -1.829 ps), so the bench's own figure of 0.831 ps is the larger.

.. list-table::
   :header-rows: 1

   * - Run
     - Nominal lock code (coarse, f)
     - qphase_sigma_ps
     - qphase_mean_ps
     - Worst seed
     - qphase_worst_ps
     - bench_cpu_minutes
   * - tt, 3e8c763
     - 1, 106
     - 0.831
     - -0.232
     - seed37
     - -1.829
     - 8.96
   * - ss_hot, 3e8c763
     - 0, 75
     - 1.024
     - -0.272
     - seed28
     - +2.214
     - 9.19
   * - ff_cold, 3e8c763
     - 3, 78
     - 0.600
     - -0.159
     - seed18
     - +1.276
     - 10.03
   * - tt, wire_scale=2.0, 29708fe
     - 1, 66
     - 0.846
     - -0.310
     - seed37
     - -1.954
     - 8.79

Each run is ``signoff sim signoff/cestrel.toml mismatch --corner C --at wire_scale=S``, figures from the schematic netlists. The run with wire loads doubled was made at commit 29708fe, which differs from 3e8c763 only in the rerun of a deck that aborts on its time step, which that run did not need. The nominal lock codes are those of the loop bench's own runs (upper dither code 106, 74, 78 and 65, ``doc/datasheet_tables.rst``) within one code. The specification's 1.5 ps is met in every run, with the widest spread at ss_hot. The lock point's share of the spread, the change of flip less excess over four, has a sigma of 0.24 to 0.47 ps, and the rest comes from the OUT90 path against the OUT0 path at a held code (slave segment, its fanout buffer and output buffer against those of OUT0). The architecture's estimate was 1.0 ps with the detector and buffers, 0.8 ps of it from the slave against a quarter of the master.

The runs above predate the kick canceller and the resized detector. In the whole CI run at cdf564d the bench read 0.804, 1.005 and 0.580 ps at tt, ss_hot and ff_cold, with the worst seed28 at +2.388 ps at ss_hot, and ``make margins`` on the same commit read 0.821, 1.035 and 0.625 ps with the wire loads doubled (``doc/runs.rst``, Whole CI run and Wire load margins at cdf564d). In the whole CI run at 284af6b, with the detector deck's fifth dummy fanout and the junction areas of the stand-in loads, it read 0.792, 0.998 and 0.584 ps, with the same worst seed28 at +2.388 ps.

CPU minutes are those of the whole bench, with two bench runs side by side on a shared machine. About a fifth goes to the nominal lock point (sweeps, context deck and the nominal lines deck, which converges slowly without offsets) and the rest to the seeds.

The same bench parks the input. For the nominal devices and each seed, with offsets on the bias, the input buffer, the divider's fanout and input inverter and the clock detector (the divider's TSPC stages keep nominal devices), CKP and CKN sit at 0.45 V and then at 0.60 V with no clock. Each run starts from the operating point with the clock detector's node at the supply, as after a running clock, and must leave ck0 within a tenth of the supply from a rail and CKDIV still, with CLKOK falling within 40 ns. Then four pushes of current into ACIN, 5 ns each and alternately down and up, move ACIN by six times its rms noise from 1 MHz to 50 GHz (``.noise`` on the nominal devices, the larger common mode). ck0 may change once, from a weak rest state to the strong one, and a second change fails the case. Row stopped_input counts the failing cases, 0 at the three corners with the input buffer's hysteresis resistor (mismatch bench at e58efbd, schematic), and the kick canceller and its fanout carry offsets too.

Model fit
---------

The model bench measures every parameter of the model at its corner and writes the parameter file into its own run folder. The segment delay of the model is the slave's delay in the loop's own context. One segment is swept in the slave's place (fanout buffer in, output buffer out, both ends of every tap), and the whole curve is then shifted to the slave's delay in a periodic deck of the analog top at the code nearest the lock point, with the code lines through cestrel_codebuf and every wire load of the top. The same deck gives the replica, fanout and output buffer delays.

The setting that holds the 4.0 GHz lock point is swept at DAC codes 0, 4, 8, 12 and 15 of every bank, and at every f of the two banks on either side of the boundary that the dither run crosses, 67 of its 144 codes. The other codes follow the mean shape of the sixteen DAC levels in the two full banks, scaled between the nearest measured codes of their own bank. Against a sweep of every f at commit 4a5abf3 the filled codes differ by at most 0.009 ps at tt, 0.008 ps at ss_hot and 0.013 ps at ff_cold, under a tenth of a fine step and about the sweep's own numerical error. Every bank boundary is measured on both sides, so a boundary that steps the delay back is kept as measured.

The detector offset is an effective one. The reference branch alone is shifted to find the skew of ckd at which the decision flips, and the offset is set so that four slave segments reach the period plus the offset exactly where the master flips. After the run with the reference on time, two staircase runs move the reference edge by one skew a cycle, three skews a run, evenly inside the bracket left by the run before, after three warm-up cycles at the first skew. Every cycle read is a sample of its own, paired with the ckd excess of that cycle, and the first skew whose decision differs from the first run's closes the bracket. Two such runs leave the 0.15 ps bracket that four bisection runs of 2.4 ps reach. It therefore carries the master's own difference from four slaves, about -1.3 ps, which ``doc/design_notes.rst`` explains. The input buffer delay and duty cycle come from a CML input at 400 mVppd, the DAC time constant from the worst of four one-code steps into five segments' units, and the clock detector time-out from CKDIV stopping low. The metastable window is the last bracket of the flip search (at least 0.1 ps), and the detector noise is pd_sigma_ps of the jitter bench at the same corner, rounded up (``SIGMA_PS`` in ``scripts/modelfit.py``).

Each run is ``signoff sim signoff/cestrel.toml model --corner CORNER --out build/signoff/jump_CORNER`` at commit c0fdbe7. Every entry other than jump_ps came out as in the runs at commit f5f2b28 to the digits given. The table below is from those runs, with the 0.3 ps placeholder for sigma_ps. The sets committed in ``tests/cases`` were measured again at 9f91cb6, after the input buffer and bias changes, with sigma_ps 0.37, 0.55 and 0.27 ps. Figures in this section come from the model with these parameters, or from the schematic where a row says so.

.. list-table:: Parameters (ps unless stated)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ff_cold

   * - tap_ps 0 to 7
     - 36.45, 46.39, 56.40, 66.41, 76.41, 86.42, 96.43, 106.40
     - 50.87, 64.54, 78.29, 92.03, 105.77, 119.51, 133.25, 146.92
     - 26.79, 34.36, 41.99, 49.63, 57.25, 64.89, 72.53, 80.16
   * - fine_ps 143 (range of f)
     - 21.08
     - 21.24
     - 22.30
   * - jump_ps
     - 0.016
     - 0.456
     - 0.013
   * - replica_ps
     - 7.90
     - 11.05
     - 5.89
   * - fanout_ps
     - 7.18
     - 9.55
     - 5.62
   * - outbuf_ps
     - 20.51
     - 28.11
     - 15.53
   * - inbuf_ps
     - 26.71
     - 34.91
     - 21.15
   * - duty
     - 0.5079
     - 0.5060
     - 0.5069
   * - pd_offset_ps
     - -2.02
     - -2.47
     - -2.60
   * - pd_window_ps
     - 0.15
     - 0.15
     - 0.15
   * - pd_resolve_ps
     - 27.5
     - 49.2
     - 18.9
   * - dac_tau_ps
     - 446
     - 654
     - 300
   * - clkdet_timeout_ns
     - 20.6
     - 28.1
     - 15.2
   * - sigma_ps
     - 0.3
     - 0.3
     - 0.3
   * - slave in context at the fitted code
     - 62.13 at 1/107
     - 62.14 at 0/76
     - 61.91 at 2/128
   * - sweep shifted by
     - -0.47
     - -0.38
     - -0.68

The model's lock point at 4.0 GHz is compared below with the codes on which the transistor loop settled in the first whole sign-off run, with the line drivers as first drawn. With the present 20/12 line drivers the loop settles one code lower at tt and ss_hot, at ff_cold the room rule keeps it at 3, 77 to 78, and the loop bench sets its own fit beside each run. In the whole CI run at 09c4223 the fit predicted the upper dither code of the whole loop on transistors at every corner, and its quarter-phase error within 0.11 ps (model and schematic, ``doc/runs.rst``). The loop bench sets its fit beside its loop run (``doc/datasheet_tables.rst``, rows model_lock_code and model_quarter_phase). The model's code is the upper one of its two dither codes, and its quarter-phase error is taken between them.

.. list-table:: Lock point and quarter-phase error at 4.0 GHz
   :header-rows: 1

   * - Corner
     - Model lock code
     - Model error (ps)
     - Loop codes (schematic)
     - Loop error (ps, schematic)

   * - tt
     - 1/107
     - -0.45
     - 1/106 to 107
     - -0.39
   * - ss_hot
     - 0/75
     - -0.58
     - 0/74 to 75
     - -0.48
   * - ff_cold
     - 2/128
     - -0.66
     - 2/127 to 128
     - -0.59

The drift covered after lock is the slow ramp of every delay that the loop follows from a lock at f = 107, the highest f that the room step keeps, until f reaches an end. It is given as a share of the segment delay. Toward the top of f the delays shrink and toward the bottom they grow. The ramp runs at 2% a microsecond, an eighth of the fastest drift that the loop can follow (one fine step every 8 CKDIV cycles). At 1% and 4% a microsecond the drift covered at tt moved by under 0.25%, about one fine step of delay. At the worst lock point, toward the top of f at ss_hot, the loop covers a drift of 6.1% of the segment delay, about 5.0 ps of its 81.7 ps. Past each end the drift is held 2% further, the search starts again, and the count of failed relocks is the project row model_relock.

.. list-table:: Drift covered after lock, model
   :header-rows: 1

   * - Corner
     - Lock point (coarse/f at period)
     - Toward the top of f
     - Toward the bottom of f
     - Failed relocks

   * - tt
     - 1/107 at 250.52 ps
     - 7.7 %
     - 33.3 %
     - 0
   * - ss_hot
     - 1/107 at 324.16 ps
     - 6.1 %
     - 24.1 %
     - 0
   * - ff_cold
     - 3/107 at 267.66 ps
     - 7.7 %
     - 32.9 %
     - 0

.. list-table:: Model rows
   :header-rows: 1

   * - Corner
     - Dither (ps pp)
     - Lock from reset, 3.0 GHz (ns)
     - Lock from reset, 4.0 GHz (ns)
     - Run minutes, wall (transistor part)

   * - tt
     - 0.372
     - 806
     - 529
     - 8.6 (5.9)
   * - ss_hot
     - 0.817
     - 779
     - 541
     - 6.8 (4.9)
   * - ff_cold
     - 0.386
     - 839
     - 629
     - 8.1 (5.3)

The dither run locks at 4.0 GHz and ramps every delay over 10 us far enough to carry the lock point three mean fine steps of delay past the nearest bank boundary. The lock times are the worst of 20 seeds with the lock point placed on a code and halfway between two. Every jump of a bank exchange is carried by jump_ps, measured as below. The exchange measurement took 0.94 to 0.99 minutes of each transistor part. The runs shared the machine with other work, so the wall times are only a guide. These runs swept every f of the lock setting and ran two sweep decks side by side. The bench now runs one simulator process at a time, with the grid sweep and staircase runs above, and took 8.5 to 11.9 CPU minutes a corner at f78fc3a (``doc/runs.rst``, model bench at one simulator process).

Bank exchange at the update phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

jump_ps is the jump that a bank exchange puts on the slave at the update phase that the product itself has at 4.0 GHz. The code buffer retimes the bank lines and the fine line's rail states on the falling CKDIV edge, which div8 makes from its own ck0 fanout branch, while node C of the slave switches after the slave's branch. The bench takes that phase from three runs, each timed against a rising ck0 edge:

- A deck of the divider branch, div8 and the CKDIV loads, with cestrel_codebuf, cestrel_pd and cestrel_clkdet on transistors and the logic's clock input as the 4-fin inverters of the div8 bench. div8 has no operating point, so the supply ramps from zero. The deck gives the falling CKDIV edge and the falling edge of the code buffer's local clock (ck_local), and fails unless the last two CKDIV falls lie eight periods apart and agree within 0.5 ps.
- The context deck at the fitted code, which gives the falling node C of the slave. It is moved by the fine delay from the fitted code to the code below the boundary, because the units load node C.
- The calibration deck of the crossing decks (``benches/crossing.py``), with ck_local measured as well, which gives the bank line transition after ck_local.

The update phase is the bank line transition less the slave's falling node C, wrapped into one period, and is negative when the lines switch first. The crossing decks take CKDIV from an ideal source, so they are placed by ck_local and the difference between that source and the divider's own edge drops out. The exchange at the boundary that the dither run crosses is then run alone in the crossing decks at that phase, up and down, with the bank inputs 30 ps ahead of FON and FOFF in the upward exchange and 30 ps behind them in the downward one. jump_ps is the largest change of delay from one edge to the next of either polarity, and the model puts it on the first rising edge after each exchange. The bench also prints it in mean fine steps of the sweep (jump_steps). The runs in the table divided by the boundary step of the sweep instead (0.1370, 0.1525 and 0.1272 ps), which a faulty line can make negative. In mean fine steps the same jumps come to 0.11, 3.07 and 0.08, computed from the printed jump_ps and fine_range_ps. A second ss_hot run at commit f081a5e, which counts in mean fine steps, printed jump_steps = 3.07 with the same jump, update phase, dither and lock times in 5.9 minutes.

.. list-table:: Update phase and exchange jump at 4.0 GHz (schematic)
   :header-rows: 1

   * - Corner
     - CKDIV fall after ck0 (ps)
     - ck_local fall after ck0 (ps)
     - Bank line after ck_local (ps)
     - Slave node C after ck0 (ps)
     - Update phase (ps)
     - Boundary (f)
     - Upward, downward exchange (ps)
     - jump_ps (ps)
     - Boundary steps
   * - tt
     - 61.6
     - 82.1
     - 30.4
     - 33.9
     - +78.5
     - 111 to 112
     - +0.016, +0.013
     - 0.016
     - 0.12
   * - ss_hot
     - 85.6
     - 113.9
     - 42.7
     - 37.5
     - +119.2
     - 79 to 80
     - -0.328, +0.456
     - 0.456
     - 2.99
   * - ff_cold
     - 46.2
     - 61.9
     - 22.3
     - 31.5
     - +52.8
     - 127 to 128
     - -0.013, -0.013
     - 0.013
     - 0.10

At tt and ff_cold the lines switch 53 to 79 ps after the slave's falling node C, and no edge moves by more than 0.02 ps. The slower divider at ss_hot moves them to within a few ps of the next rising node C, half a period later, and the downward exchange moves one falling input edge by 0.46 ps there. The dither row stays met at every corner with the measured jump.

The phase at ss_hot lies on the flank of a second window. ``python3 benches/crossing.py`` with the header and cells of the ss_hot run (exchange between f = 63 and 64 at tap 0, commit c0fdbe7) gave the jumps below, with the offset counted from the falling node C as in the table above.

.. list-table:: Exchange jump near the rising node C at ss_hot (schematic, ps)
   :header-rows: 1

   * - Offset (ps)
     - +90
     - +100
     - +110
     - +119
     - +130
     - +140
     - +155
     - +170
   * - Upward exchange
     - -0.02
     - -0.02
     - -0.02
     - -0.27
     - -1.11
     - -0.72
     - +0.02
     - -0.03
   * - Downward exchange
     - +0.02
     - +0.01
     - +0.01
     - +0.38
     - +1.29
     - +0.80
     - -0.02
     - -0.05

With the 6n/10p line drivers of that run, about 10 ps more divider or code buffer delay at ss_hot would therefore move an edge by about 1.3 ps, over the 1 ps of the dither row without any dither. The loop, model and divider decks load CKDIV with a stand-in for the logic's clock input, while the routed logic's input reads 3.40 fF with its extracted net at tt (power bench), and a heavier clock input delays CKDIV toward that window. The gap is listed in ``signoff/pending``. The 20n/12p line drivers shrink that window. In netlist copies they left about 0.5 ps at +130 ps, and the model bench with them (``signoff sim signoff/cestrel.toml model --corner ss_hot``, commit 948ce62) put the update phase at +119.2 ps with a jump of 0.17 ps (1.13 mean fine steps) and dither_pp_ps = 0.525. The tables above are from the whole run and still show the earlier drivers.

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so rows random_jitter and random_jitter_stretch are estimates from device noise and simulated sensitivities (``benches/jitter.py`` with ``scripts/jitter_budget.py``). The OUT90 path is simulated in two decks, each block with its real load:

- The input path holds the bias block and the input buffer, driven at 400 mVppd and 4.0 GHz through 50 ohm a side with 0.60 V common mode, where the input edge is slowest (inbuf bench). ck0 carries six fanout buffers, each into a segment input, one of them the slave's. Its edge is the rising edge of the slave's fanout output.
- The slave path holds a fanout buffer driven through 50 ohm, the slave segment at the corner's lock code (``LOCK_CODES`` of the line bench) with its select and bank lines held by sources and FINE at the level that cestrel_dac gives for the code at its operating point, and the output buffer into 20 fF. Its edge is the rising edge of OUT90.

An edge shift passes through the later stages unchanged, so the variances of the two paths add. Each path is measured in three steps:

- A run without kicks gives each node's crossing before the measured edge and every device's terminal voltages through the cycle.
- One transient gives the impulse sensitivity (ISF) of the edge to charge on each switching node: 20 kicks a node, one a cycle, at offsets stepped across a window that opens 25 ps plus the node's own 10 to 90% time before its transition passes 10% of the supply and closes 20 ps after it passes 90% (for the CML nodes, from 70 ps before the steepest rise of OUTP to 5 ps after the measured edge). Each kick carries 30 mV (10 mV on the CML nodes) times the node's capacitance, estimated from the fins on it. One kick of twice the charge at the node's crossing must move the edge twice as far, within 15% and four times the bench's floor, and on every node that moves the edge by ten times the floor the ISF at either end of the window must stay under a quarter of its peak (kick_window_edge). Every fifth cycle has no kick, nor has the cycle before each node's first kick, and those cycles give the reference edge and the floor (their scatter about each other).
- One .noise run, with the sparse solver, puts a copy of every noisy device of the path between sources held at its terminal voltages of each kick instant and reads its drain current density at 1 kHz, 1 MHz and 10 GHz as white plus 1/f.

A device between two nodes sees the difference of their ISFs. White noise of one-sided density S gives an edge variance of S/2 times the integral of ISF^2, and all of it falls in 1 MHz to 2 GHz, because the edges sample it at 4 GHz. Flicker goes through the ISF's d.c. value over 1 MHz to 2 GHz. Resistors add their thermal noise (4kT/R). The kit's BSIM-CMG cards set no noise parameter, so the model's defaults apply (TNOIMOD = 0, NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7, EF = 1, EM = 4.1e7, read with ``showmod`` for both device types), and a device's drain noise falls as 1/f to its white floor, which it meets between about 1 and 10 MHz depending on its bias.

Two sources are slower than an edge and are read as voltages instead. The coupling node ACIN (C1, R3 and the trip replica) is read through the slope of ACIN where it crosses the trip level, with OUTP as a.c. ground. The bias block's noise on NBIAS, with the tail device as its load, is tail current (gm of the tail times the voltage) through the tail's ISF. The CML side reaches ACIN through C1 and R3 only, so below the coupling node's corner the pair's flicker and the bias noise are weighted by that high-pass. Noise above 2 GHz folds into the band.

``pd_sigma_ps`` estimates the random timing noise between the detector's inputs at one decision: the master path (fanout, replica, four segments at the same code) against the reference fanout, with the input buffer's white part counted twice because the two edges it compares leave it one period apart, and its slower part (flicker and the coupling node) taken as the difference of two samples one period apart. The replica is taken as one more fanout buffer, which it resembles. The sense amplifier's own input noise is not included.

.. list-table:: Added random jitter on OUT90, 1 MHz to 2 GHz, ps rms (estimate, schematic, jitter bench at ccbb5ce, wire_scale 1, before the replica bias on the input common mode and the input buffer's hysteresis)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
     - How
   * - input buffer CML pair, tail and loads
     - 0.120
     - 0.186
     - 0.095
     - simulated
   * - bias block through the tail gate
     - 0.050
     - 0.068
     - 0.039
     - simulated
   * - coupling node (C1, R3) and trip replica
     - 0.042
     - 0.061
     - 0.033
     - simulated
   * - input buffer inverter taper
     - 0.096
     - 0.162
     - 0.064
     - simulated
   * - slave fanout buffer
     - 0.044
     - 0.067
     - 0.030
     - simulated
   * - slave segment
     - 0.144
     - 0.206
     - 0.100
     - simulated
   * - OUT90 output buffer
     - 0.057
     - 0.091
     - 0.036
     - simulated
   * - code buffer's held select lines
     - 0.028
     - 0.044
     - 0.016
     - bound
   * - code buffer's held bank lines
     - 0.004
     - 0.005
     - 0.003
     - bound
   * - FINE from the DAC string and switch
     - 0.003
     - 0.004
     - 0.003
     - bound
   * - total (rj_rms_ps, the larger of the two kick charges)
     - 0.233
     - 0.356
     - 0.168
     - 
   * - simulated path alone (rj_path_ps)
     - 0.232
     - 0.353
     - 0.167
     - 
   * - detector inputs (pd_sigma_ps)
     - 0.376
     - 0.562
     - 0.270
     - simulated
   * - supply sensitivity, static and 100 ps ahead of the edge (ps/mV)
     - -0.171, -0.234
     - -0.233, -0.335
     - -0.124, -0.171
     - simulated, not in the total

The specification's 0.35 ps at the slow corner is missed at 0.356 ps and listed in ``signoff/pending``, and the 0.25 ps stretch row is met at tt and ff_cold only. The 0.340 ps recorded before came from kick runs at a 1 ps step, at which the ISF of the CML nodes at ACIN's crossing read up to 30% low. The kick runs now take their largest step from the fastest kicked node (a sixth of its 10 to 90% time, at most 0.8 ps on a path with CML nodes), and they run at the full and at half the charge, whose estimates agree within 1% at every corner and wire load. The whole CI run gives the figure of the released tree at ss_hot (``doc/runs.rst``). With every wire load doubled the bench read 0.2329 and 0.3542 ps at tt and ss_hot (jitter bench at ccbb5ce) and 0.1688 ps at ff_cold (at 5dd4ac2), so a figure exists at every corner and load.

The held lines are bounded from their own drivers' noise. A line voltage moves the charge of every device on it through its transcapacitances and, on a gate, the drain current through its transconductance, and the edge sees each through the kick ISFs of the same run. The responses of one line's terms are added by magnitude at every frequency, so signs and correlation can only raise the bound (``scripts/jitter_budget.py``, HELD LINES). The select lines lead because their 2-fin drivers are the weakest. The supply is ideal in every bench and the specification gives no noise on it, so the bench prints the edge's sensitivity instead. At -0.33 ps per mV, 1 mV rms of supply noise in the band adds about as much as the whole budget, so the IP's supply must carry well under that from 1 MHz to 2 GHz.

The slave segment, the CML pair and the inverter taper take most of the variance. The first estimate of the path, with the beta multiplier, 10 fF coupling capacitor and 4-fin first inverter, gave 0.827 ps at ss_hot, of which the bias block alone took 0.718 ps. The replica bias now ends in a 20 kohm and 50 fF low-pass behind a compensated divider, the coupling capacitor is 40 fF and the first inverter 8 fins (``doc/design_notes.rst``, Input buffer and bias). The flicker of every device on the path adds under 0.01 ps, because each is in transition for a few ps only. The bench took 5.6 CPU minutes at ss_hot, 6.9 at tt and 11.5 at ff_cold (jitter bench at ccbb5ce, with other simulations on the machine).

The model takes ``pd_sigma_ps`` of each corner, rounded up, as its detector noise (sigma_ps 0.37, 0.55 and 0.27 ps at tt, ss_hot and ff_cold), which leaves out the sense amplifier's own input noise. With the resolved kick step pd_sigma_ps reads 0.376 and 0.562 ps at tt and ss_hot, about 2% over the model's figure, which is listed in ``signoff/pending``.

Wire load margins
-----------------

Nothing analog is drawn on ASAP7, so the margin left for layout is estimated by doubling the 0.15 fF load on every local net (wire_scale = 2). CI runs the loop bench at both loads. ``make margins`` runs every other analog bench at wire_scale = 2 at the three corners, and ``scripts/datasheet.py`` sets the margin of every row at 1x and 2x side by side, at the corner with the least margin (``doc/datasheet_tables.rst``, Margins with wire loads doubled). The 1x figures and the loop's 2x figures come from the whole CI run at 284af6b, and the other 2x figures from ``make margins`` on the same code after that run, all on the schematic netlists (``doc/runs.rst``, Whole CI run, and Wire load margins at 284af6b).

The doubled load slows every node that is driven by small devices, and most of all the delay line, whose segment nodes carry little else. The lowest-code segment delay at ss_hot grows from 50.97 to 58.77 ps, which still meets row 1 (62.5 ps) but misses the 56 ps budget that keeps a false two-period start away up to 4.4 GHz. At 58.77 ps four segments stay below a period up to 4.25 GHz, above the 4.0 GHz input range. The bank over coarse ratio falls to 1.226, 0.026 above its row, because the bank units stay the same while each coarse step grows. The crossing jump grows to 1.81 fine steps and the DAC settling error to 0.240 of a step, and the detector's 4.0 GHz retiming margin falls to 63.5 ps, each still inside its row. The quarter-phase error of the whole loop grows from 0.16 to 0.35 ps and its spread under mismatch from 0.998 to 1.054 ps, because the slave and master slow together. The added random jitter at ss_hot stays at 0.340 ps. The fine-line ripple stays over its row at both loads (0.63 and 0.52 of a step at ff_cold).

The model bench at tt with the wire loads doubled printed a dither of 31.2 ps at cdf564d, because it took the first coarse setting whose range spans a quarter period without the search's room step, and its drift run crossed the top of f and relocked. The bench's fit, lock prediction and dither start now take the room step, and ``make margins`` at 284af6b gave 0.498 ps at tt. The lowest-code budget is listed in ``signoff/pending`` with its figure. The jitter bench at ff_cold with the wire loads doubled stopped on its own linearity check at 284af6b, because the slave's node A bent numerically at a 1 ps step. The kick runs now take their step from the fastest kicked node, and the bench reads 0.1688 ps there (Random jitter, above).

Plots
-----

The first two plots are written from the same whole sign-off run as the tables below: ``doc/plots/tuning_curves.png`` by ``scripts/plot_tuning.py`` from the line bench tables of the three corners (full fine sweeps at the lowest and highest tap, and the ends of every other tap), and ``doc/plots/lock_transient.png`` by ``scripts/plot_lock.py`` from the loop run of the loop bench at tt (fine code, LOCK and the quarter-phase error of every cycle after the start code loads). The third, ``doc/plots/lock_from_reset.png``, is drawn by ``make loop`` (``scripts/lock_from_reset.py``) from the model with the tt parameter set in ``tests/cases``, and shows lock from reset at 3.0 and 4.0 GHz.

.. image:: plots/tuning_curves.png

.. image:: plots/lock_transient.png

.. image:: plots/lock_from_reset.png

``doc/plots/phase_noise.png`` is drawn by ``scripts/plot_phase_noise.py`` from ``jitter_results.json`` of the jitter bench at ss_hot (run named in ``doc/runs.rst``, Jitter bench). It gives the single-sideband phase noise that each source adds to OUT90 against the offset from the 4 GHz carrier, an estimate.

.. image:: plots/phase_noise.png

.. include:: datasheet_tables.rst
