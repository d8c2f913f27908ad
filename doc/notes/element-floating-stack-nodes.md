# Floating stack nodes in the control logic

## Problem

Three more stack nodes of the element floated under a large edge at ff with VDD 1.95 V. The shared keeper node keep floated while saen was low, and the falling saen pulled it below ground under x1 and x2, which the x reset holds at VDD (2.09 V across the keepers). The write stack nodes w1 and w2 of the polarity latch floated while capture was low, and a falling output pulled them below ground under p1 or p2 (2.09 V). The stack nodes n1 and n2 of the select logic floated while stress was low and p2 or p1 was low, and a falling p pulled them below ground under a1 or a2 (2.11 V).

## Fix

A thin PMOS on saen parks keep at VDD during reset, where the keepers carry no current. An inverter on capture drives two NMOS that ground w1 and w2 while capture is low. This also gives each output device the same gate load whatever the latch holds. A thin PMOS on p2 (p1 on side 2) drives n1 (n2) high while the lower device is off. Putting the stress device at the ground end instead, or taking the gate's lower end from an inverted stress, was tried first. The first left n1 floating when stress fell, and the second coupled the stress edge into p1 and p2 through the on channel (2.07 V). The parked keep node costs about 10 fJ an evaluation at the typical corner (energy testbench, 177.6 fJ with it and 167.4 fJ without).
