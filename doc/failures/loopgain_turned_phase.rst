Common-mode margin above 180 degrees
====================================

1. Symptom
----------

A trial sizing of ota1 (80 uA tail, 12 um input pair, 30 uA fixed loads)
printed a common-mode phase margin of 424 to 430 degrees at ff_cold, ss_hot
and ff_hot (schematic, ``signoff sim signoff/modulator.toml ota1`` on a copy
with that sizing). Such a figure passes a 45 degree minimum.

2. Cause
--------

The common-mode loop gain is derived as T = H/(1 - H) from the response H of
the sensed node to the reference. The error pair's tail is not a perfect
current source at high frequency, so the sense node also acts on the error
amplifier directly, and at ff_cold the magnitude of H rose above one from about
1.3 MHz (1.09 at 7.5 MHz). T then passed close to infinity, and its phase,
unwrapped from the low end, turned a whole circle the wrong way before the
crossing.

3. Fix
------

A margin above 180 degrees cannot come from a plain loop, so
``benches/loopgain.py`` prints -999 for it and the row fails
(``test_phase_turned_the_wrong_way``). The trial sizing was dropped. The kept
ota1 reads 55.7 to 66.5 degrees of common-mode margin with no such turn.
