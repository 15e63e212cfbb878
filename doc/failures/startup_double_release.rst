Start-up released twice once the cascodes grew
==============================================

Seen: in the whole sign-off run of the enlarged sources, the start-up bench refused 4 of 9 nominal
runs and 20 of 60 mismatch runs at tt and ss_cold (ramps of 1 and 30 us), because the injector's
gate crossed 0.35 V four times instead of twice. The outputs still settled, in 31.7 us at tt.
Run: ``signoff run signoff/iref.toml -j 8`` on commit 66fb46d, the merge of the redrawn core.

Cause: the mirror cascodes had grown to 256/2 um and the sources' cascodes to 128/1 and 560/1 um,
about 1800 um2 of gate on vcas against 110 um2 before. The cascode bias pulls vcas down with a
2.5 uA copy of vg, so at power-up vcas lagged vg by several microseconds (1.59 V at 9 us at tt,
with vg at 1.14 V). The replica in the start-up has no cascode and conducted, while the core
sources sat behind cascodes that were still off. The tap ta stayed near 0 V, the comparator saw a
running core and released, and when vcas came down the core conducted into its dead zone and the
injector turned on again.

Fix: the mirror cascode is 192/1.5 um and the sources' cascodes 64/0.5 and 280/0.5 um (the same
W/L, about 780 um2 on vcas in all), and the cascode bias's output branch takes four times the
reference (XN2 and XMD four times, so vcas stays where it was). With twice the reference the rows'
corners released once, but the crossing of slow devices at -40 C with a 1.89 V supply
(``crossings/crossings.toml``, ss_cold_high_supply) still released twice: there vcas starts higher
and the injector's gate dipped to 0.28 V. With four times it dips to 0.54 V at worst, against the
0.35 V at which the injector turns off (``signoff sim crossings/crossings.toml startup --samples 0
--at ramp=1e-6,3e-5``). Every run of the start-up rows then has one turn-on and one release: 60
mismatch runs at tt, ss_cold and ff_hot, settling in 29.7 us at worst (``signoff sim
signoff/iref.toml startup --corner tt,ss_cold,ff_hot --at ramp=1e-6,1e-3 --samples 10``). The
supply current rose by 7.1 uA to 191.2 uA at tt. Making the start-up's replica a stack like the
sources did not help: it kept the double release at tt and ss_cold.

The four-times branch was later taken out, because it cost 7.3 uA at every corner. On commit
f9f3f20 XN2 and XMD are single devices again (2.5 uA), and a 0.42/1 um nfet in the start-up, gated
by inject, pulls vcas down while the injector runs and is off once it releases
(:doc:`../notes/startup`, :doc:`vcas_pulldown_strong`). vcas now leads vg down instead of lagging
it. Every one of the 99 runs of the start-up rows has one turn-on and one release, settling in
28.9 us at worst (``signoff sim signoff/iref.toml startup --corner tt,ss_cold,ff_hot --at
ramp=1e-6,3e-5,1e-3 -j 2``, which also runs the 10 mismatch samples of each corner and ramp). At
the four crossings the injector's gate dips to 0.65 V at worst while on, against 0.54 V with the
four-times branch (``signoff sim crossings/crossings.toml startup --samples 0 --at ramp=1e-6,3e-5
-j 2``). The supply current at tt is 184.4 uA.
