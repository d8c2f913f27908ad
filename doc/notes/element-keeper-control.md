# Keeper control lifted above VDD

## Problem

The keeper controls k1 and k2 were made by small thick inverters from g1 and g2. At a reset in stress, saen falls and the thin x reset lifts x1 from ground to VDD under the keeper N6, whose channel couples that edge into k1. The thick PMOS of the inverter held k1 too weakly, so k1 rose to 2.18 V against vss at the fast corner with VDDH at 3.63 V, and N6 carried it from gate to bulk.

## Fix

k is now sel OR NOT g, built at VDD level. A thin PMOS on selb pulls k to VDD as soon as the side is selected and holds it firmly there while x moves. A thick PMOS on g keeps k high through the release, until the isolation gate is back up, so the keeper still holds x until the pass device conducts. The pull-down is a thick NMOS on g in series with a thin NMOS on selb, with the thin device at the ground end so that its drain never sees the swing of g. In a one-element transient with the column drivers, run by hand at ff with VDDH 3.63 V, k1 against vss fell from 2.18 V to 2.02 V at the reset in stress.

## Remaining

At ff the reset in stress still lifts k1 about 70 mV above VDD. You should check it again on the extracted cell with the oxide testbench.
