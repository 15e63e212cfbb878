Start-up judged at the reset code
=================================

Seen: in the first full sign-off run, startup_alive_mismatch gave 14.88 uA for one sample at the
reset code 100000, below the 16 uA that separates a running reference from a false point.

Cause: the bench ramped the supply with the code held at 100000. With mismatch the untrimmed
output moves by up to 7.5 % at tt and more at the corners, so the row measured the trim range and
not the start-up.

Fix: the bench first finds the part's own code on operating points at 27 C and 1.8 V, then ramps
the supply at the corner with that code held, as it stands once the system has loaded the stored
code. The code only sets the mirrors, so the core and the injector start as they did before.
At tt every sample now ends between 19.92 and 20.04 uA (``signoff sim signoff/iref.toml startup
--corner tt``, run on 2026-12-25).
