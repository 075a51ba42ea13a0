=======================
brusram design failures
=======================

Each design failure met on the way is kept here with its cause and fix.

1. Cell
=======

1.1 Read current and write trip with the first-cut sizes
---------------------------------------------------------

With the first-cut sizes the read current at tt was 95 uA on the q side and
74 uA on the qb side, above the 30 uA to 60 uA that the bitline timing wants,
and the write trip at sf, 1.08 V, 0 C was 222 mV before mismatch, which left
no room for the 200 mV design target once about 16 mV of sigma is taken off.
Narrower access devices with longer channels and longer pull-ups (pl, pr and
hp) brought the read current to 62 uA and 54 uA and the trip at sf to 220 mV
after mismatch, and raised the Qc ratio.

1.2 Write trip and read SNM decks voided by their own measures
---------------------------------------------------------------

The first decks used ``meas`` to find the crossings. A measure that is
expected to find nothing voids the run under sign-off, and each measure
printed its own ``name = value`` line, which was read as a figure. Both decks
now scan the swept vectors in the control section and print only their figure.

1.3 Qc search too slow
----------------------

A 0.5 ps step over 2 ns took 56 s for each supply and temperature. A 1 ps step
over 1.2 ns took 24 s. Qc moved by about 4% between step sizes of 0.25 ps and
2 ps with no steady trend, which is taken as the resolution of the figure.

2. Column
=========

2.1 Slow latch
--------------

With 1.0/0.5 NMOS and 0.5/0.5 PMOS latch devices both latch nodes hung near
0.45 V for hundreds of picoseconds, and both outputs rose. Regeneration speed
goes as 1/L squared, so the same gate area was reshaped to short channels
(3.0/0.2 NMOS, 2.0/0.13 PMOS).

2.2 Outputs moved during writes
-------------------------------

With plain output inverters the latch nodes follow the bitlines through the
isolation devices while sae is low, so a write drove an output high and
flipped dout between reads. The output stage is now gated by sae.

2.3 Both outputs high at metastability
--------------------------------------

A bisection step of the offset bench landed within microvolts of the offset,
and the latch hung near 0.5 V, above the trip point of a CMOS gate, so both
outputs rose. Each output pull-up is now fed from the opposite latch node, so
an output rises only once the nodes have split by a threshold voltage, and the
bench reads the outputs 3 ns after sae.

2.4 Offset bisection hung with no mismatch
------------------------------------------

A first probe at exactly zero split left a matched latch metastable. The
bracket is shifted by a quarter of the last step.

2.5 Isolation too weak, bitline too heavy
-----------------------------------------

4 um isolation devices gave a 13.4 ps time constant at ss once the latch had
grown. 6 um meets 10 ps but raises the bitline to about 42.5 fF, twice the
20 fF of the first budget, so the replica column and the split targets were
set against the heavier bitline.

3. Macro
========

3.1 Macro transient time
------------------------

A first pilot with a 5 ps time step ran 45 ns of a 2,100-device array in
500 s, because the step sets the largest internal step in ngspice. With a
100 ps step, KLU and a relative tolerance of 1e-3 the whole macro runs at
about 2.4 s per simulated ns at tt, nearly all of it in device evaluation.
Long patterns are therefore cut into independent parts that run side by side.
