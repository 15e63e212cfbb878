Self-cascoded input pair without headroom
=========================================

Seen: the first stage's gain was 48 dB, because the nfet_01v8 pair at L = 8 um has an Early voltage
of about 12 V in weak inversion. Cascodes of nfet_01v8_lvt on the pair's own gates left the pair
0.06 V of VDS, in triode (6.5 uS of output conductance a finger against 0.14 uS in saturation).

Cause: the lvt threshold is too close to the standard one to leave the 0.1 V that the pair needs in
weak inversion.

Fix: standard cascodes whose gates sit one VGS of a narrow diode (1/8 um at one strip's current)
above the tail. The pair keeps 0.13 V at tt and 0.11 V at ss_cold, and the loop's DC gain went from
18 dB to 54 dB at tt together with the fix in :doc:`amp_output_sink_feedback`.
