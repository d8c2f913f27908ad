# Fast rail edges read as current into VDDH

The first oxide run found 3.1 mA flowing from the column into the VDDH supply, about 200 uA an element, each time vrail was switched on. No junction was forward biased. The header brought vrail from 0 to 2.76 V in about 0.5 ns, and the junctions on vrail (the header drain and the stress switch sources, about 0.6 pF in all, each in an n-well on VDDH) returned their charge to VDDH through the supply. The same edge coupled g1 through the switch overlap to 0.24 V above VDDH.

The header gate is now pulled down by a 0.42 um by 20 um device, so vrail rises over about 200 ns. The current into VDDH during the rise fell to about 10 uA for the column, under 1 uA an element, and the tester sees no 3.5 mA step either. The header still turns off within a nanosecond. The 200 ns ramp is short next to any stress time in silicon, but it takes about a tenth of the 1.92 us stress window of the PRESCALE 4 testbenches.
