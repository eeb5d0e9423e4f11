Model folded images of the clock through its own steps
======================================================

1. Symptom
----------

A -6 dBFS tone at 2 fs - 112 kHz came out of the loop model at 112 kHz only
97 dB below the same tone applied at 112 kHz, where an independent
behavioural loop of the same equations gives 115 to 119 dB. The model, not
the loop, set the alias rejection.

2. Cause
--------

The model advances 64 steps a clock period and holds the input at its
mid-step value over each step. The step that holds the DAC switching
instant is split there, so two of the steps a period are shorter than the
rest. The error of holding the input differs with the step length, and that
difference repeats every period, so it mixes an input near a multiple of
the clock straight down onto the band without passing through the loop
filter.

3. Fix
------

The first integrator integrates the tone exactly over each step, whatever
its length, from the tone's phase at the start of the step (the response of
its two-pole system to a exp(j w t) in closed form). The DC level, the noise
and the DAC currents are constant over a step and were already exact. The
first integrator's output now matches an LSODA solution of the loop on that
tone within 2e-8 V, against 4e-5 V before. In `make alias` (commit 8d011e0
with the longer record of commit d0e2c0b, model, block parameters at tt
without mismatch) the 2 fs - 112 kHz image lies below the noise floor of a
131072-cycle record, more than 118 dB under the tone, and the fs - f image
106 dB under it.
