Cestrel registers
=================

The control logic has a small register block on a port that is synchronous to CKDIV. A write is taken on the rising CKDIV edge at which REG_WE is high. Reads are registered, so REG_RDATA shows the register addressed at one rising edge from just after that edge. Unused addresses and reserved bits read 0, and writes to them are ignored.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 8 54

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Description
   * - 0x0
     - IDENT
     - [7:0]
     - 0xCE
     - RO
     - Identifier of the control logic.
   * - 0x1
     - CTRL.ENABLE
     - [0]
     - 1
     - RW
     - The loop runs while this bit is 1. It resets to 1, so the search starts by itself after reset. Clearing it stops the search or tracking, holds the present code and clears LOCK and CAL_FAIL. Setting it again starts a new search.
   * - 0x1
     - CTRL.RESTART
     - [1]
     - 0
     - W
     - Writing 1 starts a new search from the lowest code. Needs ENABLE = 1 in the same write and MANUAL = 0. Reads 0.
   * - 0x1
     - CTRL.WARM
     - [2]
     - 0
     - W
     - Writing 1 starts a checked warm start from COARSE_SET and FINE_SET (see below). Needs ENABLE = 1 in the same write and MANUAL = 0. Reads 0.
   * - 0x1
     - CTRL.TRUSTED
     - [3]
     - 0
     - W
     - Writing 1 starts a trusted warm start. COARSE_SET and FINE_SET are loaded and tracking starts at once, also in the middle of a search. Needs ENABLE = 1 in the same write and MANUAL = 0. TRUSTED wins over WARM, and WARM over RESTART, when a write sets more than one. Reads 0.
   * - 0x1
     - CTRL.MANUAL
     - [4]
     - 0
     - RW
     - Manual codes. With ENABLE = 1, COARSE_SET and FINE_SET drive the line when the bit is set and again after every write to them. The filter makes no moves and LOCK stays low. Clearing the bit leaves the loop idle on the present code.
   * - 0x2
     - STATUS.LOCK
     - [0]
     - 0
     - RO
     - Lock, the same as the LOCK output.
   * - 0x2
     - STATUS.LOSS
     - [1]
     - 0
     - R/W1C
     - Sticky loss of lock. Set by a loss-of-lock event and by CLKOK low once the clock has been reported since reset. Writing 1 clears it.
   * - 0x2
     - STATUS.CAL_FAIL
     - [2]
     - 0
     - RO
     - Calibration failure, the same as the CAL_FAIL output. Set when the search finds no lock point and parks the line at the lowest code. It stays set until a new search, a trusted warm start or manual codes take over, or ENABLE is cleared.
   * - 0x2
     - STATUS.STATE
     - [6:4]
     - 0
     - RO
     - Loop state, coded as in the state table below.
   * - 0x3
     - K
     - [3:0]
     - 4
     - RW
     - Filter threshold, 1 to 8. The whole written byte is compared, and a value below 1 is stored as 1 and one above 8 as 8.
   * - 0x4
     - LOCK_COUNT
     - [4:0]
     - 8
     - RW
     - Moves N in the lock window, 2 to 16. A written byte below 2 is stored as 2 and one above 16 as 16.
   * - 0x5
     - COARSE_SET
     - [2:0]
     - 0
     - RW
     - Coarse setting for a trusted warm start or manual codes.
   * - 0x6
     - FINE_SET
     - [7:0]
     - 0
     - RW
     - Fine code f for a trusted warm start or manual codes. Bits [7:4] are the bank count b and bits [3:0] the DAC code d. A byte above 143 is stored as 143.
   * - 0x7
     - COARSE
     - [2:0]
     - 0
     - RO
     - Coarse setting in use.
   * - 0x8
     - FINE
     - [7:0]
     - 0
     - RO
     - Fine code f in use, in the same format as FINE_SET. It takes the new value on the edge of a move, while the line outputs of a bank crossing follow over the next four cycles.

Loop states
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 25 65

   * - STATE
     - Name
     - Meaning
   * - 0
     - Idle
     - ENABLE is 0, or manual codes were left. The code is held.
   * - 1
     - Tracking
     - The filter moves the code and the lock detector runs.
   * - 2
     - Manual
     - COARSE_SET and FINE_SET drive the line.
   * - 3
     - Coarse scan
     - Also shown while a search waits for CLKOK after reset or a clock stop.
   * - 4
     - Fine search
     - Binary search of f in the chosen coarse setting.
   * - 5
     - Room step
     - The next setting is read at f = 0 and, if it reads "more", searched too.
   * - 6
     - Warm check
     - Coarse scan of a checked warm start and, when needed, the read of the written setting at f = 0.
   * - 7
     - Failed
     - Calibration failed. CAL_FAIL is high and the line is parked at the lowest code.

Start-up
--------

After reset the logic holds the lowest code (coarse 0, f = 0, fine line on vfine). ENABLE resets to 1, so the search starts without a register write, on the fifth CKDIV edge after both RST_N and CLKOK are high. It ends in tracking, where LOCK rises after N moves, or in the failed state. The search and its timing are described in ``doc/datasheet.rst``.

K and LOCK_COUNT can be written during the search, because they are only used once tracking starts.

Warm starts
-----------

A checked warm start (WARM) runs the coarse scan first. The written codes are kept when COARSE_SET is the setting the scan chooses, or the setting above it when that setting reads "more" at f = 0 (a room step can have chosen it). Tracking then starts from COARSE_SET and FINE_SET. Otherwise the search goes on from the scan's choice as a full search. Codes saved from an earlier lock at the same frequency are therefore kept, also when a room step had placed them in the setting above the scan's choice.

A trusted warm start (TRUSTED) skips the scan and is meant only for codes saved at the same input frequency, because tracking never changes the coarse setting. We use it as follows:

- write K and LOCK_COUNT if the reset values do not suit,
- write COARSE_SET and FINE_SET,
- write CTRL = 0x09 (ENABLE and TRUSTED).

The codes reach the line outputs on the second CKDIV edge after the CTRL write, and the filter counts decisions from the second edge after that. This holds whether the loop was idle, searching or tracking, as long as the clock is reported present (see below).

Lock and loss of lock
---------------------

LOCK is set when, over the last N moves, the code stayed within three adjacent levels and the direction reversed at least once. A loss of lock is declared on a move that leaves f at 0 or 143, and, once LOCK has risen, after 8 moves in a row in one direction. Moves made before LOCK rises do not count toward the 8, because a long walk from a stale warm start is normal acquisition. A loss clears LOCK, sets STATUS.LOSS and starts a new search at once.

Clock loss
----------

CLKOK low clears LOCK at once, with no CKDIV edge needed. The rest of the logic sees CLKOK only through a two-flop synchroniser, because CLKOK can fall a few ps before a CKDIV edge while CKDIV still runs. The loss is held from the moment CLKOK falls until the second CKDIV edge with CLKOK high, so the logic sees it even when CKDIV stopped at once:

- While CKDIV runs, the search or tracking stops on the third CKDIV edge after CLKOK falls (the fourth if the synchroniser resolves late), and STATUS.LOSS is set on the same edge.
- After a stop, the same happens on the third edge after CKDIV returns, and a new search starts on the fifth edge after CLKOK is high again.
- STATUS.LOSS is set only once the clock has been reported since reset, so a start-up with CLKOK still low does not set it.

A RESTART, WARM or TRUSTED request that arrives while the clock is reported lost is held and taken when the clock is reported again. TRUSTED wins over WARM and WARM over RESTART when more than one is held. The synchronised flag still shows the clock for two edges after a stop (three if the synchroniser resolves late), so a request taken in the three edges before the loss shows is held again and taken once more. A trusted warm start written on one of the first four CKDIV edges after CLKOK is high again is therefore taken, and its codes reach the line on the sixth edge. One written later reaches the line on the second edge after the write, as usual. Clearing ENABLE or setting MANUAL drops a held request.
