Returns of the load coils' supply caps
======================================

cs1 first lay under stage 2's cascode, straight below the vs1 pin, with its
bottom plate taken down a Metal5 column onto the bus at y = 227 to 231 um.
Stage 1's load current then returned from cs1 along the bus and up a Metal2
column to the bar and Le's gnd stack, about 75 to 95 um in series with Lc1,
and no route line logged it. 10 pH there moves the upper band edge at
slow_hot from 64.02 to 61.57 GHz (amber-vband architecture, section Margin at
stage 1's middle node). cs2's plate went down the right-hand ground column to
the same bus and back up to the bar under Q3 in the same way, in series with
Lc2.

cs1 is now 15 x 60 um, upright between cdh and cd2 with its plate joined to
cdh's, and its return is 22.5 um. cs2 stands under Q4 and cout with its plate
joined to cd2's over rd2's feed column, and its return to Q3's emitter strip
is 13.2 um. Both are logged at their caps, and each stage has a plane of
Metal1 to Metal4 under its caps (Layout of the core, Grounds). The vs1 and
vs2 pins stayed where they were, so the TopMetal2 strips that feed the caps
grew to 37.3 and 36.2 um, in series with Lc1 and Lc2 and taken off their
values. The planted slip ``tests/faults/cs1_on_distant_bus.patch`` draws cs1's
plate back onto the bus, and the script then measures its return at 90.9 um.
