Phase generator gaps from inverter chains
=========================================

Our first generator took the 0.4 ns gaps from chains of inverters. Over the corners their delay
changed by 1.7x (0.5 um channels) to 2x (0.15 um channels) between ff_hot and ss_cold, while the
gap window of 0.35 to 0.6 ns allows 1.7x before the gates and buffers add their own spread.
Sharpening a slow node with skewed inverters made it worse, because the trip point and the weak
PMOS at ss_cold moved the edge by another 150 ps.

The cause is that a short inverter's current falls much faster than the supply from ff_hot to
ss_cold (2.1x against 1.22x for a 0.15 um NMOS). A wide long-channel NMOS (W of 1 um or more,
L of 2 um) changes by 1.2x to 1.3x, about as much as the supply. Each gap became the discharge
of a gate-loaded node through a 1.5/2 um NMOS, with a regenerative trip inverter that turns the
slow ramp into a sharp edge. The gaps then spread by about 1.5x, from 0.38 to 0.58 ns.

That spread was still too wide once the resets had to fill the gaps, because a reset must stay
below 10% of AVDD for 0.28 ns at every corner while the gap stays under 0.6 ns at ss_cold.
Most of what was left came from the trip inverter. At ss_cold its PMOS has little overdrive
near mid-supply, so its output crawled for up to 300 ps after the node had passed the
threshold.

The trip point is now an NMOS detector against a PMOS pull-up that is on only while the timer
runs. The timer trips once the node falls to near the NMOS threshold, and the pull-up then
lifts the output with its full gate drive. The node keeps its PMOS gate load, which only turns
on after the node has fallen by a PMOS threshold, so it holds less charge at ss_cold than at
ff_hot and offsets the slower gates there. The gaps now stay between 0.46 and 0.57 ns and are
shortest at tt. The pull-up fights the detector for the length of the gap, which is part of
the 56 uW that each timer draws.
