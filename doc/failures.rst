Design failures
===============

Each note gives what failed, why, and what was changed. They are in the order they were met.

Output conductance cost 4 dB
----------------------------

The first ladder at typical peaked 4.1 dB below the prototype. Each unit had about 1.2 uS of
differential output conductance, most of it from the NMOS pair. Its intrinsic gain at L = 1 um is
only about 24, and the ratio of output conductance to unit gm comes out near 2 gds/gm whatever the
degeneration. No cascode fits in 1.08 V with the swing on every node.

A weak cross-coupled NMOS pair on each output was tried first. It cancelled 75 % at typical but
nothing like that elsewhere (its tiny tail did not mirror well), leaving 4.9 % of gm at slow and
over-cancelling at fast. It was removed. Each unit now has an rppd and MIM lag network ahead of
its pair, worth about 5 deg at 4 MHz, which offsets the loss. The lag is a ratio of passives to
the ladder, so it holds when the trim moves the gm.

Series trim bits interacted
---------------------------

With the two low bits as plain series segments, bit 0 gave a 15 % larger step when bit 1 was
set, because a conductance step from a series resistor grows with the square of the conductance.
The segments now share a small resistor, so bits 0 and 1 together remove less than the sum of
their parts. Widening the centre switches to 60 um then stopped their on-resistance from making
the steps uneven at the slow corner.

vcm followed the trim code
--------------------------

vcm was one Vgs plus the bias current through a fixed rppd. The bias current rises with the code,
so at the slow corner and code 1111 vcm reached 0.82 V, the PMOS loads entered triode and the
loss at the held code was 6.1 dB. The drop is now taken across two copies of the trimmed
reference, so it no longer moves with the code.

Tails starved at 125 C
----------------------

The tails first mirrored a 2 um by 2 um diode at 2 uA/um, so their Vdsat reached 0.24 V at slow.
The gm tracking of the constant-gm core over temperature was also poor, because the core and the
pair ran at different current densities. The core transistor is now a replica of the pair
(L = 1 um, same density), and the tails run near that density, which brings Vdsat to 0.10 to
0.16 V.

A second operating point
------------------------

After the bias rework the tails drew more than the PMOS fixed part and the common-mode part could
supply, and the filter settled with every node near 0.44 V and the tails in triode. The tails
were narrowed to 2.8 times the core replica and the common-mode devices widened to 1.5 um. At
slow_cold and code 1000 the operating point solver still found a second state once (node L high,
nodes 1 and 2 low) in a bench without the trim latch; the benches that sign off have not shown it,
and it is listed as an open point.

Common-mode loops measured together
-----------------------------------

The first loop bench injected into all three loops at once. The loops share vcm, so each reading
was contaminated by the others and node 1 showed 48 deg. The bench now injects into one loop at a
time, which gives 90 to 120 deg.

Output amplitude
----------------

The first square-carrier run gave 114 mV at typical against 150 mV, because the attenuator was
set for a lossless filter at the exact peak. The shunt arms were raised from 21.8 to 29.6 kohm.
