Trim cascode handover turned device mismatch into offset
========================================================

The trim current was first taken to XP/XN in PH1 through one NMOS cascode and
to AVDD outside PH1 through a second one. The two devices never match, so the
trim drain node (about 90 fF of array drain capacitance) jumped by their
threshold difference at every PH1 edge, and the charge went to one output.
Fixed-seed runs at tt showed up to 13.7 mV of offset at code 32 from this
alone, with the main pair and the trim array made mismatch-free.

The trim drains now sit behind a single cascode with its gate on AVDD, and the
switching is done on that cascode's drain (an lvt NMOS to XP/XN on PH1, an lvt
NMOS to AVDD on PH1_B). The large node no longer moves between phases, and the
same draw gives 1.7 mV.
