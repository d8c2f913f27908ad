# Floating nodes in the response latch

## Problem

The response latch was a NOR latch with two stacked PMOS on each side. With the outer PMOS off, the node between them floated and followed the gate edges of the inner device. At the first firing, q against q1 reached 2.00 V at the typical corner and 2.11 V at ff with VDDH 3.63 V.

## Fix

The latch is now a loop of two inverters. The set and clear inverters drive one NMOS pull-down each, on q and on qb, which are twice the width of the loop PMOS so that a write wins. No node sits between stacked devices. Each StrongARM output still drives exactly one inverter input, whatever the stored bit. With this latch, and still with the 12 um stress switch, the decision time at the slow corner was 2.26 ns against 2.35 ns before, because a write no longer passes through a PMOS stack.

## Remaining

A write that flips the stored bit meets the loop PMOS for a moment. This costs energy only when the response changes, which the energy testbench reports as its flip figure.
