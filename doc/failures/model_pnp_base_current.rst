The model's PNP noise 13 % low
==============================

Seen: with Q2's shot noise moved from across R1 to its own place between e2 and ground, the
model's noise at tt on the circuit of commit 1d0c4e0 read Q1 6.39, Q2 3.16 and Q3 1.25 pA/rtHz,
against 7.32, 3.69 and 1.42 from the noise bench's device list on the same circuit. The resistors
agreed to 1 %.

Cause: the model took a unit's base current as its emitter current over 1 + BF, with BF 18.7 from
the kit's card. The card's reverse Early voltage (VAR 4.3 V) divides the collector current by
1.2 where VEB is 0.7 V, and does not touch the base current, so a unit at 2.7 uA carries 0.175 uA of
base current (beta 14.4, from a scratch deck of one unit), against the 0.137 uA that BF gives. The base current's flicker noise,
about seven times its shot noise at 10 kHz, goes as its 1.3th power.

Fix: the pnp run saves each unit's base current, and the model reads the share of the base current
against current and temperature from it, for the noise and for the share of a BF draw. The model
then reads Q1 7.30, Q2 3.66 and Q3 1.44 pA/rtHz.
