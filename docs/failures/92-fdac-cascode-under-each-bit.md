# 92: a cascode under each of fdac's bits set the units' drains apart and broke the middle step

Block: fdac. Source: schematic; development decks of build/dev/fdac (bias, ldo and fdac, VDDR
over codes 0..127 by operating points, tt 27 C).

Seen: with a cascode under each bit, meant to hide CS6's 64 unit drains from Y, the units' drains
sat about 0.1 V apart from bit to bit, and the step 63 -> 64 read -0.55 LSB (DNL): the middle
step, which the loop uses most, was the worst.

Cause: with the bits' drains 0.1 V apart, the sink units' finite output resistance gives each
bit a slightly different current a unit, and the binary weights no longer add up at the carry.

Fix: the per-bit cascode was not kept (circuits/fdac.spice of 79a8546); one output cascode
MCO from Y to IFB and one dump cascode MCD from Z to VDD on the same gate VCAS, with a bleed on
each side so that Y and Z sit near each other, and sink units of L = 4 for output resistance:
every step within 3 % of the mean at every point.
