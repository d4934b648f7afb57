# Replica: VHOLD droops through a whole search read

The replica dark pixel resets 256 copies of the pixel's reset node with the pixel's own flush and soft reset, so its level is the pixel's reset level. It also droops after a reset at the pixel's own rate, because every copy carries the pixel's devices and capacitance. The pixel's two reads see that droop equally, since the sample and the read come 0.8 us after their own resets. A search read does not. HOLD stays high from the sample to the read, so COL followed VHOLD down between them.

A replica with its node driving VHOLD directly, copies alone on VHOLD and no other load (`ngspice -b` on a scratch deck of the copies, reset once and left for 10 us):

| corner | droop of VHOLD (mV/us) | COL moved over a search read, 0.9 us (mV) |
|---|---|---|
| tt | 0.25 | 0.22 |
| ff_hot | 0.66 | 0.6 |

The row dark_readout allows 0.2 mV. Swapping the copies' photodiodes for a linear capacitor, setting the reset devices' junction areas to zero and raising the reset gate's low level to 0.3 or 0.6 V each left the droop unchanged in those runs. The kit reports about 0.2 nA of source junction current for the copies at ff_hot. The droop was not traced further.

## Fix

A pfet switch, driven by XFER through an inverter, joins the copies to a 0.31 pF MIM hold capacitor on VHOLD. XFER rises once the replica's reset gate has fallen and stays high until the hold's flush ends, so the hold's charge is drawn from the copies and the capacitor together. VHOLD then keeps that level while the copies droop and reset again, with only the switch's junction on the node. At power-up XFER stays high through the first reset, so the capacitor starts at the copies' level instead of charge-sharing its way there over several rows.

After the fix, COL moved between the sample and the read of a search read by -0.003 mV at tt, -0.0006 mV at ss_cold and -0.004 mV at ff_hot (schematic cells with the extracted core, `signoff sim signoff/rowmend.toml offset --corner CORNER --samples 0`, with col_sample and col_read measures added to a scratch copy of the deck).

## With the kit's own leakage

The droop above was simulated with ngspice's default gmin, which put 1 pS across every junction of the
copies. With gmin at 1e-15 (doc/failures/simulator-leakage.md) the copies alone, reset once and left for
10 us, droop 0.003 mV/us at 27 C and 0.20 mV/us at 70 C (tt), so most of the droop at 27 C was the
simulator's and the droop at 70 C is the kit's junction leakage.

We kept XFER and the hold capacitor, and one reviewer who had no part in the change read the decision
with these figures before it stood. A copy without them (the copies joined straight to VHOLD) met every row
that the one-column benches have, but it leaves VHOLD on the copies' own node, which falls to VSS in each
replica flush:

- The VHOLD buffer that a full array needs (case 37) must be driven from a level that moves only by the
  hold's charge, and the hold capacitor with XFER is that sample-and-hold.
- A hold longer than a search read follows the copies' droop. At ff_hot the copies drooped 0.233 mV/us
  while the hold capacitor moved 0.00023 mV/us over a 60 us idle column, so without the capacitor about
  17 us of HOLD at 70 C would use up hold_level's 5 mV.
- Resetting the replica under a held idle column instead drops every held COL by about 140 mV in each
  replica flush.

The review ran `signoff sim signoff/rowmend.toml dark --corner ff_hot --at temp=70 --at vdd=1.9` on the
copy without XFER (hold_level -1.65 mV, dark_readout -0.054 mV) and the idle bench at ff_hot with a 60 us
idle column on the design as built (idle_first_row 0.026 mV), both on schematic cells with the extracted
core. The VHOLD buffer's offset must fit in what hold_level leaves at ss_hot, -3.51 mV against 5 mV
(`signoff sim signoff/rowmend.toml dark --corner ss_hot`, schematic cells with the extracted core).
