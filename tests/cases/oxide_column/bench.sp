* Test bench body for the oxide column generator; the test adds a title and the column include.
vvdd vdd_force 0 1.8
rvdd vdd_force vdd 10
va a_in 0 dc 1.2 pulse(1.2 0.6 10n 1n 1n 100n 200n)
vb b_in 0 0.3
xcol a_in b_in out0 out1 out2 out3 vdd 0 hcipuf_column
.control
set numdgt=12
op
print v(xcol.a)
print v(xcol.b)
print i(vvdd)
print v(out0)
print v(out3)
* The step on a_in kicks out through each element's 1 pF
tran 0.05n 20n
meas tran out_kick find v(out0) at=11.5n
print out_kick
quit
.endc
.end
