Latch repeated its last decision
================================

The first latch drove the NAND SR latch straight from the StrongARM outputs, with SET_B and RESET_B on the upper device of each NMOS stack. At tt it kept its previous decision for a 20 mV input of the other sign.

The cause was a load on the StrongARM outputs that depended on Q. In the NAND holding a low output, the device under SET_B or RESET_B had its source grounded through the lower device and a full channel, while in the other NAND that device was nearly cut off. The roughly 1 fF difference outweighed the input once the input pair had pulled both drains down, so the latch regenerated toward its old state.

SET_B and RESET_B now drive the bottom devices of the stacks. Their sources are grounded in either state, so both outputs see the same load, and decisions of 6 mV of either sign now come out right at tt, ss_cold and ff_hot.
