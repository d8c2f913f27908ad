# Supply current rings under trapezoidal integration

The first test of the stress gate read 0.53 mA from VDDH while the header was on, where a DC operating point gave 0.29 uA. The current alternated in sign from one time step to the next and averaged to the true value. Trapezoidal integration rings on the branch current of a stiff source that feeds a large capacitance through a small resistance, and the 1 ohm supply lines of the benches with the 0.6 pF header gate and its junctions are such a case.

Benches that read a supply current as a figure (the oxide testbench reads the VSTRESS and VDDH currents) must therefore run with `method=gear`. With gear integration the same run read 0.29 uA at every step.
