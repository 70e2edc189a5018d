Binary trim search ran past its last bit
========================================

The first binary trim search in ``benches/ngs/trim_search.ngs`` counted its bits in a variable
named ``bit``. The script it calls to drive the codes, ``set_codes.ngs``, loops over the six
bits with the same name and leaves it at 6, so the search never reached bit 0. It went on
stepping until the transient ended, and the offset bench failed on a decision read past the end
of the run.

ngspice control scripts share one set of variables, so the counter now has its own name
(``step_bit``) and a comment says why. The offset bench then trims in six steps as planned.
