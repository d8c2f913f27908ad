# Drain reset leaking the stressed drain into VDD

## Problem

The series device of each drain reset was gated by sel1 or sel2 at VDD level. With the stressed drain near 2.7 V, the node between the two reset devices rose above VDD plus a PMOS threshold, so the series device conducted back into VDD with its gate at VDD. The column saw 1 to 4 uA an element, more at an abort.

## Fix

The series devices are now gated by h1 and h2, which swing to VDDH. h is low in normal mode, so the reset works as before, and at VDDH on any isolated or selected side, which holds the series device off with its drain at the stress voltage.
