Enable time of the bias
=======================

The ``function`` bench first measured -83 dB. EN rose at 1 ns and the tone
was taken from 5 ns to 6 ns, but the supply current was still 0.38 mA there.
When EN rises, the IREF sink alone has to pull the mirror gate line (about
1.5 pF of PMOS gate and ``cpg``) from VCC down by 1.4 V, which takes about
20 ns at 100 uA.

The enable is a static level, so the bias was left as it is and the
``function`` bench measures the tone between 37 ns and 40 ns. The ``bias``
bench takes its enabled figures between 50 ns and 60 ns for the same reason.
