Start-up relaxation at ss and -40 C
===================================

Seen: at ss_cold the outputs swung between 9 and 30 uA at about 1 MHz after start-up, and the
injector switched in step with them.

Cause: the injector (2/1 um) sank 60 uA from vg, so the core overshot and the loop pulled it back
below the release point. The release point was 0.77 of the final current at ss and -40 C, because a
running core's tap sits near 0.75 of the replica voltage there. Each dip below it started the
injector again.

Fix: the injector is 1/1 um, so the loop approaches from below, and the replica string is 1.6 times
the branch's R2, so the release point is near half the final current. A 0.42/2 um injector was too
weak (see :doc:`injector_too_weak`).
