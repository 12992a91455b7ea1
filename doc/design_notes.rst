Design notes
============

Each note records a design failure met while building the first closed loop, with its cause and the fix. Figures name the bench and corner that showed them, and all come from the schematic netlists unless stated.

Delay segment and DAC
---------------------

- Early sizing decks left out junction areas and wire loads and under-read the segment delay by about 35%. Sizing now uses only the netlisted xschem schematics, which carry both.
- A stronger driver on tap T0 made the first coarse step 25% larger than the rest and pulled the bank over coarse ratio down to 1.11. Every tap is now driven by the same 6-fin inverter.
- The last tap had no following stage and gave a short last coarse step. A dummy gate now loads T7 like the other taps.
- Units drawn at l=20n raised the lowest-code delay at ss_hot by about 10 ps through their off-state load. The units are drawn at l=128n.
- A DAC tree of 2-fin lvt gates with 1-fin select inverters left 0.74, then 0.30, of a step after 1 ns at ss_hot. The tree is 8-fin slvt with 4-fin select inverters (0.22 of a step at ss_hot, dac bench).
- The vfine ripple from the units' kickback stays above a quarter of the smallest step at tt (0.36) and ff_cold (0.59) in the dac bench. A larger decoupling capacitor breaks the 1 ns settling at ss_hot and a stiffer string costs power, so the row stays on the pending list.
- The dac bench read that ripple on vfine, behind the switch, while the units sit on FINE. Sampled on FINE wherever a node C crosses half the supply, the design at commit 2bca4d4 spread by 26.9 mV at code 15 against a smallest step of 25.1 mV at tt (1.07 steps), while vfine moved by 9.0 mV (dac bench, tt). The spread grows with the code, because a unit takes more charge with FINE low. The old deck also left every tap deselected, so the mux node of each segment floated. The bench now selects tap 0.
- Each pair of master segments half a period apart pulls FINE down by about 15 mV at tt for about 10 ps around their crossings. Every master crossing sits at the bottom of such a dip, so the four masters alone spread by 0.9 mV (copy of the bench deck without the slave). The slave switches with segment 1 but about 7 ps ahead of it, because segment 1 sits behind the detector replica, and nothing takes its charge back. Its kick lands inside the dip of segment 1's pair, and the crossings of the slave and of segments 1 and 3 read apart from the rest.
- Attempt 1, kept: a kick canceller (cestrel_kickcancel) behind a sixth ck0 fanout. Its first inverter carries a 4+4-fin dummy load, so two inversions take about as long as the slave's three, and node D is driven like node C and loaded like it, with a tap-inverter gate, eight bank units on the bank lines and a fine unit on FINE. At tt D falls 5 ps after the slave's C rises and rises 9 ps before it falls. With it the bench reads 10.9 mV at code 10 at tt (0.44 of a step), 6.3 mV at ss_hot (0.26) and 17.0 mV at ff_cold (0.65), and vfine moves by 4.3, 2.7 and 7.2 mV (dac bench at a583dff). Other timings of D did not do better at every code. A 6-fin PMOS and 3-fin NMOS D driver read 6.3 mV at code 15 but 12.1 mV at code 8 at tt, D within 1.3 ps of C read 12.7 mV at code 15, and a whole segment in antiphase read 17.4 mV at ff_cold (copies of the bench deck, ``doc/runs.rst``).
- Attempt 2, dropped: a stronger vfine switch shortens the dip. With the canceller, lvt switches of 24, 32 and 48 fins read 8.4, 7.6 and 6.1 mV at ff_cold (0.23 of a step at 48 fins), and 24 fins alone read 8.7 mV at code 8 at tt against 21.2 mV at 8 fins. The switch's junctions load FINE in the bank exchange, though. The codebuf bench at ff_cold, with the canceller's units and the switch as drawn, read exchange_skew 4.79 ps at 8 fins, 5.03 ps at 16 and 5.99 ps at 48, against 5 ps, so the switch stays at 8 fins.
- Attempt 3, dropped: an slvt switch of 8 fins has the junctions of the lvt one and more drive at mid-rail, but with the canceller it read 16.6 mV at code 10 at ff_cold, no better than lvt.
- Row dac_ripple then stayed pending at 0.65 of a step (ff_cold, three codes read at a583dff). The spread is a fixed pattern that repeats every period, so the slave's unit meets FINE up to 0.65 of a DAC step away from the level at the master crossings, about 0.12 ps of slave delay at the 0.19 ps mean fine step of the slow corner (estimate). Row 2 carries it, because the whole-loop run switches all five segments and the canceller on FINE, and with the canceller the quarter-phase error at tt moved from -0.278 to -0.247 ps (loop bench at a583dff). The spread moves by at most 1.7 mV a code between the codes read at ff_cold, under 0.07 of a fine step a code, so rows 4 and 5, which depend on the steps between codes, move by well under their margins (estimate).
- In the line bench, turning units on while node C was high dragged C down by 200 mV and read the unit step 6% low. The drive edge now waits until the lines and C have settled, and the bench fails if they have not.
- The first DAC crossing deck moved its code 1 ns after the operating point, while vfine was still recovering from the code buffer's undefined fine-line driver, and the recovery added 0.08 ps an edge at tt. The crossing decks now hold one CKDIV cycle before the first move and take jumps from the next falling CKDIV edge.
- At ss and -40 C the code-buffer pass of the line bench diverged in its first time steps, because the flop nodes of cestrel_codebuf float at the operating point. The buffer pass and the crossing decks give every node 10 Gohm to ground, as the codebuf bench does.

- The dac bench read the ripple at codes 6, 10 and 15, and the worst code lies elsewhere. Read at every code from 1 to 15, the design of 3a29cbb spreads FINE by 10.77 mV at code 11 at tt (0.430 of the smallest step), 6.69 mV at code 13 at ss_hot (0.280) and 16.69 mV at code 9 at ff_cold (0.634), against 0.428, 0.267 and 0.629 from the three codes. The bench now runs every code for 1.535 ns from its own operating point and writes one period of FINE, vfine and the five nodes C from 1.285 ns, and ``benches/dacripple.py`` samples FINE at the crossings. Each code's spread is within 0.18 mV of the one a period from 2.235 ns, and a 0.5 ps step moves it by 0.02 mV.
- The four master segments were thought to cancel each other's kick, because without the slave they spread FINE by 0.9 mV. That figure was read at codes 1 and 15 only, where every unit takes little charge. At the middle codes the masters alone spread FINE by 7.19 mV at tt (code 9, 0.29 of a step) and 10.55 mV at ff_cold (code 8, 0.40). Node C falls more slowly than it rises, because it carries the units' channel charge while it is high, so in each antiphase pair the falling crossing of one segment comes 5 to 7 ps after the rising crossing of the other (6.5 ps at tt, 5.2 ps at ss_hot and 7.4 ps at ff_cold at the worst code). Each pair pulls FINE down at its rising crossing and lets it back up by its falling one. Segments 2 and 4, which switch 60 ps from the slave and the canceller, alone read -1.3 and +5.8 mV at ff_cold and code 9 (0.27 of a step), so no timing or size of the canceller could meet the row. With the phase clocks high for 132 ps of the 250 ps period instead of 125, so that the pairs cross together, the same pair read 0.5 mV (copy of the bench deck, ff_cold, code 9).
- The 8-fin vfine switch left FINE to follow each kick for the 5 to 7 ps between the two crossings of a pair. A 48-fin lvt switch ties FINE to vfine's 50 fF closely enough to hold the worst code to 0.142, 0.093 and 0.234 of a step at tt, ss_hot and ff_cold (dac bench, b71bdb6). The slave's node C now crosses 2.8 mV below the mean of the master crossings at the tt lock code, against 10.2 mV before.
- The switch's junctions load FINE while the code buffer drives it in a bank exchange. With the 48-fin switch and the 20n/12p fine-line driver, the fine line rose 6.0 ps after bank 3 fell at ff_cold (exchange_skew 5.99 ps, codebuf deck). The fine-line driver is now 26n/16p, and the predriver dummies are cut from 12p/20n to 6p/16n, so each fine predriver still sees the 32 fins of a bank predriver. exchange_skew reads 4.36, 3.68 and 4.88 ps at tt, ss_hot and ff_cold, and the falling line still leads in both exchanges (by 4.3, 2.6 and 4.5 ps at the least). crossing_jump reads 1.05, 1.37 and 1.03 fine steps (line bench, b71bdb6), against 1.00, 1.15 and 1.00 in the CI run at ee61706.
- The switch's junctions also load vfine, and the larger driver's load FINE. The error left 1 ns after a code step at ss_hot rose from 0.230 to 0.249 of a step with the switch alone and to 0.250 with the driver as well. The decoupling capacitor is now 50 fF instead of 60 (0.202 of a step at ss_hot). The smaller capacitor lets vfine move more with the kicks (5.1 mV against 4.4 mV at tt), which the spread at the crossings already contains.

Ripple against rows 2, 4 and 5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ripple is a fixed pattern that repeats every period at a held code, so it adds no edge-to-edge jitter. It acts on the rows through the level that each segment's unit meets as its node C switches.

- Row 2 (quarter-phase error, 3 ps). The slave's unit meets FINE at a level offset from the mean of the four master units, and the slave's delay moves by that offset times the fine step per volt. The delay edge is set by the falling node C. Before the mend the slave's falling crossing sat 10.2, 5.9 and 6.4 mV below the masters' at the lock codes of tt (1/107, DAC code 11), ss_hot (0/76, code 12) and ff_cold (3/79, code 15), about 0.064, 0.036 and 0.038 ps with the model bench's fine steps there (0.157, 0.146 and 0.159 ps at 9f91cb6, ``tests/cases/model_*.params``) over string steps of 25.1, 23.9 and 26.9 mV (estimate). The most at any code was 14.5 mV at ff_cold and code 9, about 0.09 ps. With the mend the offsets are 2.8, 1.8 and 1.8 mV (0.018, 0.011 and 0.011 ps, estimate). The whole-loop run switches all five segments and the canceller on FINE, so the row's figure contains this term. It read 0.088, 0.165 and 0.029 ps in the CI run at ee61706, and the whole CI run with the mend is in ``doc/runs.rst``. The canceller, which took the ripple at tt from 1.07 to 0.44 of a step, moved the tt figure by 0.031 ps (a583dff). Either way the ripple's share is under 4% of the 3 ps row.
- Row 4 (segment LSB 0.3 ps at ss_hot, monotonic). From one code to the next, the level that a unit meets moves by the string step plus the change of the ripple at its crossing. Over every crossing, edge and code at the three corners, that step was 0.91 to 1.12 of the string step before the mend and is 0.93 to 1.04 with it. A step would have to fall by the whole string step to break monotonicity, and the largest grows by at most 12%. The line bench reads both rows on the analog top with every segment switching at two banks of the lock setting, which holds every DAC code. In context the largest step is 0.168, 0.162 and 0.177 ps at tt, ss_hot and ff_cold with the mend (0.167, 0.162 and 0.176 ps at 284af6b), and no step falls in context or in the sweep.
- Row 5 (dither 1 ps peak to peak). With K = 4 the lock code dithers over two fine steps, and the model takes its steps from the static sweep, so the ripple's change of a step is not in its figure. At the 12% above, the dither of 0.580 ps at ss_hot could read up to 0.65 ps before the mend, and up to 0.60 ps at 4% with it (estimate). The whole CI run with the mend gives the model bench's figure (``doc/runs.rst``).

Code buffer and clock detector
------------------------------

- With the clocked PMOS of the TSPC output stage at the supply side, the internal node shared charge onto a held-low output, which sat at 0.22 V for the whole hold phase. The clocked PMOS is now next to the output.
- Strengthening one flop stage moved the exchange skew to 4.5 ps at tt, and the larger segment unit moved it to -3.8 ps. A 2-fin output NMOS, a 3n/2p predriver and a 6n/10p line driver bring it to 0.28 ps at tt and 1.30 ps at ff_cold (codebuf bench).
- A bank exchange that lands 15 to 35 ps ahead of a falling node C moves that one edge by up to 1.04 ps at ss_hot (7.0 fine steps), 0.80 ps at tt and 0.61 ps at ff_cold, against 0.14 ps when the lines switch on the 50% point of C (line bench exchange search). In the upward exchange the fine line rises through the 10-fin PMOS of its driver faster than the bank line falls through the 6-fin NMOS of its own, so the fine unit's release kicks C up and the tail of the bank line then pulls it about 16 mV below its rail just as C starts to fall. The downward exchange is the mirror case. The matched 50% points of the two drivers (exchange_skew) do not make their charge on C cancel. Line-driver NMOS devices of 10 fins, equal to the PMOS devices, only brought ss_hot to 0.61 ps in a netlist copy, because the units' charge on C does not cancel while both lines are between the rails either. The four master segments bring a falling C every quarter period, and the exchange phase moves with the input frequency, so some segment meets the bad phase somewhere in the input range and the timing cannot be chosen to avoid it. The line drivers of the next note mend it.
- The bank and fine units are NMOS capacitors that take little charge from C until their channel forms. While C is high, a falling line adds charge to C only after it has fallen by about a threshold, and a rising line gives up most of its unit's charge early in its swing, so two lines with mirrored edges leave the sum of charge on C moving during the exchange, however strong they are. In both exchanges the line that turns a unit on is the falling one, so a line driver that falls faster than it rises lets that line lead in both. Netlist copies with stronger driver NMOS than PMOS devices (``doc/runs.rst``) brought the worst exchange ahead of a falling C under 1 fine step at every corner, with 0.75 steps at ss_hot for 14 and 8 fins and 0.82 for 10 and 6. The balance is narrow, because 10 and 8 fins gave 2.8 steps and 10 and 4 gave 3.0. The lead that cancels the charge is a voltage, about a threshold, so it costs less time on faster edges. At 14 and 8 fins it puts the falling line 6.0 ps ahead at the 50% point in the codebuf bench at ss_hot, over the 5 ps of row exchange_skew, while 20 and 12 fins keep the skew at 3.6 ps (4.9 ps at ff_cold) and the jump at 1.43 steps. The product now has 20-fin NMOS and 12-fin PMOS line drivers, with the predriver dummies to match. The line bench gives crossing_jump 1.28, 1.43 and 1.44 fine steps at tt, ss_hot and ff_cold, and the skew rows read 3.6 to 4.9 ps, which leaves 0.13 ps of margin at ff_cold (commit 948ce62, ``doc/runs.rst``). The window behind a rising C also keeps about 0.5 ps (3 steps) at +130 ps in every copy, down from 1.29 ps, and at the ss_hot update phase of the model bench the jump fell from 0.46 to 0.17 ps.
- A predriver sized for the doubled gate load of the 20n/12p drivers (6n/4p) raised the exchange skew to 7.7 to 9.2 ps. A stronger predriver NMOS alone (4n/2p) brought the skew down to 0.9 to 3.1 ps, but it also took away the lead of the falling line, and the exchange jump went back to 3.46 fine steps at ss_hot. The predrivers stay at 3n/2p, so the skew rows keep a thin margin and the code buffer delay is 3.4 to 4.5 ps longer than with the 6n/10p drivers. At the ss, -40 C crossing the exchange skew reads 5.03 ps, 0.03 ps over its row, and is listed.
- The codebuf flops are dynamic and hold no defined state at an operating point. At ss_hot the fine-line driver then fights the DAC and holds FINE at 0.56 V. Benches that start from an operating point either clock the flops before they measure or keep the driver off the fine line, and the whole-loop run starts from zero with the supply ramping.

Phase detector and divider
--------------------------

- A mid-rail resistor reference on the StrongARM made the aperture far more corner-sensitive than the replica (slow-to-fast ratio 2.7 against 1.8) and misread by about 5 ps. The reference side is the complement of the data through a matched inverter.
- The NAND SR latch loaded the StrongARM outputs by its stored state and gave 1.7 ps of hysteresis. The outputs now drive the set PMOS devices of a cross-coupled latch.
- The StrongARM stalled at mid-rail when an input swung off during regeneration. Clocked 3-fin devices (NKA, NKB) keep a path from each internal node to the tail.
- Removing the internal-node resets moved the offset to -3.5 to -5.3 ps. The resets stay.
- Retiming straight from the SR latch left 20 to 25 ps of margin, because the divider delay is close to the resolve time. A half-cycle latch open while CKR is low now feeds the retiming flop, which samples on the falling CKDIV edge (75 ps of margin at ss_hot, 4.0 GHz, pd bench).
- The TSPC divider has no DC operating point at ss_hot and ff_cold. Its bench ramps the supply from zero.
- With every wire load doubled, the resolve time at a 1 ps input was 61.89 ps at ss_hot, over the 60 ps of row pd_resolve, against 52.65 ps at 1x (pd bench through ``make margins`` at commit d7f6b59, and the whole CI run at 1764157, schematic). The StrongARM and its SR latch were built of 1- to 4-fin devices, so the fixed 0.15 fF of each net was a large share of their node capacitance. Timed from the CKR edge in the resolve run of the pd bench at commit 7a0d2bb with the old cell (ss_hot, wire loads doubled, 62.03 ps), CLK crossed half supply at 13.0 ps, the falling output OUTA at 35.8 ps, QB at 47.6 ps and Q at 62.0 ps. The latch took 26 ps of it. Its set PMOS had to pull QB past the held latch while OUTA was still falling slowly, and Q then fell through a 1-fin NMOS.
- Fix: wider regeneration devices, with no device added. The cross-coupled NMOS go from 3 to 6 fins and the PMOS from 3 to 4, the set devices from 4 to 8 and the latch NMOS from 1 to 2 (the latch PMOS stay at 1 fin). The tail and the clock driver go from 8 to 12 fins, which sharpens the common-mode fall of the internal nodes. The CKD input inverter stays at 4+4 fins, a segment input. At ss_hot with the wire loads doubled the resolve time is 54.50 ps (CLK at 14.0 ps, OUTA at 34.3 ps, QB at 44.4 ps, Q at 54.5 ps), and every row of the bench holds at the three corners at both wire loads (``doc/runs.rst``, Detector regeneration devices and bench wire loads). The retiming margin at 4.0 GHz is 63.48 ps at ss_hot with the wire loads doubled, the closest row. The detector draws 20.6 to 27.4 uW at 1x, against 16.8 to 22.3 uW before.
- The larger clock driver and tail moved the aperture 1.19 ps later at ss_hot and 1x (10.13 to 11.31 ps), and with the old replica pd_offset_ps read 0.87 ps at tt. The replica's second stage grows from 6 to 9 fins in the same ratio as the clock driver, so that its MID node carries the load that CKRB carries in the detector. pd_offset_ps is now -0.55 to 0.43 ps over the corners and wire loads. In the whole loop on transistors the quarter-phase error reads -0.11, -0.19 and -0.06 ps at tt, ss_hot and ff_cold, against -0.28, -0.48 and -0.23 ps in the whole CI run at 1764157, and -0.36 and -0.13 ps at ss_hot and ff_cold with the wire loads doubled (loop bench on the netlists of 7a0d2bb, ``doc/runs.rst``).
- The margin table of ``doc/datasheet_tables.rst`` still holds the figures of the old cell until the next whole CI run and ``make margins`` write it again.

We made the attempts below on copies of the netlists, run in the pd bench of commit 7a0d2bb at ss_hot with the wire loads doubled (schematic). Sizes are in fins, and every device not named is as in the old cell.

.. list-table::
   :header-rows: 1

   * - Change from the old cell
     - pd_resolve_ps
     - Note
   * - none
     - 62.03
     - retime margin 62.21 ps, offset -0.83 ps
   * - latch 2 (NMOS and PMOS)
     - 65.04
     - the set devices fight a stronger latch longer, hysteresis 1.44 ps
   * - set 6
     - 60.05
     -
   * - cross-coupled 5
     - 61.83
     - the added self-load cancels most of the added current
   * - set 6, latch NMOS 2
     - 60.50
     -
   * - set 8, latch 2 (NMOS and PMOS)
     - 59.71
     -
   * - set 6, cross-coupled 5
     - 59.28
     -
   * - set 6, cross-coupled 6
     - 59.57
     -
   * - set 6, cross-coupled NMOS 6 and PMOS 4
     - 58.44
     -
   * - set 6, cross-coupled 5, input pair 6
     - 59.44
     -
   * - set 6, cross-coupled 5, NKA and NKB 5
     - 62.61
     - offset -2.30 ps, outside row pd_offset
   * - set 6, clock driver 12
     - 60.77
     -
   * - set 6, cross-coupled 5, CKR inverter 6
     - 57.85
     - retime margin 59.81 ps, under its row, because DEC moves earlier
   * - set 6, cross-coupled NMOS 6 and PMOS 4, CKR inverter 6
     - 57.02
     - retime margin 59.81 ps, offset -1.74 ps
   * - set 6, cross-coupled 5, tail and clock driver 12
     - 57.64
     -
   * - set 8, cross-coupled NMOS 6 and PMOS 4, latch NMOS 2
     - 56.58
     -
   * - the same with tail and clock driver 12 (product)
     - 54.50
     - retime margin 63.48 ps, offset -0.39 ps with the old replica
   * - product with cross-coupled NMOS 8
     - 53.97
     - 0.5 ps for 4 more fins on OUTA and OUTB
   * - product with set 10 and latch NMOS 3
     - 54.74
     -
   * - product with tail and clock driver 16
     - 54.13
     - power 26.2 uW against 24.2 uW

For the replica we tried the second stage at 5 and at 4 fins first. They moved the replica by under 0.1 ps at tt and made it more sensitive to the wire load (offset -0.56 and -0.99 ps at ss_hot with the wire loads doubled), so they were dropped. A first stage of 3 fins gave 0.11 ps at tt, but it would load the master's fanout less than CKR loads the reference fanout, so it was dropped too.

Input buffer and bias
---------------------

- A feedback resistor from the first inverter's output to its input set the duty cycle by the inverter threshold and gave about 1% of offset. The AC-coupled input is biased from a separate replica inverter instead.
- At ss_hot with no clock, every stage sat at its threshold and ck0 rested at mid-rail. The second and third inverters have raised thresholds (14/12 fins, 7/6 for the second before the taper was resized for noise), so ck0 rests at a rail.
- A bias current set by a resistor from VDD spread by +30% and -21% over corners. A beta multiplier holds it to -2% and +2% (bias bench).
- An slvt input pair at ss_hot and 0.60 V common mode went into triode, with a gain of 0.8. A 96-fin lvt pair with 800 ohm loads gives a gain of 1.96 there (inbuf bench).
- The beta multiplier held the tail current within 2% at the three sign-off corners only because their mobility and resistor spreads cancel. Its current goes roughly as 1/(mu R^2), so cold silicon with high resistors and hot silicon with low resistors both add up. At ss and -40 C it gave 300.5 uA, at ff, 125 C and 0.665 V 635.2 uA, and at ff_cold with the passives at 1.15 308.0 uA, outside the 336 to 560 uA of the tail_current row (corner crossings, bias bench at 952d211 and again at c4f8b9c, schematic).
- Fix: the tail is biased from a replica of one side of the CML stage, held at a fixed fraction of VDD by a servo amplifier. The tail current is 365.0 to 521.3 uA over the three sign-off corners and the four crossings (bias bench at 04f57d9, schematic), and every row of the inbuf bench holds there.
- The 10 fF coupling capacitor with its 100 kohm bias resistor left kT/C noise on ACIN that took most of the buffer's 0.15 ps jitter share. We ran ``.noise`` on a copy of the inbuf deck at ss_hot, inputs balanced at 0.60 V common mode, and integrated the density on ACIN from 1 MHz to 2 GHz (outside CI, commit c4f8b9c). R3 gave 0.614 mV rms, found by running the copy again with R3 noiseless, which is 0.118 ps at the 5.21 mV/ps ACIN slope of the inbuf bench at that corner. C1 is now 40 fF and R3 25 kohm, so the time constant stays at 1 ns. At commit f8f9d7d the same run gives 0.314 mV from R3, and 98% of the OUTP swing now reaches ACIN instead of 94%, so the slope rises to 5.35 mV/ps and the term falls to 0.059 ps (schematic).
- The larger capacitor adds about 0.04 fF to the load on OUTP, because it sits in series with the small input of INV1. At ss_hot and 0.60 V common mode the OUTP edge from 10 to 90% went from 57.16 to 57.22 ps rising and from 68.38 to 68.44 ps falling, and its slope at the crossing from 5.47 to 5.39 mV/ps (copy of the inbuf deck at c4f8b9c and f8f9d7d). OUTN carries only its wire load, so the two sides were not matched before the change and OUTN was left as it is. The duty-cycle rows moved by at most 0.07 points at the sign-off corners and 0.11 at the crossings, the edge ratio by at most 0.003 and the power by under 0.001 mW (``doc/runs.rst``, Input buffer coupling capacitor).
- The same noise runs show a larger source that the change does not touch. NBIAS carries only its wire load, so the bias block's noise moves the tail current, which appears as common mode on OUTP and reaches ACIN through the single-ended take-off. With NBIAS held by an ideal source the noise on ACIN fell from 1.588 to 0.669 mV at c4f8b9c and from 1.604 to 0.423 mV at f8f9d7d, so the bias block adds about 1.55 mV, near 0.29 ps at 5.35 mV/ps (ss_hot, schematic). Most of it lies at high frequency, above the pole of the diode node. A 500 fF capacitor from NBIAS to VSS inside the input buffer brought the noise on ACIN to 0.454 mV, against 0.423 mV with NBIAS ideal (a copy of the deck at 125b91f, outside CI, integrated from 1 MHz to 2 GHz only). With the replica bias below it read 0.459 mV, but the jitter bench at 1e92506 still gave the bias block 0.215 ps of the 0.435 ps on OUT90 at ss_hot, because the noise above 2 GHz that the edges fold into the band passes a shunt capacitor on the servo's low output impedance. The capacitor was taken out again. A 200 kohm and 200 fF low-pass between the servo node (NSERVO) and NBIAS, outside the servo loop, then gave the bias block 0.008 ps (jitter bench at f52dd1d, ss_hot, estimate), but NBIAS came within 1% of its value only 256 ns after a 0.5 ns supply ramp at ss_hot and 192 ns at tt (a start-up deck of the bias and the input buffer outside CI). The whole-loop bench starts from zero with the supply ramping, because no operating point converges, so its loop ran on a tail current still settling. At tt it locked at 1/107 with a decision latency of 2 cycles (turns 2 and 3) against the model's 1, and model_agreement missed at 50% (loop bench at bc1e40d). The low-pass is now 20 kohm with 50 fF, and the divider that sets REF and CMREP carries a capacitor across each resistor (227, 500 and 86 fF, 10 ns on each), so that its thermal noise is shunted without slowing the start. NBIAS then settles within 1% in 10.0 ns at ss_hot, 6.7 ns at tt and 4.6 ns at ff_cold, before the loop bench's start code loads (12.6 to 13.8 ns), and the bias block gives 0.069 ps at ss_hot. Without the divider capacitors it gave 0.087 ps, 10 kohm with 50 fF 0.108 ps, 5 kohm and 10 kohm with 200 fF 0.050 and 0.040 ps but 17 and 23 ns of settling at ss_hot, and a 100 fF servo capacitor gained 0.002 ps (jitter bench and start-up deck on copies of d1c63bd, ss_hot).
- At the ss, -40 C crossing the inbuf deck finds no operating point at 0.60 V common mode (``signoff sim signoff/cestrel.toml inbuf --corner ss_hot --at temp=-40``), at c4f8b9c as at f8f9d7d, so none of its rows is measured there. With no clock MID1 sits on the replica threshold, and at that corner the raised threshold of the second inverter is not enough to move MID2 off mid-rail (0.47 V), so gmin stepping fails and source stepping fails on the second common mode. A copy of the deck with ``.nodeset`` on MID3 and CK0 reaches the operating point by source stepping and reads duty 50.94 and 50.38% and edge ratio 1.131 at f8f9d7d (50.97, 50.37% and 1.131 at c4f8b9c). With the replica bias the deck itself converges there (duty 50.71 and 50.18%, edge ratio 1.131 at 04f57d9), so the case is measured again, though the raised threshold of the second inverter is still marginal at that corner.

Replica bias
~~~~~~~~~~~~

The replica carries 1/14 of the tail current through R4 (5.6 kohm, 14 times the 400 ohm that one 800 ohm load looks like at balance, scaled by res_scale as the loads are), a 14-fin device at the pair's current density and a 4-fin tail device on NBIAS, 1/14 of the 56-fin tail. A five-transistor amplifier with an NMOS pair drives NBIAS until the drop across R4 equals that of a divider tap (REF, 0.244 VDD below VDD, from 44 and 136 kohm). The replica's pair device takes its gate from the input common mode (CMREP, 20 kohm from CKP and from CKN with 100 fF to VSS), so that the replica's tail device sees the drain voltage of the CML tail at any common mode. The current is then close to k VDD / R, with k set by a resistor ratio, and the swing at the pair's outputs is held to the same fraction of VDD. The spread of VDD / R alone is 0.83 to 1.24 of its value at tt.

- The replica's pair device first had its gate on a second divider tap at 0.644 VDD (0.45 V at 0.7 V). Its tail device then saw the drain voltage of the CML tail at the 0.45 V common mode only. The real pair follows the input common mode up to 0.60 V, where its tail device has about 0.15 V more drain voltage, and the tail current rose by about 11%. Row tail_current read 0.45 V only and was met, but at 0.60 V the tail reached 580.8 uA at ff_cold, 582.3 uA at ss_hot with the passives at 0.85 and 568.5 uA at ff, 125 C and 0.665 V, over the 560 uA limit (bias bench at 3a29cbb, schematic). Without the pair device the replica's tail drain sat at about 0.5 V, and the current reached 330.8 uA at ss and -40 C.
- Fix: the row judges the worse of the two common modes, and the replica's gate follows the input common mode through R7 and R8 (20 kohm each) onto CMREP, with C6 (100 fF) to VSS. The divider keeps only REF, so R2 and R3 are merged into one 136 kohm resistor and its compensating capacitor is 73.5 fF (10 ns, as on R1). The tail now moves by 0.5 to 1.5% between 0.45 and 0.60 V, and it lies within 348.0 to 538.5 uA at both common modes over the three sign-off corners and the four crossings (bias bench at 641b512, schematic).
- With the fixed tap gone, the replica's tail drain no longer rises with the supply, so the current is no longer trimmed at high VDD. The spread over the seven cases at 0.45 V grows from 1.43 to 1.54. The closest cases are ss at -40 C (348.0 uA, 12.0 uA above the lower limit) and ff_cold (538.5 uA at 0.60 V, 21.5 uA below the upper limit).
- R7 and R8 put 40 kohm across the 100 ohm differential source, which takes 0.25% of the swing. The clock cancels on CMREP, which ripples by 1.7 and 4.7 uV peak to peak at the 0.45 and 0.60 V common modes (copy of the inbuf deck at tt).
- C6 was first drawn at 200 fF (2 ns). After a 0.5 ns supply ramp the tail came within 1% of its value only 14.2 ns after the start at ss_hot, and at ff_cold it overshot to 695 uA because CMREP was still low, while the loop bench loads its start code at 12.6 to 13.8 ns. Fix: 100 fF, with the tail within 1% at 8.0, 11.4 and 5.6 ns at tt, ss_hot and ff_cold and no overshoot (start-up deck of the bias and the input buffer, outside CI, netlists of 641b512). A filter pole below 1 MHz is not used for the same reason: with 160 pF the tail still read 769 uA at ss_hot 100 ns after the ramp.
- The noise of R7 and R8 hardly reaches the tail, because the servo holds the replica current whatever its gate does and CMREP moves NBIAS only through the replica tail's output conductance (0.038 V/V at low frequency). At ss_hot the two resistors give 15.9 nV/sqrt(Hz) on CMREP, 5.3 uV rms of the 337.75 uV rms on NBIAS from 1 MHz to 2 GHz, and at most 0.001 ps of jitter. The jitter bench counts them, because its bias noise run reads the whole cell's noise on NBIAS.
- The amplifier's tail is a 20 kohm resistor, so the bias has no zero-current state. With NBIAS low, R4 holds RLOAD at VDD and the amplifier drives NBIAS up.
- The servo's DC loop gain is only 16.5 to 28.7 dB, so the drop across R4 exceeds that of the divider by 9.3 mV at ff, 125 C and 0.665 V and falls 2.5 mV short of it at ss and -40 C, about +6% and -1.5% of the current. The figures below include it.
- The bias draws 24.6 to 43.1 uW, 33.1 uW at tt, against 52.3 uW for the beta multiplier at tt.
- Not simulated (estimate): the amplifier pair's threshold mismatch, 10.6 mV sigma for two 4-fin devices, moves the current by about 6% sigma, and the 4-fin replica tail against the 56-fin tail moves it by about as much as the old 4-fin diode did. No row reads the bias under mismatch.

The figures come from ``signoff sim signoff/cestrel.toml bias inbuf`` at the corners named and from ``python3 scripts/deck_corner.py`` for the two passive cases, as ``make crossings`` runs them (commit c4f8b9c for the beta multiplier and 04f57d9 for the replica on its fixed tap, schematic, at the 0.45 V common mode). ``doc/runs.rst`` (Replica bias at the corners and crossings) holds the inbuf figures, and its section Replica bias on the input common mode holds those of commit 641b512.

.. list-table::
   :header-rows: 1

   * - Corner
     - tail_current_ua, beta multiplier
     - tail_current_ua, replica
     - bias_power_mw, replica
   * - tt
     - 448.1
     - 431.9
     - 0.0331
   * - ss_hot
     - 437.6
     - 372.6
     - 0.0263
   * - ff_cold
     - 455.0
     - 521.3
     - 0.0431
   * - ss, -40 C
     - 300.5
     - 365.0
     - 0.0246
   * - ff, 125 C, 0.665 V
     - 635.2
     - 518.4
     - 0.0369
   * - ss_hot, passives 0.85
     - 518.2
     - 491.9
     - 0.0343
   * - ff_cold, passives 1.15
     - 308.0
     - 394.4
     - 0.0324

Start-up and stability were checked on the netlist of 04f57d9 in the bias bench's circuit, from short decks that are not committed, at the same seven cases.

- With VDD ramped from zero in 0.5 ns (as in the loop bench), 2 ns and 200 ns, NBIAS settled to its DC value with no overshoot in every case. After the 0.5 ns ramp it is within 1% of its value 0.97 to 2.62 ns from the start, against 0.50 to 0.64 ns for the beta multiplier (tt, ss_hot, ff_cold and ss at -40 C).
- With the loop broken at the replica tail's gate, the loop gain is 16.5 to 28.7 dB at DC with unity gain at 0.24 to 1.31 GHz, a phase margin of 85 to 97 degrees and a gain margin over 37 dB. C1 (50 fF) sets the dominant pole at NBIAS.
- In the inbuf bench NBIAS ripples by 0.63 mV (tt) and 0.95 mV (ff_cold) peak to peak at 0.45 V common mode, against 5.2 and 6.4 mV with the beta multiplier, and its mean lies within 0.01 mV of the DC value.
- C1 was first drawn at 200 fF (4f72a04), with a phase margin of 90 to 98 degrees. NBIAS then took up to 9.0 ns (ss_hot) to come within 1% after the 0.5 ns ramp, slew-limited by the amplifier's tail current of about 12 uA, while the beta multiplier followed the supply. Fix: 50 fF. The bias figures are unchanged and the inbuf figures moved by at most 0.06 points of duty cycle.

We tried three other forms on edited copies of the cell netlist of 4f72a04 in the bias bench (schematic), and none is in the product. The first two copies lack the netlister's junction areas and wire loads, which do not enter the DC figures.

.. list-table::
   :header-rows: 1

   * - Change from the replica bias
     - Lowest, highest tail_current_ua
     - Note
   * - none
     - 365.0, 521.3
     - kept
   * - no replica pair device, R4 at 4.9 kohm
     - 330.8, 507.8
     - the replica's tail drain at about 0.5 V against 0.13 to 0.20 V in the CML tail, low at ss and -40 C
   * - amplifier tail from NBIAS (2 fins) in place of R5
     - 361.5, 519.4
     - a zero-current state, and the supply-ramp transient aborted (time step too small) at ff_cold, at ss and -40 C and at ff_cold with the passives at 1.15, in the last two before NBIAS had reached 0.3 V
   * - amplifier pair 16 fins, loads 8 fins
     - 367.9, 536.9
     - half the pair's offset, but 4% from the limit at ff, 125 C and 0.665 V
- The jitter bench puts the added random jitter on OUT90 at 0.827 ps rms at ss_hot, against the specification's 0.35 ps, and three quarters of the variance is the bias block's noise (0.718 ps alone, estimate, schematic, jitter bench at db72b49). NBIAS carries about 25 nV/sqrt(Hz) of device noise, flat to about 5 GHz, because nothing filters the beta multiplier's output. The tail (56 fins against the 4-fin diode) turns it into about 90 pA/sqrt(Hz) of tail current, and OUTP is read single-ended through C1, so the common-mode step that this current makes at OUTP reaches ACIN in full above the coupling node's corner. It is mended by the replica bias and its NBIAS low-pass (below).
- On a netlist copy of cestrel_bias with 200 kohm in series with its output and 200 fF from NBIAS to VSS (a corner of about 3 MHz at ss_hot, no d.c. change), the bias share falls to 0.009 ps and the total to 0.408 ps at ss_hot (jitter bench at 02733db on a netlist copy). The rest is white noise of the inverter taper (0.239 ps, mostly the first inverter, which its slow input keeps in transition), the slave segment (0.206 ps), the CML pair and loads (0.193 ps) and the coupling node (0.129 ps). Still over 0.35 ps.
- On a netlist copy of cestrel_inbuf with C1 = 40 fF and R3 = 25 kohm, the coupling node falls from 0.129 to 0.063 ps at ss_hot and ACIN rises at 5.34 mV/ps instead of 5.20. With the bias copy above as well, the total is 0.390 ps at ss_hot, so the specification is still missed, by the white noise of the taper, the slave segment and the CML pair (jitter bench at db72b49 on netlist copies, ``doc/runs.rst``, Jitter bench).
- Three changes were made in turn, each run through the jitter bench at ss_hot (estimate, schematic, ``doc/runs.rst``, Jitter bench on the mended input buffer):

  - C1 at 40 fF with R3 at 25 kohm (f8f9d7d) halves the coupling node's term, 0.129 to 0.059 ps.
  - The replica bias with its NBIAS low-pass (f52dd1d, 200 kohm and 200 fF) takes the bias block from 0.718 to 0.008 ps. The total is then 0.378 ps, still over the row, with the taper at 0.224 ps as the largest term. The low-pass was later made faster for the start-up (above), which leaves the bias block 0.069 ps.
  - INV1 and its replica at 8 fins and INV2 at 14/12 (from 4 and 7/6) halve the variance of the first inverter, which its slow input keeps in transition for longest. The total falls to 0.332 ps, and to 0.340 ps with the faster low-pass, with the slave segment (0.206 ps), the taper (0.162 ps) and the CML pair (0.159 ps) as the largest terms. Scaling INV3 to 28/24 as well gave 0.333 ps, and INV1 at 12 fins 0.339 ps, because its gate slows ACIN and raises the pair's term.

Parked input
~~~~~~~~~~~~

- With the input parked at its common mode and no clock, ACIN sits on TRIP and the first inverter on its own threshold. The raised thresholds of the next two inverters left only about 0.2 mV on ACIN before ck0 changed (a d.c. sweep of a current into ACIN on the nominal devices at tt, a scratch deck at 3a29cbb), against 1.2 mV rms of noise on ACIN from 1 MHz to 50 GHz. The parked input therefore toggled ck0 on noise even without mismatch, and the clock detector could have missed a stopped clock. The mismatch bench's parked check on that buffer failed the nominal devices and 28 of the 40 seeds at tt, each by ck0 changing two to four times under pushes of six times the noise (``doc/runs.rst``, Parked input under mismatch).
- Fix: R4, 500 kohm from MID2 back to ACIN, gives the buffer hysteresis at rest. Each rest state then holds about 14 mV on ACIN (the same sweep at tt, 13.6 mV for the stronger state of the nominal devices), against 6.7 to 8.0 mV for six times the noise at the three corners, and mismatch between INV1 and its replica only sets which state is the stronger. At 4 GHz C1 holds ACIN and the feedback moves it by under 1 mV. A low-pass in the feedback (2 x 250 kohm with 20 fF) was tried and dropped, because the jitter bench read about the same with it (0.355 ps against 0.357 ps). The inbuf rows moved by at most 0.22 points of duty, 0.003 of edge ratio and 0.001 mW (inbuf bench at 952d544), and every seed passes the parked check at the three corners.
- With R4 the jitter bench reads rj_rms_ps 0.357 ps at ss_hot, against 0.340 ps without it, so row random_jitter is missed. The bench starts its input run from the parked operating point and kicks from the 12th cycle, 3 ns in. With R4, ACIN starts from a rest state 14 mV off its running level and settles with the 1 ns time constant of C1 and R3, so the first kicks fall on a drifting edge, the floor of the empty cycles rose from 5.9 to 13.6 fs, and the pair's share from 0.160 to 0.194 ps. A copy of the bench with the kicks from the 40th cycle (10 ns) read 0.3531 ps without R4 and 0.3534 ps with it, with floors of 6.1 and 6.6 fs. R4 therefore leaves the jitter as it was, but the estimate moves by 0.013 ps with the cycle at which its kicks start, and with a settled start it is over the 0.35 ps of the specification with or without R4. R4's own current noise is a twentieth of R3's in power, which bounds it under 0.014 ps and 0.0003 ps of the total at ss_hot (arithmetic, the bench leaves R4 out of its coupling noise). The kick step was also found to hold the estimate low (Jitter bench, below), and with it resolved the bench reads 0.356 ps at ss_hot without R4. Row random_jitter is listed in ``signoff/pending``.

Stopped clock in the divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- When the forwarded clock stopped with ck0 high, INB held stage 1 evaluating. In the count where Q1 stayed low, stage 2 held with both clocked devices on Q2 off and B2 high, so Q2 floated. At ss_hot it leaked up, and stage 3, clocked by that mid-rail Q2, ran as a three-node ring. CKDIV then kept running without an input and the clock detector raised CLKOK again. A stop after 26 input cycles from power-up gave 324 CKDIV edges in the 60 ns after the stop, and six of the eight stop counts gave 1 to 324 (scratch deck of the fanout, divider, clock detector and CKDIV loads at 08d3368, 2 ps step, schematic).
- Leakage sets the drift. A 2-fin lvt PMOS leaks 2.8 times as much as the NMOS when off at ss_hot (12.4 against 4.5 nA), and the NMOS 3.5 times the PMOS at ff_cold (31 against 9 pA), so a floating node rises when hot and falls when cold. Every dynamic node of a TSPC stage floats in one phase or the other: Q while the stage holds, B and sometimes A while it evaluates.
- A first mend held only the Q nodes through their hold phase. At ss_hot the B nodes of the evaluating stages, left low after a toggle, rose by about 30 mV/ns, and Q2 and then Q1 drifted through mid-rail. Four of the eight stop counts still ran, with 14 to 18 edges in 60 ns (same deck, netlist copy).
- A Q keeper that took A as the inverse of Q in the hold phase flipped the stage at the start of hold, because A is still at its evaluation level then and its own pull-up weakens as Q moves. The divider stopped dividing, so every Q keeper has its own inverter (Q3 uses the output buffer's Q3B).
- Fix: each stage holds A, B and Q in both phases with 1-fin keepers, 40 devices in all. The Q keepers act only while the stage holds, the B and A keepers only while it evaluates, and each B and A keeper is driven from an inverter of its own node, so it turns on only once the node has settled and never fights an evaluation. With the keepers the same deck counts no CKDIV edge in 220 ns after a stop at any of the eight counts, with ck0 stopped high or low, at tt, ss_hot, ff_cold and the two crossings, and CLKOK stays low from 40 ns after the stop (``doc/runs.rst``, Divider with a stopped clock).
- The keepers' load delayed CKDIV by 31 ps at ss_hot (119.2 against 87.9 ps after a rising IN edge, div8 bench on a netlist copy), which would have moved the code buffer's update phase and the detector's retiming. Floating nodes no longer matter once every node is held, so the stages use slvt devices, and the Q1 pull-up and the B2 and B3 discharge devices have 3 fins. The divider delay is then 83.6, 60.7 and 46.1 ps for a rising CKDIV and 75.8, 55.4 and 42.5 ps for a falling one at ss_hot, tt and ff_cold, against 87.9, 62.2 and 45.9 ps and 75.8, 54.3 and 40.5 ps before (div8 bench at 4.0 GHz, ``signoff sim`` on each netlist). The input inverter stays lvt, because it is the copy of a segment input that loads its fanout branch. The divider draws 12 uW at 4.0 GHz at tt, against 6 uW before.

Control logic
-------------

- A four-step bank crossing left the fine line undriven for half a cycle in both directions, because the codebuf applies FON and FOFF on the falling CKDIV edge while fine_vfine moves on the rising edge. The crossing takes five steps, and each change of the fine line's source connects the new source before the old one is released.
- In the search bench, a first read of the lowest code forced to "less" on a line whose lock point lies in coarse 0 left the scan unarmed until the band above 3T/2, and the search chose the crossing at 2T. Only that first read arms the scan inside coarse 0. On the product line the case needs the lowest code within the detector noise of T/2 while coarse 0 still reaches T, so the fine range of one segment would have to span T/8 (31 ps at 4.0 GHz), against about 23 ps at slow. Every read is a majority of four samples, and the bench keeps the case as a known answer for the tie rule.
- The search takes the detector level only through if conditions. An unknown level in the reset test then reads as "less" and ends in CAL_FAIL with every output known, where arithmetic on the level would have made the codes unknown.

Whole-loop bench
----------------

- The first lock-point search bisected the coarse setting as if the detector decision were monotonic over the whole range. The detector knows the phase only modulo one period, so the search settled on the highest coarse setting at two periods. The search now scans coarse settings upward from the lowest code, as the start-up does.
- A behavioural stand-in named its digital nodes b0 and c0, which ngspice takes as the ports B0 and C0 because node names ignore case. Bank and select lines sat at half the supply. The stand-in nodes now carry a suffix.
- The Icarus shim of d_cosim hangs on a port wider than 32 bits. The cosimulation host splits its outputs over two ports.
- A $fatal in the host prints its line but does not stop ngspice, which exits with code 0. The bench fails on any FATAL line in the log.
- Dynamic gmin stepping crashed ngspice on the deck with design-aid stand-ins, and with every block on transistors no stepping method found an operating point. The whole-loop run starts from zero with the supply ramping up in 0.5 ns, as at power-up.
- With the lock-point search holding the code lines on ideal sources, the warm start came out two to three codes below the lock point of the transistor loop, because the codebuf lines carry the units' kickback. The search now drives the lines through cestrel_codebuf.
- A 2 ps maximum step moved OUT90 against OUT0 by 0.32 ps compared with 0.5 ps, and 1 ps moved it by 0.07 ps (whole-loop deck at tt, first 4 ns). The loop keeps a 1 ps maximum step.
- The lock-point search first ran at a 2 ps step to save time. Every segment then read 0.3 to 0.5 ps long, so the warm start came out one code low at tt and four low at ff_cold, where the transistor loop climbed for the whole run and never declared lock. The search now runs at the loop's 1 ps step. In the whole sign-off run the first code it reads as long was the loop's upper dither code at tt, one code above it at the other runs, and two above it at ss_hot with wire loads doubled.
- At ff_cold with wire loads doubled, the operating point of one lock-point search run failed. A run whose operating point fails is simulated again from zero with the supply ramping, and the decision is read once vfine has settled.
- The whole-loop run took 35 to 44 minutes a corner in the first whole sign-off run, over the 30 minutes allowed. About 7 CKDIV cycles went to the register writes before the first counted decision, 18 cycles were simulated after lock where 10 show the hold, and the search read 12 decks. The writes now start on the edge that releases the internal reset and the lock count is written after the start, the monitor stops ngspice (``stop when``) once LOCK has been high for 10 cycles, and the search reads about 7 decks (see the next notes). At tt the loop now loads its start code at 12.6 ns and stops at 68.6 ns, against 85 ns before (``doc/runs.rst``).
- In the whole sign-off run at 80f8df7 the loop bench still took 31 to 35 minutes a run, of which the search took 4 to 6, the fit 3 to 5 and the transistor loop 23 to 26. The search now sweeps one segment in the slave's place at both ends of every setting (about 15 s) and at every 16th code of a setting it looks into (about 7 s), and predicts the excess at any code from that sweep, offset onto the nearest code read on the analog top. A code predicted 5 ps or more from the threshold takes its decision unread, and the two codes on either side of the lock point are always read. At ff_cold the search read 5 decks instead of 11, and its predictions of the codes it left unread were within 0.5 ps of the decks read at 80f8df7. The fit runs beside the transistor loop, one deck at a time. The trusted start is written before the fine code, so the start code loads one cycle earlier, and the run stops one cycle after the first move that follows lock (LOCK high for 7 cycles instead of 10). At ff_cold the bench took 24.1 minutes and 25.3 with wire loads doubled (``doc/runs.rst``).
- In the whole CI run at 9a14789 the search at tt with wire loads doubled read 11 decks (8.2 minutes). The detector threshold that the search places between two adjacent codes is not the same in every setting: it lay at -0.97 ps in setting 0 and between -1.35 and -1.00 ps in setting 1, where f = 65 read "less" at -1.00 ps. No code below it was then predicted to reach the threshold, and the search fell back to bisecting from f = 56. The threshold is now bounded by the codes read in the setting searched. Replayed on the decks of that run the search reads 7 decks, and in the whole CI run at 09c4223 it read 7 in 4.8 minutes.
- With the hold cut, the run stops early in the second half of a dither, and the mean over every edge after lock weighted the lower code about five times as much as the upper one. The quarter-phase error is now the mean of the two dither codes' own means, each taken from OUT0 edges at least four edges (1 ns) after a code change, while vfine still settles. This is also the error that the fit predicts.
- The bench's own search took the first coarse setting whose top code reads "less", so at tt with wire loads doubled it found (0, 143) and started the loop two codes below the top of f. It now applies the room rule of the logic: above f = 107 it reads f = 0 of the next setting and, if that reads "more", keeps whichever setting leaves more room on both sides.
- Bisecting f took 8 decks a setting, about 4 minutes at tt, and the room rule could add another 9. Each search deck now also times one edge through the four segments, and the fine characteristic, which is common to every setting, gives an estimate of the lowest code that reads "less". The decisions on both sides of the estimate confirm it (7 decks in all at tt, against 12 with bisection). An estimate from ckd against ck_ref was about 10 codes low at tt, because at lock ckd trails ck_ref by the replica delay (about 8 ps), so the excess is taken as 4 D_seg - T, which is near zero at lock.
- At ff_cold the search deck, which then left out the wire loads of the top level, put the lock point at (3, 79), while the loop settled on 77 and 78. The loop started only one code below its own lock code, reversed on its second move, and model_error_pct read 50 %. The search deck now takes the body of the analog top as it stands, wire loads included, less the blocks that have no operating point. That moved the lock point in setting 2 from 129 to 128 but left it at 79 in setting 3, where 78 still reads "more" by 0.3 ps in the static deck. The model run therefore starts as many codes below its own lock code as the loop started below the upper code it dithered on, so both runs answer the same step.
- With the provisional ff_cold taps and fine table, the model's own lock code in setting 3 was 80, the first code of a bank. Its move onto that code took the five-step crossing, the reversal came 4 cycles late against the loop's, and model_error_pct read 33 %. The model run now takes the segment delay and the fine steps that the fit measures at the searched code, and looks for its lock code in the loop's own setting, so it settles where the fit predicts.
- A move log passed to the cosimulated logic as ``+moves=moves.txt`` stopped ngspice with "Undefined parameter [moves.txt]", because ngspice reads a name after ``=`` in the d_cosim arguments as a parameter. The monitor logs to ``moves.txt`` in the run folder when the argument is left out.
- With the provisional tt parameter set, the model's lock code lay 0.02 ps above the period, inside the 0.1 ps metastability window, so its first reversal came 18, 24 or 52 cycles after the start depending on the seed, against a deterministic transistor run. The model run of the loop bench uses no detector noise and no metastability window, because the transistor transient has neither.
- In the whole CI run at 3e519b1 the loop at ff_cold locked, but model_agreement gave no value, because the start code loaded twice (5.32 and 15.32 ns) and the decision log started again at the second load. With the keepers the divider's CKDIV rose 0.32 ns into the supply ramp and first fell at 2.32 ns. That one pulse lifted the clock detector's node from 0 V to only 0.364 V, about its threshold, so CLKOK rose at 2.45 ns and fell again at 3.61 ns until the second pulse at 4.32 ns (a 9 ns copy of the loop deck with CLKOK probed). The host had preset on the first rise of CLKOK, and the logic held the start across the loss that followed and loaded it again, as it is built to. The host now presets at the first falling CKDIV edge where CLKOK is high and has not fallen since the edge before. The detector's short first CLKOK pulse from a discharged node is listed in ``signoff/pending``.

Sign-off configuration
----------------------

- In the first whole sign-off run every block-bench row failed with "has no schematic", although the same decks ran under ``signoff sim``. A whole run simulates decks on each cell's schematic netlist, and only ``netlist`` was set. ``[library]`` now also names the netlisted schematics as ``schematic``.
- ``signoff sim --at`` places any bench at another temperature and supply, and a command bench at other passives, but it refuses res_scale and cap_scale for a deck that never names them. The corner crossings with the passives at the opposite spread run the deck benches through ``scripts/deck_corner.py``, which writes the same header (models, seed, temperature and parameters) ahead of the deck. Its bias figure at ff, 125 C and 0.665 V matched signoff's to every printed digit.
- signoff starts the runs of a whole run in the order of the rows, and the specification's rows come first, so the three line runs and five of the six loop runs start together and the loop at ff_cold with wire loads doubled waits for the first line run (about 22 minutes in the run at d5ce9fe). That chain, about 48 minutes, and the model bench of the circuit fault after it set the CI time, so the line and loop benches and the model bench's own transistor part must stay short.
- ``--corner`` judges every row at the corner it names, including inbuf_power, which the specification sets at tt only. Its figure at the crossings is recorded but is not a miss.

Model bench
-----------

The block benches did not predict the first closed loop. At the loop's codes the line bench read 61.8, 61.2 and 62.2 ps a segment at tt, ss_hot and ff_cold, while the loop's quarter-phase errors put the slave at about 62.1, 62.0 and 61.9 ps, and the master implied a detector offset of -1.6 to -2.4 ps after the replica against 0.3 ps in the pd bench. We ran the analog top at a held code in a periodic deck at 4.0 GHz, with the code lines through cestrel_codebuf, and measured every segment, the slave and ckd against ck_ref. At tt and code 1/107:

.. list-table::
   :header-rows: 1

   * - Deck
     - Segment 1
     - Segment 2
     - Segment 3
     - Segment 4
     - Slave
     - OUT90 - OUT0 - T/4
   * - analog top at a held code
     - 62.28
     - 62.32
     - 62.81
     - 62.38
     - 62.13
     - -0.31
   * - the same without the top level's wire loads
     - 62.29
     - 62.29
     - 62.82
     - 62.06
     - 61.68
     - -0.74
   * - line bench as it was
     - 61.77
     -
     -
     -
     -
     -

Delays are in ps. The loop itself dithered between 106 and 107 with -0.39 ps, which the first row gives once half a fine step is taken off. The causes, largest first:

- Wire load on the segment ports. In the master every net between two segments carries three wire estimates of 0.15 fF (each segment's own port and the line level), and ck90 carries the same. The line bench had only the segment's own 0.15 fF on its output and read 0.64 ps short at tt, plus 0.12 ps for its input net. The line bench now loads both nets as the master does. At ss_hot the lowest code reads 51.2 ps instead of 49.6 ps (line bench options ``--tap 0 --codes 0-1``), still under the 56 ps budget.
- The top level's own wire loads. A deck that instantiates the top's blocks without ``spice/cestrel_top.sp`` leaves ckd and ck90 0.15 fF light, so the slave reads 0.45 ps fast and ckd 0.3 ps early. The loop bench's lock-point search deck still lacks them. The model bench builds its deck from the body of cestrel_top.sp, so it carries every load of the top.
- Kickback on the shared select and bank lines. Each segment's loaded node and tap select kick the lines that cestrel_codebuf drives, at the segment's own phase. Segment 3 switches while ck0 falls, when segment 1 and the slave switch the other way, and is 0.5 ps slower than segments 1 and 2. With ideal sources on the bank lines (on the deck without the top's wire loads) segment 1 slowed by 0.20 ps, the slave by 0.37 ps and segment 3 by 0.02 ps. The line bench holds the other segments static and cannot show this.
- The detector in its context. Driven by segment 4 and sampled by its own fanout branch, the detector flips with ckd 7.18 ps after ck_ref at tt, 0.72 ps ahead of the replica's 7.90 ps, where the pd bench gives an offset of at most +0.32 ps (ss_hot). Together with the master's four segments reading 1.3 ps longer than four slaves, this is the -2.0 ps that the loop implied.

Three candidates were ruled out on the same deck: a 20 pF capacitor on the fine line moved no delay by more than 0.03 ps, so the vfine ripple is not the cause, and neither a 10 ps ck0 edge nor a 50.8% ck0 duty cycle moved any delay by more than 0.03 ps.

The model takes one delay for every segment, so the model bench measures the slave in the loop's context and gives the detector an effective offset that places the master where the transistors place it. It sweeps one segment in the slave's place (fanout in, output buffer out, every f of the lock setting and both ends of every tap) for the shape of the curve, and shifts the whole curve to the slave's delay in the context deck at the code nearest the lock point. The effective offset is 4 D_slave + (A - E) - T, where E is ckd after ck_ref at that code and A the same skew at the detector's flip, found by shifting the reference branch alone in five context runs. The master and slave are measured at the code itself, so the kickback and the loads of every block are those of the loop.

With these parameters the model's lock point at 4.0 GHz is the upper code on which the transistor loop dithered at every corner, and its quarter-phase error lies 0.07 to 0.10 ps from the loop's (``doc/datasheet.rst``, Model fit).

Further notes from building the model bench:

- Near the flip the detector's decision can toggle from cycle to cycle at a fixed skew (ss_hot, 0.15 ps from the flip). The flip search first failed on this as an unsettled run. A run whose decision still toggles in its last two cycles is now taken as the flip itself.
- The first drift run placed the lock point at f = 107 of the 4.0 GHz setting. At ff_cold that needs a 237 ps period, outside the input range, and the model's period assertion fired. The run now takes the setting whose f = 107 lies nearest 250 ps inside the input range, with a setting on either side.
- A relock was first judged while the drift kept ramping toward 40%. From coarse 0 at ss_hot, a delay drift of +32% put the lowest code's master delay above the period, and the restarted search armed on a "more" from the wrong-sign band and locked at two periods (3/62). A drift of that size lies far outside the corners, but it shows that nothing below the lowest code guards the start. The run now holds the drift 2% past the range end and counts a relock only on the lock point of the setting it chose.
- At the product's own update phase the slave meets a second window of the bank exchange, behind its rising node C. The code buffer's lines follow the falling CKDIV edge through the divider branch, div8 and the code buffer (113.9 ps from ck0 to ck_local and 42.7 ps more to the bank line at ss_hot), while the slave's node C falls 37.5 ps after ck0. The lines therefore switch 52.8 ps after the falling node C at ff_cold, 78.5 ps at tt and 119.2 ps at ss_hot. At ss_hot that is a few ps ahead of the rising node C, and the downward exchange at f = 80 moves one falling input edge by 0.46 ps (3.0 fine steps), over the 2 steps of the crossing budget (model bench). The crossing decks place this window from about +115 to +150 ps at ss_hot, with 1.29 ps at +130 ps. The dither row holds at 0.82 ps, but about 10 ps more latency on the CKDIV path, for instance from the logic's clock input, would put an edge 1.3 ps off. Not mended yet. With the windows of the ss_hot crossing decks, an update about 30 ps earlier would place all three corners between the two windows, so a shorter CKDIV path to the code buffer is a candidate next to the driver and charge fixes listed under the code buffer.
- The first run of the segment_fine_unit fault stopped the model bench before the dither run. With the 6-fin fine unit the delay steps back by 0.97 ps at the boundary, and the bench refused to count the exchange jump in that step, so the dither row was not measured at all. The jump is now counted in mean fine steps of the sweep. On a copy of the tree at commit 89da61b with the fault applied and the netlists made again, the model bench at tt then measured an exchange jump of 1.15 ps, because the exchange now swaps a 4-fin bank unit for the 6-fin fine unit, and the dither row missed with 1.492 ps.
- In the whole CI run at d5ce9fe the segment_fine_unit fault ran the model bench's dither run at ff_cold for over 10 minutes without an end, and the run was stopped 65 minutes in. The tasks that ramp the drift set each step as start + (target - start) i / n, which can miss the target by the last bit, and the dither loop waited for the drift to equal its target. With the faulty fine unit's table it never did. The last step now lands on the target itself, and the dither loop waits for the ramp task to finish instead of comparing reals. The same faulty parameter set then finished its dither run in 13 s (dither 42 ps).
- In the first whole CI run with the fit inside the loop bench, the fit at ss_hot with wire loads doubled stopped with "edges not settled: -237.7 to 12.34". At its code ckd came 12.3 ps after the reference edge, and the last reference edge of the context run lay 11 ps before the end of the run, so its ckd edge fell outside the run and the skew was taken from the cycle before. The skew is now read only from reference edges at least half a period before the end, and a unit test places ckd 12.3 ps after the last reference edge in both signs.
- In the whole CI run at b59965b, the first with the kick canceller's sixth fanout, the model bench's input-buffer deck at ff_cold aborted with "Timestep too small" at node ckp, and the bench and the segment_fine_unit fault, which reruns its dither row, gave no figures. The deck left CKP and CKN without their wire loads and its fanout loads without junctions. With both the same deck runs at every corner. Every fit deck that still aborts on its time step is now rerun once with gmin at 1e-15, which moved no edge by more than 0.01 ps on decks that run either way.
- In ``make margins`` at cdf564d the model bench at tt with the wire loads doubled printed dither_pp_ps = 31.233. The bench measures in the first coarse setting whose range spans a quarter period, without the search's room step, and there that is setting 0 at f = 142. Its drift run crossed the top of f, the search restarted and relocked at 1/50, and the relock was counted as dither. The loop's own search, which takes the room step, locks at 1/66. Not mended yet: the bench must choose its setting with the room step, as the loop and mismatch benches do, and the miss stands in ``signoff/pending`` (wire2x_dither).

Model and logic bench
---------------------

- The first parameter reader looked names up with a case statement on strings, which Icarus 13 compared with the wrong width, so every entry was taken as jump_ps and the file was rejected as repeating it. Names are now compared with ``==`` in a loop over the list.
- Icarus 13 does not accept an automatic variable declared in an always block, which the detector used to keep the time of each reference edge for its decision thread. The edge time is now passed as the argument of the forked task, which is evaluated before the thread starts.
- The fine-line and select checks of the model fired at time zero, when the logic outputs are still unknown before reset. They now judge only known lines, and unknown outputs are left to the assertion that starts once reset has been seen.
- At ss_hot coarse 3 spans only 363 to 448 ps of master delay from the recorded line figures, and 368 to 453 ps in the set that the model bench measured, so a warm start there walks to the top of f instead of reaching two periods, and the warm-start case of design review R5 could not fail without the scan. The case runs on the slow line of the review (``model_slow_budget.params``, coarse step 18 ps), where coarse 3 spans 415 to 519 ps. Without the scan the logic then locks at 500.8 ps of master delay and the case fails, as the logic fault shows.
- In the first logic fault run, the lock at two periods failed the monitor on every CKDIV cycle, 208 failures for one event. The monitor now counts each stretch of LOCK at two periods once, and the same run gives 3 failures.
- The first parameter sets were linear fits of the line ends and put the lock points up to 13 codes away from the transistor loop (tt at 1, 112 to 113 against 1, 106 to 107). The logic bench checks codes against the lock point of the model's own line, so the cases do not depend on that gap. The sets measured by the model bench lock at 1, 106 to 107, at 0, 74 to 75 and at 2, 128, the transistor loop's codes, and they replaced the fits.

Divider stand-in
----------------

The settling run replaces cestrel_div8 by a stand-in that ``scripts/div8fit.py`` fits at the corner. It keeps the drawn input and output inverters and puts an XSPICE divide-by-8 between INB and Q3B, whose last-stage delays are set so that the stand-in repeats the drawn divider's rise and fall delays in the same fixture.

- In the first stand-in the digital output of the last stage was named q3b. Node names in ngspice ignore case, so it was the analog node Q3B that its dac_bridge drives, and Q3B sat at 0.35 V (the bridge's undefined level) for every other half of the CKDIV period at tt. The digital nets now carry a ``d_`` prefix.
- A deck that includes the cell netlist and then the stand-in keeps the drawn divider, because ngspice keeps the first definition of a subckt and only warns. A check run built that way at tt read the drawn delays (61.94 and 53.97 ps). The fit writes the cell list without the divider (``div8fit_cells.spice`` in its folder) for its stand-in runs, and it fails a run whose log reports a redefinition.

At commit c06a271 the check runs repeat the drawn delays within 0.03 ps at tt, ss_hot and ff_cold (``fit_div8`` at 4.0 GHz on the header and cells of each corner's loop run folder). The stand-in's CKDIV edges are 8 to 10% faster from 20 to 80% than the drawn ones, although the Q3B ramp is set to the drawn 20-80% time.

Master line stand-in
--------------------

The settling run of the loop bench replaces the four master segments by timed stages whose delay follows the code lines, fitted at the corner by ``scripts/masterfit.py`` and calibrated on the analog top at the two codes that decide the lock point.

- The first stand-in used the XSPICE ``delay`` model with its delay-control input. That model stores one input sample per transient step (TSTEP, 1 ps here) and rounds the delay to whole steps, so it cannot show a fine step of 0.15 ps a segment. Each segment is now a ramp timer: an input edge starts a ramp, and the output takes the edge once the ramp passes a level set by the code.
- With comparators 5 mV wide and the ramp started by a sharp threshold on the input, the switching fell between time points, and seven fine steps of 0.28 ps in four stages read from 0.06 to 0.82 ps (behavioural deck, 1 ps step). The ramp now integrates the input itself and the comparators are 0.1 V (10 ps) wide. The same steps then read 0.278 to 0.279 ps.
- Ramps charged from a pure current have no operating point, and after the drawn output stage and the swinging unit loads were added, every stand-in search deck at tt failed its operating point and fell back to the power-up deck, whose readings do not compare with the transistor decks. The ramps now charge through a conductance toward 4 V (time constant 400 ps), the code table is mapped through the exponential, and the output state has a weak pull to mid-rail. The stand-in decks at tt then found their operating point.
- One shift of the stage offset by the mean error of the first readings left the stand-in 0.3 ps off at tt, because a stage's delay does not move by exactly one ps a ps of offset. The offset is now found by the secant method, and at tt it converged in two rounds to within 0.01 ps.
- The drawn master's nodes kick the code lines that it shares with the slave, and the stand-in first missed most of that. In the loop context at tt, code (1, 106), the slave's delay read 62.231 ps with the drawn master (context deck of ``scripts/modelfit.py``), 62.389 ps with the stand-in's unit loads on the supply and its select-gate loads on their bulk, and 62.340 ps with the units on a node that swings against each stage's input. With that last stand-in the settling run at tt settled 0.08 ps from the whole transistor loop in quarter-phase error (-0.198 against -0.280 ps at 09c4223). The select gates now also have their channel on each stage's output, where the taps and the multiplexer swing, and the context deck reads 62.283 ps. The stand-in first read the select and bank lines linearly, and with swinging loads their ripple moved its delay by up to 10 ps, so it now reads them as logic levels.
- The first settling run at ss_hot stopped 0.37 ns into the supply ramp on a time step too small, at nodes of the stand-in master and the bank lines. The first 1.5 ns ran with either stand-in alone, and with both once the code lines were read through 50 mV steps instead of 20 mV. The input level of each stage is also kept free of clipping.

Control logic at limits and mode changes
----------------------------------------

The old logic and model below are those of commit 4a5abf3, run with the testbenches of commit a925005 on a copy of the tree (``sh tests/rtl/run.sh`` and ``python3 benches/logic.py``). Every case named passes at a925005.

- The clock-lost flag cleared the lock detector asynchronously, and the sequencer (through mode_next) and the sticky loss bit sampled the same net. ``tb_ctrl`` now drops CLKOK from 20 ps before to 20 ps after a CKDIV edge while CKDIV runs, and lets each mode bit whose next value the raw flag moves within a 10 ps setup window resolve to either value. On the old logic the flag moved the sequencer's next state at every offset, and a search whose mode resolved to IDLE at -6 ps stayed there with ENABLE = 1, no search and LOCK low. Unused mode codes 6 and 7 also held for good (``tb_sequencer``). Only the lock detector now keeps the asynchronous clear. The sequencer and the sticky bit take CLKOK through a two-flop synchroniser behind a hold that falls at once, and codes 6 and 7 continue as WAIT.
- With the synchroniser in place, the sequencer still saw the clock present for two edges after a stop. A trusted warm start written on the first edge of the returned clock was taken on the stale flag and undone by the loss one edge later, and the loop searched instead (``tb_ctrl``, trusted start on edge 1 of the returned clock). On the old logic the same write was dropped outright, and a RESTART written as the clock returned to an idle loop left it idle. Start requests are now held while the clock is reported lost, and one taken in the three edges before a loss shows is held again.
- A search result within one code of an end of f in coarse 0 or 7 restarted the search without end. On the old logic the logic bench case cal_fail_top_3g0 (lock point on f = 142 of coarse 7 at 3.0 GHz) had no CAL_FAIL after 1.1 us, with the line at 7/141 and the sticky loss bit set, and cal_fail_bottom_4g0 searched again the same way. Such a result now ends in CAL_FAIL.
- With the lock point half way between f = 0 and 1 of coarse 0 and the 0.3 ps placeholder for detector noise, the first read of the scan came out "less" at 2 of 20 seeds (``tb_logic`` case cal_fail_bottom_4g0 at a925005 on that set with sigma_ps = 0.3, seeds 1 to 20, model). The scan then armed only in the band above 3T/2, and the logic locked with the master at 497.6 ps, two periods at 4.0 GHz. Within the input range the lowest code stays at least 23 ps of master delay below T (line bench row segment_delay_min_budget, 56 ps a segment), far outside the noise, so it is not mended. The logic bench case runs with 0.1 ps of noise.
- The model's DAC-settling assertion fired at 0.344 steps on a healthy loop (restart_on_crossing, ss_hot at 3.25 GHz). The search's first load set the DAC from 15 to 0 while the fine line was on the on rail, so the model recorded a rail step of no size and checked one edge later, while vfine was still 15 codes away when the rail let go. The model now restarts the settling check when a rail hands the line to vfine.

Model bench cost
----------------

- The first lean model bench at tt stopped with "d at (1, 107) measured twice". The context code 107 lies inside a full bank, and the bank sweep listed it once for the bank and once as the context code, so the deck measured it twice and the sweep reader refused it. Codes are now listed once.
- Only the deck benches without a control section (bias and outbuf) had ngspice's "Total elapsed time (seconds)" at the end of their run.log. In batch mode ngspice writes it by itself only for a deck without a control section. The inbuf, codebuf, codebuf3g0, clkdet, div8, dac and pd decks now end their control section with ``rusage totalcputime``, which writes that line alone.
- At ss_hot the first stair of the second staircase run landed inside the band where the detector's decision toggles from cycle to cycle (ckd 10.06 to 10.12 ps after the reference edge), read "more" at 10.119 ps and resolved in 55.7 ps. The bracket is still closed by that first opposite decision, and the stairs after it are not used, so a toggling decision cannot order the samples wrongly. The flip moved by 0.106 ps against the bisection, inside the 0.15 ps bracket of both.

Whole loop in CI
----------------

The loop bench runs the whole loop on transistors at every corner again, and the two-run form has left the project.

- The two-run form cost more CPU than the whole loop it stood in for. With little else running, its settling run simulated about 0.21 CPU minutes a ns against 0.33 for the whole loop on transistors, so the stand-ins saved about 7 CPU minutes over 62 ns, while the 31 ns of its short run cost about 10 and the stand-in fits and their calibration decks came on top (``doc/runs.rst``, Two-run form). In the whole CI runs at 01a2ece and 5e181d0 the bench took 18.2 to 31.3 minutes a run, against 23.5 to 30.9 for the whole loop at 09c4223. Its model agreement also compared the model with a settling run whose master and divider were fitted stand-ins. The rows short_loop_divide_min, short_loop_divide_max, short_loop_correction, standin_decisions and standin_error guarded only the stand-ins and the short run, so they went with them.
- ``make transistor-loop`` ran the whole loop on transistors at the three corners side by side while CI ran the two-run form. With the whole loop in the loop bench it would repeat CI's own runs, so the target and its summary script were removed.
- The two-run form ran its short run, its settling run and its fit side by side, which oversubscribed the machine in the whole CI run (design review U11). The search decks, the fit, the compiles, the loop run and the model run now follow one another, so the bench never runs more than one simulator.
- We first started the loop on the searched lock code itself. The search's lowest code, which the line holds until the start loads, asks for more delay and the lock code asks for less, and the filter skips only one sample after a load, so a latency one cycle too long moved the model's first move from 6 to 8 cycles, 33% at every corner. At ss_hot, though, the transistor loop itself moved first at 8 cycles (8, 14 and 14 against 6, 12 and 12 on the model, model_error_pct 25%), so one of its first samples after the load still read "more". The slave's delay was within 0.02 ps of its final value by the last decision before that sample, and the static search deck had put the lock code only 0.3 ps of 4 D_seg - T past the threshold, so we take it that the master and the detector had not yet settled within that margin after the jump of 10 DAC codes and 4 bank units. LATE was not saved, so which sample it was is not known. Either way the first move from that start races the settling after the load, which the model does not follow to a tenth of a ps, rather than answering the step. The loop now starts one code below the searched lock point. There the code before the load and the start code both ask for more, and the settling after the jump moves the delay the same way, so the first samples agree. Every short run of the two-run form started there and moved first at 6 cycles.
- From one code below the move counts alone cannot see a latency one cycle off. The filter skips two samples after every move, and a one-code move reaches the detector within the first of them, so one retiming flop more or less leaves every move where it was. We ran the model from one code below its lock code with one, two or three more flops after the detector's retiming flop, and with none, at tt, ss_hot and ff_cold (committed parameter sets and the fitted sets of the runs at 28311e5):

  .. list-table::
     :header-rows: 1

     * - Model
       - Response cycles
       - model_error_pct
     * - as drawn
       - 6, 12, 12
       - 0
     * - no retiming flop
       - 6, 12, 12
       - 0
     * - one more flop
       - 6, 12, 12 (6, 14, 14 with the fitted ss_hot set)
       - 0 (16.7)
     * - two more flops
       - 6, 14, 14 (8, 16, 16 at ff_cold)
       - 16.7 (33.3)
     * - three more flops
       - 6, 16, 16 (10, 20, 20 at ff_cold)
       - 33.3 (66.7)

  From two codes below, the start of the runs before the two-run form, one more flop also gave 0% and two gave 11.1% (6, 12 and 20 against 6, 12 and 18), so one code below is the more sensitive of the starts whose first move does not race the line. The known-answer tests in ``tests/test_measure.py`` hold these responses, and the cases of one cycle more and one cycle less stay in as listed misses. The response now also carries the decision latency, which sees a cycle more (Decision latency in the model agreement, below).
- The model run wrote its registers every other cycle after 40 input periods of reset and loaded its start at 30.8 ns, against 10.6 to 10.9 ns on transistors, with the line on the search's lowest code in both. Both runs now take their writes from one register script (``benches/loop/cestrel_loop_writer.sv``) with reset released before the first CKDIV edge, so the start loads on the same edge after reset. Released that early, the model's logic first stayed unknown, because no CKDIV edge fell while reset was low and reset had no falling edge of its own. The model run now drives reset low at time zero.
- The start code loads on the sixth CKDIV edge (10.6 ns at tt), the earliest that the register port and the sequencer allow. At ff_cold it loaded at 11.8 ns, because the divider came out of the supply ramp in the other phase and its first rising edge came at 1.8 ns instead of 0.8 to 0.9 ns. The reset synchronizer releases on the second edge, the first write is taken on the third, the trusted start on the fourth, the load pulse on the fifth, and the line takes the codes on the sixth. The coarse code must be written before the trusted start and the fine code one edge after it, and CLKOK was high before the trusted start in every run, so an initial condition on the clock detector would gain nothing. Only a lock point in setting 0, where the coarse code keeps its reset value, could load one edge earlier. This held up to 5979c7b. With the synchronised clock flag of the repaired logic the start loads on the seventh edge on transistors and still on the sixth in the model run (Decision latency in the model agreement, below).
- LOCK rises on the reversal, 12 cycles after the load, and the run stopped 7 cycles later up to d78d451. That is the least in whole cycles that shows the next move with LOCK high and a settled cycle on the second dither code.
- The search read every code between the threshold and the top of setting 0 at tt with wire loads doubled (7 decks at 28311e5), although the setting above, with its lock point at f = 65, had more room than any code above f = 107 can leave. Where the prediction alone puts f = 107 below the threshold and the setting above leaves more than 36 codes of room, the setting below is no longer searched. The run at 3d55cfb still read 7 decks, because the search now walked down from f = 68 in setting 1 with no threshold read in setting 0 (its first guess is 0 ps, and the threshold lay near -1.2 ps there). The first code that the search reads, which anchors the prediction, is now taken in the setting that the room rule keeps, and the search then read 5 decks at tt with wire loads doubled and 2 instead of 4 at ff_cold (5979c7b).
- The bench reads the CPU time of its loop run from the finished ngspice process (user and system, through os.wait4), and d_cosim runs Icarus inside that process. The same loop deck took 0.44 to 0.51 CPU minutes a simulated ns in the first runs and 0.29 to 0.37 in later ones, as other work on the machine changed, so the CPU time of a run also depends on the machine's load (``doc/runs.rst``).
- The loop run took 19.3 to 25.6 CPU minutes at d78d451, and 31.6 at ff_cold in a CI run of ede8ee8, over its 30-minute row. A quarter of its 50.6 to 51.9 ns came before the start loaded and another quarter after LOCK rose. Run alone in Icarus with the loop host and an ideal CKDIV, the repaired logic loads the start on the seventh edge after reset whenever CLKOK rises and in whatever order the four registers are written, because the reset synchroniser, the hold and synchroniser of the clock flag and the writes follow one another. The specification lets the closed loop start from preset codes, so the host now presets the logic once RST_N is released and CLKOK is high. It sets those synchronisers through, puts the start codes and the lock count in their registers and leaves a trusted start pending, and the start loads on the next CKDIV edge, at 4.6 ns at tt and 5.8 ns at ff_cold against 12.6 and 13.8 ns. The transistor loop still moved at cycles 6 and 12 at every corner. The model run keeps the reset and the register writes.
- LOCK rises on a reversal, so the code held as it rose is the other dither code. The quarter-phase error is now taken from the start of that code's run to the end, and the run stops 3 cycles after LOCK, the least that shows the decisions turning after the reversal (1 or 2 cycles in every run). The errors moved by 0.0002 to 0.011 ps (tt -0.2775 against -0.2793 ps, ss_hot -0.4766 against -0.4810 ps, ff_cold -0.2342 against -0.2345 ps, tt with wire loads doubled -0.3962 against -0.4070 ps), because the upper code's edges now come from before LOCK. A run now takes 34.6 to 35.9 ns and took 18.9 to 21.9 CPU minutes with four runs side by side (``doc/runs.rst``, Preset start).
- Only the nominal wire load has rows that set the model beside the loop, so the fit and the model run, 2.6 to 3.4 CPU minutes of a run, are left out with the wire loads doubled, and the bench says so in its log.

Decision latency in the model agreement
---------------------------------------

The loop monitor logs the decision that the logic takes on every CKDIV edge after the load, on transistors (``decisions.txt``) and on the model (``model_decisions.txt``). The decision latency is the number of cycles from a move to the first decision that reads against it. The response that model_error_pct compares is now the cycles to the first move, the second move and the first reversal, followed by the decision latency, and model_error_pct is the largest relative difference of the four.

- A move inside a bank reaches the DAC on the CKDIV edge that applies it, and the retiming flop takes the detector's decision on the falling edge half a cycle later. Where the line crosses the detector threshold within that half cycle, the first decision after the move already reads the new code, one cycle after the move. No loop with this logic can show less, because the decision taken on the edge that applies a move was retimed before the code changed.
- How long the line takes to cross the threshold depends on where the threshold lies between the two dither codes. The DAC settles with a time constant of 255 to 490 ps in the fits of the runs at 5979c7b, so a move that must carry the line across most of a step can need more than half a cycle. At ss_hot and at tt with wire loads doubled the transistor loop turned 2 cycles after its first move and 1 cycle after the reversal, so its threshold lies in the upper part of the step, and at tt it turned after 1 and 2 cycles. The model turned after 1 cycle both times in each of these runs. In the first bench runs (3e11365) the latency was the turn after the first move alone. There the ss_hot model, fitted in the same run, put the threshold 0.04 ps lower on the master, inside the fit's bracket, turned after 1 cycle, and model_agreement missed at 50% (response 6, 12, 12, 2 against 6, 12, 12, 1). The bisection fit of 5979c7b had put the ss_hot threshold high enough for 2 cycles, so that measure passed or failed on a few hundredths of a ps of detector offset. The run with wire loads doubled at tt (d78d451) shows the same turns as ss_hot, so the first turn alone would have read 50% there as well.
- The decision latency is therefore the lesser of the turns after the first move and after the reversal. One of these two moves carries the line across at most half a step, which the DAC covers in 0.69 time constants (under 340 ps), so the lesser turn is the latency of the loop itself, wherever the threshold lies. The bench prints both turns (response_first_turn and response_reversal_turn, and the same with the prefix ``model_``) beside the decision latency.
- We ran copies of the model with one, two or three more flops after the detector's retiming flop, and with no latch or retiming flop, from one code below its lock code at tt, ss_hot and ff_cold, with the committed parameter sets made noiseless (as the bench runs them) and with the fitted sets of the runs at 5979c7b. The patches stay outside the repository. The error is taken against the drawn model.

  .. list-table::
     :header-rows: 1

     * - Model
       - Response and decision latency
       - Turns after the first move and the reversal
       - model_error_pct
     * - as drawn
       - 6, 12, 12, 1
       - 1 and 2 (tt, ss_hot), 1 and 1 (ff_cold and the fitted tt, ff_cold and tt with wire loads doubled), 2 and 1 (fitted ss_hot)
       - 0
     * - no retiming flop
       - 6, 12, 12, 1
       - 1 and 1
       - 0
     * - one more flop
       - 6, 12, 12, 2 (6, 14, 14, 2 with the fitted ss_hot set)
       - one more than drawn
       - 100
     * - two more flops
       - 6, 14, 14, 3 (8, 16, 16, 3 at ff_cold, 6, 16, 16, 3 with the fitted ss_hot set)
       - two more than drawn
       - 200
     * - three more flops
       - 6, 16, 16, 4 (10, 20, 20, 4 at ff_cold, 6, 18, 18, 4 with the fitted ss_hot set)
       - three more than drawn
       - 300

- A model one cycle slower than the transistor loop now fails at every parameter set. The copy without the retiming flop is not a cycle faster. The logic then takes the latch on the next rising edge, half a cycle after the retiming flop would have, and both see the new code wherever the line crosses within half a cycle. With the first turn alone it read 1 against 2 at the fitted ss_hot set, which is the threshold effect above and not a latency. A model one cycle faster than a loop that turns after 1 cycle would need a latency of 0, which no model can show, and the known-answer tests hold that case failing at 100%.
- The repaired logic takes CLKOK through the lock detector's clear synchroniser and a two-flop synchroniser, and the sequencer holds a trusted start until the synchronised flag is high. Run alone in Icarus with the loop host, the start loads on the sixth CKDIV edge only if CLKOK is high before the first edge, and on the seventh if it rises before the third. The transistor clock detector raises CLKOK once CKDIV has pumped its node, so the start now loads on the seventh edge on transistors (12.6 ns at tt, 12.9 ns at ss_hot, 13.8 ns at ff_cold), one edge later than at 5979c7b. The model's clock detector raises CLKOK on the first CKDIV edge, so the model run still loads on the sixth. The responses count from the load, so the two runs still compare. The register script's own wait for CLKOK never held a write (the writes fell on the same edges as at 5979c7b), and with the same RTL it gives the same load edge for every CLKOK time tried, so it was removed. The later load adds 2 ns to the loop run, about 4% of its CPU time.

Step response in time
---------------------

The loop bench starts the transistor loop three codes below the lock point that its search finds (the upper dither code), and the model run starts from the same code, coarse and fine, through the same trusted start. Both runs answer the same phase step in time, and each walks to its own lock point. The response that model_error_pct compares is the cycles from the load to the first and the second move, the moves made before the first reversal (negative where they go down), the cycles to that reversal, and the decision latency.

- The model used to start as far below its own lock code as the transistor loop had started below its upper dither code. A bang-bang loop started N codes below its own lock point makes N moves whatever its step, so the two runs agreed whatever the model's fine step was, and model_error_pct read 0% at every corner. With the model started from the transistor loop's code, a model whose lock point or step differs makes another number of moves. On the committed tt set, made noiseless as the bench runs it, the model from three codes below its lock point at 1/107 answers 6, 12, 3, 24 and 1. With every fine step doubled about the start code, so that the delay at the start is unchanged, it answers 6, 12, 2, 18 and 1 (33%). With the lock point one code lower it gives the same (33%), and with every fine step doubled on the same taps its lock point falls to f = 54 and it walks 51 codes down (over 1,000%). ``tests/test_step_response.py`` runs these cases in Icarus in about 1.5 s.
- The reversal cycle alone moves by 6 cycles for one code of lock point from a three-code start (25%), but by only 12.5% from an eight-code start. The response therefore also counts the moves before the first reversal, which a one-code difference moves by 33% from three codes below. The count is signed, because a model that sets off the other way would otherwise match a loop that walks up by the same count.
- From three codes below, the decisions do not turn after the first move, because the line is still two codes short of the detector threshold, so the turn after the first move no longer gives a latency and the old measure failed on it. The decision latency is now the lesser of the turns after the move that reaches the reversal's code and after the reversal, the two moves that carry the line across the threshold. From a one-code start these are the same two moves as before. Every move must also follow a decision that reads its way, so a decision log of another run fails.
- A model with one more flop after the detector's retiming flop (a patched copy outside the repository, committed tt, ss_hot and ff_cold sets made noiseless) answered 6, 12, 3, 26 and 2 at tt and ss_hot and 6, 12, 3, 24 and 2 at ff_cold from three codes below, against 6, 12, 3, 24 and 1 as drawn. At ff_cold the moves alone match, and the decision latency alone catches the slip (100%), as it did from one code below.
- The run from three codes below is 12 CKDIV cycles (24 ns) longer than from one code below. The hold after LOCK is cut from 3 cycles to 2. The decision taken on the edge that raises the monitor's done flag is logged before ngspice stops, so a hold of 2 still shows a turn of 2 cycles after the reversal. On the tables of the three-code runs with a hold of 3, cut 2 ns earlier, the quarter-phase error moved by at most 0.0006 ps and the latencies were unchanged. The run's upper bound is no longer a fixed 85 ns but follows from the start offset: 15 ns for the load, then 6 cycles a move for the moves to the lock point, the reversals asked for and two spare moves, and the hold.
- ``make step`` runs the bench at tt from eight codes below the lock point, until LOCK has held through four reversals after the one that raises it, with the model from the same code. The monitor counts a reversal only once LOCK was high before it, and holds the run 2 cycles after the last one. The run folder holds ``step_response.txt``, the fine code of both runs at every CKDIV cycle from the load, with their reversals marked. From eight codes below one code of lock point moves the count by 12.5%, so the target is a record, and no row reads it.

Line, DAC and detector benches
------------------------------

These notes come from driving the line sweep through the drawn code buffer, the DAC's loads through drawn segments, and from giving every device written in a bench its junction areas (``doc/runs.rst``, Benches on drawn drivers and loads).

- The line sweep drove the select and bank lines from ideal sources behind 1 kohm. The unit that changes at a bank boundary sits on a line that bounces through that resistor while node C falls, so it read small: the fine step from f = 16 b + 15 to 16 (b + 1) came to 0.12 to 0.15 ps at tt, against 0.15 to 0.17 ps with the lines on the 20-fin and 12-fin drivers of cestrel_codebuf. The sweep now drives every line through cestrel_codebuf. The largest step rose from 0.163 to 0.170 ps at tt and from 0.162 to 0.1715 ps at ss_hot. crossing_jump counts in the local step at f = 63 to 64, which grew from 0.143 to 0.163 ps at tt, so it fell from 1.28 to 1.09 fine steps while the jump itself moved from 0.183 to 0.178 ps.
- The code buffer's flops are dynamic and hold no state at an operating point, so its fine-line driver fought the DAC and vfine needed about a nanosecond to recover in every run. Each sweep run now keeps CKDIV high, where the flops hold, and starts the ten hold nodes in the state of its code (``.ic``). Both rail drivers of the fine line are then off and vfine starts at its settled level. A run fails unless the bank lines, node C and the fine line hold the code at the drive edge, with the fine line within 1.4 mV of vfine. The crossing decks start their flops the same way, so they no longer hold one CKDIV cycle before the first move.
- Runs ended by ngspice's ``stop when`` at the output edge reported "Too many iterations without convergence" at ss_hot after the stop condition had been met, although every measure had its data. The bench does not use ``stop when``. Each run ends 2 ps after the latest output edge its code can have, bounded by the code below it at the same tap grown as much as a swept tap grew between the same codes, or by 0.5 ps a code. The first run, the lowest code of tap 7 at a 0.5 ps step, runs 400 ps and times every tap of the chain, which bounds the first code of each tap.
- With a 1 ps step over the whole fine sweep of tap 0, single steps moved against a 0.5 ps step by up to 0.017 ps at tt and 0.013 ps at ss_hot, but by 0.048 ps at ff_cold, where the edges are fastest, and lsb_max_ps read 0.201 ps against 0.175 ps. That is over the 0.02 ps the bench must resolve. A tighter trtol changed nothing, because the 1 ps limit set every time point. The step is now a tenth of one tap's delay in the chain, timed by the first run, to the nearest 0.05 ps and at most 1 ps. That gives 1 ps at tt and ss_hot and 0.75 ps at ff_cold, where the largest change fell to 0.012 ps.
- The dac bench drove its loaded nodes from ideal pulses through a copy of a segment inverter. Its loads are now five drawn segments at tap 0 with half the bank on, each behind its own fanout buffer from a clock behind 50 ohm. The error left after 1 ns rose from 0.108 to 0.111 of a step at tt and from 0.218 to 0.222 at ss_hot, and the ripple over the smallest step fell from 0.362 to 0.357 at tt and from 0.584 to 0.578 at ff_cold. Row dac_ripple stays pending. The deck now takes 4.2 to 5.7 CPU minutes a corner instead of about 1.
- The sweep holds the other segments still, so it could not show what their kicks on FINE and on the select and bank lines do to the steps (design review U1). The bench now also runs the analog top at two banks of the lock setting. Read on the first rising edge after the operating point, single steps of segments 3 and 4 were up to 0.037 ps off those of the fourth edge (tt, 1/104 to 1/106), because the first kicks have no partner to cancel them and the lines still recover from them when the edge passes, and on the first edge of segment 1 and the slave segment 3 does not switch at all. The bench reads the slave and segment 1 on their second rising edge, where their steps agree with the fourth edge within 0.006 ps (``doc/runs.rst``, Line bench in context).
- The model bench's context deck keeps the code buffer's fine-line driver off FINE, because its flops hold no state at the operating point. On the line bench's analog top the driver stays on FINE and the flops start in the code's state, as in the sweep, so that FINE carries the driver's own load.
- A code of the analog top costs about 8 CPU seconds, and a DAC step takes over 1 ns to settle on the fine line, so codes cannot share a run and the whole f range of a setting (about 19 CPU minutes) does not fit. Two banks around the lock code cost 4.1 to 6.0 CPU minutes a corner (ff_cold, with its 0.75 ps step, is the dearest), and the bench now takes 17.3 to 22.6 CPU minutes a corner against the 18 that the CI budget gives it (``doc/runs.rst``, Line bench in context). Not mended.
- The codebuf benches modelled the open vfine switch as a pair of 4-fin devices, half the 8 fins of each device in cestrel_dac. With the switch as drawn and the canceller's units on bank 3 and FINE, exchange_skew reads 4.36, 3.04 and 4.79 ps at tt, ss_hot and ff_cold and exchange_skew_3g0 4.31, 3.59 and 4.76 ps, against 4.47, 3.60, 4.87 and 4.41, 3.78, 4.84 ps at 1764157 (codebuf and codebuf3g0 benches at a583dff).
- The kick canceller's units were first hung on the lines of the static sweep with their gates tied to ground, its idle state. At ss_hot the operating point of a deck with every bank unit on then needed gmin stepping that failed (``signoff sim signoff/cestrel.toml line --corner ss_hot`` at commit ee56a44), although every code was measured. The gates are now held low by an inverter, as in the cell, and the same deck converges without gmin stepping.
- In the whole CI run at b59965b the first deck of the line bench in context at tt needed gmin stepping, which failed, before source stepping found the operating point, and the bench stopped on the word failed although every code was measured. The line and crossing decks now pass over the two gmin stepping warnings and still fail on any other failure, including failed source stepping.

Mismatch bench
--------------

- The first run at tt swept 6 codes either side of the nominal lock code. seed25 put the detector flip 1.65 ps early and ckd 1.87 ps late, which moved its lock point 6 codes down onto the lowest code swept, and the bench stopped. The sweep now spans 12 codes either side, and the seeds of the recorded runs moved by at most 9.
- At ff_cold the lines deck of seed21 aborted 18.5 ps into its transient with "Timestep too small" at ck0, after singular-matrix warnings on the drain node of a bank unit in the slave. The same deck ran with gmin at 1e-15, and on seed01, which runs either way, that gmin moved ckd and OUT90 by under 0.01 ps. A deck that aborts on its time step is now rerun once with that gmin, and the bench counts these reruns (retried_decks). A 0.5 ps step also ran, but it moved ckd by 0.75 ps against the same deck at 1 ps, and the nominal deck runs at 1 ps, so the step would have entered the seed's change.
- In the whole CI run at b59965b the bench at tt read code 1/105, which put the lock point at 2/40 through the room step, while 2/40 put it at 1/107 and 1/107 at 2/40 again, and the bench stopped after three context runs. Near f = 107 the predicted room in the two settings differs by a code, so either setting is a lock point that the search could keep. The bench now keeps the lock point in the setting read when the choice swaps back. At ff_cold the nominal context deck aborted on its time step at ck0 and is now rerun with gmin at 1e-15 as the seed decks are.
- Offsets on the kick canceller and its fanout (21 devices) move a seed's quarter-phase error by 0.0002 ps rms and at most 0.0007 ps at ss_hot, and its ckd excess by at most 0.004 ps, against the 0.02 ps that was estimated. The periodic context deck of the whole top, with the code buffer on the bank lines, gave the same (seed28, seed07 and seed19 moved by at most 0.0007 ps). The canceller draws from a stream of its own for each seed, so the other blocks' draws and figures are those of before.
- With the canceller's offsets too, the operating point of seed17's lines deck at ff_cold was found neither by gmin nor by source stepping, even with gmin at 1e-15, and the bench stopped. The nominal lines deck now writes every node and each seed's deck takes them as nodesets. Where both ways converge, the edges agree to the printed digit (seed03 and seed16 at ff_cold), and the decks run in about two thirds of the time.
- The parked check runs the bias, the input buffer, the six ck0 fanouts, the divider and the clock detector as ``cestrel_top`` holds them, so a change of the bias cell's ports is taken from there. ngspice in these decks stalled with "time step too small" wherever the chain or the clock detector switched from a slow input, because the default charge tolerance of 1e-14 C is above every charge of the deck and no device steered the step. With chgtol at 1e-20 C and trtol at 1 the step follows the wire loads and devices, and every seed runs with 250 ps steps in the quiet parts. A first version of the check measured the margins by d.c. sweeps of a current into ACIN, which lost their solution at the fold for some seeds (seed14 at tt), and was dropped for the pushes.
- The parked operating point with hysteresis has three solutions. ngspice found the one between the two rest states on a test deck of the chain, and at some seeds the run stopped in its first nanoseconds. A current of 2 uA into ACIN holds the chain toward ck0 low for the operating point and is released from 1 to 3 ns. With offsets on the divider's TSPC stages the operating point was not found at some seeds, so the divider keeps nominal devices but for its input inverter, and each seed starts from the nominal operating point of its common mode as nodesets.

Jitter bench
------------

- Kicks on NBIAS 70 ps before the edge still moved it by a sixth of the largest shift, because NBIAS settles over more than its kick window, and what they leave on NBIAS shifts the later cycles that the other kicks are read against. The bias block is read instead as its noise voltage on NBIAS, turned into tail current by the tail's gm and weighted by the tail's ISF.
- The bench splits the bias block's noise into a white part, read at 200 MHz (WHITE_FLOOR_HZ), and a slow rest. With the 20 kohm and 50 fF low-pass the pole of NBIAS lies near 100 MHz, so part of the white noise is counted as slow. The total on OUT90 does not depend on the split, but pd_sigma_ps takes slow noise as the difference of two samples one period apart and white noise twice, so it may read a little low. Taking the whole bias share of 0.069 ps at ss_hot as white would raise pd_sigma_ps from 0.545 to at most 0.554 ps, inside the rounding to the 0.55 ps that the model takes (estimate, not run). Not changed.
- With kicks of 10 mV on each node, the fanout and ck_slave kicks at ff_cold moved the edge by 0.03 to 0.09 ps against a floor of 0.008 ps, and the check with twice the charge failed on that noise (ratio 1.8 on the fanout's middle node). The kicks now carry 30 mV of the node's estimated capacitance, and the check allows four times the floor besides its 15%.
- An ISF's d.c. value would carry the CML pair's flicker to the edge in full, but C1 blocks d.c. and the trip replica restores ACIN within about 1 ns. The pair's flicker and the bias noise are therefore weighted by the high-pass from OUTP to ACIN, which the noise run measures on a copy of the coupling node.
- A first fit of each device spectrum by least squares over three frequencies gave a negative flicker term for devices that are off, whose density rises by about 1% towards 10 GHz. The 1/f part now comes from 1 kHz and 1 MHz alone, and the density at 10 GHz must lie within 10% of the white floor that they leave.
- Kick windows of -30 to +12 ps about each node's crossing left up to half of the peak sensitivity at their ends at ss_hot (0.52 at the end of node B, 0.44 at the start of node C), and -40 to +35 ps still 0.28 at the start of C. C carries the bank units, so its 4-fin driver restores a kick over tens of ps and the sensitivity opens well before C moves. The window now opens 25 ps plus the node's own 10 to 90% time before its 10% point, and the bench fails on a window that ends above a quarter of its node's peak. The CML nodes' windows run to 5 ps past the edge. rj_rms_ps at ss_hot moved from 0.780 ps (61825cd) to 0.803 ps (b27eb55), most of it in the CML pair (0.164 to 0.203 ps).
- A CML node's kick leaves about 1% of its edge shift on the coupling node for several cycles, which showed as a false sensitivity on the first kicks of the next node (0.03 ps on OUTN at tt). The CML nodes are kicked at 10 mV, and every node's kicks start after an empty cycle.
- The high-pass from OUTP to ACIN was first applied as measured, whose top is 0.96 (C1 against the gates on ACIN). The CML kicks already carry that divider, so the bias noise was scaled by it twice (0.689 ps at ss_hot, b27eb55). The high-pass is now taken relative to its own top (0.718 ps, 02733db).
- With every wire load doubled the bench stopped at ff_cold on its linearity check. The node that bends is the slave segment's node A, whose fall takes 4.1 ps there, and the bend is numerical: at the 1 ps maximum step a quarter, half, one and two times the kick charge at A's crossing moved the edge by 0.004, 0.095, 0.142 and 0.169 ps per unit charge, while a 0.25 ps step gave 0.177 to 0.186 and 0.125 ps gave 0.180 to 0.186 at every charge. Tighter trtol or reltol changed nothing. The kick runs now take their largest step from the fastest kicked node's 10 to 90% time (a sixth of it, on a 0.05 ps grid, at most 1 ps), so ff_cold runs its slave path at 0.55 to 0.65 ps. NODE_FARADS, whose 10 fF on OUTP predates the 40 fF C1, was not the cause and is unchanged.
- At ss_hot the input path still ran at 1 ps, where every node switches in 7 ps or more. A copy of the bench with the step set from 12 and from 24 steps a transition (input path 0.6 and 0.3 ps) put the CML pair at 0.186 ps against 0.160 ps, and the total at 0.3553 and 0.3552 ps against 0.340 ps. A kick on OUTP reaches the edge through ACIN near the trip point, and at 1 ps its ISF there came out up to 30% low, while 0.8, 0.6 and 0.3 ps agreed within 0.3%. The slave path's figures at 1 ps matched those at 0.25 ps. A path with CML nodes now runs its kicks at 0.8 ps at most. The earlier 0.340 ps at ss_hot was low by this error, and the row is missed at 0.356 ps.
- The kicks now run at the full charge and at half of it, and rj_rms_ps is the larger estimate. The two agree within 0.2% at ss_hot (0.3557 and 0.3552 ps) and within 1% at every corner and load, so the kick size does not bias the figure by more than that. The linearity check with twice the charge still runs in both.
- A ``.save`` line in the held-line deck held back the noise spectra of its ``.noise`` runs as well, and ``wrdata`` found no onoise_spectrum. The operating values are saved by a ``save`` command ahead of the transient instead.
- pd_sigma_ps keeps its old definition (the simulated path only) and now reads 0.376, 0.562 and 0.270 ps at tt, ss_hot and ff_cold, over the model's SIGMA_PS of 0.37 and 0.55 ps at tt and ss_hot, because the CML pair's term grew. pd_sigma_bound_ps adds the held lines' bounds, taken as fully correlated over the four master segments (0.393, 0.589 and 0.278 ps). SIGMA_PS in ``scripts/modelfit.py`` was not changed.

Logic flow
----------

- The first SDC took LATE against the rising CKDIV edge with 600 ps of input delay, which gives the path 1400 ps. The detector's retiming flop launches LATE on the falling edge, so the path has about 900 ps, and the netlist routed with the wrong constraint missed setup at the slow corner by 31 ps from LATE into the search's fine code. LATE is now taken 100 ps after the falling edge, and the flow sizes that path to +151 ps of slack.
- One empty site of padding beside every cell made the router's pin access 2.7 times faster, but two of seven runs ended with four M2 end-of-line violations that the guide passes left, and the router's last passes took 2 to 4 minutes more. The padding was dropped. M3 as the lowest routing layer left pins unreachable (DRT-0255), and M5 as the highest left violations of the same kind. Layer limits given only to the routing steps have no effect, because the floorplan step stores them in the database.
- Lower utilisation (30 and 40%), a power grid without M2 rails and a lower M2 capacity in global routing did not shorten the detailed router's two full passes of about 2 minutes each. The router now reuses the pin access points of global routing, which saves about 48 s with the same routes.

Gate-level check
----------------

- On the routed netlist the reset test failed 6869 of its 7005 checks. The test drives LATE unknown once reset is released, which the RTL's if conditions read as "less", while the gates carry the unknown into the search state and on to every output. On the netlist the test now gives LATE low at both releases, the level that the RTL reads, and LATE stays unknown while reset is held.
- With zero-delay cell models one extra clock buffer ahead of a capturing flop makes it take the launching flop's new value on the same edge. The check therefore fails unless every flop sits at the same depth of the clock tree (3 cells in the routed netlist).
- The model's check that no logic output is unknown after reset started on a falling rst_n. The logic bench holds reset from time zero through a declaration's initial value, which makes no event in Icarus, so the check never ran in any case of the bench but one. It now also starts on the first rising CKDIV edge with rst_n low, and the logic bench still passes every case.

Power bench
-----------

- The operating point of the logic deck (about 20,000 devices) did not converge, with singular matrices on the cells' inner nodes and minutes of gmin stepping, whether the flops alone or every net were given as hints. The deck now starts from the netlist run's level on every net and on each flop's storage nodes (uic) with a 200 ps preamble that is not counted, and every flop and code output is compared with the netlist run at the window start and at the end of each cycle.
- The kit's cell netlists give no junction areas, and with them as given the transient aborted on its time step within 6 ps because the cells' inner nodes had no diffusion capacitance. Every device now carries the per-fin junction areas of the project's own device symbols.
- A largest time step of 10 ps or more aborted the logic deck between 16 ps and 1.9 ns on a singular matrix, with every option tried (gear, trtol, rshunt, gmin, itl4, reltol). The deck runs at 5 ps. At 2.5 ps the first cycle's energy moved by 1.4%.
- Under trap the supply current rings from one time point to the next, and integrating between times that are not time points moved half a cycle's charge by 23%. A marker source puts a breakpoint on every cycle boundary.
- The detector's own power at the lock code moved by 8% between a 1 ps and a 2 ps step, because its latch resolves near the threshold, while the analog total moved by under 0.01%. The analog deck keeps the loop's 1 ps step.
- OpenSTA's read_vcd annotated only the 50 ports while the dump held only the module's nets, because it matches cell pins. The testbench dumps one level deeper, and every pin is annotated.

Sign-off schedule
-----------------

- The first whole CI run with the power bench took 57 minutes, over the 50 that bound it. The power bench, the longest single run at about 24 CPU minutes, started 17 minutes into the spec check, when eight runs of the loop and line benches had ended, and ran alone for its last 18 minutes. signoff starts the benches in the order in which their first row stands in the specification's rows, so the power bench always follows the loop, line, mismatch, model and jitter runs. Moving its entry first in ``signoff/cestrel.toml`` changed nothing (56 minutes at a9bf80a). A larger time step does not help the logic deck either: at 7 ps it cost more than at 5 ps, through rejected steps, and at 10 ps it aborted within 30 ps. Looser tolerances barely help, because the 5 ps bound sets the time points (1742 for 8.2 ns): reltol 3e-3 saved 8% of the CPU time and trtol 14 nothing. The logic deck now simulates only the cells with a pin on a net that changes in the window and the loads of a quiet output that could glitch, 739 of the 2413 cells, with the rest as its leakage at its state (doc/runs.rst, Power bench on the switching part). Its ngspice run took 6.5 CPU minutes, against 16 to 17.5 for the whole logic and 9.5 to 11.8 for the first split below. The tests now run beside the flow in the build. The whole CI run at a84353d took 38.1 minutes, and the power bench, at 11.0 CPU minutes, ended its spec check 25.6 minutes in.
- The first split kept every load of a net driven by a switching cell, 1331 cells with 14,800 devices, and saved only 4 of the bench's 21.5 CPU minutes. A quiet output whose cell has one changing input, or a flop's, cannot glitch, only bump through the cell's coupling, so its loads now hold still; the first cycle's energy moved by 0.4% against the first split.
- The leakage of the static part first ran as a deck of the part as wired. Its operating point did not converge within minutes of gmin stepping, and a transient from the netlist run's levels (uic) read 6.1 uA at 200 to 300 ps, falling as 1/t to 0.64 uA at 3 ns, because the cells' inner nodes between two off devices charge through leakage; the part's true leakage is about 0.1 uA. With each cell's inputs on the rails the operating point of the whole part still failed on singular matrices at the model's internal nodes. One cell converges alone, so the deck now runs one small circuit for each cell at each state of its inputs, one after the other in one ngspice process (220 circuits in under 3 CPU seconds), and checks each output against the netlist run.
