* PUF element wrapper

* The product connects the element straight through. Aging benches put their
* own file in place of this one to add the stress offset at the inputs.
.subckt hcipuf_element in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss
xcell in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss hcisa_cell
.ends hcipuf_element
