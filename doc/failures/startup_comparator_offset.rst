Start-up comparator decided by its mismatch
===========================================

Seen: in the CI run of commit 3445060, sample 2 at ss_cold never started on the 1 us and the 1 ms
ramps. After the ramp the injector's gate stood at 0.56 V with the comparator's tail at 0.835 V, vg
fell by only 0.2 V in 150 us, and both outputs stayed below 10 pA. The nominal part and the other
nine samples drove the gate to 0.79 V and started. Earlier runs had passed with other draws.

Cause: with the core off both comparator inputs sit at 0 V, and the only thing that makes the
comparator inject is its width ratio. At 3:2 on 2/2 um input devices that is n VT ln 1.5, about
10 mV at -40 C, against about 8 mV (1 sigma) of threshold mismatch in the pair and its nfet mirror.
About one part in ten at ss_cold would therefore hold its own injector off.

Fix: the vtap side is four times wider, on 4 um long devices (PR 8/4 um, PS 2/4 um, mirror 2/4 um),
which gives 36 mV of deliberate offset against about 4.6 mV (1 sigma) of mismatch. With 10
samples a corner every start-up run at tt, ss_cold and ff_hot started and released once
(``signoff sim signoff/iref.toml startup --corner CORNER``, commit 3c3a64b), sample 2 at ss_cold
included. The normal-mode decision is unchanged, since ta and vtap sit about 0.3 V apart there.
