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
     - 0
     - RW
     - The loop runs while this bit is 1. Clearing it stops tracking, holds the present code and clears LOCK.
   * - 0x1
     - CTRL.RESTART
     - [1]
     - 0
     - W
     - Restart of the search. Not built yet, so a write is ignored. Reads 0.
   * - 0x1
     - CTRL.WARM
     - [2]
     - 0
     - W
     - Warm start checked by the coarse scan. Not built yet, so a write is ignored. Reads 0.
   * - 0x1
     - CTRL.TRUSTED
     - [3]
     - 0
     - W
     - Trusted warm start. Loads COARSE_SET and FINE_SET and starts tracking at once. Needs ENABLE = 1 in the same write or earlier, and MANUAL = 0. Reads 0.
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
     - Sticky loss of lock. Set by a loss-of-lock event and by CLKOK low. Writing 1 clears it.
   * - 0x2
     - STATUS.CAL_FAIL
     - [2]
     - 0
     - RO
     - Calibration failure, the same as the CAL_FAIL output. Only the search can set it, so it reads 0 for now.
   * - 0x2
     - STATUS.STATE
     - [6:4]
     - 0
     - RO
     - Loop state: 0 idle, 1 tracking, 2 manual codes. Values 3 to 7 are kept for the search.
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

Starting the loop
-----------------

After reset the logic holds the lowest code (coarse 0, f = 0, fine line on vfine) and waits. We start tracking with a trusted warm start:

- write K and LOCK_COUNT if the reset values do not suit,
- write COARSE_SET and FINE_SET,
- write CTRL = 0x09 (ENABLE and TRUSTED).

The codes reach the line outputs on the second CKDIV edge after the CTRL write, and the filter counts decisions from the second edge after that. A trusted warm start is meant only for codes saved at the same input frequency, because tracking never changes the coarse setting.

Requests that are not built yet
-------------------------------

The search, the start-up sequencer and the checked warm start are not part of this logic yet. Until they are:

- ENABLE alone, RESTART and WARM are ignored, and the code stays where it is,
- CAL_FAIL and STATUS.CAL_FAIL stay 0,
- a loss of lock does not restart anything. Tracking goes on, and LOCK stays low until the next trusted warm start.

Lock and loss of lock
---------------------

LOCK is set when, over the last N moves, the code stayed within three adjacent levels and the direction reversed at least once. A loss of lock is declared after 8 moves in a row in one direction, or on a move that leaves f at 0 or 143. It clears LOCK and sets STATUS.LOSS.

CLKOK low clears LOCK at once, with no CKDIV edge needed, and STATUS.LOSS is set at the first CKDIV edge while CLKOK is low or on the return of the clock. The bit can therefore read 1 after reset if the clock detector had not yet flagged a running clock when reset was released, and software should clear it once after start-up.
