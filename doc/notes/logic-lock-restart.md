# Lock shown while held

The first logic bench run flagged "lock flagged while held" in every scenario that restarts from lock (a write of N in lock, and a loss of lock, which was then four wide comparisons in a row). The sequencer raised hold on the restart edge, but the lock detector took its enable from the sequencer's released flop, which fell on the same edge, so lock stayed set for one more cycle with hold high. Status read in that cycle showed a locked loop whose vctrl was already held.

The detector is now enabled by released and not restart, so it clears lock on the restart edge itself. The bench checks lock against its own model of the sequence on every cycle and never accepts lock with hold high.

Loss of lock is now 16 slips among the last 32 comparisons since lock (logic-loss-of-lock.md). Its restart clears lock on the same edge, through the same enable.
