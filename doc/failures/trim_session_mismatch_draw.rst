Trim testbench drawing other mismatch than the plain decks
==========================================================

1. Symptom
----------

For the same seed the trim testbench's comparators held other device
mismatch than a plain deck of the same circuit. At tt, seed 1, the input
device XM1 of comparator 0 had a delvto of 12.3 uV in the trim session and
121.7 uV in the plain deck, and every other device compared differed too.
The session's log read "No compatibility mode selected".

2. Cause
--------

signoff runs its plain decks with a .spiceinit that selects HSPICE
compatibility (ngbehavior=hsa). The trim testbench drives libngspice from
Python, and a shared-library session reads no .spiceinit. The numbers that
the kit's mismatch expressions draw from a seed depend on that mode.

3. Fix
------

The session sets ngbehavior=hsa, ng_nomodcheck and num_threads=1 before it
reads the deck. Nine delvto values of comparators 0, 3 and 6 (XM1, XM2, XL1)
now equal the plain deck's to every printed digit for seeds 1 and 2 at tt.
The netlist also loads in 2 to 3 s of CPU in place of 9 s.
