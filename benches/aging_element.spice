* PUF element with stress aging

* The aging replaces the product wrapper in aging benches only. It shifts the
* threshold of each input device by
*   dVth = 150 mV x (a / 125 s)^0.45
* with the stress age a the integral of K x F(Vds)^(1/0.45) dt, where
*   F(Vds) = max(0, (Vds - 1 V) / 1.65 V), so F(2.65 V) = 1.
* The exponent 0.45 and the linear F are assumptions of this model, and the
* 150 mV at 125 s is the design value. K = 2^26 is the time acceleration of a
* bench sequencer at PRESCALE 4 against 30 in silicon.
*
* K applies only while the stress rail is up (vrail above 1 V). The bench
* compresses the stress window alone, and every other phase runs in real time.
* A constant K would also age a device that sits near Vds = 1.3 V in reset, and
* corrupt the pre-stress offsets by tens of mV.
*
* Vds is read on the labelled nets d1, d2 and tail of the instance xcell, never
* on a device, because an extracted netlist renumbers its devices. The age of
* each side in seconds is the node age1 or age2, and its threshold shift is the
* voltage across the series source, v(in1) - v(gate1) or v(in2) - v(gate2).
.subckt hcipuf_element in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss
.param acceleration = 67108864

xcell gate1 gate2 saen capture isolate stress safe_h out vdd vddh vrail vss hcisa_cell

* Integrate the stress age
* The age is the voltage on 1 pF. The leak resistor gives the node a DC path
* with a time constant of 1 s, far longer than any bench. No current flows in
* the operating point, where the resistor alone would turn it into an age.
bage1 vss age1 i=(time > 0 ? 1p : 0)*(v(vrail) > 1 ? acceleration : 1)
+ * pow(max(0, (v(xcell.d1) - v(xcell.tail) - 1)/1.65), 1/0.45)
cage1 age1 vss 1p
rage1 age1 vss 1T
bage2 vss age2 i=(time > 0 ? 1p : 0)*(v(vrail) > 1 ? acceleration : 1)
+ * pow(max(0, (v(xcell.d2) - v(xcell.tail) - 1)/1.65), 1/0.45)
cage2 age2 vss 1p
rage2 age2 vss 1T

* Shift the thresholds at the gates
* A higher threshold of N1 is input-referred exactly as a lower gate voltage.
* The small offset keeps the derivative of the power finite at zero age.
bshift1 in1 gate1 v=0.15*(pow(max(v(age1), 0)/125 + 1e-12, 0.45) - pow(1e-12, 0.45))
bshift2 in2 gate2 v=0.15*(pow(max(v(age2), 0)/125 + 1e-12, 0.45) - pow(1e-12, 0.45))

.ends hcipuf_element
