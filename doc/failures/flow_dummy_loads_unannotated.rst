Clock-tree dummy loads counted as nets without parasitics
=========================================================

Seen: the first parasitics check of the flow script counted every driver that OpenSTA's
``report_parasitic_annotation -report_unannotated`` lists after ``read_spef`` of the routed design,
and it found three (``clkload0/Y`` to ``clkload2/Y``), so a clean route would have failed.

Cause: the clock-tree builder balances its branches with dummy load cells (``Dummy loads inserted
3`` in the CTS log). Only their inputs are connected. Their outputs have no net, so the extraction
writes nothing for them, and OpenSTA still lists them as unannotated drivers.

Fix: ``flow/sta.tcl`` counts an unannotated driver only where its pin has a net that reaches
another pin or a port. With the first net cut out of the SPEF by hand the count read 1, and with
the flow's SPEF it reads 0.
