Multi-finger devices select wrong model bins
============================================

Binary trim weights were first drawn as one device per element with nf equal
to the weight. In the kit models several of those geometries picked a bin that
does not belong to them: nfet_01v8_lvt at L = 0.35 um gave the current of a
single 0.42 um finger for W = 1.68 um, nf = 4, and W = 3.36 to 6.72 um with
nf = 4 to 16 stopped the run on a negative mobility. A plain change of width
with nf = 1 is not safe for ratios either, since 0.42 um and 0.84 um single
fingers sit in different bins.

Every device in chodroop_pre1 now has nf = 1, and ratioed devices are mult
copies of one unit geometry. The kit divides the threshold sigma by
sqrt(mult), which is the right statistics for a device of that many units.
