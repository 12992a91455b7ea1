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

The loop tracks with one fine code a coarse setting, f = 16 b + d, where b counts the bank units on and d is the DAC code. A bank boundary is crossed in five steps, one CKDIV cycle each, so no edge moves by more than one fine step. The code buffer retimes the bank lines and the two rail states of the fine line on its own CKDIV branch, so a bank unit and the fine line exchange on one edge whatever the skew of the routed logic. The DAC code is Gray coded, so every fine move changes one select bit.

Lock is declared when the code has stayed within three adjacent levels over the last N moves (reset value 8) with at least one reversal. Loss of lock is declared after eight moves in one direction once LOCK has risen, when f reaches either end, or when the clock detector finds CKDIV stopped. The registers are listed in ``doc/registers.rst``.

Search and start-up
-------------------

ENABLE resets to 1, so the logic searches for the lock point by itself once RST_N is released and the clock detector reports a running clock. No register write is needed for a lock from reset. The search starts from the lowest code, because the detector sign is only right for T/2 < D < 3T/2 and the lowest code is below T at every corner and frequency. It writes its codes straight to the line.

Each search step applies one code and takes the majority of four detector decisions: one CKDIV cycle to apply the code, three cycles of loop latency, then four samples, 8 cycles a step. A tie of two against two reads as "less". The steps are:

- Coarse scan. The lowest code (coarse 0, f = 0) is read, then f = 143 of each coarse setting from 0 upward. A "more" arms the scan, and the first setting whose top reads "less" after that holds the lock point. A "less" before the first "more" is a wrong-sign reading below T/2 and is ignored.
- Fine search. A binary search of f over 0 to 143 in that setting ends at the lowest f that reads "less", in at most 8 steps.
- Room step. When the result is above 107 and a setting above exists, the next setting is read at f = 0. If it reads "more", it is searched as well, and the setting whose result leaves more room to both ends of f is kept.

Tracking then starts from the result, and LOCK rises after N moves. A full search takes at most 25 steps (200 CKDIV cycles), because a room step needs a setting above the chosen one. A checked warm start that is rejected takes at most one step more. The table gives two runs of ``tb_ctrl`` (``sh tests/rtl/run.sh`` at commit aad546a, RTL with an ideal detector, no noise, lock point between codes, K = 4, N = 8). Cycles are counted from the release of RST_N, and the times are the same counts at a CKDIV period of 8 T.

.. list-table::
   :header-rows: 1

   * - Case
     - Search steps
     - CKDIV cycles to LOCK
     - At 3.0 GHz
     - At 4.0 GHz
   * - Lock point inside coarse 2
     - 11
     - 142
     - 379 ns
     - 284 ns
   * - Scan to coarse 6, room step into coarse 7
     - 25
     - 254
     - 677 ns
     - 508 ns

Calibration fails when the scan reaches coarse 7 without choosing a setting, or when the chosen setting reads "less" at f = 0. CAL_FAIL is then high, LOCK stays low and the line is parked at the lowest code. A detector stuck at either level ends this way after the 9 reads of the scan.

A checked warm start (CTRL.WARM) runs the coarse scan first. It keeps the written codes when their coarse setting is the one the scan chooses, or the setting above it when that setting reads "more" at f = 0, so codes saved after a room step are kept too. Otherwise the search goes on from the scan's choice. A stale coarse code that lies in the band above 3T/2, which tracking would carry to 2T, is rejected this way. A trusted warm start (CTRL.TRUSTED) skips the scan, takes over at once even from a running search, and is meant only for codes saved at the same frequency.

A new search starts on a write of CTRL.RESTART, when ENABLE is set again, at once after a loss of lock (f reaching either end, or eight moves in one direction in lock), and when the clock detector reports the clock back after a stop. Moves made before LOCK rises do not count toward the eight, so a long walk from a stale warm start is acquisition and not a loss.

Not built yet
-------------

The first closed loop holds every analog block on transistors and the logic as RTL. The real-number model, the mismatch, jitter and power benches, the logic bench and flow, and the faults are not built yet. Each is listed with its reason in ``signoff/pending``, and the rows they feed read "not measured" below.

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
     - beta multiplier mirrored into the CML tail
   * - Fanout buffer
     - cestrel_fanout
     - copy of the segment output stage, five instances
   * - Segment
     - cestrel_segment
     - input inverter, two stages to node C with nine MOS-capacitor units, 8-tap chain, transmission-gate tap select, output stage
   * - Detector replica
     - cestrel_pdreplica
     - copy of the fanout buffer, sized against the detector aperture
   * - Phase detector
     - cestrel_pd
     - segment-input buffers, StrongARM with the complement of the data as reference, SR latch, half-cycle latch, retiming flop on the falling CKDIV edge
   * - Divider
     - cestrel_div8
     - three TSPC divide-by-2 stages and an output buffer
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
     - A static lock-point search on the analog top with the code held, which follows the search of the logic (coarse scan up from the lowest code, lowest f that reads "less", and the room rule above f = 107), then the whole loop on transistors with the logic in Icarus through d_cosim, from a trusted warm start 2 fine steps below that code, K = 4, lock count 2, input at 400 mVppd behind 50 ohm a side, OUT0 and OUT90 loaded with 20 fF. The run starts from zero with the supply ramping, because the whole loop has no operating point, and stops once LOCK has been high for 10 CKDIV cycles. The static search and the running loop can disagree by a code or two, so the table of whole-loop runs gives the warm start (warm_fine) next to the codes the loop settled on (code_min, code_max). Before the loop, ``scripts/modelfit.py`` measures the fine steps, the detector offset and the delays around the searched code, and predicts the lock code and the quarter-phase error, which the bench sets beside those of the loop. The real-number model, with the fitted timing parameters, segment delay and fine steps and with a noiseless detector, is run in the loop's coarse setting from as many codes below its own lock code as the loop started below the upper code it dithered on (2 where the search and the loop agree), and the CKDIV cycles to its first move, second move and first reversal are compared with those of the transistor run (model_error_pct).
   * - line
     - One segment driven by a fanout buffer and loaded by a segment input, with the other four segments' units on every line. Full fine sweeps at the lowest and highest tap, and the ends of every tap driven through cestrel_codebuf.
   * - pd
     - Detector aperture from fanout outputs with real loads, replica delay, resolve time and retiming margin at 3.0 and 4.0 GHz.
   * - codebuf, dac, clkdet, div8, inbuf, bias, outbuf
     - One block with its real load each, as named in the rows below.

The loop was first closed on the design-aid stand-ins in ``spice/behavioural`` and each block was then swapped for its transistors, one group at a time, with the loop locked after each swap. The stand-ins are never part of a signed-off run.

Plots
-----

Both plots are written from the same whole sign-off run as the tables below: ``doc/plots/tuning_curves.png`` by ``scripts/plot_tuning.py`` from the line bench tables of the three corners (full fine sweeps at the lowest and highest tap, and the ends of every other tap), and ``doc/plots/lock_transient.png`` by ``scripts/plot_lock.py`` from the loop bench at tt (fine code, LOCK and the quarter-phase error of every cycle after the warm-start load). ``make transistor-loop`` makes the second one again from a fresh run at tt, and ``make loop`` plots lock from reset on the model to ``doc/plots/lock_from_reset.png``.

.. image:: plots/tuning_curves.png

.. image:: plots/lock_transient.png

.. include:: datasheet_tables.rst
