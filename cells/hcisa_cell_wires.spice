* Estimated wire loads of the element

* Mirror-image routing is assumed, so both sides of every pair carry the same load.
.subckt hcisa_cell_wires saen capture isolate stress tail d1 d2 x1 x2 out1 out2 p1 p2
+ sel1 sel2 sel1b sel2b g1 g2 h1 h2 out vss

* Control inputs
c1 saen vss 2f
c2 capture vss 0.5f
c3 isolate vss 1f
c4 stress vss 0.5f

* StrongARM
c5 tail vss 1f
c6 d1 vss 1.5f
c7 d2 vss 1.5f
c8 x1 vss 0.5f
c9 x2 vss 0.5f
c10 out1 vss 2f
c11 out2 vss 2f
c12 out vss 1f

* Polarity and select
c13 p1 vss 0.5f
c14 p2 vss 0.5f
c15 sel1 vss 0.5f
c16 sel2 vss 0.5f
c21 sel1b vss 0.5f
c22 sel2b vss 0.5f

* Shifter outputs
* h1 and h2 also reach the drain reset.
c17 g1 vss 1.5f
c18 g2 vss 1.5f
c19 h1 vss 1.5f
c20 h2 vss 1.5f

.ends hcisa_cell_wires
