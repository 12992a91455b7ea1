Design review
=============

The plan was reviewed before design work by reading and arithmetic, with concrete cases worked through it at the worst corner. Findings R1 to R12 came from the first review, S1 to S5 from a second reading of the plan and the specification, T1 to T9 from a review of the search, the model, the model agreement and the CI budget, with T8 read from the first closed loop's own results, U1 to U11 from a review of the landing of the search, the model and the corners, V1 to V6 from a review of the landing of the wire loads, mismatch and jitter, and the W rows from faults found after the reviews. The table gives each failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering test is not built yet, the table gives its key in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the coarse step capped at 16 ps at slow and a slow-to-fast ratio of 2.27, the highest code at ff_cold reaches 83 to 85 ps, so a 3.0 GHz input ends in CAL_FAIL.
     - serious
     - The coarse step is a floor set from the measured ratio r, (92 r - 56)/8.45, with a bank over coarse ratio of 1.3 and the DAC string evened at ss_hot.
     - line bench, rows segment_delay_min, segment_delay_max, bank_overlap, segment_lsb and monotonic
   * - R2
     - The whole-loop run at K = 1 from 6 steps off never declares lock, and at K = 4 with a lock count of 16 it needs about 2 hours a corner.
     - serious
     - The run uses K = 4, a trusted warm start 2 fine steps off and a lock count of 2, on a deck of about 700 devices.
     - loop bench, rows lock_typical, lock_corners and model_agreement
   * - R3
     - A lock point on a bank boundary never declares lock, because the filter counts stale decisions during a crossing.
     - serious
     - The filter accumulator is cleared and held until a crossing has finished and its effect has passed the latency. The DAC settles within 1 ns.
     - logic unit bench ``tests/rtl/tb_ctrl.sv`` (lock point on a bank boundary for K = 1 to 8, drift both ways); logic bench case boundary_drift (row logic_bench); model bench dither run with a drift across a bank boundary (row dither)
   * - R4
     - The bank exchange moves an OUT90 edge by a whole bank unit when the bank line and the fine line switch at different times.
     - serious
     - The fine line has three states. The exchange swaps two rail-driven lines through matched codebuf drivers on one CKDIV edge.
     - codebuf bench row exchange_skew; line bench row crossing_jump (bank crossing, and each exchange alone at five update phases), met with line drivers that fall faster than they rise (at most 1.44 fine steps)
   * - R5
     - A warm start at coarse 3 at 4.0 GHz and ss_hot locks to two periods and raises LOCK.
     - serious
     - A plain warm start runs the coarse scan first. Only a trusted warm start skips it.
     - logic bench case warm_coarse3_4g0_slow (row logic_bench), which the logic fault warm_start_no_scan fails
   * - R6
     - When the forwarded clock stops, LOCK stays high because the logic has no clock.
     - serious
     - cestrel_clkdet clears LOCK asynchronously after about 20 ns without CKDIV and sets the sticky loss-of-lock bit.
     - clkdet bench rows clkdet_flag_low and clkdet_flag_high; logic unit bench (clk_ok clear with the clock stopped); logic bench case clock_stop_restart (row logic_bench)
   * - R7
     - The detector aperture and unequal fanout loads put OUT90 3.5 to 4.5 ps late.
     - serious
     - A replica of the detector clock path sits in the master input path, and every fanout buffer is a copy of the segment output stage with a segment input as its load.
     - pd bench row pd_offset, measured from fanout outputs with real loads; loop bench row quarter_phase_error; mismatch bench row quarter_phase_sigma
   * - R8
     - The line and loop benches exceed their CPU time, 6 CPU hours in all.
     - serious
     - Each line code is a short transient from its own operating point. Each bench has a CPU budget.
     - the loop bench's project rows loop_run_cpu and loop_run_cpu_wire2x, and the CPU minutes and wall time of the whole CI run in the README (``ci_time`` while over the 30 minutes that CI aims at)
   * - R9
     - The input buffer alone breaks the jitter budget at 150 mVppd.
     - moderate
     - The minimum swing is 400 mVppd, and the buffer gets 0.45 mW and a 0.15 ps sub-budget.
     - inbuf bench at 400 mVppd; jitter bench at 400 mVppd with flicker, rows random_jitter and random_jitter_stretch: 0.340 ps at ss_hot once the bias noise was filtered and the first inverter enlarged (0.827 ps before, ``doc/design_notes.rst``, Input buffer and bias), stretch met at tt and ff_cold only
   * - R10
     - Tracking room after lock is 0.15 to 0.2 coarse step, about 20 C or 15 mV of drift.
     - moderate
     - None in the circuit. The datasheet will state the drift covered, and loss of lock is flagged at either end of f.
     - logic unit bench (loss of lock at f = 0 and 143); the drift covered after lock at the worst lock point, from the model bench, in the datasheet (Model fit)
   * - R11
     - At 4.05 GHz and slow, the lowest master delay reads as long, and the start-up locks at two periods.
     - moderate
     - A project row holds the lowest-code segment delay to 56 ps at every corner.
     - line bench row segment_delay_min_budget
   * - R12
     - A move in lock takes K + 2(L - 1) cycles, not K, and a large K pushes lock past 2 us.
     - minor
     - K resets to 4 and is capped at 8, bank and fine are searched by binary steps, and the lock count resets to 8.
     - register unit bench (reset values and clamping); model bench rows lock_time_3g0 and lock_time_4g0

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Routed logic can skew the bank input and the fine-line rail input by 30 ps, so during an exchange both units are on or both off and an edge moves by a whole bank unit.
     - serious
     - cestrel_codebuf retimes B0 to B7, FON and FOFF in flops on its own local CKDIV branch, on the falling edge, directly ahead of the matched drivers.
     - codebuf bench row exchange_skew, with the inputs skewed by 30 ps in both orders, and codebuf3g0 row exchange_skew_3g0 at a 3.0 GHz input; line bench row crossing_jump with the bank inputs 30 ps ahead of FON and FOFF in the upward crossing and behind them in the downward one
   * - S2
     - Supply or temperature drift after lock uses up the fine range at the fast corner, LOCK falls, and nothing restarts the search.
     - serious
     - The search restarts when f reaches either end. Loss of lock is already declared there.
     - loss of lock at the ends in the logic unit bench; logic bench cases drift_past_top and drift_past_bottom (row logic_bench)
   * - S3
     - With detector jitter and the lock point on a code, strictly alternating moves are rare, and lock can take over 2 us.
     - moderate
     - Lock is declared when the code has stayed within three adjacent levels over the last N moves with at least one reversal.
     - logic unit bench ``tests/rtl/tb_lockdet.sv`` (dither locks, ramp does not); logic bench case noise_on_code at three corners (row logic_bench); model bench rows lock_time_3g0 and lock_time_4g0, worst of 20 seeds with the lock point on a code and between codes
   * - S4
     - Binary DAC select bits with a late MSB pass through 0000 or 1111 between 7 and 8, so vfine glitches by up to 2.4 steps on every dither cycle.
     - moderate
     - The DAC code is Gray coded, and the transmission-gate tree is ordered so that each fine move changes one select bit.
     - logic unit bench (one Gray bit a move); line bench row crossing_jump, which includes the DAC move from 7 to 8 and back
   * - S5
     - The line bench loads the code buffer and the DAC with one segment, while they drive five.
     - moderate
     - Every control line and vfine in the line bench carries the bank and fine units of the other four segments.
     - line bench; its crossing runs clock the other four segments' loaded nodes at their lock phases (row crossing_jump)

Review of the search, the model and the CI budget
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A model detector that decides by the sign of T - D reads a warm start at coarse 3 (4.0 GHz, slow) as "less" and passes with or without the warm-start scan, and reads the lowest code at ff_cold and 3.0 GHz as "more", so the arming rule is never exercised.
     - serious
     - The model's detector samples the level of ckd, with both wrong-sign bands and a metastability window at both transitions.
     - logic bench cases warm_coarse3_4g0_slow and ff_cold_3g0_lowest_less (row logic_bench); the fault warm_start_no_scan, a copy of the logic without the warm-start scan, fails the first
   * - T2
     - The integral of the absolute phase error passes a model with one extra latency cycle (6.8%) and fails a correct model whose lock point sits half a step off (22%).
     - serious
     - Both runs start one code below their own lock code, and the metric is the largest relative difference in the CKDIV cycles to the first move, the second move and the first reversal and in the decision latency, the lesser of the turns after the first move and after the reversal.
     - loop bench row model_agreement; known-answer tests of the metric in ``tests/test_measure.py``, where one latency cycle more fails through the decision latency and the move counts alone stay in as listed misses
   * - T3
     - The planned two-run form took row 2 off transistors.
     - serious
     - The loop bench runs the whole loop on transistors at every corner and wire load, from preset codes one code below its searched lock point, and stops 3 cycles after LOCK. The two-run form that stood in for it for a time cost more CPU than the whole loop, and it was removed (U7).
     - loop bench rows quarter_phase_error, lock_typical, lock_corners and model_agreement on the whole loop on transistors, and its project rows loop_run_cpu and loop_run_cpu_wire2x
   * - T4
     - A plain warm start rejected the search's own codes after a room step, and stale codes 8 steps off raised loss of lock before LOCK rose.
     - moderate
     - The scan also keeps the setting above its choice when that setting's f = 0 reads "more", and the 8-move rule counts only after LOCK has risen.
     - logic unit benches ``tests/rtl/tb_search.sv`` and ``tests/rtl/tb_ctrl.sv``; logic bench cases warm_own_codes_fast and warm_eight_off
   * - T5
     - The model's period assertion fired on the first edge after a clock stop.
     - moderate
     - The period is checked only between edges closer together than the clkdet time-out, and a further assertion checks that clkdet flags every gap over 40 ns.
     - logic bench case clock_stop_restart (stopped at 4.0 GHz, restarted at 3.0 GHz)
   * - T6
     - The loop bench's own search put the tt run with doubled wire loads at the top of f, where the range-end restart fires.
     - moderate
     - The bench's lock-point search applies the room rule of the search.
     - loop bench at every corner and wire load; logic bench case room_step; ``tests/rtl/tb_search.sv``
   * - T7
     - With every bench and fault the CI load came to 263 to 471 CPU minutes, 59 to 89 minutes on 8 cores.
     - moderate
     - The logic bench runs the model on committed parameter sets, the loop run is cut, faults aim at short benches, and the whole CI must finish within 60 minutes on 8 cores.
     - CI wall time and CPU minutes in the README
   * - T8
     - The block benches do not predict the loop: at the loop's lock codes the line bench reads the slave 0.3 to 0.8 ps off, and the master implies a detector offset of -1.6 to -2.4 ps against 0.3 ps in the pd bench.
     - serious
     - The causes were the wire loads on the segment ports and at the top level, kickback on the shared lines at each segment's own phase, and the detector's flip in its own context (``doc/design_notes.rst``, Model bench). The model bench measures the slave and the detector's flip in the loop's context.
     - loop bench project rows model_lock_code (one fine step) and model_quarter_phase (0.2 ps), the model's prediction from its own measurements against the transistor loop in the same run
   * - T9
     - The input buffer's 10 fF coupling node may carry about 0.15 ps rms of kT/C noise at ss_hot, its whole sub-budget.
     - moderate
     - A larger coupling capacitor with the resistor scaled, if the jitter bench confirms it.
     - jitter bench, source rj_coupling_ps (0.129 ps at ss_hot with 10 fF, 0.061 ps with 40 fF, see U9)

Review of the search, model and corners landing
-----------------------------------------------

The landing of the search, the model and the corners was reviewed from its results and by rerunning its CI in a fresh clone with other simulations sharing the machine. Findings U1 to U11 came from that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The dac bench reads its ripple on the decoupled node vfine, while the fine units sit on FINE beyond the vfine switch, where the slave's kick is left uncancelled (39 and 35 mV peak to peak at tt and DAC codes 8 and 15, against a 25 mV step).
     - serious
     - Row dac_ripple is read on FINE at every node-C crossing with all five segments switching at their lock phases. A kick canceller behind a sixth ck0 fanout switches a copy of the slave's loaded node C in antiphase, which brought the worst spread from 1.07 to 0.44 of a step at tt. Three attempts are recorded in ``doc/design_notes.rst`` (Delay segment and DAC), and none reaches a quarter step at ff_cold within the exchange_skew row. The line bench also reads two banks of each corner's lock setting on the analog top with every segment and the canceller switching.
     - dac bench row dac_ripple on FINE at a583dff (0.44, 0.26 and 0.65 of a step at tt, ss_hot and ff_cold), still pending (``cestrel:spec:dac_ripple``); line bench rows segment_lsb and monotonic, each the worse of the static sweep and the sweep in context
   * - U2
     - The asynchronous clock-lost clear drove the sequencer's state register and the sticky loss bit, so a CLKOK fall a few ps before a CKDIV edge could split the mode bits and leave the loop in IDLE with ENABLE = 1. Unused mode codes held for good.
     - serious
     - Only the lock detector keeps the asynchronous clear. The sequencer and the sticky bit take CLKOK through a two-flop synchroniser, unused mode codes continue as WAIT, and the SYNCASYNCNET waiver is removed.
     - ``tests/rtl/tb_ctrl.sv`` case CLKOK FALLING AROUND A CKDIV EDGE (offsets from 20 ps before to 20 ps after the edge), ``tests/rtl/tb_sequencer.sv`` case ILLEGAL MODE CODES GO TO WAIT, and the Verilator lint with no waiver
   * - U3
     - A search result at an end of f (7, 143 at ff_cold and 2.44 GHz, 0, 1 at ss_hot near 5 GHz) met the range end on its first move and restarted the search without end.
     - moderate
     - A result within one code of either end of f in setting 7 or setting 0 ends in CAL_FAIL with the line parked at the lowest code.
     - ``tests/rtl/tb_search.sv`` case RESULT WITHIN ONE CODE OF AN END OF F IN SETTING 7 OR 0; logic bench cases cal_fail_top_3g0 and cal_fail_bottom_4g0 on the parameter sets ``tests/cases/range_end_top.params`` and ``range_end_bottom.params`` (written by ``range_end_params.py``)
   * - U4
     - TRUSTED, WARM and RESTART written on the edge where the clock returned could meet the synchronised flag still low and were dropped.
     - moderate
     - Each is held as a pending bit until the sequencer takes it with the clock present.
     - ``tests/rtl/tb_ctrl.sv`` cases TRUSTED START, CHECKED WARM START and RESTART WRITTEN AS THE CLOCK RETURNS, with the synchroniser resolving one edge late; the held-request cases of ``tests/rtl/tb_sequencer.sv``
   * - U5
     - The model's DAC-settling assertion started its clock at the DAC code change, so a search load during a downward bank crossing fired it on a healthy loop.
     - moderate
     - The settling check starts when the fine line is handed from a rail to vfine.
     - logic bench case restart_on_crossing (model_ss_hot at 3.25 GHz, RESTART written so that the first load lands during the crossing from 80 to 79)
   * - U6
     - The line sweep drove the select and bank lines from ideal sources behind 1 kohm, the dac bench drove its loaded nodes from ideal pulses, and bench-local devices carried no junction areas.
     - moderate
     - The line sweep drives its code lines through cestrel_codebuf, the dac bench's loads are five drawn segments behind their fanout buffers, and every bench-local device carries junction areas.
     - line, dac and pd benches at every corner with every row met as before; the moved figures are in ``doc/runs.rst`` and ``doc/design_notes.rst``
   * - U7
     - The two-run form cost more CPU than the whole loop and compared the model with fitted stand-ins.
     - moderate
     - The loop bench runs the whole loop on transistors at every corner and wire load from preset codes one code below its searched lock point, and reads the CPU time of that run. The two-run form, its stand-ins and their rows are removed.
     - loop bench rows quarter_phase_error, lock_typical, lock_corners, model_agreement and the project rows loop_run_cpu, loop_run_cpu_wire2x (30 minutes) with their 25-minute aims
   * - U8
     - The whole CI took 302 CPU minutes before the mismatch, jitter, power and flow benches, over the 220 that a 2-core machine can run in CI's 120 minutes.
     - moderate
     - The whole CI stays within 300 CPU minutes and 50 minutes on 8 cores and aims at 220 CPU minutes, with the loop's cuts paying for the new benches.
     - CPU minutes, wall time and each bench's share in the README from the whole run at 284af6b, 166 CPU minutes and 29 minutes with nothing else on the machine (268 and 41 at cdf564d with ``make margins`` beside it, ``doc/runs.rst``, Whole CI run)
   * - U9
     - The input buffer's 10 fF coupling node carries about 0.13 ps rms of kT/C noise at ss_hot, 88% of the buffer's sub-budget, which confirms T9.
     - moderate
     - C1 is 40 fF and R3 25 kohm at f8f9d7d. R3's share of the noise on ACIN fell from 0.614 to 0.314 mV rms at ss_hot (0.118 to 0.059 ps), and the OUTP edge moved by under 0.1 ps (``doc/design_notes.rst``, Input buffer and bias). The same noise runs put about 1.5 mV on ACIN from the bias block through the tail current, which the replica bias with its NBIAS low-pass now filters (0.069 ps at ss_hot, jitter bench at 053b833).
     - jitter bench, source rj_coupling_ps: 0.129 ps at ss_hot with 10 fF and 100 kohm (db72b49), 0.061 ps with 40 fF and 25 kohm (053b833, ``doc/runs.rst``, Jitter bench on the mended input buffer)
   * - U10
     - The bias tail current reaches 300 and 635 uA at the corner crossings against 336 to 560 uA, because the beta multiplier goes as 1/(mobility R^2).
     - moderate
     - A replica bias that sets the current to a fixed fraction of VDD over a resistor of the load's kind.
     - bias bench at the three corners and the four crossings, 365.0 to 521.3 uA at commit 4f72a04 (``doc/runs.rst``, Replica bias at the corners and crossings)
   * - U11
     - Under a modest extra load the whole CI ended in ERROR, because the loop bench ran three simulations side by side and the fit and model benches two each, so 17 simulator processes shared 8 cores.
     - serious
     - Every bench runs one simulator process at a time, and every time-out is at least twice the bench's wall time in the whole run.
     - the whole ``.ci/run`` with each bench's CPU minutes in the README; at 1764157 the longest bench run took 19 minutes against the 100-minute time-out (``doc/runs.rst``, Whole CI run)

Review of the wire loads, mismatch and jitter landing
-----------------------------------------------------

The landing of the wire loads, the mismatch and jitter benches, the kick canceller and the replica bias was reviewed from a rerun of its CI in a fresh clone, from the loop bench's own records, and by reading the changes since revision 3. Findings V1 to V6 came from that review. V3 to V6 are mended and V2 is built, each with the test or run given in the table. V2's figure misses row random_jitter, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The power plan took the logic's share from the kit's Liberty, while row power asks for transistors.
     - serious
     - The power bench runs the routed logic on the kit's cell transistor netlists, with each net's extracted capacitance and its own supply, over four CKDIV cycles in lock that hold a filter move, with its inputs and flop states from a run of the netlist around the model. The cells that switch in the window run in the transient, and the rest adds its leakage, found on transistors cell by cell at its input levels. The analog blocks run on transistors at the lock code that the bench's own search finds, each block on its own supply. The Liberty figure of the same activity is printed beside the logic's as a cross-check only.
     - power bench, row power (1.158 mW at tt, of which the logic 0.167 mW on transistors and 0.305 mW in the Liberty cross-check, whole CI run at a84353d); flow bench rows gate_level_reset, gate_level_reset_checks and gate_level_lock for the routed netlist that the power bench runs
   * - V2
     - Row random_jitter passes by less than its own estimate's tolerance (0.340 ps against 0.35 ps at ss_hot), the sources outside the simulated path are not bounded, and with wire loads doubled the bench stops at ff_cold on its own linearity check.
     - serious
     - The kick runs take their time step from the fastest kicked node (a sixth of its 10 to 90% time, at most 0.8 ps where CML nodes are kicked), because at 1 ps the slave's node A bent at ff_cold with doubled wire loads and the CML pair read 14% low at ss_hot. The kicks run at the full and at half the charge and the larger estimate is reported, and the two agree within 1% at every corner and load. The held select, bank and fine lines are bounded from their own drivers' noise through the devices on them (0.044, 0.005 and 0.004 ps at ss_hot), and the supply's sensitivity is printed (-0.23 ps per mV static, -0.33 ps per mV fast). With these the row reads 0.356 ps at ss_hot and is missed, so the path is still to be mended at its largest sources (the slave segment, the CML pair and the taper).
     - jitter bench, rows random_jitter and random_jitter_stretch, run at tt, ss_hot and ff_cold at both wire loads (jitter bench at ccbb5ce and 5dd4ac2); ``tests/test_jitter.py``; pending ``cestrel:spec:random_jitter``
   * - V3
     - The model agreement is taken on a one-code step from each run's own lock code, so a model with twice the fine step still passes the 20% row.
     - moderate
     - The transistor loop starts three codes below its searched lock point and the model from the same code, so the phase step is the same in time and each run walks to its own lock point. The response counts the moves before the first reversal, and the decision latency is taken after the two moves that cross the detector threshold. ``make step`` runs the same comparison at tt from eight codes below, through four reversals in lock.
     - loop bench, rows model_agreement and loop_run_cpu at every corner and wire load (whole CI run, ``doc/runs.rst``); ``tests/test_step_response.py``, where the tt model with every fine step doubled reads 33% against itself from the same code
   * - V4
     - The tail current is judged at the 0.45 V input common mode only, and reads up to 582 uA at 0.60 V.
     - moderate
     - The bias bench's tail_current_ua is the worse of the 0.45 and 0.60 V common modes, and the replica pair's gate follows the input common mode (20 kohm from CKP and from CKN onto 100 fF), so the replica's tail drain tracks the CML tail's. The tail reads 348.0 to 538.5 uA over the three corners and the four crossings at both common modes (bias bench at 641b512, schematic).
     - bias bench, row tail_current at both common modes; ``tests/test_bias_deck.py`` runs the deck's own measurement on stand-in cells with known currents, with the worse common mode in both orders, and fails when either common mode is missing
   * - V5
     - dac_ripple was read at three DAC codes, which may not hold the worst.
     - minor
     - The dac bench reads every code from 1 to 15 and judges the worst. The worst codes were 11, 13 and 9 at tt, ss_hot and ff_cold (0.430, 0.280 and 0.634 of a step), and the masters alone spread FINE by up to 0.40 of a step at the middle codes, because antiphase segments cross 5 to 7 ps apart, which no canceller timing can cure. A 48-fin vfine switch with a 26n/16p fine-line driver and a 50 fF decoupling capacitor holds the worst code to 0.142, 0.093 and 0.234 of a step, with exchange_skew, crossing_jump and dac_settle kept (benches at b71bdb6, schematic). The ripple's effect on rows 2, 4 and 5 is given in figures in ``doc/design_notes.rst``.
     - dac bench, row dac_ripple at every code; ``tests/test_dac_ripple.py``; codebuf, codebuf3g0 and line benches, rows exchange_skew, exchange_skew_3g0, crossing_jump, segment_lsb and monotonic
   * - V6
     - The mismatch bench leaves out the kick canceller and its fanout.
     - minor
     - The mismatch bench puts threshold offsets on the kick canceller and its fanout with the same seeds. quarter_phase_sigma read 0.9978 ps at ss_hot, 0.7924 ps at tt and 0.5836 ps at ff_cold (mismatch bench on the branch of 952d544, schematic), the figures of the CI run at ee61706 without them to four digits. That is as the estimate expects, because an offset of 0.02 ps added in quadrature to a spread of 1 ps moves it by 0.0002 ps.
     - mismatch bench, row quarter_phase_sigma

Two cases were named with no fault shown. The flow's SDC must bound FVF and D[3:0] within about 1 ns of the rising CKDIV edge to keep the bank crossing's make-before-break order, which ``flow/cestrel_ctrl.sdc`` now does (output delays of 1000 ps against a 2000 ps period, with the 5% derate, met at both corners by the flow bench). At rest without a clock the input buffer's designed offset left only about 0.2 mV on ACIN, against 1.2 mV rms of noise there, so a die could chatter on noise and hide a stopped clock even without mismatch. The buffer now has hysteresis at rest (R4, 500 kohm from MID2 to ACIN), which holds either rest state against about 14 mV. The mismatch bench parks the input at 0.45 and 0.60 V for the nominal devices and each of its 40 seeds, with offsets on the input buffer, its bias, the divider's fanout and input stage and the clock detector, and row stopped_input counts the cases where ck0 leaves a rail, CKDIV moves, CLKOK is not flagged within 40 ns, or ck0 toggles under pushes on ACIN of six times its noise (0 at the three corners, mismatch bench at e58efbd; 29 failures at tt without R4).

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - ck0 stopped high leaves Q2 floating, stage 3 oscillates, CKDIV runs and CLKOK returns.
     - serious
     - Gated keepers hold every divider node in both phases. slvt stages keep the delay.
     - clockstop bench, four clockstop rows; ``make clockstop-phases``
   * - W2
     - The README results table, written from the run at ee61706, showed random_jitter met at 0.34 ps and dac_ripple unmet at 0.63 of a step.
     - minor
     - Regenerated by ``scripts/datasheet.py`` from the whole CI run at 89f87ec.
     - ``README.md``, ``signoff/pending``
