Amplifier tail at the edge of saturation at ff_hot
==================================================

Seen: in the whole circuit at ff_hot (ff, 1.89 V, 85 C) and the best code of 4, the core nodes sat
at 0.595 V and the tail NT had 0.116 V of VDS against 0.083 V of VDSAT, 32 mV of margin where the
tail is held to 100 mV. Its output conductance was 37 uS, against 4.9 uS at ss_cold.

Cause: the input pair, 10 x 100/8 um a side, needed 0.479 V of VGS at 18 uA a side in weak
inversion, and the tail gets only what is left of the node voltage. The nodes are lowest at ff_hot,
because VEB falls with temperature.

Fix: the pair is 40 x 100/2 um a side, the same 8000 um2 of gate. Its VGS at ff_hot fell to 0.391 V
and the tail keeps 121 mV above VDSAT there and 199 mV at ss_cold. The pair's own margin rose from
83 to 95 mV at ff_hot and from 68 to 75 mV at ss_cold, since its VDS is set by the cascode diode NK
and not by its own VGS. The amplifier's offset (0.064 mV at tt over 100 samples, 0.066 before) and
input noise (12.1 nV/rtHz at tt, 13.2 before) did not get worse, and the loop's margins held or
rose. The tail's size is unchanged. Commit 12d43f5, from the main bench's operating points at both
corners (:doc:`../notes/amplifier`, Headroom).
