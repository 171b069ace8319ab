Detector gain peaked near zero phase
====================================

What failed
-----------

With the first output buffers of ``pfd`` (bench ``pfd``, tt, schematic, 30 fF loads) the
net up-minus-dn width moved by 7.9 ps for a 5 ps phase step about zero, a gain of 1.55
instead of 1. Far from lock the gain was 1.04. The pulse that had been high longer left
the output chain about 20 ps later than the other.

Cause
-----

The small buffers between the dynamic flop nodes and the outputs took 55 to 90 ps a
stage, and their delay depended on how long the node had been in its state, so the
earlier pulse was stretched and the later one shortened. The weak keepers between up and
upb added to this.

Fix
---

The output buffers and the flop's pull-up and pull-down are three times wider, and the
keepers are gone. The reset delay chain was removed and the reset NOR's series pfets set
the reset pulse instead. At tt with the pump's switches as load, the gain about zero is
now 1.16 and the reset pulse is 205 ps.
