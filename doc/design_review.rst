.. Cases of the second review of the plan (issue 6) that hold for the plan; read by people, used by no command.

Second review of the plan: cases that hold
==========================================

The cases came from reading the plan and the specification; none was simulated by the reviewer. Each was
read against the plan here. None of the parts involved (replica column, controller and decoder, row
periphery, client block) is built yet, so no simulation could show a case; each stands in signoff/pending
as a rule for the part that will carry it, keyed ``ag:case6-N``.

Case 1: a quick second read starts the replica low and the new pair high
------------------------------------------------------------------------
- After standby every ground sits near its standby value (0.28 to 0.32 V in the standby run of issue 3).
  A read of row 0 grounds pair 0 and the replica; an immediate read of row 15 starts with pair 7 still
  raised while the replica is already low, so SAE can fire before pair 7's cell has given its swing.
- The checkerboard read bench can hide it: reading row 14 first grounds pair 7.
- Rule for the read path: the wordline rises only after the selected pair's ground and the replica's have
  been discharged; the read bench makes its first read in another pair, so that the timed read starts from a
  standby ground.

Case 2: writes end on a read-timed SAE
--------------------------------------
- The cycle ends on SAE, timed for a 50 mV read swing; nothing sizes the time a write needs to swing a
  bitline fully and flip the cell, and the pattern rows write only at three points.
- Rule: a minimum wordline time for writes, sized apart from SAE; a binding project row that writes both
  values through the ports and reads the stored cell at all 30 points.

Case 3: a row select left high keeps one pair grounded in standby
------------------------------------------------------------------
- If the footswitch follows a row select that the controller leaves decoding the last address, one pair
  stays grounded through standby: with a tile at exactly 4 x, 7 x 0.25 + 1 = 2.75 pair units for 2, a ratio of
  2.9 x. The standby bench drives the tile without the controller and would not see it.
- Rule: the controller holds every row select low outside a cycle, and the footswitch follows the row
  select; the controller's bench checks that the selects are all low after an access with the address held.

Case 4: no timing data for the client's controller gates at the tile's supply
-----------------------------------------------------------------------------
- The kit's hd Liberty covers 1.28 to 1.95 V with no sf, fs or 125 C (DR-8); a client block timed with it at
  the tile's 1.08 to 1.2 V would use delays from another supply, and gates at 1.28 V would need level
  shifters that no bench simulates.
- Rule: the controller shares the tile's VDD; Liberty of the allowed hd cells is written from the planned gate
  simulations at the tile's corner points, and the client block is timed with it.
