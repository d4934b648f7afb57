# Mismatch decomposition: roles lost on the extracted core

The first run of the mismatch bench on the extracted core failed with "the devices gated by INP drain onto several nets: ['diode', 'tail']". Magic writes either diffusion of a MOS device first, and in build/gds/core.gds it put the source first on two of the four fingers of each of M1 to M4 (X68 and X74 of M1 read `tail INP diode`). The role mapping took the first node as the drain, so half of M1 seemed to drain onto the tail and half of M2 was not found at all.

The roles are now found from each device's pair of diffusions. The INN fingers that touch OUT give the tail, the INP fingers that touch the tail give the diode node, and the mirror's fingers are those gated by the diode node with a diffusion on it or on OUT. A device whose diffusions are joined (a shorted dummy) takes no role, and an RC extraction's net pieces (NET__1) count as their net. tests/cases/core_extracted.spice holds both orders.
