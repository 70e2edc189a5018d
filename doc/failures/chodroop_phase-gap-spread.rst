Phase generator gaps from inverter chains
=========================================

Our first generator took the 0.4 ns gaps from chains of inverters. Over the corners their delay
changed by 1.7x (0.5 um channels) to 2x (0.15 um channels) between ff_hot and ss_cold, while the
gap window of 0.35 to 0.6 ns allows 1.7x before the gates and buffers add their own spread.
Sharpening a slow node with skewed inverters made it worse, because the trip point and the weak
PMOS at ss_cold moved the edge by another 150 ps.

The cause is that a short inverter's current falls much faster than the supply from ff_hot to
ss_cold (2.1x against 1.22x for a 0.15 um NMOS). A wide long-channel NMOS (W of 1 um or more,
L of 2 um) changes by 1.2x to 1.3x, about as much as the supply. Each gap is now the discharge of a gate-loaded node through
a 1.5/2 um NMOS, with a regenerative trip inverter that turns the slow ramp into a sharp edge.
The gaps now spread by about 1.5x and stay between 0.38 and 0.58 ns.
