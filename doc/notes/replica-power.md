# Replica current after calibration

The replica units draw a quarter of the output stage's quiescent current, 3.0 mA from vcc in
the high range (4.5 mW at 1.5 V), for as long as the macro runs, although the comparator is
read only during the search.

Switching the replica off after cal_done would save that power, about 13 % of the 35 mW of
quiescent power at tt. It needs the replica units' bases on their own ballast feed, so that
the feed can be pulled down while the output units keep theirs, and a kit switch in that feed.
The replica then runs cold, so a search repeated later (rst_n asserted while the output stage
is warm) would start from a replica at another temperature than the output units for the first
few microseconds.

This is an estimate from the quiescent figures of the cal bench; it was not built or
simulated.

## Built

The switch was built as estimated above: the replica units have their own base feed (vb_rep)
through rep_switch, a 144 µm PMOS pass device from vb_out with an NMOS pull-down, driven by a
kit buffer of the logic's cal_done. A new search (rst_n) closes it again. Switching the replica
off removes its base current from vb_out, which raises the output stage's quiescent current by
about 0.2 to 1.1 % over the corners. After a reset the replica current settles within 50 ns,
long before the first comparator decision.
