Operating point of the core with its routes
===========================================

In the sign-off run of 2026-12-23 the planted slip that puts cs1 back on the
distant bus was not caught, because the ``routes`` bench failed at fast_hot
before any row could miss: the sparam deck in low gain stopped with
"Transient op failed, timestep too small", naming Q3. The same deck on the
unpatched core converged. The two netlists hold the same devices and differ
only in their parasitic capacitors and in one route's value, neither of
which bears on the DC solution, so ngspice's gmin and source stepping had
failed on a matrix that only its node order made harder.

More iterations, more gmin or source steps, and gear integration all failed
the same way on that deck. A shunt of 1 TΩ from every node to ground
(``.options rshunt=1e12``) let it converge, and on the unpatched core it
moved S21 at 60 GHz by 0.0001 dB and the band edges by 0.002 GHz. The
sparam, noise and function testbenches now carry that option, so the
sign-off's own rows, the routes benches and every record that uses these
decks solve the same circuit.
