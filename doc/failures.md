# Design failures

Each failure met while building seccds, with its cause and the fix.

## Bench stimulator missed a 1 mV step by 3%

The conv bench stopped on its own stimulus check at 0.4 V and -1 mV, where the pin stepped -0.967 mV. The stimulator's 1 us current edges were integrated with a 2 us maximum time step, and the error of 30 pC on a 200 nC phase is 3% of the 0.9 nC that sets a 1 mV step. The edges are now 2.5 us wide, the pulse starts 15 us into the window so that no edge is cut, and the whole-circuit decks use a 1 us maximum step. The same case then stepped -0.996 mV.

## A charge-exact stimulator rang

A stimulator current taken as `ddt()` of the wanted charge would have made every phase exact whatever the time step, but the trapezoidal derivative rang after the first steps of each pulse and reached 60 V across the tissue resistor. The smooth current source with a bounded time step was kept.

## A trig edge before en was ready started a conversion

A trig that rose 2 clocks after en and stayed high started a conversion once en had been high for 4 clocks, because the edge flag waited in the synchroniser. The edge flag is now held clear until en has been high for 4 rising clock edges, so an early edge is dropped even if trig stays high.

## The noise bench had no AC input

`.noise` refused the pin source because it had no AC value, and each network's result was missing. The pin source now has `ac 1`. The bench copies every result into a variable and destroys its plots, so a failed analysis fails the run instead of reusing the previous total.

## The sequencer testbench did not compile in Icarus

Icarus 13 does not support unpacked array parameters, so the table of control names was replaced by a function.

## The first bias resistor gave too much current

With 223 kohm the bias outputs were 0.63 uA at tt instead of 0.5 uA, because the nfets of the beta multiplier sit in moderate inversion and about 72 mV appears across the resistor instead of the 55 mV of the weak-inversion estimate. The resistor is now 280 kohm, which gives 0.497 uA each and 1.49 uA in all.

## The start-up bench rang after the EN edges

With trapezoidal integration and a time step scaled to the ramp, the bias currents rang by 2% after the EN edges, and the restart error read 2.4% at the 1 ms ramp. The start-up bench uses Gear integration, which removed the ringing.
